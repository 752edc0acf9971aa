v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {device sizes are written by make annotate (sizer/annotate.tcl) from sizes/bpf.tcl; change them there} -300 -640 0 0 0.3 0.3 {}
T {input pair and degeneration} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=1u w=55.23u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p_M1_d sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=p_M1_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=p_M1_s sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 -200 0 1 {name=p_M1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M2 l=1u w=55.23u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p_M2_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=p_M2_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 -170 0 1 {name=p_M2_s sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 -200 0 1 {name=p_M2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=R1 w=1u l=20.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -110 0 1 {name=p_R1_p sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 -50 0 1 {name=p_R1_m sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 220 -80 0 0 {name=R2 w=1u l=20.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -110 0 1 {name=p_R2_p sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 -50 0 1 {name=p_R2_m sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 40 0 0 {name=MT l=2u w=28.88u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=p_MT_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 40 0 0 {name=p_MT_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 70 0 1 {name=p_MT_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=p_MT_b sig_type=std_logic lab=vss}
T {loads} -40 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=ML1 l=1u w=10.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=p_ML1_d sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -420 0 0 {name=p_ML1_g sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 -450 0 1 {name=p_ML1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -420 0 1 {name=p_ML1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=ML2 l=1u w=10.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=p_ML2_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -420 0 0 {name=p_ML2_g sig_type=std_logic lab=cmc}
C {lab_pin.sym} 220 -450 0 1 {name=p_ML2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -420 0 1 {name=p_ML2_b sig_type=std_logic lab=vdd}
T {common-mode feedback} 460 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -420 0 0 {name=MPX l=1u w=5.33u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -390 0 1 {name=p_MPX_d sig_type=std_logic lab=cmx}
C {lab_pin.sym} 480 -420 0 0 {name=p_MPX_g sig_type=std_logic lab=cmx}
C {lab_pin.sym} 520 -450 0 1 {name=p_MPX_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -420 0 1 {name=p_MPX_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -420 0 0 {name=MPC l=1u w=5.33u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=p_MPC_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 680 -420 0 0 {name=p_MPC_g sig_type=std_logic lab=cmc}
C {lab_pin.sym} 720 -450 0 1 {name=p_MPC_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -420 0 1 {name=p_MPC_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -200 0 0 {name=MC1 l=2u w=2.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=p_MC1_d sig_type=std_logic lab=cmx}
C {lab_pin.sym} 440 -200 0 0 {name=p_MC1_g sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 -170 0 1 {name=p_MC1_s sig_type=std_logic lab=c1}
C {lab_pin.sym} 480 -200 0 1 {name=p_MC1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -200 0 0 {name=MC2 l=2u w=2.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -230 0 1 {name=p_MC2_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 600 -200 0 0 {name=p_MC2_g sig_type=std_logic lab=vcm}
C {lab_pin.sym} 640 -170 0 1 {name=p_MC2_s sig_type=std_logic lab=c1}
C {lab_pin.sym} 640 -200 0 1 {name=p_MC2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -200 0 0 {name=MC3 l=2u w=2.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=p_MC3_d sig_type=std_logic lab=cmx}
C {lab_pin.sym} 760 -200 0 0 {name=p_MC3_g sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -170 0 1 {name=p_MC3_s sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 -200 0 1 {name=p_MC3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -200 0 0 {name=MC4 l=2u w=2.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -230 0 1 {name=p_MC4_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 920 -200 0 0 {name=p_MC4_g sig_type=std_logic lab=vcm}
C {lab_pin.sym} 960 -170 0 1 {name=p_MC4_s sig_type=std_logic lab=c2}
C {lab_pin.sym} 960 -200 0 1 {name=p_MC4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 40 0 0 {name=MCT1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 10 0 1 {name=p_MCT1_d sig_type=std_logic lab=c1}
C {lab_pin.sym} 540 40 0 0 {name=p_MCT1_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 70 0 1 {name=p_MCT1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 40 0 1 {name=p_MCT1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 40 0 0 {name=MCT2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 10 0 1 {name=p_MCT2_d sig_type=std_logic lab=c2}
C {lab_pin.sym} 840 40 0 0 {name=p_MCT2_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 70 0 1 {name=p_MCT2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 40 0 1 {name=p_MCT2_b sig_type=std_logic lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -300 -370 0 0 {name=p_inn lab=inn}
C {opin.sym} -200 -400 0 0 {name=p_outp lab=outp}
C {opin.sym} -200 -370 0 0 {name=p_outn lab=outn}
C {ipin.sym} -300 -300 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -300 -270 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} -200 -300 0 0 {name=p_cmc lab=cmc}
C {iopin.sym} -300 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p_vss lab=vss}
T {tuning: bits 0 and 1 switch rppd across the degeneration of the input pair, switch at the source end so that an open string leaves no capacitance there; bits 2 to 6 switch degenerated pairs} 1200 -640 0 0 0.3 0.3 {}
T {bits 2 to 6 also sink their share of the load current from cmc} 1200 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -500 0 0 {name=MAP2 l=1u w=2.99u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=p_MAP2_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -500 0 0 {name=p_MAP2_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 -470 0 1 {name=p_MAP2_s sig_type=std_logic lab=sap2}
C {lab_pin.sym} 2020 -500 0 1 {name=p_MAP2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -500 0 0 {name=MAN2 l=1u w=2.99u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=p_MAN2_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 -500 0 0 {name=p_MAN2_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 2220 -470 0 1 {name=p_MAN2_s sig_type=std_logic lab=san2}
C {lab_pin.sym} 2220 -500 0 1 {name=p_MAN2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2020 -380 0 0 {name=RAP2A w=0.5u l=96.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -410 0 1 {name=p_RAP2A_p sig_type=std_logic lab=sap2}
C {lab_pin.sym} 2020 -350 0 1 {name=p_RAP2A_m sig_type=std_logic lab=rp2_1}
C {sg13g2_pr/rppd.sym} 2020 -300 0 0 {name=RAP2B w=0.5u l=96.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -330 0 1 {name=p_RAP2B_p sig_type=std_logic lab=rp2_1}
C {lab_pin.sym} 2020 -270 0 1 {name=p_RAP2B_m sig_type=std_logic lab=ta2}
C {sg13g2_pr/rppd.sym} 2220 -380 0 0 {name=RAN2A w=0.5u l=96.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -410 0 1 {name=p_RAN2A_p sig_type=std_logic lab=san2}
C {lab_pin.sym} 2220 -350 0 1 {name=p_RAN2A_m sig_type=std_logic lab=rn2_1}
C {sg13g2_pr/rppd.sym} 2220 -300 0 0 {name=RAN2B w=0.5u l=96.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -330 0 1 {name=p_RAN2B_p sig_type=std_logic lab=rn2_1}
C {lab_pin.sym} 2220 -270 0 1 {name=p_RAN2B_m sig_type=std_logic lab=ta2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MSA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=p_MSA2_d sig_type=std_logic lab=ta2}
C {lab_pin.sym} 2080 400 0 0 {name=p_MSA2_g sig_type=std_logic lab=tune2}
C {lab_pin.sym} 2120 430 0 1 {name=p_MSA2_s sig_type=std_logic lab=ts2}
C {lab_pin.sym} 2120 400 0 1 {name=p_MSA2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 280 0 0 {name=MH2 l=0.5u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 310 0 1 {name=p_MH2_d sig_type=std_logic lab=ta2}
C {lab_pin.sym} 2080 280 0 0 {name=p_MH2_g sig_type=std_logic lab=tune2}
C {lab_pin.sym} 2120 250 0 1 {name=p_MH2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 280 0 1 {name=p_MH2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 500 0 0 {name=MTA2 l=2u w=1.56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=p_MTA2_d sig_type=std_logic lab=ts2}
C {lab_pin.sym} 2080 500 0 0 {name=p_MTA2_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 530 0 1 {name=p_MTA2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=p_MTA2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MSF2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=p_MSF2_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2280 400 0 0 {name=p_MSF2_g sig_type=std_logic lab=tune2}
C {lab_pin.sym} 2320 430 0 1 {name=p_MSF2_s sig_type=std_logic lab=fs2}
C {lab_pin.sym} 2320 400 0 1 {name=p_MSF2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 500 0 0 {name=MFA2 l=2.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=p_MFA2_d sig_type=std_logic lab=fs2}
C {lab_pin.sym} 2280 500 0 0 {name=p_MFA2_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 530 0 1 {name=p_MFA2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 500 0 1 {name=p_MFA2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -500 0 0 {name=MAP3 l=1u w=5.97u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=p_MAP3_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 2380 -500 0 0 {name=p_MAP3_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 2420 -470 0 1 {name=p_MAP3_s sig_type=std_logic lab=sap3}
C {lab_pin.sym} 2420 -500 0 1 {name=p_MAP3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -500 0 0 {name=MAN3 l=1u w=5.97u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 1 {name=p_MAN3_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 2580 -500 0 0 {name=p_MAN3_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 2620 -470 0 1 {name=p_MAN3_s sig_type=std_logic lab=san3}
C {lab_pin.sym} 2620 -500 0 1 {name=p_MAN3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2420 -380 0 0 {name=RAP3 w=0.5u l=96.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 -410 0 1 {name=p_RAP3_p sig_type=std_logic lab=sap3}
C {lab_pin.sym} 2420 -350 0 1 {name=p_RAP3_m sig_type=std_logic lab=ta3}
C {sg13g2_pr/rppd.sym} 2620 -380 0 0 {name=RAN3 w=0.5u l=96.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 -410 0 1 {name=p_RAN3_p sig_type=std_logic lab=san3}
C {lab_pin.sym} 2620 -350 0 1 {name=p_RAN3_m sig_type=std_logic lab=ta3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 400 0 0 {name=MSA3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=p_MSA3_d sig_type=std_logic lab=ta3}
C {lab_pin.sym} 2480 400 0 0 {name=p_MSA3_g sig_type=std_logic lab=tune3}
C {lab_pin.sym} 2520 430 0 1 {name=p_MSA3_s sig_type=std_logic lab=ts3}
C {lab_pin.sym} 2520 400 0 1 {name=p_MSA3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 280 0 0 {name=MH3 l=0.5u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 310 0 1 {name=p_MH3_d sig_type=std_logic lab=ta3}
C {lab_pin.sym} 2480 280 0 0 {name=p_MH3_g sig_type=std_logic lab=tune3}
C {lab_pin.sym} 2520 250 0 1 {name=p_MH3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 280 0 1 {name=p_MH3_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 500 0 0 {name=MTA3 l=2u w=3.12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 1 {name=p_MTA3_d sig_type=std_logic lab=ts3}
C {lab_pin.sym} 2480 500 0 0 {name=p_MTA3_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 530 0 1 {name=p_MTA3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 500 0 1 {name=p_MTA3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 400 0 0 {name=MSF3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=p_MSF3_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2680 400 0 0 {name=p_MSF3_g sig_type=std_logic lab=tune3}
C {lab_pin.sym} 2720 430 0 1 {name=p_MSF3_s sig_type=std_logic lab=fs3}
C {lab_pin.sym} 2720 400 0 1 {name=p_MSF3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 500 0 0 {name=MFA3 l=2u w=0.77u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=p_MFA3_d sig_type=std_logic lab=fs3}
C {lab_pin.sym} 2680 500 0 0 {name=p_MFA3_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2720 530 0 1 {name=p_MFA3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 500 0 1 {name=p_MFA3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -500 0 0 {name=MAP4 l=1u w=11.94u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -530 0 1 {name=p_MAP4_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 2780 -500 0 0 {name=p_MAP4_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 2820 -470 0 1 {name=p_MAP4_s sig_type=std_logic lab=sap4}
C {lab_pin.sym} 2820 -500 0 1 {name=p_MAP4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -500 0 0 {name=MAN4 l=1u w=11.94u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 1 {name=p_MAN4_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 2980 -500 0 0 {name=p_MAN4_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 3020 -470 0 1 {name=p_MAN4_s sig_type=std_logic lab=san4}
C {lab_pin.sym} 3020 -500 0 1 {name=p_MAN4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2820 -380 0 0 {name=RAP4 w=0.5u l=48.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 -410 0 1 {name=p_RAP4_p sig_type=std_logic lab=sap4}
C {lab_pin.sym} 2820 -350 0 1 {name=p_RAP4_m sig_type=std_logic lab=ta4}
C {sg13g2_pr/rppd.sym} 3020 -380 0 0 {name=RAN4 w=0.5u l=48.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 -410 0 1 {name=p_RAN4_p sig_type=std_logic lab=san4}
C {lab_pin.sym} 3020 -350 0 1 {name=p_RAN4_m sig_type=std_logic lab=ta4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 400 0 0 {name=MSA4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 370 0 1 {name=p_MSA4_d sig_type=std_logic lab=ta4}
C {lab_pin.sym} 2880 400 0 0 {name=p_MSA4_g sig_type=std_logic lab=tune4}
C {lab_pin.sym} 2920 430 0 1 {name=p_MSA4_s sig_type=std_logic lab=ts4}
C {lab_pin.sym} 2920 400 0 1 {name=p_MSA4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 280 0 0 {name=MH4 l=0.5u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 310 0 1 {name=p_MH4_d sig_type=std_logic lab=ta4}
C {lab_pin.sym} 2880 280 0 0 {name=p_MH4_g sig_type=std_logic lab=tune4}
C {lab_pin.sym} 2920 250 0 1 {name=p_MH4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 280 0 1 {name=p_MH4_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 500 0 0 {name=MTA4 l=2u w=6.24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 470 0 1 {name=p_MTA4_d sig_type=std_logic lab=ts4}
C {lab_pin.sym} 2880 500 0 0 {name=p_MTA4_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2920 530 0 1 {name=p_MTA4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 500 0 1 {name=p_MTA4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 400 0 0 {name=MSF4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=p_MSF4_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 3080 400 0 0 {name=p_MSF4_g sig_type=std_logic lab=tune4}
C {lab_pin.sym} 3120 430 0 1 {name=p_MSF4_s sig_type=std_logic lab=fs4}
C {lab_pin.sym} 3120 400 0 1 {name=p_MSF4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 500 0 0 {name=MFA4 l=2u w=1.54u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 470 0 1 {name=p_MFA4_d sig_type=std_logic lab=fs4}
C {lab_pin.sym} 3080 500 0 0 {name=p_MFA4_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3120 530 0 1 {name=p_MFA4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 500 0 1 {name=p_MFA4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -500 0 0 {name=MAP5 l=1u w=23.88u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -530 0 1 {name=p_MAP5_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 3180 -500 0 0 {name=p_MAP5_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 3220 -470 0 1 {name=p_MAP5_s sig_type=std_logic lab=sap5}
C {lab_pin.sym} 3220 -500 0 1 {name=p_MAP5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -500 0 0 {name=MAN5 l=1u w=23.88u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -530 0 1 {name=p_MAN5_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 3380 -500 0 0 {name=p_MAN5_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 3420 -470 0 1 {name=p_MAN5_s sig_type=std_logic lab=san5}
C {lab_pin.sym} 3420 -500 0 1 {name=p_MAN5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3220 -380 0 0 {name=RAP5 w=0.5u l=23.93u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 -410 0 1 {name=p_RAP5_p sig_type=std_logic lab=sap5}
C {lab_pin.sym} 3220 -350 0 1 {name=p_RAP5_m sig_type=std_logic lab=ta5}
C {sg13g2_pr/rppd.sym} 3420 -380 0 0 {name=RAN5 w=0.5u l=23.93u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 -410 0 1 {name=p_RAN5_p sig_type=std_logic lab=san5}
C {lab_pin.sym} 3420 -350 0 1 {name=p_RAN5_m sig_type=std_logic lab=ta5}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 400 0 0 {name=MSA5 l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=p_MSA5_d sig_type=std_logic lab=ta5}
C {lab_pin.sym} 3280 400 0 0 {name=p_MSA5_g sig_type=std_logic lab=tune5}
C {lab_pin.sym} 3320 430 0 1 {name=p_MSA5_s sig_type=std_logic lab=ts5}
C {lab_pin.sym} 3320 400 0 1 {name=p_MSA5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 280 0 0 {name=MH5 l=0.5u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 310 0 1 {name=p_MH5_d sig_type=std_logic lab=ta5}
C {lab_pin.sym} 3280 280 0 0 {name=p_MH5_g sig_type=std_logic lab=tune5}
C {lab_pin.sym} 3320 250 0 1 {name=p_MH5_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 280 0 1 {name=p_MH5_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 500 0 0 {name=MTA5 l=2u w=12.49u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 1 {name=p_MTA5_d sig_type=std_logic lab=ts5}
C {lab_pin.sym} 3280 500 0 0 {name=p_MTA5_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3320 530 0 1 {name=p_MTA5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 500 0 1 {name=p_MTA5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 400 0 0 {name=MSF5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=p_MSF5_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 3480 400 0 0 {name=p_MSF5_g sig_type=std_logic lab=tune5}
C {lab_pin.sym} 3520 430 0 1 {name=p_MSF5_s sig_type=std_logic lab=fs5}
C {lab_pin.sym} 3520 400 0 1 {name=p_MSF5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 500 0 0 {name=MFA5 l=2u w=3.08u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 470 0 1 {name=p_MFA5_d sig_type=std_logic lab=fs5}
C {lab_pin.sym} 3480 500 0 0 {name=p_MFA5_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3520 530 0 1 {name=p_MFA5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 500 0 1 {name=p_MFA5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -500 0 0 {name=MAP6 l=1u w=48.33u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -530 0 1 {name=p_MAP6_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 3580 -500 0 0 {name=p_MAP6_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 3620 -470 0 1 {name=p_MAP6_s sig_type=std_logic lab=sap6}
C {lab_pin.sym} 3620 -500 0 1 {name=p_MAP6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -500 0 0 {name=MAN6 l=1u w=48.33u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -530 0 1 {name=p_MAN6_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 3780 -500 0 0 {name=p_MAN6_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 3820 -470 0 1 {name=p_MAN6_s sig_type=std_logic lab=san6}
C {lab_pin.sym} 3820 -500 0 1 {name=p_MAN6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3620 -380 0 0 {name=RAP6 w=0.5u l=11.69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 -410 0 1 {name=p_RAP6_p sig_type=std_logic lab=sap6}
C {lab_pin.sym} 3620 -350 0 1 {name=p_RAP6_m sig_type=std_logic lab=ta6}
C {sg13g2_pr/rppd.sym} 3820 -380 0 0 {name=RAN6 w=0.5u l=11.69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3820 -410 0 1 {name=p_RAN6_p sig_type=std_logic lab=san6}
C {lab_pin.sym} 3820 -350 0 1 {name=p_RAN6_m sig_type=std_logic lab=ta6}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 400 0 0 {name=MSA6 l=0.5u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 370 0 1 {name=p_MSA6_d sig_type=std_logic lab=ta6}
C {lab_pin.sym} 3680 400 0 0 {name=p_MSA6_g sig_type=std_logic lab=tune6}
C {lab_pin.sym} 3720 430 0 1 {name=p_MSA6_s sig_type=std_logic lab=ts6}
C {lab_pin.sym} 3720 400 0 1 {name=p_MSA6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 280 0 0 {name=MH6 l=0.5u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 310 0 1 {name=p_MH6_d sig_type=std_logic lab=ta6}
C {lab_pin.sym} 3680 280 0 0 {name=p_MH6_g sig_type=std_logic lab=tune6}
C {lab_pin.sym} 3720 250 0 1 {name=p_MH6_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 280 0 1 {name=p_MH6_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 500 0 0 {name=MTA6 l=2u w=25.27u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 470 0 1 {name=p_MTA6_d sig_type=std_logic lab=ts6}
C {lab_pin.sym} 3680 500 0 0 {name=p_MTA6_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3720 530 0 1 {name=p_MTA6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 500 0 1 {name=p_MTA6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 400 0 0 {name=MSF6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 370 0 1 {name=p_MSF6_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 3880 400 0 0 {name=p_MSF6_g sig_type=std_logic lab=tune6}
C {lab_pin.sym} 3920 430 0 1 {name=p_MSF6_s sig_type=std_logic lab=fs6}
C {lab_pin.sym} 3920 400 0 1 {name=p_MSF6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 500 0 0 {name=MFA6 l=2u w=6.24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 470 0 1 {name=p_MFA6_d sig_type=std_logic lab=fs6}
C {lab_pin.sym} 3880 500 0 0 {name=p_MFA6_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3920 530 0 1 {name=p_MFA6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 500 0 1 {name=p_MFA6_b sig_type=std_logic lab=vss}
T {Q and phase trim: the inputs, differentiated by CQ and RQ, drive a quad whose tails the trim code steers} -300 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -280 300 0 0 {name=CQ1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=p_CQ1_a sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 330 0 1 {name=p_CQ1_b sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} -180 300 0 0 {name=CQ2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=p_CQ2_a sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 330 0 1 {name=p_CQ2_b sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} -280 420 0 0 {name=RQ1 w=0.5u l=82.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 390 0 1 {name=p_RQ1_p sig_type=std_logic lab=gp}
C {lab_pin.sym} -280 450 0 1 {name=p_RQ1_m sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} -180 420 0 0 {name=RQ2 w=0.5u l=82.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 390 0 1 {name=p_RQ2_p sig_type=std_logic lab=gn}
C {lab_pin.sym} -180 450 0 1 {name=p_RQ2_m sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MQ1 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p_MQ1_d sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 300 0 0 {name=p_MQ1_g sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 330 0 1 {name=p_MQ1_s sig_type=std_logic lab=qa}
C {lab_pin.sym} 20 300 0 1 {name=p_MQ1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 300 0 0 {name=MQ2 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=p_MQ2_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 130 300 0 0 {name=p_MQ2_g sig_type=std_logic lab=gn}
C {lab_pin.sym} 170 330 0 1 {name=p_MQ2_s sig_type=std_logic lab=qa}
C {lab_pin.sym} 170 300 0 1 {name=p_MQ2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MQ3 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p_MQ3_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 300 0 0 {name=p_MQ3_g sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 330 0 1 {name=p_MQ3_s sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 300 0 1 {name=p_MQ3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 300 0 0 {name=MQ4 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=p_MQ4_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 430 300 0 0 {name=p_MQ4_g sig_type=std_logic lab=gn}
C {lab_pin.sym} 470 330 0 1 {name=p_MQ4_s sig_type=std_logic lab=qb}
C {lab_pin.sym} 470 300 0 1 {name=p_MQ4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 75 420 0 0 {name=MQA l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 95 390 0 1 {name=p_MQA_d sig_type=std_logic lab=qa}
C {lab_pin.sym} 55 420 0 0 {name=p_MQA_g sig_type=std_logic lab=vqa}
C {lab_pin.sym} 95 450 0 1 {name=p_MQA_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 95 420 0 1 {name=p_MQA_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 375 420 0 0 {name=MQB l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 395 390 0 1 {name=p_MQB_d sig_type=std_logic lab=qb}
C {lab_pin.sym} 355 420 0 0 {name=p_MQB_g sig_type=std_logic lab=vqb}
C {lab_pin.sym} 395 450 0 1 {name=p_MQB_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 395 420 0 1 {name=p_MQB_b sig_type=std_logic lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p_vqa lab=vqa}
C {ipin.sym} -300 -210 0 0 {name=p_vqb lab=vqb}
C {ipin.sym} -400 -400 0 0 {name=p_tune0 lab=tune0}
C {ipin.sym} -400 -370 0 0 {name=p_tune1 lab=tune1}
C {ipin.sym} -400 -340 0 0 {name=p_tune2 lab=tune2}
C {ipin.sym} -400 -310 0 0 {name=p_tune3 lab=tune3}
C {ipin.sym} -400 -280 0 0 {name=p_tune4 lab=tune4}
C {ipin.sym} -400 -250 0 0 {name=p_tune5 lab=tune5}
C {ipin.sym} -400 -220 0 0 {name=p_tune6 lab=tune6}
C {sg13g2_pr/rppd.sym} 1220 -380 0 0 {name=RXP0A w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -410 0 1 {name=p_RXP0A_p sig_type=std_logic lab=xp0}
C {lab_pin.sym} 1220 -350 0 1 {name=p_RXP0A_m sig_type=std_logic lab=xp0_1}
C {sg13g2_pr/rppd.sym} 1220 -300 0 0 {name=RXP0B w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -330 0 1 {name=p_RXP0B_p sig_type=std_logic lab=xp0_1}
C {lab_pin.sym} 1220 -270 0 1 {name=p_RXP0B_m sig_type=std_logic lab=xp0_2}
C {sg13g2_pr/rppd.sym} 1220 -220 0 0 {name=RXP0C w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -250 0 1 {name=p_RXP0C_p sig_type=std_logic lab=xp0_2}
C {lab_pin.sym} 1220 -190 0 1 {name=p_RXP0C_m sig_type=std_logic lab=xp0_3}
C {sg13g2_pr/rppd.sym} 1220 -140 0 0 {name=RXP0D w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -170 0 1 {name=p_RXP0D_p sig_type=std_logic lab=xp0_3}
C {lab_pin.sym} 1220 -110 0 1 {name=p_RXP0D_m sig_type=std_logic lab=xp0_4}
C {sg13g2_pr/rppd.sym} 1220 -60 0 0 {name=RXP0E w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -90 0 1 {name=p_RXP0E_p sig_type=std_logic lab=xp0_4}
C {lab_pin.sym} 1220 -30 0 1 {name=p_RXP0E_m sig_type=std_logic lab=xp0_5}
C {sg13g2_pr/rppd.sym} 1220 20 0 0 {name=RXP0F w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -10 0 1 {name=p_RXP0F_p sig_type=std_logic lab=xp0_5}
C {lab_pin.sym} 1220 50 0 1 {name=p_RXP0F_m sig_type=std_logic lab=xp0_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MXP0 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=p_MXP0_d sig_type=std_logic lab=sp}
C {lab_pin.sym} 1180 400 0 0 {name=p_MXP0_g sig_type=std_logic lab=tune0}
C {lab_pin.sym} 1220 430 0 1 {name=p_MXP0_s sig_type=std_logic lab=xp0}
C {lab_pin.sym} 1220 400 0 1 {name=p_MXP0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1420 -380 0 0 {name=RXN0A w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -410 0 1 {name=p_RXN0A_p sig_type=std_logic lab=xn0}
C {lab_pin.sym} 1420 -350 0 1 {name=p_RXN0A_m sig_type=std_logic lab=xn0_1}
C {sg13g2_pr/rppd.sym} 1420 -300 0 0 {name=RXN0B w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -330 0 1 {name=p_RXN0B_p sig_type=std_logic lab=xn0_1}
C {lab_pin.sym} 1420 -270 0 1 {name=p_RXN0B_m sig_type=std_logic lab=xn0_2}
C {sg13g2_pr/rppd.sym} 1420 -220 0 0 {name=RXN0C w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -250 0 1 {name=p_RXN0C_p sig_type=std_logic lab=xn0_2}
C {lab_pin.sym} 1420 -190 0 1 {name=p_RXN0C_m sig_type=std_logic lab=xn0_3}
C {sg13g2_pr/rppd.sym} 1420 -140 0 0 {name=RXN0D w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -170 0 1 {name=p_RXN0D_p sig_type=std_logic lab=xn0_3}
C {lab_pin.sym} 1420 -110 0 1 {name=p_RXN0D_m sig_type=std_logic lab=xn0_4}
C {sg13g2_pr/rppd.sym} 1420 -60 0 0 {name=RXN0E w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -90 0 1 {name=p_RXN0E_p sig_type=std_logic lab=xn0_4}
C {lab_pin.sym} 1420 -30 0 1 {name=p_RXN0E_m sig_type=std_logic lab=xn0_5}
C {sg13g2_pr/rppd.sym} 1420 20 0 0 {name=RXN0F w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -10 0 1 {name=p_RXN0F_p sig_type=std_logic lab=xn0_5}
C {lab_pin.sym} 1420 50 0 1 {name=p_RXN0F_m sig_type=std_logic lab=xn0_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MXN0 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=p_MXN0_d sig_type=std_logic lab=sn}
C {lab_pin.sym} 1380 400 0 0 {name=p_MXN0_g sig_type=std_logic lab=tune0}
C {lab_pin.sym} 1420 430 0 1 {name=p_MXN0_s sig_type=std_logic lab=xn0}
C {lab_pin.sym} 1420 400 0 1 {name=p_MXN0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1620 -380 0 0 {name=RXP1A w=0.5u l=97.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -410 0 1 {name=p_RXP1A_p sig_type=std_logic lab=xp1}
C {lab_pin.sym} 1620 -350 0 1 {name=p_RXP1A_m sig_type=std_logic lab=xp1_1}
C {sg13g2_pr/rppd.sym} 1620 -300 0 0 {name=RXP1B w=0.5u l=97.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -330 0 1 {name=p_RXP1B_p sig_type=std_logic lab=xp1_1}
C {lab_pin.sym} 1620 -270 0 1 {name=p_RXP1B_m sig_type=std_logic lab=xp1_2}
C {sg13g2_pr/rppd.sym} 1620 -220 0 0 {name=RXP1C w=0.5u l=97.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -250 0 1 {name=p_RXP1C_p sig_type=std_logic lab=xp1_2}
C {lab_pin.sym} 1620 -190 0 1 {name=p_RXP1C_m sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MXP1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=p_MXP1_d sig_type=std_logic lab=sp}
C {lab_pin.sym} 1580 400 0 0 {name=p_MXP1_g sig_type=std_logic lab=tune1}
C {lab_pin.sym} 1620 430 0 1 {name=p_MXP1_s sig_type=std_logic lab=xp1}
C {lab_pin.sym} 1620 400 0 1 {name=p_MXP1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 -380 0 0 {name=RXN1A w=0.5u l=97.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -410 0 1 {name=p_RXN1A_p sig_type=std_logic lab=xn1}
C {lab_pin.sym} 1820 -350 0 1 {name=p_RXN1A_m sig_type=std_logic lab=xn1_1}
C {sg13g2_pr/rppd.sym} 1820 -300 0 0 {name=RXN1B w=0.5u l=97.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -330 0 1 {name=p_RXN1B_p sig_type=std_logic lab=xn1_1}
C {lab_pin.sym} 1820 -270 0 1 {name=p_RXN1B_m sig_type=std_logic lab=xn1_2}
C {sg13g2_pr/rppd.sym} 1820 -220 0 0 {name=RXN1C w=0.5u l=97.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -250 0 1 {name=p_RXN1C_p sig_type=std_logic lab=xn1_2}
C {lab_pin.sym} 1820 -190 0 1 {name=p_RXN1C_m sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MXN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=p_MXN1_d sig_type=std_logic lab=sn}
C {lab_pin.sym} 1780 400 0 0 {name=p_MXN1_g sig_type=std_logic lab=tune1}
C {lab_pin.sym} 1820 430 0 1 {name=p_MXN1_s sig_type=std_logic lab=xn1}
C {lab_pin.sym} 1820 400 0 1 {name=p_MXN1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1220 100 0 0 {name=RXP0G w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 70 0 1 {name=p_RXP0G_p sig_type=std_logic lab=xp0_6}
C {lab_pin.sym} 1220 130 0 1 {name=p_RXP0G_m sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 1420 100 0 0 {name=RXN0G w=0.5u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 70 0 1 {name=p_RXN0G_p sig_type=std_logic lab=xn0_6}
C {lab_pin.sym} 1420 130 0 1 {name=p_RXN0G_m sig_type=std_logic lab=tail}

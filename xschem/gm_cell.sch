v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {device sizes are written by make annotate (sizer/annotate.tcl) from sizes/bpf.tcl; change them there} -300 -640 0 0 0.3 0.3 {}
T {input pair and degeneration} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=1u w=93.6u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p_M1_d sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=p_M1_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=p_M1_s sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 -200 0 1 {name=p_M1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M2 l=1u w=93.6u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p_M2_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=p_M2_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 -170 0 1 {name=p_M2_s sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 -200 0 1 {name=p_M2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=R1 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -110 0 1 {name=p_R1_p sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 -50 0 1 {name=p_R1_m sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 220 -80 0 0 {name=R2 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -110 0 1 {name=p_R2_p sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 -50 0 1 {name=p_R2_m sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 40 0 0 {name=MT l=2u w=56u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=p_MT_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 40 0 0 {name=p_MT_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 70 0 1 {name=p_MT_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=p_MT_b sig_type=std_logic lab=vss}
T {loads} -40 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=ML1 l=1u w=12.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=p_ML1_d sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -420 0 0 {name=p_ML1_g sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 -450 0 1 {name=p_ML1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -420 0 1 {name=p_ML1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=ML2 l=1u w=12.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=p_ML2_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -420 0 0 {name=p_ML2_g sig_type=std_logic lab=cmc}
C {lab_pin.sym} 220 -450 0 1 {name=p_ML2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -420 0 1 {name=p_ML2_b sig_type=std_logic lab=vdd}
T {common-mode feedback} 460 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -420 0 0 {name=MPX l=1u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -390 0 1 {name=p_MPX_d sig_type=std_logic lab=cmx}
C {lab_pin.sym} 480 -420 0 0 {name=p_MPX_g sig_type=std_logic lab=cmx}
C {lab_pin.sym} 520 -450 0 1 {name=p_MPX_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -420 0 1 {name=p_MPX_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -420 0 0 {name=MPC l=1u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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

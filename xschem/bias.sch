v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {device sizes are written by make annotate (sizer/annotate.tcl) from sizes/bpf.tcl; change them there} -300 -640 0 0 0.3 0.3 {}
T {reference: iref is the gate of every nMOS tail} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MR l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p_MR_d sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -200 0 0 {name=p_MR_g sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -170 0 1 {name=p_MR_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=p_MR_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p_MN1_d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 -200 0 0 {name=p_MN1_g sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -170 0 1 {name=p_MN1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=p_MN1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=MP0 l=2u w=32u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=p_MP0_d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 -420 0 0 {name=p_MP0_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -450 0 1 {name=p_MP0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -420 0 1 {name=p_MP0_b sig_type=std_logic lab=vdd}
T {trim DAC: fixed parts and five binary bits steered to vqa when qtrimk is high} 400 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -420 0 0 {name=MPA l=2u w=7u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=p_MPA_d sig_type=std_logic lab=vqa}
C {lab_pin.sym} 380 -420 0 0 {name=p_MPA_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -450 0 1 {name=p_MPA_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -420 0 1 {name=p_MPA_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -420 0 0 {name=MPB l=2u w=34u ng=68 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -390 0 1 {name=p_MPB_d sig_type=std_logic lab=vqb}
C {lab_pin.sym} 540 -420 0 0 {name=p_MPB_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -450 0 1 {name=p_MPB_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -420 0 1 {name=p_MPB_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -420 0 0 {name=MU0 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=p_MU0_d sig_type=std_logic lab=du0}
C {lab_pin.sym} 780 -420 0 0 {name=p_MU0_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -450 0 1 {name=p_MU0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -420 0 1 {name=p_MU0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -250 0 0 {name=MSA0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 1 {name=p_MSA0_d sig_type=std_logic lab=vqa}
C {lab_pin.sym} 680 -250 0 0 {name=p_MSA0_g sig_type=std_logic lab=qb0}
C {lab_pin.sym} 720 -280 0 1 {name=p_MSA0_s sig_type=std_logic lab=du0}
C {lab_pin.sym} 720 -250 0 1 {name=p_MSA0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MSB0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -220 0 1 {name=p_MSB0_d sig_type=std_logic lab=vqb}
C {lab_pin.sym} 880 -250 0 0 {name=p_MSB0_g sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} 920 -280 0 1 {name=p_MSB0_s sig_type=std_logic lab=du0}
C {lab_pin.sym} 920 -250 0 1 {name=p_MSB0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -420 0 0 {name=MIP0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -390 0 1 {name=p_MIP0_d sig_type=std_logic lab=qb0}
C {lab_pin.sym} 1030 -420 0 0 {name=p_MIP0_g sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} 1070 -450 0 1 {name=p_MIP0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 -420 0 1 {name=p_MIP0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -250 0 0 {name=MIN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -280 0 1 {name=p_MIN0_d sig_type=std_logic lab=qb0}
C {lab_pin.sym} 1030 -250 0 0 {name=p_MIN0_g sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} 1070 -220 0 1 {name=p_MIN0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 -250 0 1 {name=p_MIN0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -420 0 0 {name=MU1 l=2u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -390 0 1 {name=p_MU1_d sig_type=std_logic lab=du1}
C {lab_pin.sym} 1280 -420 0 0 {name=p_MU1_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -450 0 1 {name=p_MU1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -420 0 1 {name=p_MU1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -250 0 0 {name=MSA1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -220 0 1 {name=p_MSA1_d sig_type=std_logic lab=vqa}
C {lab_pin.sym} 1180 -250 0 0 {name=p_MSA1_g sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1220 -280 0 1 {name=p_MSA1_s sig_type=std_logic lab=du1}
C {lab_pin.sym} 1220 -250 0 1 {name=p_MSA1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=MSB1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 1 {name=p_MSB1_d sig_type=std_logic lab=vqb}
C {lab_pin.sym} 1380 -250 0 0 {name=p_MSB1_g sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} 1420 -280 0 1 {name=p_MSB1_s sig_type=std_logic lab=du1}
C {lab_pin.sym} 1420 -250 0 1 {name=p_MSB1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -420 0 0 {name=MIP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -390 0 1 {name=p_MIP1_d sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1530 -420 0 0 {name=p_MIP1_g sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} 1570 -450 0 1 {name=p_MIP1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 -420 0 1 {name=p_MIP1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -250 0 0 {name=MIN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -280 0 1 {name=p_MIN1_d sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1530 -250 0 0 {name=p_MIN1_g sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} 1570 -220 0 1 {name=p_MIN1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 -250 0 1 {name=p_MIN1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -420 0 0 {name=MU2 l=2u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -390 0 1 {name=p_MU2_d sig_type=std_logic lab=du2}
C {lab_pin.sym} 1780 -420 0 0 {name=p_MU2_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 -450 0 1 {name=p_MU2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -420 0 1 {name=p_MU2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -250 0 0 {name=MSA2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -220 0 1 {name=p_MSA2_d sig_type=std_logic lab=vqa}
C {lab_pin.sym} 1680 -250 0 0 {name=p_MSA2_g sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1720 -280 0 1 {name=p_MSA2_s sig_type=std_logic lab=du2}
C {lab_pin.sym} 1720 -250 0 1 {name=p_MSA2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -250 0 0 {name=MSB2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -220 0 1 {name=p_MSB2_d sig_type=std_logic lab=vqb}
C {lab_pin.sym} 1880 -250 0 0 {name=p_MSB2_g sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} 1920 -280 0 1 {name=p_MSB2_s sig_type=std_logic lab=du2}
C {lab_pin.sym} 1920 -250 0 1 {name=p_MSB2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -420 0 0 {name=MIP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -390 0 1 {name=p_MIP2_d sig_type=std_logic lab=qb2}
C {lab_pin.sym} 2030 -420 0 0 {name=p_MIP2_g sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} 2070 -450 0 1 {name=p_MIP2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2070 -420 0 1 {name=p_MIP2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 -250 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -280 0 1 {name=p_MIN2_d sig_type=std_logic lab=qb2}
C {lab_pin.sym} 2030 -250 0 0 {name=p_MIN2_g sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} 2070 -220 0 1 {name=p_MIN2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2070 -250 0 1 {name=p_MIN2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -420 0 0 {name=MU3 l=2u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -390 0 1 {name=p_MU3_d sig_type=std_logic lab=du3}
C {lab_pin.sym} 2280 -420 0 0 {name=p_MU3_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2320 -450 0 1 {name=p_MU3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -420 0 1 {name=p_MU3_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -250 0 0 {name=MSA3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -220 0 1 {name=p_MSA3_d sig_type=std_logic lab=vqa}
C {lab_pin.sym} 2180 -250 0 0 {name=p_MSA3_g sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2220 -280 0 1 {name=p_MSA3_s sig_type=std_logic lab=du3}
C {lab_pin.sym} 2220 -250 0 1 {name=p_MSA3_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -250 0 0 {name=MSB3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -220 0 1 {name=p_MSB3_d sig_type=std_logic lab=vqb}
C {lab_pin.sym} 2380 -250 0 0 {name=p_MSB3_g sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} 2420 -280 0 1 {name=p_MSB3_s sig_type=std_logic lab=du3}
C {lab_pin.sym} 2420 -250 0 1 {name=p_MSB3_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 -420 0 0 {name=MIP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 -390 0 1 {name=p_MIP3_d sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2530 -420 0 0 {name=p_MIP3_g sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} 2570 -450 0 1 {name=p_MIP3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2570 -420 0 1 {name=p_MIP3_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 -250 0 0 {name=MIN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 -280 0 1 {name=p_MIN3_d sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2530 -250 0 0 {name=p_MIN3_g sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} 2570 -220 0 1 {name=p_MIN3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2570 -250 0 1 {name=p_MIN3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -420 0 0 {name=MU4 l=2u w=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -390 0 1 {name=p_MU4_d sig_type=std_logic lab=du4}
C {lab_pin.sym} 2780 -420 0 0 {name=p_MU4_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2820 -450 0 1 {name=p_MU4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -420 0 1 {name=p_MU4_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -250 0 0 {name=MSA4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -220 0 1 {name=p_MSA4_d sig_type=std_logic lab=vqa}
C {lab_pin.sym} 2680 -250 0 0 {name=p_MSA4_g sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2720 -280 0 1 {name=p_MSA4_s sig_type=std_logic lab=du4}
C {lab_pin.sym} 2720 -250 0 1 {name=p_MSA4_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -250 0 0 {name=MSB4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -220 0 1 {name=p_MSB4_d sig_type=std_logic lab=vqb}
C {lab_pin.sym} 2880 -250 0 0 {name=p_MSB4_g sig_type=std_logic lab=qtrim4}
C {lab_pin.sym} 2920 -280 0 1 {name=p_MSB4_s sig_type=std_logic lab=du4}
C {lab_pin.sym} 2920 -250 0 1 {name=p_MSB4_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 -420 0 0 {name=MIP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 -390 0 1 {name=p_MIP4_d sig_type=std_logic lab=qb4}
C {lab_pin.sym} 3030 -420 0 0 {name=p_MIP4_g sig_type=std_logic lab=qtrim4}
C {lab_pin.sym} 3070 -450 0 1 {name=p_MIP4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3070 -420 0 1 {name=p_MIP4_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 -250 0 0 {name=MIN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3070 -280 0 1 {name=p_MIN4_d sig_type=std_logic lab=qb4}
C {lab_pin.sym} 3030 -250 0 0 {name=p_MIN4_g sig_type=std_logic lab=qtrim4}
C {lab_pin.sym} 3070 -220 0 1 {name=p_MIN4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3070 -250 0 1 {name=p_MIN4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=MDA l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=p_MDA_d sig_type=std_logic lab=vqa}
C {lab_pin.sym} 380 -50 0 0 {name=p_MDA_g sig_type=std_logic lab=vqa}
C {lab_pin.sym} 420 -20 0 1 {name=p_MDA_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=p_MDA_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -50 0 0 {name=MDB l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -80 0 1 {name=p_MDB_d sig_type=std_logic lab=vqb}
C {lab_pin.sym} 540 -50 0 0 {name=p_MDB_g sig_type=std_logic lab=vqb}
C {lab_pin.sym} 580 -20 0 1 {name=p_MDB_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -50 0 1 {name=p_MDB_b sig_type=std_logic lab=vss}
T {output common-mode reference: MPV drives a share of the reference into a string of equal rppd segments, so that vcm follows rppd} 400 100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 880 250 0 0 {name=RVB1 w=0.5u l=75.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 220 0 1 {name=p_RVB1_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 280 0 1 {name=p_RVB1_m sig_type=std_logic lab=vb1}
C {sg13g2_pr/rppd.sym} 940 250 0 0 {name=RVB2 w=0.5u l=75.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 220 0 1 {name=p_RVB2_p sig_type=std_logic lab=vb1}
C {lab_pin.sym} 940 280 0 1 {name=p_RVB2_m sig_type=std_logic lab=vb2}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=RVB3 w=0.5u l=75.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 1 {name=p_RVB3_p sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1000 280 0 1 {name=p_RVB3_m sig_type=std_logic lab=vb3}
C {sg13g2_pr/rppd.sym} 1060 250 0 0 {name=RVB4 w=0.5u l=75.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 220 0 1 {name=p_RVB4_p sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1060 280 0 1 {name=p_RVB4_m sig_type=std_logic lab=vb4}
C {sg13g2_pr/rppd.sym} 1120 250 0 0 {name=RVB5 w=0.5u l=75.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 220 0 1 {name=p_RVB5_p sig_type=std_logic lab=vb4}
C {lab_pin.sym} 1120 280 0 1 {name=p_RVB5_m sig_type=std_logic lab=vb5}
C {sg13g2_pr/rppd.sym} 1180 250 0 0 {name=RVB6 w=0.5u l=75.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 220 0 1 {name=p_RVB6_p sig_type=std_logic lab=vb5}
C {lab_pin.sym} 1180 280 0 1 {name=p_RVB6_m sig_type=std_logic lab=vb6}
C {sg13g2_pr/rppd.sym} 1240 250 0 0 {name=RVB7 w=0.5u l=75.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 220 0 1 {name=p_RVB7_p sig_type=std_logic lab=vb6}
C {lab_pin.sym} 1240 280 0 1 {name=p_RVB7_m sig_type=std_logic lab=vb7}
C {sg13g2_pr/rppd.sym} 1300 250 0 0 {name=RVB8 w=0.5u l=75.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 220 0 1 {name=p_RVB8_p sig_type=std_logic lab=vb7}
C {lab_pin.sym} 1300 280 0 1 {name=p_RVB8_m sig_type=std_logic lab=vb8}
C {sg13g2_pr/rppd.sym} 1360 250 0 0 {name=RVB9 w=0.5u l=75.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 220 0 1 {name=p_RVB9_p sig_type=std_logic lab=vb8}
C {lab_pin.sym} 1360 280 0 1 {name=p_RVB9_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 450 0 0 {name=CV model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 420 0 1 {name=p_CV_a sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 480 0 1 {name=p_CV_b sig_type=std_logic lab=vss}
C {iopin.sym} -300 -400 0 0 {name=p_iref lab=iref}
C {opin.sym} -200 -400 0 0 {name=p_vqa lab=vqa}
C {opin.sym} -200 -370 0 0 {name=p_vqb lab=vqb}
C {opin.sym} -200 -340 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} -300 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p_vss lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p_qtrim0 lab=qtrim0}
C {ipin.sym} -300 -310 0 0 {name=p_qtrim1 lab=qtrim1}
C {ipin.sym} -300 -280 0 0 {name=p_qtrim2 lab=qtrim2}
C {ipin.sym} -300 -250 0 0 {name=p_qtrim3 lab=qtrim3}
C {ipin.sym} -300 -220 0 0 {name=p_qtrim4 lab=qtrim4}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MPV l=2u w=32u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=p_MPV_d sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 250 0 0 {name=p_MPV_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 220 0 1 {name=p_MPV_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 250 0 1 {name=p_MPV_b sig_type=std_logic lab=vdd}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -800 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -800 -30 0 1 {name=l_vdd_-800_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 30 0 1 {name=l_0_-800_30 sig_type=std_logic lab=0}
C {vsource.sym} -700 0 0 0 {name=Vdd2 value="\{vdd\}"}
C {lab_pin.sym} -700 -30 0 1 {name=l_vdd2_-700_-30 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} -700 30 0 1 {name=l_0_-700_30 sig_type=std_logic lab=0}
C {vsource.sym} -800 -500 0 0 {name=Vtune0 value="\{vdd * bit(gm_cell_tune_code, 0)\}"}
C {lab_pin.sym} -800 -530 0 1 {name=l_tune0_-800_-530 sig_type=std_logic lab=tune0}
C {lab_pin.sym} -800 -470 0 1 {name=l_0_-800_-470 sig_type=std_logic lab=0}
C {vsource.sym} -700 -500 0 0 {name=Vtune1 value="\{vdd * bit(gm_cell_tune_code, 1)\}"}
C {lab_pin.sym} -700 -530 0 1 {name=l_tune1_-700_-530 sig_type=std_logic lab=tune1}
C {lab_pin.sym} -700 -470 0 1 {name=l_0_-700_-470 sig_type=std_logic lab=0}
C {vsource.sym} -600 -500 0 0 {name=Vtune2 value="\{vdd * bit(gm_cell_tune_code, 2)\}"}
C {lab_pin.sym} -600 -530 0 1 {name=l_tune2_-600_-530 sig_type=std_logic lab=tune2}
C {lab_pin.sym} -600 -470 0 1 {name=l_0_-600_-470 sig_type=std_logic lab=0}
C {vsource.sym} -500 -500 0 0 {name=Vtune3 value="\{vdd * bit(gm_cell_tune_code, 3)\}"}
C {lab_pin.sym} -500 -530 0 1 {name=l_tune3_-500_-530 sig_type=std_logic lab=tune3}
C {lab_pin.sym} -500 -470 0 1 {name=l_0_-500_-470 sig_type=std_logic lab=0}
C {vsource.sym} -400 -500 0 0 {name=Vtune4 value="\{vdd * bit(gm_cell_tune_code, 4)\}"}
C {lab_pin.sym} -400 -530 0 1 {name=l_tune4_-400_-530 sig_type=std_logic lab=tune4}
C {lab_pin.sym} -400 -470 0 1 {name=l_0_-400_-470 sig_type=std_logic lab=0}
C {vsource.sym} -300 -500 0 0 {name=Vtune5 value="\{vdd * bit(gm_cell_tune_code, 5)\}"}
C {lab_pin.sym} -300 -530 0 1 {name=l_tune5_-300_-530 sig_type=std_logic lab=tune5}
C {lab_pin.sym} -300 -470 0 1 {name=l_0_-300_-470 sig_type=std_logic lab=0}
C {vsource.sym} -200 -500 0 0 {name=Vtune6 value="\{vdd * bit(gm_cell_tune_code, 6)\}"}
C {lab_pin.sym} -200 -530 0 1 {name=l_tune6_-200_-530 sig_type=std_logic lab=tune6}
C {lab_pin.sym} -200 -470 0 1 {name=l_0_-200_-470 sig_type=std_logic lab=0}
C {vsource.sym} -800 -350 0 0 {name=Vqtrim0 value="\{vdd * bit(gm_cell_qtrim_code, 0)\}"}
C {lab_pin.sym} -800 -380 0 1 {name=l_qtrim0_-800_-380 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -800 -320 0 1 {name=l_0_-800_-320 sig_type=std_logic lab=0}
C {vsource.sym} -700 -350 0 0 {name=Vqtrim1 value="\{vdd * bit(gm_cell_qtrim_code, 1)\}"}
C {lab_pin.sym} -700 -380 0 1 {name=l_qtrim1_-700_-380 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -700 -320 0 1 {name=l_0_-700_-320 sig_type=std_logic lab=0}
C {vsource.sym} -600 -350 0 0 {name=Vqtrim2 value="\{vdd * bit(gm_cell_qtrim_code, 2)\}"}
C {lab_pin.sym} -600 -380 0 1 {name=l_qtrim2_-600_-380 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -600 -320 0 1 {name=l_0_-600_-320 sig_type=std_logic lab=0}
C {vsource.sym} -500 -350 0 0 {name=Vqtrim3 value="\{vdd * bit(gm_cell_qtrim_code, 3)\}"}
C {lab_pin.sym} -500 -380 0 1 {name=l_qtrim3_-500_-380 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -500 -320 0 1 {name=l_0_-500_-320 sig_type=std_logic lab=0}
C {vsource.sym} -400 -350 0 0 {name=Vqtrim4 value="\{vdd * bit(gm_cell_qtrim_code, 4)\}"}
C {lab_pin.sym} -400 -380 0 1 {name=l_qtrim4_-400_-380 sig_type=std_logic lab=qtrim4}
C {lab_pin.sym} -400 -320 0 1 {name=l_0_-400_-320 sig_type=std_logic lab=0}
C {vcvs.sym} -700 200 0 0 {name=Ecm value=1}
C {lab_pin.sym} -700 170 0 1 {name=l_incm_-700_170 sig_type=std_logic lab=incm}
C {lab_pin.sym} -700 230 0 1 {name=l_0_-700_230 sig_type=std_logic lab=0}
C {lab_pin.sym} -740 180 0 0 {name=l_vcm_-740_180 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -740 220 0 0 {name=l_0_-740_220 sig_type=std_logic lab=0}
C {vsource.sym} -600 200 0 0 {name=Vic value="0"}
C {lab_pin.sym} -600 170 0 1 {name=l_vic_-600_170 sig_type=std_logic lab=vic}
C {lab_pin.sym} -600 230 0 1 {name=l_incm_-600_230 sig_type=std_logic lab=incm}
T {every bias cell runs from vdd2, so that idd_ua is x1 alone} -300 -250 0 0 0.3 0.3 {}
C {isource.sym} -250 0 0 0 {name=Iref value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -250 -30 0 1 {name=l_0_-250_-30 sig_type=std_logic lab=0}
C {lab_pin.sym} -250 30 0 1 {name=l_vbn_-250_30 sig_type=std_logic lab=vbn}
C {bias.sym} 0 0 0 0 {name=xb1}
C {lab_pin.sym} -120 -60 0 0 {name=l_vbn_-120_-60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -60 0 1 {name=l_vqa_120_-60 sig_type=std_logic lab=vqa}
C {lab_pin.sym} 120 -20 0 1 {name=l_vqb_120_-20 sig_type=std_logic lab=vqb}
C {lab_pin.sym} 120 20 0 1 {name=l_vcm_120_20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 -100 0 1 {name=l_vdd2_0_-100 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 0 140 0 1 {name=l_0_0_140 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 -20 0 0 {name=l_qtrim0_-120_-20 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -120 5 0 0 {name=l_qtrim1_-120_5 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -120 30 0 0 {name=l_qtrim2_-120_30 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -120 55 0 0 {name=l_qtrim3_-120_55 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -120 80 0 0 {name=l_qtrim4_-120_80 sig_type=std_logic lab=qtrim4}
C {gm_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -60 0 0 {name=l_inp_280_-60 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 -20 0 0 {name=l_inn_280_-20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -60 0 1 {name=l_outp_520_-60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -20 0 1 {name=l_outn_520_-20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 40 0 0 {name=l_vbn_280_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 80 0 0 {name=l_vcm_280_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 40 0 1 {name=l_cmc_520_40 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 400 -100 0 1 {name=l_vdd_400_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 1 {name=l_0_480_200 sig_type=std_logic lab=0}
C {lab_pin.sym} 280 120 0 0 {name=l_vqa_280_120 sig_type=std_logic lab=vqa}
C {lab_pin.sym} 280 160 0 0 {name=l_vqb_280_160 sig_type=std_logic lab=vqb}
C {lab_pin.sym} 330 200 0 0 {name=l_tune0_330_200 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 350 200 0 0 {name=l_tune1_350_200 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 370 200 0 0 {name=l_tune2_370_200 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 390 200 0 0 {name=l_tune3_390_200 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 410 200 0 1 {name=l_tune4_410_200 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 430 200 0 1 {name=l_tune5_430_200 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 450 200 0 1 {name=l_tune6_450_200 sig_type=std_logic lab=tune6}
C {vsource.sym} 700 250 0 0 {name=Vip value="dc 0 ac 0.5"}
C {lab_pin.sym} 700 220 0 1 {name=l_inp_700_220 sig_type=std_logic lab=inp}
C {lab_pin.sym} 700 280 0 1 {name=l_vic_700_280 sig_type=std_logic lab=vic}
C {vsource.sym} 800 250 0 0 {name=Vin value="dc 0 ac 0.5 180"}
C {lab_pin.sym} 800 220 0 1 {name=l_inn_800_220 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 280 0 1 {name=l_vic_800_280 sig_type=std_logic lab=vic}
C {vsource.sym} 700 -100 0 0 {name=Vmp value="0"}
C {lab_pin.sym} 700 -130 0 1 {name=l_outp_700_-130 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 -70 0 1 {name=l_op_700_-70 sig_type=std_logic lab=op}
C {capa.sym} 700 0 0 0 {name=Cp value=1u m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l_op_700_-30 sig_type=std_logic lab=op}
C {lab_pin.sym} 700 30 0 1 {name=l_0_700_30 sig_type=std_logic lab=0}
C {vsource.sym} 800 -100 0 0 {name=Vmn value="0"}
C {lab_pin.sym} 800 -130 0 1 {name=l_outn_800_-130 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -70 0 1 {name=l_on_800_-70 sig_type=std_logic lab=on}
C {capa.sym} 800 0 0 0 {name=Cn value=1u m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l_on_800_-30 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 30 0 1 {name=l_0_800_30 sig_type=std_logic lab=0}
C {isource.sym} -250 500 0 0 {name=Iref2 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -250 470 0 1 {name=l_0_-250_470 sig_type=std_logic lab=0}
C {lab_pin.sym} -250 530 0 1 {name=l_vbn2_-250_530 sig_type=std_logic lab=vbn2}
C {bias.sym} 0 500 0 0 {name=xb2}
C {lab_pin.sym} -120 440 0 0 {name=l_vbn2_-120_440 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 120 440 0 1 {name=l_vqa2_120_440 sig_type=std_logic lab=vqa2}
C {lab_pin.sym} 120 480 0 1 {name=l_vqb2_120_480 sig_type=std_logic lab=vqb2}
C {lab_pin.sym} 120 520 0 1 {name=l_vcm2_120_520 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 0 400 0 1 {name=l_vdd2_0_400 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 0 640 0 1 {name=l_0_0_640 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 480 0 0 {name=l_qtrim0_-120_480 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -120 505 0 0 {name=l_qtrim1_-120_505 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -120 530 0 0 {name=l_qtrim2_-120_530 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -120 555 0 0 {name=l_qtrim3_-120_555 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -120 580 0 0 {name=l_qtrim4_-120_580 sig_type=std_logic lab=qtrim4}
C {gm_cell.sym} 400 500 0 0 {name=x2}
C {lab_pin.sym} 280 440 0 0 {name=l_inp_280_440 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 480 0 0 {name=l_inn_280_480 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 440 0 1 {name=l_intp_520_440 sig_type=std_logic lab=intp}
C {lab_pin.sym} 520 480 0 1 {name=l_intn_520_480 sig_type=std_logic lab=intn}
C {lab_pin.sym} 280 540 0 0 {name=l_vbn2_280_540 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 280 580 0 0 {name=l_vcm2_280_580 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 520 540 0 1 {name=l_cmc2_520_540 sig_type=std_logic lab=cmc2}
C {lab_pin.sym} 400 400 0 1 {name=l_vdd2_400_400 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 480 700 0 1 {name=l_0_480_700 sig_type=std_logic lab=0}
C {lab_pin.sym} 280 620 0 0 {name=l_vqa2_280_620 sig_type=std_logic lab=vqa2}
C {lab_pin.sym} 280 660 0 0 {name=l_vqb2_280_660 sig_type=std_logic lab=vqb2}
C {lab_pin.sym} 330 700 0 0 {name=l_tune0_330_700 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 350 700 0 0 {name=l_tune1_350_700 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 370 700 0 0 {name=l_tune2_370_700 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 390 700 0 0 {name=l_tune3_390_700 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 410 700 0 1 {name=l_tune4_410_700 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 430 700 0 1 {name=l_tune5_430_700 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 450 700 0 1 {name=l_tune6_450_700 sig_type=std_logic lab=tune6}
C {capa.sym} 700 500 0 0 {name=Cint value=1p m=1}
C {lab_pin.sym} 700 470 0 1 {name=l_intp_700_470 sig_type=std_logic lab=intp}
C {lab_pin.sym} 700 530 0 1 {name=l_intn_700_530 sig_type=std_logic lab=intn}
C {isource.sym} -250 1000 0 0 {name=Iref3 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -250 970 0 1 {name=l_0_-250_970 sig_type=std_logic lab=0}
C {lab_pin.sym} -250 1030 0 1 {name=l_vbn3_-250_1030 sig_type=std_logic lab=vbn3}
C {bias.sym} 0 1000 0 0 {name=xb3}
C {lab_pin.sym} -120 940 0 0 {name=l_vbn3_-120_940 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} 120 940 0 1 {name=l_vqa3_120_940 sig_type=std_logic lab=vqa3}
C {lab_pin.sym} 120 980 0 1 {name=l_vqb3_120_980 sig_type=std_logic lab=vqb3}
C {lab_pin.sym} 120 1020 0 1 {name=l_vcm3_120_1020 sig_type=std_logic lab=vcm3}
C {lab_pin.sym} 0 900 0 1 {name=l_vdd2_0_900 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 0 1140 0 1 {name=l_0_0_1140 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 980 0 0 {name=l_qtrim0_-120_980 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -120 1005 0 0 {name=l_qtrim1_-120_1005 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -120 1030 0 0 {name=l_qtrim2_-120_1030 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -120 1055 0 0 {name=l_qtrim3_-120_1055 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -120 1080 0 0 {name=l_qtrim4_-120_1080 sig_type=std_logic lab=qtrim4}
C {gm_cell.sym} 400 1000 0 0 {name=x3}
C {lab_pin.sym} 280 940 0 0 {name=l_vic_280_940 sig_type=std_logic lab=vic}
C {lab_pin.sym} 280 980 0 0 {name=l_vic_280_980 sig_type=std_logic lab=vic}
C {lab_pin.sym} 520 940 0 1 {name=l_rdp_520_940 sig_type=std_logic lab=rdp}
C {lab_pin.sym} 520 980 0 1 {name=l_rdn_520_980 sig_type=std_logic lab=rdn}
C {lab_pin.sym} 280 1040 0 0 {name=l_vbn3_280_1040 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} 280 1080 0 0 {name=l_vcm3_280_1080 sig_type=std_logic lab=vcm3}
C {lab_pin.sym} 520 1040 0 1 {name=l_cmc3_520_1040 sig_type=std_logic lab=cmc3}
C {lab_pin.sym} 400 900 0 1 {name=l_vdd2_400_900 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 480 1200 0 1 {name=l_0_480_1200 sig_type=std_logic lab=0}
C {lab_pin.sym} 280 1120 0 0 {name=l_vqa3_280_1120 sig_type=std_logic lab=vqa3}
C {lab_pin.sym} 280 1160 0 0 {name=l_vqb3_280_1160 sig_type=std_logic lab=vqb3}
C {lab_pin.sym} 330 1200 0 0 {name=l_tune0_330_1200 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 350 1200 0 0 {name=l_tune1_350_1200 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 370 1200 0 0 {name=l_tune2_370_1200 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 390 1200 0 0 {name=l_tune3_390_1200 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 410 1200 0 1 {name=l_tune4_410_1200 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 430 1200 0 1 {name=l_tune5_430_1200 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 450 1200 0 1 {name=l_tune6_450_1200 sig_type=std_logic lab=tune6}
C {isource.sym} 700 1000 0 0 {name=Ird value="dc 0 ac 1"}
C {lab_pin.sym} 700 970 0 1 {name=l_rdn_700_970 sig_type=std_logic lab=rdn}
C {lab_pin.sym} 700 1030 0 1 {name=l_rdp_700_1030 sig_type=std_logic lab=rdp}
C {isource.sym} -250 1500 0 0 {name=Iref4 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -250 1470 0 1 {name=l_0_-250_1470 sig_type=std_logic lab=0}
C {lab_pin.sym} -250 1530 0 1 {name=l_vbn4_-250_1530 sig_type=std_logic lab=vbn4}
C {bias.sym} 0 1500 0 0 {name=xb4}
C {lab_pin.sym} -120 1440 0 0 {name=l_vbn4_-120_1440 sig_type=std_logic lab=vbn4}
C {lab_pin.sym} 120 1440 0 1 {name=l_vqa4_120_1440 sig_type=std_logic lab=vqa4}
C {lab_pin.sym} 120 1480 0 1 {name=l_vqb4_120_1480 sig_type=std_logic lab=vqb4}
C {lab_pin.sym} 120 1520 0 1 {name=l_vcm4_120_1520 sig_type=std_logic lab=vcm4}
C {lab_pin.sym} 0 1400 0 1 {name=l_vdd2_0_1400 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 0 1640 0 1 {name=l_0_0_1640 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 1480 0 0 {name=l_qtrim0_-120_1480 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -120 1505 0 0 {name=l_qtrim1_-120_1505 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -120 1530 0 0 {name=l_qtrim2_-120_1530 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -120 1555 0 0 {name=l_qtrim3_-120_1555 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -120 1580 0 0 {name=l_qtrim4_-120_1580 sig_type=std_logic lab=qtrim4}
C {gm_cell.sym} 400 1500 0 0 {name=x4}
C {lab_pin.sym} 280 1440 0 0 {name=l_vic_280_1440 sig_type=std_logic lab=vic}
C {lab_pin.sym} 280 1480 0 0 {name=l_vic_280_1480 sig_type=std_logic lab=vic}
C {lab_pin.sym} 520 1440 0 1 {name=l_rcp_520_1440 sig_type=std_logic lab=rcp}
C {lab_pin.sym} 520 1480 0 1 {name=l_rcn_520_1480 sig_type=std_logic lab=rcn}
C {lab_pin.sym} 280 1540 0 0 {name=l_vbn4_280_1540 sig_type=std_logic lab=vbn4}
C {lab_pin.sym} 280 1580 0 0 {name=l_vcm4_280_1580 sig_type=std_logic lab=vcm4}
C {lab_pin.sym} 520 1540 0 1 {name=l_cmc4_520_1540 sig_type=std_logic lab=cmc4}
C {lab_pin.sym} 400 1400 0 1 {name=l_vdd2_400_1400 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 480 1700 0 1 {name=l_0_480_1700 sig_type=std_logic lab=0}
C {lab_pin.sym} 280 1620 0 0 {name=l_vqa4_280_1620 sig_type=std_logic lab=vqa4}
C {lab_pin.sym} 280 1660 0 0 {name=l_vqb4_280_1660 sig_type=std_logic lab=vqb4}
C {lab_pin.sym} 330 1700 0 0 {name=l_tune0_330_1700 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 350 1700 0 0 {name=l_tune1_350_1700 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 370 1700 0 0 {name=l_tune2_370_1700 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 390 1700 0 0 {name=l_tune3_390_1700 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 410 1700 0 1 {name=l_tune4_410_1700 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 430 1700 0 1 {name=l_tune5_430_1700 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 450 1700 0 1 {name=l_tune6_450_1700 sig_type=std_logic lab=tune6}
C {isource.sym} 700 1500 0 0 {name=Irp value="dc 0 ac 1"}
C {lab_pin.sym} 700 1470 0 1 {name=l_0_700_1470 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 1530 0 1 {name=l_rcp_700_1530 sig_type=std_logic lab=rcp}
C {isource.sym} 800 1500 0 0 {name=Irn value="dc 0 ac 1"}
C {lab_pin.sym} 800 1470 0 1 {name=l_0_800_1470 sig_type=std_logic lab=0}
C {lab_pin.sym} 800 1530 0 1 {name=l_rcn_800_1530 sig_type=std_logic lab=rcn}
C {code_shown.sym} 1100 -500 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.csparam gm_design_us = \{gm_cell_gm_us\}
.csparam tune_code = \{gm_cell_tune_code\}
.csparam qtrim_code = \{gm_cell_qtrim_code\}
.func bit(code, k) \{floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))\}

* Newton starts from the design's node voltages: every output at vcm,
* cmc a diode below vdd, the tails of the quad a gate-source voltage below
* vcm, the bias cell's outputs and MP0's diode, and the inverters of its DAC
* at the levels of the trim code
.param qb0_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 0))\}
.param qb1_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 1))\}
.param qb2_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 2))\}
.param qb3_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 3))\}
.param qb4_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 4))\}
.nodeset v(outp)=\{gm_cell_vcm_v\} v(outn)=\{gm_cell_vcm_v\} v(cmc)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(intp)=\{gm_cell_vcm_v\} v(intn)=\{gm_cell_vcm_v\} v(cmc2)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(rdp)=\{gm_cell_vcm_v\} v(rdn)=\{gm_cell_vcm_v\} v(cmc3)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(rcp)=\{gm_cell_vcm_v\} v(rcn)=\{gm_cell_vcm_v\} v(cmc4)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(vcm)=\{gm_cell_vcm_v\} v(vbn)=\{bias_vbn_v\} v(vqa)=\{bias_vqa_v\} v(vqb)=\{bias_vqb_v\}
.nodeset v(xb1.qb0)=\{qb0_v\} v(xb1.qb1)=\{qb1_v\} v(xb1.qb2)=\{qb2_v\} v(xb1.qb3)=\{qb3_v\} v(xb1.qb4)=\{qb4_v\}
.nodeset v(vcm2)=\{gm_cell_vcm_v\} v(vbn2)=\{bias_vbn_v\} v(vqa2)=\{bias_vqa_v\} v(vqb2)=\{bias_vqb_v\}
.nodeset v(xb2.qb0)=\{qb0_v\} v(xb2.qb1)=\{qb1_v\} v(xb2.qb2)=\{qb2_v\} v(xb2.qb3)=\{qb3_v\} v(xb2.qb4)=\{qb4_v\}
.nodeset v(vcm3)=\{gm_cell_vcm_v\} v(vbn3)=\{bias_vbn_v\} v(vqa3)=\{bias_vqa_v\} v(vqb3)=\{bias_vqb_v\}
.nodeset v(xb3.qb0)=\{qb0_v\} v(xb3.qb1)=\{qb1_v\} v(xb3.qb2)=\{qb2_v\} v(xb3.qb3)=\{qb3_v\} v(xb3.qb4)=\{qb4_v\}
.nodeset v(vcm4)=\{gm_cell_vcm_v\} v(vbn4)=\{bias_vbn_v\} v(vqa4)=\{bias_vqa_v\} v(vqb4)=\{bias_vqb_v\}
.nodeset v(xb4.qb0)=\{qb0_v\} v(xb4.qb1)=\{qb1_v\} v(xb4.qb2)=\{qb2_v\} v(xb4.qb3)=\{qb3_v\} v(xb4.qb4)=\{qb4_v\}
.nodeset v(x1.qa)=\{gm_cell_qa_v\} v(x1.qb)=\{gm_cell_qb_v\}
* The pair's sources and tail, the tails and the diode of the common-mode
* amplifier, and the ends of the shunt strings, taken at the tail: code 0
* at ff_cold needed them once the layout was compacted.
.nodeset v(x1.sp)=\{gm_cell_source_v\} v(x1.sn)=\{gm_cell_source_v\} v(x1.tail)=\{gm_cell_tail_v\}
.nodeset v(x1.c1)=\{gm_cell_tail_v\} v(x1.c2)=\{gm_cell_tail_v\} v(x1.cmx)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(x1.xp0)=\{gm_cell_tail_v\} v(x1.xn0)=\{gm_cell_tail_v\} v(x1.xp1)=\{gm_cell_tail_v\} v(x1.xn1)=\{gm_cell_tail_v\}
.nodeset v(x2.qa)=\{gm_cell_qa_v\} v(x2.qb)=\{gm_cell_qb_v\}
.nodeset v(x2.sp)=\{gm_cell_source_v\} v(x2.sn)=\{gm_cell_source_v\} v(x2.tail)=\{gm_cell_tail_v\}
.nodeset v(x2.c1)=\{gm_cell_tail_v\} v(x2.c2)=\{gm_cell_tail_v\} v(x2.cmx)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(x2.xp0)=\{gm_cell_tail_v\} v(x2.xn0)=\{gm_cell_tail_v\} v(x2.xp1)=\{gm_cell_tail_v\} v(x2.xn1)=\{gm_cell_tail_v\}
.nodeset v(x3.qa)=\{gm_cell_qa_v\} v(x3.qb)=\{gm_cell_qb_v\}
.nodeset v(x3.sp)=\{gm_cell_source_v\} v(x3.sn)=\{gm_cell_source_v\} v(x3.tail)=\{gm_cell_tail_v\}
.nodeset v(x3.c1)=\{gm_cell_tail_v\} v(x3.c2)=\{gm_cell_tail_v\} v(x3.cmx)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(x3.xp0)=\{gm_cell_tail_v\} v(x3.xn0)=\{gm_cell_tail_v\} v(x3.xp1)=\{gm_cell_tail_v\} v(x3.xn1)=\{gm_cell_tail_v\}
.nodeset v(x4.qa)=\{gm_cell_qa_v\} v(x4.qb)=\{gm_cell_qb_v\}
.nodeset v(x4.sp)=\{gm_cell_source_v\} v(x4.sn)=\{gm_cell_source_v\} v(x4.tail)=\{gm_cell_tail_v\}
.nodeset v(x4.c1)=\{gm_cell_tail_v\} v(x4.c2)=\{gm_cell_tail_v\} v(x4.cmx)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(x4.xp0)=\{gm_cell_tail_v\} v(x4.xn0)=\{gm_cell_tail_v\} v(x4.xp1)=\{gm_cell_tail_v\} v(x4.xn1)=\{gm_cell_tail_v\}
.nodeset v(xb1.vbp)=\{vdd - bias_vbp_vsg_v\}
.nodeset v(xb2.vbp)=\{vdd - bias_vbp_vsg_v\}
.nodeset v(xb3.vbp)=\{vdd - bias_vbp_vsg_v\}
.nodeset v(xb4.vbp)=\{vdd - bias_vbp_vsg_v\}
* the DAC's unit sources, which no resistor reaches: without these some
* extractions left Newton to run away from them
.nodeset v(xb1.du0)=\{bias_du0_v\} v(xb1.du1)=\{bias_du1_v\} v(xb1.du2)=\{bias_du2_v\} v(xb1.du3)=\{bias_du3_v\} v(xb1.du4)=\{bias_du4_v\}
.nodeset v(xb2.du0)=\{bias_du0_v\} v(xb2.du1)=\{bias_du1_v\} v(xb2.du2)=\{bias_du2_v\} v(xb2.du3)=\{bias_du3_v\} v(xb2.du4)=\{bias_du4_v\}
.nodeset v(xb3.du0)=\{bias_du0_v\} v(xb3.du1)=\{bias_du1_v\} v(xb3.du2)=\{bias_du2_v\} v(xb3.du3)=\{bias_du3_v\} v(xb3.du4)=\{bias_du4_v\}
.nodeset v(xb4.du0)=\{bias_du0_v\} v(xb4.du1)=\{bias_du1_v\} v(xb4.du2)=\{bias_du2_v\} v(xb4.du3)=\{bias_du3_v\} v(xb4.du4)=\{bias_du4_v\}
* The array at the design code: the pairs that are on share the sources and
* the tail of the input pair, those that are off sit at vdd, held by MHk,
* with their switches' sources and their sinks at 0. From 0 V the pairs
* that are off took Newton to gmin stepping at ff_cold.
.param on2 = \{bit(gm_cell_tune_code, 2)\}
.param ta2_v = \{on2 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa2_v = \{on2 > 0.5 ? gm_cell_source_v : vdd\}
.param ts2_v = \{on2 > 0.5 ? gm_cell_tail_v : 0\}
.param fs2_v = \{on2 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.param on3 = \{bit(gm_cell_tune_code, 3)\}
.param ta3_v = \{on3 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa3_v = \{on3 > 0.5 ? gm_cell_source_v : vdd\}
.param ts3_v = \{on3 > 0.5 ? gm_cell_tail_v : 0\}
.param fs3_v = \{on3 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.param on4 = \{bit(gm_cell_tune_code, 4)\}
.param ta4_v = \{on4 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa4_v = \{on4 > 0.5 ? gm_cell_source_v : vdd\}
.param ts4_v = \{on4 > 0.5 ? gm_cell_tail_v : 0\}
.param fs4_v = \{on4 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.param on5 = \{bit(gm_cell_tune_code, 5)\}
.param ta5_v = \{on5 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa5_v = \{on5 > 0.5 ? gm_cell_source_v : vdd\}
.param ts5_v = \{on5 > 0.5 ? gm_cell_tail_v : 0\}
.param fs5_v = \{on5 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.param on6 = \{bit(gm_cell_tune_code, 6)\}
.param ta6_v = \{on6 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa6_v = \{on6 > 0.5 ? gm_cell_source_v : vdd\}
.param ts6_v = \{on6 > 0.5 ? gm_cell_tail_v : 0\}
.param fs6_v = \{on6 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.nodeset v(x1.ta2)=\{ta2_v\} v(x1.sap2)=\{sa2_v\} v(x1.san2)=\{sa2_v\} v(x1.ts2)=\{ts2_v\} v(x1.fs2)=\{fs2_v\}
.nodeset v(x1.ta3)=\{ta3_v\} v(x1.sap3)=\{sa3_v\} v(x1.san3)=\{sa3_v\} v(x1.ts3)=\{ts3_v\} v(x1.fs3)=\{fs3_v\}
.nodeset v(x1.ta4)=\{ta4_v\} v(x1.sap4)=\{sa4_v\} v(x1.san4)=\{sa4_v\} v(x1.ts4)=\{ts4_v\} v(x1.fs4)=\{fs4_v\}
.nodeset v(x1.ta5)=\{ta5_v\} v(x1.sap5)=\{sa5_v\} v(x1.san5)=\{sa5_v\} v(x1.ts5)=\{ts5_v\} v(x1.fs5)=\{fs5_v\}
.nodeset v(x1.ta6)=\{ta6_v\} v(x1.sap6)=\{sa6_v\} v(x1.san6)=\{sa6_v\} v(x1.ts6)=\{ts6_v\} v(x1.fs6)=\{fs6_v\}
.nodeset v(x2.ta2)=\{ta2_v\} v(x2.sap2)=\{sa2_v\} v(x2.san2)=\{sa2_v\} v(x2.ts2)=\{ts2_v\} v(x2.fs2)=\{fs2_v\}
.nodeset v(x2.ta3)=\{ta3_v\} v(x2.sap3)=\{sa3_v\} v(x2.san3)=\{sa3_v\} v(x2.ts3)=\{ts3_v\} v(x2.fs3)=\{fs3_v\}
.nodeset v(x2.ta4)=\{ta4_v\} v(x2.sap4)=\{sa4_v\} v(x2.san4)=\{sa4_v\} v(x2.ts4)=\{ts4_v\} v(x2.fs4)=\{fs4_v\}
.nodeset v(x2.ta5)=\{ta5_v\} v(x2.sap5)=\{sa5_v\} v(x2.san5)=\{sa5_v\} v(x2.ts5)=\{ts5_v\} v(x2.fs5)=\{fs5_v\}
.nodeset v(x2.ta6)=\{ta6_v\} v(x2.sap6)=\{sa6_v\} v(x2.san6)=\{sa6_v\} v(x2.ts6)=\{ts6_v\} v(x2.fs6)=\{fs6_v\}
.nodeset v(x3.ta2)=\{ta2_v\} v(x3.sap2)=\{sa2_v\} v(x3.san2)=\{sa2_v\} v(x3.ts2)=\{ts2_v\} v(x3.fs2)=\{fs2_v\}
.nodeset v(x3.ta3)=\{ta3_v\} v(x3.sap3)=\{sa3_v\} v(x3.san3)=\{sa3_v\} v(x3.ts3)=\{ts3_v\} v(x3.fs3)=\{fs3_v\}
.nodeset v(x3.ta4)=\{ta4_v\} v(x3.sap4)=\{sa4_v\} v(x3.san4)=\{sa4_v\} v(x3.ts4)=\{ts4_v\} v(x3.fs4)=\{fs4_v\}
.nodeset v(x3.ta5)=\{ta5_v\} v(x3.sap5)=\{sa5_v\} v(x3.san5)=\{sa5_v\} v(x3.ts5)=\{ts5_v\} v(x3.fs5)=\{fs5_v\}
.nodeset v(x3.ta6)=\{ta6_v\} v(x3.sap6)=\{sa6_v\} v(x3.san6)=\{sa6_v\} v(x3.ts6)=\{ts6_v\} v(x3.fs6)=\{fs6_v\}
.nodeset v(x4.ta2)=\{ta2_v\} v(x4.sap2)=\{sa2_v\} v(x4.san2)=\{sa2_v\} v(x4.ts2)=\{ts2_v\} v(x4.fs2)=\{fs2_v\}
.nodeset v(x4.ta3)=\{ta3_v\} v(x4.sap3)=\{sa3_v\} v(x4.san3)=\{sa3_v\} v(x4.ts3)=\{ts3_v\} v(x4.fs3)=\{fs3_v\}
.nodeset v(x4.ta4)=\{ta4_v\} v(x4.sap4)=\{sa4_v\} v(x4.san4)=\{sa4_v\} v(x4.ts4)=\{ts4_v\} v(x4.fs4)=\{fs4_v\}
.nodeset v(x4.ta5)=\{ta5_v\} v(x4.sap5)=\{sa5_v\} v(x4.san5)=\{sa5_v\} v(x4.ts5)=\{ts5_v\} v(x4.fs5)=\{fs5_v\}
.nodeset v(x4.ta6)=\{ta6_v\} v(x4.sap6)=\{sa6_v\} v(x4.san6)=\{sa6_v\} v(x4.ts6)=\{ts6_v\} v(x4.fs6)=\{fs6_v\}


* each ac analysis keeps its operating point
.options keepopinfo
.control
* bit() would read a code outside its bits as another code, so such a code
* stops the run before any figure
if tune_code < 0 | tune_code > 127 | tune_code ne floor(tune_code) | qtrim_code < 0 | qtrim_code > 31 | qtrim_code ne floor(qtrim_code)
  echo gm bench: tuning code $&tune_code or trim code $&qtrim_code lies outside its 7 or 5 bits
  quit 1
end

* x2 integrates into the node capacitance Gm / (2 pi f0). One analysis a
* decade from 1 kHz to 10 MHz serves Gm, its phase and the phase error at
* 10 MHz (its fifth point) and the output resistance of x3 and x4 at 1 kHz.
let farads = gm_design_us * 1e-6 / (2 * pi * 10e6)
alter cint = $&farads
ac dec 1 1k 10meg
let gm_us = 1e6 * mag(i(vmp)[4] - i(vmn)[4]) / 2
let gm_phase_deg = 180 / pi * cph(i(vmp)[4] - i(vmn)[4])
let gm_err_pct = 100 * (gm_us / gm_design_us - 1)
let phase_error_deg = 180 / pi * cph(v(intp)[4] - v(intn)[4]) + 90
print gm_us
print gm_phase_deg
set gm_at_vcm = $&gm_us
print gm_err_pct
print phase_error_deg

* 1 A into the outputs of x3 (differential) and x4 (both alike)
let rout_diff_kohm = mag(v(rdp)[0] - v(rdn)[0]) / 1e3
let rout_cm_kohm = mag(v(rcp)[0] + v(rcn)[0]) / 2e3
print rout_diff_kohm
print rout_cm_kohm

* the operating point that the ac analysis kept
setplot previous
let cm_error_mv = 1000 * abs((v(outp) + v(outn)) / 2 - v(vcm))
let idd_ua = -1e6 * i(vdd)
let tail_v = v(x1.tail)
let cmc_v = v(cmc)
let vcm_v = v(vcm)
print cm_error_mv
print idd_ua
print tail_v
print cmc_v
print vcm_v
destroy all

.endc
"}

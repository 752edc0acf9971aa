v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -800 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -800 -30 0 1 {name=l_vdd_-800_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 30 0 1 {name=l_0_-800_30 sig_type=std_logic lab=0}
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
C {isource.sym} -250 0 0 0 {name=Iref value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -250 -30 0 1 {name=l_0_-250_-30 sig_type=std_logic lab=0}
C {lab_pin.sym} -250 30 0 1 {name=l_vbn_-250_30 sig_type=std_logic lab=vbn}
C {bias.sym} 0 0 0 0 {name=xb1}
C {lab_pin.sym} -120 -60 0 0 {name=l_vbn_-120_-60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -60 0 1 {name=l_vqa_120_-60 sig_type=std_logic lab=vqa}
C {lab_pin.sym} 120 -20 0 1 {name=l_vqb_120_-20 sig_type=std_logic lab=vqb}
C {lab_pin.sym} 120 20 0 1 {name=l_vcm_120_20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 -100 0 1 {name=l_vdd_0_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 140 0 1 {name=l_0_0_140 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 -20 0 0 {name=l_qtrim0_-120_-20 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -120 5 0 0 {name=l_qtrim1_-120_5 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -120 30 0 0 {name=l_qtrim2_-120_30 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -120 55 0 0 {name=l_qtrim3_-120_55 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -120 80 0 0 {name=l_qtrim4_-120_80 sig_type=std_logic lab=qtrim4}
C {vcvs.sym} 0 300 0 0 {name=Ecm value=1}
C {lab_pin.sym} 0 270 0 1 {name=l_vic_0_270 sig_type=std_logic lab=vic}
C {lab_pin.sym} 0 330 0 1 {name=l_0_0_330 sig_type=std_logic lab=0}
C {lab_pin.sym} -40 280 0 0 {name=l_vcm_-40_280 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -40 320 0 0 {name=l_0_-40_320 sig_type=std_logic lab=0}
T {three cells on one node, load gates joined} 200 -250 0 0 0.3 0.3 {}
C {gm_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -60 0 0 {name=l_vic_280_-60 sig_type=std_logic lab=vic}
C {lab_pin.sym} 280 -20 0 0 {name=l_vic_280_-20 sig_type=std_logic lab=vic}
C {lab_pin.sym} 520 -60 0 1 {name=l_shp_520_-60 sig_type=std_logic lab=shp}
C {lab_pin.sym} 520 -20 0 1 {name=l_shn_520_-20 sig_type=std_logic lab=shn}
C {lab_pin.sym} 280 40 0 0 {name=l_vbn_280_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 80 0 0 {name=l_vcm_280_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 40 0 1 {name=l_shc_520_40 sig_type=std_logic lab=shc}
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
C {gm_cell.sym} 700 0 0 0 {name=x2}
C {lab_pin.sym} 580 -60 0 0 {name=l_vic_580_-60 sig_type=std_logic lab=vic}
C {lab_pin.sym} 580 -20 0 0 {name=l_vic_580_-20 sig_type=std_logic lab=vic}
C {lab_pin.sym} 820 -60 0 1 {name=l_shp_820_-60 sig_type=std_logic lab=shp}
C {lab_pin.sym} 820 -20 0 1 {name=l_shn_820_-20 sig_type=std_logic lab=shn}
C {lab_pin.sym} 580 40 0 0 {name=l_vbn_580_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 80 0 0 {name=l_vcm_580_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 40 0 1 {name=l_shc_820_40 sig_type=std_logic lab=shc}
C {lab_pin.sym} 700 -100 0 1 {name=l_vdd_700_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 1 {name=l_0_780_200 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 120 0 0 {name=l_vqa_580_120 sig_type=std_logic lab=vqa}
C {lab_pin.sym} 580 160 0 0 {name=l_vqb_580_160 sig_type=std_logic lab=vqb}
C {lab_pin.sym} 630 200 0 0 {name=l_tune0_630_200 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 650 200 0 0 {name=l_tune1_650_200 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 670 200 0 0 {name=l_tune2_670_200 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 690 200 0 0 {name=l_tune3_690_200 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 710 200 0 1 {name=l_tune4_710_200 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 730 200 0 1 {name=l_tune5_730_200 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 750 200 0 1 {name=l_tune6_750_200 sig_type=std_logic lab=tune6}
C {gm_cell.sym} 1000 0 0 0 {name=x3}
C {lab_pin.sym} 880 -60 0 0 {name=l_vic_880_-60 sig_type=std_logic lab=vic}
C {lab_pin.sym} 880 -20 0 0 {name=l_vic_880_-20 sig_type=std_logic lab=vic}
C {lab_pin.sym} 1120 -60 0 1 {name=l_shp_1120_-60 sig_type=std_logic lab=shp}
C {lab_pin.sym} 1120 -20 0 1 {name=l_shn_1120_-20 sig_type=std_logic lab=shn}
C {lab_pin.sym} 880 40 0 0 {name=l_vbn_880_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 80 0 0 {name=l_vcm_880_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 40 0 1 {name=l_shc_1120_40 sig_type=std_logic lab=shc}
C {lab_pin.sym} 1000 -100 0 1 {name=l_vdd_1000_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 200 0 1 {name=l_0_1080_200 sig_type=std_logic lab=0}
C {lab_pin.sym} 880 120 0 0 {name=l_vqa_880_120 sig_type=std_logic lab=vqa}
C {lab_pin.sym} 880 160 0 0 {name=l_vqb_880_160 sig_type=std_logic lab=vqb}
C {lab_pin.sym} 930 200 0 0 {name=l_tune0_930_200 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 950 200 0 0 {name=l_tune1_950_200 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 970 200 0 0 {name=l_tune2_970_200 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 990 200 0 0 {name=l_tune3_990_200 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 1010 200 0 1 {name=l_tune4_1010_200 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 1030 200 0 1 {name=l_tune5_1030_200 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 1050 200 0 1 {name=l_tune6_1050_200 sig_type=std_logic lab=tune6}
C {code_shown.sym} -800 1000 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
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
.nodeset v(shp)=\{gm_cell_vcm_v\} v(shn)=\{gm_cell_vcm_v\} v(shc)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(vcm)=\{gm_cell_vcm_v\} v(vbn)=\{bias_vbn_v\} v(vqa)=\{bias_vqa_v\} v(vqb)=\{bias_vqb_v\}
.nodeset v(xb1.qb0)=\{qb0_v\} v(xb1.qb1)=\{qb1_v\} v(xb1.qb2)=\{qb2_v\} v(xb1.qb3)=\{qb3_v\} v(xb1.qb4)=\{qb4_v\}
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
.nodeset v(xb1.vbp)=\{vdd - bias_vbp_vsg_v\}
* the DAC's unit sources, which no resistor reaches: without these some
* extractions left Newton to run away from them
.nodeset v(xb1.du0)=\{bias_du0_v\} v(xb1.du1)=\{bias_du1_v\} v(xb1.du2)=\{bias_du2_v\} v(xb1.du3)=\{bias_du3_v\} v(xb1.du4)=\{bias_du4_v\}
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
.control
* bit() would read a code outside its bits as another code, so such a code
* stops the run before any figure
if tune_code < 0 | tune_code > 127 | tune_code ne floor(tune_code) | qtrim_code < 0 | qtrim_code > 31 | qtrim_code ne floor(qtrim_code)
  echo cmshare bench: tuning code $&tune_code or trim code $&qtrim_code lies outside its 7 or 5 bits
  quit 1
end

op
let shared_cm_error_mv = 1000 * abs((v(shp) + v(shn)) / 2 - v(vcm))
print shared_cm_error_mv
.endc
"}

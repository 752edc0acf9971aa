v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two cells in anti-parallel on the replica's capacitors, one bias cell, 1 nA into node 1} -400 -300 0 0 0.3 0.3 {}
C {gm_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -60 0 0 {name=l_n1p_280_-60 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 280 -20 0 0 {name=l_n1n_280_-20 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 520 -60 0 1 {name=l_n2p_520_-60 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 520 -20 0 1 {name=l_n2n_520_-20 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 280 40 0 0 {name=l_vbn_280_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 80 0 0 {name=l_vcm_280_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 40 0 1 {name=l_cmc2_520_40 sig_type=std_logic lab=cmc2}
C {lab_pin.sym} 400 -100 0 0 {name=l_vdd_400_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 1 {name=l_0_480_200 sig_type=std_logic lab=0}
C {lab_pin.sym} 280 120 0 0 {name=l_vqa_280_120 sig_type=std_logic lab=vqa}
C {lab_pin.sym} 280 160 0 0 {name=l_vqb_280_160 sig_type=std_logic lab=vqb}
C {lab_pin.sym} 330 200 0 0 {name=l_tune0_330_200 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 350 200 0 0 {name=l_tune1_350_200 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 370 200 0 0 {name=l_tune2_370_200 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 390 200 0 0 {name=l_tune3_390_200 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 410 200 0 0 {name=l_tune4_410_200 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 430 200 0 0 {name=l_tune5_430_200 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 450 200 0 0 {name=l_tune6_450_200 sig_type=std_logic lab=tune6}
C {gm_cell.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 680 -60 0 0 {name=l_n2n_680_-60 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 680 -20 0 0 {name=l_n2p_680_-20 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 920 -60 0 1 {name=l_n1p_920_-60 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 920 -20 0 1 {name=l_n1n_920_-20 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 680 40 0 0 {name=l_vbn_680_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 80 0 0 {name=l_vcm_680_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 40 0 1 {name=l_cmc1_920_40 sig_type=std_logic lab=cmc1}
C {lab_pin.sym} 800 -100 0 0 {name=l_vdd_800_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 0 1 {name=l_0_880_200 sig_type=std_logic lab=0}
C {lab_pin.sym} 680 120 0 0 {name=l_vqa_680_120 sig_type=std_logic lab=vqa}
C {lab_pin.sym} 680 160 0 0 {name=l_vqb_680_160 sig_type=std_logic lab=vqb}
C {lab_pin.sym} 730 200 0 0 {name=l_tune0_730_200 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 750 200 0 0 {name=l_tune1_750_200 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 770 200 0 0 {name=l_tune2_770_200 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 790 200 0 0 {name=l_tune3_790_200 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 810 200 0 0 {name=l_tune4_810_200 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 830 200 0 0 {name=l_tune5_830_200 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 850 200 0 0 {name=l_tune6_850_200 sig_type=std_logic lab=tune6}
C {bias.sym} 0 0 0 0 {name=x2}
C {lab_pin.sym} -120 -60 0 0 {name=l_vbn_-120_-60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -60 0 1 {name=l_vqa_120_-60 sig_type=std_logic lab=vqa}
C {lab_pin.sym} 120 -20 0 1 {name=l_vqb_120_-20 sig_type=std_logic lab=vqb}
C {lab_pin.sym} 120 20 0 1 {name=l_vcm_120_20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 -100 0 0 {name=l_vdd_0_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 140 0 1 {name=l_0_0_140 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 -20 0 0 {name=l_qtrim0_-120_-20 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -120 5 0 0 {name=l_qtrim1_-120_5 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -120 30 0 0 {name=l_qtrim2_-120_30 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -120 55 0 0 {name=l_qtrim3_-120_55 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -120 80 0 0 {name=l_qtrim4_-120_80 sig_type=std_logic lab=qtrim4}
C {vsource.sym} -400 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -400 -30 0 1 {name=l_vdd_-400_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 1 {name=l_0_-400_30 sig_type=std_logic lab=0}
C {isource.sym} -300 0 0 0 {name=Iref value="\{bias_iref_ua * 1e-6\}"}
C {lab_pin.sym} -300 -30 0 1 {name=l_0_-300_-30 sig_type=std_logic lab=0}
C {lab_pin.sym} -300 30 0 1 {name=l_vbn_-300_30 sig_type=std_logic lab=vbn}
C {isource.sym} -200 0 0 0 {name=Iin value="dc 0 ac 1n"}
C {lab_pin.sym} -200 -30 0 1 {name=l_n1n_-200_-30 sig_type=std_logic lab=n1n}
C {lab_pin.sym} -200 30 0 1 {name=l_n1p_-200_30 sig_type=std_logic lab=n1p}
C {vsource.sym} -400 600 0 0 {name=Vq0 value="\{vdd * bit(trim_set, 0)\}"}
C {lab_pin.sym} -400 570 0 1 {name=l_qtrim0_-400_570 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -400 630 0 1 {name=l_0_-400_630 sig_type=std_logic lab=0}
C {vsource.sym} -300 600 0 0 {name=Vq1 value="\{vdd * bit(trim_set, 1)\}"}
C {lab_pin.sym} -300 570 0 1 {name=l_qtrim1_-300_570 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -300 630 0 1 {name=l_0_-300_630 sig_type=std_logic lab=0}
C {vsource.sym} -200 600 0 0 {name=Vq2 value="\{vdd * bit(trim_set, 2)\}"}
C {lab_pin.sym} -200 570 0 1 {name=l_qtrim2_-200_570 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -200 630 0 1 {name=l_0_-200_630 sig_type=std_logic lab=0}
C {vsource.sym} -100 600 0 0 {name=Vq3 value="\{vdd * bit(trim_set, 3)\}"}
C {lab_pin.sym} -100 570 0 1 {name=l_qtrim3_-100_570 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -100 630 0 1 {name=l_0_-100_630 sig_type=std_logic lab=0}
C {vsource.sym} 0 600 0 0 {name=Vq4 value="\{vdd * bit(trim_set, 4)\}"}
C {lab_pin.sym} 0 570 0 1 {name=l_qtrim4_0_570 sig_type=std_logic lab=qtrim4}
C {lab_pin.sym} 0 630 0 1 {name=l_0_0_630 sig_type=std_logic lab=0}
C {vsource.sym} -400 800 0 0 {name=Vt0 value="\{vdd * bit(tune_set, 0)\}"}
C {lab_pin.sym} -400 770 0 1 {name=l_tune0_-400_770 sig_type=std_logic lab=tune0}
C {lab_pin.sym} -400 830 0 1 {name=l_0_-400_830 sig_type=std_logic lab=0}
C {vsource.sym} -300 800 0 0 {name=Vt1 value="\{vdd * bit(tune_set, 1)\}"}
C {lab_pin.sym} -300 770 0 1 {name=l_tune1_-300_770 sig_type=std_logic lab=tune1}
C {lab_pin.sym} -300 830 0 1 {name=l_0_-300_830 sig_type=std_logic lab=0}
C {vsource.sym} -200 800 0 0 {name=Vt2 value="\{vdd * bit(tune_set, 2)\}"}
C {lab_pin.sym} -200 770 0 1 {name=l_tune2_-200_770 sig_type=std_logic lab=tune2}
C {lab_pin.sym} -200 830 0 1 {name=l_0_-200_830 sig_type=std_logic lab=0}
C {vsource.sym} -100 800 0 0 {name=Vt3 value="\{vdd * bit(tune_set, 3)\}"}
C {lab_pin.sym} -100 770 0 1 {name=l_tune3_-100_770 sig_type=std_logic lab=tune3}
C {lab_pin.sym} -100 830 0 1 {name=l_0_-100_830 sig_type=std_logic lab=0}
C {vsource.sym} 0 800 0 0 {name=Vt4 value="\{vdd * bit(tune_set, 4)\}"}
C {lab_pin.sym} 0 770 0 1 {name=l_tune4_0_770 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 0 830 0 1 {name=l_0_0_830 sig_type=std_logic lab=0}
C {vsource.sym} 100 800 0 0 {name=Vt5 value="\{vdd * bit(tune_set, 5)\}"}
C {lab_pin.sym} 100 770 0 1 {name=l_tune5_100_770 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 100 830 0 1 {name=l_0_100_830 sig_type=std_logic lab=0}
C {vsource.sym} 200 800 0 0 {name=Vt6 value="\{vdd * bit(tune_set, 6)\}"}
C {lab_pin.sym} 200 770 0 1 {name=l_tune6_200_770 sig_type=std_logic lab=tune6}
C {lab_pin.sym} 200 830 0 1 {name=l_0_200_830 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C1ap model=cap_cmim w="\{bpf_cunit_um * 1e-6\}" l="\{bpf_cunit_um * 1e-6\}" m="\{ca_units\}" spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l_n1p_1100_-30 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 1100 30 0 1 {name=l_0_1100_30 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1an model=cap_cmim w="\{bpf_cunit_um * 1e-6\}" l="\{bpf_cunit_um * 1e-6\}" m="\{ca_units\}" spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l_n1n_1200_-30 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 1200 30 0 1 {name=l_0_1200_30 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C1b model=cap_cmim w="\{bpf_cunit_um * 1e-6\}" l="\{bpf_cunit_um * 1e-6\}" m="\{cb_units\}" spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l_n1p_1300_-30 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 1300 30 0 1 {name=l_n1n_1300_30 sig_type=std_logic lab=n1n}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C2ap model=cap_cmim w="\{bpf_cunit_um * 1e-6\}" l="\{bpf_cunit_um * 1e-6\}" m="\{ca_units\}" spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l_n2p_1400_-30 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1400 30 0 1 {name=l_0_1400_30 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2an model=cap_cmim w="\{bpf_cunit_um * 1e-6\}" l="\{bpf_cunit_um * 1e-6\}" m="\{ca_units\}" spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l_n2n_1500_-30 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 1500 30 0 1 {name=l_0_1500_30 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2b model=cap_cmim w="\{bpf_cunit_um * 1e-6\}" l="\{bpf_cunit_um * 1e-6\}" m="\{cb_units\}" spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l_n2p_1600_-30 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1600 30 0 1 {name=l_n2n_1600_30 sig_type=std_logic lab=n2n}
C {code_shown.sym} 1100 -500 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.param ca_units = \{floor(replica_ca_pf * 1000 / bpf_cunit_ff + 0.5)\}
.param cb_units = \{floor(replica_cb_pf * 1000 / bpf_cunit_ff + 0.5)\}

* the codes on the pins, set by the search with alterparam and reset so
* that the nodesets below follow them; every code is solved to the tight
* tolerances of the trim bench, whose steps they were set for
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.param trim_set = \{gm_cell_qtrim_code\}
.param tune_set = \{gm_cell_tune_code\}
.func bit(code, k) \{floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))\}
.csparam fres_hz = \{replica_fres_mhz * 1e6\}
.csparam trim_design = \{gm_cell_qtrim_code\}

* Newton starts from the design's node voltages, as in the trim bench,
* for both cells
.param qb0_v = \{vdd * (1 - bit(trim_set, 0))\}
.param qb1_v = \{vdd * (1 - bit(trim_set, 1))\}
.param qb2_v = \{vdd * (1 - bit(trim_set, 2))\}
.param qb3_v = \{vdd * (1 - bit(trim_set, 3))\}
.param qb4_v = \{vdd * (1 - bit(trim_set, 4))\}
.nodeset v(x2.qb0)=\{qb0_v\} v(x2.qb1)=\{qb1_v\} v(x2.qb2)=\{qb2_v\} v(x2.qb3)=\{qb3_v\} v(x2.qb4)=\{qb4_v\}
.nodeset v(n1p)=\{gm_cell_vcm_v\} v(n1n)=\{gm_cell_vcm_v\} v(n2p)=\{gm_cell_vcm_v\} v(n2n)=\{gm_cell_vcm_v\}
.nodeset v(cmc1)=\{vdd - gm_cell_load_vsg_v\} v(cmc2)=\{vdd - gm_cell_load_vsg_v\}
.param shift_a = \{0.04 * ln((bias_fixed_a_units + trim_set) / (bias_fixed_a_units + gm_cell_qtrim_code))\}
.param shift_b = \{0.04 * ln((bias_fixed_b_units + 31 - trim_set) / (bias_fixed_b_units + 31 - gm_cell_qtrim_code))\}
.nodeset v(vcm)=\{gm_cell_vcm_v\} v(vbn)=\{bias_vbn_v\} v(vqa)=\{bias_vqa_v + shift_a\} v(vqb)=\{bias_vqb_v + shift_b\}
.nodeset v(x2.vbp)=\{vdd - bias_vbp_vsg_v\}
* the DAC's unit sources, which no resistor reaches: without these some
* extractions left Newton to run away from them
.nodeset v(x2.du0)=\{bias_du0_v\} v(x2.du1)=\{bias_du1_v\} v(x2.du2)=\{bias_du2_v\} v(x2.du3)=\{bias_du3_v\} v(x2.du4)=\{bias_du4_v\}
.param on2 = \{bit(tune_set, 2)\}
.param ta2_v = \{on2 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa2_v = \{on2 > 0.5 ? gm_cell_source_v : vdd\}
.param ts2_v = \{on2 > 0.5 ? gm_cell_tail_v : 0\}
.param fs2_v = \{on2 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.param on3 = \{bit(tune_set, 3)\}
.param ta3_v = \{on3 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa3_v = \{on3 > 0.5 ? gm_cell_source_v : vdd\}
.param ts3_v = \{on3 > 0.5 ? gm_cell_tail_v : 0\}
.param fs3_v = \{on3 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.param on4 = \{bit(tune_set, 4)\}
.param ta4_v = \{on4 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa4_v = \{on4 > 0.5 ? gm_cell_source_v : vdd\}
.param ts4_v = \{on4 > 0.5 ? gm_cell_tail_v : 0\}
.param fs4_v = \{on4 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.param on5 = \{bit(tune_set, 5)\}
.param ta5_v = \{on5 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa5_v = \{on5 > 0.5 ? gm_cell_source_v : vdd\}
.param ts5_v = \{on5 > 0.5 ? gm_cell_tail_v : 0\}
.param fs5_v = \{on5 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.param on6 = \{bit(tune_set, 6)\}
.param ta6_v = \{on6 > 0.5 ? gm_cell_tail_v : vdd\}
.param sa6_v = \{on6 > 0.5 ? gm_cell_source_v : vdd\}
.param ts6_v = \{on6 > 0.5 ? gm_cell_tail_v : 0\}
.param fs6_v = \{on6 > 0.5 ? vdd - gm_cell_load_vsg_v : 0\}
.nodeset v(x1.qa)=\{gm_cell_qa_v - shift_a\} v(x1.qb)=\{gm_cell_qb_v - shift_b\}
.nodeset v(x1.sp)=\{gm_cell_source_v\} v(x1.sn)=\{gm_cell_source_v\} v(x1.tail)=\{gm_cell_tail_v\}
.nodeset v(x1.c1)=\{gm_cell_tail_v\} v(x1.c2)=\{gm_cell_tail_v\} v(x1.cmx)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(x1.xp0)=\{gm_cell_tail_v\} v(x1.xn0)=\{gm_cell_tail_v\} v(x1.xp1)=\{gm_cell_tail_v\} v(x1.xn1)=\{gm_cell_tail_v\}
.nodeset v(x1.ta2)=\{ta2_v\} v(x1.sap2)=\{sa2_v\} v(x1.san2)=\{sa2_v\} v(x1.ts2)=\{ts2_v\} v(x1.fs2)=\{fs2_v\}
.nodeset v(x1.ta3)=\{ta3_v\} v(x1.sap3)=\{sa3_v\} v(x1.san3)=\{sa3_v\} v(x1.ts3)=\{ts3_v\} v(x1.fs3)=\{fs3_v\}
.nodeset v(x1.ta4)=\{ta4_v\} v(x1.sap4)=\{sa4_v\} v(x1.san4)=\{sa4_v\} v(x1.ts4)=\{ts4_v\} v(x1.fs4)=\{fs4_v\}
.nodeset v(x1.ta5)=\{ta5_v\} v(x1.sap5)=\{sa5_v\} v(x1.san5)=\{sa5_v\} v(x1.ts5)=\{ts5_v\} v(x1.fs5)=\{fs5_v\}
.nodeset v(x1.ta6)=\{ta6_v\} v(x1.sap6)=\{sa6_v\} v(x1.san6)=\{sa6_v\} v(x1.ts6)=\{ts6_v\} v(x1.fs6)=\{fs6_v\}
.nodeset v(x3.qa)=\{gm_cell_qa_v - shift_a\} v(x3.qb)=\{gm_cell_qb_v - shift_b\}
.nodeset v(x3.sp)=\{gm_cell_source_v\} v(x3.sn)=\{gm_cell_source_v\} v(x3.tail)=\{gm_cell_tail_v\}
.nodeset v(x3.c1)=\{gm_cell_tail_v\} v(x3.c2)=\{gm_cell_tail_v\} v(x3.cmx)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(x3.xp0)=\{gm_cell_tail_v\} v(x3.xn0)=\{gm_cell_tail_v\} v(x3.xp1)=\{gm_cell_tail_v\} v(x3.xn1)=\{gm_cell_tail_v\}
.nodeset v(x3.ta2)=\{ta2_v\} v(x3.sap2)=\{sa2_v\} v(x3.san2)=\{sa2_v\} v(x3.ts2)=\{ts2_v\} v(x3.fs2)=\{fs2_v\}
.nodeset v(x3.ta3)=\{ta3_v\} v(x3.sap3)=\{sa3_v\} v(x3.san3)=\{sa3_v\} v(x3.ts3)=\{ts3_v\} v(x3.fs3)=\{fs3_v\}
.nodeset v(x3.ta4)=\{ta4_v\} v(x3.sap4)=\{sa4_v\} v(x3.san4)=\{sa4_v\} v(x3.ts4)=\{ts4_v\} v(x3.fs4)=\{fs4_v\}
.nodeset v(x3.ta5)=\{ta5_v\} v(x3.sap5)=\{sa5_v\} v(x3.san5)=\{sa5_v\} v(x3.ts5)=\{ts5_v\} v(x3.fs5)=\{fs5_v\}
.nodeset v(x3.ta6)=\{ta6_v\} v(x3.sap6)=\{sa6_v\} v(x3.san6)=\{sa6_v\} v(x3.ts6)=\{ts6_v\} v(x3.fs6)=\{fs6_v\}
.control
* bisection of the tuning code for the replica's resonance at the design
* trim code, by the sign of node 1's susceptance there
set trim = $&trim_design
alterparam trim_set = $trim
set low = -1
set high = 128
set b_low = 0
set b_high = 0
while $high - $low > 1
  let middle = floor(($low + $high) / 2)
  set code = $&middle
  alterparam tune_set = $code
  reset
  ac lin 1 $&fres_hz $&fres_hz
  let b = imag(1n / (v(n1p) - v(n1n)))
  if b > 0
    set low = $code
    set b_low = $&b
  else
    set high = $code
    set b_high = $&b
  end
  destroy all
end
if $low < 0
  set tune = $high
else
  if $high > 127
    set tune = $low
  else
    if abs($b_low) < abs($b_high)
      set tune = $low
    else
      set tune = $high
    end
  end
end
echo tune_code = $tune

* 1/Q = 2 G / (f0 dB/df) of node 1's admittance where its susceptance
* rises through zero, at both ends of the trim at the selected code, and at
* codes 63 and 64, where every lower bit hands over to the top one
let losses = vector(6)
let found = vector(6)
set index = 0
foreach code $tune 63 64
  foreach trim 0 31
    alterparam tune_set = $code
    alterparam trim_set = $trim
    reset
    ac lin 201 6meg 16meg
    let y = 1n / (v(n1p) - v(n1n))
    let g = real(y)
    let b = imag(y)
    let f = real(frequency)
    let hit = 0
    let k = 0
    while k < 200
      if hit = 0
        if b[k] <= 0
          if b[k + 1] > 0
            let slope = (b[k + 1] - b[k]) / (f[k + 1] - f[k])
            let fz = f[k] - b[k] / slope
            let gz = g[k] + (g[k + 1] - g[k]) / (f[k + 1] - f[k]) * (fz - f[k])
            let losses[$index] = 2 * gz / (fz * slope)
            let hit = 1
          end
        end
      end
      let k = k + 1
    end
    let found[$index] = hit
    destroy all
    let next = $index + 1
    set index = $&next
  end
end

* each code's loss at the end of the trim that lags most (the lower loss)
* and at the other end, in steps of its mean trim step
let lag_steps = vector(3)
let lead_steps = vector(3)
let steps = vector(3)
let index = 0
while index < 3
  let first = losses[2 * index]
  let last = losses[2 * index + 1]
  let steps[index] = abs(last - first) / 31
  if steps[index] > 0
    if first < last
      let lag_steps[index] = first / steps[index]
      let lead_steps[index] = last / steps[index]
    else
      let lag_steps[index] = last / steps[index]
      let lead_steps[index] = first / steps[index]
    end
  end
  let index = index + 1
end

if vecmin(found) > 0
  if vecmin(steps) > 0
    let loss_trim0 = losses[0]
    let loss_trim31 = losses[1]
    let lossless_code = 31 * losses[0] / (losses[0] - losses[1])
    let lag_end_steps = lag_steps[0]
    let lead_end_steps = lead_steps[0]
    print loss_trim0
    print loss_trim31
    print lossless_code
    print lag_end_steps
    print lead_end_steps
    let seam_lag_steps = lag_steps[1]
    if lag_steps[2] > seam_lag_steps
      let seam_lag_steps = lag_steps[2]
    end
    let seam_lead_steps = lead_steps[1]
    if lead_steps[2] < seam_lead_steps
      let seam_lead_steps = lead_steps[2]
    end
    print seam_lag_steps
    print seam_lead_steps
  else
    echo no loss is printed, as the trim did not move a code's loss
  end
else
  echo no loss is printed, as a case had no resonance between 6 and 16 MHz
end
.endc
"}

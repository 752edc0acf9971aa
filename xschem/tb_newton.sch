v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {operating points at three tuning codes on tune0 to tune6, outputs held at the capacitors' voltage} -400 -200 0 0 0.3 0.3 {}
C {gm_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -60 0 0 {name=l_inp_280_-60 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 -20 0 0 {name=l_inn_280_-20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -60 0 1 {name=l_outp_520_-60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -20 0 1 {name=l_outn_520_-20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 40 0 0 {name=l_vbn_280_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 80 0 0 {name=l_vcm_280_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 40 0 1 {name=l_cmc_520_40 sig_type=std_logic lab=cmc}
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
C {vcvs.sym} -300 300 0 0 {name=Evic value=1}
C {lab_pin.sym} -300 270 0 1 {name=l_vic_-300_270 sig_type=std_logic lab=vic}
C {lab_pin.sym} -300 330 0 1 {name=l_0_-300_330 sig_type=std_logic lab=0}
C {lab_pin.sym} -340 280 0 0 {name=l_vcm_-340_280 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -340 320 0 0 {name=l_0_-340_320 sig_type=std_logic lab=0}
C {vsource.sym} -100 300 0 0 {name=Vip value="dc 0 ac 0.5"}
C {lab_pin.sym} -100 270 0 1 {name=l_inp_-100_270 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 330 0 1 {name=l_vic_-100_330 sig_type=std_logic lab=vic}
C {vsource.sym} 0 300 0 0 {name=Vin value="dc 0 ac 0.5 180"}
C {lab_pin.sym} 0 270 0 1 {name=l_inn_0_270 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 330 0 1 {name=l_vic_0_330 sig_type=std_logic lab=vic}
C {vsource.sym} -400 600 0 0 {name=Vq0 value="\{vdd * (floor(gm_cell_qtrim_code / 1) - 2 * floor(gm_cell_qtrim_code / 2))\}"}
C {lab_pin.sym} -400 570 0 1 {name=l_qtrim0_-400_570 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -400 630 0 1 {name=l_0_-400_630 sig_type=std_logic lab=0}
C {vsource.sym} -300 600 0 0 {name=Vq1 value="\{vdd * (floor(gm_cell_qtrim_code / 2) - 2 * floor(gm_cell_qtrim_code / 4))\}"}
C {lab_pin.sym} -300 570 0 1 {name=l_qtrim1_-300_570 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -300 630 0 1 {name=l_0_-300_630 sig_type=std_logic lab=0}
C {vsource.sym} -200 600 0 0 {name=Vq2 value="\{vdd * (floor(gm_cell_qtrim_code / 4) - 2 * floor(gm_cell_qtrim_code / 8))\}"}
C {lab_pin.sym} -200 570 0 1 {name=l_qtrim2_-200_570 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -200 630 0 1 {name=l_0_-200_630 sig_type=std_logic lab=0}
C {vsource.sym} -100 600 0 0 {name=Vq3 value="\{vdd * (floor(gm_cell_qtrim_code / 8) - 2 * floor(gm_cell_qtrim_code / 16))\}"}
C {lab_pin.sym} -100 570 0 1 {name=l_qtrim3_-100_570 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -100 630 0 1 {name=l_0_-100_630 sig_type=std_logic lab=0}
C {vsource.sym} 0 600 0 0 {name=Vq4 value="\{vdd * (floor(gm_cell_qtrim_code / 16) - 2 * floor(gm_cell_qtrim_code / 32))\}"}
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
C {code_shown.sym} 1000 -100 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.csparam tune_code = \{gm_cell_tune_code\}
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
.nodeset v(vcm)=\{gm_cell_vcm_v\} v(vbn)=\{bias_vbn_v\} v(vqa)=\{bias_vqa_v\} v(vqb)=\{bias_vqb_v\}
.nodeset v(x2.qb0)=\{qb0_v\} v(x2.qb1)=\{qb1_v\} v(x2.qb2)=\{qb2_v\} v(x2.qb3)=\{qb3_v\} v(x2.qb4)=\{qb4_v\}
.nodeset v(x1.qa)=\{gm_cell_qa_v\} v(x1.qb)=\{gm_cell_qb_v\}
* The pair's sources and tail, the tails and the diode of the common-mode
* amplifier, and the ends of the shunt strings, taken at the tail: code 0
* at ff_cold needed them once the layout was compacted.
.nodeset v(x1.sp)=\{gm_cell_source_v\} v(x1.sn)=\{gm_cell_source_v\} v(x1.tail)=\{gm_cell_tail_v\}
.nodeset v(x1.c1)=\{gm_cell_tail_v\} v(x1.c2)=\{gm_cell_tail_v\} v(x1.cmx)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(x1.xp0)=\{gm_cell_tail_v\} v(x1.xn0)=\{gm_cell_tail_v\} v(x1.xp1)=\{gm_cell_tail_v\} v(x1.xn1)=\{gm_cell_tail_v\}
.nodeset v(x2.vbp)=\{vdd - bias_vbp_vsg_v\}
* the DAC's unit sources, which no resistor reaches: without these some
* extractions left Newton to run away from them
.nodeset v(x2.du0)=\{bias_du0_v\} v(x2.du1)=\{bias_du1_v\} v(x2.du2)=\{bias_du2_v\} v(x2.du3)=\{bias_du3_v\} v(x2.du4)=\{bias_du4_v\}

* the code on the pins, which the loop sets with alterparam and reset, so
* that the nodesets of the array follow it
.param tune_set = 0
* The array at the code on the pins: the pairs that are on share the
* sources and the tail of the input pair, those that are off sit at vdd,
* held by MHk, with their switches' sources and their sinks at 0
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
.nodeset v(x1.ta2)=\{ta2_v\} v(x1.sap2)=\{sa2_v\} v(x1.san2)=\{sa2_v\} v(x1.ts2)=\{ts2_v\} v(x1.fs2)=\{fs2_v\}
.nodeset v(x1.ta3)=\{ta3_v\} v(x1.sap3)=\{sa3_v\} v(x1.san3)=\{sa3_v\} v(x1.ts3)=\{ts3_v\} v(x1.fs3)=\{fs3_v\}
.nodeset v(x1.ta4)=\{ta4_v\} v(x1.sap4)=\{sa4_v\} v(x1.san4)=\{sa4_v\} v(x1.ts4)=\{ts4_v\} v(x1.fs4)=\{fs4_v\}
.nodeset v(x1.ta5)=\{ta5_v\} v(x1.sap5)=\{sa5_v\} v(x1.san5)=\{sa5_v\} v(x1.ts5)=\{ts5_v\} v(x1.fs5)=\{fs5_v\}
.nodeset v(x1.ta6)=\{ta6_v\} v(x1.sap6)=\{sa6_v\} v(x1.san6)=\{sa6_v\} v(x1.ts6)=\{ts6_v\} v(x1.fs6)=\{fs6_v\}
.control
* One operating point at each of codes 0, the design code and 127, each
* from the nodesets; the bench's post script counts those that Newton did
* not reach alone.
foreach code 0 $&tune_code 127
  alterparam tune_set = $code
  reset
  op
  let cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  echo newton bench: code $code output common mode $&cm_mv mV from vcm
  destroy all
end
.endc
"}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one cell into its resonator capacitance, in whole units of the filter's cmim unit} -400 -200 0 0 0.3 0.3 {}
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
C {vsource.sym} -400 600 0 0 {name=Vq0 value="\{vdd * (floor(trim_set / 1) - 2 * floor(trim_set / 2))\}"}
C {lab_pin.sym} -400 570 0 1 {name=l_qtrim0_-400_570 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -400 630 0 1 {name=l_0_-400_630 sig_type=std_logic lab=0}
C {vsource.sym} -300 600 0 0 {name=Vq1 value="\{vdd * (floor(trim_set / 2) - 2 * floor(trim_set / 4))\}"}
C {lab_pin.sym} -300 570 0 1 {name=l_qtrim1_-300_570 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -300 630 0 1 {name=l_0_-300_630 sig_type=std_logic lab=0}
C {vsource.sym} -200 600 0 0 {name=Vq2 value="\{vdd * (floor(trim_set / 4) - 2 * floor(trim_set / 8))\}"}
C {lab_pin.sym} -200 570 0 1 {name=l_qtrim2_-200_570 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -200 630 0 1 {name=l_0_-200_630 sig_type=std_logic lab=0}
C {vsource.sym} -100 600 0 0 {name=Vq3 value="\{vdd * (floor(trim_set / 8) - 2 * floor(trim_set / 16))\}"}
C {lab_pin.sym} -100 570 0 1 {name=l_qtrim3_-100_570 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -100 630 0 1 {name=l_0_-100_630 sig_type=std_logic lab=0}
C {vsource.sym} 0 600 0 0 {name=Vq4 value="\{vdd * (floor(trim_set / 16) - 2 * floor(trim_set / 32))\}"}
C {lab_pin.sym} 0 570 0 1 {name=l_qtrim4_0_570 sig_type=std_logic lab=qtrim4}
C {lab_pin.sym} 0 630 0 1 {name=l_0_0_630 sig_type=std_logic lab=0}
C {vsource.sym} -400 800 0 0 {name=Vt0 value="\{vdd * (floor(tune_set / 1) - 2 * floor(tune_set / 2))\}"}
C {lab_pin.sym} -400 770 0 1 {name=l_tune0_-400_770 sig_type=std_logic lab=tune0}
C {lab_pin.sym} -400 830 0 1 {name=l_0_-400_830 sig_type=std_logic lab=0}
C {vsource.sym} -300 800 0 0 {name=Vt1 value="\{vdd * (floor(tune_set / 2) - 2 * floor(tune_set / 4))\}"}
C {lab_pin.sym} -300 770 0 1 {name=l_tune1_-300_770 sig_type=std_logic lab=tune1}
C {lab_pin.sym} -300 830 0 1 {name=l_0_-300_830 sig_type=std_logic lab=0}
C {vsource.sym} -200 800 0 0 {name=Vt2 value="\{vdd * (floor(tune_set / 4) - 2 * floor(tune_set / 8))\}"}
C {lab_pin.sym} -200 770 0 1 {name=l_tune2_-200_770 sig_type=std_logic lab=tune2}
C {lab_pin.sym} -200 830 0 1 {name=l_0_-200_830 sig_type=std_logic lab=0}
C {vsource.sym} -100 800 0 0 {name=Vt3 value="\{vdd * (floor(tune_set / 8) - 2 * floor(tune_set / 16))\}"}
C {lab_pin.sym} -100 770 0 1 {name=l_tune3_-100_770 sig_type=std_logic lab=tune3}
C {lab_pin.sym} -100 830 0 1 {name=l_0_-100_830 sig_type=std_logic lab=0}
C {vsource.sym} 0 800 0 0 {name=Vt4 value="\{vdd * (floor(tune_set / 16) - 2 * floor(tune_set / 32))\}"}
C {lab_pin.sym} 0 770 0 1 {name=l_tune4_0_770 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 0 830 0 1 {name=l_0_0_830 sig_type=std_logic lab=0}
C {vsource.sym} 100 800 0 0 {name=Vt5 value="\{vdd * (floor(tune_set / 32) - 2 * floor(tune_set / 64))\}"}
C {lab_pin.sym} 100 770 0 1 {name=l_tune5_100_770 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 100 830 0 1 {name=l_0_100_830 sig_type=std_logic lab=0}
C {vsource.sym} 200 800 0 0 {name=Vt6 value="\{vdd * (floor(tune_set / 64) - 2 * floor(tune_set / 128))\}"}
C {lab_pin.sym} 200 770 0 1 {name=l_tune6_200_770 sig_type=std_logic lab=tune6}
C {lab_pin.sym} 200 830 0 1 {name=l_0_200_830 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cap model=cap_cmim w="\{bpf_cunit_um * 1e-6\}" l="\{bpf_cunit_um * 1e-6\}" m="\{ca_units\}" spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l_outp_700_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 30 0 1 {name=l_0_700_30 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Can model=cap_cmim w="\{bpf_cunit_um * 1e-6\}" l="\{bpf_cunit_um * 1e-6\}" m="\{ca_units\}" spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l_outn_800_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 30 0 1 {name=l_0_800_30 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cb model=cap_cmim w="\{bpf_cunit_um * 1e-6\}" l="\{bpf_cunit_um * 1e-6\}" m="\{cb_units\}" spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l_outp_900_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 30 0 1 {name=l_outn_900_30 sig_type=std_logic lab=outn}
C {code_shown.sym} 1100 -100 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.param ca_units = \{floor(replica_ca_pf * 1000 / bpf_cunit_ff + 0.5)\}
.param cb_units = \{floor(replica_cb_pf * 1000 / bpf_cunit_ff + 0.5)\}

* The codes on the pins, which the search sets with alterparam and reset,
* so that the nodesets of the DAC's inverters follow the trim code
* The steps of the codes are a few hundredths of a degree and about 1.4%
* of Gm: at the default tolerances an operating point converged within
* reltol 1e-3 moved one trim step at ff_cold from 0.069 to 0.102 deg and one
* tuning step from 1.472% to 1.509% (the decks of the whole sign-off run at
* the commit that set these), so every code is solved to tighter ones.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.param trim_set = \{gm_cell_qtrim_code\}
.param tune_set = \{gm_cell_tune_code\}
.func bit(code, k) \{floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))\}

* Newton starts from the design's node voltages: every output at vcm, cmc
* a diode below vdd, the tails of the quad a gate-source voltage below vcm,
* the bias cell's outputs and MP0's diode, and the inverters of its DAC at
* the levels of the trim code. Without the inverters' nodesets two of the
* 32 trim codes fell to gmin stepping at tt, and with them but without the
* shifts below, trim code 0 did.
.param qb0_v = \{vdd * (1 - (floor(trim_set / 1) - 2 * floor(trim_set / 2)))\}
.param qb1_v = \{vdd * (1 - (floor(trim_set / 2) - 2 * floor(trim_set / 4)))\}
.param qb2_v = \{vdd * (1 - (floor(trim_set / 4) - 2 * floor(trim_set / 8)))\}
.param qb3_v = \{vdd * (1 - (floor(trim_set / 8) - 2 * floor(trim_set / 16)))\}
.param qb4_v = \{vdd * (1 - (floor(trim_set / 16) - 2 * floor(trim_set / 32)))\}
.nodeset v(x2.qb0)=\{qb0_v\} v(x2.qb1)=\{qb1_v\} v(x2.qb2)=\{qb2_v\} v(x2.qb3)=\{qb3_v\} v(x2.qb4)=\{qb4_v\}
.nodeset v(outp)=\{gm_cell_vcm_v\} v(outn)=\{gm_cell_vcm_v\} v(cmc)=\{vdd - gm_cell_load_vsg_v\}
* vqa and vqb, and the quad's tails below vcm, move with the log of the
* DAC's current on each side, about 40 mV an e-fold in moderate inversion,
* from their design values at the design trim code (31 is the top code)
.param shift_a = \{0.04 * ln((bias_fixed_a_units + trim_set) / (bias_fixed_a_units + gm_cell_qtrim_code))\}
.param shift_b = \{0.04 * ln((bias_fixed_b_units + 31 - trim_set) / (bias_fixed_b_units + 31 - gm_cell_qtrim_code))\}
.nodeset v(vcm)=\{gm_cell_vcm_v\} v(vbn)=\{bias_vbn_v\} v(vqa)=\{bias_vqa_v + shift_a\} v(vqb)=\{bias_vqb_v + shift_b\}
.nodeset v(x1.qa)=\{gm_cell_qa_v - shift_a\} v(x1.qb)=\{gm_cell_qb_v - shift_b\}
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
let lag_all = vector(32)
let gain_all = vector(32)

* bisection of the tuning code for a gain of 1
set low = -1
set high = 128
set gain_low = 0
set gain_high = 0
while $high - $low > 1
  let middle = floor(($low + $high) / 2)
  set code = $&middle
  alterparam tune_set = $code
  reset
  ac lin 1 10meg 10meg
  let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
  if gain < 1
    set low = $code
    set gain_low = $&gain
  else
    set high = $code
    set gain_high = $&gain
  end
  destroy all
end
if $low < 0
  set tune = $high
else
  if $high > 127
    set tune = $low
  else
    if 1 - $gain_low < $gain_high - 1
      set tune = $low
    else
      set tune = $high
    end
  end
end
echo tune_code = $tune
alterparam tune_set = $tune

* lag of the output behind the input at each trim code
set code = 0
while $code < 32
  alterparam trim_set = $code
  reset
  ac lin 1 10meg 10meg
  let ratio = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_all[$code] = mag(ratio)
  let lag_all[$code] = -180 / pi * cph(ratio)
  destroy all
  let next = $code + 1
  set code = $&next
end

if vecmin(gain_all) > 0
  let lag_max_deg = vecmax(lag_all)
  let lag_min_deg = vecmin(lag_all)
  print lag_max_deg
  print lag_min_deg

  * steps signed in the direction that the lag moves from code 0 to 31
  let changes = lag_all[1,31] - lag_all[0,30]
  let direction = 1
  if lag_all[31] < lag_all[0]
    let direction = -1
  end
  let trim_step_max_deg = vecmax(abs(changes))
  let trim_step_min_deg = vecmin(direction * changes)
  print trim_step_max_deg
  print trim_step_min_deg

  * the lowest code of those nearest 90 deg
  let qtrim_code_90 = 0
  let index = 1
  while index < 32
    if abs(lag_all[index] - 90) < abs(lag_all[qtrim_code_90] - 90)
      let qtrim_code_90 = index
    end
    let index = index + 1
  end
  print qtrim_code_90
else
  echo no lag is printed, as a trim code gave no output
end
.endc
"}

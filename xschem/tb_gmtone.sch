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
T {x1: two tones of tone_low_v a tone} -300 -250 0 0 0.3 0.3 {}
C {isource.sym} -250 0 0 0 {name=Iref1 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -250 -30 0 1 {name=l_0_-250_-30 sig_type=std_logic lab=0}
C {lab_pin.sym} -250 30 0 1 {name=l_vbn1_-250_30 sig_type=std_logic lab=vbn1}
C {bias.sym} 0 0 0 0 {name=xb1}
C {lab_pin.sym} -120 -60 0 0 {name=l_vbn1_-120_-60 sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 120 -60 0 1 {name=l_vqa1_120_-60 sig_type=std_logic lab=vqa1}
C {lab_pin.sym} 120 -20 0 1 {name=l_vqb1_120_-20 sig_type=std_logic lab=vqb1}
C {lab_pin.sym} 120 20 0 1 {name=l_vcm1_120_20 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 0 -100 0 1 {name=l_vdd_0_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 140 0 1 {name=l_0_0_140 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 -20 0 0 {name=l_qtrim0_-120_-20 sig_type=std_logic lab=qtrim0}
C {lab_pin.sym} -120 5 0 0 {name=l_qtrim1_-120_5 sig_type=std_logic lab=qtrim1}
C {lab_pin.sym} -120 30 0 0 {name=l_qtrim2_-120_30 sig_type=std_logic lab=qtrim2}
C {lab_pin.sym} -120 55 0 0 {name=l_qtrim3_-120_55 sig_type=std_logic lab=qtrim3}
C {lab_pin.sym} -120 80 0 0 {name=l_qtrim4_-120_80 sig_type=std_logic lab=qtrim4}
C {vcvs.sym} 0 300 0 0 {name=Ecm1 value=1}
C {lab_pin.sym} 0 270 0 1 {name=l_incm1_0_270 sig_type=std_logic lab=incm1}
C {lab_pin.sym} 0 330 0 1 {name=l_0_0_330 sig_type=std_logic lab=0}
C {lab_pin.sym} -40 280 0 0 {name=l_vcm1_-40_280 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} -40 320 0 0 {name=l_0_-40_320 sig_type=std_logic lab=0}
C {gm_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -60 0 0 {name=l_lowinp_280_-60 sig_type=std_logic lab=lowinp}
C {lab_pin.sym} 280 -20 0 0 {name=l_lowinn_280_-20 sig_type=std_logic lab=lowinn}
C {lab_pin.sym} 520 -60 0 1 {name=l_lowoutp_520_-60 sig_type=std_logic lab=lowoutp}
C {lab_pin.sym} 520 -20 0 1 {name=l_lowoutn_520_-20 sig_type=std_logic lab=lowoutn}
C {lab_pin.sym} 280 40 0 0 {name=l_vbn1_280_40 sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 280 80 0 0 {name=l_vcm1_280_80 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 520 40 0 1 {name=l_cmc1_520_40 sig_type=std_logic lab=cmc1}
C {lab_pin.sym} 400 -100 0 1 {name=l_vdd_400_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 1 {name=l_0_480_200 sig_type=std_logic lab=0}
C {lab_pin.sym} 280 120 0 0 {name=l_vqa1_280_120 sig_type=std_logic lab=vqa1}
C {lab_pin.sym} 280 160 0 0 {name=l_vqb1_280_160 sig_type=std_logic lab=vqb1}
C {lab_pin.sym} 330 200 0 0 {name=l_tune0_330_200 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 350 200 0 0 {name=l_tune1_350_200 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 370 200 0 0 {name=l_tune2_370_200 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 390 200 0 0 {name=l_tune3_390_200 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 410 200 0 1 {name=l_tune4_410_200 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 430 200 0 1 {name=l_tune5_430_200 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 450 200 0 1 {name=l_tune6_450_200 sig_type=std_logic lab=tune6}
C {vsource.sym} 700 -100 0 0 {name=Vlowp1 value="sin(0 \{tone_low_v / 2\} 9.8meg)"}
C {lab_pin.sym} 700 -130 0 1 {name=l_lowinp_700_-130 sig_type=std_logic lab=lowinp}
C {lab_pin.sym} 700 -70 0 1 {name=l_lowmidp_700_-70 sig_type=std_logic lab=lowmidp}
C {vsource.sym} 700 0 0 0 {name=Vlowp2 value="sin(0 \{tone_low_v / 2\} 10.2meg)"}
C {lab_pin.sym} 700 -30 0 1 {name=l_lowmidp_700_-30 sig_type=std_logic lab=lowmidp}
C {lab_pin.sym} 700 30 0 1 {name=l_incm1_700_30 sig_type=std_logic lab=incm1}
C {vsource.sym} 800 -100 0 0 {name=Vlown1 value="sin(0 \{-tone_low_v / 2\} 9.8meg)"}
C {lab_pin.sym} 800 -130 0 1 {name=l_lowinn_800_-130 sig_type=std_logic lab=lowinn}
C {lab_pin.sym} 800 -70 0 1 {name=l_lowmidn_800_-70 sig_type=std_logic lab=lowmidn}
C {vsource.sym} 800 0 0 0 {name=Vlown2 value="sin(0 \{-tone_low_v / 2\} 10.2meg)"}
C {lab_pin.sym} 800 -30 0 1 {name=l_lowmidn_800_-30 sig_type=std_logic lab=lowmidn}
C {lab_pin.sym} 800 30 0 1 {name=l_incm1_800_30 sig_type=std_logic lab=incm1}
C {vsource.sym} 900 -100 0 0 {name=Vlowp value="0"}
C {lab_pin.sym} 900 -130 0 1 {name=l_lowoutp_900_-130 sig_type=std_logic lab=lowoutp}
C {lab_pin.sym} 900 -70 0 1 {name=l_lowcapp_900_-70 sig_type=std_logic lab=lowcapp}
C {capa.sym} 900 0 0 0 {name=Clowp value=1u m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l_lowcapp_900_-30 sig_type=std_logic lab=lowcapp}
C {lab_pin.sym} 900 30 0 1 {name=l_0_900_30 sig_type=std_logic lab=0}
C {vsource.sym} 1000 -100 0 0 {name=Vlown value="0"}
C {lab_pin.sym} 1000 -130 0 1 {name=l_lowoutn_1000_-130 sig_type=std_logic lab=lowoutn}
C {lab_pin.sym} 1000 -70 0 1 {name=l_lowcapn_1000_-70 sig_type=std_logic lab=lowcapn}
C {capa.sym} 1000 0 0 0 {name=Clown value=1u m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l_lowcapn_1000_-30 sig_type=std_logic lab=lowcapn}
C {lab_pin.sym} 1000 30 0 1 {name=l_0_1000_30 sig_type=std_logic lab=0}
C {code_shown.sym} 1300 -500 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.csparam iip3_design_dbv = \{gm_cell_iip3_dbv\}
.csparam tune_code = \{gm_cell_tune_code\}
.csparam qtrim_code = \{gm_cell_qtrim_code\}
.func bit(code, k) \{floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))\}
.param tone_low_v = 0.05
.csparam tone_low_v = \{tone_low_v\}

* Newton starts from the design's node voltages: every output at vcm,
* cmc a diode below vdd, the tails of the quad a gate-source voltage below
* vcm, the bias cell's outputs and MP0's diode, and the inverters of its DAC
* at the levels of the trim code
.param qb0_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 0))\}
.param qb1_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 1))\}
.param qb2_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 2))\}
.param qb3_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 3))\}
.param qb4_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 4))\}
.nodeset v(lowoutp)=\{gm_cell_vcm_v\} v(lowoutn)=\{gm_cell_vcm_v\} v(cmc1)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(xb1.qb0)=\{qb0_v\} v(xb1.qb1)=\{qb1_v\} v(xb1.qb2)=\{qb2_v\} v(xb1.qb3)=\{qb3_v\} v(xb1.qb4)=\{qb4_v\}
.nodeset v(vcm1)=\{gm_cell_vcm_v\} v(vbn1)=\{bias_vbn_v\} v(vqa1)=\{bias_vqa_v\} v(vqb1)=\{bias_vqb_v\}
.nodeset v(x1.qa)=\{gm_cell_qa_v\} v(x1.qb)=\{gm_cell_qb_v\}
* The pair's sources and tail, the tails and the diode of the common-mode
* amplifier, and the ends of the shunt strings, taken at the tail: code 0
* at ff_cold needed them once the layout was compacted.
.nodeset v(x1.sp)=\{gm_cell_source_v\} v(x1.sn)=\{gm_cell_source_v\} v(x1.tail)=\{gm_cell_tail_v\}
.nodeset v(x1.c1)=\{gm_cell_tail_v\} v(x1.c2)=\{gm_cell_tail_v\} v(x1.cmx)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(x1.xp0)=\{gm_cell_tail_v\} v(x1.xn0)=\{gm_cell_tail_v\} v(x1.xp1)=\{gm_cell_tail_v\} v(x1.xn1)=\{gm_cell_tail_v\}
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

* With the trapezoidal rule the steps of the transient collapsed to tens of
* picoseconds at ss_hot, and the run did not end in 15 minutes. Gear holds
* them at the 2 ns limit at every corner.
.options method=gear
.control
* bit() would read a code outside its bits as another code, so such a code
* stops the run before any figure
if tune_code < 0 | tune_code > 127 | tune_code ne floor(tune_code) | qtrim_code < 0 | qtrim_code > 31 | qtrim_code ne floor(qtrim_code)
  echo gmtone bench: tuning code $&tune_code or trim code $&qtrim_code lies outside its 7 or 5 bits
  quit 1
end

* x1 takes two tones of tone_low_v each (peak, differential) at the tuning
* code; the gmtone0 bench takes the same at code 0. The
* steps stay at the 2 ns limit, so linearize only shifts the samples and adds
* no products. Its first sample lies before the first saved step and is
* extrapolated, so the window is the 2500 samples (5 us) before the one at
* 5.6 us.
tran 2n 5.6u 0.5u 2n
linearize
let last = length(time) - 2
let first = last - 2499
let t = time[first,last]
let current_low = (i(vlowp)[first,last] - i(vlown)[first,last]) / 2
foreach level low
  let x = current_\{$level\}
  foreach khz 9400 9800 10000 10200 10600
    let w = 2 * pi * $khz * 1e3
    let c = mean(x * cos(w * t))
    let s = mean(x * sin(w * t))
    let a$khz = 2 * sqrt(c * c + s * s)
  end
  let fundamental = sqrt(a9800 * a10200)
  let im3 = sqrt(a9400 * a10600)

* No product of the tones falls on 10 MHz, so that bin shows the floor of the
* transient. IM3 must stand 40 dB above it and above 1e-7 of the
* fundamentals, or no IIP3 is printed for the level.
  let residue = a10000
  if residue < 1e-7 * fundamental
    let residue = 1e-7 * fundamental
  end
  if im3 > 100 * residue
    let tone = tone_\{$level\}_v
      let iip3_\{$level\}_dbv = 20 * log10(tone / sqrt(2)) + 10 * log10(fundamental / im3)
    print iip3_\{$level\}_dbv
    set measured_\{$level\}
  else
    echo iip3 at tone_\{$level\}_v not measured as IM3 is within 40 dB of the floor
  end
end
if $?measured_low
  let iip3_dbv = iip3_low_dbv
  let iip3_margin_db = iip3_dbv - iip3_design_dbv
  print iip3_dbv
  print iip3_margin_db
end
.endc
"}

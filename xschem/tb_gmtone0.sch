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
T {x3: two tones of tone_code0_v a tone at code 0} -300 950 0 0 0.3 0.3 {}
C {gm_cell.sym} 400 1200 0 0 {name=x3}
C {lab_pin.sym} 280 1140 0 0 {name=l_code0inp_280_1140 sig_type=std_logic lab=code0inp}
C {lab_pin.sym} 280 1180 0 0 {name=l_code0inn_280_1180 sig_type=std_logic lab=code0inn}
C {lab_pin.sym} 520 1140 0 1 {name=l_code0outp_520_1140 sig_type=std_logic lab=code0outp}
C {lab_pin.sym} 520 1180 0 1 {name=l_code0outn_520_1180 sig_type=std_logic lab=code0outn}
C {lab_pin.sym} 280 1240 0 0 {name=l_vbn1_280_1240 sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 280 1280 0 0 {name=l_vcm1_280_1280 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 520 1240 0 1 {name=l_cmc3_520_1240 sig_type=std_logic lab=cmc3}
C {lab_pin.sym} 400 1100 0 1 {name=l_vdd_400_1100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1400 0 1 {name=l_0_480_1400 sig_type=std_logic lab=0}
C {lab_pin.sym} 280 1320 0 0 {name=l_vqa1_280_1320 sig_type=std_logic lab=vqa1}
C {lab_pin.sym} 280 1360 0 0 {name=l_vqb1_280_1360 sig_type=std_logic lab=vqb1}
C {lab_pin.sym} 330 1400 0 0 {name=l_0_330_1400 sig_type=std_logic lab=0}
C {lab_pin.sym} 350 1400 0 0 {name=l_0_350_1400 sig_type=std_logic lab=0}
C {lab_pin.sym} 370 1400 0 0 {name=l_0_370_1400 sig_type=std_logic lab=0}
C {lab_pin.sym} 390 1400 0 0 {name=l_0_390_1400 sig_type=std_logic lab=0}
C {lab_pin.sym} 410 1400 0 1 {name=l_0_410_1400 sig_type=std_logic lab=0}
C {lab_pin.sym} 430 1400 0 1 {name=l_0_430_1400 sig_type=std_logic lab=0}
C {lab_pin.sym} 450 1400 0 1 {name=l_0_450_1400 sig_type=std_logic lab=0}
C {vsource.sym} 700 1100 0 0 {name=Vcode0p1 value="sin(0 \{tone_code0_v / 2\} 9.8meg)"}
C {lab_pin.sym} 700 1070 0 1 {name=l_code0inp_700_1070 sig_type=std_logic lab=code0inp}
C {lab_pin.sym} 700 1130 0 1 {name=l_code0midp_700_1130 sig_type=std_logic lab=code0midp}
C {vsource.sym} 700 1200 0 0 {name=Vcode0p2 value="sin(0 \{tone_code0_v / 2\} 10.2meg)"}
C {lab_pin.sym} 700 1170 0 1 {name=l_code0midp_700_1170 sig_type=std_logic lab=code0midp}
C {lab_pin.sym} 700 1230 0 1 {name=l_incm1_700_1230 sig_type=std_logic lab=incm1}
C {vsource.sym} 800 1100 0 0 {name=Vcode0n1 value="sin(0 \{-tone_code0_v / 2\} 9.8meg)"}
C {lab_pin.sym} 800 1070 0 1 {name=l_code0inn_800_1070 sig_type=std_logic lab=code0inn}
C {lab_pin.sym} 800 1130 0 1 {name=l_code0midn_800_1130 sig_type=std_logic lab=code0midn}
C {vsource.sym} 800 1200 0 0 {name=Vcode0n2 value="sin(0 \{-tone_code0_v / 2\} 10.2meg)"}
C {lab_pin.sym} 800 1170 0 1 {name=l_code0midn_800_1170 sig_type=std_logic lab=code0midn}
C {lab_pin.sym} 800 1230 0 1 {name=l_incm1_800_1230 sig_type=std_logic lab=incm1}
C {vsource.sym} 900 1100 0 0 {name=Vcode0p value="0"}
C {lab_pin.sym} 900 1070 0 1 {name=l_code0outp_900_1070 sig_type=std_logic lab=code0outp}
C {lab_pin.sym} 900 1130 0 1 {name=l_code0capp_900_1130 sig_type=std_logic lab=code0capp}
C {capa.sym} 900 1200 0 0 {name=Ccode0p value=1u m=1}
C {lab_pin.sym} 900 1170 0 1 {name=l_code0capp_900_1170 sig_type=std_logic lab=code0capp}
C {lab_pin.sym} 900 1230 0 1 {name=l_0_900_1230 sig_type=std_logic lab=0}
C {vsource.sym} 1000 1100 0 0 {name=Vcode0n value="0"}
C {lab_pin.sym} 1000 1070 0 1 {name=l_code0outn_1000_1070 sig_type=std_logic lab=code0outn}
C {lab_pin.sym} 1000 1130 0 1 {name=l_code0capn_1000_1130 sig_type=std_logic lab=code0capn}
C {capa.sym} 1000 1200 0 0 {name=Ccode0n value=1u m=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l_code0capn_1000_1170 sig_type=std_logic lab=code0capn}
C {lab_pin.sym} 1000 1230 0 1 {name=l_0_1000_1230 sig_type=std_logic lab=0}
C {code_shown.sym} 1300 -500 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.csparam iip3_design_dbv = \{gm_cell_iip3_dbv\}
.csparam tune_code = \{gm_cell_tune_code\}
.csparam qtrim_code = \{gm_cell_qtrim_code\}
.func bit(code, k) \{floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))\}
.param tone_low_v = 0.05
.param tone_code0_v = tone_low_v
.csparam tone_low_v = \{tone_low_v\}
.csparam tone_code0_v = \{tone_code0_v\}

* Newton starts from the design's node voltages: every output at vcm,
* cmc a diode below vdd, the tails of the quad a gate-source voltage below
* vcm, the bias cell's outputs and MP0's diode, and the inverters of its DAC
* at the levels of the trim code
.param qb0_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 0))\}
.param qb1_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 1))\}
.param qb2_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 2))\}
.param qb3_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 3))\}
.param qb4_v = \{vdd * (1 - bit(gm_cell_qtrim_code, 4))\}
.nodeset v(code0outp)=\{gm_cell_vcm_v\} v(code0outn)=\{gm_cell_vcm_v\} v(cmc3)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(xb1.qb0)=\{qb0_v\} v(xb1.qb1)=\{qb1_v\} v(xb1.qb2)=\{qb2_v\} v(xb1.qb3)=\{qb3_v\} v(xb1.qb4)=\{qb4_v\}
.nodeset v(vcm1)=\{gm_cell_vcm_v\} v(vbn1)=\{bias_vbn_v\} v(vqa1)=\{bias_vqa_v\} v(vqb1)=\{bias_vqb_v\}
.nodeset v(x3.qa)=\{gm_cell_qa_v\} v(x3.qb)=\{gm_cell_qb_v\}
* The pair's sources and tail, the tails and the diode of the common-mode
* amplifier, and the ends of the shunt strings, taken at the tail: code 0
* at ff_cold needed them once the layout was compacted.
.nodeset v(x3.sp)=\{gm_cell_source_v\} v(x3.sn)=\{gm_cell_source_v\} v(x3.tail)=\{gm_cell_tail_v\}
.nodeset v(x3.c1)=\{gm_cell_tail_v\} v(x3.c2)=\{gm_cell_tail_v\} v(x3.cmx)=\{vdd - gm_cell_load_vsg_v\}
.nodeset v(x3.xp0)=\{gm_cell_tail_v\} v(x3.xn0)=\{gm_cell_tail_v\} v(x3.xp1)=\{gm_cell_tail_v\} v(x3.xn1)=\{gm_cell_tail_v\}
.nodeset v(xb1.vbp)=\{vdd - bias_vbp_vsg_v\}
* the DAC's unit sources, which no resistor reaches: without these some
* extractions left Newton to run away from them
.nodeset v(xb1.du0)=\{bias_du0_v\} v(xb1.du1)=\{bias_du1_v\} v(xb1.du2)=\{bias_du2_v\} v(xb1.du3)=\{bias_du3_v\} v(xb1.du4)=\{bias_du4_v\}
.nodeset v(x3.ta2)=\{vdd\} v(x3.sap2)=\{vdd\} v(x3.san2)=\{vdd\} v(x3.ts2)=0 v(x3.fs2)=0
.nodeset v(x3.ta3)=\{vdd\} v(x3.sap3)=\{vdd\} v(x3.san3)=\{vdd\} v(x3.ts3)=0 v(x3.fs3)=0
.nodeset v(x3.ta4)=\{vdd\} v(x3.sap4)=\{vdd\} v(x3.san4)=\{vdd\} v(x3.ts4)=0 v(x3.fs4)=0
.nodeset v(x3.ta5)=\{vdd\} v(x3.sap5)=\{vdd\} v(x3.san5)=\{vdd\} v(x3.ts5)=0 v(x3.fs5)=0
.nodeset v(x3.ta6)=\{vdd\} v(x3.sap6)=\{vdd\} v(x3.san6)=\{vdd\} v(x3.ts6)=0 v(x3.fs6)=0

* With the trapezoidal rule the steps of the transient collapsed to tens of
* picoseconds at ss_hot, and the run did not end in 15 minutes. Gear holds
* them at the 2 ns limit at every corner.
.options method=gear
.control
* bit() would read a code outside its bits as another code, so such a code
* stops the run before any figure
if tune_code < 0 | tune_code > 127 | tune_code ne floor(tune_code) | qtrim_code < 0 | qtrim_code > 31 | qtrim_code ne floor(qtrim_code)
  echo gmtone0 bench: tuning code $&tune_code or trim code $&qtrim_code lies outside its 7 or 5 bits
  quit 1
end

* x3 takes two tones of tone_code0_v each (peak, differential) at code 0,
* every tuning pin low; the gmtone bench takes the same at the tuning code. The
* steps stay at the 2 ns limit, so linearize only shifts the samples and adds
* no products. Its first sample lies before the first saved step and is
* extrapolated, so the window is the 2500 samples (5 us) before the one at
* 5.6 us.
tran 2n 5.6u 0.5u 2n
linearize
let last = length(time) - 2
let first = last - 2499
let t = time[first,last]
let current_code0 = (i(vcode0p)[first,last] - i(vcode0n)[first,last]) / 2
foreach level code0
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
if $?measured_code0
  let iip3_code0_margin_db = iip3_code0_dbv - iip3_design_dbv
  print iip3_code0_margin_db
end
.endc
"}

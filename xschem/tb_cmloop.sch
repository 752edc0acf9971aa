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
C {gm_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -60 0 0 {name=l_vic_280_-60 sig_type=std_logic lab=vic}
C {lab_pin.sym} 280 -20 0 0 {name=l_vic_280_-20 sig_type=std_logic lab=vic}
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
C {capa.sym} 700 0 0 0 {name=Cp value=\{ca\} m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l_outp_700_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 30 0 1 {name=l_0_700_30 sig_type=std_logic lab=0}
C {capa.sym} 800 0 0 0 {name=Cn value=\{ca\} m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l_outn_800_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 30 0 1 {name=l_0_800_30 sig_type=std_logic lab=0}
C {isource.sym} 700 200 0 0 {name=Icp value="dc 0 ac 1"}
C {lab_pin.sym} 700 170 0 1 {name=l_0_700_170 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 230 0 1 {name=l_outp_700_230 sig_type=std_logic lab=outp}
C {isource.sym} 800 200 0 0 {name=Icn value="dc 0 ac 1"}
C {lab_pin.sym} 800 170 0 1 {name=l_0_800_170 sig_type=std_logic lab=0}
C {lab_pin.sym} 800 230 0 1 {name=l_outn_800_230 sig_type=std_logic lab=outn}
C {code_shown.sym} -800 600 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.csparam tune_code = \{gm_cell_tune_code\}
.csparam qtrim_code = \{gm_cell_qtrim_code\}
.func bit(code, k) \{floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))\}
.param ca = 0
.csparam ca_sized_pf = \{bpf_n1b_ca_pf\}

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
.nodeset v(xb1.qb0)=\{qb0_v\} v(xb1.qb1)=\{qb1_v\} v(xb1.qb2)=\{qb2_v\} v(xb1.qb3)=\{qb3_v\} v(xb1.qb4)=\{qb4_v\}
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
.control
* bit() would read a code outside its bits as another code, so such a code
* stops the run before any figure
if tune_code < 0 | tune_code > 127 | tune_code ne floor(tune_code) | qtrim_code < 0 | qtrim_code > 31 | qtrim_code ne floor(qtrim_code)
  echo cmloop bench: tuning code $&tune_code or trim code $&qtrim_code lies outside its 7 or 5 bits
  quit 1
end

* one cell's Ca as the sizer draws it, on a node that one cell drives
let farads = ca_sized_pf * 1e-12
alter cp = $&farads
alter cn = $&farads
ac dec 50 10k 2g
let zcm = mag(v(outp) + v(outn)) / 2
let cm_peak_db = 20 * log10(vecmax(zcm) / zcm[0])
let cm_gloop_us = 1e6 / zcm[0]
let ratio = mag(v(cmc)) / zcm
let edge = ratio[0] / sqrt(2)
meas ac cmc_pole_hz when ratio = $&edge fall = 1
let cmc_pole_mhz = cmc_pole_hz / 1e6
let ca_est_pf = 1e12 * 1.7 * cm_gloop_us * 1e-6 / (2 * pi * cmc_pole_hz)
print cm_peak_db
print cm_gloop_us
print cmc_pole_mhz
print ca_est_pf

* The least Ca that meets the limit, in 0.1 pF from 0 to 4 pF: a Ca counts
* as met only when no larger one peaks more than 0.5 dB, so that a low peak
* below the unstable range is not taken for the answer. Ca is stepped by
* 0.5 pF first; the 0.1 pF steps are taken only above the largest of those
* that peaks more than 0.5 dB, and the peaking is taken not to rise again
* between two 0.5 pF steps that both meet the limit.
set failed = -1
set step = 0
repeat 9
  let farads = $step * 0.1e-12
  alter cp = $&farads
  alter cn = $&farads
  ac dec 50 10k 2g
  let picofarads = $step / 10

  * 1 A into each output, so v_cm is Zcm in ohms
  let zcm = mag(v(outp) + v(outn)) / 2
  let peak_db = 20 * log10(vecmax(zcm) / zcm[0])
  echo ca $&picofarads pF peaking $&peak_db dB
  if peak_db gt 0.5
    set failed = $step
  end
  destroy all
  let next = $step + 5
  set step = "$&next"
end

if $failed = 40
  echo ca_min_above_pf = 4
else
  if $failed < 0
    echo ca_min_pf = 0
  else
    * the four steps of 0.1 pF above the failed one, from the top down
    let top = $failed + 5
    set step = $&top
    set least = $&top
    set met = 1
    repeat 4
      let next = $step - 1
      set step = "$&next"
      if $met = 1
        let farads = $step * 0.1e-12
        alter cp = $&farads
        alter cn = $&farads
        ac dec 50 10k 2g
        let picofarads = $step / 10
        let zcm = mag(v(outp) + v(outn)) / 2
        let peak_db = 20 * log10(vecmax(zcm) / zcm[0])
        echo ca $&picofarads pF peaking $&peak_db dB
        if peak_db gt 0.5
          set met = 0
        else
          set least = $step
        end
        destroy all
      end
    end
    let ca_min_pf = $least / 10
    print ca_min_pf
  end
end
.endc
"}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gm_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -60 0 0 {name=l_inp_280_-60 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 -20 0 0 {name=l_inn_280_-20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 40 0 0 {name=l_vbn_280_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 80 0 0 {name=l_vcm_280_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 -60 0 1 {name=l_outp_520_-60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -20 0 1 {name=l_outn_520_-20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 40 0 1 {name=l_cmc_520_40 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 400 -100 0 0 {name=l_vdd_400_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 120 0 0 {name=l_0_400_120 sig_type=std_logic lab=0}
C {vsource.sym} -200 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -200 -30 0 1 {name=l_vdd_-200_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 30 0 1 {name=l_0_-200_30 sig_type=std_logic lab=0}
C {isource.sym} -100 0 0 0 {name=Iref value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -100 -30 0 1 {name=l_0_-100_-30 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 30 0 1 {name=l_vbn_-100_30 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l="\{gm_cell_ref_l_um * 1e-6\}" w="\{gm_cell_ref_w_um * 1e-6\}" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_vbn_20_-30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l_vbn_-20_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l_0_20_30 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 0 0 1 {name=l_0_20_0 sig_type=std_logic lab=0}
C {vsource.sym} 100 0 0 0 {name=Vcm value="\{gm_cell_vcm_v\}"}
C {lab_pin.sym} 100 -30 0 1 {name=l_vcm_100_-30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 30 0 1 {name=l_0_100_30 sig_type=std_logic lab=0}
C {vsource.sym} 100 200 0 0 {name=Vip value="dc 0 ac 0.5"}
C {lab_pin.sym} 100 170 0 1 {name=l_inp_100_170 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 230 0 1 {name=l_vic_100_230 sig_type=std_logic lab=vic}
C {vsource.sym} 200 200 0 0 {name=Vin value="dc 0 ac 0.5 180"}
C {lab_pin.sym} 200 170 0 1 {name=l_inn_200_170 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 230 0 1 {name=l_vic_200_230 sig_type=std_logic lab=vic}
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
C {vsource.sym} 300 200 0 0 {name=Vic value="\{gm_cell_vcm_v\}"}
C {lab_pin.sym} 300 170 0 1 {name=l_vic_300_170 sig_type=std_logic lab=vic}
C {lab_pin.sym} 300 230 0 1 {name=l_0_300_230 sig_type=std_logic lab=0}
C {code_shown.sym} -200 300 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.csparam gm_design_us = \{gm_cell_gm_us\}
.control
op
let cm_error_mv = 1000 * abs((v(outp) + v(outn)) / 2 - v(vcm))
let idd_ua = -1e6 * i(vdd)
let tail_v = v(x1.tail)
let cmc_v = v(cmc)
print cm_error_mv
print idd_ua
print tail_v
print cmc_v
ac lin 1 10meg 10meg
let gm_us = 1e6 * mag(i(vmp) - i(vmn)) / 2
let gm_phase_deg = 180 / pi * cph(i(vmp) - i(vmn))
let gm_err_pct = 100 * (gm_us / gm_design_us - 1)
print gm_us
print gm_phase_deg
print gm_err_pct
foreach level 500 1000 1250 1500 1750 2000 2500 2800
  let volts = $level / 1000
  alter vic dc = $&volts
  ac lin 1 10meg 10meg
  let gm = 1e6 * mag(i(vmp) - i(vmn)) / 2
  echo gm_us_in$level = $&gm
end
.endc
"}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gm_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -60 0 0 {name=l_vcm_280_-60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 -20 0 0 {name=l_vcm_280_-20 sig_type=std_logic lab=vcm}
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
C {capa.sym} 700 0 0 0 {name=Cp value="\{ca\}" m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l_outp_700_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 30 0 1 {name=l_0_700_30 sig_type=std_logic lab=0}
C {capa.sym} 800 0 0 0 {name=Cn value="\{ca\}" m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l_outn_800_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 30 0 1 {name=l_0_800_30 sig_type=std_logic lab=0}
C {isource.sym} 700 200 0 0 {name=Icp value="dc 0 ac 1"}
C {lab_pin.sym} 700 170 0 1 {name=l_0_700_170 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 230 0 1 {name=l_outp_700_230 sig_type=std_logic lab=outp}
C {isource.sym} 800 200 0 0 {name=Icn value="dc 0 ac 1"}
C {lab_pin.sym} 800 170 0 1 {name=l_0_800_170 sig_type=std_logic lab=0}
C {lab_pin.sym} 800 230 0 1 {name=l_outn_800_230 sig_type=std_logic lab=outn}
C {code_shown.sym} -200 300 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.param ca = 0
.csparam ca_sized_pf = \{bpf_n1b_ca_pf\}
.control
op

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

* ca from 0 to 4 pF in 0.1 pF steps
* A ca counts as met only when no larger one peaks more than 0.5 dB, so that a
* low peak below the unstable range is not taken for the answer.
set step = 0
set met = 0
repeat 41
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
    set met = 0
  else
    if $met = 0
      set met = 1
      set ca_least = \\"$&picofarads\\"
    end
  end

  let next = $step + 1
  set step = \\"$&next\\"
end

if $met = 1
  echo ca_min_pf = $ca_least
else
  echo ca_min_above_pf = 4
end
.endc
"}

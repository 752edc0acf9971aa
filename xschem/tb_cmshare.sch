v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three cells on one node, load gates joined} 200 -200 0 0 0.3 0.3 {}
C {gm_cell.sym} 300 0 0 0 {name=x1}
C {lab_pin.sym} 180 -60 0 0 {name=l_vcm_180_-60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 -20 0 0 {name=l_vcm_180_-20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 40 0 0 {name=l_vbn_180_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 80 0 0 {name=l_vcm_180_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 -60 0 1 {name=l_shp_420_-60 sig_type=std_logic lab=shp}
C {lab_pin.sym} 420 -20 0 1 {name=l_shn_420_-20 sig_type=std_logic lab=shn}
C {lab_pin.sym} 420 40 0 1 {name=l_shc_420_40 sig_type=std_logic lab=shc}
C {lab_pin.sym} 300 -100 0 0 {name=l_vdd_300_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 120 0 0 {name=l_0_300_120 sig_type=std_logic lab=0}
C {gm_cell.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 480 -60 0 0 {name=l_vcm_480_-60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 -20 0 0 {name=l_vcm_480_-20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 40 0 0 {name=l_vbn_480_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 80 0 0 {name=l_vcm_480_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 -60 0 1 {name=l_shp_720_-60 sig_type=std_logic lab=shp}
C {lab_pin.sym} 720 -20 0 1 {name=l_shn_720_-20 sig_type=std_logic lab=shn}
C {lab_pin.sym} 720 40 0 1 {name=l_shc_720_40 sig_type=std_logic lab=shc}
C {lab_pin.sym} 600 -100 0 0 {name=l_vdd_600_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 120 0 0 {name=l_0_600_120 sig_type=std_logic lab=0}
C {gm_cell.sym} 900 0 0 0 {name=x3}
C {lab_pin.sym} 780 -60 0 0 {name=l_vcm_780_-60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 780 -20 0 0 {name=l_vcm_780_-20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 780 40 0 0 {name=l_vbn_780_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 80 0 0 {name=l_vcm_780_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 -60 0 1 {name=l_shp_1020_-60 sig_type=std_logic lab=shp}
C {lab_pin.sym} 1020 -20 0 1 {name=l_shn_1020_-20 sig_type=std_logic lab=shn}
C {lab_pin.sym} 1020 40 0 1 {name=l_shc_1020_40 sig_type=std_logic lab=shc}
C {lab_pin.sym} 900 -100 0 0 {name=l_vdd_900_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 120 0 0 {name=l_0_900_120 sig_type=std_logic lab=0}
T {the same three cells, each with its own load gates} 200 200 0 0 0.3 0.3 {}
C {gm_cell.sym} 300 400 0 0 {name=x4}
C {lab_pin.sym} 180 340 0 0 {name=l_vcm_180_340 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 380 0 0 {name=l_vcm_180_380 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 440 0 0 {name=l_vbn_180_440 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 480 0 0 {name=l_vcm_180_480 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 340 0 1 {name=l_sep_420_340 sig_type=std_logic lab=sep}
C {lab_pin.sym} 420 380 0 1 {name=l_sen_420_380 sig_type=std_logic lab=sen}
C {lab_pin.sym} 420 440 0 1 {name=l_sec1_420_440 sig_type=std_logic lab=sec1}
C {lab_pin.sym} 300 300 0 0 {name=l_vdd_300_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 520 0 0 {name=l_0_300_520 sig_type=std_logic lab=0}
C {gm_cell.sym} 600 400 0 0 {name=x5}
C {lab_pin.sym} 480 340 0 0 {name=l_vcm_480_340 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 380 0 0 {name=l_vcm_480_380 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 440 0 0 {name=l_vbn_480_440 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 480 0 0 {name=l_vcm_480_480 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 340 0 1 {name=l_sep_720_340 sig_type=std_logic lab=sep}
C {lab_pin.sym} 720 380 0 1 {name=l_sen_720_380 sig_type=std_logic lab=sen}
C {lab_pin.sym} 720 440 0 1 {name=l_sec2_720_440 sig_type=std_logic lab=sec2}
C {lab_pin.sym} 600 300 0 0 {name=l_vdd_600_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 520 0 0 {name=l_0_600_520 sig_type=std_logic lab=0}
C {gm_cell.sym} 900 400 0 0 {name=x6}
C {lab_pin.sym} 780 340 0 0 {name=l_vcm_780_340 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 780 380 0 0 {name=l_vcm_780_380 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 780 440 0 0 {name=l_vbn_780_440 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 480 0 0 {name=l_vcm_780_480 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 340 0 1 {name=l_sep_1020_340 sig_type=std_logic lab=sep}
C {lab_pin.sym} 1020 380 0 1 {name=l_sen_1020_380 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1020 440 0 1 {name=l_sec3_1020_440 sig_type=std_logic lab=sec3}
C {lab_pin.sym} 900 300 0 0 {name=l_vdd_900_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 520 0 0 {name=l_0_900_520 sig_type=std_logic lab=0}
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
C {code_shown.sym} -200 700 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.control
op
let shared_cm_error_mv = 1000 * abs((v(shp) + v(shn)) / 2 - v(vcm))
let split_cm_error_mv = 1000 * abs((v(sep) + v(sen)) / 2 - v(vcm))
let gates = vector(3)
let gates[0] = v(sec1)
let gates[1] = v(sec2)
let gates[2] = v(sec3)
let split_gate_spread_mv = 1000 * (vecmax(gates) - vecmin(gates))
print shared_cm_error_mv
print split_cm_error_mv
print split_gate_spread_mv
.endc
"}

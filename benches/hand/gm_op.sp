* gm_cell operating point, device figures for the hand calculations
x1 vcm vcm outp outn vbn vcm cmc vdd 0 gm_cell
Vdd vdd 0 {vdd}
Iref 0 vbn {gm_cell_iref_ua * 1e-6}
XMB vbn vbn 0 0 sg13_hv_nmos w={gm_cell_ref_w_um * 1e-6} l={gm_cell_ref_l_um * 1e-6} ng=1 m=1
Vcm vcm 0 {gm_cell_vcm_v}
Cp outp 0 1p
Cn outn 0 1p

* XMS copies M1 of sizes/bpf.tcl and is held at M1's bias (m1_g1_us then
* equals m1_gm_us)
XMS copyd copyg copys 0 sg13_hv_nmos w={gm_cell_m1_w_um * 1e-6} l={gm_cell_m1_l_um * 1e-6} ng={gm_cell_m1_ng} m=1
Vcopyd copyd 0 0
Vcopyg copyg 0 0
Vcopys copys 0 0
.include $ROOT/build/params/bpf.param

* device names reach the models only in the schematic netlist, so run with --schematic
.control
op
let m1_id_ua = 1e6 * @n.x1.xm1.nsg13_hv_nmos[ids]
let m1_gm_us = 1e6 * @n.x1.xm1.nsg13_hv_nmos[gm]
let m1_gmb_us = 1e6 * @n.x1.xm1.nsg13_hv_nmos[gmb]
let m1_gds_us = 1e6 * @n.x1.xm1.nsg13_hv_nmos[gds]
let m1_cgs_ff = 1e15 * @n.x1.xm1.nsg13_hv_nmos[cgs]
let ml1_gm_us = 1e6 * @n.x1.xml1.nsg13_hv_pmos[gm]
let ml1_gds_us = 1e6 * @n.x1.xml1.nsg13_hv_pmos[gds]
let mpc_gm_us = 1e6 * @n.x1.xmpc.nsg13_hv_pmos[gm]
let mc1_id_ua = 1e6 * @n.x1.xmc1.nsg13_hv_nmos[ids]
let mc1_gm_us = 1e6 * @n.x1.xmc1.nsg13_hv_nmos[gm]
let mt_gds_us = 1e6 * @n.x1.xmt.nsg13_hv_nmos[gds]
let source_v = v(x1.sp)
let tail_v = v(x1.tail)
print m1_id_ua m1_gm_us m1_gmb_us m1_gds_us m1_cgs_ff ml1_gm_us ml1_gds_us mpc_gm_us mc1_id_ua mc1_gm_us mt_gds_us source_v tail_v

* Taylor coefficients of M1's drain current in its gate voltage, from five
* points 5 mV apart. The third difference needs the tight reltol.
let gate_v = v(vcm)
let drain_v = v(outn)
set gate = $&gate_v
alter vcopyd dc = $&drain_v
alter vcopys dc = $&source_v
option reltol = 1e-7
let low = $gate - 0.01
let high = $gate + 0.0125
dc vcopyg $&low $&high 0.005
let h = 0.005
let id = -i(vcopyd)
let m1_g1_us = 1e6 * (id[3] - id[1]) / (2 * h)
let m1_g2_ua_per_v2 = 1e6 * (id[3] - 2 * id[2] + id[1]) / (2 * h * h)
let m1_g3_ua_per_v3 = 1e6 * (id[4] - 2 * id[3] + 2 * id[1] - id[0]) / (12 * h * h * h)
print m1_g1_us m1_g2_ua_per_v2 m1_g3_ua_per_v3
.endc
.end

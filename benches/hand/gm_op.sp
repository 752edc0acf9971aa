* gm_cell operating point, device figures for the hand calculations
x1 vcm vcm outp outn vbn vcm cmc vdd 0 gm_cell
Vdd vdd 0 {vdd}
Iref 0 vbn {gm_cell_iref_ua * 1e-6}
XMB vbn vbn 0 0 sg13_hv_nmos w={gm_cell_ref_w_um * 1e-6} l={gm_cell_ref_l_um * 1e-6} ng=1 m=1
Vcm vcm 0 {gm_cell_vcm_v}
Cp outp 0 1p
Cn outn 0 1p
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
.endc
.end

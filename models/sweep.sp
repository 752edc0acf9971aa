sg13_hv_nmos and sg13_hv_pmos, gm/ID sweeps at one corner
* run.inc of the run folder holds the corner, its .lib section and .temp
.include run.inc

.param length = 1
.param width = 10
.csparam width = {width}

* nMOS, source grounded
Vgate g 0 1
Vdrain_n dn 0 1
Vbulk_n bn 0 0
XN dn g 0 bn sg13_hv_nmos w={width * 1u} l={length * 1u} ng=1

* pMOS, source grounded and every other terminal mirrored below it
Egate_p gp 0 g 0 -1
Vdrain_p dp 0 -1.3
Vbulk_p bp 0 0
XP dp gp 0 bp sg13_hv_pmos w={width * 1u} l={length * 1u} ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias points, magnitudes for the pMOS: nMOS input pair, tails and mirrors,
* common-mode amplifier pairs, then pMOS loads and their diodes, and the
* trim DAC's pMOS switches, whose sources sit about 2 V below their body
set device_list = ( sg13_hv_nmos sg13_hv_nmos sg13_hv_nmos sg13_hv_pmos sg13_hv_pmos )
set instance_list = ( n.xn.nsg13_hv_nmos n.xn.nsg13_hv_nmos n.xn.nsg13_hv_nmos n.xp.nsg13_hv_pmos n.xp.nsg13_hv_pmos )
set vds_list = ( 1.0 0.6 1.3 1.3 0.5 )
set vbs_list = ( -0.8 0 -0.65 0 -2.0 )

set blocks = 0
foreach length 0.5 1 2 4
  alterparam length = $length
  reset

  foreach k 1 2 3 4 5
    set device = $device_list[$k]
    set instance = $instance_list[$k]
    set vds = $vds_list[$k]
    set vbs = $vbs_list[$k]
    alter vdrain_n dc = $vds
    alter vbulk_n dc = $vbs
    alter vdrain_p dc = -$vds
    alter vbulk_p dc = -$vbs

    save v(g) @{$instance}[ids] @{$instance}[gm] @{$instance}[gmb] @{$instance}[gds] @{$instance}[vth] @{$instance}[vdss] @{$instance}[cgg] @{$instance}[sid] @{$instance}[tk]

    * past 2.2 V so that the derivatives of the last written point are not
    * taken at the end of the sweep
    dc vgate 0.3 2.25 0.01

    let id = @{$instance}[ids]
    let gm = @{$instance}[gm]
    let vth_v = @{$instance}[vth]
    let vov_v = v(g) - vth_v
    let id_w_ua = 1e6 * id / width
    let gm_id = gm / id
    let gmb_id = @{$instance}[gmb] / id
    let gds_id = @{$instance}[gds] / id
    let gm2_id = deriv(gm) / id
    let gm3_id = deriv(deriv(gm)) / id
    let cgg_w_ff = 1e15 * @{$instance}[cgg] / width
    let vdsat_v = @{$instance}[vdss]
    let gamma = @{$instance}[sid] / (4 * boltz * @{$instance}[tk] * gm)

    wrdata {$device}_{$length}_{$vds}_{$vbs}.data vth_v vov_v id_w_ua gm_id gmb_id gds_id gm2_id gm3_id cgg_w_ff vdsat_v gamma
    destroy all
    let blocks = $blocks + 1
    set blocks = "$&blocks"
  end
end

echo "sweep finished, $blocks blocks"
.endc
.end

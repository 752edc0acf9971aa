# eighth-order Butterworth band-pass of the IF receiver
f0_mhz 10.0
bw_mhz 1.0
order 8
vdd_v 3.3
idd_max_ma 2.5
tone_offset_mhz 2.0
sfdr_min_db 45.0
sfdr_margin_db 2.0

# transconductor: Gm, the nMOS reference unit that every current source
# copies, the common-mode amplifier's tail in units, and the choices the
# device stage works within
gm_us 100.0
iref_ua 10.0
cmfb_units 2
vcm_v 1.75
sense_l_um 2
r_w_um 1
# least (gm + gmb) R, most phase error of the cell as an integrator at f0
# (half the trim's range), least vds above vdsat at the SFDR point's signal
# peak, and the common capacitance over the loop's need
loop_min 1.0
phase_max_deg 0.5
headroom_v 0.1
ca_margin 1.3
# most error of a capacitor drawn as whole cmim units
cap_error 0.02

# allowance for the bias cell, which is not designed yet
bias_ua 60.0

# part of each end termination that its rppd string carries; more lowers the
# noise and lets the gain move further at the corners
divider_share 0.2

# the locked corners' kit corners, temperatures and supplies
corners {
    tt      {res typ cap typ temp_c 27  vdd_v 3.3}
    ss_hot  {res wcs cap wcs temp_c 85  vdd_v 3.0}
    ff_cold {res bcs cap bcs temp_c -40 vdd_v 3.6}
}

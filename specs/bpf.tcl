# eighth-order Butterworth band-pass of the IF receiver
f0_mhz 10.0
bw_mhz 1.0
order 8
vdd_v 3.3
idd_max_ma 2.5
tone_offset_mhz 2.0
sfdr_min_db 45.0
sfdr_margin_db 2.0

# transconductor: the nMOS reference unit that every current source
# copies, the common-mode amplifier's tail in units, and the choices the
# device stage works within; without gm_us the sizer chooses Gm and the
# tail current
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

# tuning array: bits of the code, the span of Gm over the codes against the
# design value at every corner, the largest step, the share of that step
# kept free for the errors the sizer does not model, the lead of the top
# bit over the sum of the others, the width of the array's rppd, and the
# longest rppd segment that gm_cell's resistor block holds
tune_bits 7
tune_low 0.69
tune_high 1.43
tune_step_pct 1.5
tune_margin 0.10
msb_margin_lsb 0.75
array_r_w_um 0.5
string_max_um 100

# Q and phase trim: bits of the code, the lag it must reach on each side of
# the lossless resonator at every corner, its largest step and the share of
# it kept free, the most it may move |Gm| over its range, the lead network's
# omega Rq Cq at f0, and the side of its cmim
trim_bits 5
trim_lag_deg 1.0
# A resonator of two extracted cells at its own tuning code leads this much
# more than the model of one cell at the code that tunes it alone: the mean
# over the three corners of the model's phase error at each corner's
# lossless code, from the resonator bench's circuit on the cells of commit
# 50e4c49. The model leaves out part of the extracted cell's lead, among it
# wiring on the small bits' source nodes beyond the 15 fF that it counts.
trim_lead_deg 1.5
trim_step_deg 0.1
trim_margin 0.05
trim_gm_pct 1.5
trim_x 0.2
trim_cq_um 7

# bias cell: current of the vcm divider at the nominal supply, and the
# decoupling of vcm
vcm_ua 5.0
vcm_cap_pf 1.0

# the locked corners' kit corners, temperatures and supplies
corners {
    tt      {res typ cap typ temp_c 27  vdd_v 3.3}
    ss_hot  {res wcs cap wcs temp_c 85  vdd_v 3.0}
    ff_cold {res bcs cap bcs temp_c -40 vdd_v 3.6}
}

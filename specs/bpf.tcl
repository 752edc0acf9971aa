# eighth-order Butterworth band-pass of the IF receiver
f0_mhz 10.0
bw_mhz 1.0
order 8
vdd_v 3.3
idd_max_ma 2.5
tone_offset_mhz 2.0
sfdr_min_db 45.0
sfdr_margin_db 2.0

# transconductor, until the device stage of the sizer computes it: Gm and
# currents of the hand first cut of gm_cell (cell current from its gm bench at
# tt), NEF and IIP3 as the architecture's Sizer section quotes them
gm_us 100.0
nef 1.1
ip3_dbv 8.4
cell_ua 177.3
pair_ua 140.0

# allowance for the bias cell, which is not designed yet
bias_ua 60.0

# part of each end termination that its rppd string carries; more lowers the
# noise and lets the gain move further at the corners
divider_share 0.2

# common capacitance that one cell's common-mode loop may need, a target for
# the device stage: node 1 carries three cells and holds at most 0.98 pF a cell
ca_cell_pf 0.3

# Gm at the nominal code, gm bench on the extracted gm_cell
corners {
    tt      {res typ cap typ temp_c 27  gm_us 98.24}
    ss_hot  {res wcs cap wcs temp_c 85  gm_us 87.39}
    ff_cold {res bcs cap bcs temp_c -40 gm_us 111.11}
}

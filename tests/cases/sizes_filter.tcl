gm_cell {
    origin {hand first cut}
    design {
        gm_us 100.0
        vcm_v 1.75
    }
    devices {
        M1 {model sg13_hv_nmos w 80 l 1 ng 8 m 1}
        R1 {model rppd w 1 l 12 b 0 m 1}
    }
    notes {kept by the sizer, not read here}
}
filter {
    origin {sizer}
    design {
        f0_mhz 10.0
        c12_ff 215.5
    }
}

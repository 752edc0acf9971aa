gm_cell {
    origin {hand first cut}
    design {
        gm_us 100.0
    }
    devices {
        M1 {model sg13_hv_nmos w 010 l 1 ng 8 m 1}
    }
}

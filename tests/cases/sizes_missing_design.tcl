gm_cell {
    origin {hand first cut}
    devices {
        M1 {model sg13_hv_nmos w 80 l 1 ng 8 m 1}
    }
}

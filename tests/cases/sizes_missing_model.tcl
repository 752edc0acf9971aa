gm_cell {
    origin {hand first cut}
    design {
        gm_us 100.0
    }
    devices {
        M1 {w 80 l 1 ng 8 m 1}
    }
}

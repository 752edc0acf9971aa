gm_cell {
    origin {hand first cut}
    design {
        gm_us 1o0
        vcm_v 1.75
    }
}

gm_cell {
    design {
        gm_us 100.0
    }
}

gm_cell {
    origin {parameter name test case}
    design {
        gm_us 100.0
        GM_us 90.0
    }
}

gm_cell {
    origin {parameter name test case}
    design {
        gm-us 100.0
    }
}

gm {
    origin {parameter name test case}
    design {
        cell_gm 100.0
    }
}
gm_cell {
    origin {parameter name test case}
    design {
        gm 90.0
    }
}

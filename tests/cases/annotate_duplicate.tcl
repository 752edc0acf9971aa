annotate_duplicate {
    origin {annotator test case}
    design {
        gm_us 100.0
    }
    devices {
        M1 {model sg13_hv_nmos w 80 l 1 ng 8 m 1}
        R1 {model rppd w 1 l 12 b 2 m 1}
    }
}

gm_cell {
    origin {a design value named like a device size}
    design {
        gm_us 100
        m1_w_um 80
    }
    devices {
        M1 {model sg13_hv_nmos w 80 l 1 ng 8 m 1}
    }
}

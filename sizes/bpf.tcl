gm_cell {
    origin {hand first cut from docs/gm_cell.md; the sizer replaces it}
    design {
        gm_us 100.0
        vcm_v 1.75
        iref_ua 10.0
        ref_w_um 4.0
        ref_l_um 2.0
        idd_ua 180.0
    }
    devices {
        M1   {model sg13_hv_nmos w 80 l 1 ng 8 m 1}
        M2   {model sg13_hv_nmos w 80 l 1 ng 8 m 1}
        R1   {model rppd w 1 l 12 b 0 m 1}
        R2   {model rppd w 1 l 12 b 0 m 1}
        MT   {model sg13_hv_nmos w 56 l 2 ng 7 m 1}
        ML1  {model sg13_hv_pmos w 21 l 2 ng 3 m 1}
        ML2  {model sg13_hv_pmos w 21 l 2 ng 3 m 1}
        MC1  {model sg13_hv_nmos w 4 l 2 ng 1 m 1}
        MC2  {model sg13_hv_nmos w 4 l 2 ng 1 m 1}
        MC3  {model sg13_hv_nmos w 4 l 2 ng 1 m 1}
        MC4  {model sg13_hv_nmos w 4 l 2 ng 1 m 1}
        MCT1 {model sg13_hv_nmos w 8 l 2 ng 1 m 1}
        MCT2 {model sg13_hv_nmos w 8 l 2 ng 1 m 1}
        MPC  {model sg13_hv_pmos w 6 l 2 ng 1 m 1}
        MPX  {model sg13_hv_pmos w 6 l 2 ng 1 m 1}
    }
}

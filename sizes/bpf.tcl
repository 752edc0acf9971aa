gm_cell {
    origin {hand first cut of the gm_cell notes, section Hand first cut; the sizer replaces it}
    design {
        gm_us 100.0
        vcm_v 1.75
        iref_ua 10.0
        ref_w_um 4.0
        ref_l_um 2.0
        idd_ua 180.0
        iip3_dbv 8.4
        nef 1.1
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
bpf {
    origin {written by sizer/size.tcl from specs/bpf.tcl}
    design {
        f0_mhz 10
        bw_mhz 1
        order 8
        gm_us 100
        fres_mhz 9.96591
        c0_pf 1.59699
        qe 7.65367
        term_ratio 0.104525
        in_ratio 0.261314
        term_ra_kohm 171.342
        term_rb_kohm 20
        in_ra_kohm 141.341
        in_rb_kohm 50.0003
        n1_ca_pf 0.9
        n1_cb_pf 1.0127
        n1b_ca_pf 0.3
        n1b_cb_pf 1.44699
        n2_ca_pf 0.3
        n2_cb_pf 1.22627
        n2b_ca_pf 0.3
        n2b_cb_pf 1.44699
        n3_ca_pf 0.3
        n3_cb_pf 1.22627
        n3b_ca_pf 0.3
        n3b_cb_pf 1.44699
        n4_ca_pf 0.6
        n4_cb_pf 1.1627
        n4b_ca_pf 0.3
        n4b_cb_pf 1.44699
        c12_pf 0.268581
        c23_pf 0.172857
        c34_pf 0.268581
        cap_area_um2 12290.6
    }
}
replica {
    origin {written by sizer/size.tcl from specs/bpf.tcl}
    design {
        fres_mhz 9.96591
        c0_pf 1.59699
        ca_pf 0.3
        cb_pf 1.44699
    }
}

gm_cell {
    origin {written by sizer/size.tcl from specs/bpf.tcl}
    design {
        gm_us 97.5
        vcm_v 1.75
        iref_ua 10
        ref_w_um 4
        ref_l_um 2
        idd_ua 179.412
        tune_code 50
        qtrim_code 13
        main_steps 74
        iip3_dbv 6.81607
        nef 1.04809
        rout_kohm 814.754
        ca_pf 0.619431
        string_max_um 100
        load_vsg_v 1.27308
        qa_v 0.962908
        qb_v 0.91163
        source_v 0.843989
        tail_v 0.649829
    }
    devices {
        M1   {model sg13_hv_nmos w 55.23 l 1 ng 18 m 1}
        M2   {model sg13_hv_nmos w 55.23 l 1 ng 18 m 1}
        R1   {model rppd w 1 l 20.54 b 0 m 1}
        R2   {model rppd w 1 l 20.54 b 0 m 1}
        MT   {model sg13_hv_nmos w 28.88 l 2 ng 18 m 1}
        ML1  {model sg13_hv_pmos w 10.8 l 1 ng 2 m 1}
        ML2  {model sg13_hv_pmos w 10.8 l 1 ng 2 m 1}
        MC1  {model sg13_hv_nmos w 2.85 l 2 ng 1 m 1}
        MC2  {model sg13_hv_nmos w 2.85 l 2 ng 1 m 1}
        MC3  {model sg13_hv_nmos w 2.85 l 2 ng 1 m 1}
        MC4  {model sg13_hv_nmos w 2.85 l 2 ng 1 m 1}
        MCT1 {model sg13_hv_nmos w 8 l 2 ng 1 m 1}
        MCT2 {model sg13_hv_nmos w 8 l 2 ng 1 m 1}
        MPC  {model sg13_hv_pmos w 5.33 l 1 ng 1 m 1}
        MPX  {model sg13_hv_pmos w 5.33 l 1 ng 1 m 1}
        RXP0A {model rppd w 0.5 l 84.85 b 0 m 1}
        RXP0B {model rppd w 0.5 l 84.85 b 0 m 1}
        RXP0C {model rppd w 0.5 l 84.85 b 0 m 1}
        RXP0D {model rppd w 0.5 l 84.85 b 0 m 1}
        RXP0E {model rppd w 0.5 l 84.85 b 0 m 1}
        RXP0F {model rppd w 0.5 l 84.85 b 0 m 1}
        RXP0G {model rppd w 0.5 l 84.85 b 0 m 1}
        MXP0 {model sg13_hv_nmos w 4 l 0.5 ng 1 m 1}
        RXN0A {model rppd w 0.5 l 84.85 b 0 m 1}
        RXN0B {model rppd w 0.5 l 84.85 b 0 m 1}
        RXN0C {model rppd w 0.5 l 84.85 b 0 m 1}
        RXN0D {model rppd w 0.5 l 84.85 b 0 m 1}
        RXN0E {model rppd w 0.5 l 84.85 b 0 m 1}
        RXN0F {model rppd w 0.5 l 84.85 b 0 m 1}
        RXN0G {model rppd w 0.5 l 84.85 b 0 m 1}
        MXN0 {model sg13_hv_nmos w 4 l 0.5 ng 1 m 1}
        RXP1A {model rppd w 0.5 l 97.89 b 0 m 1}
        RXP1B {model rppd w 0.5 l 97.89 b 0 m 1}
        RXP1C {model rppd w 0.5 l 97.89 b 0 m 1}
        MXP1 {model sg13_hv_nmos w 4 l 0.5 ng 1 m 1}
        RXN1A {model rppd w 0.5 l 97.89 b 0 m 1}
        RXN1B {model rppd w 0.5 l 97.89 b 0 m 1}
        RXN1C {model rppd w 0.5 l 97.89 b 0 m 1}
        MXN1 {model sg13_hv_nmos w 4 l 0.5 ng 1 m 1}
        MAP2 {model sg13_hv_nmos w 2.99 l 1 ng 1 m 1}
        RAP2A {model rppd w 0.5 l 96.56 b 0 m 1}
        RAP2B {model rppd w 0.5 l 96.56 b 0 m 1}
        MAN2 {model sg13_hv_nmos w 2.99 l 1 ng 1 m 1}
        RAN2A {model rppd w 0.5 l 96.56 b 0 m 1}
        RAN2B {model rppd w 0.5 l 96.56 b 0 m 1}
        MTA2 {model sg13_hv_nmos w 1.56 l 2 ng 1 m 1}
        MSA2 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MH2  {model sg13_hv_pmos w 3.6 l 0.5 ng 1 m 1}
        MFA2 {model sg13_hv_nmos w 0.5 l 2.6 ng 1 m 1}
        MSF2 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MAP3 {model sg13_hv_nmos w 5.97 l 1 ng 2 m 1}
        RAP3 {model rppd w 0.5 l 96.56 b 0 m 1}
        MAN3 {model sg13_hv_nmos w 5.97 l 1 ng 2 m 1}
        RAN3 {model rppd w 0.5 l 96.56 b 0 m 1}
        MTA3 {model sg13_hv_nmos w 3.12 l 2 ng 2 m 1}
        MSA3 {model sg13_hv_nmos w 1 l 0.5 ng 1 m 1}
        MH3  {model sg13_hv_pmos w 3.6 l 0.5 ng 1 m 1}
        MFA3 {model sg13_hv_nmos w 0.77 l 2 ng 1 m 1}
        MSF3 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MAP4 {model sg13_hv_nmos w 11.94 l 1 ng 4 m 1}
        RAP4 {model rppd w 0.5 l 48.14 b 0 m 1}
        MAN4 {model sg13_hv_nmos w 11.94 l 1 ng 4 m 1}
        RAN4 {model rppd w 0.5 l 48.14 b 0 m 1}
        MTA4 {model sg13_hv_nmos w 6.24 l 2 ng 4 m 1}
        MSA4 {model sg13_hv_nmos w 2 l 0.5 ng 1 m 1}
        MH4  {model sg13_hv_pmos w 3.6 l 0.5 ng 1 m 1}
        MFA4 {model sg13_hv_nmos w 1.54 l 2 ng 1 m 1}
        MSF4 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MAP5 {model sg13_hv_nmos w 23.88 l 1 ng 8 m 1}
        RAP5 {model rppd w 0.5 l 23.93 b 0 m 1}
        MAN5 {model sg13_hv_nmos w 23.88 l 1 ng 8 m 1}
        RAN5 {model rppd w 0.5 l 23.93 b 0 m 1}
        MTA5 {model sg13_hv_nmos w 12.49 l 2 ng 8 m 1}
        MSA5 {model sg13_hv_nmos w 3.5 l 0.5 ng 1 m 1}
        MH5  {model sg13_hv_pmos w 3.6 l 0.5 ng 1 m 1}
        MFA5 {model sg13_hv_nmos w 3.08 l 2 ng 1 m 1}
        MSF5 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MAP6 {model sg13_hv_nmos w 48.33 l 1 ng 16 m 1}
        RAP6 {model rppd w 0.5 l 11.69 b 0 m 1}
        MAN6 {model sg13_hv_nmos w 48.33 l 1 ng 16 m 1}
        RAN6 {model rppd w 0.5 l 11.69 b 0 m 1}
        MTA6 {model sg13_hv_nmos w 25.27 l 2 ng 16 m 1}
        MSA6 {model sg13_hv_nmos w 6.5 l 0.5 ng 1 m 1}
        MH6  {model sg13_hv_pmos w 3.6 l 0.5 ng 1 m 1}
        MFA6 {model sg13_hv_nmos w 6.24 l 2 ng 1 m 1}
        MSF6 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        CQ1  {model cap_cmim w 7 l 7 m 1}
        CQ2  {model cap_cmim w 7 l 7 m 1}
        RQ1  {model rppd w 0.5 l 82.75 b 0 m 1}
        RQ2  {model rppd w 0.5 l 82.75 b 0 m 1}
        MQ1  {model sg13_hv_nmos w 16 l 1 ng 2 m 1}
        MQ2  {model sg13_hv_nmos w 16 l 1 ng 2 m 1}
        MQ3  {model sg13_hv_nmos w 16 l 1 ng 2 m 1}
        MQ4  {model sg13_hv_nmos w 16 l 1 ng 2 m 1}
        MQA  {model sg13_hv_nmos w 2 l 2 ng 2 m 1}
        MQB  {model sg13_hv_nmos w 2 l 2 ng 2 m 1}
    }
}
bias {
    origin {written by sizer/size.tcl from specs/bpf.tcl}
    design {
        iref_ua 10
        vcm_units 64
        string_kohm 350
        dac_unit_ua 0.078125
        fixed_a_units 14
        fixed_b_units 68
        idd_ua 18.8281
        vbn_v 0.921553
        vqa_v 0.799726
        vqb_v 0.973885
        vbp_vsg_v 0.773994
        du0_v 1.29252
        du1_v 1.32724
        du2_v 1.36936
        du3_v 1.42282
        du4_v 1.49234
    }
    devices {
        MR   {model sg13_hv_nmos w 4 l 2 ng 1 m 1}
        MN1  {model sg13_hv_nmos w 2 l 2 ng 1 m 1}
        MP0  {model sg13_hv_pmos w 32 l 2 ng 64 m 1}
        MPA  {model sg13_hv_pmos w 7 l 2 ng 14 m 1}
        MPB  {model sg13_hv_pmos w 34 l 2 ng 68 m 1}
        MU0  {model sg13_hv_pmos w 0.5 l 2 ng 1 m 1}
        MSA0 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB0 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP0 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN0 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MU1  {model sg13_hv_pmos w 1 l 2 ng 2 m 1}
        MSA1 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB1 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP1 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN1 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MU2  {model sg13_hv_pmos w 2 l 2 ng 4 m 1}
        MSA2 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB2 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP2 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN2 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MU3  {model sg13_hv_pmos w 4 l 2 ng 8 m 1}
        MSA3 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB3 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP3 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN3 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MU4  {model sg13_hv_pmos w 8 l 2 ng 16 m 1}
        MSA4 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB4 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP4 {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN4 {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MDA  {model sg13_hv_nmos w 2 l 2 ng 2 m 1}
        MDB  {model sg13_hv_nmos w 2 l 2 ng 2 m 1}
        MPV  {model sg13_hv_pmos w 32 l 2 ng 64 m 1}
        RVB1 {model rppd w 0.5 l 75.41 b 0 m 1}
        RVB2 {model rppd w 0.5 l 75.41 b 0 m 1}
        RVB3 {model rppd w 0.5 l 75.41 b 0 m 1}
        RVB4 {model rppd w 0.5 l 75.41 b 0 m 1}
        RVB5 {model rppd w 0.5 l 75.41 b 0 m 1}
        RVB6 {model rppd w 0.5 l 75.41 b 0 m 1}
        RVB7 {model rppd w 0.5 l 75.41 b 0 m 1}
        RVB8 {model rppd w 0.5 l 75.41 b 0 m 1}
        RVB9 {model rppd w 0.5 l 75.41 b 0 m 1}
        CV   {model cap_cmim w 25.8 l 25.8 m 1}
    }
}
bpf {
    origin {written by sizer/size.tcl from specs/bpf.tcl}
    design {
        f0_mhz 10
        bw_mhz 1
        order 8
        gm_us 97.5
        fres_mhz 9.96591
        c0_pf 1.55707
        qe 7.65367
        term_ratio 0.104525
        in_ratio 0.261314
        term_ra_kohm 175.735
        term_rb_kohm 20.5128
        in_ra_kohm 144.966
        in_rb_kohm 51.2823
        n1_ca_pf 1.85829
        n1_cb_pf 0.496989
        n1b_ca_pf 0.619431
        n1b_cb_pf 1.24735
        n2_ca_pf 0.619431
        n2_cb_pf 1.03215
        n2b_ca_pf 0.619431
        n2b_cb_pf 1.24735
        n3_ca_pf 0.619431
        n3_cb_pf 1.03215
        n3b_ca_pf 0.619431
        n3b_cb_pf 1.24735
        n4_ca_pf 1.23886
        n4_cb_pf 0.806704
        n4b_ca_pf 0.619431
        n4b_cb_pf 1.24735
        c12_pf 0.261867
        c23_pf 0.168536
        c34_pf 0.261867
        cap_area_um2 15579.6
        cunit_um 4.65
        cunit_ff 33.1777
        n1_ca_units 56
        n1_ca_rows 7
        n1_ca_columns 8
        n1_ca_dummies 34
        n1_cb_units 15
        n1_cb_rows 4
        n1_cb_columns 4
        n1_cb_dummies 21
        n1b_ca_units 19
        n1b_ca_rows 4
        n1b_ca_columns 5
        n1b_ca_dummies 23
        n1b_cb_units 38
        n1b_cb_rows 6
        n1b_cb_columns 7
        n1b_cb_dummies 34
        n2_ca_units 19
        n2_ca_rows 4
        n2_ca_columns 5
        n2_ca_dummies 23
        n2_cb_units 31
        n2_cb_rows 6
        n2_cb_columns 6
        n2_cb_dummies 33
        n2b_ca_units 19
        n2b_ca_rows 4
        n2b_ca_columns 5
        n2b_ca_dummies 23
        n2b_cb_units 38
        n2b_cb_rows 6
        n2b_cb_columns 7
        n2b_cb_dummies 34
        n3_ca_units 19
        n3_ca_rows 4
        n3_ca_columns 5
        n3_ca_dummies 23
        n3_cb_units 31
        n3_cb_rows 6
        n3_cb_columns 6
        n3_cb_dummies 33
        n3b_ca_units 19
        n3b_ca_rows 4
        n3b_ca_columns 5
        n3b_ca_dummies 23
        n3b_cb_units 38
        n3b_cb_rows 6
        n3b_cb_columns 7
        n3b_cb_dummies 34
        n4_ca_units 37
        n4_ca_rows 6
        n4_ca_columns 7
        n4_ca_dummies 35
        n4_cb_units 24
        n4_cb_rows 5
        n4_cb_columns 5
        n4_cb_dummies 25
        n4b_ca_units 19
        n4b_ca_rows 4
        n4b_ca_columns 5
        n4b_ca_dummies 23
        n4b_cb_units 38
        n4b_cb_rows 6
        n4b_cb_columns 7
        n4b_cb_dummies 34
        c12_units 8
        c12_rows 3
        c12_columns 3
        c12_dummies 17
        c23_units 5
        c23_rows 2
        c23_columns 3
        c23_dummies 15
        c34_units 8
        c34_rows 3
        c34_columns 3
        c34_dummies 17
    }
}
replica {
    origin {written by sizer/size.tcl from specs/bpf.tcl}
    design {
        fres_mhz 9.96591
        c0_pf 1.55707
        ca_pf 0.619431
        cb_pf 1.24735
    }
}

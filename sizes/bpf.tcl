gm_cell {
    origin {written by sizer/size.tcl from specs/bpf.tcl}
    design {
        gm_us 100
        vcm_v 1.75
        iref_ua 10
        ref_w_um 4
        ref_l_um 2
        idd_ua 180
        iip3_dbv 8.31365
        nef 1.12058
        rout_kohm 762.837
        ca_pf 0.802279
        tune_code 49
        qtrim_code 16
    }
    devices {
        M1     {model sg13_hv_nmos w 55.71 l 1 ng 9 m 1}
        M2     {model sg13_hv_nmos w 55.71 l 1 ng 9 m 1}
        R1     {model rppd w 1 l 20.6 b 0 m 1}
        R2     {model rppd w 1 l 20.6 b 0 m 1}
        MT     {model sg13_hv_nmos w 33.3 l 2 ng 9 m 1}
        ML1    {model sg13_hv_pmos w 12.6 l 1 ng 2 m 1}
        ML2    {model sg13_hv_pmos w 12.6 l 1 ng 2 m 1}
        MC1    {model sg13_hv_nmos w 2.85 l 2 ng 1 m 1}
        MC2    {model sg13_hv_nmos w 2.85 l 2 ng 1 m 1}
        MC3    {model sg13_hv_nmos w 2.85 l 2 ng 1 m 1}
        MC4    {model sg13_hv_nmos w 2.85 l 2 ng 1 m 1}
        MCT1   {model sg13_hv_nmos w 8 l 2 ng 1 m 1}
        MCT2   {model sg13_hv_nmos w 8 l 2 ng 1 m 1}
        MPC    {model sg13_hv_pmos w 5.4 l 1 ng 1 m 1}
        MPX    {model sg13_hv_pmos w 5.4 l 1 ng 1 m 1}
        RXP0A {model rppd w 0.5 l 105.5 b 0 m 1}
        RXP0B {model rppd w 0.5 l 105.5 b 0 m 1}
        RXP0C {model rppd w 0.5 l 105.5 b 0 m 1}
        RXP0D {model rppd w 0.5 l 105.5 b 0 m 1}
        MXP0   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        RXN0A {model rppd w 0.5 l 105.5 b 0 m 1}
        RXN0B {model rppd w 0.5 l 105.5 b 0 m 1}
        RXN0C {model rppd w 0.5 l 105.5 b 0 m 1}
        RXN0D {model rppd w 0.5 l 105.5 b 0 m 1}
        MXN0   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        RXP1A {model rppd w 0.5 l 105.4 b 0 m 1}
        RXP1B {model rppd w 0.5 l 105.4 b 0 m 1}
        MXP1   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        RXN1A {model rppd w 0.5 l 105.4 b 0 m 1}
        RXN1B {model rppd w 0.5 l 105.4 b 0 m 1}
        MXN1   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MAP2   {model sg13_hv_nmos w 3.1 l 1 ng 1 m 1}
        MAN2   {model sg13_hv_nmos w 3.1 l 1 ng 1 m 1}
        RAP2A  {model rppd w 0.5 l 94.0 b 0 m 1}
        RAP2B  {model rppd w 0.5 l 94.0 b 0 m 1}
        RAN2A  {model rppd w 0.5 l 94.0 b 0 m 1}
        RAN2B  {model rppd w 0.5 l 94.0 b 0 m 1}
        MTA2   {model sg13_hv_nmos w 1.85 l 2 ng 1 m 1}
        MSA2   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MFA2   {model sg13_hv_nmos w 0.8 l 4 ng 1 m 1}
        MSF2   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MAP3   {model sg13_hv_nmos w 6.19 l 1 ng 1 m 1}
        MAN3   {model sg13_hv_nmos w 6.19 l 1 ng 1 m 1}
        RAP3   {model rppd w 0.5 l 94.0 b 0 m 1}
        RAN3   {model rppd w 0.5 l 94.0 b 0 m 1}
        MTA3   {model sg13_hv_nmos w 3.7 l 2 ng 1 m 1}
        MSA3   {model sg13_hv_nmos w 1 l 0.5 ng 1 m 1}
        MFA3   {model sg13_hv_nmos w 0.8 l 2 ng 1 m 1}
        MSF3   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MAP4   {model sg13_hv_nmos w 12.38 l 1 ng 2 m 1}
        MAN4   {model sg13_hv_nmos w 12.38 l 1 ng 2 m 1}
        RAP4   {model rppd w 0.5 l 46.9 b 0 m 1}
        RAN4   {model rppd w 0.5 l 46.9 b 0 m 1}
        MTA4   {model sg13_hv_nmos w 7.4 l 2 ng 2 m 1}
        MSA4   {model sg13_hv_nmos w 2 l 0.5 ng 1 m 1}
        MFA4   {model sg13_hv_nmos w 1.6 l 2 ng 1 m 1}
        MSF4   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MAP5   {model sg13_hv_nmos w 24.76 l 1 ng 4 m 1}
        MAN5   {model sg13_hv_nmos w 24.76 l 1 ng 4 m 1}
        RAP5   {model rppd w 0.5 l 23.4 b 0 m 1}
        RAN5   {model rppd w 0.5 l 23.4 b 0 m 1}
        MTA5   {model sg13_hv_nmos w 14.8 l 2 ng 4 m 1}
        MSA5   {model sg13_hv_nmos w 4 l 0.5 ng 1 m 1}
        MFA5   {model sg13_hv_nmos w 3.2 l 2 ng 1 m 1}
        MSF5   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MAP6   {model sg13_hv_nmos w 49.52 l 1 ng 8 m 1}
        MAN6   {model sg13_hv_nmos w 49.52 l 1 ng 8 m 1}
        RAP6   {model rppd w 0.5 l 11.7 b 0 m 1}
        RAN6   {model rppd w 0.5 l 11.7 b 0 m 1}
        MTA6   {model sg13_hv_nmos w 29.6 l 2 ng 8 m 1}
        MSA6   {model sg13_hv_nmos w 8 l 0.5 ng 2 m 1}
        MFA6   {model sg13_hv_nmos w 6.4 l 2 ng 1 m 1}
        MSF6   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        CQ1    {model cap_cmim w 7 l 7 m 1}
        CQ2    {model cap_cmim w 7 l 7 m 1}
        RQ1    {model rppd w 0.5 l 80 b 0 m 1}
        RQ2    {model rppd w 0.5 l 80 b 0 m 1}
        MQ1    {model sg13_hv_nmos w 4 l 1 ng 1 m 1}
        MQ2    {model sg13_hv_nmos w 4 l 1 ng 1 m 1}
        MQ3    {model sg13_hv_nmos w 4 l 1 ng 1 m 1}
        MQ4    {model sg13_hv_nmos w 4 l 1 ng 1 m 1}
        MQA    {model sg13_hv_nmos w 2 l 2 ng 1 m 1}
        MQB    {model sg13_hv_nmos w 2 l 2 ng 1 m 1}
    }
}
bias {
    origin {written by sizer/size.tcl from specs/bpf.tcl}
    design {
        iref_ua 10
    }
    devices {
        MR     {model sg13_hv_nmos w 4 l 2 ng 1 m 1}
        MN1    {model sg13_hv_nmos w 1 l 2 ng 1 m 1}
        MP0    {model sg13_hv_pmos w 8 l 2 ng 1 m 1}
        MPA    {model sg13_hv_pmos w 5 l 2 ng 1 m 1}
        MPB    {model sg13_hv_pmos w 5 l 2 ng 1 m 1}
        MU0    {model sg13_hv_pmos w 0.5 l 2 ng 1 m 1}
        MSA0   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB0   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP0   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN0   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MU1    {model sg13_hv_pmos w 1 l 2 ng 1 m 1}
        MSA1   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB1   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP1   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN1   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MU2    {model sg13_hv_pmos w 2 l 2 ng 1 m 1}
        MSA2   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB2   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP2   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN2   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MU3    {model sg13_hv_pmos w 4 l 2 ng 1 m 1}
        MSA3   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB3   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP3   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN3   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MU4    {model sg13_hv_pmos w 8 l 2 ng 1 m 1}
        MSA4   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MSB4   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIP4   {model sg13_hv_pmos w 1 l 0.5 ng 1 m 1}
        MIN4   {model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1}
        MDA    {model sg13_hv_nmos w 2 l 2 ng 1 m 1}
        MDB    {model sg13_hv_nmos w 2 l 2 ng 1 m 1}
        RVT1   {model rppd w 0.5 l 76 b 0 m 1}
        RVT2   {model rppd w 0.5 l 76 b 0 m 1}
        RVT3   {model rppd w 0.5 l 76 b 0 m 1}
        RVT4   {model rppd w 0.5 l 76 b 0 m 1}
        RVT5   {model rppd w 0.5 l 76 b 0 m 1}
        RVT6   {model rppd w 0.5 l 76 b 0 m 1}
        RVT7   {model rppd w 0.5 l 76 b 0 m 1}
        RVT8   {model rppd w 0.5 l 76 b 0 m 1}
        RVB1   {model rppd w 0.5 l 76 b 0 m 1}
        RVB2   {model rppd w 0.5 l 76 b 0 m 1}
        RVB3   {model rppd w 0.5 l 76 b 0 m 1}
        RVB4   {model rppd w 0.5 l 76 b 0 m 1}
        RVB5   {model rppd w 0.5 l 76 b 0 m 1}
        RVB6   {model rppd w 0.5 l 76 b 0 m 1}
        RVB7   {model rppd w 0.5 l 76 b 0 m 1}
        RVB8   {model rppd w 0.5 l 76 b 0 m 1}
        RVB9   {model rppd w 0.5 l 76 b 0 m 1}
        CV     {model cap_cmim w 25 l 25 m 1}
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
        n1_ca_pf 2.40684
        n1_cb_pf 0.259284
        n1b_ca_pf 0.802279
        n1b_cb_pf 1.19585
        n2_ca_pf 0.802279
        n2_cb_pf 0.975134
        n2b_ca_pf 0.802279
        n2b_cb_pf 1.19585
        n3_ca_pf 0.802279
        n3_cb_pf 0.975134
        n3b_ca_pf 0.802279
        n3b_cb_pf 1.19585
        n4_ca_pf 1.60456
        n4_cb_pf 0.660423
        n4b_ca_pf 0.802279
        n4b_cb_pf 1.19585
        c12_pf 0.268581
        c23_pf 0.172857
        c34_pf 0.268581
        cap_area_um2 17815.7
        cunit_um 2.95
        cunit_ff 13.5258
        n1_ca_units 178
        n1_ca_rows 13
        n1_ca_columns 14
        n1_ca_dummies 62
        n1_cb_units 19
        n1_cb_rows 4
        n1_cb_columns 5
        n1_cb_dummies 23
        n1b_ca_units 59
        n1b_ca_rows 8
        n1b_ca_columns 8
        n1b_ca_dummies 41
        n1b_cb_units 88
        n1b_cb_rows 9
        n1b_cb_columns 10
        n1b_cb_dummies 44
        n2_ca_units 59
        n2_ca_rows 8
        n2_ca_columns 8
        n2_ca_dummies 41
        n2_cb_units 72
        n2_cb_rows 8
        n2_cb_columns 9
        n2_cb_dummies 38
        n2b_ca_units 59
        n2b_ca_rows 8
        n2b_ca_columns 8
        n2b_ca_dummies 41
        n2b_cb_units 88
        n2b_cb_rows 9
        n2b_cb_columns 10
        n2b_cb_dummies 44
        n3_ca_units 59
        n3_ca_rows 8
        n3_ca_columns 8
        n3_ca_dummies 41
        n3_cb_units 72
        n3_cb_rows 8
        n3_cb_columns 9
        n3_cb_dummies 38
        n3b_ca_units 59
        n3b_ca_rows 8
        n3b_ca_columns 8
        n3b_ca_dummies 41
        n3b_cb_units 88
        n3b_cb_rows 9
        n3b_cb_columns 10
        n3b_cb_dummies 44
        n4_ca_units 119
        n4_ca_rows 11
        n4_ca_columns 11
        n4_ca_dummies 50
        n4_cb_units 49
        n4_cb_rows 7
        n4_cb_columns 7
        n4_cb_dummies 32
        n4b_ca_units 59
        n4b_ca_rows 8
        n4b_ca_columns 8
        n4b_ca_dummies 41
        n4b_cb_units 88
        n4b_cb_rows 9
        n4b_cb_columns 10
        n4b_cb_dummies 44
        c12_units 20
        c12_rows 4
        c12_columns 5
        c12_dummies 22
        c23_units 13
        c23_rows 4
        c23_columns 4
        c23_dummies 23
        c34_units 20
        c34_rows 4
        c34_columns 5
        c34_dummies 22
    }
}
replica {
    origin {written by sizer/size.tcl from specs/bpf.tcl}
    design {
        fres_mhz 9.96591
        c0_pf 1.59699
        ca_pf 0.802279
        cb_pf 1.19585
    }
}

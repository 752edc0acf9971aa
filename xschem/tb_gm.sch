v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gm_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -60 0 0 {name=l_inp_280_-60 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 -20 0 0 {name=l_inn_280_-20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 40 0 0 {name=l_vbn_280_40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 80 0 0 {name=l_vcm_280_80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 -60 0 1 {name=l_outp_520_-60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -20 0 1 {name=l_outn_520_-20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 40 0 1 {name=l_cmc_520_40 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 400 -100 0 0 {name=l_vdd_400_-100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 120 0 0 {name=l_0_400_120 sig_type=std_logic lab=0}
C {vsource.sym} -200 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -200 -30 0 1 {name=l_vdd_-200_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 30 0 1 {name=l_0_-200_30 sig_type=std_logic lab=0}
C {isource.sym} -100 0 0 0 {name=Iref value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -100 -30 0 1 {name=l_0_-100_-30 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 30 0 1 {name=l_vbn_-100_30 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l="\{gm_cell_ref_l_um * 1e-6\}" w="\{gm_cell_ref_w_um * 1e-6\}" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_vbn_20_-30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l_vbn_-20_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l_0_20_30 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 0 0 1 {name=l_0_20_0 sig_type=std_logic lab=0}
C {vsource.sym} 100 0 0 0 {name=Vcm value="\{gm_cell_vcm_v\}"}
C {lab_pin.sym} 100 -30 0 1 {name=l_vcm_100_-30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 30 0 1 {name=l_0_100_30 sig_type=std_logic lab=0}
C {vsource.sym} 100 200 0 0 {name=Vip value="dc 0 ac 0.5"}
C {lab_pin.sym} 100 170 0 1 {name=l_inp_100_170 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 230 0 1 {name=l_vic_100_230 sig_type=std_logic lab=vic}
C {vsource.sym} 200 200 0 0 {name=Vin value="dc 0 ac 0.5 180"}
C {lab_pin.sym} 200 170 0 1 {name=l_inn_200_170 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 230 0 1 {name=l_vic_200_230 sig_type=std_logic lab=vic}
C {vsource.sym} 700 -100 0 0 {name=Vmp value="0"}
C {lab_pin.sym} 700 -130 0 1 {name=l_outp_700_-130 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 -70 0 1 {name=l_op_700_-70 sig_type=std_logic lab=op}
C {capa.sym} 700 0 0 0 {name=Cp value=1u m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l_op_700_-30 sig_type=std_logic lab=op}
C {lab_pin.sym} 700 30 0 1 {name=l_0_700_30 sig_type=std_logic lab=0}
C {vsource.sym} 800 -100 0 0 {name=Vmn value="0"}
C {lab_pin.sym} 800 -130 0 1 {name=l_outn_800_-130 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -70 0 1 {name=l_on_800_-70 sig_type=std_logic lab=on}
C {capa.sym} 800 0 0 0 {name=Cn value=1u m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l_on_800_-30 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 30 0 1 {name=l_0_800_30 sig_type=std_logic lab=0}
C {vsource.sym} 300 200 0 0 {name=Vic value="\{gm_cell_vcm_v\}"}
C {lab_pin.sym} 300 170 0 1 {name=l_vic_300_170 sig_type=std_logic lab=vic}
C {lab_pin.sym} 300 230 0 1 {name=l_0_300_230 sig_type=std_logic lab=0}
C {gm_cell.sym} 400 600 0 0 {name=x2}
C {lab_pin.sym} 280 540 0 0 {name=l_inp_280_540 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 580 0 0 {name=l_inn_280_580 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 540 0 1 {name=l_intp_520_540 sig_type=std_logic lab=intp}
C {lab_pin.sym} 520 580 0 1 {name=l_intn_520_580 sig_type=std_logic lab=intn}
C {lab_pin.sym} 280 640 0 0 {name=l_vbn2_280_640 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 280 680 0 0 {name=l_vcm_280_680 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 640 0 1 {name=l_cmc2_520_640 sig_type=std_logic lab=cmc2}
C {lab_pin.sym} 400 500 0 0 {name=l_vdd2_400_500 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 400 720 0 0 {name=l_0_400_720 sig_type=std_logic lab=0}
C {capa.sym} 700 600 0 0 {name=Cint value="1p" m=1}
C {lab_pin.sym} 700 570 0 1 {name=l_intp_700_570 sig_type=std_logic lab=intp}
C {lab_pin.sym} 700 630 0 1 {name=l_intn_700_630 sig_type=std_logic lab=intn}
C {gm_cell.sym} 400 900 0 0 {name=x3}
C {lab_pin.sym} 280 840 0 0 {name=l_vic_280_840 sig_type=std_logic lab=vic}
C {lab_pin.sym} 280 880 0 0 {name=l_vic_280_880 sig_type=std_logic lab=vic}
C {lab_pin.sym} 520 840 0 1 {name=l_rdp_520_840 sig_type=std_logic lab=rdp}
C {lab_pin.sym} 520 880 0 1 {name=l_rdn_520_880 sig_type=std_logic lab=rdn}
C {lab_pin.sym} 280 940 0 0 {name=l_vbn3_280_940 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} 280 980 0 0 {name=l_vcm_280_980 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 940 0 1 {name=l_cmc3_520_940 sig_type=std_logic lab=cmc3}
C {lab_pin.sym} 400 800 0 0 {name=l_vdd2_400_800 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 400 1020 0 0 {name=l_0_400_1020 sig_type=std_logic lab=0}
C {isource.sym} 700 900 0 0 {name=Ird value="dc 0 ac 1"}
C {lab_pin.sym} 700 870 0 1 {name=l_rdn_700_870 sig_type=std_logic lab=rdn}
C {lab_pin.sym} 700 930 0 1 {name=l_rdp_700_930 sig_type=std_logic lab=rdp}
C {gm_cell.sym} 400 1200 0 0 {name=x4}
C {lab_pin.sym} 280 1140 0 0 {name=l_vic_280_1140 sig_type=std_logic lab=vic}
C {lab_pin.sym} 280 1180 0 0 {name=l_vic_280_1180 sig_type=std_logic lab=vic}
C {lab_pin.sym} 520 1140 0 1 {name=l_rcp_520_1140 sig_type=std_logic lab=rcp}
C {lab_pin.sym} 520 1180 0 1 {name=l_rcn_520_1180 sig_type=std_logic lab=rcn}
C {lab_pin.sym} 280 1240 0 0 {name=l_vbn4_280_1240 sig_type=std_logic lab=vbn4}
C {lab_pin.sym} 280 1280 0 0 {name=l_vcm_280_1280 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 1240 0 1 {name=l_cmc4_520_1240 sig_type=std_logic lab=cmc4}
C {lab_pin.sym} 400 1100 0 0 {name=l_vdd2_400_1100 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 400 1320 0 0 {name=l_0_400_1320 sig_type=std_logic lab=0}
C {isource.sym} 700 1200 0 0 {name=Irp value="dc 0 ac 1"}
C {lab_pin.sym} 700 1170 0 1 {name=l_0_700_1170 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 1230 0 1 {name=l_rcp_700_1230 sig_type=std_logic lab=rcp}
C {isource.sym} 800 1200 0 0 {name=Irn value="dc 0 ac 1"}
C {lab_pin.sym} 800 1170 0 1 {name=l_0_800_1170 sig_type=std_logic lab=0}
C {lab_pin.sym} 800 1230 0 1 {name=l_rcn_800_1230 sig_type=std_logic lab=rcn}
C {gm_cell.sym} 400 1500 0 0 {name=x5}
C {lab_pin.sym} 280 1440 0 0 {name=l_vic_280_1440 sig_type=std_logic lab=vic}
C {lab_pin.sym} 280 1480 0 0 {name=l_vic_280_1480 sig_type=std_logic lab=vic}
C {lab_pin.sym} 520 1440 0 1 {name=l_swp_520_1440 sig_type=std_logic lab=swp}
C {lab_pin.sym} 520 1480 0 1 {name=l_swn_520_1480 sig_type=std_logic lab=swn}
C {lab_pin.sym} 280 1540 0 0 {name=l_vbn5_280_1540 sig_type=std_logic lab=vbn5}
C {lab_pin.sym} 280 1580 0 0 {name=l_vcm_280_1580 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 1540 0 1 {name=l_cmc5_520_1540 sig_type=std_logic lab=cmc5}
C {lab_pin.sym} 400 1400 0 0 {name=l_vdd2_400_1400 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 400 1620 0 0 {name=l_0_400_1620 sig_type=std_logic lab=0}
C {vsource.sym} 700 1500 0 0 {name=Vsw value="0"}
C {lab_pin.sym} 700 1470 0 1 {name=l_swp_700_1470 sig_type=std_logic lab=swp}
C {lab_pin.sym} 700 1530 0 1 {name=l_swn_700_1530 sig_type=std_logic lab=swn}
C {vsource.sym} -200 600 0 0 {name=Vdd2 value="\{vdd\}"}
C {lab_pin.sym} -200 570 0 1 {name=l_vdd2_-200_570 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} -200 630 0 1 {name=l_0_-200_630 sig_type=std_logic lab=0}
C {isource.sym} -100 600 0 0 {name=Iref2 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -100 570 0 1 {name=l_0_-100_570 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 630 0 1 {name=l_vbn2_-100_630 sig_type=std_logic lab=vbn2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MB2 l="\{gm_cell_ref_l_um * 1e-6\}" w="\{gm_cell_ref_w_um * 1e-6\}" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_vbn2_20_570 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} -20 600 0 0 {name=l_vbn2_-20_600 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 20 630 0 1 {name=l_0_20_630 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 600 0 1 {name=l_0_20_600 sig_type=std_logic lab=0}
C {isource.sym} -100 900 0 0 {name=Iref3 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -100 870 0 1 {name=l_0_-100_870 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 930 0 1 {name=l_vbn3_-100_930 sig_type=std_logic lab=vbn3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MB3 l="\{gm_cell_ref_l_um * 1e-6\}" w="\{gm_cell_ref_w_um * 1e-6\}" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_vbn3_20_870 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} -20 900 0 0 {name=l_vbn3_-20_900 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} 20 930 0 1 {name=l_0_20_930 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 900 0 1 {name=l_0_20_900 sig_type=std_logic lab=0}
C {isource.sym} -100 1200 0 0 {name=Iref4 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -100 1170 0 1 {name=l_0_-100_1170 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 1230 0 1 {name=l_vbn4_-100_1230 sig_type=std_logic lab=vbn4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MB4 l="\{gm_cell_ref_l_um * 1e-6\}" w="\{gm_cell_ref_w_um * 1e-6\}" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_vbn4_20_1170 sig_type=std_logic lab=vbn4}
C {lab_pin.sym} -20 1200 0 0 {name=l_vbn4_-20_1200 sig_type=std_logic lab=vbn4}
C {lab_pin.sym} 20 1230 0 1 {name=l_0_20_1230 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 1200 0 1 {name=l_0_20_1200 sig_type=std_logic lab=0}
C {isource.sym} -100 1500 0 0 {name=Iref5 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -100 1470 0 1 {name=l_0_-100_1470 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 1530 0 1 {name=l_vbn5_-100_1530 sig_type=std_logic lab=vbn5}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MB5 l="\{gm_cell_ref_l_um * 1e-6\}" w="\{gm_cell_ref_w_um * 1e-6\}" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l_vbn5_20_1470 sig_type=std_logic lab=vbn5}
C {lab_pin.sym} -20 1500 0 0 {name=l_vbn5_-20_1500 sig_type=std_logic lab=vbn5}
C {lab_pin.sym} 20 1530 0 1 {name=l_0_20_1530 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 1500 0 1 {name=l_0_20_1500 sig_type=std_logic lab=0}
C {gm_cell.sym} 400 1800 0 0 {name=x6}
C {lab_pin.sym} 280 1740 0 0 {name=l_lowinp_280_1740 sig_type=std_logic lab=lowinp}
C {lab_pin.sym} 280 1780 0 0 {name=l_lowinn_280_1780 sig_type=std_logic lab=lowinn}
C {lab_pin.sym} 520 1740 0 1 {name=l_lowoutp_520_1740 sig_type=std_logic lab=lowoutp}
C {lab_pin.sym} 520 1780 0 1 {name=l_lowoutn_520_1780 sig_type=std_logic lab=lowoutn}
C {lab_pin.sym} 280 1840 0 0 {name=l_vbn6_280_1840 sig_type=std_logic lab=vbn6}
C {lab_pin.sym} 280 1880 0 0 {name=l_vcm_280_1880 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 1840 0 1 {name=l_cmc6_520_1840 sig_type=std_logic lab=cmc6}
C {lab_pin.sym} 400 1700 0 0 {name=l_vdd2_400_1700 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 400 1920 0 0 {name=l_0_400_1920 sig_type=std_logic lab=0}
C {vsource.sym} 700 1700 0 0 {name=Vlowp1 value="sin(0 \{tone_low_v / 2\} 9.8meg)"}
C {lab_pin.sym} 700 1670 0 1 {name=l_lowinp_700_1670 sig_type=std_logic lab=lowinp}
C {lab_pin.sym} 700 1730 0 1 {name=l_lowmidp_700_1730 sig_type=std_logic lab=lowmidp}
C {vsource.sym} 700 1800 0 0 {name=Vlowp2 value="sin(0 \{tone_low_v / 2\} 10.2meg)"}
C {lab_pin.sym} 700 1770 0 1 {name=l_lowmidp_700_1770 sig_type=std_logic lab=lowmidp}
C {lab_pin.sym} 700 1830 0 1 {name=l_vic_700_1830 sig_type=std_logic lab=vic}
C {vsource.sym} 800 1700 0 0 {name=Vlown1 value="sin(0 \{-tone_low_v / 2\} 9.8meg)"}
C {lab_pin.sym} 800 1670 0 1 {name=l_lowinn_800_1670 sig_type=std_logic lab=lowinn}
C {lab_pin.sym} 800 1730 0 1 {name=l_lowmidn_800_1730 sig_type=std_logic lab=lowmidn}
C {vsource.sym} 800 1800 0 0 {name=Vlown2 value="sin(0 \{-tone_low_v / 2\} 10.2meg)"}
C {lab_pin.sym} 800 1770 0 1 {name=l_lowmidn_800_1770 sig_type=std_logic lab=lowmidn}
C {lab_pin.sym} 800 1830 0 1 {name=l_vic_800_1830 sig_type=std_logic lab=vic}
C {vsource.sym} 900 1700 0 0 {name=Vlowp value="0"}
C {lab_pin.sym} 900 1670 0 1 {name=l_lowoutp_900_1670 sig_type=std_logic lab=lowoutp}
C {lab_pin.sym} 900 1730 0 1 {name=l_lowcapp_900_1730 sig_type=std_logic lab=lowcapp}
C {capa.sym} 900 1800 0 0 {name=Clowp value=1u m=1}
C {lab_pin.sym} 900 1770 0 1 {name=l_lowcapp_900_1770 sig_type=std_logic lab=lowcapp}
C {lab_pin.sym} 900 1830 0 1 {name=l_0_900_1830 sig_type=std_logic lab=0}
C {vsource.sym} 1000 1700 0 0 {name=Vlown value="0"}
C {lab_pin.sym} 1000 1670 0 1 {name=l_lowoutn_1000_1670 sig_type=std_logic lab=lowoutn}
C {lab_pin.sym} 1000 1730 0 1 {name=l_lowcapn_1000_1730 sig_type=std_logic lab=lowcapn}
C {capa.sym} 1000 1800 0 0 {name=Clown value=1u m=1}
C {lab_pin.sym} 1000 1770 0 1 {name=l_lowcapn_1000_1770 sig_type=std_logic lab=lowcapn}
C {lab_pin.sym} 1000 1830 0 1 {name=l_0_1000_1830 sig_type=std_logic lab=0}
C {isource.sym} -100 1800 0 0 {name=Iref6 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -100 1770 0 1 {name=l_0_-100_1770 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 1830 0 1 {name=l_vbn6_-100_1830 sig_type=std_logic lab=vbn6}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MB6 l="\{gm_cell_ref_l_um * 1e-6\}" w="\{gm_cell_ref_w_um * 1e-6\}" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l_vbn6_20_1770 sig_type=std_logic lab=vbn6}
C {lab_pin.sym} -20 1800 0 0 {name=l_vbn6_-20_1800 sig_type=std_logic lab=vbn6}
C {lab_pin.sym} 20 1830 0 1 {name=l_0_20_1830 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 1800 0 1 {name=l_0_20_1800 sig_type=std_logic lab=0}
C {gm_cell.sym} 400 2100 0 0 {name=x7}
C {lab_pin.sym} 280 2040 0 0 {name=l_highinp_280_2040 sig_type=std_logic lab=highinp}
C {lab_pin.sym} 280 2080 0 0 {name=l_highinn_280_2080 sig_type=std_logic lab=highinn}
C {lab_pin.sym} 520 2040 0 1 {name=l_highoutp_520_2040 sig_type=std_logic lab=highoutp}
C {lab_pin.sym} 520 2080 0 1 {name=l_highoutn_520_2080 sig_type=std_logic lab=highoutn}
C {lab_pin.sym} 280 2140 0 0 {name=l_vbn7_280_2140 sig_type=std_logic lab=vbn7}
C {lab_pin.sym} 280 2180 0 0 {name=l_vcm_280_2180 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 2140 0 1 {name=l_cmc7_520_2140 sig_type=std_logic lab=cmc7}
C {lab_pin.sym} 400 2000 0 0 {name=l_vdd2_400_2000 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 400 2220 0 0 {name=l_0_400_2220 sig_type=std_logic lab=0}
C {vsource.sym} 700 2000 0 0 {name=Vhighp1 value="sin(0 \{tone_high_v / 2\} 9.8meg)"}
C {lab_pin.sym} 700 1970 0 1 {name=l_highinp_700_1970 sig_type=std_logic lab=highinp}
C {lab_pin.sym} 700 2030 0 1 {name=l_highmidp_700_2030 sig_type=std_logic lab=highmidp}
C {vsource.sym} 700 2100 0 0 {name=Vhighp2 value="sin(0 \{tone_high_v / 2\} 10.2meg)"}
C {lab_pin.sym} 700 2070 0 1 {name=l_highmidp_700_2070 sig_type=std_logic lab=highmidp}
C {lab_pin.sym} 700 2130 0 1 {name=l_vic_700_2130 sig_type=std_logic lab=vic}
C {vsource.sym} 800 2000 0 0 {name=Vhighn1 value="sin(0 \{-tone_high_v / 2\} 9.8meg)"}
C {lab_pin.sym} 800 1970 0 1 {name=l_highinn_800_1970 sig_type=std_logic lab=highinn}
C {lab_pin.sym} 800 2030 0 1 {name=l_highmidn_800_2030 sig_type=std_logic lab=highmidn}
C {vsource.sym} 800 2100 0 0 {name=Vhighn2 value="sin(0 \{-tone_high_v / 2\} 10.2meg)"}
C {lab_pin.sym} 800 2070 0 1 {name=l_highmidn_800_2070 sig_type=std_logic lab=highmidn}
C {lab_pin.sym} 800 2130 0 1 {name=l_vic_800_2130 sig_type=std_logic lab=vic}
C {vsource.sym} 900 2000 0 0 {name=Vhighp value="0"}
C {lab_pin.sym} 900 1970 0 1 {name=l_highoutp_900_1970 sig_type=std_logic lab=highoutp}
C {lab_pin.sym} 900 2030 0 1 {name=l_highcapp_900_2030 sig_type=std_logic lab=highcapp}
C {capa.sym} 900 2100 0 0 {name=Chighp value=1u m=1}
C {lab_pin.sym} 900 2070 0 1 {name=l_highcapp_900_2070 sig_type=std_logic lab=highcapp}
C {lab_pin.sym} 900 2130 0 1 {name=l_0_900_2130 sig_type=std_logic lab=0}
C {vsource.sym} 1000 2000 0 0 {name=Vhighn value="0"}
C {lab_pin.sym} 1000 1970 0 1 {name=l_highoutn_1000_1970 sig_type=std_logic lab=highoutn}
C {lab_pin.sym} 1000 2030 0 1 {name=l_highcapn_1000_2030 sig_type=std_logic lab=highcapn}
C {capa.sym} 1000 2100 0 0 {name=Chighn value=1u m=1}
C {lab_pin.sym} 1000 2070 0 1 {name=l_highcapn_1000_2070 sig_type=std_logic lab=highcapn}
C {lab_pin.sym} 1000 2130 0 1 {name=l_0_1000_2130 sig_type=std_logic lab=0}
C {isource.sym} -100 2100 0 0 {name=Iref7 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -100 2070 0 1 {name=l_0_-100_2070 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 2130 0 1 {name=l_vbn7_-100_2130 sig_type=std_logic lab=vbn7}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MB7 l="\{gm_cell_ref_l_um * 1e-6\}" w="\{gm_cell_ref_w_um * 1e-6\}" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l_vbn7_20_2070 sig_type=std_logic lab=vbn7}
C {lab_pin.sym} -20 2100 0 0 {name=l_vbn7_-20_2100 sig_type=std_logic lab=vbn7}
C {lab_pin.sym} 20 2130 0 1 {name=l_0_20_2130 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 2100 0 1 {name=l_0_20_2100 sig_type=std_logic lab=0}
C {gm_cell.sym} 400 2400 0 0 {name=x8}
C {lab_pin.sym} 280 2340 0 0 {name=l_noiseinp_280_2340 sig_type=std_logic lab=noiseinp}
C {lab_pin.sym} 280 2380 0 0 {name=l_vic_280_2380 sig_type=std_logic lab=vic}
C {lab_pin.sym} 520 2340 0 1 {name=l_noiseoutp_520_2340 sig_type=std_logic lab=noiseoutp}
C {lab_pin.sym} 520 2380 0 1 {name=l_noiseoutn_520_2380 sig_type=std_logic lab=noiseoutn}
C {lab_pin.sym} 280 2440 0 0 {name=l_vbn8_280_2440 sig_type=std_logic lab=vbn8}
C {lab_pin.sym} 280 2480 0 0 {name=l_vcm_280_2480 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 2440 0 1 {name=l_cmc8_520_2440 sig_type=std_logic lab=cmc8}
C {lab_pin.sym} 400 2300 0 0 {name=l_vdd2_400_2300 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 400 2520 0 0 {name=l_0_400_2520 sig_type=std_logic lab=0}
C {vsource.sym} 700 2300 0 0 {name=Vnoise value="dc 0 ac 1"}
C {lab_pin.sym} 700 2270 0 1 {name=l_noiseinp_700_2270 sig_type=std_logic lab=noiseinp}
C {lab_pin.sym} 700 2330 0 1 {name=l_vic_700_2330 sig_type=std_logic lab=vic}
C {capa.sym} 800 2300 0 0 {name=Cnoise value=1p m=1}
C {lab_pin.sym} 800 2270 0 1 {name=l_noiseoutp_800_2270 sig_type=std_logic lab=noiseoutp}
C {lab_pin.sym} 800 2330 0 1 {name=l_noiseoutn_800_2330 sig_type=std_logic lab=noiseoutn}
C {isource.sym} -100 2400 0 0 {name=Iref8 value="\{gm_cell_iref_ua * 1e-6\}"}
C {lab_pin.sym} -100 2370 0 1 {name=l_0_-100_2370 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 2430 0 1 {name=l_vbn8_-100_2430 sig_type=std_logic lab=vbn8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MB8 l="\{gm_cell_ref_l_um * 1e-6\}" w="\{gm_cell_ref_w_um * 1e-6\}" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l_vbn8_20_2370 sig_type=std_logic lab=vbn8}
C {lab_pin.sym} -20 2400 0 0 {name=l_vbn8_-20_2400 sig_type=std_logic lab=vbn8}
C {lab_pin.sym} 20 2430 0 1 {name=l_0_20_2430 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 2400 0 1 {name=l_0_20_2400 sig_type=std_logic lab=0}
C {code_shown.sym} 1100 -100 0 0 {name=measure only_toplevel=false value="
.include $ROOT/build/params/bpf.param
.csparam gm_design_us = \{gm_cell_gm_us\}
.csparam iip3_design_dbv = \{gm_cell_iip3_dbv\}
.param tone_low_v = 0.05
.param tone_high_v = 0.1
.csparam tone_low_v = \{tone_low_v\}
.csparam tone_high_v = \{tone_high_v\}

* With the trapezoidal rule the steps of the transient collapsed to tens of
* picoseconds at ss_hot, and the run did not end in 15 minutes. Gear holds
* them at the 2 ns limit at every corner.
.options method=gear
.control
op
let cm_error_mv = 1000 * abs((v(outp) + v(outn)) / 2 - v(vcm))
let idd_ua = -1e6 * i(vdd)
let tail_v = v(x1.tail)
let cmc_v = v(cmc)
print cm_error_mv
print idd_ua
print tail_v
print cmc_v

* x2 integrates into the node capacitance Gm / (2 pi f0)
let farads = gm_design_us * 1e-6 / (2 * pi * 10e6)
alter cint = $&farads
ac lin 1 10meg 10meg
let gm_us = 1e6 * mag(i(vmp) - i(vmn)) / 2
let gm_phase_deg = 180 / pi * cph(i(vmp) - i(vmn))
let gm_err_pct = 100 * (gm_us / gm_design_us - 1)
let phase_error_deg = 180 / pi * cph(v(intp) - v(intn)) + 90
print gm_us
print gm_phase_deg
print gm_err_pct
print phase_error_deg

* 1 A into the outputs of x3 (differential) and x4 (both alike)
ac lin 1 1k 1k
let rout_diff_kohm = mag(v(rdp) - v(rdn)) / 1e3
let rout_cm_kohm = mag(v(rcp) + v(rcn)) / 2e3
print rout_diff_kohm
print rout_cm_kohm

* x5 output forced apart, common mode left to the cell
dc vsw 0 2.5 0.01
let swing_error_mv = 1000 * abs((v(swp) + v(swn)) / 2 - v(vcm))
meas dc swing_rise when swing_error_mv = 50 cross = 1
set rise = $&swing_rise
dc vsw 0 -2.5 -0.01
let swing_error_mv = 1000 * abs((v(swp) + v(swn)) / 2 - v(vcm))
meas dc swing_fall when swing_error_mv = 50 cross = 1
let fall = abs(swing_fall)
set fall = $&fall
* a side that never reaches the limit leaves its variable unset, and no limit is printed
if $?rise
  echo cm_swing_rise_v = $rise
end
if $?fall
  echo cm_swing_fall_v = $fall
end
if $?rise
  if $?fall
    if $rise lt $fall
      echo cm_swing_limit_v = $rise
    else
      echo cm_swing_limit_v = $fall
    end
  end
end

* x8 is driven by one source between its inputs and loaded by a capacitor
noise v(noiseoutp, noiseoutn) vnoise lin 1 10meg 10meg
let vn_nv = 1e9 * inoise_spectrum
print vn_nv

* x6 and x7 take two tones of tone_low_v and tone_high_v each (peak,
* differential). The steps stay at the 2 ns limit, so linearize only shifts
* the samples and adds no products. Its first sample lies before the first
* saved step and is extrapolated, so the window is the 2500 samples (5 us)
* before the one at 5.6 us.
tran 2n 5.6u 0.5u 2n
linearize
let last = length(time) - 2
let first = last - 2499
let t = time[first,last]
let current_low = (i(vlowp)[first,last] - i(vlown)[first,last]) / 2
let current_high = (i(vhighp)[first,last] - i(vhighn)[first,last]) / 2
foreach level low high
  let x = current_\{$level\}
  foreach khz 9400 9800 10000 10200 10600
    let w = 2 * pi * $khz * 1e3
    let c = mean(x * cos(w * t))
    let s = mean(x * sin(w * t))
    let a$khz = 2 * sqrt(c * c + s * s)
  end
  let fundamental = sqrt(a9800 * a10200)
  let im3 = sqrt(a9400 * a10600)

* No product of the tones falls on 10 MHz, so that bin shows the floor of the
* transient. IM3 must stand 40 dB above it and above 1e-7 of the
* fundamentals, or no IIP3 is printed for the level.
  let residue = a10000
  if residue < 1e-7 * fundamental
    let residue = 1e-7 * fundamental
  end
  if im3 > 100 * residue
    let tone = tone_\{$level\}_v
    let p3_\{$level\} = 20 * log10(im3)
    let iip3_\{$level\}_dbv = 20 * log10(tone / sqrt(2)) + 10 * log10(fundamental / im3)
    print iip3_\{$level\}_dbv
    set measured_\{$level\}
  else
    echo iip3 at tone_\{$level\}_v not measured as IM3 is within 40 dB of the floor
  end
end
if $?measured_low
  let iip3_dbv = iip3_low_dbv
  let iip3_margin_db = iip3_dbv - iip3_design_dbv
  print iip3_dbv
  print iip3_margin_db
  if $?measured_high
    let im3_slope = (p3_high - p3_low) / (20 * log10(tone_high_v / tone_low_v))
    print im3_slope
  end
end

foreach level 500 1000 1250 1500 1750 2000 2500 2800
  let volts = $level / 1000
  alter vic dc = $&volts
  ac lin 1 10meg 10meg
  let gm = 1e6 * mag(i(vmp) - i(vmn)) / 2
  echo gm_us_in$level = $&gm
end
.endc
"}

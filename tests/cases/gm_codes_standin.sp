* stand-ins for gm_cell, the bias cell and cap_cmim with figures known by
* hand. The test defines gm_table(code) in siemens of the tuning code,
* trim_table(code) that scales Gm and lead_table(code) in degrees of the
* trim code, and the parameters cm_offset, cm_slope (volts a tuning code),
* gout_code (siemens across the outputs a tuning code) and rside. The
* cell reads its tuning code from tune0 to tune6 and its trim code from
* vqa, which the bias cell sets to 0.1 V a trim code.
.subckt gm_cell inp inn outp outn vbn vcm cmc vdd vss vqa vqb tune0 tune1 tune2 tune3 tune4 tune5 tune6
Bcode code vss v = u(v(tune0) - v(vdd) / 2) + 2 * u(v(tune1) - v(vdd) / 2)
+ + 4 * u(v(tune2) - v(vdd) / 2) + 8 * u(v(tune3) - v(vdd) / 2) + 16 * u(v(tune4) - v(vdd) / 2)
+ + 32 * u(v(tune5) - v(vdd) / 2) + 64 * u(v(tune6) - v(vdd) / 2)
Btrim trim vss v = 10 * v(vqa, vss)
Bgm gm vss v = gm_table(v(code)) * trim_table(v(trim))
Blead lead vss v = lead_table(v(trim)) * pi / 180

* q is the input turned 90 degrees ahead at 10 MHz alone
Ein d vss inp inn 1
Cquad d z 15.915494309f
Vz z vss 0
Hquad q vss vz 1meg
Bp vss outp i = v(gm) * (cos(v(lead)) * v(d) + sin(v(lead)) * v(q))
Bn outn vss i = v(gm) * (cos(v(lead)) * v(d) + sin(v(lead)) * v(q))

Bcm cmn vss v = v(vcm) + cm_offset + cm_slope * v(code)
Rp outp cmn {rside}
Rn outn cmn {rside}
Bout outp outn i = gout_code * v(code) * v(outp, outn)
Rcmc cmc vss 1k
* the quad's tails, which the benches' nodesets name
Rqa qa vss 1meg
Rqb qb vss 1meg
* the pair's sources, the common-mode amplifier's nodes and the shunts'
* ends, which the benches' nodesets name, held at 0
Rsp sp vss 1meg
Rtail tail vss 1meg
Rsn sn vss 1meg
Rc1 c1 vss 1meg
Rc2 c2 vss 1meg
Rcmx cmx vss 1meg
Rxp0 xp0 vss 1meg
Rxn0 xn0 vss 1meg
Rxp1 xp1 vss 1meg
Rxn1 xn1 vss 1meg
* the array's nodes, which the benches' nodesets name, held at 0
Rta2 ta2 vss 1meg
Rsap2 sap2 vss 1meg
Rsan2 san2 vss 1meg
Rts2 ts2 vss 1meg
Rfs2 fs2 vss 1meg
Rta3 ta3 vss 1meg
Rsap3 sap3 vss 1meg
Rsan3 san3 vss 1meg
Rts3 ts3 vss 1meg
Rfs3 fs3 vss 1meg
Rta4 ta4 vss 1meg
Rsap4 sap4 vss 1meg
Rsan4 san4 vss 1meg
Rts4 ts4 vss 1meg
Rfs4 fs4 vss 1meg
Rta5 ta5 vss 1meg
Rsap5 sap5 vss 1meg
Rsan5 san5 vss 1meg
Rts5 ts5 vss 1meg
Rfs5 fs5 vss 1meg
Rta6 ta6 vss 1meg
Rsap6 sap6 vss 1meg
Rsan6 san6 vss 1meg
Rts6 ts6 vss 1meg
Rfs6 fs6 vss 1meg
.ends

.subckt bias iref vqa vqb vcm vdd vss qtrim0 qtrim1 qtrim2 qtrim3 qtrim4
* MP0's diode, which the benches' nodesets name
Rvbp vbp vdd 1meg
* the DAC's unit sources, which the benches' nodesets name
Rdu0 du0 vss 1meg
Rdu1 du1 vss 1meg
Rdu2 du2 vss 1meg
Rdu3 du3 vss 1meg
Rdu4 du4 vss 1meg
Rref iref vss 100k
Bvcm vcm vss v = v(vdd) * 9 / 17
Bqa vqa vss v = 0.1 * (u(v(qtrim0) - v(vdd) / 2) + 2 * u(v(qtrim1) - v(vdd) / 2)
+ + 4 * u(v(qtrim2) - v(vdd) / 2) + 8 * u(v(qtrim3) - v(vdd) / 2) + 16 * u(v(qtrim4) - v(vdd) / 2))
Bqb vqb vss v = 3.1 - v(vqa)
Binv0 qb0 vss v = v(vdd, vss) - v(qtrim0, vss)
Binv1 qb1 vss v = v(vdd, vss) - v(qtrim1, vss)
Binv2 qb2 vss v = v(vdd, vss) - v(qtrim2, vss)
Binv3 qb3 vss v = v(vdd, vss) - v(qtrim3, vss)
Binv4 qb4 vss v = v(vdd, vss) - v(qtrim4, vss)
.ends

* 1.5 fF/um^2
.subckt cap_cmim plus minus w=1u l=1u
C1 plus minus {1.5e-3 * w * l}
.ends

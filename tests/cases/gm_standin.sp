* stand-ins for gm_cell and the bias cell with figures known by hand
*
* gm_cell: Gm 100 uS behind a pole at 500 MHz, scaled by 1 + cmslope times
* the input common mode over vcm, with a cubic term of third + third_code
* times the tuning code A/V^3; 20 kohm in series with inp, 500 kohm from
* each output to a common-mode node, a common-mode loop of 200 uS, a 2 mV
* common-mode offset that grows as 0.05 vd^2 + cubic vd^3, a current of spur
* amperes peak at spur_hz between the outputs, and from vdd 180 uA plus
* 0.1 uA a step of the tuning code, 1 uA a volt of vqa and 0.1 uA a volt of
* vqb
.subckt gm_cell inp inn outp outn vbn vcm cmc vdd vss vqa vqb tune0 tune1 tune2 tune3 tune4 tune5 tune6
Bcode code vss v = (v(tune0) + 2 * v(tune1) + 4 * v(tune2) + 8 * v(tune3) + 16 * v(tune4)
+ + 32 * v(tune5) + 64 * v(tune6)) / v(vdd, vss)
Rcode code vss 1meg
Rseries inp series 20k
Ein sense vss series inn 1
Rpole sense pole 1k
Cpole pole vss 318.3099f
Bp vss outp i = 100u * (1 + cmslope * ((v(inp) + v(inn)) / 2 - v(vcm))) * v(pole)
+ + (third + third_code * v(code)) * v(pole) * v(pole) * v(pole)
Bn outn vss i = 100u * (1 + cmslope * ((v(inp) + v(inn)) / 2 - v(vcm))) * v(pole)
+ + (third + third_code * v(code)) * v(pole) * v(pole) * v(pole)
Ispur outn outp sin(0 {spur} {spur_hz})
Bcm cmn vss v = v(vcm) + 0.002 + (0.05 + cubic * v(outp, outn)) * v(outp, outn) * v(outp, outn)
Rp outp cmn 500k
Rn outn cmn 500k
Bloop loop vss v = (v(outp) + v(outn)) / 2 - v(cmn)
Gcp outp vss loop vss 200u
Gcn outn vss loop vss 200u
Bdd vdd vss i = 180u + 0.1u * v(code) + 1u * v(vqa) + 0.1u * v(vqb)
Rtail tail vss 1k
Rcmc cmc vss 1k
* the quad's tails, which the benches' nodesets name
Rqa qa vss 1meg
Rqb qb vss 1meg
* the pair's sources, the common-mode amplifier's nodes and the shunts'
* ends, which the benches' nodesets name, held at 0
Rsp sp vss 1meg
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

* bias: 100 kohm from iref, vcm at 9/17 of the supply, vqa at 10 mV a step
* of the trim code and vqb at 10 mV a step below code 31, and the inverted
* trim bits on qb0 to qb4, as the cell's DAC has them
.subckt bias iref vqa vqb vcm vdd vss qtrim0 qtrim1 qtrim2 qtrim3 qtrim4
* MP0's diode, which the benches' nodesets name
Rvbp vbp vdd 1meg
* the DAC's unit sources, which the benches' nodesets name
Rdu0 du0 vss 1meg
Rdu1 du1 vss 1meg
Rdu2 du2 vss 1meg
Rdu3 du3 vss 1meg
Rdu4 du4 vss 1meg
Bqb0 qb0 vss v = v(vdd, vss) - v(qtrim0, vss)
Bqb1 qb1 vss v = v(vdd, vss) - v(qtrim1, vss)
Bqb2 qb2 vss v = v(vdd, vss) - v(qtrim2, vss)
Bqb3 qb3 vss v = v(vdd, vss) - v(qtrim3, vss)
Bqb4 qb4 vss v = v(vdd, vss) - v(qtrim4, vss)
Rref iref vss 100k
Bvcm vcm vss v = 9 / 17 * v(vdd, vss)
Bvqa vqa vss v = 0.01 * (v(qtrim0) + 2 * v(qtrim1) + 4 * v(qtrim2) + 8 * v(qtrim3) + 16 * v(qtrim4)) / v(vdd, vss)
Bvqb vqb vss v = 0.31 - v(vqa)
.ends

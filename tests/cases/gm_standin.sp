* stand-in for gm_cell with figures known by hand: Gm 100 uS behind a pole at
* 500 MHz with a cubic term of third A/V^3, 20 kohm in series with inp,
* 500 kohm from each output to a common-mode node, a common-mode loop of
* 200 uS, a 2 mV common-mode offset that grows as 0.05 vd^2 + cubic vd^3,
* a current of spur amperes peak at spur_hz between the outputs, and 180 uA
* from vdd
.subckt gm_cell inp inn outp outn vbn vcm cmc vdd vss
Rseries inp series 20k
Ein sense vss series inn 1
Rpole sense pole 1k
Cpole pole vss 318.3099f
Bp vss outp i = 100u * v(pole) + third * v(pole) * v(pole) * v(pole)
Bn outn vss i = 100u * v(pole) + third * v(pole) * v(pole) * v(pole)
Ispur outn outp sin(0 {spur} {spur_hz})
Bcm cmn vss v = v(vcm) + 0.002 + (0.05 + cubic * v(outp, outn)) * v(outp, outn) * v(outp, outn)
Rp outp cmn 500k
Rn outn cmn 500k
Bloop loop vss v = (v(outp) + v(outn)) / 2 - v(cmn)
Gcp outp vss loop vss 200u
Gcn outn vss loop vss 200u
Idd vdd vss 180u
Rtail tail vss 1k
Rcmc cmc vss 1k
.ends

* stand-in for gm_cell with figures known by hand: Gm 100 uS behind a pole at
* 500 MHz, 500 kohm from each output to a common-mode node, a common-mode
* loop of 200 uS, a 2 mV common-mode offset that grows as 0.05 vd^2 + cubic vd^3,
* and 180 uA from vdd
.subckt gm_cell inp inn outp outn vbn vcm cmc vdd vss
Ein sense vss inp inn 1
Rpole sense pole 1k
Cpole pole vss 318.3099f
Gp vss outp pole vss 100u
Gn outn vss pole vss 100u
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

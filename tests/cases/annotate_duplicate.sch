v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pair and degeneration only} -160 -340 0 0 0.3 0.3 {layer=7}
N -60 -200 -20 -200 {lab=inp}
N 0 -170 0 -120 {lab=sp}
N 0 -60 0 -20 {lab=vss}
N 0 -260 0 -230 {lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -200 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 1 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 -90 0 0 {name=R1 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {ipin.sym} -60 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 240 -200 0 1 {name=p2 lab=inn}
C {opin.sym} 0 -260 0 0 {name=p3 lab=outn}
C {lab_pin.sym} 0 -20 0 0 {name=p4 sig_type=std_logic lab=vss}

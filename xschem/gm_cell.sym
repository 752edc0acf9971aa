v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 40 120 40 {}
L 4 0 -100 0 -80 {}
L 4 80 180 80 200 {}
L 4 -120 120 -100 120 {}
L 4 -120 160 -100 160 {}
L 4 -70 180 -70 200 {}
L 4 -50 180 -50 200 {}
L 4 -30 180 -30 200 {}
L 4 -10 180 -10 200 {}
L 4 10 180 10 200 {}
L 4 30 180 30 200 {}
L 4 50 180 50 200 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=vcm dir=in}
B 5 117.5 37.5 122.5 42.5 {name=cmc dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 77.5 197.5 82.5 202.5 {name=vss dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=vqa dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=vqb dir=in}
B 5 -72.5 197.5 -67.5 202.5 {name=tune0 dir=in}
B 5 -52.5 197.5 -47.5 202.5 {name=tune1 dir=in}
B 5 -32.5 197.5 -27.5 202.5 {name=tune2 dir=in}
B 5 -12.5 197.5 -7.5 202.5 {name=tune3 dir=in}
B 5 7.5 197.5 12.5 202.5 {name=tune4 dir=in}
B 5 27.5 197.5 32.5 202.5 {name=tune5 dir=in}
B 5 47.5 197.5 52.5 202.5 {name=tune6 dir=in}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -90 -75 0 0 0.2 0.2 {}
T {inp} -95 -67 0 0 0.15 0.15 {}
T {inn} -95 -27 0 0 0.15 0.15 {}
T {vbn} -95 33 0 0 0.15 0.15 {}
T {vcm} -95 73 0 0 0.15 0.15 {}
T {outp} 95 -67 0 1 0.15 0.15 {}
T {outn} 95 -27 0 1 0.15 0.15 {}
T {cmc} 95 33 0 1 0.15 0.15 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 75 165 0 0 0.15 0.15 {}
T {vqa} -95 113 0 0 0.15 0.15 {}
T {vqb} -95 153 0 0 0.15 0.15 {}
T {t0} -75 165 0 0 0.1 0.1 {}
T {t1} -55 165 0 0 0.1 0.1 {}
T {t2} -35 165 0 0 0.1 0.1 {}
T {t3} -15 165 0 0 0.1 0.1 {}
T {t4} 5 165 0 0 0.1 0.1 {}
T {t5} 25 165 0 0 0.1 0.1 {}
T {t6} 45 165 0 0 0.1 0.1 {}

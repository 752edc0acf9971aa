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
L 4 100 -80 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -80 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=iref dir=inout}
T {iref} -95 -67 0 0 0.15 0.15 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vqa dir=out}
T {vqa} 95 -67 0 1 0.15 0.15 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vqb dir=out}
T {vqb} 95 -27 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vcm dir=out}
T {vcm} 95 13 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -95 0 0 0.15 0.15 {}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vss} 5 105 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=qtrim0 dir=in}
T {qtrim0} -95 -27 0 0 0.15 0.15 {}
L 4 -120 5 -100 5 {}
B 5 -122.5 2.5 -117.5 7.5 {name=qtrim1 dir=in}
T {qtrim1} -95 -2 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=qtrim2 dir=in}
T {qtrim2} -95 23 0 0 0.15 0.15 {}
L 4 -120 55 -100 55 {}
B 5 -122.5 52.5 -117.5 57.5 {name=qtrim3 dir=in}
T {qtrim3} -95 48 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=qtrim4 dir=in}
T {qtrim4} -95 73 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -90 -75 0 0 0.2 0.2 {}

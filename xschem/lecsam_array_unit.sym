v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
T {@symname} -50 -130 0 0 0.2 0.2 {}
T {@name} -50 115 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=sp dir=in}
L 4 -80 -100 -60 -100 {}
T {sp} -55 -105 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=sn dir=in}
L 4 -80 -80 -60 -80 {}
T {sn} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=phi1 dir=in}
L 4 -80 -60 -60 -60 {}
T {phi1} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=phi1b dir=in}
L 4 -80 -40 -60 -40 {}
T {phi1b} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=phi2b dir=in}
L 4 -80 -20 -60 -20 {}
T {phi2b} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pb dir=in}
L 4 -80 0 -60 0 {}
T {pb} -55 -5 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=outp dir=inout}
L 4 60 -100 80 -100 {}
T {outp} 55 -105 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=outn dir=inout}
L 4 60 -80 80 -80 {}
T {outn} 55 -85 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vdd dir=inout}
L 4 60 -60 80 -60 {}
T {vdd} 55 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vss dir=inout}
L 4 60 -40 80 -40 {}
T {vss} 55 -45 0 1 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -40 80 -40 100 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 40 80 40 100 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSSA dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=op dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=on dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcm dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vref dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=cmo dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=phi1 dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=phi1b dir=in}
B 5 17.5 97.5 22.5 102.5 {name=phi2 dir=in}
B 5 37.5 97.5 42.5 102.5 {name=phi2b dir=in}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} 30 -100 0 0 0.2 0.2 {}
T {op} -55 -48 0 0 0.15 0.15 {}
T {on} -55 -28 0 0 0.15 0.15 {}
T {vcm} -55 -8 0 0 0.15 0.15 {}
T {vref} -55 12 0 0 0.15 0.15 {}
T {cmo} 30 -8 0 0 0.15 0.15 {}
T {phi1} -45 60 0 0 0.12 0.12 {}
T {phi1b} -25 45 0 0 0.12 0.12 {}
T {phi2} 15 60 0 0 0.12 0.12 {}
T {phi2b} 30 45 0 0 0.12 0.12 {}

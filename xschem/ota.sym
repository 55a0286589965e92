v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 -20 {}
L 4 -60 60 60 20 {}
L 4 60 -20 60 20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -40 53 -40 80 {}
L 4 -20 47 -20 80 {}
L 4 20 33 20 80 {}
L 4 40 27 40 80 {}
L 4 -50 57 -50 100 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSSA dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=op dir=out}
B 5 77.5 7.5 82.5 12.5 {name=on dir=out}
B 5 -52.5 97.5 -47.5 102.5 {name=cmg dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=vbp dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=vbpc dir=in}
B 5 17.5 77.5 22.5 82.5 {name=vfold dir=in}
B 5 37.5 77.5 42.5 82.5 {name=vbn dir=in}
T {@symname} -50 -8 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
T {+} -55 -28 0 0 0.2 0.2 {}
T {-} -55 12 0 0 0.2 0.2 {}
T {op} 45 -22 0 0 0.15 0.15 {}
T {on} 45 2 0 0 0.15 0.15 {}
T {cmg} -75 90 0 0 0.15 0.15 {}
T {vbp} -38 62 0 0 0.12 0.12 {}
T {vbpc} -18 62 0 0 0.12 0.12 {}
T {vfold} 22 62 0 0 0.12 0.12 {}
T {vbn} 42 62 0 0 0.12 0.12 {}

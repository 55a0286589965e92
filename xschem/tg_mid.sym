v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 4 -20 -20 20 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=en dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=enb dir=in}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDDA dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=VSSA dir=inout}
T {@symname} -18 -8 0 0 0.2 0.2 {}
T {@name} 22 -20 0 0 0.2 0.2 {}
T {a} -36 -14 0 0 0.15 0.15 {}
T {b} 30 -14 0 0 0.15 0.15 {}
T {en} 4 -38 0 0 0.15 0.15 {}
T {enb} 4 26 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname length=@length"
template="name=x1 length=140u"
}
V {}
S {}
E {}
L 4 -40 0 -25 0 {}
L 4 25 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 4 -25 -20 25 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDA dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSSA dir=inout}
T {ramp} -10 -8 0 0 0.2 0.2 {}
T {@name} 5 -38 0 0 0.2 0.2 {}
T {length=@length} 5 24 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.3u wp=0.5u"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
A 4 17.5 0 2.5 0 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDA dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSSA dir=inout}
T {@name} -15 -35 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp} -15 25 0 0 0.15 0.15 {}

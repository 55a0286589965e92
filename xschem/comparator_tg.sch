v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {l=0.4u lowers vth (reverse short-channel effect) for 13k at most} 60 -10 0 0 0.2 0.2 {}
T {from 0.1 to 1.0 V at ss_cold, where minimum length reaches 180k} 60 5 0 0 0.2 0.2 {}
T {same size as the nmos} 60 150 0 0 0.2 0.2 {}
C {iopin.sym} -200 -140 0 1 {name=p1 lab=a}
C {iopin.sym} -200 -110 0 1 {name=p2 lab=b}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=on}
C {ipin.sym} -200 -50 0 0 {name=p4 lab=onb}
C {iopin.sym} -200 -20 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -200 10 0 1 {name=p6 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VDDA}

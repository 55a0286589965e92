v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos l=0.25u for 6x less off current at ff_hot} 60 -70 0 0 0.2 0.2 {}
T {nmos at minimum length, longer leaks more} 60 70 0 0 0.2 0.2 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=a}
C {opin.sym} -200 -30 0 0 {name=p2 lab=y}
C {iopin.sym} -200 0 0 1 {name=p3 lab=VDDA}
C {iopin.sym} -200 30 0 1 {name=p4 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.25u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSSA}

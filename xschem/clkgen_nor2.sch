v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stacked pmos 0.8u, l=0.25u for leakage} 60 -190 0 0 0.2 0.2 {}
T {minimum-size nmos} 160 50 0 0 0.2 0.2 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=b}
C {opin.sym} -200 0 0 0 {name=p3 lab=y}
C {iopin.sym} -200 30 0 1 {name=p4 lab=VDDA}
C {iopin.sym} -200 60 0 1 {name=p5 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M4 l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -150 0 1 {name=l3 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M3 l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -60 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 100 60 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 140 90 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 140 60 0 1 {name=l16 sig_type=std_logic lab=VSSA}

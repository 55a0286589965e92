v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L=0.3u for lower vth: 14k at most} 60 -10 0 0 0.2 0.2 {}
T {from 0.1 to 1.0 V at ss_cold} 60 5 0 0 0.2 0.2 {}
C {iopin.sym} -200 -140 0 1 {name=p1 lab=a}
C {iopin.sym} -200 -110 0 1 {name=p2 lab=b}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -50 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -20 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -200 10 0 1 {name=p6 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=p8 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=p9 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 1 {name=p10 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=p11 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 160 0 0 {name=p12 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 190 0 1 {name=p13 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 160 0 1 {name=p14 sig_type=std_logic lab=VDDA}
T {matches M1} 60 150 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=a}
C {opin.sym} -200 -30 0 0 {name=p2 lab=y}
C {iopin.sym} -200 0 0 1 {name=p3 lab=VDDA}
C {iopin.sym} -200 30 0 1 {name=p4 lab=VSSA}
T {y rises slowly through the rppd after a falls, and falls at once when a rises} 0 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {pmos well below the rppd in resistance, 0.25u for leakage} -80 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=R1 w=0.5e-6 l=\{length\} model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -90 0 1 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 -30 0 1 {name=l6 sig_type=std_logic lab=y}
T {rppd and mim hold the delay to +-25% over corners; 600 Ohm/um at 0.5u} 160 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 30 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {one 216 fF mim: one node, one ramp} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {discharges y in under 1 ns} 560 50 0 0 0.2 0.2 {}

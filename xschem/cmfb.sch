v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -600 -560 0 0 0.3 0.3 {}
C {iopin.sym} -580 -500 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -580 -470 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -580 -440 0 0 {name=p3 lab=op}
C {ipin.sym} -580 -410 0 0 {name=p4 lab=on}
C {ipin.sym} -580 -380 0 0 {name=p5 lab=vcm}
C {ipin.sym} -580 -350 0 0 {name=p6 lab=vref}
C {opin.sym} -580 -320 0 0 {name=p7 lab=cmo}
C {ipin.sym} -580 -290 0 0 {name=p8 lab=phi1}
C {ipin.sym} -580 -260 0 0 {name=p9 lab=phi1b}
C {ipin.sym} -580 -230 0 0 {name=p10 lab=phi2}
C {ipin.sym} -580 -200 0 0 {name=p11 lab=phi2b}

T {sense capacitors, 2 Cu each side} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -480 0 0 {name=C1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -510 0 0 {name=p12 sig_type=std_logic lab=cmo}
C {lab_pin.sym} -200 -450 0 0 {name=p13 sig_type=std_logic lab=op}
C {sg13g2_pr/cap_cmim.sym} -100 -480 0 0 {name=C2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -510 0 0 {name=p14 sig_type=std_logic lab=cmo}
C {lab_pin.sym} -100 -450 0 0 {name=p15 sig_type=std_logic lab=op}
C {sg13g2_pr/cap_cmim.sym} 0 -480 0 0 {name=C3 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -510 0 0 {name=p16 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 0 -450 0 0 {name=p17 sig_type=std_logic lab=on}
C {sg13g2_pr/cap_cmim.sym} 100 -480 0 0 {name=C4 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -510 0 0 {name=p18 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 100 -450 0 0 {name=p19 sig_type=std_logic lab=on}
T {2 Cu against about 0.25 pF of sink gates} -200 -420 0 0 0.2 0.2 {}

T {refresh capacitors, 2 Cu each side} -200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -280 0 0 {name=C5 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -310 0 0 {name=p20 sig_type=std_logic lab=stp}
C {lab_pin.sym} -200 -250 0 0 {name=p21 sig_type=std_logic lab=sbp}
C {sg13g2_pr/cap_cmim.sym} -100 -280 0 0 {name=C6 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -310 0 0 {name=p22 sig_type=std_logic lab=stp}
C {lab_pin.sym} -100 -250 0 0 {name=p23 sig_type=std_logic lab=sbp}
C {sg13g2_pr/cap_cmim.sym} 0 -280 0 0 {name=C7 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -310 0 0 {name=p82 sig_type=std_logic lab=stn}
C {lab_pin.sym} 0 -250 0 0 {name=p83 sig_type=std_logic lab=sbn}
C {sg13g2_pr/cap_cmim.sym} 100 -280 0 0 {name=C8 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -310 0 0 {name=p84 sig_type=std_logic lab=stn}
C {lab_pin.sym} 100 -250 0 0 {name=p85 sig_type=std_logic lab=sbn}
T {equal to the sense capacitors: half the common-mode error goes each cycle,} -200 -220 0 0 0.2 0.2 {}
T {so the loop settles within the wake count} -200 -205 0 0 0.2 0.2 {}

T {phi1: refresh to vcm and vref} -200 -160 0 0 0.3 0.3 {}
T {short gates on the cmo side: a long nmos leaks too much at ff_hot} -200 -140 0 0 0.2 0.2 {}
C {tg_mid.sym} -200 -80 0 0 {name=x1}
C {lab_pin.sym} -240 -80 0 0 {name=p24 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -160 -80 0 1 {name=p25 sig_type=std_logic lab=sbp}
C {lab_pin.sym} -200 -120 0 1 {name=p26 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -200 -40 0 1 {name=p27 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -220 -120 0 0 {name=p28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -220 -40 0 0 {name=p29 sig_type=std_logic lab=VSSA}
C {tg.sym} 0 -80 0 0 {name=x2}
C {lab_pin.sym} -40 -80 0 0 {name=p30 sig_type=std_logic lab=vref}
C {lab_pin.sym} 40 -80 0 1 {name=p31 sig_type=std_logic lab=stp}
C {lab_pin.sym} 0 -120 0 1 {name=p32 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 0 -40 0 1 {name=p33 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -20 -120 0 0 {name=p34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -40 0 0 {name=p35 sig_type=std_logic lab=VSSA}
C {tg_mid.sym} 200 -80 0 0 {name=x3}
C {lab_pin.sym} 160 -80 0 0 {name=p36 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 -80 0 1 {name=p37 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 200 -120 0 1 {name=p38 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 200 -40 0 1 {name=p39 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 180 -120 0 0 {name=p40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -40 0 0 {name=p41 sig_type=std_logic lab=VSSA}
C {tg.sym} 400 -80 0 0 {name=x4}
C {lab_pin.sym} 360 -80 0 0 {name=p42 sig_type=std_logic lab=vref}
C {lab_pin.sym} 440 -80 0 1 {name=p43 sig_type=std_logic lab=stn}
C {lab_pin.sym} 400 -120 0 1 {name=p44 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 400 -40 0 1 {name=p45 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 380 -120 0 0 {name=p46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -40 0 0 {name=p47 sig_type=std_logic lab=VSSA}

T {phi2: in parallel with the sense capacitors} -200 40 0 0 0.3 0.3 {}
C {tg_mid.sym} -200 120 0 0 {name=x5}
C {lab_pin.sym} -240 120 0 0 {name=p48 sig_type=std_logic lab=op}
C {lab_pin.sym} -160 120 0 1 {name=p49 sig_type=std_logic lab=sbp}
C {lab_pin.sym} -200 80 0 1 {name=p50 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -200 160 0 1 {name=p51 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -220 80 0 0 {name=p52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -220 160 0 0 {name=p53 sig_type=std_logic lab=VSSA}
C {tg.sym} 0 120 0 0 {name=x6}
C {lab_pin.sym} -40 120 0 0 {name=p54 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 40 120 0 1 {name=p55 sig_type=std_logic lab=stp}
C {lab_pin.sym} 0 80 0 1 {name=p56 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 0 160 0 1 {name=p57 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -20 80 0 0 {name=p58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 160 0 0 {name=p59 sig_type=std_logic lab=VSSA}
C {tg_mid.sym} 200 120 0 0 {name=x7}
C {lab_pin.sym} 160 120 0 0 {name=p60 sig_type=std_logic lab=on}
C {lab_pin.sym} 240 120 0 1 {name=p61 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 200 80 0 1 {name=p62 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 200 160 0 1 {name=p63 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 180 80 0 0 {name=p64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 160 0 0 {name=p65 sig_type=std_logic lab=VSSA}
C {tg.sym} 400 120 0 0 {name=x8}
C {lab_pin.sym} 360 120 0 0 {name=p66 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 440 120 0 1 {name=p67 sig_type=std_logic lab=stn}
C {lab_pin.sym} 400 80 0 1 {name=p68 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 400 160 0 1 {name=p69 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 380 80 0 0 {name=p70 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 160 0 0 {name=p71 sig_type=std_logic lab=VSSA}

T {estimated wire loads} 600 -560 0 0 0.3 0.3 {}
C {capa.sym} 600 -480 0 0 {name=cw_op value=10f m=1}
C {lab_pin.sym} 600 -510 0 0 {name=p72 sig_type=std_logic lab=op}
C {lab_pin.sym} 600 -450 0 0 {name=p73 sig_type=std_logic lab=VSSA}
C {capa.sym} 700 -480 0 0 {name=cw_on value=10f m=1}
C {lab_pin.sym} 700 -510 0 0 {name=p74 sig_type=std_logic lab=on}
C {lab_pin.sym} 700 -450 0 0 {name=p75 sig_type=std_logic lab=VSSA}
C {capa.sym} 800 -480 0 0 {name=cw_sbp value=10f m=1}
C {lab_pin.sym} 800 -510 0 0 {name=p76 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 800 -450 0 0 {name=p77 sig_type=std_logic lab=VSSA}
C {capa.sym} 900 -480 0 0 {name=cw_sbn value=10f m=1}
C {lab_pin.sym} 900 -510 0 0 {name=p78 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 900 -450 0 0 {name=p79 sig_type=std_logic lab=VSSA}
C {capa.sym} 1000 -480 0 0 {name=cw_cmo value=5f m=1}
C {lab_pin.sym} 1000 -510 0 0 {name=p80 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 1000 -450 0 0 {name=p81 sig_type=std_logic lab=VSSA}
T {10% of each MIM on its bottom plate, 0.1 fF/um of route} 600 -420 0 0 0.2 0.2 {}

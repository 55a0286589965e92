v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -600 -560 0 0 0.3 0.3 {}
C {iopin.sym} -580 -500 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -580 -470 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -580 -440 0 0 {name=p3 lab=pd}
C {opin.sym} -580 -410 0 0 {name=p4 lab=vbp}
C {opin.sym} -580 -380 0 0 {name=p5 lab=vbpc}
C {opin.sym} -580 -350 0 0 {name=p6 lab=vfold}
C {opin.sym} -580 -320 0 0 {name=p7 lab=vbn}

T {beta multiplier} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -530 0 1 {name=p8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -220 -500 0 0 {name=p9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 -470 0 1 {name=p10 sig_type=std_logic lab=n1}
C {lab_pin.sym} -180 -500 0 1 {name=p11 sig_type=std_logic lab=VDDA}
T {pmos unit, 1 uA} -160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=p12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -500 0 0 {name=p13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -470 0 1 {name=p14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -500 0 1 {name=p15 sig_type=std_logic lab=VDDA}
T {matches M1} 140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -400 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=VSSA spiceprefix=X b=11 m=1}
C {lab_pin.sym} 120 -430 0 1 {name=p16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -370 0 1 {name=p17 sig_type=std_logic lab=vbpc}
T {12 segments: 0.2 V across the pmos} 140 -420 0 0 0.2 0.2 {}
T {sources at tt, ptat} 140 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=p18 sig_type=std_logic lab=n1}
C {lab_pin.sym} -220 -300 0 0 {name=p19 sig_type=std_logic lab=n1}
C {lab_pin.sym} -180 -270 0 1 {name=p20 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -180 -300 0 1 {name=p21 sig_type=std_logic lab=VSSA}
T {nmos unit} -160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M4 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=p22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 80 -300 0 0 {name=p23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 120 -270 0 1 {name=p24 sig_type=std_logic lab=ns}
C {lab_pin.sym} 120 -300 0 1 {name=p25 sig_type=std_logic lab=VSSA}
T {8 units, K = 8} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=R2 w=0.5e-6 l=36e-6 model=rppd body=VSSA spiceprefix=X b=4 m=1}
C {lab_pin.sym} 120 -230 0 1 {name=p26 sig_type=std_logic lab=ns}
C {lab_pin.sym} 120 -170 0 1 {name=p27 sig_type=std_logic lab=VSSA}
T {5 segments set 0.93 uA at tt} 140 -210 0 0 0.2 0.2 {}

T {start-up} -600 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -180 0 0 {name=M5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -210 0 1 {name=p28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 -180 0 0 {name=p29 sig_type=std_logic lab=pd}
C {lab_pin.sym} -480 -150 0 1 {name=p30 sig_type=std_logic lab=st}
C {lab_pin.sym} -480 -180 0 1 {name=p31 sig_type=std_logic lab=VDDA}
T {weak pull-up, under 0.3 uA} -460 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -80 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -110 0 1 {name=p32 sig_type=std_logic lab=st}
C {lab_pin.sym} -520 -80 0 0 {name=p33 sig_type=std_logic lab=n1}
C {lab_pin.sym} -480 -50 0 1 {name=p34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -480 -80 0 1 {name=p35 sig_type=std_logic lab=VSSA}
T {2 units, outpulls M5 once running} -460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -210 0 1 {name=p36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -320 -180 0 0 {name=p37 sig_type=std_logic lab=st}
C {lab_pin.sym} -280 -150 0 1 {name=p38 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -280 -180 0 1 {name=p39 sig_type=std_logic lab=VSSA}
T {pulls vbp down until n1 rises} -260 -190 0 0 0.2 0.2 {}

T {outputs} 400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M8 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=p40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -500 0 0 {name=p41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -470 0 1 {name=p42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -500 0 1 {name=p43 sig_type=std_logic lab=VDDA}
T {two units, one for each diode} 440 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=p44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 -380 0 0 {name=p45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -350 0 1 {name=p46 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 -380 0 1 {name=p47 sig_type=std_logic lab=VSSA}
T {unit finger of the cm-half sinks} 440 -390 0 0 0.2 0.2 {}
T {because the cmfb kicks vbn} 440 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -290 0 0 {name=M19 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -320 0 1 {name=p90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 -290 0 0 {name=p91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -260 0 1 {name=p92 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 -290 0 1 {name=p93 sig_type=std_logic lab=VSSA}
T {two fingers of the vbn sinks: each sink half} 440 -300 0 0 0.2 0.2 {}
T {copies its own diode, so L drops out of the sum} 440 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=p48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 -500 0 0 {name=p49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -470 0 1 {name=p50 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 720 -500 0 1 {name=p51 sig_type=std_logic lab=VDDA}
T {matches M1} 740 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -400 0 0 {name=R3 w=0.5e-6 l=36e-6 model=rppd body=VSSA spiceprefix=X b=7 m=1}
C {lab_pin.sym} 720 -430 0 1 {name=p52 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 720 -370 0 1 {name=p53 sig_type=std_logic lab=VSSA}
T {8 segments: fold level of 0.14 V} 740 -420 0 0 0.2 0.2 {}
T {at tt, ptat like the sink vdsat} 740 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=p86 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 900 -370 0 1 {name=p87 sig_type=std_logic lab=VSSA}
T {0.6 pF: the booster gates kick vfold} 920 -420 0 0 0.2 0.2 {}
T {every clock edge} 920 -405 0 0 0.2 0.2 {}

T {power-down} 400 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=p55 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -170 0 1 {name=p56 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 -200 0 1 {name=p57 sig_type=std_logic lab=VDDA}
T {inverter} 440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p58 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 380 -100 0 0 {name=p59 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -70 0 1 {name=p60 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 -100 0 1 {name=p61 sig_type=std_logic lab=VSSA}
T {inverter} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -200 0 0 {name=p63 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 -170 0 1 {name=p64 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -200 0 1 {name=p65 sig_type=std_logic lab=VDDA}
T {clamp} 640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=p66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=p67 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 -170 0 1 {name=p68 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 820 -200 0 1 {name=p69 sig_type=std_logic lab=VDDA}
T {clamp} 840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=p70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 -100 0 0 {name=p71 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 -70 0 1 {name=p72 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 -100 0 1 {name=p73 sig_type=std_logic lab=VSSA}
T {clamp} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=p74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 -100 0 0 {name=p75 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 -70 0 1 {name=p76 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 -100 0 1 {name=p77 sig_type=std_logic lab=VSSA}
T {clamp} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=p78 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 980 -100 0 0 {name=p79 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 -70 0 1 {name=p80 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 -100 0 1 {name=p81 sig_type=std_logic lab=VSSA}
T {clamp} 1040 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=p82 sig_type=std_logic lab=st}
C {lab_pin.sym} 1180 -100 0 0 {name=p83 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -70 0 1 {name=p84 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 -100 0 1 {name=p85 sig_type=std_logic lab=VSSA}
T {clamp} 1240 -110 0 0 0.2 0.2 {}

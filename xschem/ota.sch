v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -600 -560 0 0 0.3 0.3 {}
C {iopin.sym} -580 -500 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -580 -470 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -580 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -580 -410 0 0 {name=p4 lab=inn}
C {opin.sym} -580 -380 0 0 {name=p5 lab=op}
C {opin.sym} -580 -350 0 0 {name=p6 lab=on}
C {ipin.sym} -580 -320 0 0 {name=p7 lab=cmg}
C {ipin.sym} -580 -290 0 0 {name=p8 lab=vbp}
C {ipin.sym} -580 -260 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -580 -230 0 0 {name=p10 lab=vfold}
C {ipin.sym} -580 -200 0 0 {name=p11 lab=vbn}

T {tail and input pair} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=M1 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=p12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -120 -500 0 0 {name=p13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 -470 0 1 {name=p14 sig_type=std_logic lab=ts}
C {lab_pin.sym} -80 -500 0 1 {name=p15 sig_type=std_logic lab=VDDA}
T {12 bias units} -40 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M24 l=1u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=p104 sig_type=std_logic lab=ts}
C {lab_pin.sym} 180 -500 0 0 {name=p105 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 -470 0 1 {name=p106 sig_type=std_logic lab=cs}
C {lab_pin.sym} 220 -500 0 1 {name=p107 sig_type=std_logic lab=VDDA}
T {cascode: input common mode must not} 240 -510 0 0 0.2 0.2 {}
T {move the tail current} 240 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -380 0 0 {name=M2 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -410 0 1 {name=p16 sig_type=std_logic lab=cs}
C {lab_pin.sym} -220 -380 0 0 {name=p17 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -350 0 1 {name=p18 sig_type=std_logic lab=fp}
C {lab_pin.sym} -180 -380 0 1 {name=p19 sig_type=std_logic lab=VDDA}
T {32 um2 for offset, bulk at VDDA} -200 -330 0 0 0.2 0.2 {}
T {for drain headroom at ff_hot} -200 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=M3 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=p20 sig_type=std_logic lab=cs}
C {lab_pin.sym} -20 -380 0 0 {name=p21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -350 0 1 {name=p22 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 -380 0 1 {name=p23 sig_type=std_logic lab=VDDA}
T {matches M2} 40 -330 0 0 0.2 0.2 {}

T {fold sinks} -200 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -180 0 0 {name=M4 l=4u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -210 0 1 {name=p24 sig_type=std_logic lab=fp}
C {lab_pin.sym} -220 -180 0 0 {name=p25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -180 -150 0 1 {name=p26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -180 -180 0 1 {name=p27 sig_type=std_logic lab=VSSA}
T {80 um2: the largest offset term, 5 units} -260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -180 0 0 {name=M5 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -210 0 1 {name=p28 sig_type=std_logic lab=fp}
C {lab_pin.sym} -80 -180 0 0 {name=p29 sig_type=std_logic lab=cmg}
C {lab_pin.sym} -40 -150 0 1 {name=p30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -40 -180 0 1 {name=p31 sig_type=std_logic lab=VSSA}
T {cm half, 5 units; 20 um2 keeps cmg light} -90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -180 0 0 {name=M6 l=4u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -210 0 1 {name=p32 sig_type=std_logic lab=fn}
C {lab_pin.sym} 60 -180 0 0 {name=p33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 -150 0 1 {name=p34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 -180 0 1 {name=p35 sig_type=std_logic lab=VSSA}
T {matches M4} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -180 0 0 {name=M7 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -210 0 1 {name=p36 sig_type=std_logic lab=fn}
C {lab_pin.sym} 200 -180 0 0 {name=p37 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 240 -150 0 1 {name=p38 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 240 -180 0 1 {name=p39 sig_type=std_logic lab=VSSA}
T {matches M5} 200 -130 0 0 0.2 0.2 {}

T {boosted nmos cascodes} -200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M8 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=p40 sig_type=std_logic lab=on}
C {lab_pin.sym} -220 0 0 0 {name=p41 sig_type=std_logic lab=gp}
C {lab_pin.sym} -180 30 0 1 {name=p42 sig_type=std_logic lab=fp}
C {lab_pin.sym} -180 0 0 1 {name=p43 sig_type=std_logic lab=VSSA}
T {wide for low vdsat} -240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p44 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 0 0 0 {name=p45 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 30 0 1 {name=p46 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 0 0 1 {name=p47 sig_type=std_logic lab=VSSA}
T {matches M8} -20 50 0 0 0.2 0.2 {}

T {pmos sources and cascodes} -200 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -760 0 0 {name=M10 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -790 0 1 {name=p48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -220 -760 0 0 {name=p49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 -730 0 1 {name=p50 sig_type=std_logic lab=tp}
C {lab_pin.sym} -180 -760 0 1 {name=p51 sig_type=std_logic lab=VDDA}
T {4 units, 32 um2 for offset} -160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -760 0 0 {name=M11 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -790 0 1 {name=p52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -760 0 0 {name=p53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -730 0 1 {name=p54 sig_type=std_logic lab=tn}
C {lab_pin.sym} 120 -760 0 1 {name=p55 sig_type=std_logic lab=VDDA}
T {matches M10} 140 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -640 0 0 {name=M12 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -670 0 1 {name=p56 sig_type=std_logic lab=tp}
C {lab_pin.sym} -220 -640 0 0 {name=p57 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -180 -610 0 1 {name=p58 sig_type=std_logic lab=on}
C {lab_pin.sym} -180 -640 0 1 {name=p59 sig_type=std_logic lab=VDDA}
T {wide for low vdsat} -160 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -640 0 0 {name=M13 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -670 0 1 {name=p60 sig_type=std_logic lab=tn}
C {lab_pin.sym} 80 -640 0 0 {name=p61 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 120 -610 0 1 {name=p62 sig_type=std_logic lab=op}
C {lab_pin.sym} 120 -640 0 1 {name=p63 sig_type=std_logic lab=VDDA}
T {matches M12} 140 -650 0 0 0.2 0.2 {}

T {booster for M8: holds fp just above vfold} 500 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -760 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -790 0 1 {name=p64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -760 0 0 {name=p65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -730 0 1 {name=p66 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 620 -760 0 1 {name=p67 sig_type=std_logic lab=VDDA}
T {1 unit} 660 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -640 0 0 {name=M15 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -670 0 1 {name=p68 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 480 -640 0 0 {name=p69 sig_type=std_logic lab=fp}
C {lab_pin.sym} 520 -610 0 1 {name=p70 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 -640 0 1 {name=p71 sig_type=std_logic lab=VDDA}
T {wide for gm, bulk at VDDA} 440 -590 0 0 0.2 0.2 {}
T {for drain headroom, 1.5 times M16} 440 -575 0 0 0.2 0.2 {}
T {so fp rests above vfold for the sinks} 440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -640 0 0 {name=M16 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 0 1 {name=p72 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 680 -640 0 0 {name=p73 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 720 -610 0 1 {name=p74 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 720 -640 0 1 {name=p75 sig_type=std_logic lab=VDDA}
T {two thirds of M15} 740 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -520 0 0 {name=M17 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -550 0 1 {name=p76 sig_type=std_logic lab=gp}
C {lab_pin.sym} 480 -520 0 0 {name=p77 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 520 -490 0 1 {name=p78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 -520 0 1 {name=p79 sig_type=std_logic lab=VSSA}
T {L=8u for booster gain at ff_hot} 540 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -520 0 0 {name=M18 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -550 0 1 {name=p80 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 680 -520 0 0 {name=p81 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 720 -490 0 1 {name=p82 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 -520 0 1 {name=p83 sig_type=std_logic lab=VSSA}
T {matches M17} 740 -530 0 0 0.2 0.2 {}

T {booster for M9: holds fn just above vfold} 500 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -340 0 0 {name=M19 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=p84 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -340 0 0 {name=p85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -310 0 1 {name=p86 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 620 -340 0 1 {name=p87 sig_type=std_logic lab=VDDA}
T {matches M14} 660 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=M20 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=p88 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 480 -220 0 0 {name=p89 sig_type=std_logic lab=fn}
C {lab_pin.sym} 520 -190 0 1 {name=p90 sig_type=std_logic lab=gn}
C {lab_pin.sym} 520 -220 0 1 {name=p91 sig_type=std_logic lab=VDDA}
T {as M15: fn rests above vfold} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -250 0 1 {name=p92 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 680 -220 0 0 {name=p93 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 720 -190 0 1 {name=p94 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 720 -220 0 1 {name=p95 sig_type=std_logic lab=VDDA}
T {as M16} 740 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M22 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=p96 sig_type=std_logic lab=gn}
C {lab_pin.sym} 480 -100 0 0 {name=p97 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 520 -70 0 1 {name=p98 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 -100 0 1 {name=p99 sig_type=std_logic lab=VSSA}
T {matches M17} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M23 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=p100 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 680 -100 0 0 {name=p101 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 720 -70 0 1 {name=p102 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 -100 0 1 {name=p103 sig_type=std_logic lab=VSSA}
T {matches M17} 740 -110 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -1400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -1380 -940 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -1380 -910 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -1380 -880 0 0 {name=p3 lab=x1p}
C {ipin.sym} -1380 -850 0 0 {name=p4 lab=x1n}
C {ipin.sym} -1380 -820 0 0 {name=p5 lab=vcm}
C {ipin.sym} -1380 -790 0 0 {name=p6 lab=phi1}
C {ipin.sym} -1380 -760 0 0 {name=p7 lab=phi1b}
C {ipin.sym} -1380 -730 0 0 {name=p8 lab=phi1e}
C {ipin.sym} -1380 -700 0 0 {name=p9 lab=phi2}
C {ipin.sym} -1380 -670 0 0 {name=p10 lab=phi2b}
C {ipin.sym} -1380 -640 0 0 {name=p11 lab=phi2e}
C {ipin.sym} -1380 -610 0 0 {name=p12 lab=reset}
C {ipin.sym} -1380 -580 0 0 {name=p13 lab=vbp}
C {ipin.sym} -1380 -550 0 0 {name=p14 lab=vbpc}
C {ipin.sym} -1380 -520 0 0 {name=p15 lab=vfold}
C {ipin.sym} -1380 -490 0 0 {name=p16 lab=vbn}
C {iopin.sym} -1380 -460 0 1 {name=p17 lab=sump}
C {iopin.sym} -1380 -430 0 1 {name=p18 lab=sumn}
C {opin.sym} -1380 -400 0 0 {name=p19 lab=op}
C {opin.sym} -1380 -370 0 0 {name=p20 lab=on}
C {iopin.sym} -1380 -340 0 1 {name=p21 lab=x2p}
C {iopin.sym} -1380 -310 0 1 {name=p22 lab=x2n}
C {opin.sym} -1380 -280 0 0 {name=p23 lab=cmo}
C {ipin.sym} -1380 -250 0 0 {name=p24 lab=cmg}

T {amplifier and common-mode feedback} -1000 -1000 0 0 0.3 0.3 {}
C {ota.sym} -900 -880 0 0 {name=x1}
C {lab_pin.sym} -900 -960 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -900 -800 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -980 -900 0 0 {name=l3 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -980 -860 0 0 {name=l4 sig_type=std_logic lab=sump}
C {lab_pin.sym} -820 -890 0 1 {name=l5 sig_type=std_logic lab=op}
C {lab_pin.sym} -820 -870 0 1 {name=l6 sig_type=std_logic lab=on}
C {lab_pin.sym} -950 -780 0 0 {name=l7 sig_type=std_logic lab=cmg}
C {lab_pin.sym} -940 -800 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -920 -800 0 0 {name=l9 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -880 -800 0 1 {name=l10 sig_type=std_logic lab=vfold}
C {lab_pin.sym} -860 -800 0 1 {name=l11 sig_type=std_logic lab=vbn}
T {sump feeds the inverting input, as x2p follows sump through Cint2} -1000 -740 0 0 0.2 0.2 {}
C {cmfb.sym} -600 -880 0 0 {name=x2}
C {lab_pin.sym} -600 -980 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -600 -780 0 1 {name=l13 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -680 -920 0 0 {name=l14 sig_type=std_logic lab=op}
C {lab_pin.sym} -680 -900 0 0 {name=l15 sig_type=std_logic lab=on}
C {lab_pin.sym} -680 -880 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -680 -860 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -520 -880 0 1 {name=l18 sig_type=std_logic lab=cmo}
C {lab_pin.sym} -640 -780 0 0 {name=l19 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -620 -780 0 0 {name=l20 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -580 -780 0 1 {name=l21 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -560 -780 0 1 {name=l22 sig_type=std_logic lab=phi2b}

T {Cint2, 4 Cu each side} -1000 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -560 0 0 {name=C1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -590 0 0 {name=l23 sig_type=std_logic lab=sump}
C {lab_pin.sym} -1000 -530 0 0 {name=l24 sig_type=std_logic lab=x2p}
C {sg13g2_pr/cap_cmim.sym} -940 -560 0 0 {name=C2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -940 -590 0 0 {name=l25 sig_type=std_logic lab=sump}
C {lab_pin.sym} -940 -530 0 0 {name=l26 sig_type=std_logic lab=x2p}
C {sg13g2_pr/cap_cmim.sym} -880 -560 0 0 {name=C3 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -880 -590 0 0 {name=l27 sig_type=std_logic lab=sump}
C {lab_pin.sym} -880 -530 0 0 {name=l28 sig_type=std_logic lab=x2p}
C {sg13g2_pr/cap_cmim.sym} -820 -560 0 0 {name=C4 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -820 -590 0 0 {name=l29 sig_type=std_logic lab=sump}
C {lab_pin.sym} -820 -530 0 0 {name=l30 sig_type=std_logic lab=x2p}
C {sg13g2_pr/cap_cmim.sym} -700 -560 0 0 {name=C5 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 -590 0 0 {name=l31 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -700 -530 0 0 {name=l32 sig_type=std_logic lab=x2n}
C {sg13g2_pr/cap_cmim.sym} -640 -560 0 0 {name=C6 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 -590 0 0 {name=l33 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -640 -530 0 0 {name=l34 sig_type=std_logic lab=x2n}
C {sg13g2_pr/cap_cmim.sym} -580 -560 0 0 {name=C7 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 -590 0 0 {name=l35 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -580 -530 0 0 {name=l36 sig_type=std_logic lab=x2n}
C {sg13g2_pr/cap_cmim.sym} -520 -560 0 0 {name=C8 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -590 0 0 {name=l37 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -520 -530 0 0 {name=l38 sig_type=std_logic lab=x2n}

T {Cs2, 1 Cu each side} -400 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 -560 0 0 {name=C9 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -590 0 0 {name=l39 sig_type=std_logic lab=tp}
C {lab_pin.sym} -400 -530 0 0 {name=l40 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} -300 -560 0 0 {name=C10 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -590 0 0 {name=l41 sig_type=std_logic lab=tn}
C {lab_pin.sym} -300 -530 0 0 {name=l42 sig_type=std_logic lab=bn}

T {x1 sampled in phi1, vcm in phi2} -1000 -440 0 0 0.3 0.3 {}
C {tg_mid.sym} -1000 -360 0 0 {name=x3}
C {lab_pin.sym} -1040 -360 0 0 {name=l43 sig_type=std_logic lab=x1p}
C {lab_pin.sym} -960 -360 0 1 {name=l44 sig_type=std_logic lab=bp}
C {lab_pin.sym} -1000 -400 0 1 {name=l45 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -1000 -320 0 1 {name=l46 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -1020 -400 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1020 -320 0 0 {name=l48 sig_type=std_logic lab=VSSA}
C {tg_mid.sym} -860 -360 0 0 {name=x4}
C {lab_pin.sym} -900 -360 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -820 -360 0 1 {name=l50 sig_type=std_logic lab=bp}
C {lab_pin.sym} -860 -400 0 1 {name=l51 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -860 -320 0 1 {name=l52 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -880 -400 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -880 -320 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {tg_mid.sym} -720 -360 0 0 {name=x5}
C {lab_pin.sym} -760 -360 0 0 {name=l55 sig_type=std_logic lab=x1n}
C {lab_pin.sym} -680 -360 0 1 {name=l56 sig_type=std_logic lab=bn}
C {lab_pin.sym} -720 -400 0 1 {name=l57 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -720 -320 0 1 {name=l58 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -740 -400 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -740 -320 0 0 {name=l60 sig_type=std_logic lab=VSSA}
C {tg_mid.sym} -580 -360 0 0 {name=x6}
C {lab_pin.sym} -620 -360 0 0 {name=l61 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -540 -360 0 1 {name=l62 sig_type=std_logic lab=bn}
C {lab_pin.sym} -580 -400 0 1 {name=l63 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -580 -320 0 1 {name=l64 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -600 -400 0 0 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -600 -320 0 0 {name=l66 sig_type=std_logic lab=VSSA}

T {top plates, opened on the early phases} -1000 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -160 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -190 0 1 {name=l67 sig_type=std_logic lab=tp}
C {lab_pin.sym} -1020 -160 0 0 {name=l68 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -980 -130 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -980 -160 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {half of integrator 1, for 1 Cu} -1010 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -160 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -190 0 1 {name=l71 sig_type=std_logic lab=tn}
C {lab_pin.sym} -880 -160 0 0 {name=l72 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -840 -130 0 1 {name=l73 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -840 -160 0 1 {name=l74 sig_type=std_logic lab=VSSA}
T {matches M1} -870 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -160 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -700 -190 0 1 {name=l75 sig_type=std_logic lab=tp}
C {lab_pin.sym} -740 -160 0 0 {name=l76 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} -700 -130 0 1 {name=l77 sig_type=std_logic lab=sump}
C {lab_pin.sym} -700 -160 0 1 {name=l78 sig_type=std_logic lab=VSSA}
T {matches M1} -730 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -160 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -190 0 1 {name=l79 sig_type=std_logic lab=tn}
C {lab_pin.sym} -600 -160 0 0 {name=l80 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} -560 -130 0 1 {name=l81 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -560 -160 0 1 {name=l82 sig_type=std_logic lab=VSSA}
T {matches M1} -590 -110 0 0 0.2 0.2 {}

T {reset} -400 -240 0 0 0.3 0.3 {}
C {tg_mid.sym} -400 -160 0 0 {name=x7}
C {lab_pin.sym} -440 -160 0 0 {name=l83 sig_type=std_logic lab=x2p}
C {lab_pin.sym} -360 -160 0 1 {name=l84 sig_type=std_logic lab=x2n}
C {lab_pin.sym} -400 -200 0 1 {name=l85 sig_type=std_logic lab=reset}
C {lab_pin.sym} -400 -120 0 1 {name=l86 sig_type=std_logic lab=resetb}
C {lab_pin.sym} -420 -200 0 0 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -420 -120 0 0 {name=l88 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -160 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -190 0 1 {name=l89 sig_type=std_logic lab=sump}
C {lab_pin.sym} -280 -160 0 0 {name=l90 sig_type=std_logic lab=reset}
C {lab_pin.sym} -240 -130 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -240 -160 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {static, narrow for low leakage} -270 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -160 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -190 0 1 {name=l93 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -140 -160 0 0 {name=l94 sig_type=std_logic lab=reset}
C {lab_pin.sym} -100 -130 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -100 -160 0 1 {name=l96 sig_type=std_logic lab=VSSA}
T {matches M5} -130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -230 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 -200 0 0 {name=l98 sig_type=std_logic lab=reset}
C {lab_pin.sym} 40 -170 0 1 {name=l99 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 40 -200 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {inverter} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -130 0 1 {name=l101 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 0 -100 0 0 {name=l102 sig_type=std_logic lab=reset}
C {lab_pin.sym} 40 -70 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 40 -100 0 1 {name=l104 sig_type=std_logic lab=VSSA}
T {inverter} 60 -110 0 0 0.2 0.2 {}

T {estimated wire loads} 200 -640 0 0 0.3 0.3 {}
C {capa.sym} 200 -560 0 0 {name=cw_bp value=10f m=1}
C {lab_pin.sym} 200 -590 0 0 {name=l105 sig_type=std_logic lab=bp}
C {lab_pin.sym} 200 -530 0 0 {name=l106 sig_type=std_logic lab=VSSA}
C {capa.sym} 260 -560 0 0 {name=cw_bn value=10f m=1}
C {lab_pin.sym} 260 -590 0 0 {name=l107 sig_type=std_logic lab=bn}
C {lab_pin.sym} 260 -530 0 0 {name=l108 sig_type=std_logic lab=VSSA}
C {capa.sym} 320 -560 0 0 {name=cw_tp value=5f m=1}
C {lab_pin.sym} 320 -590 0 0 {name=l109 sig_type=std_logic lab=tp}
C {lab_pin.sym} 320 -530 0 0 {name=l110 sig_type=std_logic lab=VSSA}
C {capa.sym} 380 -560 0 0 {name=cw_tn value=5f m=1}
C {lab_pin.sym} 380 -590 0 0 {name=l111 sig_type=std_logic lab=tn}
C {lab_pin.sym} 380 -530 0 0 {name=l112 sig_type=std_logic lab=VSSA}
C {capa.sym} 440 -560 0 0 {name=cw_sump value=10f m=1}
C {lab_pin.sym} 440 -590 0 0 {name=l113 sig_type=std_logic lab=sump}
C {lab_pin.sym} 440 -530 0 0 {name=l114 sig_type=std_logic lab=VSSA}
C {capa.sym} 500 -560 0 0 {name=cw_sumn value=10f m=1}
C {lab_pin.sym} 500 -590 0 0 {name=l115 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 500 -530 0 0 {name=l116 sig_type=std_logic lab=VSSA}
C {capa.sym} 560 -560 0 0 {name=cw_x2p value=30f m=1}
C {lab_pin.sym} 560 -590 0 0 {name=l117 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 560 -530 0 0 {name=l118 sig_type=std_logic lab=VSSA}
C {capa.sym} 620 -560 0 0 {name=cw_x2n value=30f m=1}
C {lab_pin.sym} 620 -590 0 0 {name=l119 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 620 -530 0 0 {name=l120 sig_type=std_logic lab=VSSA}
C {capa.sym} 680 -560 0 0 {name=cw_op value=10f m=1}
C {lab_pin.sym} 680 -590 0 0 {name=l121 sig_type=std_logic lab=op}
C {lab_pin.sym} 680 -530 0 0 {name=l122 sig_type=std_logic lab=VSSA}
C {capa.sym} 740 -560 0 0 {name=cw_on value=10f m=1}
C {lab_pin.sym} 740 -590 0 0 {name=l123 sig_type=std_logic lab=on}
C {lab_pin.sym} 740 -530 0 0 {name=l124 sig_type=std_logic lab=VSSA}
T {10% of each MIM on its bottom plate, 0.1 fF/um of route} 200 -490 0 0 0.2 0.2 {}

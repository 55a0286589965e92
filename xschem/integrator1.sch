v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -1400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -1380 -940 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -1380 -910 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -1380 -880 0 0 {name=p3 lab=vin}
C {ipin.sym} -1380 -850 0 0 {name=p4 lab=vcm}
C {ipin.sym} -1380 -820 0 0 {name=p5 lab=vrefp}
C {ipin.sym} -1380 -790 0 0 {name=p6 lab=vrefn}
C {ipin.sym} -1380 -760 0 0 {name=p7 lab=d}
C {ipin.sym} -1380 -730 0 0 {name=p8 lab=db}
C {ipin.sym} -1380 -700 0 0 {name=p9 lab=phi1}
C {ipin.sym} -1380 -670 0 0 {name=p10 lab=phi1b}
C {ipin.sym} -1380 -640 0 0 {name=p11 lab=phi1e}
C {ipin.sym} -1380 -610 0 0 {name=p12 lab=phi2}
C {ipin.sym} -1380 -580 0 0 {name=p13 lab=phi2b}
C {ipin.sym} -1380 -550 0 0 {name=p14 lab=phi2e}
C {ipin.sym} -1380 -520 0 0 {name=p15 lab=phi2d}
C {ipin.sym} -1380 -490 0 0 {name=p16 lab=phi2db}
C {ipin.sym} -1380 -460 0 0 {name=p17 lab=reset}
C {ipin.sym} -1380 -430 0 0 {name=p18 lab=vbp}
C {ipin.sym} -1380 -400 0 0 {name=p19 lab=vbpc}
C {ipin.sym} -1380 -370 0 0 {name=p20 lab=vfold}
C {ipin.sym} -1380 -340 0 0 {name=p21 lab=vbn}
C {iopin.sym} -1380 -310 0 1 {name=p22 lab=sump}
C {iopin.sym} -1380 -280 0 1 {name=p23 lab=sumn}
C {opin.sym} -1380 -250 0 0 {name=p24 lab=op}
C {opin.sym} -1380 -220 0 0 {name=p25 lab=on}
C {iopin.sym} -1380 -190 0 1 {name=p26 lab=x1p}
C {iopin.sym} -1380 -160 0 1 {name=p27 lab=x1n}
C {opin.sym} -1380 -130 0 0 {name=p28 lab=cmo}
C {ipin.sym} -1380 -100 0 0 {name=p29 lab=cmg}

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
T {sump feeds the inverting input, as x1p follows sump through Cint1} -1000 -740 0 0 0.2 0.2 {}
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

T {Cint1+, 16 Cu} -1000 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -560 0 0 {name=C1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -590 0 0 {name=l23 sig_type=std_logic lab=sump}
C {lab_pin.sym} -1000 -530 0 0 {name=l24 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -940 -560 0 0 {name=C2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -940 -590 0 0 {name=l25 sig_type=std_logic lab=sump}
C {lab_pin.sym} -940 -530 0 0 {name=l26 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -880 -560 0 0 {name=C3 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -880 -590 0 0 {name=l27 sig_type=std_logic lab=sump}
C {lab_pin.sym} -880 -530 0 0 {name=l28 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -820 -560 0 0 {name=C4 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -820 -590 0 0 {name=l29 sig_type=std_logic lab=sump}
C {lab_pin.sym} -820 -530 0 0 {name=l30 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -760 -560 0 0 {name=C5 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -760 -590 0 0 {name=l31 sig_type=std_logic lab=sump}
C {lab_pin.sym} -760 -530 0 0 {name=l32 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -700 -560 0 0 {name=C6 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 -590 0 0 {name=l33 sig_type=std_logic lab=sump}
C {lab_pin.sym} -700 -530 0 0 {name=l34 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -640 -560 0 0 {name=C7 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 -590 0 0 {name=l35 sig_type=std_logic lab=sump}
C {lab_pin.sym} -640 -530 0 0 {name=l36 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -580 -560 0 0 {name=C8 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 -590 0 0 {name=l37 sig_type=std_logic lab=sump}
C {lab_pin.sym} -580 -530 0 0 {name=l38 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -520 -560 0 0 {name=C9 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -590 0 0 {name=l39 sig_type=std_logic lab=sump}
C {lab_pin.sym} -520 -530 0 0 {name=l40 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -460 -560 0 0 {name=C10 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -590 0 0 {name=l41 sig_type=std_logic lab=sump}
C {lab_pin.sym} -460 -530 0 0 {name=l42 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -400 -560 0 0 {name=C11 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -590 0 0 {name=l43 sig_type=std_logic lab=sump}
C {lab_pin.sym} -400 -530 0 0 {name=l44 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -340 -560 0 0 {name=C12 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -340 -590 0 0 {name=l45 sig_type=std_logic lab=sump}
C {lab_pin.sym} -340 -530 0 0 {name=l46 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -280 -560 0 0 {name=C13 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -280 -590 0 0 {name=l47 sig_type=std_logic lab=sump}
C {lab_pin.sym} -280 -530 0 0 {name=l48 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -220 -560 0 0 {name=C14 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -220 -590 0 0 {name=l49 sig_type=std_logic lab=sump}
C {lab_pin.sym} -220 -530 0 0 {name=l50 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -160 -560 0 0 {name=C15 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -160 -590 0 0 {name=l51 sig_type=std_logic lab=sump}
C {lab_pin.sym} -160 -530 0 0 {name=l52 sig_type=std_logic lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -100 -560 0 0 {name=C16 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -590 0 0 {name=l53 sig_type=std_logic lab=sump}
C {lab_pin.sym} -100 -530 0 0 {name=l54 sig_type=std_logic lab=x1p}

T {Cint1-, 16 Cu} -1000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -400 0 0 {name=C17 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -430 0 0 {name=l55 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -1000 -370 0 0 {name=l56 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -940 -400 0 0 {name=C18 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -940 -430 0 0 {name=l57 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -940 -370 0 0 {name=l58 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -880 -400 0 0 {name=C19 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -880 -430 0 0 {name=l59 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -880 -370 0 0 {name=l60 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -820 -400 0 0 {name=C20 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -820 -430 0 0 {name=l61 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -820 -370 0 0 {name=l62 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -760 -400 0 0 {name=C21 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -760 -430 0 0 {name=l63 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -760 -370 0 0 {name=l64 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -700 -400 0 0 {name=C22 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 -430 0 0 {name=l65 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -700 -370 0 0 {name=l66 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -640 -400 0 0 {name=C23 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 -430 0 0 {name=l67 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -640 -370 0 0 {name=l68 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -580 -400 0 0 {name=C24 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l69 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -580 -370 0 0 {name=l70 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -520 -400 0 0 {name=C25 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -430 0 0 {name=l71 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -520 -370 0 0 {name=l72 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -460 -400 0 0 {name=C26 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -430 0 0 {name=l73 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -460 -370 0 0 {name=l74 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=C27 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -430 0 0 {name=l75 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -400 -370 0 0 {name=l76 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -340 -400 0 0 {name=C28 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -340 -430 0 0 {name=l77 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -340 -370 0 0 {name=l78 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -280 -400 0 0 {name=C29 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l79 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -280 -370 0 0 {name=l80 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -220 -400 0 0 {name=C30 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -220 -430 0 0 {name=l81 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -220 -370 0 0 {name=l82 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -160 -400 0 0 {name=C31 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -160 -430 0 0 {name=l83 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -160 -370 0 0 {name=l84 sig_type=std_logic lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -100 -400 0 0 {name=C32 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -430 0 0 {name=l85 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -100 -370 0 0 {name=l86 sig_type=std_logic lab=x1n}

T {Cin, 3 Cu each side} -1000 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -240 0 0 {name=C33 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -270 0 0 {name=l87 sig_type=std_logic lab=tp}
C {lab_pin.sym} -1000 -210 0 0 {name=l88 sig_type=std_logic lab=bip}
C {sg13g2_pr/cap_cmim.sym} -940 -240 0 0 {name=C34 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -940 -270 0 0 {name=l89 sig_type=std_logic lab=tp}
C {lab_pin.sym} -940 -210 0 0 {name=l90 sig_type=std_logic lab=bip}
C {sg13g2_pr/cap_cmim.sym} -880 -240 0 0 {name=C35 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -880 -270 0 0 {name=l91 sig_type=std_logic lab=tp}
C {lab_pin.sym} -880 -210 0 0 {name=l92 sig_type=std_logic lab=bip}
C {sg13g2_pr/cap_cmim.sym} -760 -240 0 0 {name=C36 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -760 -270 0 0 {name=l93 sig_type=std_logic lab=tn}
C {lab_pin.sym} -760 -210 0 0 {name=l94 sig_type=std_logic lab=bin}
C {sg13g2_pr/cap_cmim.sym} -700 -240 0 0 {name=C37 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 -270 0 0 {name=l95 sig_type=std_logic lab=tn}
C {lab_pin.sym} -700 -210 0 0 {name=l96 sig_type=std_logic lab=bin}
C {sg13g2_pr/cap_cmim.sym} -640 -240 0 0 {name=C38 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 -270 0 0 {name=l97 sig_type=std_logic lab=tn}
C {lab_pin.sym} -640 -210 0 0 {name=l98 sig_type=std_logic lab=bin}

T {Cdac, 4 Cu each side} -520 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -520 -240 0 0 {name=C39 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -270 0 0 {name=l99 sig_type=std_logic lab=tp}
C {lab_pin.sym} -520 -210 0 0 {name=l100 sig_type=std_logic lab=bdp}
C {sg13g2_pr/cap_cmim.sym} -460 -240 0 0 {name=C40 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -270 0 0 {name=l101 sig_type=std_logic lab=tp}
C {lab_pin.sym} -460 -210 0 0 {name=l102 sig_type=std_logic lab=bdp}
C {sg13g2_pr/cap_cmim.sym} -400 -240 0 0 {name=C41 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -270 0 0 {name=l103 sig_type=std_logic lab=tp}
C {lab_pin.sym} -400 -210 0 0 {name=l104 sig_type=std_logic lab=bdp}
C {sg13g2_pr/cap_cmim.sym} -340 -240 0 0 {name=C42 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -340 -270 0 0 {name=l105 sig_type=std_logic lab=tp}
C {lab_pin.sym} -340 -210 0 0 {name=l106 sig_type=std_logic lab=bdp}
C {sg13g2_pr/cap_cmim.sym} -220 -240 0 0 {name=C43 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -220 -270 0 0 {name=l107 sig_type=std_logic lab=tn}
C {lab_pin.sym} -220 -210 0 0 {name=l108 sig_type=std_logic lab=bdn}
C {sg13g2_pr/cap_cmim.sym} -160 -240 0 0 {name=C44 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -160 -270 0 0 {name=l109 sig_type=std_logic lab=tn}
C {lab_pin.sym} -160 -210 0 0 {name=l110 sig_type=std_logic lab=bdn}
C {sg13g2_pr/cap_cmim.sym} -100 -240 0 0 {name=C45 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -270 0 0 {name=l111 sig_type=std_logic lab=tn}
C {lab_pin.sym} -100 -210 0 0 {name=l112 sig_type=std_logic lab=bdn}
C {sg13g2_pr/cap_cmim.sym} -40 -240 0 0 {name=C46 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -40 -270 0 0 {name=l113 sig_type=std_logic lab=tn}
C {lab_pin.sym} -40 -210 0 0 {name=l114 sig_type=std_logic lab=bdn}

T {input sampling} -1000 -140 0 0 0.3 0.3 {}
C {tg_mid.sym} -1000 -60 0 0 {name=x3}
C {lab_pin.sym} -1040 -60 0 0 {name=l115 sig_type=std_logic lab=vin}
C {lab_pin.sym} -960 -60 0 1 {name=l116 sig_type=std_logic lab=bip}
C {lab_pin.sym} -1000 -100 0 1 {name=l117 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -1000 -20 0 1 {name=l118 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -1020 -100 0 0 {name=l119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1020 -20 0 0 {name=l120 sig_type=std_logic lab=VSSA}
C {tg_mid.sym} -860 -60 0 0 {name=x4}
C {lab_pin.sym} -900 -60 0 0 {name=l121 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -820 -60 0 1 {name=l122 sig_type=std_logic lab=bip}
C {lab_pin.sym} -860 -100 0 1 {name=l123 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -860 -20 0 1 {name=l124 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -880 -100 0 0 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -880 -20 0 0 {name=l126 sig_type=std_logic lab=VSSA}
C {tg_mid.sym} -720 -60 0 0 {name=x5}
C {lab_pin.sym} -760 -60 0 0 {name=l127 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -680 -60 0 1 {name=l128 sig_type=std_logic lab=bin}
C {lab_pin.sym} -720 -100 0 1 {name=l129 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -720 -20 0 1 {name=l130 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -740 -100 0 0 {name=l131 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -740 -20 0 0 {name=l132 sig_type=std_logic lab=VSSA}
C {tg_mid.sym} -580 -60 0 0 {name=x6}
C {lab_pin.sym} -620 -60 0 0 {name=l133 sig_type=std_logic lab=vin}
C {lab_pin.sym} -540 -60 0 1 {name=l134 sig_type=std_logic lab=bin}
C {lab_pin.sym} -580 -100 0 1 {name=l135 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -580 -20 0 1 {name=l136 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -600 -100 0 0 {name=l137 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -600 -20 0 0 {name=l138 sig_type=std_logic lab=VSSA}

T {dac: vcm in phi1, a reference on phi2d} -1000 40 0 0 0.3 0.3 {}
C {tg_mid.sym} -1000 120 0 0 {name=x7}
C {lab_pin.sym} -1040 120 0 0 {name=l139 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -960 120 0 1 {name=l140 sig_type=std_logic lab=bdp}
C {lab_pin.sym} -1000 80 0 1 {name=l141 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -1000 160 0 1 {name=l142 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -1020 80 0 0 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1020 160 0 0 {name=l144 sig_type=std_logic lab=VSSA}
C {tg.sym} -860 120 0 0 {name=x8}
C {lab_pin.sym} -900 120 0 0 {name=l145 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -820 120 0 1 {name=l146 sig_type=std_logic lab=bdp}
C {lab_pin.sym} -860 80 0 1 {name=l147 sig_type=std_logic lab=selp}
C {lab_pin.sym} -860 160 0 1 {name=l148 sig_type=std_logic lab=selpb}
C {lab_pin.sym} -880 80 0 0 {name=l149 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -880 160 0 0 {name=l150 sig_type=std_logic lab=VSSA}
C {tg.sym} -720 120 0 0 {name=x9}
C {lab_pin.sym} -760 120 0 0 {name=l151 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -680 120 0 1 {name=l152 sig_type=std_logic lab=bdp}
C {lab_pin.sym} -720 80 0 1 {name=l153 sig_type=std_logic lab=seln}
C {lab_pin.sym} -720 160 0 1 {name=l154 sig_type=std_logic lab=selnb}
C {lab_pin.sym} -740 80 0 0 {name=l155 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -740 160 0 0 {name=l156 sig_type=std_logic lab=VSSA}
C {tg_mid.sym} -580 120 0 0 {name=x10}
C {lab_pin.sym} -620 120 0 0 {name=l157 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -540 120 0 1 {name=l158 sig_type=std_logic lab=bdn}
C {lab_pin.sym} -580 80 0 1 {name=l159 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -580 160 0 1 {name=l160 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -600 80 0 0 {name=l161 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -600 160 0 0 {name=l162 sig_type=std_logic lab=VSSA}
C {tg.sym} -440 120 0 0 {name=x11}
C {lab_pin.sym} -480 120 0 0 {name=l163 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -400 120 0 1 {name=l164 sig_type=std_logic lab=bdn}
C {lab_pin.sym} -440 80 0 1 {name=l165 sig_type=std_logic lab=selp}
C {lab_pin.sym} -440 160 0 1 {name=l166 sig_type=std_logic lab=selpb}
C {lab_pin.sym} -460 80 0 0 {name=l167 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -460 160 0 0 {name=l168 sig_type=std_logic lab=VSSA}
C {tg.sym} -300 120 0 0 {name=x12}
C {lab_pin.sym} -340 120 0 0 {name=l169 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -260 120 0 1 {name=l170 sig_type=std_logic lab=bdn}
C {lab_pin.sym} -300 80 0 1 {name=l171 sig_type=std_logic lab=seln}
C {lab_pin.sym} -300 160 0 1 {name=l172 sig_type=std_logic lab=selnb}
C {lab_pin.sym} -320 80 0 0 {name=l173 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -320 160 0 0 {name=l174 sig_type=std_logic lab=VSSA}

T {top plates, opened on the early phases} -1000 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 300 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 270 0 1 {name=l285 sig_type=std_logic lab=tp}
C {lab_pin.sym} -1020 300 0 0 {name=l286 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -980 330 0 1 {name=l287 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -980 300 0 1 {name=l288 sig_type=std_logic lab=VSSA}
T {0.3u for the least leakage into sump,} -1010 345 0 0 0.2 0.2 {}
T {0.13u because a longer channel leaks more} -1010 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 300 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 270 0 1 {name=l309 sig_type=std_logic lab=tn}
C {lab_pin.sym} -880 300 0 0 {name=l310 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -840 330 0 1 {name=l311 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -840 300 0 1 {name=l312 sig_type=std_logic lab=VSSA}
T {matches M1} -870 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 300 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -700 270 0 1 {name=l333 sig_type=std_logic lab=tp}
C {lab_pin.sym} -740 300 0 0 {name=l334 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} -700 330 0 1 {name=l335 sig_type=std_logic lab=sump}
C {lab_pin.sym} -700 300 0 1 {name=l336 sig_type=std_logic lab=VSSA}
T {0.3u for less} -730 345 0 0 0.2 0.2 {}
T {leakage into sump in phi1} -730 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 300 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 270 0 1 {name=l341 sig_type=std_logic lab=tn}
C {lab_pin.sym} -600 300 0 0 {name=l342 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} -560 330 0 1 {name=l343 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -560 300 0 1 {name=l344 sig_type=std_logic lab=VSSA}
T {matches M3} -590 345 0 0 0.2 0.2 {}

T {reset} -400 220 0 0 0.3 0.3 {}
C {tg_mid.sym} -400 300 0 0 {name=x13}
C {lab_pin.sym} -440 300 0 0 {name=l191 sig_type=std_logic lab=x1p}
C {lab_pin.sym} -360 300 0 1 {name=l192 sig_type=std_logic lab=x1n}
C {lab_pin.sym} -400 260 0 1 {name=l193 sig_type=std_logic lab=reset}
C {lab_pin.sym} -400 340 0 1 {name=l194 sig_type=std_logic lab=resetb}
C {lab_pin.sym} -420 260 0 0 {name=l195 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -420 340 0 0 {name=l196 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 270 0 1 {name=l349 sig_type=std_logic lab=sump}
C {lab_pin.sym} -280 300 0 0 {name=l350 sig_type=std_logic lab=reset}
C {lab_pin.sym} -240 330 0 1 {name=l351 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -240 300 0 1 {name=l352 sig_type=std_logic lab=VSSA}
T {static, 0.3u} -270 345 0 0 0.2 0.2 {}
T {against leakage} -270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 270 0 1 {name=l373 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -140 300 0 0 {name=l374 sig_type=std_logic lab=reset}
C {lab_pin.sym} -100 330 0 1 {name=l375 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -100 300 0 1 {name=l376 sig_type=std_logic lab=VSSA}
T {matches M5} -130 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 230 0 1 {name=l205 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 260 0 0 {name=l206 sig_type=std_logic lab=reset}
C {lab_pin.sym} 40 290 0 1 {name=l207 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 40 260 0 1 {name=l208 sig_type=std_logic lab=VDDA}
T {inverter} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 360 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 330 0 1 {name=l209 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 0 360 0 0 {name=l210 sig_type=std_logic lab=reset}
C {lab_pin.sym} 40 390 0 1 {name=l211 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 40 360 0 1 {name=l212 sig_type=std_logic lab=VSSA}
T {inverter} 60 350 0 0 0.2 0.2 {}

T {dac select: selp = phi2d and d, seln = phi2d and db} 200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l213 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -240 0 0 {name=l214 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 220 -210 0 1 {name=l215 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 -240 0 1 {name=l216 sig_type=std_logic lab=VDDA}
T {nor2} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l217 sig_type=std_logic lab=na}
C {lab_pin.sym} 180 -140 0 0 {name=l218 sig_type=std_logic lab=db}
C {lab_pin.sym} 220 -110 0 1 {name=l219 sig_type=std_logic lab=selp}
C {lab_pin.sym} 220 -140 0 1 {name=l220 sig_type=std_logic lab=VDDA}
T {nor2} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l221 sig_type=std_logic lab=selp}
C {lab_pin.sym} 180 -40 0 0 {name=l222 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 220 -10 0 1 {name=l223 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 -40 0 1 {name=l224 sig_type=std_logic lab=VSSA}
T {nor2} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l225 sig_type=std_logic lab=selp}
C {lab_pin.sym} 180 60 0 0 {name=l226 sig_type=std_logic lab=db}
C {lab_pin.sym} 220 90 0 1 {name=l227 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 60 0 1 {name=l228 sig_type=std_logic lab=VSSA}
T {nor2} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l229 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -140 0 0 {name=l230 sig_type=std_logic lab=selp}
C {lab_pin.sym} 420 -110 0 1 {name=l231 sig_type=std_logic lab=selpb}
C {lab_pin.sym} 420 -140 0 1 {name=l232 sig_type=std_logic lab=VDDA}
T {inverter} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l233 sig_type=std_logic lab=selpb}
C {lab_pin.sym} 380 -40 0 0 {name=l234 sig_type=std_logic lab=selp}
C {lab_pin.sym} 420 -10 0 1 {name=l235 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 -40 0 1 {name=l236 sig_type=std_logic lab=VSSA}
T {inverter} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l237 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -240 0 0 {name=l238 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 620 -210 0 1 {name=l239 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 -240 0 1 {name=l240 sig_type=std_logic lab=VDDA}
T {nor2} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l241 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 -140 0 0 {name=l242 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 -110 0 1 {name=l243 sig_type=std_logic lab=seln}
C {lab_pin.sym} 620 -140 0 1 {name=l244 sig_type=std_logic lab=VDDA}
T {nor2} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l245 sig_type=std_logic lab=seln}
C {lab_pin.sym} 580 -40 0 0 {name=l246 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 620 -10 0 1 {name=l247 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 -40 0 1 {name=l248 sig_type=std_logic lab=VSSA}
T {nor2} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l249 sig_type=std_logic lab=seln}
C {lab_pin.sym} 580 60 0 0 {name=l250 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 90 0 1 {name=l251 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 60 0 1 {name=l252 sig_type=std_logic lab=VSSA}
T {nor2} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l253 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 -140 0 0 {name=l254 sig_type=std_logic lab=seln}
C {lab_pin.sym} 820 -110 0 1 {name=l255 sig_type=std_logic lab=selnb}
C {lab_pin.sym} 820 -140 0 1 {name=l256 sig_type=std_logic lab=VDDA}
T {inverter} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l257 sig_type=std_logic lab=selnb}
C {lab_pin.sym} 780 -40 0 0 {name=l258 sig_type=std_logic lab=seln}
C {lab_pin.sym} 820 -10 0 1 {name=l259 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 -40 0 1 {name=l260 sig_type=std_logic lab=VSSA}
T {inverter} 840 -50 0 0 0.2 0.2 {}

T {estimated wire loads} 200 220 0 0 0.3 0.3 {}
C {capa.sym} 200 300 0 0 {name=cw_bip value=20f m=1}
C {lab_pin.sym} 200 270 0 0 {name=l261 sig_type=std_logic lab=bip}
C {lab_pin.sym} 200 330 0 0 {name=l262 sig_type=std_logic lab=VSSA}
C {capa.sym} 260 300 0 0 {name=cw_bin value=20f m=1}
C {lab_pin.sym} 260 270 0 0 {name=l263 sig_type=std_logic lab=bin}
C {lab_pin.sym} 260 330 0 0 {name=l264 sig_type=std_logic lab=VSSA}
C {capa.sym} 320 300 0 0 {name=cw_bdp value=25f m=1}
C {lab_pin.sym} 320 270 0 0 {name=l265 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 320 330 0 0 {name=l266 sig_type=std_logic lab=VSSA}
C {capa.sym} 380 300 0 0 {name=cw_bdn value=25f m=1}
C {lab_pin.sym} 380 270 0 0 {name=l267 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 380 330 0 0 {name=l268 sig_type=std_logic lab=VSSA}
C {capa.sym} 440 300 0 0 {name=cw_tp value=5f m=1}
C {lab_pin.sym} 440 270 0 0 {name=l269 sig_type=std_logic lab=tp}
C {lab_pin.sym} 440 330 0 0 {name=l270 sig_type=std_logic lab=VSSA}
C {capa.sym} 500 300 0 0 {name=cw_tn value=5f m=1}
C {lab_pin.sym} 500 270 0 0 {name=l271 sig_type=std_logic lab=tn}
C {lab_pin.sym} 500 330 0 0 {name=l272 sig_type=std_logic lab=VSSA}
C {capa.sym} 560 300 0 0 {name=cw_sump value=10f m=1}
C {lab_pin.sym} 560 270 0 0 {name=l273 sig_type=std_logic lab=sump}
C {lab_pin.sym} 560 330 0 0 {name=l274 sig_type=std_logic lab=VSSA}
C {capa.sym} 620 300 0 0 {name=cw_sumn value=10f m=1}
C {lab_pin.sym} 620 270 0 0 {name=l275 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 620 330 0 0 {name=l276 sig_type=std_logic lab=VSSA}
C {capa.sym} 680 300 0 0 {name=cw_x1p value=90f m=1}
C {lab_pin.sym} 680 270 0 0 {name=l277 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 680 330 0 0 {name=l278 sig_type=std_logic lab=VSSA}
C {capa.sym} 740 300 0 0 {name=cw_x1n value=90f m=1}
C {lab_pin.sym} 740 270 0 0 {name=l279 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 740 330 0 0 {name=l280 sig_type=std_logic lab=VSSA}
C {capa.sym} 800 300 0 0 {name=cw_op value=10f m=1}
C {lab_pin.sym} 800 270 0 0 {name=l281 sig_type=std_logic lab=op}
C {lab_pin.sym} 800 330 0 0 {name=l282 sig_type=std_logic lab=VSSA}
C {capa.sym} 860 300 0 0 {name=cw_on value=10f m=1}
C {lab_pin.sym} 860 270 0 0 {name=l283 sig_type=std_logic lab=on}
C {lab_pin.sym} 860 330 0 0 {name=l284 sig_type=std_logic lab=VSSA}
T {10% of each MIM on its bottom plate, 0.1 fF/um of route} 200 370 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feed-forward sum, p side} -40 -420 0 0 0.3 0.3 {}
T {feed-forward sum, n side} -40 120 0 0 0.3 0.3 {}
T {strongarm latch} 880 -240 0 0 0.3 0.3 {}
T {output buffers} 1660 -240 0 0 0.3 0.3 {}
T {sr latch} 2060 -100 0 0 0.3 0.3 {}
T {wire loads} -40 560 0 0 0.3 0.3 {}
T {Cff1 = 1 Cu, Cff2 = 2 Cu, unit instances} 360 -290 0 0 0.2 0.2 {}
T {top plates reset to VDDA in phi2e, so the nmos pair starts at full gate drive} 640 -290 0 0 0.2 0.2 {}
T {and the pmos reset passes VDDA with no threshold loss} 640 -270 0 0 0.2 0.2 {}
T {l=0.25u keeps the off current near 0.1 nA at ff_hot while the top plates hold the sum} 640 -150 0 0 0.2 0.2 {}
T {strobe window} 880 -560 0 0 0.3 0.3 {}
T {the clock generator raises the strobe as phi1e falls and drops it three gates after done,} 880 -540 0 0 0.2 0.2 {}
T {so the latch is reset right after its decision and in power-down} 880 -520 0 0 0.2 0.2 {}
T {4u/0.2u in two fingers; Minn 5% wider gives a designed offset of a few mV,} 1060 330 0 0 0.2 0.2 {}
T {so an exactly balanced input still decides d = 0 within the strobe} 1060 350 0 0 0.2 0.2 {}
T {2u tail: decisions within 1.7 ns at ss_cold, a balanced input included} 1240 450 0 0 0.2 0.2 {}
T {1u cross pair, 0.5u resets} 1340 100 0 0 0.2 0.2 {}
T {buffers give both latch outputs the same load, which the sr latch alone would make state-dependent} 1660 -220 0 0 0.2 0.2 {}
T {first stage 0.3u/0.6u to keep the latch nodes light, second 0.6u/1.2u} 1660 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -400 -370 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=x1p}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=x1n}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=x2p}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=x2n}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=phi1}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=phi1b}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=strobe}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=phi2}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=phi2b}
C {ipin.sym} -400 20 0 0 {name=p15 lab=phi2eb}
C {opin.sym} -400 50 0 0 {name=p16 lab=d}
C {opin.sym} -400 80 0 0 {name=p17 lab=db}
C {ipin.sym} -400 110 0 0 {name=p18 lab=pd}
C {opin.sym} -400 140 0 0 {name=p19 lab=done}
C {comparator_tg.sym} 0 -200 0 0 {name=xs1p}
C {lab_pin.sym} -40 -200 0 0 {name=l1 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 40 -200 0 1 {name=l2 sig_type=std_logic lab=bottom1_p}
C {lab_pin.sym} 0 -240 0 1 {name=l3 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 0 -160 0 1 {name=l4 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -20 -240 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {comparator_tg.sym} 200 -200 0 0 {name=xs2p}
C {lab_pin.sym} 160 -200 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 -200 0 1 {name=l8 sig_type=std_logic lab=bottom1_p}
C {lab_pin.sym} 200 -240 0 1 {name=l9 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 200 -160 0 1 {name=l10 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 180 -240 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -160 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {comparator_tg.sym} 0 -340 0 0 {name=xs3p}
C {lab_pin.sym} -40 -340 0 0 {name=l13 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 40 -340 0 1 {name=l14 sig_type=std_logic lab=bottom2_p}
C {lab_pin.sym} 0 -380 0 1 {name=l15 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 0 -300 0 1 {name=l16 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -20 -380 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {comparator_tg.sym} 200 -340 0 0 {name=xs4p}
C {lab_pin.sym} 160 -340 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 -340 0 1 {name=l20 sig_type=std_logic lab=bottom2_p}
C {lab_pin.sym} 200 -380 0 1 {name=l21 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 200 -300 0 1 {name=l22 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 180 -380 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l24 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C1p model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l25 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 400 -170 0 1 {name=l26 sig_type=std_logic lab=bottom1_p}
C {sg13g2_pr/cap_cmim.sym} 480 -200 0 0 {name=C2p model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l27 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 480 -170 0 1 {name=l28 sig_type=std_logic lab=bottom2_p}
C {sg13g2_pr/cap_cmim.sym} 560 -200 0 0 {name=C3p model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -230 0 1 {name=l29 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 560 -170 0 1 {name=l30 sig_type=std_logic lab=bottom2_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MRp l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 -200 0 0 {name=l32 sig_type=std_logic lab=phi2eb}
C {lab_pin.sym} 720 -170 0 1 {name=l33 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 720 -200 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {comparator_tg.sym} 0 200 0 0 {name=xs1n}
C {lab_pin.sym} -40 200 0 0 {name=l35 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 40 200 0 1 {name=l36 sig_type=std_logic lab=bottom1_n}
C {lab_pin.sym} 0 160 0 1 {name=l37 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 0 240 0 1 {name=l38 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -20 160 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 240 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {comparator_tg.sym} 200 200 0 0 {name=xs2n}
C {lab_pin.sym} 160 200 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 200 0 1 {name=l42 sig_type=std_logic lab=bottom1_n}
C {lab_pin.sym} 200 160 0 1 {name=l43 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 200 240 0 1 {name=l44 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 180 160 0 0 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 240 0 0 {name=l46 sig_type=std_logic lab=VSSA}
C {comparator_tg.sym} 0 340 0 0 {name=xs3n}
C {lab_pin.sym} -40 340 0 0 {name=l47 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 40 340 0 1 {name=l48 sig_type=std_logic lab=bottom2_n}
C {lab_pin.sym} 0 300 0 1 {name=l49 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 0 380 0 1 {name=l50 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -20 300 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 380 0 0 {name=l52 sig_type=std_logic lab=VSSA}
C {comparator_tg.sym} 200 340 0 0 {name=xs4n}
C {lab_pin.sym} 160 340 0 0 {name=l53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 340 0 1 {name=l54 sig_type=std_logic lab=bottom2_n}
C {lab_pin.sym} 200 300 0 1 {name=l55 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 200 380 0 1 {name=l56 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 180 300 0 0 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 380 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1n model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l59 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 400 230 0 1 {name=l60 sig_type=std_logic lab=bottom1_n}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=C2n model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l61 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 480 230 0 1 {name=l62 sig_type=std_logic lab=bottom2_n}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=C3n model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 170 0 1 {name=l63 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 560 230 0 1 {name=l64 sig_type=std_logic lab=bottom2_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MRn l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 200 0 0 {name=l66 sig_type=std_logic lab=phi2eb}
C {lab_pin.sym} 720 230 0 1 {name=l67 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 720 200 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mtail l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 400 0 0 {name=l70 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1220 430 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 400 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=Minp l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 250 0 1 {name=l73 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1080 280 0 0 {name=l74 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1120 310 0 1 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 280 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=Minn l=0.2u w=4.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 250 0 1 {name=l77 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1280 280 0 0 {name=l78 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1320 310 0 1 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 280 0 1 {name=l80 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=Mcrossn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l81 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1080 160 0 0 {name=l82 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1120 190 0 1 {name=l83 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1120 160 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=Mcrossn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l85 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1280 160 0 0 {name=l86 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1320 190 0 1 {name=l87 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1320 160 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 40 0 0 {name=Mcrossp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 40 0 0 {name=l90 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1120 70 0 1 {name=l91 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1120 40 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 40 0 0 {name=Mcrossp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 40 0 0 {name=l94 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1320 70 0 1 {name=l95 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1320 40 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 40 0 0 {name=Mresetn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 40 0 0 {name=l98 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 920 70 0 1 {name=l99 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 920 40 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 40 0 0 {name=Mresetp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 40 0 0 {name=l102 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1520 70 0 1 {name=l103 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1520 40 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=Mresetdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -100 0 0 {name=l106 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 920 -70 0 1 {name=l107 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 920 -100 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=Mresetdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 -100 0 0 {name=l110 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1520 -70 0 1 {name=l111 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1520 -100 0 1 {name=l112 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=Mbuf1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1680 -100 0 0 {name=l114 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1720 -70 0 1 {name=l115 sig_type=std_logic lab=latch_n_b}
C {lab_pin.sym} 1720 -100 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 20 0 0 {name=Mbuf1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -10 0 1 {name=l117 sig_type=std_logic lab=latch_n_b}
C {lab_pin.sym} 1680 20 0 0 {name=l118 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1720 50 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1720 20 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -100 0 0 {name=Mbuf2p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -130 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1830 -100 0 0 {name=l122 sig_type=std_logic lab=latch_n_b}
C {lab_pin.sym} 1870 -70 0 1 {name=l123 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1870 -100 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 20 0 0 {name=Mbuf2n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -10 0 1 {name=l125 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1830 20 0 0 {name=l126 sig_type=std_logic lab=latch_n_b}
C {lab_pin.sym} 1870 50 0 1 {name=l127 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1870 20 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 160 0 0 {name=Mbuf3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 1 {name=l129 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1680 160 0 0 {name=l130 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1720 190 0 1 {name=l131 sig_type=std_logic lab=latch_p_b}
C {lab_pin.sym} 1720 160 0 1 {name=l132 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 280 0 0 {name=Mbuf3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 250 0 1 {name=l133 sig_type=std_logic lab=latch_p_b}
C {lab_pin.sym} 1680 280 0 0 {name=l134 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1720 310 0 1 {name=l135 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1720 280 0 1 {name=l136 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 160 0 0 {name=Mbuf4p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 130 0 1 {name=l137 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1830 160 0 0 {name=l138 sig_type=std_logic lab=latch_p_b}
C {lab_pin.sym} 1870 190 0 1 {name=l139 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1870 160 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 280 0 0 {name=Mbuf4n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 250 0 1 {name=l141 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1830 280 0 0 {name=l142 sig_type=std_logic lab=latch_p_b}
C {lab_pin.sym} 1870 310 0 1 {name=l143 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1870 280 0 1 {name=l144 sig_type=std_logic lab=VSSA}
T {db side 0.8u, because with equal nands the operating point can rest at d = db = 0.6 V} 2060 260 0 0 0.2 0.2 {}
T {and draw 40 uA in power-down} 2060 280 0 0 0.2 0.2 {}
T {pd clears d in power-down, a defined state for the first decision after wake-up;} 2060 400 0 0 0.2 0.2 {}
T {0.6u nmos overpowers the nand's 0.8u/0.25u pmos when d was left high} 2060 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=Mclear l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l175 sig_type=std_logic lab=d}
C {lab_pin.sym} 2080 360 0 0 {name=l176 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 390 0 1 {name=l177 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 360 0 1 {name=l178 sig_type=std_logic lab=VSSA}
T {done: one side of the latch has fallen} 2060 440 0 0 0.2 0.2 {}
C {comparator_nand2.sym} 2100 500 0 0 {name=xdone wn=0.6u}
C {lab_pin.sym} 2060 490 0 0 {name=l300 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2060 510 0 0 {name=l301 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2140 500 0 1 {name=l302 sig_type=std_logic lab=done}
C {lab_pin.sym} 2100 460 0 1 {name=l303 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 540 0 1 {name=l304 sig_type=std_logic lab=VSSA}
C {comparator_nand2.sym} 2100 0 0 0 {name=xsr1 wn=0.6u}
C {lab_pin.sym} 2060 -10 0 0 {name=l145 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2060 10 0 0 {name=l146 sig_type=std_logic lab=db}
C {lab_pin.sym} 2140 0 0 1 {name=l147 sig_type=std_logic lab=d}
C {lab_pin.sym} 2100 -40 0 1 {name=l148 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 40 0 1 {name=l149 sig_type=std_logic lab=VSSA}
C {comparator_nand2.sym} 2100 200 0 0 {name=xsr2 wn=0.8u}
C {lab_pin.sym} 2060 190 0 0 {name=l150 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2060 210 0 0 {name=l151 sig_type=std_logic lab=d}
C {lab_pin.sym} 2140 200 0 1 {name=l152 sig_type=std_logic lab=db}
C {lab_pin.sym} 2100 160 0 1 {name=l153 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 240 0 1 {name=l154 sig_type=std_logic lab=VSSA}
C {capa.sym} 0 640 0 0 {name=cw_bottom1_p value=7f m=1}
C {lab_pin.sym} 0 610 0 1 {name=l155 sig_type=std_logic lab=bottom1_p}
C {lab_pin.sym} 0 670 0 1 {name=l156 sig_type=std_logic lab=VSSA}
C {capa.sym} 120 640 0 0 {name=cw_bottom2_p value=12f m=1}
C {lab_pin.sym} 120 610 0 1 {name=l157 sig_type=std_logic lab=bottom2_p}
C {lab_pin.sym} 120 670 0 1 {name=l158 sig_type=std_logic lab=VSSA}
C {capa.sym} 240 640 0 0 {name=cw_bottom1_n value=7f m=1}
C {lab_pin.sym} 240 610 0 1 {name=l159 sig_type=std_logic lab=bottom1_n}
C {lab_pin.sym} 240 670 0 1 {name=l160 sig_type=std_logic lab=VSSA}
C {capa.sym} 360 640 0 0 {name=cw_bottom2_n value=12f m=1}
C {lab_pin.sym} 360 610 0 1 {name=l161 sig_type=std_logic lab=bottom2_n}
C {lab_pin.sym} 360 670 0 1 {name=l162 sig_type=std_logic lab=VSSA}
C {capa.sym} 480 640 0 0 {name=cw_top_p value=3f m=1}
C {lab_pin.sym} 480 610 0 1 {name=l163 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 480 670 0 1 {name=l164 sig_type=std_logic lab=VSSA}
C {capa.sym} 600 640 0 0 {name=cw_top_n value=3f m=1}
C {lab_pin.sym} 600 610 0 1 {name=l165 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 600 670 0 1 {name=l166 sig_type=std_logic lab=VSSA}
C {capa.sym} 720 640 0 0 {name=cw_latch_n value=1f m=1}
C {lab_pin.sym} 720 610 0 1 {name=l167 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 720 670 0 1 {name=l168 sig_type=std_logic lab=VSSA}
C {capa.sym} 840 640 0 0 {name=cw_latch_p value=1f m=1}
C {lab_pin.sym} 840 610 0 1 {name=l169 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 840 670 0 1 {name=l170 sig_type=std_logic lab=VSSA}
C {capa.sym} 960 640 0 0 {name=cw_d value=3f m=1}
C {lab_pin.sym} 960 610 0 1 {name=l171 sig_type=std_logic lab=d}
C {lab_pin.sym} 960 670 0 1 {name=l172 sig_type=std_logic lab=VSSA}
C {capa.sym} 1080 640 0 0 {name=cw_db value=3f m=1}
C {lab_pin.sym} 1080 610 0 1 {name=l173 sig_type=std_logic lab=db}
C {lab_pin.sym} 1080 670 0 1 {name=l174 sig_type=std_logic lab=VSSA}
T {bottom plates carry 10% of the mim plus 20 um of route} -40 690 0 0 0.2 0.2 {}

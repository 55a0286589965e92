v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -400 -270 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=clk_en}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=done}
C {opin.sym} -400 -150 0 0 {name=p6 lab=phi1}
C {opin.sym} -400 -120 0 0 {name=p7 lab=phi1b}
C {opin.sym} -400 -90 0 0 {name=p8 lab=phi1e}
C {opin.sym} -400 -60 0 0 {name=p9 lab=phi2}
C {opin.sym} -400 -30 0 0 {name=p10 lab=phi2b}
C {opin.sym} -400 0 0 0 {name=p11 lab=phi2e}
C {opin.sym} -400 30 0 0 {name=p12 lab=phi2eb}
C {opin.sym} -400 60 0 0 {name=p13 lab=phi2d}
C {opin.sym} -400 90 0 0 {name=p14 lab=phi2db}
C {opin.sym} -400 120 0 0 {name=p15 lab=strobe}
T {requests} -40 -380 0 0 0.3 0.3 {}
C {clkgen_inv.sym} 0 -300 0 0 {name=xclkb wn=0.3u wp=0.5u}
C {lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 -300 0 1 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 0 -340 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 -260 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {clkgen_nand2.sym} 200 -300 0 0 {name=xreq2}
C {lab_pin.sym} 160 -310 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 160 -290 0 0 {name=l6 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 240 -300 0 1 {name=l7 sig_type=std_logic lab=req2_n}
C {lab_pin.sym} 200 -340 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 -260 0 1 {name=l9 sig_type=std_logic lab=VSSA}
T {logic 0.3u/0.5u, pmos l=0.25u for power-down leakage} 160 -340 0 0 0.2 0.2 {}
T {phi1: starts when clk is high and phi2 has been low for the gap} -40 -80 0 0 0.3 0.3 {}
C {clkgen_nand3.sym} 0 0 0 0 {name=xstart1}
C {lab_pin.sym} -40 -20 0 0 {name=l10 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} -40 20 0 0 {name=l12 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 40 0 0 1 {name=l13 sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 0 -40 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 40 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 200 0 0 0 {name=xdrive1e wn=0.5u wp=1u}
C {lab_pin.sym} 160 0 0 0 {name=l16 sig_type=std_logic lab=phi1e_n}
C {lab_pin.sym} 240 0 0 1 {name=l17 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 200 -40 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 40 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 400 0 0 0 {name=xdrive1b wn=0.4u wp=0.8u}
C {lab_pin.sym} 360 0 0 0 {name=l20 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 440 0 0 1 {name=l21 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 400 -40 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 40 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 600 0 0 0 {name=xdrive1 wn=0.4u wp=0.8u}
C {lab_pin.sym} 560 0 0 0 {name=l24 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 640 0 0 1 {name=l25 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 600 -40 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 40 0 1 {name=l27 sig_type=std_logic lab=VSSA}
T {phi1b and phi1 hang off phi1e, one and two stages behind it, so the early phase opens first} 160 40 0 0 0.2 0.2 {}
C {clkgen_ramp.sym} 200 160 0 0 {name=xgap1 length=175u}
C {lab_pin.sym} 160 160 0 0 {name=l28 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 240 160 0 1 {name=l29 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 200 120 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 200 0 1 {name=l31 sig_type=std_logic lab=VSSA}
T {the ramp node drives only the top of the nand3 stack, the last input to arrive} 160 200 0 0 0.2 0.2 {}
T {phi2: the same, on clk low and phi1} -40 320 0 0 0.3 0.3 {}
C {clkgen_nand3.sym} 0 400 0 0 {name=xstart2}
C {lab_pin.sym} -40 380 0 0 {name=l32 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} -40 400 0 0 {name=l33 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -40 420 0 0 {name=l34 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 40 400 0 1 {name=l35 sig_type=std_logic lab=phi2e_n}
C {lab_pin.sym} 0 360 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 440 0 1 {name=l37 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 200 400 0 0 {name=xdrive2e wn=0.5u wp=1u}
C {lab_pin.sym} 160 400 0 0 {name=l38 sig_type=std_logic lab=phi2e_n}
C {lab_pin.sym} 240 400 0 1 {name=l39 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 200 360 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 440 0 1 {name=l41 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 400 400 0 0 {name=xdrive2eb wn=0.3u wp=0.5u}
C {lab_pin.sym} 360 400 0 0 {name=l42 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 440 400 0 1 {name=l43 sig_type=std_logic lab=phi2eb}
C {lab_pin.sym} 400 360 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 440 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 600 400 0 0 {name=xdrive2b wn=0.4u wp=0.8u}
C {lab_pin.sym} 560 400 0 0 {name=l46 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 640 400 0 1 {name=l47 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 600 360 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 440 0 1 {name=l49 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 800 400 0 0 {name=xdrive2 wn=0.4u wp=0.8u}
C {lab_pin.sym} 760 400 0 0 {name=l50 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 840 400 0 1 {name=l51 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 800 360 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 440 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {clkgen_ramp.sym} 200 560 0 0 {name=xgap2 length=175u}
C {lab_pin.sym} 160 560 0 0 {name=l54 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 240 560 0 1 {name=l55 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 200 520 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 600 0 1 {name=l57 sig_type=std_logic lab=VSSA}
T {decision held} -40 720 0 0 0.3 0.3 {}
C {clkgen_inv.sym} 0 660 0 0 {name=xen_n wn=0.3u wp=0.5u}
C {lab_pin.sym} -40 660 0 0 {name=l58 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 40 660 0 1 {name=l59 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 0 620 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 700 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {clkgen_nor3.sym} 0 800 0 0 {name=xheld_n}
C {lab_pin.sym} -40 790 0 0 {name=l62 sig_type=std_logic lab=done}
C {lab_pin.sym} -40 800 0 0 {name=l63 sig_type=std_logic lab=held}
C {lab_pin.sym} -40 810 0 0 {name=l64 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 40 800 0 1 {name=l65 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 0 760 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 840 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {clkgen_nor2.sym} 200 800 0 0 {name=xheld}
C {lab_pin.sym} 160 790 0 0 {name=l68 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 160 810 0 0 {name=l69 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 240 800 0 1 {name=l70 sig_type=std_logic lab=held}
C {lab_pin.sym} 200 760 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 840 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {set by the comparator's done and in power-down, cleared while phi1e is high, so no strobe} 160 840 0 0 0.2 0.2 {}
T {fires before the first phi1 after enable} 160 860 0 0 0.2 0.2 {}
T {strobe and late phase} -40 940 0 0 0.3 0.3 {}
C {clkgen_nor3.sym} 0 1020 0 0 {name=xstrobe}
C {lab_pin.sym} -40 1010 0 0 {name=l73 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -40 1020 0 0 {name=l74 sig_type=std_logic lab=req2_n}
C {lab_pin.sym} -40 1030 0 0 {name=l75 sig_type=std_logic lab=held}
C {lab_pin.sym} 40 1020 0 1 {name=l76 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 0 980 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 1060 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {clkgen_nand2.sym} 200 1020 0 0 {name=xlate}
C {lab_pin.sym} 160 1010 0 0 {name=l79 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 160 1030 0 0 {name=l80 sig_type=std_logic lab=held}
C {lab_pin.sym} 240 1020 0 1 {name=l81 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 200 980 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 1060 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {clkgen_inv.sym} 400 1020 0 0 {name=xdrive2d wn=0.3u wp=0.5u}
C {lab_pin.sym} 360 1020 0 0 {name=l84 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 440 1020 0 1 {name=l85 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 400 980 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 1060 0 1 {name=l87 sig_type=std_logic lab=VSSA}
T {the strobe rises as phi1e falls, while phi1 still holds x1 and x2 on the feed-forward capacitors, and ends three gates} 160 1060 0 0 0.2 0.2 {}
T {after done, so the latch is reset before anything else switches; phi2d waits for the decision as well as for phi2} 160 1080 0 0 0.2 0.2 {}
T {wire loads} -40 1120 0 0 0.3 0.3 {}
C {capa.sym} 0 1200 0 0 {name=cw_clk value=2f m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l88 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 1230 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {capa.sym} 120 1200 0 0 {name=cw_phi1b value=5f m=1}
C {lab_pin.sym} 120 1170 0 1 {name=l90 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 120 1230 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {capa.sym} 240 1200 0 0 {name=cw_phi2b value=5f m=1}
C {lab_pin.sym} 240 1170 0 1 {name=l92 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 240 1230 0 1 {name=l93 sig_type=std_logic lab=VSSA}
C {capa.sym} 360 1200 0 0 {name=cw_phi2db value=5f m=1}
C {lab_pin.sym} 360 1170 0 1 {name=l94 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 360 1230 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {capa.sym} 480 1200 0 0 {name=cw_clk_en value=3f m=1}
C {lab_pin.sym} 480 1170 0 1 {name=l96 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 480 1230 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {capa.sym} 600 1200 0 0 {name=cw_strobe value=5f m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l98 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 600 1230 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {capa.sym} 720 1200 0 0 {name=cw_done value=5f m=1}
C {lab_pin.sym} 720 1170 0 1 {name=l100 sig_type=std_logic lab=done}
C {lab_pin.sym} 720 1230 0 1 {name=l101 sig_type=std_logic lab=VSSA}

* monitor adc core: analog blocks as transistors, sequencer rtl through d_cosim

.subckt adc_core VDDA VSSA VDDD VSSD VIN VREFP VREFN VCM CLK EN RST_N
+ CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY

* bias and phases
xbias VDDA VSSA pd vbp vbpc vfold vbn bias
xclkgen VDDA VSSA CLK clk_en done phi1 phi1b phi1e phi2 phi2b phi2e phi2eb phi2d phi2db strobe clkgen

* loop
xint1 VDDA VSSA VIN VCM VREFP VREFN d db phi1 phi1b phi1e phi2 phi2b phi2e phi2d phi2db int_reset
+ vbp vbpc vfold vbn sum1p sum1n x1p x1n x1p x1n cm1 cm1 integrator1
xint2 VDDA VSSA x1p x1n VCM phi1 phi1b phi1e phi2 phi2b phi2e int_reset
+ vbp vbpc vfold vbn sum2p sum2n x2p x2n x2p x2n cm2 cm2 integrator2
xcmp VDDA VSSA x1p x1n x2p x2n VCM phi1 phi1b strobe phi2 phi2b phi2eb d db pd done comparator

* sequencer
* One threshold a bridge: with a band between in_low and in_high a clock edge passes through x,
* and Verilog counts 0 -> x -> 1 as two rising edges.
abits_in [RST_N EN CLK] [rst_bit en_bit clk_bit] logic_in
abit_d [d] [d_bit] analog_in
aseq [rst_bit en_bit d_bit clk_bit] [pd_bit clk_en_bit int_reset_bit ready_bit
+ code11_bit code10_bit code9_bit code8_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit] sequencer
alevels [pd_bit clk_en_bit int_reset_bit ready_bit
+ code11_bit code10_bit code9_bit code8_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit]
+ [pd clk_en int_reset READY CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] logic_out

.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)
.model analog_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=5f t_rise=500p t_fall=500p)
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=300p)

.ends adc_core

* supplies, references and input of a whole-circuit run

* vdd, vddd and vin are the run's parameters, set by signoff

* accurate settings: looser charge or truncation tolerances let a decided latch flip inside one
* long step while the strobe is high (Design notes, Whole-circuit runs)
.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e12
.include ../spice/adc_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_source vrefp_source 0 1.0
rrefp vrefp_source vrefp 50
vrefn_source vrefn_source 0 0.1
rrefn vrefn_source vrefn 50
vcm_source vcm_source 0 0.55
rcm vcm_source vcm 50
vin_source vin_source 0 {vin}
rin vin_source vin 1k

ven en_source 0 pwl(0 0 1u 0 1.002u {vddd} {en_fall} {vddd} {en_fall + 2n} 0)
ren en_source en 100
vrst rst_source 0 pwl(0 0 0.2u 0 0.202u {vddd})
rrst rst_source rst_n 100

xadc vdda 0 vddd 0 vin vrefp vrefn vcm clk en rst_n
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ready adc_core

* clock rises at 0.25 us + k us, so whole-microsecond samples fall in phi2
* 2 ns edges drawn with a corner every 0.5 ns: each corner is a breakpoint, so no step inside an
* edge is longer than 0.5 ns
vclk clk_source 0 pwl(0 0 0.25u 0 0.2505u {vddd*0.25} 0.251u {vddd*0.5} 0.2515u {vddd*0.75} 0.252u {vddd}
+ 0.75u {vddd} 0.7505u {vddd*0.75} 0.751u {vddd*0.5} 0.7515u {vddd*0.25} 0.752u 0 1.25u 0) r=0.25u
rclk clk_source clk 100

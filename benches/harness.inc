* Whole-circuit harness: supplies, reference, clock and the nco under d_cosim
.param tco=0.29n
.param tedge=50p
.param period=1n
.param trelease=2n

* supplies, each rail through 0.5 ohm and 1 nH
VDDA vdda_pin 0 {vdd}
RDDA vdda_pin vdda_l 0.5
LDDA vdda_l vdda 1n
VSSA vssa_pin 0 0
RSSA vssa_pin vssa_l 0.5
LSSA vssa_l vssa 1n
VDDD vddd_pin 0 {vdd}
RDDD vddd_pin vddd_l 0.5
LDDD vddd_l vddd 1n
VSSD vssd_pin 0 0
RSSD vssd_pin vssd_l 0.5
LSSD vssd_l vssd 1n
VREF vref 0 {vdd/2}

* 1 GHz clock from 50 ohm with 50 ps edges, first rising edge at 0.5 ns
VCLK clk_src 0 PULSE(0 {vdd} {period/2} {tedge} {tedge} {period/2-tedge} {period})
RCLK clk_src clk 50

* reset held over the first rising edges, FCW 128
VRST rst_src 0 PWL(0 0 {trelease} 0 {trelease+tedge} {vdd})
RRST rst_src rst_n 50
RHI vddd fcw_hi 50
RLO vssd fcw_lo 50

* The conversion bench replaces the tco estimate with the flow's clock-to-output for the corner
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tedge} t_fall={tedge}
.model nco_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/nco_cosim.vvp"] delay={tco}
ABIN [clk_nco rst_n fcw_lo fcw_lo fcw_hi fcw_lo fcw_lo fcw_lo fcw_lo fcw_lo fcw_lo fcw_lo]
+ [d_clk d_rst_n d_fcw9 d_fcw8 d_fcw7 d_fcw6 d_fcw5 d_fcw4 d_fcw3 d_fcw2 d_fcw1 d_fcw0] bridge_in
ANCO [d_clk d_rst_n d_fcw9 d_fcw8 d_fcw7 d_fcw6 d_fcw5 d_fcw4 d_fcw3 d_fcw2 d_fcw1 d_fcw0]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] nco_rtl
ABOUT [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [code7 code6 code5 code4 code3 code2 code1 code0] bridge_out

XMIX rf_in out_p out_n vref clk code0 code1 code2 code3 code4 code5 code6 code7
+ clk_nco vdda vssa vddd vssd mixer


* Every driver flop starts at code +0, the state that reset leaves (bits 0 to 5 and the split
* unit on out_n, bit 6 on out_p).
* The latch pulls fade with a 30 ps time constant, because a step or a kinked release stops
* the slow corner with "timestep too small".
.param hold_code=0 hold_sign=0 hold_fade=30p
.include $ROOT/benches/hold.inc

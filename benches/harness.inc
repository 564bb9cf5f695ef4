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

* tco is the nco clock-to-output, an estimate until the flow reports it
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


* Every driver flop starts at code 0 (all slices to xd), the state that reset leaves.
* Without this the op leaves the slave latches metastable, and the step out of that state
* kicks the AC-coupled gate, which then takes microseconds to recover. The 1 kohm pulls
* act in the op and fade with a 30 ps time constant, because a step or a kinked release
* stops the slow corner with "timestep too small".
BI0pA xmix.xdrv0.x1.xfp.sa 0 I=(v(xmix.xdrv0.x1.xfp.sa) - {vdd})/1k*exp(-time/30p)
BI0pB xmix.xdrv0.x1.xfp.sb 0 I=v(xmix.xdrv0.x1.xfp.sb)/1k*exp(-time/30p)
BI0nA xmix.xdrv0.x1.xfn.sa 0 I=(v(xmix.xdrv0.x1.xfn.sa) - {vdd})/1k*exp(-time/30p)
BI0nB xmix.xdrv0.x1.xfn.sb 0 I=v(xmix.xdrv0.x1.xfn.sb)/1k*exp(-time/30p)
BI0dA xmix.xdrv0.x1.xfd.sa 0 I=v(xmix.xdrv0.x1.xfd.sa)/1k*exp(-time/30p)
BI0dB xmix.xdrv0.x1.xfd.sb 0 I=(v(xmix.xdrv0.x1.xfd.sb) - {vdd})/1k*exp(-time/30p)
BI1pA xmix.xdrv1.x1.xfp.sa 0 I=(v(xmix.xdrv1.x1.xfp.sa) - {vdd})/1k*exp(-time/30p)
BI1pB xmix.xdrv1.x1.xfp.sb 0 I=v(xmix.xdrv1.x1.xfp.sb)/1k*exp(-time/30p)
BI1nA xmix.xdrv1.x1.xfn.sa 0 I=(v(xmix.xdrv1.x1.xfn.sa) - {vdd})/1k*exp(-time/30p)
BI1nB xmix.xdrv1.x1.xfn.sb 0 I=v(xmix.xdrv1.x1.xfn.sb)/1k*exp(-time/30p)
BI1dA xmix.xdrv1.x1.xfd.sa 0 I=v(xmix.xdrv1.x1.xfd.sa)/1k*exp(-time/30p)
BI1dB xmix.xdrv1.x1.xfd.sb 0 I=(v(xmix.xdrv1.x1.xfd.sb) - {vdd})/1k*exp(-time/30p)
BI2pA xmix.xdrv2.x1.xfp.sa 0 I=(v(xmix.xdrv2.x1.xfp.sa) - {vdd})/1k*exp(-time/30p)
BI2pB xmix.xdrv2.x1.xfp.sb 0 I=v(xmix.xdrv2.x1.xfp.sb)/1k*exp(-time/30p)
BI2nA xmix.xdrv2.x1.xfn.sa 0 I=(v(xmix.xdrv2.x1.xfn.sa) - {vdd})/1k*exp(-time/30p)
BI2nB xmix.xdrv2.x1.xfn.sb 0 I=v(xmix.xdrv2.x1.xfn.sb)/1k*exp(-time/30p)
BI2dA xmix.xdrv2.x1.xfd.sa 0 I=v(xmix.xdrv2.x1.xfd.sa)/1k*exp(-time/30p)
BI2dB xmix.xdrv2.x1.xfd.sb 0 I=(v(xmix.xdrv2.x1.xfd.sb) - {vdd})/1k*exp(-time/30p)
BI3pA xmix.xdrv3.x1.xfp.sa 0 I=(v(xmix.xdrv3.x1.xfp.sa) - {vdd})/1k*exp(-time/30p)
BI3pB xmix.xdrv3.x1.xfp.sb 0 I=v(xmix.xdrv3.x1.xfp.sb)/1k*exp(-time/30p)
BI3nA xmix.xdrv3.x1.xfn.sa 0 I=(v(xmix.xdrv3.x1.xfn.sa) - {vdd})/1k*exp(-time/30p)
BI3nB xmix.xdrv3.x1.xfn.sb 0 I=v(xmix.xdrv3.x1.xfn.sb)/1k*exp(-time/30p)
BI3dA xmix.xdrv3.x1.xfd.sa 0 I=v(xmix.xdrv3.x1.xfd.sa)/1k*exp(-time/30p)
BI3dB xmix.xdrv3.x1.xfd.sb 0 I=(v(xmix.xdrv3.x1.xfd.sb) - {vdd})/1k*exp(-time/30p)
BI4pA xmix.xdrv4.x1.xfp.sa 0 I=(v(xmix.xdrv4.x1.xfp.sa) - {vdd})/1k*exp(-time/30p)
BI4pB xmix.xdrv4.x1.xfp.sb 0 I=v(xmix.xdrv4.x1.xfp.sb)/1k*exp(-time/30p)
BI4nA xmix.xdrv4.x1.xfn.sa 0 I=(v(xmix.xdrv4.x1.xfn.sa) - {vdd})/1k*exp(-time/30p)
BI4nB xmix.xdrv4.x1.xfn.sb 0 I=v(xmix.xdrv4.x1.xfn.sb)/1k*exp(-time/30p)
BI4dA xmix.xdrv4.x1.xfd.sa 0 I=v(xmix.xdrv4.x1.xfd.sa)/1k*exp(-time/30p)
BI4dB xmix.xdrv4.x1.xfd.sb 0 I=(v(xmix.xdrv4.x1.xfd.sb) - {vdd})/1k*exp(-time/30p)
BI5pA xmix.xdrv5.x1.xfp.sa 0 I=(v(xmix.xdrv5.x1.xfp.sa) - {vdd})/1k*exp(-time/30p)
BI5pB xmix.xdrv5.x1.xfp.sb 0 I=v(xmix.xdrv5.x1.xfp.sb)/1k*exp(-time/30p)
BI5nA xmix.xdrv5.x1.xfn.sa 0 I=(v(xmix.xdrv5.x1.xfn.sa) - {vdd})/1k*exp(-time/30p)
BI5nB xmix.xdrv5.x1.xfn.sb 0 I=v(xmix.xdrv5.x1.xfn.sb)/1k*exp(-time/30p)
BI5dA xmix.xdrv5.x1.xfd.sa 0 I=v(xmix.xdrv5.x1.xfd.sa)/1k*exp(-time/30p)
BI5dB xmix.xdrv5.x1.xfd.sb 0 I=(v(xmix.xdrv5.x1.xfd.sb) - {vdd})/1k*exp(-time/30p)
BI6pA xmix.xdrv6.x1.xfp.sa 0 I=(v(xmix.xdrv6.x1.xfp.sa) - {vdd})/1k*exp(-time/30p)
BI6pB xmix.xdrv6.x1.xfp.sb 0 I=v(xmix.xdrv6.x1.xfp.sb)/1k*exp(-time/30p)
BI6nA xmix.xdrv6.x1.xfn.sa 0 I=(v(xmix.xdrv6.x1.xfn.sa) - {vdd})/1k*exp(-time/30p)
BI6nB xmix.xdrv6.x1.xfn.sb 0 I=v(xmix.xdrv6.x1.xfn.sb)/1k*exp(-time/30p)
BI6dA xmix.xdrv6.x1.xfd.sa 0 I=v(xmix.xdrv6.x1.xfd.sa)/1k*exp(-time/30p)
BI6dB xmix.xdrv6.x1.xfd.sb 0 I=(v(xmix.xdrv6.x1.xfd.sb) - {vdd})/1k*exp(-time/30p)

nco under d_cosim, code nets against the FCW 128 walk

* tco is the nco clock-to-output at typical, an estimate until the flow reports it
.param tco=0.29n
.param tedge=50p
.param period=1n
.param tclock=0.5n
.param trelease={tclock + 1.5*period}
.csparam period={period}
.csparam tfirst={tclock + 2*period + tedge/2}
.csparam threshold={vdd/2}

* Supplies
Vddd vddd_pin 0 {vdd}
Rddd vddd_pin vddd_l 0.5
Lddd vddd_l vddd 1n
Vssd vssd_pin 0 0
Rssd vssd_pin vssd_l 0.5
Lssd vssd_l vssd 1n
* about 0.6 pF, for the load inverters' crossover current
XCdec vddd vssd cap_cmim w=20u l=20u

* Clock, reset and FCW 128
Vclk clk_src 0 PULSE(0 {vdd} {tclock} {tedge} {tedge} {period/2-tedge} {period})
Rclk clk_src clk 50
* Cwire_clk: 100 um of clock route at about 0.2 fF/um
Cwire_clk clk 0 20f
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+tedge} {vdd})
Rrst rst_src rst_n 50
Rtie_hi vddd fcw_hi 50
Rtie_lo vssd fcw_lo 50
* Cwire_rst, Cwire_fcw: 25 and 20 um of route at about 0.2 fF/um
Cwire_rst rst_n 0 5f
Cwire_fcw_hi fcw_hi 0 4f
Cwire_fcw_lo fcw_lo 0 4f

* Bridges and the nco
* Every bridge and the d_cosim get explicit delays, because XSPICE defaults to 1 ns.
* An unknown code bit leaves its bridge at mid-rail, where the check below counts it.
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tedge} t_fall={tedge}
.model nco_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/nco_cosim.vvp"] delay={tco}
Abridge_in [clk rst_n fcw_lo fcw_lo fcw_hi fcw_lo fcw_lo fcw_lo fcw_lo fcw_lo fcw_lo fcw_lo]
+ [d_clk d_rst_n d_fcw9 d_fcw8 d_fcw7 d_fcw6 d_fcw5 d_fcw4 d_fcw3 d_fcw2 d_fcw1 d_fcw0] bridge_in
Anco [d_clk d_rst_n d_fcw9 d_fcw8 d_fcw7 d_fcw6 d_fcw5 d_fcw4 d_fcw3 d_fcw2 d_fcw1 d_fcw0]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] nco_rtl
Abridge_out [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [code7 code6 code5 code4 code3 code2 code1 code0] bridge_out

* Code loads
* Cwire_code: 30 um of route to a driver flop at about 0.2 fF/um
XL7 code7 vddd vssd codeload
XL6 code6 vddd vssd codeload
XL5 code5 vddd vssd codeload
XL4 code4 vddd vssd codeload
XL3 code3 vddd vssd codeload
XL2 code2 vddd vssd codeload
XL1 code1 vddd vssd codeload
XL0 code0 vddd vssd codeload
Cwire_code7 code7 0 6f
Cwire_code6 code6 0 6f
Cwire_code5 code5 0 6f
Cwire_code4 code4 0 6f
Cwire_code3 code3 0 6f
Cwire_code2 code2 0 6f
Cwire_code1 code1 0 6f
Cwire_code0 code0 0 6f

.options method=gear reltol=1e-4
.save v(vddd) v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 5p 24n

* Clock to code6, which first rises with code 90 on the third edge after the release
meas tran code_delay trig v(clk) val=$&threshold rise=5 targ v(code6) val=$&threshold rise=1
let code_delay_ns = code_delay * 1e9
print code_delay_ns

* Code after each rising edge, sampled on the falling edge that follows
linearize v(vddd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let half = v(vddd) / 2
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half)
let code = code + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half)

* A bit within a quarter supply of mid-rail is no level, as an unknown nco output gives
let band = (half / 2)^2
let unsure = ((v(code0) - half)^2 lt band) + ((v(code1) - half)^2 lt band) + ((v(code2) - half)^2 lt band)
let unsure = unsure + ((v(code3) - half)^2 lt band) + ((v(code4) - half)^2 lt band) + ((v(code5) - half)^2 lt band)
let unsure = unsure + ((v(code6) - half)^2 lt band) + ((v(code7) - half)^2 lt band)

* Two cycles of pipeline fill, then the FCW 128 walk
compose expected values 0 0 90 127 90 128 218 255 218 0 90 127 90 128 218 255 218 0 90 127
let step = time[1] - time[0]
let code_errors = 0
let k = 0
while k < length(expected)
  let i = floor((tfirst + k * period + period / 2) / step + 0.5)
  if code[i] ne expected[k] or unsure[i] gt 0
    let code_errors = code_errors + 1
    let seen = code[i]
    let wanted = expected[k]
    echo cycle $&k code $&seen expected $&wanted
  end
  let k = k + 1
end
print code_errors
.endc
.end

* Supply step of 30 mV on vdda, code 127 held and the clock stopped
.param vdd={vdd} step=30m tstep=1u tedge=1n
.param hold_code=127 hold_sign=0 hold_fade=1
.include $ROOT/cells/driver.sp
.include $ROOT/cells/bank.sp
.include $ROOT/cells/mixer.sp

* supplies, each rail through 0.5 ohm and 1 nH, vdda stepping up and back down
VDDA vdda_pin 0 PWL(0 {vdd} {tstep} {vdd} {tstep+tedge} {vdd+step} {3*tstep} {vdd+step}
+ {3*tstep+tedge} {vdd})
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

* RF source at rest, clock stopped low, code pins at rest
RRF rf_in 0 50
RCLK clk 0 50
RC0 code0 0 1k
RC1 code1 0 1k
RC2 code2 0 1k
RC3 code3 0 1k
RC4 code4 0 1k
RC5 code5 0 1k
RC6 code6 0 1k
RC7 code7 0 1k

XMIX rf_in out_p out_n vref clk code0 code1 code2 code3 code4 code5 code6 code7
+ clk_nco vdda vssa vddd vssd mixer
.include $ROOT/benches/hold.inc

.options method=gear reltol=1e-4 rshunt=1e9
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
save v(out_p) v(out_n) v(vdda) v(xmix.g)
+ v(xmix.xbank.xb6_0.gn) v(xmix.xbank.xb6_0.cnp) v(xmix.xbank.xb6_0.gp) v(xmix.xbank.xb6_0.cpp)
+ @n.xmix.xbank.xb6_0.xmn.nsg13_lv_nmos[vdss] @n.xmix.xbank.xb6_0.xcnp.nsg13_lv_nmos[vdss]
+ @n.xmix.xbank.xb6_0.xmp.nsg13_lv_pmos[vdss] @n.xmix.xbank.xb6_0.xcpp.nsg13_lv_pmos[vdss]
tran 2n 5u 0 5n

* saturation margin of every gm device and cascode of a bit-6 slice steered to out_p
let m_gn = v(xmix.xbank.xb6_0.gn) - @n.xmix.xbank.xb6_0.xmn.nsg13_lv_nmos[vdss]
let m_cn = v(out_p) - v(xmix.xbank.xb6_0.cnp) - @n.xmix.xbank.xb6_0.xcnp.nsg13_lv_nmos[vdss]
let m_gp = v(vdda) - v(xmix.xbank.xb6_0.gp) - @n.xmix.xbank.xb6_0.xmp.nsg13_lv_pmos[vdss]
let m_cp = v(xmix.xbank.xb6_0.cpp) - v(out_p) - @n.xmix.xbank.xb6_0.xcpp.nsg13_lv_pmos[vdss]
compose worst values vecmin(m_gn) vecmin(m_cn) vecmin(m_gp) vecmin(m_cp)
let step_margin_mv = 1e3*vecmin(worst)

* excursions from the settled state just before the step
let cm = (v(out_p) + v(out_n))/2
meas tran cm_rest find cm at=0.95u
meas tran out_rest find v(out_p) at=0.95u
let cm_dev = abs(cm - cm_rest)
let out_dev = abs(v(out_p) - out_rest)
let step_cm_mv = 1e3*vecmax(cm_dev)
let step_out_mv = 1e3*vecmax(out_dev)

* recovery: last time out_p is more than 5 mV from rest after the up step
meas tran t_back when out_dev=5m cross=last from=1u to=2.9u
let step_recovery_ns = (t_back - 1u)*1e9
print step_margin_mv step_cm_mv step_out_mv step_recovery_ns
.endc
.end

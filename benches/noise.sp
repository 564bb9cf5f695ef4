* DSB noise estimate from .noise at the eight static codes of FCW 128
.param vdd={vdd}
.param code=0 sign=0
.func bit(c, k) {floor(c/2^k) - 2*floor(c/2^(k+1))}
.include $ROOT/cells/driver.sp
.include $ROOT/cells/bank.sp
.include $ROOT/cells/mixer.sp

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

* RF source, and the clock held low so every driver flop holds its code
VRF rf_src 0 DC 0 AC 1
RRF rf_src rf_in 50
RCLK clk 0 50
VC0 code0 0 {vdd*bit(code,0)}
VC1 code1 0 {vdd*bit(code,1)}
VC2 code2 0 {vdd*bit(code,2)}
VC3 code3 0 {vdd*bit(code,3)}
VC4 code4 0 {vdd*bit(code,4)}
VC5 code5 0 {vdd*bit(code,5)}
VC6 code6 0 {vdd*bit(code,6)}
VC7 code7 0 {vdd*sign}

* Each driver's slave latch is held at its code, because the op would otherwise leave it
* metastable with the clock stopped.
.param hold_code={code} hold_sign={sign} hold_fade=1
.include $ROOT/benches/hold.inc

XMIX rf_in out_p out_n vref clk code0 code1 code2 code3 code4 code5 code6 code7
+ clk_nco vdda vssa vddd vssd mixer

.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
foreach sg 0 1
  foreach cd 0 90 127 90
    alterparam code = $cd
    alterparam sign = $sg
    alterparam hold_code = $cd
    alterparam hold_sign = $sg
    reset
    noise v(out_p, out_n) vrf lin 1 12.5meg 12.5meg 1
    echo "static code $cd sign $sg total $&onoise_spectrum source $&onoise_rrf"
    destroy all
  end
end
.endc
.end

* Start-up of the slice bias from a supply ramp, against the live operating point
.param vdd={vdd}
.param tramp=10u
.param tstop=70u
.param tol=5m
.csparam tol={tol}
.csparam vfull={vdd}
.csparam vhalf={vdd/2}
.csparam tr={tramp}
.include $ROOT/cells/driver.sp
.include $ROOT/cells/bank.sp
.include $ROOT/cells/mixer.sp

* supplies ramp from 0 V through 0.5 ohm and 1 nH per rail, no clock
VDDA vdda_pin 0 PWL(0 0 {tramp} {vdd})
RDDA vdda_pin vdda_l 0.5
LDDA vdda_l vdda 1n
VSSA vssa 0 0
VDDD vddd_pin 0 PWL(0 0 {tramp} {vdd})
RDDD vddd_pin vddd_l 0.5
LDDD vddd_l vddd 1n
VSSD vssd 0 0
VREF vref 0 PWL(0 0 {tramp} {vdd/2})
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

* With no clock the driver flops would power up anywhere. Each slave latch is held at the
* reset state (code +0) through 1 kohm, in the live op and the ramp alike,
* so both draw the same supply current.
.param hold_code=0 hold_sign=0 hold_fade=1
.include $ROOT/benches/hold.inc

.options method=gear reltol=1e-4
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
* live operating point first, with every supply at its full value
alter @vdda[pwl] = [ 0 $&vfull 1 $&vfull ]
alter @vddd[pwl] = [ 0 $&vfull 1 $&vfull ]
alter @vref[pwl] = [ 0 $&vhalf 1 $&vhalf ]
op
let g_live = v(xmix.g)
let vcn_live = v(xmix.vcn)
let vcp_live = v(xmix.vcp)
let bank_live = i(vdda)
let cm_live = (v(out_p) + v(out_n))/2
echo "live g $&g_live vcn $&vcn_live vcp $&vcp_live supply $&bank_live cm $&cm_live"

* then the ramp from 0 V
alter @vdda[pwl] = [ 0 0 $&tr $&vfull ]
alter @vddd[pwl] = [ 0 0 $&tr $&vfull ]
alter @vref[pwl] = [ 0 0 $&tr $&vhalf ]
save v(xmix.g) v(xmix.vcn) v(xmix.vcp) v(out_p) v(out_n) i(vdda)
tran 10n 70u 0 100n
let eg = abs(v(xmix.g) - op1.g_live)
let ecn = abs(v(xmix.vcn) - op1.vcn_live)
let ecp = abs(v(xmix.vcp) - op1.vcp_live)
let ebank = abs(i(vdda)/op1.bank_live - 1)
let ecm = abs((v(out_p) + v(out_n))/2 - op1.cm_live)

* settling time of each quantity: its last crossing of the band, if it ends inside it
let band = tol
let bandi = 0.01
meas tran t_g when eg=band cross=last
meas tran t_vcn when ecn=band cross=last
meas tran t_vcp when ecp=band cross=last
meas tran t_bank when ebank=bandi cross=last
meas tran t_cm when ecm=band cross=last
meas tran eg_end find eg at=69.9u
meas tran ecn_end find ecn at=69.9u
meas tran ecp_end find ecp at=69.9u
meas tran ebank_end find ebank at=69.9u
meas tran ecm_end find ecm at=69.9u
let settled = 0
if eg_end < band
  if ecn_end < band
    if ecp_end < band
      if ebank_end < bandi
        if ecm_end < band
          let settled = 1
        end
      end
    end
  end
end
if settled
  compose times values $&t_g $&t_vcn $&t_vcp $&t_bank $&t_cm
  let settle_us = vecmax(times)*1e6
  print settle_us
else
  echo "startup: a bias quantity never reached its live value"
end
.endc
.end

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
* reset state (code 0, every slice to xd) through 1 kohm, in the live op and the ramp alike,
* so both draw the same supply current.
BH0pA xmix.xdrv0.x1.xfp.sa 0 I=(v(xmix.xdrv0.x1.xfp.sa) - v(vddd))/1k
BH0pB xmix.xdrv0.x1.xfp.sb 0 I=v(xmix.xdrv0.x1.xfp.sb)/1k
BH0nA xmix.xdrv0.x1.xfn.sa 0 I=(v(xmix.xdrv0.x1.xfn.sa) - v(vddd))/1k
BH0nB xmix.xdrv0.x1.xfn.sb 0 I=v(xmix.xdrv0.x1.xfn.sb)/1k
BH0dA xmix.xdrv0.x1.xfd.sa 0 I=v(xmix.xdrv0.x1.xfd.sa)/1k
BH0dB xmix.xdrv0.x1.xfd.sb 0 I=(v(xmix.xdrv0.x1.xfd.sb) - v(vddd))/1k
BH1pA xmix.xdrv1.x1.xfp.sa 0 I=(v(xmix.xdrv1.x1.xfp.sa) - v(vddd))/1k
BH1pB xmix.xdrv1.x1.xfp.sb 0 I=v(xmix.xdrv1.x1.xfp.sb)/1k
BH1nA xmix.xdrv1.x1.xfn.sa 0 I=(v(xmix.xdrv1.x1.xfn.sa) - v(vddd))/1k
BH1nB xmix.xdrv1.x1.xfn.sb 0 I=v(xmix.xdrv1.x1.xfn.sb)/1k
BH1dA xmix.xdrv1.x1.xfd.sa 0 I=v(xmix.xdrv1.x1.xfd.sa)/1k
BH1dB xmix.xdrv1.x1.xfd.sb 0 I=(v(xmix.xdrv1.x1.xfd.sb) - v(vddd))/1k
BH2pA xmix.xdrv2.x1.xfp.sa 0 I=(v(xmix.xdrv2.x1.xfp.sa) - v(vddd))/1k
BH2pB xmix.xdrv2.x1.xfp.sb 0 I=v(xmix.xdrv2.x1.xfp.sb)/1k
BH2nA xmix.xdrv2.x1.xfn.sa 0 I=(v(xmix.xdrv2.x1.xfn.sa) - v(vddd))/1k
BH2nB xmix.xdrv2.x1.xfn.sb 0 I=v(xmix.xdrv2.x1.xfn.sb)/1k
BH2dA xmix.xdrv2.x1.xfd.sa 0 I=v(xmix.xdrv2.x1.xfd.sa)/1k
BH2dB xmix.xdrv2.x1.xfd.sb 0 I=(v(xmix.xdrv2.x1.xfd.sb) - v(vddd))/1k
BH3pA xmix.xdrv3.x1.xfp.sa 0 I=(v(xmix.xdrv3.x1.xfp.sa) - v(vddd))/1k
BH3pB xmix.xdrv3.x1.xfp.sb 0 I=v(xmix.xdrv3.x1.xfp.sb)/1k
BH3nA xmix.xdrv3.x1.xfn.sa 0 I=(v(xmix.xdrv3.x1.xfn.sa) - v(vddd))/1k
BH3nB xmix.xdrv3.x1.xfn.sb 0 I=v(xmix.xdrv3.x1.xfn.sb)/1k
BH3dA xmix.xdrv3.x1.xfd.sa 0 I=v(xmix.xdrv3.x1.xfd.sa)/1k
BH3dB xmix.xdrv3.x1.xfd.sb 0 I=(v(xmix.xdrv3.x1.xfd.sb) - v(vddd))/1k
BH4pA xmix.xdrv4.x1.xfp.sa 0 I=(v(xmix.xdrv4.x1.xfp.sa) - v(vddd))/1k
BH4pB xmix.xdrv4.x1.xfp.sb 0 I=v(xmix.xdrv4.x1.xfp.sb)/1k
BH4nA xmix.xdrv4.x1.xfn.sa 0 I=(v(xmix.xdrv4.x1.xfn.sa) - v(vddd))/1k
BH4nB xmix.xdrv4.x1.xfn.sb 0 I=v(xmix.xdrv4.x1.xfn.sb)/1k
BH4dA xmix.xdrv4.x1.xfd.sa 0 I=v(xmix.xdrv4.x1.xfd.sa)/1k
BH4dB xmix.xdrv4.x1.xfd.sb 0 I=(v(xmix.xdrv4.x1.xfd.sb) - v(vddd))/1k
BH5pA xmix.xdrv5.x1.xfp.sa 0 I=(v(xmix.xdrv5.x1.xfp.sa) - v(vddd))/1k
BH5pB xmix.xdrv5.x1.xfp.sb 0 I=v(xmix.xdrv5.x1.xfp.sb)/1k
BH5nA xmix.xdrv5.x1.xfn.sa 0 I=(v(xmix.xdrv5.x1.xfn.sa) - v(vddd))/1k
BH5nB xmix.xdrv5.x1.xfn.sb 0 I=v(xmix.xdrv5.x1.xfn.sb)/1k
BH5dA xmix.xdrv5.x1.xfd.sa 0 I=v(xmix.xdrv5.x1.xfd.sa)/1k
BH5dB xmix.xdrv5.x1.xfd.sb 0 I=(v(xmix.xdrv5.x1.xfd.sb) - v(vddd))/1k
BH6pA xmix.xdrv6.x1.xfp.sa 0 I=(v(xmix.xdrv6.x1.xfp.sa) - v(vddd))/1k
BH6pB xmix.xdrv6.x1.xfp.sb 0 I=v(xmix.xdrv6.x1.xfp.sb)/1k
BH6nA xmix.xdrv6.x1.xfn.sa 0 I=(v(xmix.xdrv6.x1.xfn.sa) - v(vddd))/1k
BH6nB xmix.xdrv6.x1.xfn.sb 0 I=v(xmix.xdrv6.x1.xfn.sb)/1k
BH6dA xmix.xdrv6.x1.xfd.sa 0 I=v(xmix.xdrv6.x1.xfd.sa)/1k
BH6dB xmix.xdrv6.x1.xfd.sb 0 I=(v(xmix.xdrv6.x1.xfd.sb) - v(vddd))/1k

.options method=gear reltol=1e-4
.control
* live operating point first, with every supply at its full value
alter @vdda[pwl] = [ 0 $&vfull 1 $&vfull ]
alter @vddd[pwl] = [ 0 $&vfull 1 $&vfull ]
alter @vref[pwl] = [ 0 $&vhalf 1 $&vhalf ]
op
let g_live = v(xmix.g)
let vcn_live = v(xmix.vcn)
let vcp_live = v(xmix.vcp)
let unit_live = @n.xmix.xbias.xrn1.nsg13_lv_nmos[ids]
echo "live g $&g_live vcn $&vcn_live vcp $&vcp_live unit $&unit_live"

* then the ramp from 0 V
alter @vdda[pwl] = [ 0 0 $&tr $&vfull ]
alter @vddd[pwl] = [ 0 0 $&tr $&vfull ]
alter @vref[pwl] = [ 0 0 $&tr $&vhalf ]
save v(xmix.g) v(xmix.vcn) v(xmix.vcp) @n.xmix.xbias.xrn1.nsg13_lv_nmos[ids]
tran 10n 70u 0 100n
let eg = abs(v(xmix.g) - op1.g_live)
let ecn = abs(v(xmix.vcn) - op1.vcn_live)
let ecp = abs(v(xmix.vcp) - op1.vcp_live)
let eunit = abs(@n.xmix.xbias.xrn1.nsg13_lv_nmos[ids]/op1.unit_live - 1)

* settling time of each quantity: its last crossing of the band, if it ends inside it
let band = tol
let bandi = 0.01
meas tran t_g when eg=band cross=last
meas tran t_vcn when ecn=band cross=last
meas tran t_vcp when ecp=band cross=last
meas tran t_unit when eunit=bandi cross=last
meas tran eg_end find eg at=69.9u
meas tran ecn_end find ecn at=69.9u
meas tran ecp_end find ecp at=69.9u
meas tran eunit_end find eunit at=69.9u
let settled = 0
if eg_end < band
  if ecn_end < band
    if ecp_end < band
      if eunit_end < bandi
        let settled = 1
      end
    end
  end
end
if settled
  compose times values $&t_g $&t_vcn $&t_vcp $&t_unit
  let settle_us = vecmax(times)*1e6
  print settle_us
else
  echo "startup: a bias quantity never reached its live value"
end
.endc
.end

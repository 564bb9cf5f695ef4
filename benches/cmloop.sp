* Common-mode loop gain, broken at the two sense inputs, at static codes
.param vdd={vdd} code=0 sign=0
.include $ROOT/cells/bank.sp
.include $ROOT/benches/static_bank.inc

vdda vdda 0 {vdd}
vssa vssa 0 0
vref vref 0 {vdd/2}
vrf rf_src 0 0
rrf rf_src rf_in 50
XCPL rf_in g vssa coupling
XBIAS g vcn vcp vdda vssa bias
XLOAD out_p out_n vref vssa load

* loop break: DC through 1 GH, the test voltage through 1 F onto every sense input
XCMFB sense_p sense_n vref g vdda vssa cmfb
lbp out_p sense_p 1g
lbn out_n sense_n 1g
cbp test sense_p 1
cbn test sense_n 1
vtest test vssa dc 0 ac 1

.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
let margins = vector(2)
let crossings = vector(2)
let index = 0
foreach cd 0 127
  alterparam code = $cd
  reset
  ac dec 40 1k 1g
  let loop = -(v(out_p) + v(out_n))/2
  let gain = abs(loop)
  let phase = 180*cph(loop)/pi
  meas ac funity when gain=1 fall=1
  meas ac phase_unity find phase at=funity
  let dc_db = 20*log10(gain[0])
  let margins[index] = 180 + phase_unity
  let crossings[index] = funity/1e6
  let pm = margins[index]
  let fu = crossings[index]
  echo "static code $cd loop gain $&dc_db dB, unity at $&fu MHz, phase margin $&pm deg"
  let index = index + 1
  destroy all
end
let cm_pm_deg = vecmin(margins)
let cm_unity_mhz = vecmin(crossings)
print cm_pm_deg cm_unity_mhz
.endc
.end

* Output node pole: differential impedance of out_p and out_n at static codes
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
XCMFB out_p out_n vref g vdda vssa cmfb

* equal and opposite test currents, so the common-mode loop sees nothing
iinp vssa out_p dc 0 ac 1
iinn vssa out_n dc 0 ac 1 180

.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
let poles = vector(2)
let index = 0
foreach cd 0 127
  alterparam code = $cd
  reset
  ac dec 40 100k 1g
  let zd = abs(v(out_p) - v(out_n))/2
  let zlow = zd[0]
  let zcut = zlow/sqrt(2)
  meas ac fpole when zd=zcut fall=1
  let poles[index] = fpole
  print zd[0] zd[40] zd[60] zd[80] zd[100] zd[120] v(out_p)[40] v(out_n)[40] v(g)[40]
  let fmhz = fpole/1e6
  let zohm = zlow
  echo "static code $cd pole $&fmhz MHz, low-frequency impedance $&zohm ohm"
  let index = index + 1
  destroy all
end
let pole_mhz = vecmin(poles)/1e6
print pole_mhz
.endc
.end

* bank input capacitance at the static codes of FCW 128
.include $ROOT/cells/bank.sp
.param vdd={vdd} code=0 sign=0
.param ph=0
vdda vdda 0 {vdd}
vref vref 0 {vdd/2}
vssa vssa 0 0
XBI gb vcn vcp vdda 0 bias
.include $ROOT/benches/static_bank.inc
iin 0 g dc 0 ac 1
rg g gb 1m
XLOAD out_p out_n vref 0 load
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
let cmin = 1
let cmax = 0
foreach sg 0 1
  foreach cd 0 90 127
    alterparam code = $cd
    alterparam sign = $sg
    reset
    ac lin 1 137.5meg 137.5meg
    let c = -1/(2*pi*137.5e6*imag(v(g)))
    echo code $cd sign $sg cin_pf $&c
    if c < cmin
      let cmin = c
    end
    if c > cmax
      let cmax = c
    end
  end
end
let cin_pf = cmax*1e12
let cin_spread_pct = 100*(cmax-cmin)/cmax
print cin_pf cin_spread_pct
.endc
.end

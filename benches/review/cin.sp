* bank input capacitance at the static codes of FCW 128
.include $ROOT/cells/bank.sp
.param vdd={vdd} code=0 sign=0
.param ph=0
.func bit(c, k) {floor(c/2^k) - 2*floor(c/2^(k+1))}
vdda vdda 0 {vdd}
vref vref 0 {vdd/2}
XBI gb vcn vcp vdda 0 bias
XBK g out_p out_n xd
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 en0 en1 en2 en3 en4 en5 en6 ed0 ed1 ed2 ed3 ed4 ed5 ed6
+ epb0 epb1 epb2 epb3 epb4 epb5 epb6 enb0 enb1 enb2 enb3 enb4 enb5 enb6 edb0 edb1 edb2 edb3 edb4 edb5 edb6
+ vcn vcp vdda 0 bank
iin 0 g dc 0 ac 1
rg g gb 1m
vep0 ep0 0 {vdd*bit(code,0)*(1-sign)}
ven0 en0 0 {vdd*bit(code,0)*sign}
ved0 ed0 0 {vdd*(1-bit(code,0))}
vepb0 epb0 0 {vdd*(1-bit(code,0)*(1-sign))}
venb0 enb0 0 {vdd*(1-bit(code,0)*sign)}
vedb0 edb0 0 {vdd*bit(code,0)}
vep1 ep1 0 {vdd*bit(code,1)*(1-sign)}
ven1 en1 0 {vdd*bit(code,1)*sign}
ved1 ed1 0 {vdd*(1-bit(code,1))}
vepb1 epb1 0 {vdd*(1-bit(code,1)*(1-sign))}
venb1 enb1 0 {vdd*(1-bit(code,1)*sign)}
vedb1 edb1 0 {vdd*bit(code,1)}
vep2 ep2 0 {vdd*bit(code,2)*(1-sign)}
ven2 en2 0 {vdd*bit(code,2)*sign}
ved2 ed2 0 {vdd*(1-bit(code,2))}
vepb2 epb2 0 {vdd*(1-bit(code,2)*(1-sign))}
venb2 enb2 0 {vdd*(1-bit(code,2)*sign)}
vedb2 edb2 0 {vdd*bit(code,2)}
vep3 ep3 0 {vdd*bit(code,3)*(1-sign)}
ven3 en3 0 {vdd*bit(code,3)*sign}
ved3 ed3 0 {vdd*(1-bit(code,3))}
vepb3 epb3 0 {vdd*(1-bit(code,3)*(1-sign))}
venb3 enb3 0 {vdd*(1-bit(code,3)*sign)}
vedb3 edb3 0 {vdd*bit(code,3)}
vep4 ep4 0 {vdd*bit(code,4)*(1-sign)}
ven4 en4 0 {vdd*bit(code,4)*sign}
ved4 ed4 0 {vdd*(1-bit(code,4))}
vepb4 epb4 0 {vdd*(1-bit(code,4)*(1-sign))}
venb4 enb4 0 {vdd*(1-bit(code,4)*sign)}
vedb4 edb4 0 {vdd*bit(code,4)}
vep5 ep5 0 {vdd*bit(code,5)*(1-sign)}
ven5 en5 0 {vdd*bit(code,5)*sign}
ved5 ed5 0 {vdd*(1-bit(code,5))}
vepb5 epb5 0 {vdd*(1-bit(code,5)*(1-sign))}
venb5 enb5 0 {vdd*(1-bit(code,5)*sign)}
vedb5 edb5 0 {vdd*bit(code,5)}
vep6 ep6 0 {vdd*bit(code,6)*(1-sign)}
ven6 en6 0 {vdd*bit(code,6)*sign}
ved6 ed6 0 {vdd*(1-bit(code,6))}
vepb6 epb6 0 {vdd*(1-bit(code,6)*(1-sign))}
venb6 enb6 0 {vdd*(1-bit(code,6)*sign)}
vedb6 edb6 0 {vdd*bit(code,6)}
XLOAD out_p out_n xd vref 0 load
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

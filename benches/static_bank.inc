* Bank held at a static code: the code and sign parameters set every switch-gate net
.func bit(c, k) {floor(c/2^k) - 2*floor(c/2^(k+1))}

XBK g out_p out_n xd
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 en0 en1 en2 en3 en4 en5 en6 ed0 ed1 ed2 ed3 ed4 ed5 ed6
+ epb0 epb1 epb2 epb3 epb4 epb5 epb6 enb0 enb1 enb2 enb3 enb4 enb5 enb6 edb0 edb1 edb2 edb3 edb4 edb5 edb6
+ vcn vcp vdda vssa bank

* switch-gate levels, sign 0 steering to out_p and sign 1 to out_n
vep0 ep0 vssa {vdd*bit(code,0)*(1-sign)}
ven0 en0 vssa {vdd*bit(code,0)*sign}
ved0 ed0 vssa {vdd*(1-bit(code,0))}
vepb0 epb0 vssa {vdd*(1-bit(code,0)*(1-sign))}
venb0 enb0 vssa {vdd*(1-bit(code,0)*sign)}
vedb0 edb0 vssa {vdd*bit(code,0)}
vep1 ep1 vssa {vdd*bit(code,1)*(1-sign)}
ven1 en1 vssa {vdd*bit(code,1)*sign}
ved1 ed1 vssa {vdd*(1-bit(code,1))}
vepb1 epb1 vssa {vdd*(1-bit(code,1)*(1-sign))}
venb1 enb1 vssa {vdd*(1-bit(code,1)*sign)}
vedb1 edb1 vssa {vdd*bit(code,1)}
vep2 ep2 vssa {vdd*bit(code,2)*(1-sign)}
ven2 en2 vssa {vdd*bit(code,2)*sign}
ved2 ed2 vssa {vdd*(1-bit(code,2))}
vepb2 epb2 vssa {vdd*(1-bit(code,2)*(1-sign))}
venb2 enb2 vssa {vdd*(1-bit(code,2)*sign)}
vedb2 edb2 vssa {vdd*bit(code,2)}
vep3 ep3 vssa {vdd*bit(code,3)*(1-sign)}
ven3 en3 vssa {vdd*bit(code,3)*sign}
ved3 ed3 vssa {vdd*(1-bit(code,3))}
vepb3 epb3 vssa {vdd*(1-bit(code,3)*(1-sign))}
venb3 enb3 vssa {vdd*(1-bit(code,3)*sign)}
vedb3 edb3 vssa {vdd*bit(code,3)}
vep4 ep4 vssa {vdd*bit(code,4)*(1-sign)}
ven4 en4 vssa {vdd*bit(code,4)*sign}
ved4 ed4 vssa {vdd*(1-bit(code,4))}
vepb4 epb4 vssa {vdd*(1-bit(code,4)*(1-sign))}
venb4 enb4 vssa {vdd*(1-bit(code,4)*sign)}
vedb4 edb4 vssa {vdd*bit(code,4)}
vep5 ep5 vssa {vdd*bit(code,5)*(1-sign)}
ven5 en5 vssa {vdd*bit(code,5)*sign}
ved5 ed5 vssa {vdd*(1-bit(code,5))}
vepb5 epb5 vssa {vdd*(1-bit(code,5)*(1-sign))}
venb5 enb5 vssa {vdd*(1-bit(code,5)*sign)}
vedb5 edb5 vssa {vdd*bit(code,5)}
vep6 ep6 vssa {vdd*bit(code,6)*(1-sign)}
ven6 en6 vssa {vdd*bit(code,6)*sign}
ved6 ed6 vssa {vdd*(1-bit(code,6))}
vepb6 epb6 vssa {vdd*(1-bit(code,6)*(1-sign))}
venb6 enb6 vssa {vdd*(1-bit(code,6)*sign)}
vedb6 edb6 vssa {vdd*bit(code,6)}

* Bank held at a static code: the code and sign parameters set every switch-gate net
* Offset binary, as the drivers decode it: up() is 1 where a group steers to out_p.
.func bit(c, k) {floor(c/2^k) - 2*floor(c/2^(k+1))}
.func up(c, s, k) {bit(c, k + 1) + s - 2*bit(c, k + 1)*s}
.func up6(s) {1 - s}
.func up_ha(c, s) {bit(c, 0) + s - bit(c, 0)*s}
.func up_hb(c, s) {(1 - bit(c, 0))*s}

XBK g out_p out_n
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 epha ephb
+ en0 en1 en2 en3 en4 en5 en6 enha enhb
+ epb0 epb1 epb2 epb3 epb4 epb5 epb6 epbha epbhb
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enbha enbhb
+ vcn vcp vdda vssa bank

* switch-gate levels
vep0 ep0 vssa {vdd*up(code, sign, 0)}
ven0 en0 vssa {vdd*(1 - up(code, sign, 0))}
vepb0 epb0 vssa {vdd*(1 - up(code, sign, 0))}
venb0 enb0 vssa {vdd*up(code, sign, 0)}
vep1 ep1 vssa {vdd*up(code, sign, 1)}
ven1 en1 vssa {vdd*(1 - up(code, sign, 1))}
vepb1 epb1 vssa {vdd*(1 - up(code, sign, 1))}
venb1 enb1 vssa {vdd*up(code, sign, 1)}
vep2 ep2 vssa {vdd*up(code, sign, 2)}
ven2 en2 vssa {vdd*(1 - up(code, sign, 2))}
vepb2 epb2 vssa {vdd*(1 - up(code, sign, 2))}
venb2 enb2 vssa {vdd*up(code, sign, 2)}
vep3 ep3 vssa {vdd*up(code, sign, 3)}
ven3 en3 vssa {vdd*(1 - up(code, sign, 3))}
vepb3 epb3 vssa {vdd*(1 - up(code, sign, 3))}
venb3 enb3 vssa {vdd*up(code, sign, 3)}
vep4 ep4 vssa {vdd*up(code, sign, 4)}
ven4 en4 vssa {vdd*(1 - up(code, sign, 4))}
vepb4 epb4 vssa {vdd*(1 - up(code, sign, 4))}
venb4 enb4 vssa {vdd*up(code, sign, 4)}
vep5 ep5 vssa {vdd*up(code, sign, 5)}
ven5 en5 vssa {vdd*(1 - up(code, sign, 5))}
vepb5 epb5 vssa {vdd*(1 - up(code, sign, 5))}
venb5 enb5 vssa {vdd*up(code, sign, 5)}
vep6 ep6 vssa {vdd*up6(sign)}
ven6 en6 vssa {vdd*(1 - up6(sign))}
vepb6 epb6 vssa {vdd*(1 - up6(sign))}
venb6 enb6 vssa {vdd*up6(sign)}
vepha epha vssa {vdd*up_ha(code, sign)}
venha enha vssa {vdd*(1 - up_ha(code, sign))}
vepbha epbha vssa {vdd*(1 - up_ha(code, sign))}
venbha enbha vssa {vdd*up_ha(code, sign)}
vephb ephb vssa {vdd*up_hb(code, sign)}
venhb enhb vssa {vdd*(1 - up_hb(code, sign))}
vepbhb epbhb vssa {vdd*(1 - up_hb(code, sign))}
venbhb enbhb vssa {vdd*up_hb(code, sign)}

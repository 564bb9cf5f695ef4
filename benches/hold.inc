* Driver slave latches held at the state of the static code set by hold_code and hold_sign
* With the clock stopped an op leaves every slave latch metastable, so each side is pulled
* through 1 kohm towards its state. hold_fade lets the pull fade out in a transient.
* held_up() is 1 where a group steers to out_p, in offset binary as the drivers decode it.
.func held_bit(c, k) {floor(c/2^k) - 2*floor(c/2^(k+1))}
.func held_up(c, s, k) {held_bit(c, k + 1) + s - 2*held_bit(c, k + 1)*s}
.func held_up6(s) {1 - s}
.func held_up_ha(c, s) {held_bit(c, 0) + s - held_bit(c, 0)*s}
.func held_up_hb(c, s) {(1 - held_bit(c, 0))*s}

* bit 0
BH0pA xmix.xdrv0.x1.xs.xfp.sa 0 I=(v(xmix.xdrv0.x1.xs.xfp.sa) - v(vddd)*({1 - held_up(hold_code, hold_sign, 0)}))/1k*exp(-time/{hold_fade})
BH0pB xmix.xdrv0.x1.xs.xfp.sb 0 I=(v(xmix.xdrv0.x1.xs.xfp.sb) - v(vddd)*({held_up(hold_code, hold_sign, 0)}))/1k*exp(-time/{hold_fade})
BH0nA xmix.xdrv0.x1.xs.xfn.sa 0 I=(v(xmix.xdrv0.x1.xs.xfn.sa) - v(vddd)*({held_up(hold_code, hold_sign, 0)}))/1k*exp(-time/{hold_fade})
BH0nB xmix.xdrv0.x1.xs.xfn.sb 0 I=(v(xmix.xdrv0.x1.xs.xfn.sb) - v(vddd)*({1 - held_up(hold_code, hold_sign, 0)}))/1k*exp(-time/{hold_fade})

* bit 1
BH1pA xmix.xdrv1.x1.xs.xfp.sa 0 I=(v(xmix.xdrv1.x1.xs.xfp.sa) - v(vddd)*({1 - held_up(hold_code, hold_sign, 1)}))/1k*exp(-time/{hold_fade})
BH1pB xmix.xdrv1.x1.xs.xfp.sb 0 I=(v(xmix.xdrv1.x1.xs.xfp.sb) - v(vddd)*({held_up(hold_code, hold_sign, 1)}))/1k*exp(-time/{hold_fade})
BH1nA xmix.xdrv1.x1.xs.xfn.sa 0 I=(v(xmix.xdrv1.x1.xs.xfn.sa) - v(vddd)*({held_up(hold_code, hold_sign, 1)}))/1k*exp(-time/{hold_fade})
BH1nB xmix.xdrv1.x1.xs.xfn.sb 0 I=(v(xmix.xdrv1.x1.xs.xfn.sb) - v(vddd)*({1 - held_up(hold_code, hold_sign, 1)}))/1k*exp(-time/{hold_fade})

* bit 2
BH2pA xmix.xdrv2.x1.xs.xfp.sa 0 I=(v(xmix.xdrv2.x1.xs.xfp.sa) - v(vddd)*({1 - held_up(hold_code, hold_sign, 2)}))/1k*exp(-time/{hold_fade})
BH2pB xmix.xdrv2.x1.xs.xfp.sb 0 I=(v(xmix.xdrv2.x1.xs.xfp.sb) - v(vddd)*({held_up(hold_code, hold_sign, 2)}))/1k*exp(-time/{hold_fade})
BH2nA xmix.xdrv2.x1.xs.xfn.sa 0 I=(v(xmix.xdrv2.x1.xs.xfn.sa) - v(vddd)*({held_up(hold_code, hold_sign, 2)}))/1k*exp(-time/{hold_fade})
BH2nB xmix.xdrv2.x1.xs.xfn.sb 0 I=(v(xmix.xdrv2.x1.xs.xfn.sb) - v(vddd)*({1 - held_up(hold_code, hold_sign, 2)}))/1k*exp(-time/{hold_fade})

* bit 3
BH3pA xmix.xdrv3.x1.xs.xfp.sa 0 I=(v(xmix.xdrv3.x1.xs.xfp.sa) - v(vddd)*({1 - held_up(hold_code, hold_sign, 3)}))/1k*exp(-time/{hold_fade})
BH3pB xmix.xdrv3.x1.xs.xfp.sb 0 I=(v(xmix.xdrv3.x1.xs.xfp.sb) - v(vddd)*({held_up(hold_code, hold_sign, 3)}))/1k*exp(-time/{hold_fade})
BH3nA xmix.xdrv3.x1.xs.xfn.sa 0 I=(v(xmix.xdrv3.x1.xs.xfn.sa) - v(vddd)*({held_up(hold_code, hold_sign, 3)}))/1k*exp(-time/{hold_fade})
BH3nB xmix.xdrv3.x1.xs.xfn.sb 0 I=(v(xmix.xdrv3.x1.xs.xfn.sb) - v(vddd)*({1 - held_up(hold_code, hold_sign, 3)}))/1k*exp(-time/{hold_fade})

* bit 4
BH4pA xmix.xdrv4.x1.xs.xfp.sa 0 I=(v(xmix.xdrv4.x1.xs.xfp.sa) - v(vddd)*({1 - held_up(hold_code, hold_sign, 4)}))/1k*exp(-time/{hold_fade})
BH4pB xmix.xdrv4.x1.xs.xfp.sb 0 I=(v(xmix.xdrv4.x1.xs.xfp.sb) - v(vddd)*({held_up(hold_code, hold_sign, 4)}))/1k*exp(-time/{hold_fade})
BH4nA xmix.xdrv4.x1.xs.xfn.sa 0 I=(v(xmix.xdrv4.x1.xs.xfn.sa) - v(vddd)*({held_up(hold_code, hold_sign, 4)}))/1k*exp(-time/{hold_fade})
BH4nB xmix.xdrv4.x1.xs.xfn.sb 0 I=(v(xmix.xdrv4.x1.xs.xfn.sb) - v(vddd)*({1 - held_up(hold_code, hold_sign, 4)}))/1k*exp(-time/{hold_fade})

* bit 5
BH5pA xmix.xdrv5.x1.xs.xfp.sa 0 I=(v(xmix.xdrv5.x1.xs.xfp.sa) - v(vddd)*({1 - held_up(hold_code, hold_sign, 5)}))/1k*exp(-time/{hold_fade})
BH5pB xmix.xdrv5.x1.xs.xfp.sb 0 I=(v(xmix.xdrv5.x1.xs.xfp.sb) - v(vddd)*({held_up(hold_code, hold_sign, 5)}))/1k*exp(-time/{hold_fade})
BH5nA xmix.xdrv5.x1.xs.xfn.sa 0 I=(v(xmix.xdrv5.x1.xs.xfn.sa) - v(vddd)*({held_up(hold_code, hold_sign, 5)}))/1k*exp(-time/{hold_fade})
BH5nB xmix.xdrv5.x1.xs.xfn.sb 0 I=(v(xmix.xdrv5.x1.xs.xfn.sb) - v(vddd)*({1 - held_up(hold_code, hold_sign, 5)}))/1k*exp(-time/{hold_fade})

* bit 6
BH6pA xmix.xdrv6.x1.xs.xfp.sa 0 I=(v(xmix.xdrv6.x1.xs.xfp.sa) - v(vddd)*({1 - held_up6(hold_sign)}))/1k*exp(-time/{hold_fade})
BH6pB xmix.xdrv6.x1.xs.xfp.sb 0 I=(v(xmix.xdrv6.x1.xs.xfp.sb) - v(vddd)*({held_up6(hold_sign)}))/1k*exp(-time/{hold_fade})
BH6nA xmix.xdrv6.x1.xs.xfn.sa 0 I=(v(xmix.xdrv6.x1.xs.xfn.sa) - v(vddd)*({held_up6(hold_sign)}))/1k*exp(-time/{hold_fade})
BH6nB xmix.xdrv6.x1.xs.xfn.sb 0 I=(v(xmix.xdrv6.x1.xs.xfn.sb) - v(vddd)*({1 - held_up6(hold_sign)}))/1k*exp(-time/{hold_fade})

* half A
BHhapA xmix.xdrvh.xa.xfp.sa 0 I=(v(xmix.xdrvh.xa.xfp.sa) - v(vddd)*({1 - held_up_ha(hold_code, hold_sign)}))/1k*exp(-time/{hold_fade})
BHhapB xmix.xdrvh.xa.xfp.sb 0 I=(v(xmix.xdrvh.xa.xfp.sb) - v(vddd)*({held_up_ha(hold_code, hold_sign)}))/1k*exp(-time/{hold_fade})
BHhanA xmix.xdrvh.xa.xfn.sa 0 I=(v(xmix.xdrvh.xa.xfn.sa) - v(vddd)*({held_up_ha(hold_code, hold_sign)}))/1k*exp(-time/{hold_fade})
BHhanB xmix.xdrvh.xa.xfn.sb 0 I=(v(xmix.xdrvh.xa.xfn.sb) - v(vddd)*({1 - held_up_ha(hold_code, hold_sign)}))/1k*exp(-time/{hold_fade})

* half B
BHhbpA xmix.xdrvh.xb.xfp.sa 0 I=(v(xmix.xdrvh.xb.xfp.sa) - v(vddd)*({1 - held_up_hb(hold_code, hold_sign)}))/1k*exp(-time/{hold_fade})
BHhbpB xmix.xdrvh.xb.xfp.sb 0 I=(v(xmix.xdrvh.xb.xfp.sb) - v(vddd)*({held_up_hb(hold_code, hold_sign)}))/1k*exp(-time/{hold_fade})
BHhbnA xmix.xdrvh.xb.xfn.sa 0 I=(v(xmix.xdrvh.xb.xfn.sa) - v(vddd)*({held_up_hb(hold_code, hold_sign)}))/1k*exp(-time/{hold_fade})
BHhbnB xmix.xdrvh.xb.xfn.sb 0 I=(v(xmix.xdrvh.xb.xfn.sb) - v(vddd)*({1 - held_up_hb(hold_code, hold_sign)}))/1k*exp(-time/{hold_fade})

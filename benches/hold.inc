* Driver slave latches held at the state of the static code set by hold_code and hold_sign
* With the clock stopped an op leaves every slave latch metastable, so each side is pulled
* through 1 kohm towards its state. hold_fade lets the pull fade out in a transient.
.func held_pn(c, s, k, d) {(floor(c/2^k) - 2*floor(c/2^(k+1)))*(1 - abs(d - s))}
.func held_d(c, k) {1 - floor(c/2^k) + 2*floor(c/2^(k+1))}

* bit 0
BH0pA xmix.xdrv0.x1.xfp.sa 0 I=(v(xmix.xdrv0.x1.xfp.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 0, 0)}))/1k*exp(-time/{hold_fade})
BH0pB xmix.xdrv0.x1.xfp.sb 0 I=(v(xmix.xdrv0.x1.xfp.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 0, 0)}))/1k*exp(-time/{hold_fade})
BH0nA xmix.xdrv0.x1.xfn.sa 0 I=(v(xmix.xdrv0.x1.xfn.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 0, 1)}))/1k*exp(-time/{hold_fade})
BH0nB xmix.xdrv0.x1.xfn.sb 0 I=(v(xmix.xdrv0.x1.xfn.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 0, 1)}))/1k*exp(-time/{hold_fade})
BH0dA xmix.xdrv0.x1.xfd.sa 0 I=(v(xmix.xdrv0.x1.xfd.sa) - v(vddd)*({1 - held_d(hold_code, 0)}))/1k*exp(-time/{hold_fade})
BH0dB xmix.xdrv0.x1.xfd.sb 0 I=(v(xmix.xdrv0.x1.xfd.sb) - v(vddd)*({held_d(hold_code, 0)}))/1k*exp(-time/{hold_fade})
* bit 1
BH1pA xmix.xdrv1.x1.xfp.sa 0 I=(v(xmix.xdrv1.x1.xfp.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 1, 0)}))/1k*exp(-time/{hold_fade})
BH1pB xmix.xdrv1.x1.xfp.sb 0 I=(v(xmix.xdrv1.x1.xfp.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 1, 0)}))/1k*exp(-time/{hold_fade})
BH1nA xmix.xdrv1.x1.xfn.sa 0 I=(v(xmix.xdrv1.x1.xfn.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 1, 1)}))/1k*exp(-time/{hold_fade})
BH1nB xmix.xdrv1.x1.xfn.sb 0 I=(v(xmix.xdrv1.x1.xfn.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 1, 1)}))/1k*exp(-time/{hold_fade})
BH1dA xmix.xdrv1.x1.xfd.sa 0 I=(v(xmix.xdrv1.x1.xfd.sa) - v(vddd)*({1 - held_d(hold_code, 1)}))/1k*exp(-time/{hold_fade})
BH1dB xmix.xdrv1.x1.xfd.sb 0 I=(v(xmix.xdrv1.x1.xfd.sb) - v(vddd)*({held_d(hold_code, 1)}))/1k*exp(-time/{hold_fade})
* bit 2
BH2pA xmix.xdrv2.x1.xfp.sa 0 I=(v(xmix.xdrv2.x1.xfp.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 2, 0)}))/1k*exp(-time/{hold_fade})
BH2pB xmix.xdrv2.x1.xfp.sb 0 I=(v(xmix.xdrv2.x1.xfp.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 2, 0)}))/1k*exp(-time/{hold_fade})
BH2nA xmix.xdrv2.x1.xfn.sa 0 I=(v(xmix.xdrv2.x1.xfn.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 2, 1)}))/1k*exp(-time/{hold_fade})
BH2nB xmix.xdrv2.x1.xfn.sb 0 I=(v(xmix.xdrv2.x1.xfn.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 2, 1)}))/1k*exp(-time/{hold_fade})
BH2dA xmix.xdrv2.x1.xfd.sa 0 I=(v(xmix.xdrv2.x1.xfd.sa) - v(vddd)*({1 - held_d(hold_code, 2)}))/1k*exp(-time/{hold_fade})
BH2dB xmix.xdrv2.x1.xfd.sb 0 I=(v(xmix.xdrv2.x1.xfd.sb) - v(vddd)*({held_d(hold_code, 2)}))/1k*exp(-time/{hold_fade})
* bit 3
BH3pA xmix.xdrv3.x1.xfp.sa 0 I=(v(xmix.xdrv3.x1.xfp.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 3, 0)}))/1k*exp(-time/{hold_fade})
BH3pB xmix.xdrv3.x1.xfp.sb 0 I=(v(xmix.xdrv3.x1.xfp.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 3, 0)}))/1k*exp(-time/{hold_fade})
BH3nA xmix.xdrv3.x1.xfn.sa 0 I=(v(xmix.xdrv3.x1.xfn.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 3, 1)}))/1k*exp(-time/{hold_fade})
BH3nB xmix.xdrv3.x1.xfn.sb 0 I=(v(xmix.xdrv3.x1.xfn.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 3, 1)}))/1k*exp(-time/{hold_fade})
BH3dA xmix.xdrv3.x1.xfd.sa 0 I=(v(xmix.xdrv3.x1.xfd.sa) - v(vddd)*({1 - held_d(hold_code, 3)}))/1k*exp(-time/{hold_fade})
BH3dB xmix.xdrv3.x1.xfd.sb 0 I=(v(xmix.xdrv3.x1.xfd.sb) - v(vddd)*({held_d(hold_code, 3)}))/1k*exp(-time/{hold_fade})
* bit 4
BH4pA xmix.xdrv4.x1.xfp.sa 0 I=(v(xmix.xdrv4.x1.xfp.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 4, 0)}))/1k*exp(-time/{hold_fade})
BH4pB xmix.xdrv4.x1.xfp.sb 0 I=(v(xmix.xdrv4.x1.xfp.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 4, 0)}))/1k*exp(-time/{hold_fade})
BH4nA xmix.xdrv4.x1.xfn.sa 0 I=(v(xmix.xdrv4.x1.xfn.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 4, 1)}))/1k*exp(-time/{hold_fade})
BH4nB xmix.xdrv4.x1.xfn.sb 0 I=(v(xmix.xdrv4.x1.xfn.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 4, 1)}))/1k*exp(-time/{hold_fade})
BH4dA xmix.xdrv4.x1.xfd.sa 0 I=(v(xmix.xdrv4.x1.xfd.sa) - v(vddd)*({1 - held_d(hold_code, 4)}))/1k*exp(-time/{hold_fade})
BH4dB xmix.xdrv4.x1.xfd.sb 0 I=(v(xmix.xdrv4.x1.xfd.sb) - v(vddd)*({held_d(hold_code, 4)}))/1k*exp(-time/{hold_fade})
* bit 5
BH5pA xmix.xdrv5.x1.xfp.sa 0 I=(v(xmix.xdrv5.x1.xfp.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 5, 0)}))/1k*exp(-time/{hold_fade})
BH5pB xmix.xdrv5.x1.xfp.sb 0 I=(v(xmix.xdrv5.x1.xfp.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 5, 0)}))/1k*exp(-time/{hold_fade})
BH5nA xmix.xdrv5.x1.xfn.sa 0 I=(v(xmix.xdrv5.x1.xfn.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 5, 1)}))/1k*exp(-time/{hold_fade})
BH5nB xmix.xdrv5.x1.xfn.sb 0 I=(v(xmix.xdrv5.x1.xfn.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 5, 1)}))/1k*exp(-time/{hold_fade})
BH5dA xmix.xdrv5.x1.xfd.sa 0 I=(v(xmix.xdrv5.x1.xfd.sa) - v(vddd)*({1 - held_d(hold_code, 5)}))/1k*exp(-time/{hold_fade})
BH5dB xmix.xdrv5.x1.xfd.sb 0 I=(v(xmix.xdrv5.x1.xfd.sb) - v(vddd)*({held_d(hold_code, 5)}))/1k*exp(-time/{hold_fade})
* bit 6
BH6pA xmix.xdrv6.x1.xfp.sa 0 I=(v(xmix.xdrv6.x1.xfp.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 6, 0)}))/1k*exp(-time/{hold_fade})
BH6pB xmix.xdrv6.x1.xfp.sb 0 I=(v(xmix.xdrv6.x1.xfp.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 6, 0)}))/1k*exp(-time/{hold_fade})
BH6nA xmix.xdrv6.x1.xfn.sa 0 I=(v(xmix.xdrv6.x1.xfn.sa) - v(vddd)*({1 - held_pn(hold_code, hold_sign, 6, 1)}))/1k*exp(-time/{hold_fade})
BH6nB xmix.xdrv6.x1.xfn.sb 0 I=(v(xmix.xdrv6.x1.xfn.sb) - v(vddd)*({held_pn(hold_code, hold_sign, 6, 1)}))/1k*exp(-time/{hold_fade})
BH6dA xmix.xdrv6.x1.xfd.sa 0 I=(v(xmix.xdrv6.x1.xfd.sa) - v(vddd)*({1 - held_d(hold_code, 6)}))/1k*exp(-time/{hold_fade})
BH6dB xmix.xdrv6.x1.xfd.sb 0 I=(v(xmix.xdrv6.x1.xfd.sb) - v(vddd)*({held_d(hold_code, 6)}))/1k*exp(-time/{hold_fade})

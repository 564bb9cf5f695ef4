* Input AC coupling onto the slice gates
.subckt coupling rf_in g vssa

* 11 units of 50 um x 50 um cmim, 41 pF for 5.3 x the 7.8 pF bank input. More would
* slow the gate bias at start-up, which settles with Rb (Cc + Cin).
* Bottom plates face rf_in, the 50 ohm side, to keep their parasitic off g
XCC0 g rf_in cap_cmim w=50u l=50u
XCC1 g rf_in cap_cmim w=50u l=50u
XCC2 g rf_in cap_cmim w=50u l=50u
XCC3 g rf_in cap_cmim w=50u l=50u
XCC4 g rf_in cap_cmim w=50u l=50u
XCC5 g rf_in cap_cmim w=50u l=50u
XCC6 g rf_in cap_cmim w=50u l=50u
XCC7 g rf_in cap_cmim w=50u l=50u
XCC8 g rf_in cap_cmim w=50u l=50u
XCC9 g rf_in cap_cmim w=50u l=50u
XCC10 g rf_in cap_cmim w=50u l=50u

* plate-to-substrate and feed wiring, estimated
Cwire_rf rf_in vssa 400f
Cwire_g g vssa 100f
.ends coupling

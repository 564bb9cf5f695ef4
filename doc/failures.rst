Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulations at the corner named.

Slice gm devices in triode (first cut)
--------------------------------------
The first slice had its nmos gm device at 0.07 V drain-source voltage against a saturation
voltage of 0.19 V at the slow corner, so its gain and output resistance collapsed. The cascode
gate reference sat too low because its diode carried a fixed 3 uA from an rhigh resistor while the
cascodes carried 8 to 33 uA. The references were rebuilt as wide-swing stacks (a diode over a
triode device sharing its gate) with the diode sized to the cascode's current density, and the
cascodes were widened. The benches/unit.sp bench now prints the margin of every device.

Cascodes out of saturation at the fast corner
---------------------------------------------
With the output common mode at vdd/2, the fast corner left 0.66 V for gm device, switch and
cascode, and the unit gm·ro fell to 38. The shorted-inverter bias fixes the sum of the nmos and
pmos overdrives at vdd minus both thresholds, so the nmos was widened until the two overdrives
were equal (nmos 2/1.5 um against pmos 4/0.75 um), the switches were doubled to 2 and 4 um and
the cascodes were made 8 and 16 um wide. Every device now has a positive margin at every corner,
but the unit gm·ro is still 237 to 603 against the 1500 of the budget (see the design review).

Gate bias settling too slowly
-----------------------------
The start-up bench measured 47.7 us for the gate to come within 5 mV, against 50 us, with a
148 kohm rhigh feed and 62 pF on the gate. The feed was cut to 100 kohm (34 um of rhigh).

Gate bias settling too slowly at the slow corner
------------------------------------------------
With the feed at 100 kohm the slow corner still took 53.1 us, because its wcs rhigh and cmim
raise both Rb and Cc. Cc was cut from 52 to 41 pF (5.3 times the measured 7.8 pF bank input),
which costs about 0.3 dB of gain.

Start-up bench compared against a different driver state
--------------------------------------------------------
At the fast corner vcp ended 5.4 mV from its live value and the bench failed. With no clock
the driver flops powered up in another state than the live operating point had, so the bank
drew another supply current through the bench's 0.5 ohm rails. The start-up deck now holds
every driver latch at the reset state through 1 kohm in both, and the final errors dropped to
microvolts.

Start-up transient stopped with 'timestep too small'
----------------------------------------------------
A 1 us supply ramp through the 1 nH bond wires stopped the start-up transient at 0.36 us. The
ramp is now 10 us, which is also closer to a real regulator, and the settling time is still
measured from the start of the ramp.

Conversion transient started from a metastable latch state
----------------------------------------------------------
The operating point of the whole circuit left every driver flop's slave latch at mid-rail, so
each slice had all its switches partly on or off and the outputs sat at 1.12 V. When the first
clock edges resolved the latches, the step kicked the AC-coupled gate, which recovers with a
6 us time constant, and the outputs were still drifting 0.1 V above vref at the end of the run.
.nodeset did not help, because the large circuit's first Newton attempt fails and gmin stepping
drops node sets. The harness now pulls each slave latch to the reset state through 1 kohm.
The pulls are behavioural sources that fade with a 30 ps time constant, because a step
release at 10 ps stopped the slow corner with "timestep too small".

Static-code noise deck saw no signal
------------------------------------
The first noise deck printed the same output noise at every code and almost no source
contribution, for the same metastable-latch reason. It holds each slave latch at its code
through 1 kohm now, and the source contribution follows the code.

Planned commutator and mid-supply switches
------------------------------------------
The second review's first two cases were confirmed before any commutator was built. An ideal
model of the planned shared node x (benches/review/commutator.py) gives an HRR3 of 29.8 dB and
an HRR5 of 31.4 dB with 0.7 pF at x, and 44.4 dB with 1 fF. A transmission gate of 16 um nmos and
32 um pmos at vdd/2 (benches/review/tgate.sp) has 4.1 kohm at the slow corner and 294 ohm at
typical. The commutator was dropped: every slice branch steers its current straight to out_p,
out_n or xd through its own switch and cascode, with nmos switches on the nmos branch and pmos
switches on the pmos branch, each at full gate drive.

Mismatch bench too slow with DC differences
-------------------------------------------
Weights taken as DC current differences at g = vb plus and minus 5 mV needed a reltol of 1e-6 to
resolve 1% of a unit against half a milliampere of bit current, and one sample ran for more than
10 minutes. The weights are now the small-signal transconductance of each bit from an AC run at
1 kHz around the same operating point, three configurations per sample, 23 s at the slow corner.

Sign-dependent decode delay
---------------------------
With the sign decoded behind the flops, an enable that fell because the magnitude and the sign
changed together (90 to 0 at the zero crossing) fell 115 ps earlier than one that fell because
the magnitude alone changed (127 to 90). The NOR gate's delay depended on which inputs moved.
At typical this held HRR3 at 29.3 dB and HRR5 at 32.1 dB. The decode now sits ahead of the
retiming, and each bit has three flops (to out_p, to out_n, to xd) whose Q and QB drive the nmos
and pmos switch nets through matched chains. HRR3 rose to 52.1 dB and HRR5 to 41.1 dB.

Driver chains sized for the wrong load
--------------------------------------
The chains were first sized for 0.5 and 1 um switches and a wire estimate that the netlist did
not carry. After the switches grew to 2 and 4 um the bit-to-bit spread of the steering edges
was 30 to 50 ps at typical. The wire estimate is now a Cwire on every switch-gate net in the top
level, the gate charge per switch is the simulated one (2.95 and 5.0 fF), and every inverter
uses fingers of at most 1.2 um so that self-loading scales with width. The spread is 19 to 30 ps,
with bits 5 and 6 about 12 ps early. That is still over the 4 ps of the budget.

Whole-circuit transient far over its CPU budget
-----------------------------------------------
The first 100 ns transient of the whole circuit took about 25 CPU minutes at typical against
the 4 minutes of the budget. The circuit has about 2,700 MOS (1,778 in the bank) against the
1,400 of the plan, each PSP evaluation costs about 10 us, and the clock edges need 100 to 250
time points per nanosecond. Keeping trtol at its default (ngspice cuts it to 1 for the nco's
XSPICE devices unless xtrtol is set), KLU, a 50 ps maximum step and the default reltol of 1e-3
brought it to 10.7 minutes. Against reltol 1e-4 the gain moved by 0.005 dB, HRR3 by 0.1 dB and
HRR5 by 0.7 dB at typical. The rest of the gap is open (see the README).

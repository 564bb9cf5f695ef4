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

LO ripple from the floating cascode sources
-------------------------------------------
The 86 mV of 125 MHz on the differential output (review case T6) was traced with a bank-only
transient whose switch gates were driven by 50 ps ramps from sources: it gave 88 mV at typical,
so the drivers were not the cause. With a switch off, its cascode source floats up to the
output (0.60 V against 0.30 V while on, read from a static-code operating point), and the next
turn-on pulls that charge out of the output. A single slice stepped between out_p and xd
(build-time bench, outputs held at vref) moved 5.4 fC on turn-on through the nmos path and
10.6 fC through the pmos path, which was twice as wide, so the two did not cancel.

First attempt: the switches were moved above one shared cascode per branch. Nothing floats
there, and the bank-only bench read 7.3 mV with equal nmos and pmos switches. The whole
circuit then gave 12.3 dB of gain and an HRR3 of 14.6 dB at typical, because the shared
cascode drain (about 70 fF per slice) carries one output's voltage, RF included, to the next
output at every steering step. The bank became a sampling mixer whose samples are not
sine-weighted. The reviewers of that revision found the same (case U1). Reverted.

Second attempt: the first-plan order was kept and the nmos and pmos paths were made equal in
switch width, with cascodes of 8 and 10 um at 0.3 um, so that the two floating-node charges
nearly cancel. The net charge per transition fell to 0.7 fC on and 1.1 fC off at typical (0.2
and 0.4 fC at slow, 1.5 and 1.8 fC at fast), and the bank-only bench read 30 to 40 mV with the
40 MHz load.

Third attempt: weak always-on bleed devices (0.15/8 um nmos, 0.15/4 um pmos) beside every
switch, so the off node cannot float far. The bank-only bench read 31.6 mV against 38.7 mV
without them, and the gain fell by 1.4 dB, so they were not kept. Switches that are themselves
the cascodes, with gates swinging between the cascode reference and the rail, read 156 mV and
an HRR3 of 25.8 dB on the same bench, and were not kept either.

The whole circuit with the second attempt reads 26.5 mV at typical, against 20 mV. The
remaining charge comes from the difference between the nmos and pmos off-transition tails,
which changes with the corner, so it cannot be trimmed out by sizing. The item stays open.

Replica-fed cascode references with a dead state
------------------------------------------------
With the cascode references fed by copies of the replica's devices and the replica's own
cascodes biased from those references, the operating point settled with vb at 0.08 V: the
nmos copy that feeds the pmos reference was off, vcp rose towards vdda, and the replica's pmos
cascodes starved the replica. The replica's cascodes now sit at the rails, so the replica has
no state that depends on the references.

Latch hold evaluated with the wrong precedence
----------------------------------------------
The shared latch-hold include first pulled every slave latch node to 2.0 V and held no code.
ngspice substitutes a braced parameter expression into a behavioural source as text, without
brackets, so v(vddd)*{1 - x} became v(vddd)*1 - x. Each braced factor is now in parentheses.

Unit bench balance search lost its vectors
------------------------------------------
The secant search for the current into g that balances the slice kept its state in vectors,
which 'destroy all' removed between operating points, so every iteration failed and the
margins were read about 1 mV off the balance point. The state is kept in shell variables now.

HRR3 at the fast corner with the 40 MHz load
--------------------------------------------
With the load resized for a 40 MHz pole (review case T5) the fast corner read an HRR3 of
30.4 dB and an HRR5 of 33.6 dB (conversion bench, schematic bank, 8 and 10 um cascodes at
0.3 um). The slices' output conductance loads each output's RF voltage with a weight that
follows the code, and the smaller capacitor had raised that voltage. Runs at fast, each with
one change: a 30 MHz pole 32.5 dB, the old 6 pF load 34.9 dB, 0.4 um cascodes 30.8 dB, no
common-mode loop 30.3 dB. The cascodes went to 0.5 um at the same W/L (13.3 and 16.7 um), which
raises the unit gm ro at fast from 169 to 218, and the load back to 6 pF per node. HRR3 at fast
rose to 38.8 dB and HRR5 to 61.3 dB. The pole is now 12 to 19 MHz over the corners, and the gain
at 12.5 MHz is about 2 dB lower than with 40 MHz. The larger cascode sources carry more charge,
so the LO ripple at fast rose to 98 mV.

Driver chains clipped by the extracted wiring
---------------------------------------------
The driver chains first sized bit 6 for the estimated 122 fF per net. With the 165 fF that the
drawn bank extracts, bit 6's first stage grew past the 12 um that the flop output's padding
inverter tops every bit up to, the padding got a negative width, and ngspice crashed with
'Parameter MULT is out of bounds'. The padding now tops every flop output up to 16 um.

Operating point at slow
-----------------------
With the common-mode loop in place the slow corner's operating point failed in the conversion
bench: dynamic and true gmin stepping and source stepping all failed, and ngspice stopped. In
the mismatch bench's code-127 deck the same failures ended in ngspice's transient op, which took
11 minutes and returned a state that is not the circuit's (output common mode 28 mV below the
reference, where the loop holds the sensed mean within 8 mV). Every node of the bank's cascode
sources is high-impedance while its switch is off, and the Newton steps wandered there. Both
decks now set rshunt = 1 GOhm (1 nA at 1 V, against 20 uA per branch) and the KLU solver;
dynamic gmin stepping then converges in 33 s and gives the state that typical and fast agree
with (about 30 mV above the reference at code 127, signoff sim of the bank's mismatch bench).
The shunts are not free: ngspice also hangs one on every internal node of the kit's OSDI
devices, so the 254 gm gates draw about 117 nA from g, and the cascode gates a few hundred nA
from vcn and vcp. In the common-mode deck and the conversion bench the loop trims g and takes
up the first. In the weights deck, where g hangs on the replica through 100 kohm, a trial with
the shunts moved g by 19 mV and vcn by 0.31 V at slow, so that deck keeps the default solver
settings but for KLU. The shift of vcn and vcp in the conversion bench was not measured.

HRR at slow with floating cascode sources
-----------------------------------------
With the schematic bank at slow the conversion bench read an HRR3 of 22 to 23 dB and an HRR5
of 19 to 20 dB. The off cascode's source is left at whatever the switch leaves it, and at slow
the cascodes are so slow to recover that each steering step lands a code-dependent charge at
the output. Bleed devices across each switch (nmos 0.15/2 um gate at vdda, pmos 0.15/1 um
gate at vssa) keep each off source near its gm drain. A weaker pair (0.15/8 and 0.15/4 um, the
third LO-ripple attempt above) was not enough at slow. With the present sizes the slow corner
read 16.1 dB of gain, an HRR3 of 46.6 dB and an HRR5 of 35.5 dB on the schematic bank
(conversion bench, scratch run s4). The bleeds cost about 1.5 dB of gain.

Unit bench hid negative margins
-------------------------------
benches/review/unit.sp gathered the four saturation margins with ngspice's compose, which
reads its list as expressions, so a negative margin was subtracted from the one before it and
the minimum that the bench printed was not the least margin. At fast the printed headroom was
1.3 mV while the pmos cascode sat 7.9 mV inside triode (bench with the bleeds, 0.5 um
cascodes). The margins now go into the vector one element at a time.

HRR5 at slow with the drawn bank
--------------------------------
With the bleeds at 2 um (nmos) and 1 um (pmos) and 0.5 um cascodes, the extracted bank read
an HRR5 of 33.2 dB at slow against 35, and 40.1 and 39.3 dB of HRR3 at typical and fast
(conversion bench, signoff sim runs s6/conv). The unit bench then gave a unit gm ro of 77,
109 and 114 at fast, typical and slow: the off paths' bleeds load the on cascode's source, so
the cascode no longer multiplies the gm device's output resistance. Runs at slow (fast for
one), each with one change and the extracted bank:

- bleeds twice as strong (1 um and 0.5 um): gain 14.4 dB, HRR5 32.4 dB;
- bleeds four times as strong (0.5 um and 0.25 um): gain 12.0 dB, HRR5 32.0 dB;
- bleeds half as strong (4 um and 2 um): gain 17.0 dB, HRR5 33.7 dB;
- cascodes at 0.4 um, same W/L: HRR5 36.2 dB at slow, HRR3 35.8 dB at fast;
- both of the last two: gain 19.6, 17.0 and 18.6 dB, HRR3 36.0, 51.7 and 37.5 dB and HRR5
  40.5, 36.4 and 48.6 dB at typical, slow and fast; unit gm ro 103, 153 and 169.

The last was kept, with the cascode references resized so that every device keeps at least
24 mV of saturation margin at every corner (benches/review/unit.sp). The HRR5 margin at slow
and the HRR3 margin at typical are both near 1 dB.

Load pole at fast with the 0.4 um cascodes
------------------------------------------
With the 0.4 um cascodes and the weaker bleeds the pole bench read 24.1, 20.7 and 28.3 MHz at
typical, slow and fast (clean-clone CI run of 3a16964), over the 25 MHz of the load_pole row at
fast: the narrower cascodes put less drain capacitance on the outputs. The load capacitors went
from 32 um to 42 um squares, and the pole bench then read 17.1, 14.5 and 21.1 MHz. The
clean-clone CI run of e98de8e then read HRR3 42.1, 49.0 and 39.2 dB and HRR5 36.9, 34.5 and
43.5 dB at typical, slow and fast: HRR3 gained at typical and fast, but HRR5 at slow fell below
35 dB. The 5th-harmonic response at slow comes from several terms of similar size whose sum
moves with the output node's phase at 637.5 MHz, and there was no time left in this session
to search between the two sizes with the conversion bench at three corners. The 32 um
capacitors were put back, which meets every row of the specification (CI run of 3a16964), and
the project's load_pole row stays open at fast with 28.3 MHz against 25.

Model HRR3 against the transistors
----------------------------------
The error model holds the bank's measured bit weights, the steering edges read from the
conversion transient, the output node impedance, the input transfer and the unit admittance
step (the change of an output's admittance per unit whose path to it is on). Without the unit
admittance term it reads 60 to 61 dB of HRR3 at every corner, the code table's 61.1 dB less
the edge timing, so that term carries nearly all of the model's HRR3. At 137.5 MHz it is
3.3 + 4.6j uS per unit at slow and 4.2 + 5.8j uS at typical, against a unit gm of 143 and
221 uS. The common-mode voltage that the 3rd-harmonic tone leaves on out_p and out_n at
137.5 MHz (through the steering waveform's 2nd harmonic) is mixed to the IF by that
code-dependent admittance, which is review finding R3's mechanism. With the 42 um load the
model reads 33.4, 35.6 and 36.0 dB at typical, slow and fast against 37.2, 40.9 and 36.5 dB
on transistors (schematic, bank extracted, clean-clone CI run of cd94c0d), so it agrees at fast and is 3.8 and
5.3 dB pessimistic at typical and slow. It did follow the load: it predicted 1.9 to 2.7 dB of
HRR3 from the 32 to 42 um change, and the transistors gained more. What the model leaves out
is not found; the charge moved at each steering transition, which also makes the LO ripple,
is the first suspect. The model_agreement row stays open.

nco timing at 1 GHz
-------------------
The unpipelined nco missed 1 ns at the slow library by 1.1 to 1.3 ns before routing (flow
bench). In a quick synthesis at the slow library with the 5% derate, 2-bit accumulator pieces
with a plain carry-in missed by 0.05 ns, 16-entry sub-tables by 0.12 to 0.14 ns and 32-entry
ones by 0.41 ns. The pieces now keep the propagate and generate bits in registers, and the
table is 32 sub-tables of 8 entries with one-hot selects, which put every stage within
0.77 ns. After routing, the reset synchronizer's one output flop drove about 380 reset pins
and recovery missed by 0.19 ns, so its last stage was copied twelve times. Four routed runs
followed (flow bench, 2026-12-21): -0.123, -0.108, -0.115 and -0.101 ns of worst setup slack
at slow, each time on the code outputs, with internal paths between -0.04 and +0.03 ns as
placement moved. The code outputs can't close as constrained: the nco's own clock tree (three
levels at the library's fanout limit of 8, about 0.55 ns), clock-to-q and the port buffer
take 1.04 ns, and the drivers' flops, which share the nco's clock pin, leave 0.94 ns. A later
capture point in the mixer (the drivers retiming on a clock delayed by about the tree's
latency) would close it. flow_setup stays open.

IIP3 of the model against a two-tone transistor run
---------------------------------------------------
The model's IIP3 takes the slice's DC transfer fitted to a 5th-order polynomial (bit 6's
slices, swept 150 mV either side of the bias at typical) and read +3.6 dBm at typical with the
32 um load. The whole circuit on transistors with that load and two 40 mV tones at 162.5 and
187.5 MHz gave 216 mV of tone 1 at 37.5 MHz and 7.9 mV of the 3rd-order product at 12.5 MHz,
an IIP3 of -4.2 dBm (benches/review/twotone.py, ``make review``, bank on its schematic, window
from 30 ns). The model is 7.8 dB optimistic. The check was not repeated with the 42 um load,
with which the model reads +2.9 dBm. Each output then carries about 0.2 V of each tone's IF, so the cascodes' and
switches' own compression, which the model leaves out, is a likely part of the product. A run
at a lower tone level would show whether the product still rises by 3 dB per dB; it was not
made.

Rejection read before the outputs had settled
---------------------------------------------
With the pipelined nco the first code reaches the bank at about 15 ns, and with the window at
30 to 110 ns the conversion bench read HRR3 of 32.2, 39.2 and 32.9 dB and HRR5 of 48.8, 36.3
and 40.9 dB at typical, slow and fast (clean-clone CI run of 1402bb9). Sliding the window's
start from 20 to 30 ns in that run moved HRR3 at typical from 27.9 to 32.2 dB and HRR5 from
29.3 to 48.8 dB, so the figures had not settled. Two 210 ns runs at typical, one with the
387.5 MHz tone and one with no RF, showed why: the LO's start-up transient leaves a component
at 12.5 MHz of 1.93 mV in a window from 20 ns, 0.36 mV from 30 ns and 0.01 to 0.03 mV from
60 ns on, decaying with about 7 ns (the load pole), against a steady 1.38 mV of IF from the
10 mV tone. The same was true of every earlier CI run, whose window started about 15 ns after
the first code as well, so their HRR figures (35.6, 53.3 and 35.2 dB of HRR3 in the run of
3a16964) are not steady-state figures either. With the spur taken out, HRR3 at typical
settles at 34.3 dB with the 32 um load, under the 35 dB of the specification. The window now
starts at 45 ns, 30 ns after the first code, and the harmonic tones are 30 mV, so that the rest
of the transient is under 0.1 dB of the HRR figures.

Load capacitors at 42 um for HRR3
---------------------------------
The 32 um load capacitors had been chosen over 42 um ones on HRR5 at slow (34.5 dB with 42 um,
see above), but both figures came from the unsettled window. With the settled window the
32 um load gave a steady HRR3 of 34.3 dB at typical. The error model predicted 1.9 to 2.7 dB
more HRR3 and 2 dB more HRR5 with 42 um at the three corners, because the output's voltage at
137.5 MHz falls by about 30%. On transistors the 42 um load then read HRR3 37.2, 40.9 and
36.5 dB and HRR5 44.7, 47.8 and 42.5 dB at typical, slow and fast, gain 19.3, 16.4 and
18.8 dB, and a pole of 17.1, 14.5 and 21.1 MHz (schematic, bank extracted; signoff sim runs
before the commit, and the same figures in the clean-clone CI run of cd94c0d), so the
42 um load was kept: it meets HRR3, HRR5 and the load_pole row together.


CI over its 45 minutes
----------------------
The clean-clone CI runs of 1402bb9 and cd94c0d took 53.5 and 52.5 minutes against the 45 of
the plan. Five causes were found, and each was mended without touching a circuit or a limit:

- The machine's ngspice 45 is built with OpenMP and loads the devices on two threads unless a
  deck sets num_threads, and no deck did, so every CI run put two threads of each ngspice on
  the 8 cores. Run alone, the mismatch bench's weights deck of slow sample 1 (from the CI run of
  cd94c0d) took 33.5 s on two threads for 55.1 s of CPU, and 37.5 s on one thread for 36.6 s,
  with the same weights. Every deck now sets one thread, and a test finds any .control section
  that does not.
- At the slow process ngspice's direct Newton solve of the bank never converges (still not
  after 400 iterations), so each of the weights deck's five operating points spent 100
  iterations on it before dynamic gmin stepping found the point. The slow runs now go straight
  to gmin stepping ('noopiter'): 27.6 s for that deck in place of 36.1 s, with identical
  weights (slow sample 1's deck from the CI run of cd94c0d, extracted bank, run alone). At typical and fast the direct solve converges in 31 to 83 iterations and is kept.
- Coupling capacitors under 10 aF in the extracted bank (2647 of 12846, 6.8 fF of its 4813 fF
  of coupling) cost the conversion transient a fifth of its CPU time: the 137.5 MHz tone at
  typical (deck of the CI run of cd94c0d, schematic with the bank extracted, run alone on one
  thread) took 22.1 CPU minutes with them and 17.8 with each split into halves to vssa, for a
  gain of 19.2666 against 19.2661 dB and HRR3 of 37.199 against 37.188 dB (the 387.5 MHz tone
  took 18.4 minutes). layout/bank_active.py now grounds them so, as an extraction deck's
  coupling threshold does; every net keeps its total capacitance. Over the whole CI run of
  8ba7928 the other corners' figures moved further than at typical: HRR3 at slow from 40.92 to
  40.23 dB, HRR5 by -0.45 to +0.57 dB, gain by 0.003 dB at most; every row that was met is
  still met.
- .ci/run ran the tests, the bank's configuration and the mixer's one after another; they are
  independent and now run side by side.
- With these mended, the CI run of 8ba7928 took 44.6 minutes: a bench phase of 33.5 minutes
  and a fault phase of 10.6. signoff gives each planted fault of a configuration an equal share
  of the cores, two each for the mixer's three, so the drivers' fault ran the edges bench at
  typical and slow and only then at fast. The bank's wiring slip, which the dnl_nominal row of
  the bank's own configuration catches as well (2.0 LSB at every corner), now stands there, and
  the mixer's two faults get four cores each: in the CI run of 4c2fa28 the fault phase took 6.0
  minutes.

That run still took 50.3 minutes, because its bench phase took 43.5 minutes against 33.5: the
machine ran slower, and the conversion bench printed 70.4 to 71.9 CPU minutes a corner against
55.8 to 56.5 for the same decks (the weights deck of slow sample 1, alone on an idle machine,
took 26.9 s of CPU at 15:00 and 36.9 s at 18:15 on the same day). CI time is therefore still
open (signoff/pending, ci_time); what is left to cut is the conversion bench's nine 125 ns
transients, two thirds of the bench phase's CPU time.

Trapezoidal integration misreads HRR3
-------------------------------------
To cut the conversion bench's CPU time, its 125 ns transients were run at typical with
method=trap in place of gear. Trap took 17.1 to 17.8 CPU minutes a tone against gear's 22.1,
but read HRR3 at 35.4 dB, 1.8 dB under gear's 37.2 dB. Runs at a tenth of the default reltol
(1e-4) show which of the two is right: gear read a gain of 19.254 dB and HRR3 of 37.52 dB, trap
19.255 dB and 37.43 dB, against 19.267 dB and 37.20 dB for gear at the default (137.5 and
387.5 MHz tones from the decks of the clean-clone CI run of cd94c0d, schematic with the bank
extracted, one thread each). Gear at the default tolerance is therefore within 0.3 dB of the
converged HRR3, on the low side, and trap at the default is not; the bench keeps gear. In the
same way, a 20 ps step cap in the edges bench in place of 10 ps (typical, same CI run's deck)
saved a fifth of its time but moved every steering delay by 2.7 ps and the skew by 0.4 ps, so
the 10 ps cap stays.

Steering edges skewed by the flop's pad
---------------------------------------
With offset-binary steering the zero crossings move bit 6 against bits 4 and 1, so the
drivers were rebuilt for the 4 ps skew row (three stages at fanout 3 behind each flop output
in place of two). In the first cut a lone pad inverter topped every flop output up to the
same gate width. With nothing on its output it switched fast and coupled more charge back into
the flop output than a loaded first stage does, so the small groups' first stage, which carries
most of the pad, ran 17 ps behind bit 6's at typical and 31 ps at slow (edges bench, schematic
bank with each net's wiring as one grounded capacitor). The pad is now a copy of the first two
chain stages scaled to the missing width, so every flop output sees the same load and the same
Miller charge. On that bench the skew came to 0.66, 1.68 and 1.10 ps at typical, slow and fast.

Steering edges skewed by the switch-gate tracks
-----------------------------------------------
On the extracted bank the same drivers read 15.5, 24.6 and 10.8 ps of skew at typical, slow
and fast (edges bench). The extraction showed why: each switch-gate track on metal4 coupled 4
to 13 fF into its neighbours, other groups' nets that switch at the same clock edge in either
direction, and the largest group of each row took the two middle slots of its zone, so bit 6's
en_p6 and en_n6, which always move in opposite directions, coupled 49 fF (18 fF for bit 5);
a drawn pmos zone also sat next to the next row's nmos zone, and neighbouring spines coupled up
to 7 fF. The drivers had been sized for that wiring as if grounded. The fix, in three steps:

- vssa shields between the tracks, at both ends of each zone and between the spines (shield
  tracks on metal4 landed on the vssa spines, shield spines on metal3 landed on the vssa rails,
  which now run on under the spines). No coupling between two switch-gate nets is now over
  2.8 fF (each group's own pair) and between groups 1 fF; each net's wiring rose, bit 6's to
  about 210 fF and bit 0's to about 28 fF. With the drivers refitted to each net's wiring the
  skew read 4.23, 7.46 and 2.75 ps, and vddd drooped 10.6 mV at fast against the 10 mV row.
- The largest groups still switched 2 to 4 ps early at typical and 3 to 7 ps at slow, because
  the per-unit gate loads had been fitted with grounded wiring on the schematic bank. With them
  at 0.9 of that fit the typical skew read 2.96 ps and the trend against group size halved, so
  each was set to the middle of what typical and slow ask for (0.63 to 0.73 of the first fit).
- The drivers' local decoupling rose from 19 to 24 units per slice, and the damped branch from
  665 to 830 pF with 1.9 ohm in place of 2.2.

The skew then read 1.44, 1.44 and 1.34 ps at typical, slow and fast, with overlap of 35.0,
43.7 and 31.5 ps and droop of 7.3, 6.0 and 9.2 mV (edges bench, extracted bank, clean-clone CI
run of 604082f; the same figures as the runs made while fitting).

Unit weight errors count twice in offset binary
-----------------------------------------------
In offset binary every unit sits on out_p or on out_n at every code, and a code step moves a
unit from one output to the other, so a unit's weight error enters a step of the differential
weight twice, where sign-magnitude steering with a dump moved it once. The bank's wiring slip
(bit 5's group wired to bit 4's nets) now reads 4.00 LSB of DNL at typical against 2.0 before
(bank configuration, dnl_nominal, run on a copy with the fault patch). The mismatch bench at
slow still passes its yield row, with less room than before: 99 of 100 samples within 0.5 LSB,
the worst at 0.507 LSB (clean-clone CI run of 604082f).

CI time with the new steering
-----------------------------
The clean-clone CI run of 604082f took 59.9 minutes on 8 cores, against the 40 asked of the
steering change and the 31 of the run of cd4ec0f. The conversion bench took 78.7, 72.0 and
76.7 CPU minutes at typical, slow and fast, and each of the 100 mismatch samples about 52 s,
so the mixer's bench phase holds over 45 minutes of CPU on 8 cores before its tail (edges,
noise and the drivers' fault at the end); three speed-test transients of 30 ns ran beside it
for 7 minutes. Two causes were ruled out on the 137.5 MHz deck shortened to 30 ns at typical,
run side by side: the bank without the track shields (351 s of analysis), the drivers as they
were before the shields and the refit (336 s) and the design as built (352 s) took the same
time within 5%, and a vssa bond wire of 1 pH in place of 1 nH saved 11%. In the mismatch
bench, the direct Newton solve at slow in place of gmin stepping took 61 s against 52 s for
sample 1. The next clean-clone run, of 7c0ac12 (documents only, the same figures), took 53.9
minutes with nothing beside it: a spec phase of 48.3 minutes and a fault phase of 5.2, with
the conversion bench at 71.1, 65.2 and 69.2 CPU minutes. Not mended: the nine 125 ns
transients and the 100 samples' ten operating points each are what the rows ask for, and no
saving that keeps them was found (signoff/pending, ci_time).

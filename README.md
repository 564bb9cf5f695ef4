# Mixer-DAC in IHP SG13G2

A one-channel zero-IF down-converter for a multi-band receiver. The RF pin is AC coupled onto
the gates of 128 unit CMOS-inverter transconductor slices: 127 in a 7-bit binary bank and one
more split into two half slices. A digital sine code from an on-chip phase accumulator (nco)
steers every slice's current to the positive or the negative output in offset binary, so the
bank's differential gain follows a sine while the two outputs' on-counts add up to 128 at every
code, and the LO's 3rd and 5th harmonics are rejected. At FCW 128 and a 1 GHz clock the code
walks 0, 90, 127, 90 with sign + and then the same with sign -, an eight-phase staircase LO at
125 MHz. An RF tone at 137.5 MHz lands at 12.5 MHz on `out_p`/`out_n`.

The design is built on sg13_lv MOS, rppd, rhigh and cmim of the kit in `$PDK_ROOT/ihp-sg13g2`,
runs from 1.08 to 1.32 V over -20 to 85 C, and takes a 1 GHz clock, a 50 ohm source and a
mid-supply reference.

```
 rf_in --||--+------------- g ---------------------------+
        Cc   |                                           |
             Rb (rhigh)    common-mode loop    127 slices and 2 half slices: nmos and
             |             (mean of out_p      pmos gm devices, each with two switches,
        bias: replica,      and out_n)         two bleeds and two cascodes
        vcn, vcp from         |                  |             |
        copies of the  <------+----------------out_p         out_n
        gm devices                               |             |
                                               Rl, Cl        Rl, Cl      (rppd to vref, cmim)

 code --> 7 drivers, bit k from m[k+1] xor s (bit 6 from not s), and one driver of the
          split unit from m[0] and s: decode, two retiming flops per group, matched chains
                     --> en_p, en_n (nmos switches) and en_p_b, en_n_b (pmos), 36 nets
 clk --> clkbuf --+--> the 18 driver flops
                  +--> nco (RTL, rising edge) --> code[7:0] = s, m[6:0]
```

The slice is the part that sets this design apart from a plain switched-gm mixer-DAC. Its gm
devices conduct the same current at every code, and only where that current goes changes. The
input capacitance, the supply current and the gate kickback therefore do not follow the code,
and turning a slice towards one output or the other are mirror images of each other. Each
branch switches at the gm drain, with nmos switches on the nmos branch and pmos switches on the
pmos branch at full gate drive, and a cascode behind every switch keeps its output away from
the gm device. A weak bleed beside every switch keeps the cascode source of an off path near its
on level, so a turn-on need not first pull that node down from the output's voltage. No node
that follows an output ever changes sides.

The steering is offset binary with a split unit. Bit k of the 127-unit bank (k = 0 to 5) goes
to out_p when m[k+1] differs from the sign s, and bit 6 when s is clear; half A of the split
unit goes to out_p when m[0] or s is set, half B when m[0] is clear and s is set. The
differential weight is then exactly the sign-magnitude code, from -127 to +127, and every unit
is on one output or the other at every code, so neither the outputs' common-mode current nor the
bank's output admittance carries an even LO harmonic that would mix the outputs' own voltages
back to the IF (design review, case W1). The design review (doc/design_review.rst) explains why
the planned commutator behind a shared node, then a shared cascode per branch, and then a dump
node for the off units were dropped.

The output common mode is held by a loop. The two currents into out_p and out_n always add up
to 128 times the difference of a slice's pmos and nmos currents, whatever the code, so their
mean voltage measures that imbalance alone. A tail-less nmos pair compares it with vref and
trims g through the same node that the replica biases.

## Results

The figures below are from the clean-clone CI run of commit 8ba7928 (`.ci/run`, spec/values.csv
of build/signoff/mixer), with every block on its schematic but the bank, which is simulated from
its extracted layout (capacitance only, dummy ring left out, coupling under 10 aF grounded). signoff labels these rows "on the
schematic" because the other blocks are not drawn. "model" marks the error model's figures,
"routed nco" the stock flow's and "RTL" the logic bench's. The table is printed by
`doc/plots.py --markdown` from that run; doc/datasheet.rst holds the same table with the
plots.

| Row | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| gain_typical | at least 12 dB | 19.27 |  |  | schematic, bank extracted |
| gain | at least 12 dB | 19.27 | 16.42 | 18.8 | schematic, bank extracted |
| hrr3 | at least 35 dB | 37.19 | 40.23 | 36.46 | schematic, bank extracted |
| hrr5 | at least 35 dB | 45.22 | 47.33 | 42.29 | schematic, bank extracted |
| dnl_yield | at least 0.95 share of samples |  | 100% |  | schematic, bank extracted |
| model_hrr3_yield | at least 0.95 share of samples |  | 100% |  | model, sample weights |
| noise_figure | at most 12 dB | 6.259 |  |  | schematic, bank extracted |
| power | at most 9 mW | 6.651 |  |  | schematic, bank extracted |
| model_agreement | at most 3 dB | 3.742 | 4.646 | 0.4985 | model against schematic |
| bias_startup | at most 50 us | 14.28 | 24.05 | 11 | schematic, bank extracted |
| logic_bench | at most 0 count | 0 |  |  | RTL |
| logic_reset | at most 0 count | 0 |  |  | RTL |
| flow_setup | at least 0 ns | -0.1014 |  |  | routed nco |
| flow_hold | at least 0 ns | 0.1073 |  |  | routed nco |
| flow_route | at most 0 count | 0 |  |  | routed nco |
| iip3 | at least 0 dBm (stretch) | 2.891 |  |  | model, fitted slice |
| dnl_nominal | at most 0.5 LSB | 3e-05 | 6e-05 | 0.00022 | schematic, bank extracted |
| load_pole | at least 10 and at most 25 MHz | 17.12 | 14.52 | 21.08 | schematic, bank extracted |
| edge_skew | at most 4 ps | 14.15 | 22.12 | 10.55 | schematic, bank extracted |
| edge_overlap | at least 0 ps | 32.4 | 33.69 | 31.76 | schematic, bank extracted |
| driver_droop | at most 10 mV | 6.868 | 5.733 | 8.281 | schematic, bank extracted |
| model_hrr3_nominal | at least 40 dB | 60.95 | 60.18 | 61.2 | model, bench edges |
| cm_loop_phase | at least 45 deg | 85.65 | 89.31 | 88.29 | schematic, bank extracted |

The flow rows are the worst over the flow's own slow, typical and fast libraries, and signoff
files them, like the logic rows, under typical.

The rows of gain, HRR3, HRR5, noise, power and DNL yield are met at every corner; model
agreement is not (see below). The power row holds at typical only; the bench prints 3.90 and
10.96 mW at slow and fast. The start-up time is counted from the start of a 10 us supply ramp
until g, vcn and vcp are within 5 mV, the bank's analog supply current within 1% and the mean of
out_p, out_n and xd within 5 mV of the operating point that the conversion transient starts
from; it measures the bank's own current and the output common mode, not the replica. The
noise figure is a .noise estimate at the eight static codes, weighted by dwell, without noise
folding. The same run printed an LO ripple of 29.0, 14.7 and 36.9 mV on the differential
output (lo_ripple_mv, typical, slow, fast), a worst sample DNL of 0.27 LSB, and a model HRR3
between 54.1 and 80.5 dB over the samples. The output common mode at code 127 is printed at
the nominal corners (cm127_mv: 27.8, 24.0 and 25.2 mV above vref at typical, slow and fast);
`make common-mode` prints it over the 100 mismatch samples.

The conversion bench reads each gain over one IF period from 45 ns, 30 ns after the nco's
first code reaches the bank, with 10 mV at 137.5 MHz and 30 mV at 387.5 and 637.5 MHz. Earlier
runs read it from about 15 ns after the first code, before the outputs had settled from the
LO's start, and their HRR figures were off by several dB (doc/failures.rst).

Rows that are not met, and parts of the specification that are not built, stand in
signoff/pending with their figures: model agreement, the nco's setup at the slow library, the
edge skew, the model's per-sample terms and noise, the unit gm ro, the LO ripple, two review
cases, the crossings and the CI time. `signoff run signoff/mixer.toml` therefore ends in
SIGNOFF OPEN, not PASS; `signoff run signoff/bank.toml` ends in SIGNOFF PASS (DRC clean, LVS
match, area 88,281 um2). All four planted faults are caught: the bank wiring slip by the
bank configuration's dnl_nominal (2.0 LSB at every corner), the missing via by LVS, the bit-6 driver built for one unit's load by
model_hrr3_nominal (27.1 to 33.4 dB against 40), and the fold slip by the logic bench.

## Error model

`model/mixer_model.py` treats the bank and its loads as a linear network switched once per
clock over one LO period (1024 / gcd(FCW, 1024) clocks). The current into each output is the
gate voltage times the weights of the bits steered there, less the unit admittance step times
the output voltage for every unit whose path to that output is on. Each bit's current moves at
its own steering time after the clock edge, into and out of each output. The output voltages
come from the node impedance, and the gate voltage from the input transfer. The model solves
the harmonic transfer of that network and gives gain, HRR3 and HRR5 at any FCW, and IIP3 from
the slice's DC transfer fitted to a polynomial. Its tests check the code table's 61.1 and
65.5 dB, known skews and weight errors against their closed forms, FCW 127 and 120, and the
16 and 17 dB that a sign passed on half a clock late leaves there.

The parameters come from runs of the bench that prints the model's figure, at the same corner.
The conversion bench takes the weights and the unit admittance step from its own run of the
mismatch bench's DC weight deck with two admittance sweeps added (benches/model_parameters.py),
the node impedance and input transfer from an AC deck of the closed common-mode loop at code 0,
and the steering times from the switch-gate nets of its own 137.5 MHz transient. The edges bench prints the model's
HRR3 from its own steering edges with binary weights (model_hrr3_nominal, the row that the
drivers' planted fault aims at). The mismatch bench gives every sample the model with the
sample's own weights and a drawn driver delay mismatch (`model/driver_mismatch.py`, from the
kit's threshold mismatch), but not the corner's systematic terms.

## Logic

The nco is pipelined for 1 GHz: a two-flop reset synchronizer whose last stage is copied for
each group of registers, an fcw register, five 2-bit accumulator pieces with registered carries,
each a cycle behind the one below, the quadrant fold, and 32 sub-tables of 8 entries read in
parallel with one-hot selects into the code register. The first non-zero code comes on the
12th rising edge after reset is released (`LATENCY` in model/sine_table.py). `benches/logic.py`
runs the Icarus bench against the reference nco over 17 cases (FCW 1 for 1100 cycles, 120, 127,
128 and eleven more words, writes while running, a seeded random run) and the reset test.
`benches/flow.py` runs the stock OpenROAD flow on it (`flow/run.sh`, platform ihp-sg13g2,
CORNERS = slow fast, 5% derate, typical timed as well) and prints its slack, route violations
and clock-to-output. `make flow` also writes `benches/nco_tco.inc`, the clock-to-output per
corner that the conversion bench's d_cosim bridges carry; sign-off runs leave it alone.

## Blocks

| Block | File | Ports |
|---|---|---|
| coupling | cells/coupling.sp | rf_in g vssa |
| slice | cells/slice.sp | g out_p out_n xd en_p en_n en_d en_p_b en_n_b en_d_b vcn vcp vdda vssa |
| bank | cells/bank.sp, drawn by layout/bank.py | g out_p out_n xd, six switch-gate nets per bit, vcn vcp vdda vssa |
| bias | cells/bias.sp | g vcn vcp vdda vssa |
| load | cells/load.sp | out_p out_n xd vref vssa |
| cmfb | cells/cmfb.sp | out_p out_n xd vref g vdda vssa |
| driver | cells/driver.sp | driver_N: m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd; clkbuf: clk_in clk vddd vssd |
| mixer | cells/mixer.sp | rf_in out_p out_n vref clk code0..code7 clk_nco vdda vssa vddd vssd |
| nco | rtl/nco.sv | clk rst_n fcw[9:0] code[7:0] |

The quarter-wave table `rtl/sine_table.svh` is generated by `model/sine_table.py`, which also
holds the reference nco that the logic bench checks against.

The bank is the only drawn block. `layout/bank.py` places the kit's PCells one at a time in a
common-centroid array (every bit point-symmetric about the centre cell), with a ring of dummy
slices and decap rows, and routes each bit's switch-gate nets so that their load grows with the
bit. `signoff/bank.toml` holds its DRC, LVS and extraction, one row on the bank alone and its two
planted faults (the missing via and the wiring slip). Every
whole-circuit bench simulates the extracted bank: `make extract` runs `signoff extract` and then
`layout/bank_active.py`, which drops the dummy ring (every terminal on one rail, so no current
and no charge) and keeps exactly parallel fingers as one instance with m, which halves the
bank's simulated MOS count, and splits each coupling capacitor under 10 aF into halves to vssa
(2647 of them, 6.8 fF of the bank's 4813 fF of coupling), which keeps every net's total
capacitance and saves the conversion transient a fifth of its CPU time. `doc/bank_layout.png` is generated from the GDS by
`layout/bank_image.py` (`make layout-image`).

## Running it

The project needs `signoff`, the sign-off tool of this flow, and it signs off only what
`signoff run` ends with SIGNOFF PASS on. It also needs ngspice, Icarus Verilog, KLayout, the
OpenROAD flow scripts under `$FLOW_HOME` with openroad and yosys, Python 3 with NumPy, and the
kit under `$PDK_ROOT`. On a fresh machine these two commands do all the set-up:

```
make conversion     # the main job: builds the nco image and the extracted bank, runs the conversion bench at typical
make test           # installs pytest if it is missing, then runs the tests
```

`make signoff` runs the whole sign-off, `make review` the design-review benches (with the
two-tone check of the model's IIP3 and the edges bench over 10 mismatch samples), `make
common-mode` the output common mode over the 100 mismatch samples, `make crossings` each
block's shortest bench at the crossings of the corners (doc/crossings.rst), `make logic` the
nco's own bench and `make flow` its OpenROAD flow. `make plots` remakes the datasheet's plots
and results table from the last sign-off run (it installs matplotlib if it is missing).
`.ci/run` is what CI runs: set-up, build, tests, and `signoff run` on every configuration in
`signoff/`.

## Simulation time

The clean-clone CI run of 8ba7928 took 44.6 minutes of wall time on 8 cores, set-up and build
included, and that of 4c2fa28, whose code and figures are the same, took 50.3 minutes, against
the 45 minutes of the plan (signoff/pending, ci_time). Every ngspice runs one thread; the tests,
the bank's configuration and the mixer's run side by side. In the run of 8ba7928 the mixer's
bench phase took 33.5 minutes and its fault phase 10.6, because signoff gave each of its three
faults two cores and the drivers' fault ran the edges bench in two rounds; 4c2fa28 moved the
bank's wiring slip to the bank's configuration, and its fault phase took 6.0 minutes. Its bench
phase took 43.5 minutes, because the machine ran slower: the conversion bench printed 70.4 to
71.9 CPU minutes a corner against 55.8 to 56.5 in the run of 8ba7928, for the same decks, and
the mismatch bench's weights deck of slow sample 1, run alone on an idle machine, took 26.9 s of
CPU at 15:00 and 36.9 s at 18:15 on the same day. The conversion bench's nine 125 ns transients
(about 18 CPU minutes each at the faster speed) are two thirds of the CPU time of the bench
phase, and the 100 mismatch samples most of the rest. doc/failures.rst (CI over its 45 minutes)
records what was mended and what each change saved.

## Open work

Rows that are not met and parts of the specification that are not built stand in
`signoff/pending`, each with its figure and reason; CI prints that list. The largest are the
model's agreement with the transistors (3.7 and 4.6 dB pessimistic at typical and slow), the
nco's setup at the slow library (its code outputs arrive 0.101 ns late for drivers clocked at
the nco's own clock pin), the edge skew, the unit gm ro and the LO ripple. Design failures met
so far, with their causes and fixes, are in doc/failures.rst.

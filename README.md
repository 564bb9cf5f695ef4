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

The figures below are from the clean-clone CI run of commit 604082f (`.ci/run`, spec/values.csv
of build/signoff/mixer), with every block on its schematic but the bank, which is simulated from
its extracted layout (capacitance only, dummy ring left out, coupling under 10 aF grounded).
signoff labels these rows "on the schematic" because the other blocks are not drawn. "model"
marks the error model's figures, "routed nco" the stock flow's and "RTL" the logic bench's. The
table is printed by `doc/plots.py --markdown` from that run; doc/datasheet.rst holds the same
table with the plots.

| Row | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| gain_typical | at least 12 dB | 18.91 |  |  | schematic, bank extracted |
| gain | at least 12 dB | 18.91 | 16.34 | 18.38 | schematic, bank extracted |
| hrr3 | at least 35 dB | 52.4 | 58.46 | 48.76 | schematic, bank extracted |
| hrr5 | at least 35 dB | 68.04 | 48.5 | 61.4 | schematic, bank extracted |
| dnl_yield | at least 0.95 share of samples |  | 99% |  | schematic, bank extracted |
| model_hrr3_yield | at least 0.95 share of samples |  | 100% |  | model, sample weights |
| noise_figure | at most 12 dB | 8.288 |  |  | schematic, bank extracted |
| power | at most 9 mW | 6.974 |  |  | schematic, bank extracted |
| model_agreement | at most 3 dB | 0 | 0 | 13.02 | model against schematic |
| bias_startup | at most 50 us | 13.42 | 22.38 | 10.63 | schematic, bank extracted |
| logic_bench | at most 0 count | 0 |  |  | RTL |
| logic_reset | at most 0 count | 0 |  |  | RTL |
| flow_setup | at least 0 ns | -0.1014 |  |  | routed nco |
| flow_hold | at least 0 ns | 0.1073 |  |  | routed nco |
| flow_route | at most 0 count | 0 |  |  | routed nco |
| iip3 | at least 0 dBm (stretch) | 2.746 |  |  | model, fitted slice |
| dnl_nominal | at most 0.5 LSB | 0.00762 | 0.03531 | 0.02492 | schematic, bank extracted |
| load_pole | at least 10 and at most 25 MHz | 16.8 | 14.81 | 20.96 | schematic, bank extracted |
| edge_skew | at most 4 ps | 1.436 | 1.441 | 1.338 | schematic, bank extracted |
| edge_overlap | at least 0 ps | 34.99 | 43.66 | 31.46 | schematic, bank extracted |
| driver_droop | at most 10 mV | 7.336 | 6.024 | 9.249 | schematic, bank extracted |
| model_hrr3_nominal | at least 40 dB | 58.78 | 58.93 | 59.57 | model, bench edges |
| cm_loop_phase | at least 45 deg | 79.04 | 83.77 | 80.14 | schematic, bank extracted |

The flow rows are the worst over the flow's own slow, typical and fast libraries, and signoff
files them, like the logic rows, under typical.

The rows of gain, HRR3, HRR5, noise, power and DNL yield are met at every corner; model
agreement is not at fast (see below). The power row holds at typical only; the bench prints 4.11
and 11.63 mW at slow and fast. The start-up time is counted from the start of a 10 us supply
ramp until g, vcn and vcp are within 5 mV, the bank's analog supply current within 1% and the
mean of out_p and out_n within 5 mV of the operating point that the conversion transient starts
from; it measures the bank's own current and the output common mode, not the replica. The noise
figure is a .noise estimate at the eight static codes, weighted by dwell, without noise folding
and without the flicker that the split unit leaves unchopped at odd codes (signoff/pending,
flicker_chopping). The same run printed:

- an LO ripple of 30.4, 15.5 and 41.5 mV on the differential output at typical, slow and fast
  (lo_ripple_mv, against 20 mV: signoff/pending, lo_ripple);
- a largest excursion of either output from vdd/2 of 122, 99 and 159 mV over the conversion
  runs (peak_swing_mv; signoff/pending, output_headroom);
- with the 387.5 MHz tone, 0.20, 0.12 and 0.10 mV of common mode at 137.5 MHz on the outputs
  (cm137_mv) and 17.9, 11.4 and 20.1 mV of differential at 262.5 MHz (diff262_mv), the two
  voltages that the bank's output admittance mixed back to the IF when the off units went to a
  dump node (design review, case W1);
- out_p 50.3, 42.9 and 43.8 mV above vref at code 127 with the common mode 8.1, 7.7 and 9.3 mV
  above it (out127_mv and cm127_mv of the mismatch bench's nominal runs; signoff/pending,
  static_output_offset);
- a worst sample DNL of 0.507 LSB (99 of 100 samples within 0.5 LSB) and a model HRR3 between
  51.7 and 73.2 dB over the samples.

The conversion bench reads each gain over one IF period from 45 ns, 30 ns after the nco's
first code reaches the bank, with 10 mV at 137.5 MHz and 30 mV at 387.5 and 637.5 MHz.

Rows that are not met, and parts of the specification and of the design reviews that are not
built, stand in signoff/pending with their figures: model agreement at fast, the nco's setup at
the slow library and the code interface behind it, the input timing, the model's per-sample
terms and noise, the unit gm ro, the LO ripple, the static output offset, the output headroom,
the flicker of the split unit, two earlier review cases, the crossings and the CI time.
`signoff run signoff/mixer.toml` therefore ends in SIGNOFF OPEN, not PASS; `signoff run
signoff/bank.toml` ends in SIGNOFF PASS (DRC clean, LVS match, area 64,583 um2). All four
planted faults are caught in that run: the bank wiring slip by the bank configuration's
dnl_nominal (4.01, 3.98 and 4.00 LSB at typical, slow and fast), the missing via by LVS, the
bit-6 driver built for one unit's load by model_hrr3_nominal (22.8, 19.2 and 25.5 dB against
40), and the fold slip by the logic bench.

## Error model

`model/mixer_model.py` treats the bank and its loads as a linear network switched once per
clock over one LO period (1024 / gcd(FCW, 1024) clocks). The current into each output is the
gate voltage times the weights of the groups steered there (bits 0 to 6 and the two halves of
the split unit, nine groups), less the unit admittance step times the output voltage for every
unit whose path to that output is on. Each group's current moves at its own steering time after
the clock edge, into and out of each output. The output voltages
come from the node impedance, and the gate voltage from the input transfer. The model solves
the harmonic transfer of that network and gives gain, HRR3 and HRR5 at any FCW, and IIP3 from
the slice's DC transfer fitted to a polynomial. Its tests check the code table's 61.1 and
65.5 dB, known skews and weight errors against their closed forms, FCW 127 and 120, and the
16 and 17 dB that a sign passed on half a clock late leaves there.

The parameters come from runs of the bench that prints the model's figure, at the same corner.
The conversion bench takes the weights and the unit admittance step from its own run of the
mismatch bench's DC weight deck with two admittance sweeps added (benches/model_parameters.py),
the node impedance and input transfer from an AC deck of the closed common-mode loop at code +0
(the impedance of the bare node, with the 64 units' admittance on each output taken out,
since the model adds every on path's own), and the steering times from the switch-gate nets of
its own 137.5 MHz transient. The edges bench prints the model's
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
The bridges drive the code pins ideally; on the chip the routed nco's port buffers drive them
(an sg13g2_buf_8 on every code output in the routed netlist of the clean-clone CI run of
3eedda1) and code7 feeds the decode of all eight drivers, so with an sg13g2_buf_2 on code7 the
sign is taken one clock edge late at typical and HRR3 and HRR5 fail (a whole-circuit run made
outside this project's benches).

## Blocks

| Block | File | Ports |
|---|---|---|
| coupling | cells/coupling.sp | rf_in g vssa |
| slice, half_slice | cells/slice.sp | g out_p out_n en_p en_n en_p_b en_n_b vcn vcp vdda vssa |
| bank | cells/bank.sp, drawn by layout/bank.py | g out_p out_n, four switch-gate nets for each of bits 0 to 6 and halves ha and hb, vcn vcp vdda vssa |
| bias | cells/bias.sp | g vcn vcp vdda vssa |
| load | cells/load.sp | out_p out_n vref vssa |
| cmfb | cells/cmfb.sp | out_p out_n vref g vdda vssa |
| driver | cells/driver.sp | driver_N: m s clk en_p en_n en_p_b en_n_b vddd vssd; driver_half: m s clk and four nets for each half; clkbuf: clk_in clk vddd vssd |
| mixer | cells/mixer.sp | rf_in out_p out_n vref clk code0..code7 clk_nco vdda vssa vddd vssd |
| nco | rtl/nco.sv | clk rst_n fcw[9:0] code[7:0] |

The quarter-wave table `rtl/sine_table.svh` is generated by `model/sine_table.py`, which also
holds the reference nco that the logic bench checks against.

The bank is the only drawn block. `layout/bank.py` places the kit's PCells one at a time in a
common-centroid array (every bit point-symmetric about the centre cell, the two half slices in
the centre column of the top and bottom rows), with a ring of dummy slices and decap rows, and
routes each group's switch-gate nets on metal4 tracks with a vssa shield between every two
tracks and between the spines, so no switch-gate net couples more than 1 fF into another
group's (doc/failures.rst). It runs under klayout or the kit's Python. `signoff/bank.toml`
holds its DRC, LVS and extraction, one row on the bank alone and its two planted faults (the
missing via and the wiring slip). Every whole-circuit bench simulates the extracted bank:
`make extract` runs `signoff extract` and then `layout/bank_active.py`, which drops the dummy
ring (every terminal on one rail, so no current and no charge) and keeps exactly parallel
fingers as one instance with m (2488 devices as 1812 instances), and splits each coupling
capacitor under 10 aF into halves to vssa (2299 of them), which keeps every net's total
capacitance and, on the earlier bank, saved the conversion transient a fifth of its CPU time
(doc/failures.rst). `doc/bank_layout.png` is generated
from the GDS by `layout/bank_image.py` (`make layout-image`).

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

The clean-clone CI run of 7c0ac12, whose code and figures are those of 604082f, took 53.9
minutes of wall time on 8 cores, set-up and build included, against 40 minutes
(signoff/pending, ci_time); that of 604082f took 59.9, with three speed-test transients of
30 ns beside it for 7 of those minutes. Every ngspice runs one thread; the tests, the bank's
configuration and the mixer's run side by side. In the run of 7c0ac12 the mixer's spec phase
took 48.3 minutes and its fault phase 5.2, and the conversion bench printed 71.1, 65.2 and
69.2 CPU minutes at typical, slow and fast for its nine 125 ns transients and its parameter
decks (78.7, 72.0 and 76.7 in the run of 604082f). Each of the 100 mismatch samples took
about 52 s of CPU, so the bench phase alone holds over 45 minutes of CPU on 8 cores. doc/failures.rst (CI over its 45 minutes, CI time with the new steering)
records what was mended, what was ruled out and what each change saved.

## Open work

Rows that are not met and parts of the specification that are not built stand in
`signoff/pending`, each with its figure and reason; CI prints that list. The largest are the
model's agreement with the transistors at fast (13.0 dB optimistic), the nco's setup at the
slow library and the code interface behind it (the drivers retime on the clock at the nco's
clock pin, and their decode's setup is not characterised), the LO ripple, the static output
offset and the output headroom at the present load, whose pole (14.8 to 21.0 MHz) stays below
the specification's "near 40 MHz" until those are mended, and the CI time. Design failures met
so far, with their causes and fixes, are in doc/failures.rst.

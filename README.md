# Mixer-DAC in IHP SG13G2

A one-channel zero-IF down-converter for a multi-band receiver. The RF pin is AC coupled onto
the gates of 127 unit CMOS-inverter transconductor slices, arranged as a 7-bit binary bank. A
digital sine code from an on-chip phase accumulator (nco) steers each slice's current to the
positive output, the negative output or a dump node, so the bank's gain follows a sine and the
LO's 3rd and 5th harmonics are rejected. At FCW 128 and a 1 GHz clock the code walks 0, 90, 127,
90 with sign + and then the same with sign -, an eight-phase staircase LO at 125 MHz. An RF tone
at 137.5 MHz lands at 12.5 MHz on `out_p`/`out_n`.

The design is built on sg13_lv MOS, rppd, rhigh and cmim of the kit in `$PDK_ROOT/ihp-sg13g2`,
runs from 1.08 to 1.32 V over -20 to 85 C, and takes a 1 GHz clock, a 50 ohm source and a
mid-supply reference.

```
 rf_in --||--+------------- g ---------------------------+
        Cc   |                                           |
             Rb (rhigh)    common-mode loop    127 slices: nmos and pmos gm devices,
             |             (mean of out_p,     each with three switches, three bleeds
        bias: replica,      out_n, xd)         and three cascodes
        vcn, vcp from         |                  |             |             |
        copies of the  <------+----------------out_p         out_n           xd
        gm devices                               |             |             |
                                               Rl, Cl        Rl, Cl        Rl, Cl  (rppd to vref, cmim)

 code --> 7 drivers: decode to out_p, out_n, xd, three retiming flops, matched chains
                     --> en_p, en_n, en_d (nmos switches) and en_p_b, en_n_b, en_d_b (pmos)
 clk --> clkbuf --+--> the 21 driver flops
                  +--> nco (RTL, rising edge) --> code[7:0]
```

The slice is the part that sets this design apart from a plain switched-gm mixer-DAC. Its gm
devices conduct the same current at every code, and only where that current goes changes. The
input capacitance, the supply current and the gate kickback therefore do not follow the code,
and turning a slice on and off are mirror images of each other. Each branch switches at the gm
drain, with nmos switches on the nmos branch and pmos switches on the pmos branch at full gate
drive, and a cascode behind every switch keeps its destination away from the gm device. A weak
bleed beside every switch keeps the cascode source of an off path near its on level, so a
turn-on need not first pull that node down from the output's voltage. No node that follows an
output ever changes sides. The design review (doc/design_review.rst) explains why the planned
commutator behind a shared node, and later a shared cascode per branch, were dropped.

The output common mode is held by a loop. The three currents into out_p, out_n and xd always
add up to 127 times the difference of a slice's pmos and nmos currents, whatever the code, so
their mean voltage measures that imbalance alone. A tail-less nmos pair compares it with vref
and trims g through the same node that the replica biases.

## Results

All figures below are from the clean-clone CI run of commit 3a16964 (`.ci/run`, spec/values.csv
of build/signoff/mixer), with every block on its schematic but the bank, which is simulated from
its extracted layout (capacitance only, dummy ring left out). signoff labels these rows "on the
schematic" because the other blocks are not drawn. The design is the same in the later
commits: the load capacitors were enlarged in e98de8e and put back (doc/failures.rst), and
otherwise only comments, documents and the review benches changed.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Conversion gain, pin to differential baseband | at least 12 dB | 19.6 dB | 16.97 dB | 18.84 dB | conversion |
| HRR3, 387.5 MHz against 137.5 MHz | at least 35 dB | 35.62 dB | 53.25 dB | 35.2 dB | conversion |
| HRR5, 637.5 MHz against 137.5 MHz | at least 35 dB | 40.4 dB | 38.25 dB | 46.4 dB | conversion |
| Analog and driver power | at most 9 mW at typical | 6.649 mW |  |  | conversion |
| DSB noise figure, .noise estimate at the eight static codes | at most 12 dB at typical | 6.456 dB |  |  | noise |
| Weight DNL within 0.5 LSB, 100 samples | 95% of samples at slow |  | 100% |  | mismatch |
| Weight DNL without mismatch (project row) | at most 0.5 LSB | 3e-05 LSB | 6e-05 LSB | 0.00022 LSB | mismatch |
| Bias start-up (see below) | at most 50 us | 14.28 us | 24.05 us | 11 us | startup |
| Output node pole (project row) | 10 to 25 MHz | 24.1 MHz | 20.72 MHz | 28.27 MHz | pole |
| Common-mode loop phase margin (project row) | at least 45 deg | 86.62 deg | 90.16 deg | 88.92 deg | cmloop |
| Bit-to-bit steering-edge skew (project row) | at most 4 ps | 14.15 ps | 22.15 ps | 10.55 ps | edges |
| Make-before-break lead at the switch threshold (project row) | at least 0 ps | 32.4 ps | 33.69 ps | 31.75 ps | edges |
| vddd droop on the driver pulses (project row) | at most 10 mV | 6.869 mV | 5.733 mV | 8.282 mV | edges |
| nco code-stream mismatches | 0 | 0 |  |  | logic |
| nco outputs unknown after reset | 0 | 0 |  |  | logic |

The power row holds at typical only; the bench prints 3.90 and 10.96 mW at slow and fast. The
start-up time is counted from the start of a 10 us supply ramp until g, vcn and vcp are within
5 mV, the bank's analog supply current within 1% and the mean of out_p, out_n and xd within
5 mV of the operating point that the conversion transient starts from; it measures the bank's
own current and the output common mode, not the replica. The noise figure is a .noise
estimate at the eight static codes, weighted by dwell, without noise folding. The same run
printed an LO ripple of 41.2, 21.5 and 48.7 mV on the differential output (lo_ripple_mv,
typical, slow, fast) and an output common mode at code 127 between 12.4 and 35.0 mV above vref
over the 100 mismatch samples (cm127_mv), with a worst sample DNL of 0.27 LSB.

Rows that are not met, and rows of the specification that are not built, stand in
signoff/pending with their figures: the model and flow rows, the edge skew, the load pole at
fast, the unit gm ro, the LO ripple and two review cases. `signoff run signoff/mixer.toml`
therefore ends in SIGNOFF OPEN, not PASS; `signoff run signoff/bank.toml` ends in SIGNOFF PASS
(DRC clean, LVS match, area 88,281 um2).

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
The conversion bench reads the weights and the unit admittance step from the mismatch bench's
DC deck with two admittance sweeps added (benches/model_parameters.py), the node impedance and
input transfer from an AC deck of the closed common-mode loop at code 0, and the steering times
from the switch-gate nets of its own 137.5 MHz transient. The edges bench prints the model's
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
bit. `signoff/bank.toml` holds its DRC, LVS and extraction and one row on the bank alone. Every
whole-circuit bench simulates the extracted bank: `make extract` runs `signoff extract` and then
`layout/bank_active.py`, which drops the dummy ring (every terminal on one rail, so no current
and no charge) and keeps exactly parallel fingers as one instance with m, which halves the
bank's simulated MOS count. `doc/bank_layout.png` is generated from the GDS by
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

CPU minutes of the clean-clone CI run of 3a16964, on 8 cores, from each run folder's start and
end times (conversion: the three tones run in parallel, and the bench prints the CPU time of
each tone's transient, 15.8 to 16.8 minutes):

| Bench | Runs | CPU minutes |
|---|---|---|
| conversion | 3 corners, 3 tones each | 145 |
| mismatch | 100 samples at slow, 3 nominal | 164 |
| edges | 3 | 12.9 |
| startup | 3 | 5.5 |
| noise | 1 | 4.2 |
| cmloop | 3 | 2.8 |
| pole | 3 | 2.5 |
| logic | 1 | under 0.1 |
| bank sign-off: DRC, LVS, extraction, nominal DNL at 3 corners, layout fault | | 4.3 |
| mixer faults: the bank wiring slip, rebuilt and rerun | | 2.1 |

The whole of `.ci/run`, set-up and build included, took 43.1 minutes of wall time (284 CPU
minutes) in that run, with a crossings run going on beside it at the lowest scheduling
priority, and 44.4 minutes (294 CPU minutes) alone in the clean-clone run of 3f5b931, which
printed the same figures to the last digit. That is within 45 minutes by less than a minute.

## Open work

The error model (`model/mixer_model.py`), the nco's OpenROAD flow and their planted faults are not
built yet, and their rows stand in `signoff/pending` with the rows and review items that are not
met. Design failures met so far, with their causes and fixes, are in doc/failures.rst.

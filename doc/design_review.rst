Design review
=============

The plan was reviewed twice before design work. The first review found the fifteen cases
R1 to R15, the second the cases S1 to S3. The built design was then reviewed (cases T1 to T6),
and the revision that mended those faults was reviewed before it was built (cases U1 to U10).
The nco's pipelining was reviewed before it was written (V1 to V7). The design as signed off was
reviewed once more (W1 to W7), and the steering change that answers W1 was reviewed before it
was built (X1 to X5). Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Figures name the run that made them; those of the first two reviews are
schematic figures.

The second review changed the architecture. The commutator behind a shared node x was replaced
by direct steering in every slice: each branch (nmos and pmos) sends its current through one of
three switches and the cascode behind it to out_p, out_n or the dump node xd. The sign is combined
with the magnitude in each bit's driver, behind that bit's own sign flop, so every one of a bit's
six switch-gate nets leaves its flop on the same clock edge. The rows of the first three reviews
are written for that design.

The third review of the built design (W1 to W7) led to a change of the steering, reviewed
before it was built (X1 to X5). The dump node is gone: every unit sends both branch currents to
out_p or to out_n in offset binary, and a 128th unit split into two half slices reaches the odd
codes, so the sum of the two outputs' on-counts is 128 at every code. The W rows describe the
design with the dump, as it was reviewed; their fixes and runs, and the X rows, are written for
the design as now built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Source-switched slices keep conducting for about 190 ps after turn-off, and the late
       falling steps hold HRR3 near 21 dB.
     - blocks hrr3
     - Every gm device conducts at every code, and drain switches steer its current.
     - conversion bench at every corner; benches/edges.sp prints both steering directions.
   * - R2
     - The input capacitance changes with code by about 5 pF and converts the 387.5 MHz tone.
     - blocks hrr3
     - Constant slice current. Measured 7.80 pF with a spread of 0.056% over the eight
       static codes of FCW 128, with the real load on every output.
     - benches/review/cin.sp, typical (``make review``).
   * - R3
     - Output conductance of the enabled slices against the RF voltage at the output bends
       the weights (8e-3 to 9e-3 in h3 at a unit gm ro of 150).
     - blocks hrr3
     - One cascode per branch and destination. The unit gm ro is 615 at slow, 384 at typical
       and 238 at fast, short of the budget's 1500, because the shorted-inverter bias and the
       vdd/2 output leave 17 to 42 mV of saturation margin on the tightest device. Open.
     - benches/review/unit.sp at every corner; conversion bench.
   * - R4
     - Gate-drain overlap of the enabled slices couples the output voltage back into g.
     - costs margin
     - The cascode isolates the gm drain from the output.
     - conversion bench.
   * - R5
     - The gain factor is 0.37, and charge moved at x costs 1.6 to 2.8 dB.
     - blocks gain
     - There is no shared x node now. Gain 21.2, 18.9 and 21.3 dB at typical, slow and fast.
     - conversion bench.
   * - R6
     - The gm devices sit near weak inversion at slow, and the unit gm falls.
     - blocks gain at slow
     - Sized at slow first. Unit current 7.8, 19.4 and 33.9 uA and unit gm 161, 233 and
       274 uS at slow, typical and fast, against 110 uS needed at slow.
     - benches/review/unit.sp at every corner.
   * - R7
     - A unit sigma of 3 to 5% at slow leaves 65 to 85% of samples within 0.5 LSB.
     - blocks dnl_yield
     - gm/Id measured at slow is 9 (nmos) and 14 (pmos), lower than the plan feared, so 3 um2
       each (nmos 2/1.5 um, pmos 4/0.75 um) are enough. 100 of 100 samples stay within
       0.5 LSB, the worst at 0.28 LSB, all at the 63 to 64 step.
     - mismatch bench, 100 samples at slow.
   * - R8
     - At a unit sigma of 2% the 95% yield on 100 fixed seeds is not certain.
     - blocks the yield rows
     - Unit sigma under 1.6%. The model's share waits for the model.
     - mismatch bench.
   * - R9
     - A falling-edge nco lands its code across the drivers' retiming edge at slow.
     - chip fails while CI passes
     - The nco runs on the rising edge and every driver retimes on the next one. The bridges
       carry 0.29 ns, an estimate until the flow reports the clock-to-output.
     - flow rows (not built yet); conversion bench.
   * - R10
     - A late sign fails at FCW 127 (HRR3 16 dB).
     - fails off FCW 128
     - Each bit's driver retimes its own copy of the sign with the magnitude.
     - model cases at FCW 127 and 120 (not built yet).
   * - R11
     - Source switches turn on and off at different levels, so on and off delays differ.
     - costs 2 dB at fast
     - Steering pairs are mirror images, and every switch-gate net leaves its own flop. At
       typical an off-going and an on-going gate of the same bit cross vdd/2 within 3 to 25 ps
       of each other. Over the 5 ps of the budget; HRR3 and HRR5 still pass at every corner.
     - switch-gate nets of a 16 ns whole-circuit transient at typical, read with a script that
       is not part of the project; benches/edges.sp is not rerun on the present drivers.
   * - R12
     - Gain was never printed with the extracted bank.
     - blocks gain
     - The bank's layout key goes into the configuration when the bank is drawn.
     - conversion bench after the layout (not drawn yet).
   * - R13
     - The signoff run was over its CPU budget.
     - costs CI margin
     - One transient per tone and corner, shared by every row. One transient still takes
       11 to 12 CPU minutes at every corner against 4, and the whole run about 155 CPU
       minutes against 120 (see the README). Open.
     - conversion bench (tran_cpu_min).
   * - R14
     - Skew between bit groups gives more h3 than budgeted, and timing terms are as large in h5.
     - costs margin
     - Skew within 4 ps, with HRR5 budgeted on its own. Measured 19 to 30 ps between bits at
       typical, bits 5 and 6 about 12 ps early. Open.
     - as for R11; conversion bench.
   * - R15
     - A static-code model sees only the weight bending and reads 45 dB against 34 to 38 dB.
     - blocks model_agreement
     - The model will treat bank and loads as a switched linear network.
     - conversion bench (model_error_db), when the model is built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The commutator carries the charge on x to the other output at every sign change, which
       alone holds HRR3 near 29 dB with 0.7 pF at x.
     - blocks hrr3
     - Held for the plan: an ideal model of the shared node gives an HRR3 of 29.8 dB and an
       HRR5 of 31.4 dB at 0.7 pF, and 44.4 dB at 1 fF. Fixed by direct steering, where no
       node that follows an output changes sides.
     - benches/review/commutator.py; conversion bench.
   * - S2
     - Mid-supply transmission gates have almost no overdrive at 1.08 V and -20 C.
     - blocks hrr3 at slow
     - Held for the plan: a gate of 16 um nmos and 32 um pmos at vdd/2 has 4.1 kohm at slow
       (294 ohm at typical), against less than 45 ohm needed. Fixed by switching each branch
       at its gm drain with switches of its own type, at full gate drive.
     - benches/review/tgate.sp at slow; benches/review/unit.sp margins.
   * - S3
     - The start-up row passes when the bias settles in a dead state.
     - product has no gain
     - The cascode references are fed by rhigh from the rails, so they have no dead state.
       The start-up bench compares g, vcn, vcp and the replica slice current with the live
       operating point and fails if any of them has not arrived by 70 us.
     - startup bench at every corner.

Review of the built design
--------------------------

The built design was read, netlists and benches and results, by reviewers with no part in it.
They kept six faults. The fixes below were made in this order, and each row names the run that
shows the fault gone or what is left of it. "CI run" is the clean-clone run that the README's
results table names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The cascode references were fed by rhigh from the rails and did not follow the slice
       current. At ff, 1.32 V, 85 C with wcs resistors the tightest device sat 56 mV inside
       triode and the unit gm ro fell from 238 to 126.
     - blocks hrr3 at the passives crossing
     - The references now take their current from copies of the bank's gm devices at the DC
       level of g, which the common-mode loop sets, so no resistor sets them. Every gm device
       and cascode of the slice keeps a positive margin at every corner (least 23.5 mV at
       fast, 30.2 mV at typical, 24.5 mV at slow, unit bench of make review) and at the
       crossings in doc/crossings.rst. The unit gm ro is 116, 164 and 176 at fast, typical and
       slow, short of 1500. The inverter bias gives each gm device an overdrive of about half
       of vdd less the thresholds, so at fast the gm devices and cascodes share 0.66 V; the
       cascodes are 0.4 um long because 0.5 um cost HRR5 at slow; and the bleeds beside the
       switches (T6, doc/failures.rst) load the cascode sources. The HRR3 that this leaves is
       in the conversion rows, lowest at fast and typical with under 1 dB of margin. Open as
       unit_gm_ro. An earlier version of the unit bench gathered its margins with ngspice's
       compose, which hid negative margins; that is mended (doc/failures.rst).
     - benches/review/unit.sp at every corner (``make review``) and crossing
       (``make crossings``).
   * - T2
     - The output common mode was open loop, with a gain of 29 to 41 per mV of gate offset at
       code 127. A 30 mV vdda step moved the outputs by about 170 mV for microseconds.
     - chip fails while CI passes
     - The step bench with the code held showed devices leaving saturation, so a common-mode
       loop was added (cells/cmfb.sp): three rhigh resistors take the mean of out_p, out_n and
       xd, which carries 127 (Ip - In) whatever the code, and a tail-less nmos pair with a pmos
       mirror trims g. Its phase margin is a row (cm_loop_phase) at every corner. A 30 mV step
       with a 1 ns edge still takes the outputs out of saturation until the loop, with a unity
       gain of 0.8 to 1.3 MHz, has pulled g back, in 0.6 to 0.9 us against microseconds before
       (step bench on the revision with 0.5 um cascodes and no bleeds; it was not rerun on the
       present slice). The output common mode at code 127 is printed for every mismatch sample
       (cm127_mv): 12.4 to 35.0 mV above vref over the 100 samples at slow, CI run.
     - benches/supplystep.sp at slow and fast (``make review``); cmloop bench in CI; mismatch
       bench (cm127_mv, out127_mv).
   * - T3
     - The start-up bench watched the replica's gm device, whose gate is vb, and passed while
       the bank was still 4.5 to 7% off.
     - the row can pass on a bank that has not settled
     - The bench now holds g, vcn, vcp, the analog supply current of the bank (within 1%) and
       the mean of out_p, out_n and xd (within 5 mV) to the live operating point. The README
       says what the row measures.
     - startup bench at every corner, CI run.
   * - T4
     - Per-sample driver benches for the model would cost 29 to 273 CPU minutes.
     - costs CI time
     - The mismatch bench's model takes each sample's weights from its own DC deck and draws
       the drivers' delay mismatch from the kit's threshold mismatch (model/driver_mismatch.py,
       2.1 to 2.3 ps per bit's handover at slow). The check run of the edges bench over 10
       mismatch samples at slow (schematic bank, ``make review``, run of 2026-12-21) read 2.7
       to 4.5 ps, 1.3 to 2.0 times the drawn term (benches/review/driver_mismatch.py). The
       term is kept as it is: a random skew of 4 ps alone leaves at least 51 dB of model HRR3
       in 95% of 200 draws, so it moves a sample near 38 dB by well under 1 dB. Per-sample
       edges and the corner's systematic terms are not simulated, see signoff/pending
       (model_sample_terms).
     - mismatch bench; review run of the edges bench with 10 samples.
   * - T5
     - The cascode drains put the output pole near 21 MHz against the stated 40 MHz.
     - the load misses its stated pole
     - The load was resized to 40 MHz with the drains and the extracted wiring counted. That
       cost 8 dB of HRR3 at fast (30.4 dB, see doc/failures.rst), because the larger RF voltage
       on each output meets the slices' output conductance. The load is now sized for HRR3: two
       42 um cmim per node, and with the 0.4 um cascodes a pole of 17.1, 14.5 and 21.1 MHz at
       typical, slow and fast. The pole bench prints the lower pole of codes 0 and 127, and the
       row load_pole asks for 10 to 25 MHz.
     - pole bench at every corner, CI run.
   * - T6
     - 86, 46 and 110 mV of differential 125 MHz on the outputs, from the cascode source that
       floats while its switch is off.
     - eats output swing
     - Traced with a bank-only bench to the floating cascode sources (88 mV with ideal gate
       edges). Three fixes were tried and are recorded in doc/failures.rst. Nmos and pmos paths
       of equal switch size, whose charges nearly cancel, are kept, and bleed devices across
       every switch (added later for the HRR at slow, see doc/failures.rst) hold each off
       cascode source near its gm drain. The conversion bench prints lo_ripple_mv at every
       corner; it is still over 20 mV (41.2, 21.5 and 48.7 mV at typical, slow and fast, CI
       run), because the long cascodes that HRR3 needs carry charge. Open as lo_ripple.
     - conversion bench (lo_ripple_mv), CI run.
   * - R11, R14
     - Driver edges: 19 to 30 ps of bit-to-bit skew, 20 to 60 mV of vddd droop, make before
       break not set.
     - costs HRR margin
     - Make before break is set in every flop's output stage, which carries the same load in
       every bit. Each chain keeps the same fanout per stage, sized for the bit's extracted
       wiring. Undamped MOS decoupling sits in every driver and a damped bank at the top level.
       The edges bench, read by meas/edges.py, prints skew, overlap and droop at every corner;
       overlap (31.8 to 33.7 ps) and droop (5.7 to 8.3 mV) meet their rows, skew (14.2, 22.2
       and 10.6 ps at typical, slow and fast, CI run) does not (edge_skew is open).
     - edges bench at every corner, CI run.

Third review
------------

The revision that mended T1 to T6 first moved the switches above one shared cascode per
branch, which removed the floating node. It was reviewed before it was built, by reviewers who
had only the specification and the plan, and who checked it with benches of their own. U1 was
also found here by simulation: the whole circuit gave 12.3 dB of gain and an HRR3 of 14.6 dB at
typical. The slice went back to the first-plan order, and the rest of the revision was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - The shared cascode drain carries a sample of one output's RF voltage to the next output
       at every steering step: HRR3 18.6, 27.7 and 16.5 dB at typical, slow and fast on the
       reviewers' bank bench.
     - blocks hrr3, hrr5
     - Reverted to the first-plan order (switch at the gm drain, one cascode per path).
     - conversion bench, CI run.
   * - U2
     - Make before break with switches at the outputs joins two outputs through two switches.
     - blocks gain at fast
     - Gone with U1: the overlap joins two cascode sources, not two outputs. Overlap is timed
       at the switch threshold above its source, not at vdd/2.
     - edges bench (overlap_ps).
   * - U3
     - Headroom at ff, 1.08 V: 19 mV (pmos) and 30 mV (nmos) at the best split.
     - fails at a crossing
     - References designed to the measured margins; the crossing results are in
       doc/crossings.rst.
     - unit bench at the crossings.
   * - U4
     - Unit gm ro of 331 at fast costs HRR3 (44.8 dB from this term alone in a linear model).
     - costs margin
     - 0.5 um cascodes and a 6 pF load; measured in the conversion rows.
     - conversion bench at fast, CI run.
   * - U5
     - The loop gain from g to cms is 127 gm Rl / 3, about 8 to 11, not 26, so the unity gain
       is lower than planned. A swapped mirror would latch.
     - wrong budget
     - The loop was designed to the measured gain (27 to 30 dB with the pair, unity at 0.8 to
       1.3 MHz, phase margin 87 to 90 degrees). The mirror's diode is on the cms device, which
       the cell's comment states; a start-up from 0 V with the loop in place is the startup row.
     - cmloop and startup benches, CI run.
   * - U6
     - A 30 mV vdda step moves one output by 0.36 to 0.52 V at code 127 for 100 to 200 ns.
     - chip fails on fast supply steps
     - Not mended: only a loop tens of times faster, or a gate that follows vdda, would hold
       the outputs through a 1 ns step. The step bench records the excursion and the recovery.
     - benches/supplystep.sp at slow and fast (``make review``).
   * - U7
     - With switches at the outputs the pole depends on the code (17 MHz at code 127).
     - the pole row could pass at code 0 alone
     - Gone with U1 for the on-path capacitance; the pole bench still reads codes 0 and 127
       and keeps the lower.
     - pole bench, CI run.
   * - U8
     - The loop adds noise at g, which the static-code estimate counts at 12.5 MHz.
     - costs NF margin in the estimate
     - Kept small (1 um by 3 um pair). The estimate, loop included, is 5.4 dB at typical.
     - noise bench, CI run.
   * - U9
     - Bit delays are not shown to match.
     - costs HRR margin
     - See R11, R14; skew is open.
     - edges bench.
   * - U10
     - A failed operating point would leave the loop settling for microseconds inside the
       transient.
     - figures off-bias
     - Not mended. The conversion window now starts at 45 ns, 30 ns after the nco's first
       code, because the outputs had not settled from the LO's start at the old 20 ns
       (doc/failures.rst), but no check reads a settling that a failed operating point would
       leave.
     - pending with the model work.

Review of the nco pipelining
----------------------------

The nco missed 1 GHz at the slow library by 1.42 ns in a quick synthesis, so its accumulator
and table were to be pipelined. The plan (accumulator in two 5-bit halves with a registered
carry, table in two 128-entry halves, code constrained with set_output_delay, bridges carrying
the flow's clock-to-output) was reviewed before it was written, by a reviewer who had only the
specification and the plan. The reviewer checked the pipeline against the old nco in a
cycle-by-cycle model of its own (FCW 128, 127, 120, 1 and writes while running) and scaled the
slack figures from the -1.42 ns; those are estimates, not runs. Seven faults were kept.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - About 0.45 ns of logic fits a stage at the slow library. The 5-bit halves land near
       -0.5 ns and the 128-entry table halves near -1.2 ns.
     - blocks flow_setup
     - Built with five 2-bit accumulator pieces whose carries are registered, each a cycle
       behind the one below, and 32 sub-tables of 8 entries with one-hot 4:1 and 8:1 selects.
       A quick synthesis put every stage within 0.77 ns at the slow library with the 5%
       derate. Routed, the internal paths are within 0.04 ns of closing at slow.
     - flow bench (setup_slack_ns); doc/failures.rst records the routed attempts.
   * - V2
     - fcw enters the first adder straight from the port, and a write can tear between the
       halves into a lasting phase offset.
     - blocks flow_setup, costs I/Q matching
     - fcw is registered in the nco, and every piece reads its own delayed copy of that
       register, so a write reaches every piece on the same phase step.
     - logic bench, writes while running (127 to 120 to 1, and a seeded random run).
   * - V3
     - The output delay counted only the driver flop's setup. The nco's clock pin and the
       driver flops share clk_nco, so the nco's own clock tree delays its code against the
       capture edge, and the plan left out the hold side.
     - chip fails while CI passes
     - code[7:0] carries set_output_delay of the driver flop's setup (-max) and hold (-min)
       against the ideal clock at the nco's clock port, with a load on each bit. The outputs
       then miss by 0.101 ns at slow: the nco's own clock tree takes about 0.55 ns. Not mended;
       the drivers would have to retime on a clock delayed by about the tree's latency.
     - flow bench (setup_slack_ns, output_slack_slow_ns), open in signoff/pending.
   * - V4
     - The flow times only the slow and fast libraries, so the typical corner's bridge had no
       clock-to-output.
     - blocks conversion at typical
     - The flow bench also times the routed nco at the typical library.
       benches/nco_tco.inc holds the three figures, and the conversion bench fails when its
       corner's figure is missing.
     - tests/test_conversion_bench.py.
   * - V5
     - FCW 128 never exercises the low accumulator pieces or their carries.
     - chip fails off FCW 128 while CI passes
     - The logic bench runs FCW 1 for 1100 cycles, 120, 127, 128 and eleven more words, and
       writes while running.
     - logic bench; a test shows that a lost low carry passes at FCW 128 alone and fails at
       FCW 1.
   * - V6
     - The latency could be read as 3, 4 or 5 edges, and a fitted latency hides a slip.
     - hides a fault
     - The latency is a constant (LATENCY = 12 edges from the release of reset to the first
       non-zero code) and the bench checks the first code's edge against it.
     - logic bench, first-code check.
   * - V7
     - The release of the asynchronous reset is not constrained, and pieces that leave reset
       an edge apart keep a phase offset.
     - costs I/Q matching
     - A two-flop synchronizer releases every register on the clock.
     - flow bench (recovery checks are part of the setup slack).

Third review of the built design
--------------------------------

The design as signed off in the clean-clone CI run of cd4ec0f was read again, netlists,
benches, model and waveforms, by two reviewers with no part in it, one on the analog circuit and
one on the logic and its timing. Their figures are from that run's waveforms and, for W1, from
two transistor trials on copies of the design. Seven faults were kept. W1 was mended by the
steering change below; W2 to W7 are open and stand in signoff/pending. "CI run" is the
clean-clone run that the README's results table names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - HRR3 was set by the bank's output admittance mixing the outputs' own voltages back to
       the IF. Each output's on-count was a half-wave (the dump took the rest), so the outputs'
       common mode carried the LO's even harmonics: 7.45 mV at 137.5 MHz and 17.5 mV of
       differential at 262.5 MHz with the 387.5 MHz tone at typical, each mixed by the
       admittance (its capacitive part as much as its conductance) to about 3 mV at 12.5 MHz.
       HRR3 read 37.2, 40.2 and 36.5 dB, and the error model 29 to 38 dB over FCW 32 to 240.
     - blocked the HRR3 margin, the load's pole and the model rows
     - Offset-binary steering with a split unit (cases X1 to X5 below): every unit on out_p
       or out_n at every code, no dump. In the CI run the 387.5 MHz run's common mode at
       137.5 MHz reads 0.20, 0.12 and 0.10 mV, its differential at 262.5 MHz 17.9, 11.4 and
       20.1 mV, HRR3 52.4, 58.5 and 48.8 dB and HRR5 68.0, 48.5 and 61.4 dB (typical, slow,
       fast). The error model at typical reads HRR3 of 49.5 to 75.3 dB (lowest at FCW 32)
       and HRR5 of 60.1 to 92.0 dB over FCW 32 to 240 (doc/model_fcw.png). The pole was left
       where it was.
     - conversion bench at every corner with the bank extracted (hrr3, hrr5, cm137_mv,
       diff262_mv); doc/model_fcw.png from the typical conversion run.
   * - W2
     - The nmos and pmos bleeds carry different currents, so every code leaves a static
       differential current on the outputs; the pmos cascodes on out_p sat about 50 mV inside
       triode at code 127. The DNL row can't see it, because its deck forces the outputs to
       vref.
     - chip fails off FCW 128; costs LO ripple and headroom
     - Not mended here. The mismatch bench's nominal static deck of the whole circuit prints
       out_p at code 127 50.3, 42.9 and 43.8 mV above vref at typical, slow and fast, with the
       common mode 8.1, 7.7 and 9.3 mV above it (out127_mv, cm127_mv, CI run). No row holds
       it yet.
     - signoff/pending, static_output_offset.
   * - W3
     - At the specification's 10 mV tone each output swung -81 to +95 mV around vref against
       24 to 30 mV of saturation margin; the model's IIP3 leaves the output side out, and the
       transistor two-tone run was not repeated with the present load.
     - limits dynamic range; the stretch figure is optimistic
     - Not mended here. The conversion bench now prints the largest excursion of either output
       from vdd/2 over its runs (peak_swing_mv): 122, 99 and 159 mV at typical, slow and fast
       in the CI run. The unit bench's margin at the swing (swing_headroom_mv) reads 32.3,
       31.2 and -19.0 mV (benches/review/unit.sp, runs of the design of 604082f).
     - signoff/pending, output_headroom.
   * - W4
     - The model yield row is judged on a partial model: each sample's weights and a drawn
       driver delay, but not the corner's admittance, impedance and input transfer.
     - binding row passes on a partial model
     - Not mended here.
     - signoff/pending, model_sample_terms.
   * - W5
     - The model's first stage was 1.2 to 1.9 dB high against the transient's RF voltages on
       the outputs.
     - blocks model_agreement
     - Not mended here. With the new steering the model reads 61.1, 56.1 and 61.8 dB of HRR3
       against the transistors' 52.4, 58.5 and 48.8 dB (model_error_db 0, 0 and 13.0 dB, CI
       run).
     - conversion bench (model_error_db); signoff/pending, model_agreement.
   * - W6
     - The code interface fails between typical and slow: the drivers need 0.29 to 0.35 ns of
       setup at ss behind their decode, code7 drives many gate inputs, and the conversion bench
       at slow takes every code one edge late.
     - chip fails while CI passes
     - Not mended here. The new decode puts a nor2, a nand2 and an aoi21 or oai21 ahead of each
       flop, each code input carries 9.5 um of gate in each group's decode and code7 reaches
       every group; the drivers' setup was not characterised.
     - signoff/pending, flow_setup and code_interface.
   * - W7
     - fcw and rst_n are timed from the mean tree arrival while the outputs are timed at the
       port, so a write while running can land on two edges.
     - costs I/Q matching; chip fails on a write
     - Not mended here.
     - signoff/pending, input_timing.
   * - W6b
     - Found later: code7 feeds all eight drivers' decode; on an sg13g2_buf_2 the sign is
       taken one edge late at typical, and HRR3 and HRR5 fail.
     - chip fails while CI passes
     - Drive stated in the datasheet's ports table.
     - signoff/pending, code_interface.

Review of the steering change
-----------------------------

The plan's answer to W1 was reviewed before anything was built, by one reviewer who had the
specification, the plan and the W rows, and who worked the cases by hand and with a
harmonic-transfer model of its own; no simulation was run in that review. Its recommended form
was built: offset binary on the 127 units (bit k from m[k+1] xor the sign for k = 0 to 5, bit 6
from the inverted sign), no dump, and a 128th unit split into two half slices, driven from m[0]
and the sign, which splits when m is odd and goes whole to the side opposite the sign when m is
even. The error model over all 256 codes reaches every integer weight from -127 to +127
(tests/test_mixer_model.py), and before the build it read HRR3 and HRR5 of 58.4 and 53.0 dB at
typical, 55.0 and 50.5 at slow and 61.4 and 54.9 at fast on the parameters measured on the
design with the dump, against 33.4 to 35.9 dB of HRR3 with the dump's own steering. X1 and X2 are open hazards of any steering with a
constant on-count; X3 to X5 were costs of splitting every unit, which the built form avoids
in part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - The charge moved at each steering step is unchanged by a constant on-count, and the LO
       ripple grows with the output impedance at 125 MHz once the pole returns to 40 MHz
       (about 55 to 77 mV by the reviewer's estimate).
     - blocks lo_ripple once the pole moves
     - Open. The pole was left at the present load, and the ripple reads 30.4, 15.5 and
       41.5 mV at typical, slow and fast in the CI run, against 20 mV.
     - conversion bench (lo_ripple_mv); signoff/pending, lo_ripple.
   * - X2
     - Every code now sends half the bank's RF current into each output, so each output's
       peak excursion grows; at a 40 MHz pole the reviewer put it near 76 to 83 mV per side
       against 24 to 30 mV of saturation margin.
     - blocks W3; a nonlinear path in the HRR3 run itself
     - Open. With the present load the largest excursion of either output from vdd/2 over
       the conversion runs reads 122, 99 and 159 mV at typical, slow and fast (peak_swing_mv,
       CI run). The least margin at the peaks is not printed yet.
     - conversion bench (peak_swing_mv); signoff/pending, output_headroom.
   * - X3
     - Half slices in every unit would add about 36% more MOS and 50% more bank nodes and push
       the CI time over its budget.
     - misses the CI time
     - The built form keeps 127 whole units and adds two half slices: the extracted bank holds
       2488 devices (1812 simulated instances), 18 driver flops and 36 switch-gate nets. The
       conversion bench took 78.7, 72.0 and 76.7 CPU minutes (typical, slow, fast) and the
       whole CI run 59.9 minutes on 8 cores, and 53.9 minutes in the clean-clone run of
       7c0ac12 with the same figures, over the 40 minutes asked of it.
     - CI wall and CPU time in the README; signoff/pending, ci_time.
   * - X4
     - Half slices at half area would cut the DNL yield to about 90% at the plan's 1.6% unit
       sigma.
     - threatens dnl_yield
     - The built form keeps full-unit sigma in the 127 units; only the 128th unit is in
       halves, and it moves by one LSB. Offset binary moves a unit from one output to the
       other at a step, so a unit's weight error enters a step twice (doc/failures.rst). The
       mismatch bench at slow reads a DNL yield of 0.99 over 100 samples, worst sample
       0.507 LSB.
     - mismatch bench, dnl_yield.
   * - X5
     - An off unit split into halves adds its halves' difference to the output with no
       chopping, so flicker reaches baseband.
     - costs NF near DC, no row covers it
     - Partly avoided: the 127 whole units all change sides with the sign and stay chopped.
       The 128th unit's halves go to opposite outputs whenever m is odd, whatever the sign, so
       at odd codes one unit's half-to-half flicker difference reaches the output unchopped.
       No bench measures flicker with chopping; the noise row's .noise estimate at static codes
       can't see it.
     - signoff/pending, flicker_chopping.

The zero crossings move bit 6 against bits 4 and 1, so skew now costs HRR: the reviewer put the
5th percentile of HRR3 at 46 dB with 4 ps of random per-bit skew. The drivers were rebuilt with
three stages at fanout 3 behind each flop output, and the switch-gate tracks in the bank were
shielded (doc/failures.rst); the edges bench reads 1.44, 1.44 and 1.34 ps of skew at typical,
slow and fast in the CI run, against the 4 ps row.

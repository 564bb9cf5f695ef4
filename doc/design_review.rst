Design review
=============

The plan was reviewed twice before design work. The first review found the fifteen cases
R1 to R15, the second the cases S1 to S3. Each row gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it. Figures are schematic figures from
the run named in the last column, at the corner given there.

The second review changed the architecture. The commutator behind a shared node x was replaced
by direct steering in every slice: each branch (nmos and pmos) sends its current through one of
three switches and the cascode behind it to out_p, out_n or the dump node xd. The sign is combined
with the magnitude in each bit's driver, behind that bit's own sign flop, so every one of a bit's
six switch-gate nets leaves its flop on the same clock edge. The rows below are written for that
design.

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

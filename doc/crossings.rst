Crossings of the corners
========================

The three sign-off corners put process, supply, temperature and passives at matched extremes.
The crossings pull them apart, once each, outside CI:

- ff_low: ff at 1.08 V and 85 C with bcs passives, the least headroom for the fast devices;
- ff_wcs: ff at 1.32 V and 85 C with wcs passives (high rhigh and rppd, high cmim);
- ss_bcs: ss at 1.08 V and -20 C with bcs passives (low rhigh and rppd, low cmim).

``make crossings`` runs each block's shortest bench once at each crossing through
benches/review/crossings.toml, the extracted bank less its dummy ring included, and then the
conversion bench at ff_low. The figures below are from that run (build/crossings/, schematic
of every block but the bank, which is extracted), on the design of commit e98de8e, whose load
capacitors are 42 um squares, as they are again now. The load went to 32 um squares and back
in between (doc/failures.rst), so the analog circuit of that run is the present one; the nco
was pipelined since, and the block benches do not hold it. The
configuration judges the specification's rows and, beside them, the project's rows of
signoff/mixer.toml and the slice's saturation margin (headroom, review case T1). Those extra
rows were added while the run was under way, so ff_low and ff_wcs printed only the start-up
row, and their other figures are judged here against the same limits by reading the printed
values; ss_bcs printed every row.

Block benches
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 14 14 8

   * - Figure (bench)
     - Limit
     - ff_low
     - ff_wcs
     - ss_bcs
     - Held
   * - least slice saturation margin, mV (unit)
     - at least 0
     - 18.9
     - 23.6
     - 24.5
     - yes
   * - unit current, uA; unit gm ro (unit)
     - none; budget 1500
     - 18.6; 126
     - 34.1; 116
     - 8.1; 176
     - gm ro no
   * - output node pole, MHz (pole)
     - 10 to 25
     - 21.0
     - 15.9
     - 20.2
     - yes
   * - common-mode loop phase margin, deg; unity gain, MHz (cmloop)
     - at least 45
     - 94.8; 0.74
     - 82.5; 1.15
     - 95.2; 0.78
     - yes
   * - nominal weight DNL, LSB (mismatch)
     - at most 0.5
     - 0.00006
     - 0.00016
     - 0.00003
     - yes
   * - output common mode at code 127, mV from vref (mismatch)
     - none
     - 23.8
     - 27.1
     - 22.1
     - --
   * - bias start-up, us (startup)
     - at most 50
     - 12.0
     - 12.2
     - 18.6
     - yes
   * - steering-edge skew, ps (edges)
     - at most 4
     - 14.4
     - 10.6
     - 22.1
     - no
   * - make-before-break lead, ps (edges)
     - at least 0
     - 38.5
     - 31.8
     - 33.9
     - yes
   * - vddd droop, mV (edges)
     - at most 10
     - 6.3
     - 8.4
     - 5.7
     - yes

Every row but the edge skew holds at every crossing. The skew misses at the three sign-off
corners too, and stands in signoff/pending (edge_skew); ss_bcs reads the same as slow, because
the drivers' chains do not see the passives. The unit gm ro is short of the budget everywhere
and stands in signoff/pending (unit_gm_ro). The least margin sits on the nmos gm device at
ff_low and ss_bcs and on the pmos cascode at ff_wcs; at 50 mV of output swing above the common
mode the pmos cascode leaves saturation at both ff crossings (-23.8 and -25.1 mV), as it does
at fast, which the unit bench prints as swing_headroom_mv.

An earlier attempt, on commit 3a16964 whose load is the present one, was started beside a CI
run at the lowest scheduling priority and stopped when the load was changed. It finished the
ff_low benches but the edges bench, which ran out of its 30 minutes: least margin 18.9 mV, unit
gm ro 126, pole 28.3 MHz (over the 25 MHz of load_pole, as at fast), common-mode phase margin
95.3 degrees at 0.74 MHz, nominal DNL 0.00006 LSB, code-127 common mode 23.8 mV and start-up
12.0 us.

Conversion at the worst crossing
--------------------------------

ff_low is the worst crossing by the slice's saturation margin (18.9 mV, the least of the
three) and sits where HRR3 is lowest at the sign-off corners, with the fast devices. The
conversion bench ran there once (``make crossings``, 42 um load capacitors, extracted bank):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Limit
     - ff_low
   * - conversion gain
     - at least 12 dB
     - 16.8 dB
   * - HRR3
     - at least 35 dB
     - 43.2 dB
   * - HRR5
     - at least 35 dB
     - 37.1 dB
   * - analog and driver power
     - at most 9 mW (typical only)
     - 5.70 mW
   * - LO ripple (lo_ripple_mv)
     - 20 mV (review case T6)
     - 25.1 mV

Every row of the specification held there. That run read HRR with the conversion bench's old
window, which started about 15 ns after the first code, before the outputs had settled from
the LO's start (doc/failures.rst), so its HRR figures are not steady-state ones, and it was
not repeated with the present window and the pipelined nco (signoff/pending,
crossings_final_load).

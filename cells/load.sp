* Baseband load on each output and on the dump node
.subckt load out_p out_n xd vref vssa

* 1.3 kohm rppd, about 5 squares
XRLP out_p vref vssa rppd w=2u l=9.8u
XRLN out_n vref vssa rppd w=2u l=9.8u
XRLD xd vref vssa rppd w=2u l=9.8u

* two 32 um cmim per node, about 3 pF, and a pole of 21 to 28 MHz over the corners with the
* cascode drains and wiring counted (pole bench). 42 um ones bring the fast pole to 21 MHz
* but cost HRR5 at slow (34.5 dB), so the pole row stays open at fast (doc/failures.rst).
* A 40 MHz pole gains 2 dB at 12.5 MHz, but it triples the 137.5 MHz voltage that the
* slices' output conductance turns into third-harmonic response, and costs about 8 dB of
* HRR3 at the fast corner.
XCLP1 out_p vssa cap_cmim w=32u l=32u
XCLP2 out_p vssa cap_cmim w=32u l=32u
XCLN1 out_n vssa cap_cmim w=32u l=32u
XCLN2 out_n vssa cap_cmim w=32u l=32u

* the dump node gets the same RC, so its cascodes see what the outputs see
XCLD1 xd vssa cap_cmim w=32u l=32u
XCLD2 xd vssa cap_cmim w=32u l=32u
.ends load

* Baseband load on each output and on the dump node
.subckt load out_p out_n xd vref vssa

* 1.3 kohm rppd, about 5 squares
XRLP out_p vref vssa rppd w=2u l=9.8u
XRLN out_n vref vssa rppd w=2u l=9.8u
XRLD xd vref vssa rppd w=2u l=9.8u

* two 42 um cmim per node, about 5.3 pF, and a pole of 14.5 to 21 MHz over the corners with
* the cascode drains and wiring counted (pole bench). The capacitor is sized for HRR3 rather
* than gain: every path that is on adds its admittance step to the output, and that
* code-dependent admittance mixes the 137.5 MHz voltage that the 3rd-harmonic tone leaves on
* the output down to the IF. 42 um against 32 um lowers that voltage by about 30% and gains
* 1.9 to 2.7 dB of HRR3 in the error model, for 0.3 to 0.8 dB of gain.
XCLP1 out_p vssa cap_cmim w=42u l=42u
XCLP2 out_p vssa cap_cmim w=42u l=42u
XCLN1 out_n vssa cap_cmim w=42u l=42u
XCLN2 out_n vssa cap_cmim w=42u l=42u
* the dump node gets the same RC, so its cascodes see what the outputs see
XCLD1 xd vssa cap_cmim w=42u l=42u
XCLD2 xd vssa cap_cmim w=42u l=42u
.ends load

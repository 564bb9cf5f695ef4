* Baseband load on each output
.subckt load out_p out_n vref vssa

* 1.3 kohm rppd, about 5 squares
XRLP out_p vref vssa rppd w=2u l=9.8u
XRLN out_n vref vssa rppd w=2u l=9.8u

* two 42 um cmim per node, about 5.3 pF, and a pole of 14.5 to 21 MHz over the corners with
* the cascode drains and wiring counted (pole bench)
* The pole stays where the dump steering needed it until the LO ripple and the headroom at
* the output's peaks allow it to move toward 40 MHz.
XCLP1 out_p vssa cap_cmim w=42u l=42u
XCLP2 out_p vssa cap_cmim w=42u l=42u
XCLN1 out_n vssa cap_cmim w=42u l=42u
XCLN2 out_n vssa cap_cmim w=42u l=42u
.ends load

* Output common-mode loop: mean of out_p, out_n and xd against vref, trimming g
.subckt cmfb out_p out_n xd vref g vdda vssa

* mean of the three nodes, 100 kohm each
* The three currents always add up to 127 (Ip - In) whatever the code, so their mean carries
* the bank's nmos-pmos imbalance and none of the LO.
XRSP out_p cms vssa rhigh w=0.5u l=37u
XRSN out_n cms vssa rhigh w=0.5u l=37u
XRSD xd cms vssa rhigh w=0.5u l=37u

* pseudo-differential pair, no tail so it runs with vdd/2 inputs at 1.08 V and -20 C
* 3 um2 each for about 2 mV of offset at one sigma
XMA da cms vssa vssa sg13_lv_nmos w=1u l=3u
XMB g vref vssa vssa sg13_lv_nmos w=1u l=3u

* mirror into g, so a high mean raises g and the bank's nmos current
XMD da da vdda vdda sg13_lv_pmos w=2u l=2u
XMO g da vdda vdda sg13_lv_pmos w=2u l=2u
.ends cmfb

* Output common-mode loop: mean of out_p and out_n against vref, trimming g
.subckt cmfb out_p out_n vref g vdda vssa

* mean of the two outputs, 100 kohm each
* Every unit sends its currents to out_p or out_n, so the two add up to 128 (Ip - In)
* whatever the code, and their mean carries the bank's nmos-pmos imbalance and none of the LO.
XRSP out_p cms vssa rhigh w=0.5u l=37u
XRSN out_n cms vssa rhigh w=0.5u l=37u

* pseudo-differential pair, no tail so it runs with vdd/2 inputs at 1.08 V and -20 C
* 3 um2 each for about 2 mV of offset at one sigma
XMA da cms vssa vssa sg13_lv_nmos w=1u l=3u
XMB g vref vssa vssa sg13_lv_nmos w=1u l=3u

* mirror into g, so a high mean raises g and the bank's nmos current
XMD da da vdda vdda sg13_lv_pmos w=2u l=2u
XMO g da vdda vdda sg13_lv_pmos w=2u l=2u
.ends cmfb

* Slice bias: shorted-inverter replica and cascode gate references
.subckt bias g vcn vcp vdda vssa

* replica of two slices, gates tied to their output, switches held on
* Two separate units average the replica's own mismatch against the bank's mean.
XRN1 rn1 vb vssa vssa sg13_lv_nmos w=2u l=1.5u
XRN2 rn2 vb vssa vssa sg13_lv_nmos w=2u l=1.5u
XRSN1 rc1 vdda rn1 vssa sg13_lv_nmos w=2u l=0.13u
XRSN2 rc2 vdda rn2 vssa sg13_lv_nmos w=2u l=0.13u
XRCN1 vb vcn rc1 vssa sg13_lv_nmos w=8u l=0.4u
XRCN2 vb vcn rc2 vssa sg13_lv_nmos w=8u l=0.4u
XRP1 rp1 vb vdda vdda sg13_lv_pmos w=4u l=0.75u
XRP2 rp2 vb vdda vdda sg13_lv_pmos w=4u l=0.75u
XRSP1 rd1 vssa rp1 vdda sg13_lv_pmos w=4u l=0.13u
XRSP2 rd2 vssa rp2 vdda sg13_lv_pmos w=4u l=0.13u
XRCP1 vb vcp rd1 vdda sg13_lv_pmos w=16u l=0.4u
XRCP2 vb vcp rd2 vdda sg13_lv_pmos w=16u l=0.4u

* gate feed to the bank, 100 kohm, so Rb (Cc + Cin) stays near 5 us at typical
XRB vb g vssa rhigh w=0.5u l=34u

* nmos cascode reference, wide-swing stack fed from the rail so it has no dead state
* XBN2 copies the cascode at half width for the half current of the 50 kohm feed, and the
* triode XBN1 sets the gm drain 17 to 42 mV above its saturation voltage over the corners.
XRN vdda vcn vssa rhigh w=0.5u l=17u
XBN2 vcn vcn bn1 vssa sg13_lv_nmos w=4u l=0.4u
XBN1 bn1 vcn vssa vssa sg13_lv_nmos w=1u l=3u

* pmos cascode reference, the same stack mirrored
XRP vcp vssa vssa rhigh w=0.5u l=17u
XBP2 vcp vcp bp1 vdda sg13_lv_pmos w=8u l=0.4u
XBP1 bp1 vcp vdda vdda sg13_lv_pmos w=2u l=3u

* 150 fF decoupling on every bias net against switching kickback
XCB vb vssa cap_cmim w=10u l=10u
XCCN vcn vssa cap_cmim w=10u l=10u
XCCP vcp vdda cap_cmim w=10u l=10u
.ends bias

* Slice bias: shorted-inverter replica, gate feed and cascode references
.subckt bias g vcn vcp vdda vssa

* replica of two slices, gates tied to their output, switches and cascodes held on
* The replica cascodes sit at the rails, not on vcn and vcp, because references that hang
* on vb would let the replica settle where vb starves them and they starve it.
XRN1 rn1 vb vssa vssa sg13_lv_nmos w=2u l=1.5u
XRN2 rn2 vb vssa vssa sg13_lv_nmos w=2u l=1.5u
XRSN1 rs1 vdda rn1 vssa sg13_lv_nmos w=2u l=0.13u
XRSN2 rs2 vdda rn2 vssa sg13_lv_nmos w=2u l=0.13u
XRCN1 vb vdda rs1 vssa sg13_lv_nmos w=10.64u l=0.4u
XRCN2 vb vdda rs2 vssa sg13_lv_nmos w=10.64u l=0.4u
XRP1 rp1 vb vdda vdda sg13_lv_pmos w=4u l=0.75u
XRP2 rp2 vb vdda vdda sg13_lv_pmos w=4u l=0.75u
XRSP1 rt1 vssa rp1 vdda sg13_lv_pmos w=2u l=0.13u
XRSP2 rt2 vssa rp2 vdda sg13_lv_pmos w=2u l=0.13u
XRCP1 vb vssa rt1 vdda sg13_lv_pmos w=13.36u l=0.4u
XRCP2 vb vssa rt2 vdda sg13_lv_pmos w=13.36u l=0.4u

* gate feed to the bank, 100 kohm
XRB vb g vssa rhigh w=0.5u l=34u

* DC level of g for the references, 200 kohm and 0.6 pF
* The references copy the bank's gm devices at the gate voltage that the common-mode loop
* has settled on, so their currents are the slice's own and not the replica's.
XRF g gf vssa rhigh w=0.5u l=68u
XCF gf vssa cap_cmim w=20u l=20u

* nmos cascode reference
* A pmos gm copy sources 3/4 of the unit current into a copy of the nmos path (gm device,
* switch, cascode), so the gm copy sits just inside triode. The cascode copy is about 1/11 of
* the bank's width, and the extra gate voltage it needs lifts the bank's gm drains above
* their saturation voltage by 24 to 31 mV over the corners (benches/review/unit.sp).
XFP vcn gf vdda vdda sg13_lv_pmos w=3u l=0.75u
XTN vcn vcn tn vssa sg13_lv_nmos w=1u l=0.4u
XWN tn vdda bn vssa sg13_lv_nmos w=1.5u l=0.13u
XBN bn gf vssa vssa sg13_lv_nmos w=2u l=1.5u

* pmos cascode reference, the same stack mirrored at 0.9 of the unit current
* The ratio stays below 1 with margin for mismatch, because above 1 the two copies would fight
* and leave the copy's drain undefined. The cascode copy's width splits the pmos headroom at
* fast, the tightest corner, into 28 mV on the gm device and 24 mV on the cascode.
XFN vcp gf vssa vssa sg13_lv_nmos w=1.8u l=1.5u
XTP vcp vcp tp vdda sg13_lv_pmos w=3.1u l=0.4u
XWP tp vssa bp vdda sg13_lv_pmos w=1.8u l=0.13u
XBP bp gf vdda vdda sg13_lv_pmos w=4u l=0.75u

* 150 fF decoupling on every bias net against switching kickback
XCB vb vssa cap_cmim w=10u l=10u
XCCN vcn vssa cap_cmim w=10u l=10u
XCCP vcp vdda cap_cmim w=10u l=10u
.ends bias

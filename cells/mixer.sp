* Mixer-DAC top level: coupling, bias, bank, load, drivers and clock buffer
.subckt mixer rf_in out_p out_n vref clk code0 code1 code2 code3 code4 code5 code6 code7
+ clk_nco vdda vssa vddd vssd

XCPL rf_in g vssa coupling
XBIAS g vcn vcp vdda vssa bias
XBANK g out_p out_n
+ en_p0 en_p1 en_p2 en_p3 en_p4 en_p5 en_p6 en_pha en_phb
+ en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_nha en_nhb
+ en_p_b0 en_p_b1 en_p_b2 en_p_b3 en_p_b4 en_p_b5 en_p_b6 en_p_bha en_p_bhb
+ en_n_b0 en_n_b1 en_n_b2 en_n_b3 en_n_b4 en_n_b5 en_n_b6 en_n_bha en_n_bhb
+ vcn vcp vdda vssa bank
XLOAD out_p out_n vref vssa load
XCMFB out_p out_n vref g vdda vssa cmfb

* clock tree, shared with the nco, and one driver per bit with its own copy of the sign
* Offset binary: bit k follows code bit k+1 against the sign, bit 6 the sign alone (its
* magnitude input held high), and the split unit code bit 0 with the sign.
XCLK clk clk_nco vddd vssd clkbuf
XDRV0 code1 code7 clk_nco en_p0 en_n0 en_p_b0 en_n_b0 vddd vssd driver_1
XDRV1 code2 code7 clk_nco en_p1 en_n1 en_p_b1 en_n_b1 vddd vssd driver_2
XDRV2 code3 code7 clk_nco en_p2 en_n2 en_p_b2 en_n_b2 vddd vssd driver_4
XDRV3 code4 code7 clk_nco en_p3 en_n3 en_p_b3 en_n_b3 vddd vssd driver_8
XDRV4 code5 code7 clk_nco en_p4 en_n4 en_p_b4 en_n_b4 vddd vssd driver_16
XDRV5 code6 code7 clk_nco en_p5 en_n5 en_p_b5 en_n_b5 vddd vssd driver_32
XDRV6 vddd code7 clk_nco en_p6 en_n6 en_p_b6 en_n_b6 vddd vssd driver_64
XDRVH code0 code7 clk_nco en_pha en_nha en_p_bha en_n_bha en_phb en_nhb en_p_bhb en_n_bhb vddd vssd
+ driver_half

* switch-gate route from the drivers to the edge of the drawn bank, 100 um at 0.2 fF/um
* The wiring inside the array comes with the bank's extraction.
Cwire_en_p0 en_p0 vssd 20f
Cwire_en_n0 en_n0 vssd 20f
Cwire_en_p_b0 en_p_b0 vssd 20f
Cwire_en_n_b0 en_n_b0 vssd 20f
Cwire_en_p1 en_p1 vssd 20f
Cwire_en_n1 en_n1 vssd 20f
Cwire_en_p_b1 en_p_b1 vssd 20f
Cwire_en_n_b1 en_n_b1 vssd 20f
Cwire_en_p2 en_p2 vssd 20f
Cwire_en_n2 en_n2 vssd 20f
Cwire_en_p_b2 en_p_b2 vssd 20f
Cwire_en_n_b2 en_n_b2 vssd 20f
Cwire_en_p3 en_p3 vssd 20f
Cwire_en_n3 en_n3 vssd 20f
Cwire_en_p_b3 en_p_b3 vssd 20f
Cwire_en_n_b3 en_n_b3 vssd 20f
Cwire_en_p4 en_p4 vssd 20f
Cwire_en_n4 en_n4 vssd 20f
Cwire_en_p_b4 en_p_b4 vssd 20f
Cwire_en_n_b4 en_n_b4 vssd 20f
Cwire_en_p5 en_p5 vssd 20f
Cwire_en_n5 en_n5 vssd 20f
Cwire_en_p_b5 en_p_b5 vssd 20f
Cwire_en_n_b5 en_n_b5 vssd 20f
Cwire_en_p6 en_p6 vssd 20f
Cwire_en_n6 en_n6 vssd 20f
Cwire_en_p_b6 en_p_b6 vssd 20f
Cwire_en_n_b6 en_n_b6 vssd 20f
Cwire_en_pha en_pha vssd 20f
Cwire_en_nha en_nha vssd 20f
Cwire_en_p_bha en_p_bha vssd 20f
Cwire_en_n_bha en_n_bha vssd 20f
Cwire_en_phb en_phb vssd 20f
Cwire_en_nhb en_nhb vssd 20f
Cwire_en_p_bhb en_p_bhb vssd 20f
Cwire_en_n_bhb en_n_bhb vssd 20f

* 49 pF vdda decoupling, damped near its 4.5 ohm characteristic impedance
* by rppd so the 1 nH bond wire does not ring
XDCA vdda dca vssa rppd w=30u l=0.5u
XCDA0 dca vssa cap_cmim w=90u l=90u
XCDA1 dca vssa cap_cmim w=90u l=90u
XCDA2 dca vssa cap_cmim w=90u l=90u
XCDA3 dca vssa cap_cmim w=90u l=90u

* damped vddd decoupling, away from the drivers and their own undamped decoupling
XDCD vddd vssd decap_damped
.ends mixer

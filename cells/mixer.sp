* Mixer-DAC top level: coupling, bias, bank, load, drivers and clock buffer
.subckt mixer rf_in out_p out_n vref clk code0 code1 code2 code3 code4 code5 code6 code7
+ clk_nco vdda vssa vddd vssd

XCPL rf_in g vssa coupling
XBIAS g vcn vcp vdda vssa bias
XBANK g out_p out_n xd
+ en_p0 en_p1 en_p2 en_p3 en_p4 en_p5 en_p6
+ en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6
+ en_d0 en_d1 en_d2 en_d3 en_d4 en_d5 en_d6
+ en_p_b0 en_p_b1 en_p_b2 en_p_b3 en_p_b4 en_p_b5 en_p_b6
+ en_n_b0 en_n_b1 en_n_b2 en_n_b3 en_n_b4 en_n_b5 en_n_b6
+ en_d_b0 en_d_b1 en_d_b2 en_d_b3 en_d_b4 en_d_b5 en_d_b6
+ vcn vcp vdda vssa bank
XLOAD out_p out_n xd vref vssa load
XCMFB out_p out_n xd vref g vdda vssa cmfb

* clock tree, shared with the nco, and one driver per bit with its own copy of the sign
XCLK clk clk_nco vddd vssd clkbuf
XDRV0 code0 code7 clk_nco en_p0 en_n0 en_d0 en_p_b0 en_n_b0 en_d_b0 vddd vssd driver_1
XDRV1 code1 code7 clk_nco en_p1 en_n1 en_d1 en_p_b1 en_n_b1 en_d_b1 vddd vssd driver_2
XDRV2 code2 code7 clk_nco en_p2 en_n2 en_d2 en_p_b2 en_n_b2 en_d_b2 vddd vssd driver_4
XDRV3 code3 code7 clk_nco en_p3 en_n3 en_d3 en_p_b3 en_n_b3 en_d_b3 vddd vssd driver_8
XDRV4 code4 code7 clk_nco en_p4 en_n4 en_d4 en_p_b4 en_n_b4 en_d_b4 vddd vssd driver_16
XDRV5 code5 code7 clk_nco en_p5 en_n5 en_d5 en_p_b5 en_n_b5 en_d_b5 vddd vssd driver_32
XDRV6 code6 code7 clk_nco en_p6 en_n6 en_d6 en_p_b6 en_n_b6 en_d_b6 vddd vssd driver_64

* switch-gate route from the drivers to the edge of the drawn bank, 100 um at 0.2 fF/um
* The wiring inside the array comes with the bank's extraction.
Cwire_en_p0 en_p0 vssd 20f
Cwire_en_n0 en_n0 vssd 20f
Cwire_en_d0 en_d0 vssd 20f
Cwire_en_p_b0 en_p_b0 vssd 20f
Cwire_en_n_b0 en_n_b0 vssd 20f
Cwire_en_d_b0 en_d_b0 vssd 20f
Cwire_en_p1 en_p1 vssd 20f
Cwire_en_n1 en_n1 vssd 20f
Cwire_en_d1 en_d1 vssd 20f
Cwire_en_p_b1 en_p_b1 vssd 20f
Cwire_en_n_b1 en_n_b1 vssd 20f
Cwire_en_d_b1 en_d_b1 vssd 20f
Cwire_en_p2 en_p2 vssd 20f
Cwire_en_n2 en_n2 vssd 20f
Cwire_en_d2 en_d2 vssd 20f
Cwire_en_p_b2 en_p_b2 vssd 20f
Cwire_en_n_b2 en_n_b2 vssd 20f
Cwire_en_d_b2 en_d_b2 vssd 20f
Cwire_en_p3 en_p3 vssd 20f
Cwire_en_n3 en_n3 vssd 20f
Cwire_en_d3 en_d3 vssd 20f
Cwire_en_p_b3 en_p_b3 vssd 20f
Cwire_en_n_b3 en_n_b3 vssd 20f
Cwire_en_d_b3 en_d_b3 vssd 20f
Cwire_en_p4 en_p4 vssd 20f
Cwire_en_n4 en_n4 vssd 20f
Cwire_en_d4 en_d4 vssd 20f
Cwire_en_p_b4 en_p_b4 vssd 20f
Cwire_en_n_b4 en_n_b4 vssd 20f
Cwire_en_d_b4 en_d_b4 vssd 20f
Cwire_en_p5 en_p5 vssd 20f
Cwire_en_n5 en_n5 vssd 20f
Cwire_en_d5 en_d5 vssd 20f
Cwire_en_p_b5 en_p_b5 vssd 20f
Cwire_en_n_b5 en_n_b5 vssd 20f
Cwire_en_d_b5 en_d_b5 vssd 20f
Cwire_en_p6 en_p6 vssd 20f
Cwire_en_n6 en_n6 vssd 20f
Cwire_en_d6 en_d6 vssd 20f
Cwire_en_p_b6 en_p_b6 vssd 20f
Cwire_en_n_b6 en_n_b6 vssd 20f
Cwire_en_d_b6 en_d_b6 vssd 20f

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

* Supplies, coupling, bias, loads and the common-mode loop around the static bank
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VREF vref 0 {vdd/2}
RRF rf_src rf_in 50
XCPL rf_in g vssa coupling
XBIAS g vcn vcp vdda vssa bias
XLOAD out_p out_n vref vssa load
XCMFB out_p out_n vref g vdda vssa cmfb

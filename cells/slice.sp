* Unit slice: steered, cascoded inverter transconductor
.subckt slice g out_p out_n xd en_p en_n en_d en_p_b en_n_b en_d_b vcn vcp vdda vssa

* nmos gm device, 3 um2 for a unit sigma near 1.4% at slow (gm/Id about 9 there)
XMN gn g vssa vssa sg13_lv_nmos w=2u l=1.5u

* nmos steering switches, 2 um so the drop stays near 20 mV at the fast corner's 34 uA
XSNP cnp en_p gn vssa sg13_lv_nmos w=2u l=0.13u
XSNN cnn en_n gn vssa sg13_lv_nmos w=2u l=0.13u
XSND cnd en_d gn vssa sg13_lv_nmos w=2u l=0.13u

* nmos cascodes, one per destination, wide for a low saturation voltage at fast
XCNP out_p vcn cnp vssa sg13_lv_nmos w=8u l=0.4u
XCNN out_n vcn cnn vssa sg13_lv_nmos w=8u l=0.4u
XCND xd vcn cnd vssa sg13_lv_nmos w=8u l=0.4u

* pmos gm device, W/L 4 times the nmos so both overdrives are equal and g sits near vdd/2
XMP gp g vdda vdda sg13_lv_pmos w=4u l=0.75u

* pmos steering switches, twice the nmos width for the weaker pmos
XSPP cpp en_p_b gp vdda sg13_lv_pmos w=4u l=0.13u
XSPN cpn en_n_b gp vdda sg13_lv_pmos w=4u l=0.13u
XSPD cpd en_d_b gp vdda sg13_lv_pmos w=4u l=0.13u

* pmos cascodes, one per destination
XCPP out_p vcp cpp vdda sg13_lv_pmos w=16u l=0.4u
XCPN out_n vcp cpn vdda sg13_lv_pmos w=16u l=0.4u
XCPD xd vcp cpd vdda sg13_lv_pmos w=16u l=0.4u
.ends slice

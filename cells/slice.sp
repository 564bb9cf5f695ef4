* Unit slice: inverter transconductor steered at the gm drains to out_p or out_n, one cascode per path
.subckt slice g out_p out_n en_p en_n en_p_b en_n_b vcn vcp vdda vssa

* nmos gm device, 3 um2 for a unit sigma near 1.4% at slow (gm/Id about 9 there)
XMN gn g vssa vssa sg13_lv_nmos w=2u l=1.5u

* nmos steering switches, full gate drive at the gm drain
XSNP cnp en_p gn vssa sg13_lv_nmos w=2u l=0.13u
XSNN cnn en_n gn vssa sg13_lv_nmos w=2u l=0.13u

* nmos bleeds, always on beside each switch
* Each holds its cascode source near the on level while the switch is off, so the next
* turn-on need not first pull that node down from the output's voltage. At the slow corner
* the switch barely conducts at full gate drive, and without the bleeds that pull took most
* of a clock period (HRR3 22 dB, HRR5 20 dB). They pass a few percent of the slice current to
* the off path, the same at every code. 4 um long, not shorter: the off path's bleed also
* loads the on cascode's source, and at 2 um the bleeds cut the unit gm ro to 109 at typical
* and HRR5 at slow to 33 dB (doc/failures.rst).
XBNP cnp vdda gn vssa sg13_lv_nmos w=0.15u l=4u
XBNN cnn vdda gn vssa sg13_lv_nmos w=0.15u l=4u

* nmos cascodes, one per output
* 0.4 um long, the balance between the output resistance that HRR3 needs at the fast corner
* (0.3 um gave 30.4 dB there) and the source capacitance that HRR5 at slow pays for at every
* turn-on (0.5 um gave 33 dB there), and wide enough to keep their saturation voltage at the
* fast corner's headroom. A cascode source floats up
* to its output while its switch is off and is pulled back at the next turn-on, which moves
* charge on that output, so the nmos and pmos paths are kept near equal to cancel most of it.
* Two fingers each, so the output takes one drain strip between them in the layout.
XCNP out_p vcn cnp vssa sg13_lv_nmos w=10.64u l=0.4u ng=2
XCNN out_n vcn cnn vssa sg13_lv_nmos w=10.64u l=0.4u ng=2

* pmos gm device, W/L 4 times the nmos so both overdrives are equal and g sits near vdd/2
XMP gp g vdda vdda sg13_lv_pmos w=4u l=0.75u

* pmos steering switches, the nmos size for equal switch charge
XSPP cpp en_p_b gp vdda sg13_lv_pmos w=2u l=0.13u
XSPN cpn en_n_b gp vdda sg13_lv_pmos w=2u l=0.13u

* pmos bleeds
XBPP cpp vssa gp vdda sg13_lv_pmos w=0.15u l=2u
XBPN cpn vssa gp vdda sg13_lv_pmos w=0.15u l=2u

* pmos cascodes
XCPP out_p vcp cpp vdda sg13_lv_pmos w=13.36u l=0.4u ng=2
XCPN out_n vcp cpn vdda sg13_lv_pmos w=13.36u l=0.4u ng=2
.ends slice

* Half slice: one of the two halves of the split unit, every width halved
* The bleeds are twice as long, so each passes half a unit bleed's current and the half keeps
* the unit's ratio of bleed to signal current.
.subckt half_slice g out_p out_n en_p en_n en_p_b en_n_b vcn vcp vdda vssa
XMN gn g vssa vssa sg13_lv_nmos w=1u l=1.5u
XSNP cnp en_p gn vssa sg13_lv_nmos w=1u l=0.13u
XSNN cnn en_n gn vssa sg13_lv_nmos w=1u l=0.13u
* Each nmos bleed is two 4 um devices in series, as long as one 8 um device. One 8 um device
* does not fit in the height of the unit's nmos row, where the half slice is drawn.
XBNP1 cnp vdda bnp vssa sg13_lv_nmos w=0.15u l=4u
XBNP2 bnp vdda gn vssa sg13_lv_nmos w=0.15u l=4u
XBNN1 cnn vdda bnn vssa sg13_lv_nmos w=0.15u l=4u
XBNN2 bnn vdda gn vssa sg13_lv_nmos w=0.15u l=4u
XCNP out_p vcn cnp vssa sg13_lv_nmos w=5.32u l=0.4u
XCNN out_n vcn cnn vssa sg13_lv_nmos w=5.32u l=0.4u
XMP gp g vdda vdda sg13_lv_pmos w=2u l=0.75u
XSPP cpp en_p_b gp vdda sg13_lv_pmos w=1u l=0.13u
XSPN cpn en_n_b gp vdda sg13_lv_pmos w=1u l=0.13u
XBPP cpp vssa gp vdda sg13_lv_pmos w=0.15u l=4u
XBPN cpn vssa gp vdda sg13_lv_pmos w=0.15u l=4u
XCPP out_p vcp cpp vdda sg13_lv_pmos w=6.68u l=0.4u
XCPN out_n vcp cpn vdda sg13_lv_pmos w=6.68u l=0.4u
.ends half_slice

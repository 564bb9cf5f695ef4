* Load of one nco code bit in benches
.subckt codeload d vddd vssd
* stands for the D input of one driver retiming flop, sized like the slice switches
XMN q d vssd vssd sg13_lv_nmos w=0.5u l=0.13u
XMP q d vddd vddd sg13_lv_pmos w=1u l=0.13u
.ends

* Binary bank of 127 unit slices, bit k made of 2^k separate instances, and a split unit of two
* half slices
.subckt bank g out_p out_n
+ en_p0 en_p1 en_p2 en_p3 en_p4 en_p5 en_p6 en_pha en_phb
+ en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_nha en_nhb
+ en_p_b0 en_p_b1 en_p_b2 en_p_b3 en_p_b4 en_p_b5 en_p_b6 en_p_bha en_p_bhb
+ en_n_b0 en_n_b1 en_n_b2 en_n_b3 en_n_b4 en_n_b5 en_n_b6 en_n_bha en_n_bhb
+ vcn vcp vdda vssa

* bit 0
XB0_0 g out_p out_n en_p0 en_n0 en_p_b0 en_n_b0 vcn vcp vdda vssa slice

* bit 1
XB1_0 g out_p out_n en_p1 en_n1 en_p_b1 en_n_b1 vcn vcp vdda vssa slice
XB1_1 g out_p out_n en_p1 en_n1 en_p_b1 en_n_b1 vcn vcp vdda vssa slice

* bit 2
XB2_0 g out_p out_n en_p2 en_n2 en_p_b2 en_n_b2 vcn vcp vdda vssa slice
XB2_1 g out_p out_n en_p2 en_n2 en_p_b2 en_n_b2 vcn vcp vdda vssa slice
XB2_2 g out_p out_n en_p2 en_n2 en_p_b2 en_n_b2 vcn vcp vdda vssa slice
XB2_3 g out_p out_n en_p2 en_n2 en_p_b2 en_n_b2 vcn vcp vdda vssa slice

* bit 3
XB3_0 g out_p out_n en_p3 en_n3 en_p_b3 en_n_b3 vcn vcp vdda vssa slice
XB3_1 g out_p out_n en_p3 en_n3 en_p_b3 en_n_b3 vcn vcp vdda vssa slice
XB3_2 g out_p out_n en_p3 en_n3 en_p_b3 en_n_b3 vcn vcp vdda vssa slice
XB3_3 g out_p out_n en_p3 en_n3 en_p_b3 en_n_b3 vcn vcp vdda vssa slice
XB3_4 g out_p out_n en_p3 en_n3 en_p_b3 en_n_b3 vcn vcp vdda vssa slice
XB3_5 g out_p out_n en_p3 en_n3 en_p_b3 en_n_b3 vcn vcp vdda vssa slice
XB3_6 g out_p out_n en_p3 en_n3 en_p_b3 en_n_b3 vcn vcp vdda vssa slice
XB3_7 g out_p out_n en_p3 en_n3 en_p_b3 en_n_b3 vcn vcp vdda vssa slice

* bit 4
XB4_0 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_1 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_2 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_3 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_4 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_5 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_6 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_7 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_8 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_9 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_10 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_11 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_12 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_13 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_14 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice
XB4_15 g out_p out_n en_p4 en_n4 en_p_b4 en_n_b4 vcn vcp vdda vssa slice

* bit 5
XB5_0 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_1 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_2 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_3 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_4 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_5 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_6 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_7 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_8 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_9 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_10 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_11 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_12 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_13 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_14 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_15 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_16 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_17 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_18 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_19 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_20 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_21 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_22 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_23 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_24 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_25 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_26 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_27 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_28 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_29 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_30 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice
XB5_31 g out_p out_n en_p5 en_n5 en_p_b5 en_n_b5 vcn vcp vdda vssa slice

* bit 6
XB6_0 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_1 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_2 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_3 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_4 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_5 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_6 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_7 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_8 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_9 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_10 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_11 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_12 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_13 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_14 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_15 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_16 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_17 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_18 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_19 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_20 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_21 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_22 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_23 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_24 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_25 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_26 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_27 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_28 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_29 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_30 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_31 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_32 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_33 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_34 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_35 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_36 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_37 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_38 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_39 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_40 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_41 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_42 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_43 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_44 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_45 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_46 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_47 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_48 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_49 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_50 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_51 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_52 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_53 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_54 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_55 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_56 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_57 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_58 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_59 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_60 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_61 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_62 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice
XB6_63 g out_p out_n en_p6 en_n6 en_p_b6 en_n_b6 vcn vcp vdda vssa slice

* split unit, halves A and B
XHA g out_p out_n en_pha en_nha en_p_bha en_n_bha vcn vcp vdda vssa half_slice
XHB g out_p out_n en_phb en_nhb en_p_bhb en_n_bhb vcn vcp vdda vssa half_slice

* dummy slices of the drawn array: the ring around it and 6 spare cells inside
XD0 vdda vssa dummy_slice
XD1 vdda vssa dummy_slice
XD2 vdda vssa dummy_slice
XD3 vdda vssa dummy_slice
XD4 vdda vssa dummy_slice
XD5 vdda vssa dummy_slice
XD6 vdda vssa dummy_slice
XD7 vdda vssa dummy_slice
XD8 vdda vssa dummy_slice
XD9 vdda vssa dummy_slice
XD10 vdda vssa dummy_slice
XD11 vdda vssa dummy_slice
XD12 vdda vssa dummy_slice
XD13 vdda vssa dummy_slice
XD14 vdda vssa dummy_slice
XD15 vdda vssa dummy_slice
XD16 vdda vssa dummy_slice
XD17 vdda vssa dummy_slice
XD18 vdda vssa dummy_slice
XD19 vdda vssa dummy_slice
XD20 vdda vssa dummy_slice
XD21 vdda vssa dummy_slice
XD22 vdda vssa dummy_slice
XD23 vdda vssa dummy_slice
XD24 vdda vssa dummy_slice
XD25 vdda vssa dummy_slice
XD26 vdda vssa dummy_slice
XD27 vdda vssa dummy_slice
XD28 vdda vssa dummy_slice
XD29 vdda vssa dummy_slice
XD30 vdda vssa dummy_slice
XD31 vdda vssa dummy_slice
XD32 vdda vssa dummy_slice
XD33 vdda vssa dummy_slice
XD34 vdda vssa dummy_slice
XD35 vdda vssa dummy_slice
XD36 vdda vssa dummy_slice
XD37 vdda vssa dummy_slice
XD38 vdda vssa dummy_slice
XD39 vdda vssa dummy_slice
XD40 vdda vssa dummy_slice
XD41 vdda vssa dummy_slice
XD42 vdda vssa dummy_slice
XD43 vdda vssa dummy_slice
XD44 vdda vssa dummy_slice
XD45 vdda vssa dummy_slice
XD46 vdda vssa dummy_slice
XD47 vdda vssa dummy_slice
XD48 vdda vssa dummy_slice
XD49 vdda vssa dummy_slice
XD50 vdda vssa dummy_slice
XD51 vdda vssa dummy_slice
XD52 vdda vssa dummy_slice
XD53 vdda vssa dummy_slice
XD54 vdda vssa dummy_slice
XD55 vdda vssa dummy_slice
XD56 vdda vssa dummy_slice
XD57 vdda vssa dummy_slice

* decaps, one under each column between slice rows
* 8 um long to fit under a slice 9.52 um wide, and 3.75 um wide for 30 um2 of gate each
XDC vssa vdda vssa vssa sg13_lv_nmos w=3.75u l=8u m=170
.ends bank

* Dummy slice: the unit's devices with every terminal on its own branch's rail
* LVS drops these shorted devices. Their sizes must follow cells/slice.sp, which layout/bank.py checks.
.subckt dummy_slice vdda vssa
XMN vssa vssa vssa vssa sg13_lv_nmos w=2u l=1.5u
XSNP vssa vssa vssa vssa sg13_lv_nmos w=2u l=0.13u
XSNN vssa vssa vssa vssa sg13_lv_nmos w=2u l=0.13u
XBNP vssa vssa vssa vssa sg13_lv_nmos w=0.15u l=4u
XBNN vssa vssa vssa vssa sg13_lv_nmos w=0.15u l=4u
XCNP vssa vssa vssa vssa sg13_lv_nmos w=10.64u l=0.4u ng=2
XCNN vssa vssa vssa vssa sg13_lv_nmos w=10.64u l=0.4u ng=2
XMP vdda vdda vdda vdda sg13_lv_pmos w=4u l=0.75u
XSPP vdda vdda vdda vdda sg13_lv_pmos w=2u l=0.13u
XSPN vdda vdda vdda vdda sg13_lv_pmos w=2u l=0.13u
XBPP vdda vdda vdda vdda sg13_lv_pmos w=0.15u l=2u
XBPN vdda vdda vdda vdda sg13_lv_pmos w=0.15u l=2u
XCPP vdda vdda vdda vdda sg13_lv_pmos w=13.36u l=0.4u ng=2
XCPN vdda vdda vdda vdda sg13_lv_pmos w=13.36u l=0.4u ng=2
.ends dummy_slice

* slice-switch drivers and clock buffer

.subckt flop d clk q qb vddd vssd

* local inverted clock
XNC clkb clk vssd vssd sg13_lv_nmos w=0.7u l=0.13u
XPC clkb clk vddd vddd sg13_lv_pmos w=1.4u l=0.13u

* master, transparent while clk is low
XNI d clkb m1 vssd sg13_lv_nmos w=0.5u l=0.13u
XPI d clk m1 vddd sg13_lv_pmos w=0.5u l=0.13u
XNM2 m2 m1 vssd vssd sg13_lv_nmos w=0.5u l=0.13u
XPM2 m2 m1 vddd vddd sg13_lv_pmos w=1u l=0.13u
XNM3 m3 m2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u
XPM3 m3 m2 vddd vddd sg13_lv_pmos w=1u l=0.13u
XNF m3 clk m1 vssd sg13_lv_nmos w=0.3u l=0.13u
XPF m3 clkb m1 vddd sg13_lv_pmos w=0.3u l=0.13u

* slave, both sides written at once
* The slave takes m2 and m3 through twin gates into a weak cross-coupled pair, so q and qb
* are each one gate and one inverter from the clock and switch together.
XNSA m2 clk sa vssd sg13_lv_nmos w=0.3u l=0.13u
XPSA m2 clkb sa vddd sg13_lv_pmos w=1.5u l=0.13u
XNSB m3 clk sb vssd sg13_lv_nmos w=0.3u l=0.13u
XPSB m3 clkb sb vddd sg13_lv_pmos w=1.5u l=0.13u
XNKA sb sa vssd vssd sg13_lv_nmos w=0.15u l=0.5u
XPKA sb sa vddd vddd sg13_lv_pmos w=0.15u l=0.5u
XNKB sa sb vssd vssd sg13_lv_nmos w=0.15u l=0.5u
XPKB sa sb vddd vddd sg13_lv_pmos w=0.15u l=0.5u

* outputs
XNQ q sa vssd vssd sg13_lv_nmos w=1.1u l=0.13u
XPQ q sa vddd vddd sg13_lv_pmos w=1.9u l=0.13u
XNQB qb sb vssd vssd sg13_lv_nmos w=1.1u l=0.13u
XPQB qb sb vddd vddd sg13_lv_pmos w=1.9u l=0.13u
.ends flop

* decode gate, pmos stack mirrored so both inputs see the same position
.subckt nor2 a b y vddd vssd wn=0.5u wp=1.2u
XNA y a vssd vssd sg13_lv_nmos w={wn} l=0.13u
XNB y b vssd vssd sg13_lv_nmos w={wn} l=0.13u
XPA1 y a x1 vddd sg13_lv_pmos w={wp} l=0.13u
XPB1 x1 b vddd vddd sg13_lv_pmos w={wp} l=0.13u
XPB2 y b x2 vddd sg13_lv_pmos w={wp} l=0.13u
XPA2 x2 a vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends nor2

* inverter of total width w, pmos twice the nmos
.subckt inv a y vddd vssd w=1.5u
XN y a vssd vssd sg13_lv_nmos w={w/3} l=0.13u ng={max(1, ceil(w/1.2u))}
XP y a vddd vddd sg13_lv_pmos w={2*w/3} l=0.13u ng={max(1, ceil(w/1.2u))}
.ends inv

* flop output to switch-gate net
* Every stage runs at the same fanout in every driver. The final inverter scales with the
* net's load, the first with the final, and a dummy inverter tops the flop output up to the
* same capacitance in every bit. This aims at matched delays; bits 5 and 6 still come out
* about 12 ps early at typical.
.subckt chain a y vddd vssd cload=100f
.param wfinal={cload/(4.5*1.47e-9)}
.param wfirst={wfinal/4.5}
XI1 a b vddd vssd inv w={wfirst}
XI2 b y vddd vssd inv w={wfinal}
XPAD a spare vddd vssd inv w={18u-wfirst}
.ends chain

.subckt driver_core m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd n=1
* load per net, 0.2 fF/um of wire over 100 um plus 8 um per slice, and the gate charge
* of n switches (2.95 fF for the 2 um nmos, 5.0 fF for the 4 um pmos, gate charge over vdd at typical)
.param cwire={0.2e-15*(100+8*n)}
.param cnmos={cwire+2.95e-15*n}
.param cpmos={cwire+5.0e-15*n}

* decode ahead of the retiming
* Each of the six outputs then leaves its own flop on the clock edge, so no output edge
* depends on which of the magnitude and sign inputs changed with it.
XIM m mb vddd vssd inv w=1.5u
XIS s sb vddd vssd inv w=1.5u
XDP mb s dp vddd vssd nor2
XDN mb sb dn vddd vssd nor2
XDD m vssd dd vddd vssd nor2

* retiming, Q to the nmos switch net and QB to the pmos one
XFP dp clk pq pqb vddd vssd flop
XFN dn clk nq nqb vddd vssd flop
XFD dd clk dq dqb vddd vssd flop

* chains
XCP pq en_p vddd vssd chain cload={cnmos}
XCN nq en_n vddd vssd chain cload={cnmos}
XCD dq en_d vddd vssd chain cload={cnmos}
XCPB pqb en_p_b vddd vssd chain cload={cpmos}
XCNB nqb en_n_b vddd vssd chain cload={cpmos}
XCDB dqb en_d_b vddd vssd chain cload={cpmos}
.ends driver_core

.subckt driver_1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=1
.ends driver_1

.subckt driver_2 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=2
.ends driver_2

.subckt driver_4 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=4
.ends driver_4

.subckt driver_8 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=8
.ends driver_8

.subckt driver_16 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=16
.ends driver_16

.subckt driver_32 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=32
.ends driver_32

.subckt driver_64 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=64
.ends driver_64

.subckt clkbuf clk_in clk vddd vssd
* receiver, fanout 4 into the two leaves
XNR r clk_in vssd vssd sg13_lv_nmos w=2u l=0.13u
XPR r clk_in vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2

* two matched leaves, one for each half of the driver row, about fanout 6 into 21 flops,
* the nco input and the spine
XNL1 clk r vssd vssd sg13_lv_nmos w=4u l=0.13u ng=2
XPL1 clk r vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4
XNL2 clk r vssd vssd sg13_lv_nmos w=4u l=0.13u ng=2
XPL2 clk r vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4

* spine along the seven drivers, 200 um at 0.2 fF/um
Cwire_clk clk vssd 40f
.ends clkbuf

* Slice-switch drivers, clock buffer and vddd decoupling

.subckt flop d clk q qb vddd vssd

* local inverted clock
XNC clkb clk vssd vssd sg13_lv_nmos w=0.7u l=0.13u
XPC clkb clk vddd vddd sg13_lv_pmos w=1.4u l=0.13u

* master, transparent while clk is low
XNI d clkb m1 vssd sg13_lv_nmos w=0.5u l=0.13u
XPI d clk m1 vddd sg13_lv_pmos w=0.5u l=0.13u
XNM2 m2 m1 vssd vssd sg13_lv_nmos w=1u l=0.13u
XPM2 m2 m1 vddd vddd sg13_lv_pmos w=2u l=0.13u
XNM3 m3 m2 vssd vssd sg13_lv_nmos w=1u l=0.13u
XPM3 m3 m2 vddd vddd sg13_lv_pmos w=2u l=0.13u
XNF m3 clk m1 vssd sg13_lv_nmos w=0.3u l=0.13u
XPF m3 clkb m1 vddd sg13_lv_pmos w=0.3u l=0.13u

* slave, both sides written at once
* The slave takes m2 and m3 through twin gates into a weak cross-coupled pair, so q and qb
* are each one gate and one inverter from the clock and switch together.
XNSA m2 clk sa vssd sg13_lv_nmos w=0.6u l=0.13u
XPSA m2 clkb sa vddd sg13_lv_pmos w=1.5u l=0.13u
XNSB m3 clk sb vssd sg13_lv_nmos w=0.6u l=0.13u
XPSB m3 clkb sb vddd sg13_lv_pmos w=1.5u l=0.13u
XNKA sb sa vssd vssd sg13_lv_nmos w=0.15u l=0.5u
XPKA sb sa vddd vddd sg13_lv_pmos w=0.15u l=0.5u
XNKB sa sb vssd vssd sg13_lv_nmos w=0.15u l=0.5u
XPKB sa sb vddd vddd sg13_lv_pmos w=0.15u l=0.5u

* outputs, skewed for make before break
* q rises fast and falls slowly, qb falls fast and rises slowly. A net that turns on follows
* the fast edge and the net it replaces follows the slow one, so the on-going switch
* conducts first. The skew sits here because every flop output carries the same load in
* every bit, so it costs no bit-to-bit skew.
XNQ q sa vssd vssd sg13_lv_nmos w=0.7u l=0.13u
XPQ q sa vddd vddd sg13_lv_pmos w=3.3u l=0.13u
XNQB qb sb vssd vssd sg13_lv_nmos w=1.8u l=0.13u
XPQB qb sb vddd vddd sg13_lv_pmos w=2u l=0.13u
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

* inverter of 1 um units, each two 0.5 um fingers around a shared drain
* Every size is a multiple of one unit, so drain and gate capacitance scale exactly with
* width. The schematic keeps fractional unit counts, which the layout rounds to half units.
.subckt inv a y vddd vssd wn=1u wp=2u
XN y a vssd vssd sg13_lv_nmos w=1u l=0.13u ng=2 m={wn/1u}
XP y a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=2 m={wp/1u}
.ends inv

* flop output to an nmos switch-gate net
* The final stage runs at fanout 3 and the first at fanout 4 in every bit, each edge sized
* for the net's effective load on that edge (crise, cfall). The pad tops the flop output up
* to 16 um, a little over bit 6's first stage. The final pmos is 1.9 times the nmos, near
* balance, so the slow falling edge comes from the flop alone and stays steep here.
.subckt chain_n a y vddd vssd crise=100f cfall=100f
.param wrise={0.65*crise/(3*1.62e-9)}
.param wfall={0.35*cfall/(3*1.62e-9)}
.param wfirst={(wrise+wfall)/4}
XI1 a b vddd vssd inv wn={0.3*wfirst} wp={0.7*wfirst}
XI2 b y vddd vssd inv wn={wfall} wp={wrise}
XPAD a spare vddd vssd inv wn={0.3*(16e-6-wfirst)} wp={0.7*(16e-6-wfirst)}
.ends chain_n

* flop output to a pmos switch-gate net, final nmos and pmos equal so the net falls faster
.subckt chain_p a y vddd vssd crise=100f cfall=100f
.param wrise={0.5*crise/(3*1.62e-9)}
.param wfall={0.5*cfall/(3*1.62e-9)}
.param wfirst={(wrise+wfall)/4}
XI1 a b vddd vssd inv wn={0.3*wfirst} wp={0.7*wfirst}
XI2 b y vddd vssd inv wn={wfall} wp={wrise}
XPAD a spare vddd vssd inv wn={0.3*(16e-6-wfirst)} wp={0.7*(16e-6-wfirst)}
.ends chain_p

* undamped local decoupling of vddd, thin-oxide nmos with its gate on vddd
* One unit holds 0.128 pF at 1.2 V and typical.
.subckt decap vddd vssd units=1
XC vssd vddd vssd vssd sg13_lv_nmos w=10u l=1u ng=2 m={units}
.ends decap

* damped vddd decoupling, placed by the top level away from the drivers
* 2.2 ohm of rppd in series with 665 pF damps the 1 nH bond wire against the 600 pF of
* local decoupling in the drivers and the clock buffer. The supply impedance then peaks
* at 1.5 ohm, against 3.6 ohm without this branch.
.subckt decap_damped vddd vssd
XRD vddd damp vssd rppd w=90u l=0.5u
XCD vssd damp vssd vssd sg13_lv_nmos w=10u l=1u ng=2 m=5200
.ends decap_damped

.subckt driver_core m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd n=1 wiren=20f wirep=20f
* switch-gate net loads
* wiren and wirep are the bit's wiring inside the drawn bank, the mean of its three nmos and
* three pmos nets in the extraction, and 20 fF more is the 100 um route to the array edge.
* Each 2 um switch adds its effective gate load at the vdd/2 crossing of each edge, fitted
* to the edges bench at typical, which is well below its full gate charge because most of
* that charge moves near the threshold.
.param cwn={20e-15+wiren}
.param cwp={20e-15+wirep}
.param cn_rise={cwn+1.32e-15*n}
.param cn_fall={cwn+1.56e-15*n}
.param cp_rise={cwp+1.96e-15*n}
.param cp_fall={cwp+0.82e-15*n}

* decode ahead of the retiming
* Each of the six outputs then leaves its own flop on the clock edge, so no output edge
* depends on which of the magnitude and sign inputs changed with it.
XIM m mb vddd vssd inv wn=0.5u wp=1u
XIS s sb vddd vssd inv wn=0.5u wp=1u
XDP mb s dp vddd vssd nor2
XDN mb sb dn vddd vssd nor2
XDD m vssd dd vddd vssd nor2

* retiming, Q to the nmos switch net and QB to the pmos one
XFP dp clk pq pqb vddd vssd flop
XFN dn clk nq nqb vddd vssd flop
XFD dd clk dq dqb vddd vssd flop

* chains
XCP pq en_p vddd vssd chain_n crise={cn_rise} cfall={cn_fall}
XCN nq en_n vddd vssd chain_n crise={cn_rise} cfall={cn_fall}
XCD dq en_d vddd vssd chain_n crise={cn_rise} cfall={cn_fall}
XCPB pqb en_p_b vddd vssd chain_p crise={cp_rise} cfall={cp_fall}
XCNB nqb en_n_b vddd vssd chain_p crise={cp_rise} cfall={cp_fall}
XCDB dqb en_d_b vddd vssd chain_p crise={cp_rise} cfall={cp_fall}

* local decoupling, 2.4 pF for each slice and 34 pF for the flops and pads
XDEC vddd vssd decap units={19*(14+n)}
.ends driver_core

.subckt driver_1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=1 wiren=27.9f wirep=25.3f
.ends driver_1

.subckt driver_2 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=2 wiren=40.4f wirep=35.9f
.ends driver_2

.subckt driver_4 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=4 wiren=50.4f wirep=44.7f
.ends driver_4

.subckt driver_8 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=8 wiren=58.7f wirep=52.2f
.ends driver_8

.subckt driver_16 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=16 wiren=60.4f wirep=59.2f
.ends driver_16

.subckt driver_32 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=32 wiren=113.8f wirep=112.5f
.ends driver_32

.subckt driver_64 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd
X1 m s clk en_p en_n en_d en_p_b en_n_b en_d_b vddd vssd driver_core n=64 wiren=166.6f wirep=164.9f
.ends driver_64

.subckt clkbuf clk_in clk vddd vssd
* receiver, fanout 4 into the two leaves
XNR r clk_in vssd vssd sg13_lv_nmos w=3u l=0.13u ng=3
XPR r clk_in vddd vddd sg13_lv_pmos w=6u l=0.13u ng=6

* two matched leaves, one for each half of the driver row, about fanout 3 into 21 flops,
* the nco input and the spine
XNL1 clk r vssd vssd sg13_lv_nmos w=6u l=0.13u ng=6
XPL1 clk r vddd vddd sg13_lv_pmos w=12u l=0.13u ng=12
XNL2 clk r vssd vssd sg13_lv_nmos w=6u l=0.13u ng=6
XPL2 clk r vddd vddd sg13_lv_pmos w=12u l=0.13u ng=12

* spine along the seven drivers, 200 um at 0.2 fF/um
Cwire_clk clk vssd 40f

* local decoupling, 55 pF
XDEC vddd vssd decap units=430
.ends clkbuf

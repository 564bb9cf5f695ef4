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
* q rises fast and falls slowly, qb falls fast and rises slowly. Through the three inverting
* chain stages the net that turns on follows the fast edge and the net it replaces follows
* the slow one, so the on-going switch conducts first. Both outputs drive the same 9 um in
* every group. qb's pmos is the weaker of the two pairs, because the latch's own falling edge
* leads its rising one and takes back part of qb's skew.
XNQ q sa vssd vssd sg13_lv_nmos w=0.68u l=0.13u
XPQ q sa vddd vddd sg13_lv_pmos w=1.65u l=0.13u
XNQB qb sb vssd vssd sg13_lv_nmos w=1.35u l=0.13u
XPQB qb sb vddd vddd sg13_lv_pmos w=0.83u l=0.13u
.ends flop

* decode gates
* The series pmos of nor2 and the series nmos of nand2 are mirrored, so both inputs see the
* same stack position. Each series pair is sized as one device of half its width, 0.6 um of
* pmos against 0.5 um of nmos, as in the inverter and nor2 that the decode replaces.
.subckt nor2 a b y vddd vssd wn=0.5u wp=1.2u
XNA y a vssd vssd sg13_lv_nmos w={wn} l=0.13u
XNB y b vssd vssd sg13_lv_nmos w={wn} l=0.13u
XPA1 y a x1 vddd sg13_lv_pmos w={wp} l=0.13u
XPB1 x1 b vddd vddd sg13_lv_pmos w={wp} l=0.13u
XPB2 y b x2 vddd sg13_lv_pmos w={wp} l=0.13u
XPA2 x2 a vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends nor2

.subckt nand2 a b y vddd vssd wn=1u wp=1u
XNA1 y a x1 vssd sg13_lv_nmos w={wn} l=0.13u
XNB1 x1 b vssd vssd sg13_lv_nmos w={wn} l=0.13u
XNB2 y b x2 vssd sg13_lv_nmos w={wn} l=0.13u
XNA2 x2 a vssd vssd sg13_lv_nmos w={wn} l=0.13u
XPA y a vddd vddd sg13_lv_pmos w={wp} l=0.13u
XPB y b vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends nand2

* y = not (a1 and a2 or b), the lone nmos half the series pair's width for the same pull
.subckt aoi21 a1 a2 b y vddd vssd wn=0.6u wp=1.2u
XNA1 y a1 xa vssd sg13_lv_nmos w={wn} l=0.13u
XNA2 xa a2 vssd vssd sg13_lv_nmos w={wn} l=0.13u
XNB y b vssd vssd sg13_lv_nmos w={wn/2} l=0.13u
XPA1 z a1 vddd vddd sg13_lv_pmos w={wp} l=0.13u
XPA2 z a2 vddd vddd sg13_lv_pmos w={wp} l=0.13u
XPB y b z vddd sg13_lv_pmos w={wp} l=0.13u
.ends aoi21

* y = not ((a1 or a2) and b), the lone pmos half the series pair's width for the same pull
.subckt oai21 a1 a2 b y vddd vssd wn=0.6u wp=1.2u
XNA1 z a1 vssd vssd sg13_lv_nmos w={wn} l=0.13u
XNA2 z a2 vssd vssd sg13_lv_nmos w={wn} l=0.13u
XNB y b z vssd sg13_lv_nmos w={wn} l=0.13u
XPA1 y a1 xa vddd sg13_lv_pmos w={wp} l=0.13u
XPA2 xa a2 vddd vddd sg13_lv_pmos w={wp} l=0.13u
XPB y b vddd vddd sg13_lv_pmos w={wp/2} l=0.13u
.ends oai21

* inverter of 1 um units, each two 0.5 um fingers around a shared drain
* Every size is a multiple of one unit, so drain and gate capacitance scale exactly with
* width. The schematic keeps fractional unit counts, which the layout rounds to half units.
.subckt inv a y vddd vssd wn=1u wp=2u
XN y a vssd vssd sg13_lv_nmos w=1u l=0.13u ng=2 m={wn/1u}
XP y a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=2 m={wp/1u}
.ends inv

* flop output to an nmos switch-gate net, three inverting stages at fanout 3
* Each edge of the final stage is sized for the net's effective load on that edge (crise,
* cfall), its pmos 1.9 times the nmos, near balance, so the slow falling edge comes from the
* flop. The pad tops the flop output up to wq with a copy of the first two stages scaled to
* the missing width, so every flop output sees the same load and the same Miller charge in
* every group. A lone pad inverter with nothing on its output switches fast and couples more
* charge back into the flop output than the loaded first stage does. With such a pad the
* small groups' first stage was 17 ps slower than bit 6's at typical and 31 ps at slow.
* wq must stay above the first stage of the largest net (8.5 um, bit 6's en_n), and the
* first stage of the smallest nets (0.8 um, the halves') keeps every device above the minimum width.
.subckt chain_n a y vddd vssd crise=100f cfall=100f wq=11u
.param wrise={0.65*crise/(3*1.62e-9)}
.param wfall={0.35*cfall/(3*1.62e-9)}
.param wmid={(wrise+wfall)/3}
.param wfirst={wmid/3}
.param pad={(wq-wfirst)/wfirst}
XI1 a b vddd vssd inv wn={0.3*wfirst} wp={0.7*wfirst}
XI2 b c vddd vssd inv wn={0.3*wmid} wp={0.7*wmid}
XI3 c y vddd vssd inv wn={wfall} wp={wrise}
XPAD1 a d vddd vssd inv wn={0.3*wfirst*pad} wp={0.7*wfirst*pad}
XPAD2 d spare vddd vssd inv wn={0.3*wmid*pad} wp={0.7*wmid*pad}
.ends chain_n

* flop output to a pmos switch-gate net, final nmos and pmos equal so the net falls faster
.subckt chain_p a y vddd vssd crise=100f cfall=100f wq=11u
.param wrise={0.5*crise/(3*1.62e-9)}
.param wfall={0.5*cfall/(3*1.62e-9)}
.param wmid={(wrise+wfall)/3}
.param wfirst={wmid/3}
.param pad={(wq-wfirst)/wfirst}
XI1 a b vddd vssd inv wn={0.3*wfirst} wp={0.7*wfirst}
XI2 b c vddd vssd inv wn={0.3*wmid} wp={0.7*wmid}
XI3 c y vddd vssd inv wn={wfall} wp={wrise}
XPAD1 a d vddd vssd inv wn={0.3*wfirst*pad} wp={0.7*wfirst*pad}
XPAD2 d spare vddd vssd inv wn={0.3*wmid*pad} wp={0.7*wmid*pad}
.ends chain_p

* undamped local decoupling of vddd, thin-oxide nmos with its gate on vddd
* One unit holds 0.128 pF at 1.2 V and typical.
.subckt decap vddd vssd units=1
XC vssd vddd vssd vssd sg13_lv_nmos w=10u l=1u ng=2 m={units}
.ends decap

* damped vddd decoupling, placed by the top level away from the drivers
* 1.9 ohm of rppd in series with 830 pF damps the 1 nH bond wire against the 835 pF of
* local decoupling in the drivers and the clock buffer. The supply impedance then peaks
* at 1.2 ohm near 160 MHz, against 2.6 ohm without this branch (ideal R, L and C).
.subckt decap_damped vddd vssd
XRD vddd damp vssd rppd w=104u l=0.5u
XCD vssd damp vssd vssd sg13_lv_nmos w=10u l=1u ng=2 m=6500
.ends decap_damped

* retiming and chains of one group, QB to the nmos switch net and Q to the pmos one
.subckt steer dp dn clk en_p en_n en_p_b en_n_b vddd vssd n=1 wire_p=20f wire_n=20f
+ wire_p_b=20f wire_n_b=20f
* switch-gate net loads
* wire_* are the group's wiring inside the drawn bank, each net's own sum of capacitance in
* the extraction with the tracks shielded, and 20 fF more is the 100 um route to the array
* edge. n is the group's switch gate in units of 2 um. Each unit adds its effective gate load
* at the vdd/2 crossing of each edge. The loads were first fitted on the schematic bank with
* each net's wiring as one grounded capacitor; on the extracted bank those left the largest
* groups 2 to 4 ps early at typical and 3 to 7 ps early at slow, and each is now that first
* fit scaled to flatten the delays against group size on the extracted bank, at the middle
* of what typical and slow ask for (0.63 to 0.73 of the first fit).
.param cn_rise={1.91e-15*n}
.param cn_fall={2.57e-15*n}
.param cp_rise={1.73e-15*n}
.param cp_fall={1.43e-15*n}

XFP dp clk pq pqb vddd vssd flop
XFN dn clk nq nqb vddd vssd flop

XCP pqb en_p vddd vssd chain_n crise={20e-15+wire_p+cn_rise} cfall={20e-15+wire_p+cn_fall}
XCN nqb en_n vddd vssd chain_n crise={20e-15+wire_n+cn_rise} cfall={20e-15+wire_n+cn_fall}
XCPB pq en_p_b vddd vssd chain_p crise={20e-15+wire_p_b+cp_rise} cfall={20e-15+wire_p_b+cp_fall}
XCNB nq en_n_b vddd vssd chain_p crise={20e-15+wire_n_b+cp_rise} cfall={20e-15+wire_n_b+cp_fall}
.ends steer

* binary group: p = m xor s to out_p, n = not p to out_n
.subckt driver_core m s clk en_p en_n en_p_b en_n_b vddd vssd n=1 wire_p=20f wire_n=20f
+ wire_p_b=20f wire_n_b=20f
* decode ahead of the retiming, p = m xor s and n = not p, two gates from either input
* Each output then leaves its own flop on the clock edge, so no output edge depends on which
* of the magnitude and sign inputs changed with it. The decode is about 10 ps slower at
* typical than the inverter and nor2 of the three-way steering, and each input carries
* 9.5 um of gate against 4.4 um there.
XNOR m s x2 vddd vssd nor2
XNAND m s x1 vddd vssd nand2
XDP m s x2 dp vddd vssd aoi21
XDN m s x1 dn vddd vssd oai21

XS dp dn clk en_p en_n en_p_b en_n_b vddd vssd steer n={n} wire_p={wire_p} wire_n={wire_n}
+ wire_p_b={wire_p_b} wire_n_b={wire_n_b}

* local decoupling, 3.1 pF for each slice and 43 pF for the flops and pads; with 2.4 and
* 34 pF the shielded tracks' charge drooped vddd by 10.6 mV at fast
XDEC vddd vssd decap units={24*(14+n)}
.ends driver_core

.subckt driver_1 m s clk en_p en_n en_p_b en_n_b vddd vssd
X1 m s clk en_p en_n en_p_b en_n_b vddd vssd driver_core n=1
+ wire_p=26.6f wire_n=27.8f wire_p_b=29.9f wire_n_b=30.9f
.ends driver_1

.subckt driver_2 m s clk en_p en_n en_p_b en_n_b vddd vssd
X1 m s clk en_p en_n en_p_b en_n_b vddd vssd driver_core n=2
+ wire_p=32.3f wire_n=33.4f wire_p_b=36.2f wire_n_b=37.3f
.ends driver_2

.subckt driver_4 m s clk en_p en_n en_p_b en_n_b vddd vssd
X1 m s clk en_p en_n en_p_b en_n_b vddd vssd driver_core n=4
+ wire_p=39.9f wire_n=42.2f wire_p_b=45.7f wire_n_b=46.3f
.ends driver_4

.subckt driver_8 m s clk en_p en_n en_p_b en_n_b vddd vssd
X1 m s clk en_p en_n en_p_b en_n_b vddd vssd driver_core n=8
+ wire_p=47.0f wire_n=49.3f wire_p_b=53.2f wire_n_b=53.2f
.ends driver_8

.subckt driver_16 m s clk en_p en_n en_p_b en_n_b vddd vssd
X1 m s clk en_p en_n en_p_b en_n_b vddd vssd driver_core n=16
+ wire_p=62.1f wire_n=72.9f wire_p_b=72.9f wire_n_b=71.7f
.ends driver_16

.subckt driver_32 m s clk en_p en_n en_p_b en_n_b vddd vssd
X1 m s clk en_p en_n en_p_b en_n_b vddd vssd driver_core n=32
+ wire_p=130.0f wire_n=137.6f wire_p_b=137.5f wire_n_b=134.6f
.ends driver_32

.subckt driver_64 m s clk en_p en_n en_p_b en_n_b vddd vssd
X1 m s clk en_p en_n en_p_b en_n_b vddd vssd driver_core n=64
+ wire_p=209.4f wire_n=216.7f wire_p_b=214.4f wire_n_b=186.3f
.ends driver_64

* split unit: half A to out_p when m or s is high, half B when m is low and s high
.subckt driver_half m s clk en_pa en_na en_p_ba en_n_ba en_pb en_nb en_p_bb en_n_bb vddd vssd
* decode ahead of the retiming
XNOR m s dna vddd vssd nor2
XNAND m s x1 vddd vssd nand2
XDPA dna dpa vddd vssd inv wn=0.5u wp=1u
XDPB m dna dpb vddd vssd nor2
XDNB s x1 dnb vddd vssd nand2

* each half slice has 1 um switches, half a unit's gate
XA dpa dna clk en_pa en_na en_p_ba en_n_ba vddd vssd steer n=0.5
+ wire_p=12.3f wire_n=12.4f wire_p_b=12.7f wire_n_b=13.2f
XB dpb dnb clk en_pb en_nb en_p_bb en_n_bb vddd vssd steer n=0.5
+ wire_p=12.2f wire_n=12.4f wire_p_b=12.7f wire_n_b=13.3f

XDEC vddd vssd decap units={24*(28+1)}
.ends driver_half

.subckt clkbuf clk_in clk vddd vssd
* receiver, fanout 4 into the two leaves
XNR r clk_in vssd vssd sg13_lv_nmos w=3u l=0.13u ng=3
XPR r clk_in vddd vddd sg13_lv_pmos w=6u l=0.13u ng=6

* two matched leaves, one for each half of the driver row, about fanout 3 into 18 flops,
* the nco input and the spine
XNL1 clk r vssd vssd sg13_lv_nmos w=6u l=0.13u ng=6
XPL1 clk r vddd vddd sg13_lv_pmos w=12u l=0.13u ng=12
XNL2 clk r vssd vssd sg13_lv_nmos w=6u l=0.13u ng=6
XPL2 clk r vddd vddd sg13_lv_pmos w=12u l=0.13u ng=12

* spine along the eight drivers, 200 um at 0.2 fF/um
Cwire_clk clk vssd 40f

* local decoupling, 55 pF
XDEC vddd vssd decap units=430
.ends clkbuf

* Planned commutator transmission gate at mid-supply: on-resistance and its capacitance
.param vdd={vdd}
VG gn 0 {vdd}
VGB gp 0 0
VX x 0 {vdd/2}
VO o x 10m
* 16 um nmos and 32 um pmos: a gate already larger than the plan's x budget allows
XN o gn x 0 sg13_lv_nmos w=16u l=0.13u ng=8
XP o gp x vdd_b sg13_lv_pmos w=32u l=0.13u ng=16
VB vdd_b 0 {vdd}
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
op
let tgate_ohm = 0.01/abs(i(vo))
print tgate_ohm

.endc
.end

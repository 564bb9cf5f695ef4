* Unit slice: current, saturation margins, gm and output resistance at the balance point
.param vdd={vdd} swing=0 itrim=0
vdda vdda 0 {vdd}
vref vref 0 {vdd/2}
XB g vcn vcp vdda 0 bias
vgs gs g dc 0 ac 1
itrim 0 g dc {itrim}
XS gs out_p out_n vdda 0 0 vdda vcn vcp vdda 0 slice
vp out_p vo dc 0 ac 0
vo vo vref {swing}
vn out_n vref 0

.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
* balance point
* The common-mode loop trims g until the bank's nmos and pmos currents are equal. A secant
* search on the current into g does the same for this one slice.
* Shell variables carry the search across plots.
set x0 = 0
set x1 = 1e-8
alterparam itrim = 0
reset
op
let residual = i(vp)
set f0 = $&residual
destroy all
alterparam itrim = $x1
reset
op
let residual = i(vp)
set f1 = $&residual
destroy all
repeat 6
  let dx = $x1 - $x0
  let df = $f1 - $f0
  if abs(dx) > 1e-15
    if abs(df) > 1e-18
      let next = $x1 - $f1*dx/df
      set x0 = $x1
      set f0 = $f1
      set x1 = $&next
    end
  end
  alterparam itrim = $x1
  reset
  op
  let residual = i(vp)
  set f1 = $&residual
  destroy all
end
alterparam itrim = $x1
echo "balance residual $f1 A with $x1 A into g"

* margins at the output common mode and at 50 mV either side
let worst = vector(3)
let index = 0
foreach out 0 -0.05 0.05
  alterparam swing = $out
  reset
  op
  let m_gn = v(xs.gn) - @n.xs.xmn.nsg13_lv_nmos[vdss]
  let m_cn = v(out_p) - v(xs.cnp) - @n.xs.xcnp.nsg13_lv_nmos[vdss]
  let m_gp = v(vdda) - v(xs.gp) - @n.xs.xmp.nsg13_lv_pmos[vdss]
  let m_cp = v(xs.cpp) - v(out_p) - @n.xs.xcpp.nsg13_lv_pmos[vdss]
  * element by element: compose would read a negative value as a subtraction from the one before
  let margins = vector(4)
  let margins[0] = m_gn
  let margins[1] = m_cn
  let margins[2] = m_gp
  let margins[3] = m_cp
  let worst[index] = vecmin(margins)
  echo "output $out margins gm_n $&m_gn cascode_n $&m_cn gm_p $&m_gp cascode_p $&m_cp"
  if index = 0
    let unit_current_ua = @n.xs.xmn.nsg13_lv_nmos[ids]*1e6
    let balance_mv = (v(g) - v(xb.vb))*1e3
    print unit_current_ua balance_mv
  end
  let index = index + 1
  destroy all
end
let headroom_mv = 1e3*worst[0]
let swing_headroom_mv = 1e3*vecmin(worst)
print headroom_mv swing_headroom_mv

* gm and output resistance at the output common mode
alterparam swing = 0
reset
ac lin 1 1meg 1meg
let gm = abs(i(vp))
alter vgs acmag=0
alter vp acmag=1
ac lin 1 1meg 1meg
let unit_gm_us = ac1.gm*1e6
let unit_gm_ro = ac1.gm/abs(i(vp))
print unit_gm_us unit_gm_ro
.endc
.end

* unit slice: current, gm and output resistance with its own bias
.param vdd={vdd}
vdda vdda 0 {vdd}
vref vref 0 {vdd/2}
XB g vcn vcp vdda 0 bias
vgs gs g dc 0 ac 1
XS gs out_p out_n xd vdda 0 0 0 vdda vdda vcn vcp vdda 0 slice
vp out_p vref dc 0 ac 0
vn out_n vref 0
vd xd vref 0
.control
op
let m_gn = v(xs.gn) - @n.xs.xmn.nsg13_lv_nmos[vdss]
let m_cn = v(out_p) - v(xs.cnp) - @n.xs.xcnp.nsg13_lv_nmos[vdss]
let m_gp = v(vdda) - v(xs.gp) - @n.xs.xmp.nsg13_lv_pmos[vdss]
let m_cp = v(xs.cpp) - v(out_p) - @n.xs.xcpp.nsg13_lv_pmos[vdss]
let unit_current_ua = @n.xs.xmn.nsg13_lv_nmos[ids]*1e6
echo "unit_current_ua = $&unit_current_ua"
compose margins values $&m_gn $&m_cn $&m_gp $&m_cp
let headroom_mv = 1e3*vecmin(margins)
echo "headroom_mv = $&headroom_mv"
ac lin 1 1meg 1meg
let gm = abs(i(vp))
alter vgs acmag=0
alter vp acmag=1
ac lin 1 1meg 1meg
let unit_gm_ro = ac1.gm/abs(i(vp))
let unit_gm_us = ac1.gm*1e6
echo "unit_gm_us = $&unit_gm_us"
echo "unit_gm_ro = $&unit_gm_ro"
.endc
.end

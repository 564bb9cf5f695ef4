* slice-switch driver edges into the slice switch load

* supplies through 0.5 ohm and 1 nH, with the top level's damped decoupling on vddd
Vddd_src vddd_pin 0 {vdd}
Rddd vddd_pin vddd_l 0.5
Lddd vddd_l vddd 1n
Rssd 0 vssd_l 0.5
Lssd vssd_l vssd 1n
XDCD vddd dcd vssd rppd w=30u l=0.5u
XCDD0 dcd vssd cap_cmim w=90u l=90u
XCDD1 dcd vssd cap_cmim w=90u l=90u
XCDD2 dcd vssd cap_cmim w=90u l=90u
XCDD3 dcd vssd cap_cmim w=90u l=90u
Vdda vdda 0 {vdd}

* switch source and drain levels in the slice
Vsn vsn 0 0.15
Vsp vsp 0 {vdd-0.15}

* switch threshold probes, biased as the load
Vprobe vprobe 0 {vdd/2}
XPRN vsn vprobe vsn 0 sg13_lv_nmos w=2u l=0.13u
XPRP vsp vprobe vsp vdda sg13_lv_pmos w=4u l=0.13u

* clock from a 50 ohm source, 50% crossings at 1 ns, 2 ns, ...
Vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
Rclk clk_src clk_in 50
Xclkbuf clk_in clk vddd vssd clkbuf

* nco input bridge stand-in
XNNCO nco_clk clk vssd vssd sg13_lv_nmos w=0.5u l=0.13u
XPNCO nco_clk clk vddd vddd sg13_lv_pmos w=1u l=0.13u

* code sources, written by benches/edges_codes.py
* The directed part steps each bit on and off with either sign and flips the sign under a
* full magnitude. From edge 13 on, the code walks the FCW 128 sequence three times.
Vm0 m0_src 0 pwl(
+ 0n 0 2.475n 0 2.525n {vdd} 3.475n {vdd} 3.525n 0 5.475n 0 5.525n {vdd} 6.475n {vdd}
+ 6.525n 0 8.475n 0 8.525n {vdd} 11.475n {vdd} 11.525n 0 14.475n 0 14.525n {vdd} 15.475n {vdd}
+ 15.525n 0 18.475n 0 18.525n {vdd} 19.475n {vdd} 19.525n 0 22.475n 0 22.525n {vdd} 23.475n {vdd}
+ 23.525n 0 26.475n 0 26.525n {vdd} 27.475n {vdd} 27.525n 0 30.475n 0 30.525n {vdd} 31.475n {vdd}
+ 31.525n 0 34.475n 0 34.525n {vdd} 35.475n {vdd} 35.525n 0)
Vm1 m1_src 0 pwl(
+ 0n 0 2.475n 0 2.525n {vdd} 3.475n {vdd} 3.525n 0 5.475n 0 5.525n {vdd} 6.475n {vdd}
+ 6.525n 0 8.475n 0 8.525n {vdd} 11.475n {vdd} 11.525n 0 13.475n 0 13.525n {vdd} 16.475n {vdd}
+ 16.525n 0 17.475n 0 17.525n {vdd} 20.475n {vdd} 20.525n 0 21.475n 0 21.525n {vdd} 24.475n {vdd}
+ 24.525n 0 25.475n 0 25.525n {vdd} 28.475n {vdd} 28.525n 0 29.475n 0 29.525n {vdd} 32.475n {vdd}
+ 32.525n 0 33.475n 0 33.525n {vdd} 36.475n {vdd} 36.525n 0)
Vm2 m2_src 0 pwl(
+ 0n 0 2.475n 0 2.525n {vdd} 3.475n {vdd} 3.525n 0 5.475n 0 5.525n {vdd} 6.475n {vdd}
+ 6.525n 0 8.475n 0 8.525n {vdd} 11.475n {vdd} 11.525n 0 14.475n 0 14.525n {vdd} 15.475n {vdd}
+ 15.525n 0 18.475n 0 18.525n {vdd} 19.475n {vdd} 19.525n 0 22.475n 0 22.525n {vdd} 23.475n {vdd}
+ 23.525n 0 26.475n 0 26.525n {vdd} 27.475n {vdd} 27.525n 0 30.475n 0 30.525n {vdd} 31.475n {vdd}
+ 31.525n 0 34.475n 0 34.525n {vdd} 35.475n {vdd} 35.525n 0)
Vm3 m3_src 0 pwl(
+ 0n 0 2.475n 0 2.525n {vdd} 3.475n {vdd} 3.525n 0 5.475n 0 5.525n {vdd} 6.475n {vdd}
+ 6.525n 0 8.475n 0 8.525n {vdd} 11.475n {vdd} 11.525n 0 13.475n 0 13.525n {vdd} 16.475n {vdd}
+ 16.525n 0 17.475n 0 17.525n {vdd} 20.475n {vdd} 20.525n 0 21.475n 0 21.525n {vdd} 24.475n {vdd}
+ 24.525n 0 25.475n 0 25.525n {vdd} 28.475n {vdd} 28.525n 0 29.475n 0 29.525n {vdd} 32.475n {vdd}
+ 32.525n 0 33.475n 0 33.525n {vdd} 36.475n {vdd} 36.525n 0)
Vm4 m4_src 0 pwl(
+ 0n 0 2.475n 0 2.525n {vdd} 3.475n {vdd} 3.525n 0 5.475n 0 5.525n {vdd} 6.475n {vdd}
+ 6.525n 0 8.475n 0 8.525n {vdd} 11.475n {vdd} 11.525n 0 13.475n 0 13.525n {vdd} 16.475n {vdd}
+ 16.525n 0 17.475n 0 17.525n {vdd} 20.475n {vdd} 20.525n 0 21.475n 0 21.525n {vdd} 24.475n {vdd}
+ 24.525n 0 25.475n 0 25.525n {vdd} 28.475n {vdd} 28.525n 0 29.475n 0 29.525n {vdd} 32.475n {vdd}
+ 32.525n 0 33.475n 0 33.525n {vdd} 36.475n {vdd} 36.525n 0)
Vm5 m5_src 0 pwl(
+ 0n 0 2.475n 0 2.525n {vdd} 3.475n {vdd} 3.525n 0 5.475n 0 5.525n {vdd} 6.475n {vdd}
+ 6.525n 0 8.475n 0 8.525n {vdd} 11.475n {vdd} 11.525n 0 14.475n 0 14.525n {vdd} 15.475n {vdd}
+ 15.525n 0 18.475n 0 18.525n {vdd} 19.475n {vdd} 19.525n 0 22.475n 0 22.525n {vdd} 23.475n {vdd}
+ 23.525n 0 26.475n 0 26.525n {vdd} 27.475n {vdd} 27.525n 0 30.475n 0 30.525n {vdd} 31.475n {vdd}
+ 31.525n 0 34.475n 0 34.525n {vdd} 35.475n {vdd} 35.525n 0)
Vm6 m6_src 0 pwl(
+ 0n 0 2.475n 0 2.525n {vdd} 3.475n {vdd} 3.525n 0 5.475n 0 5.525n {vdd} 6.475n {vdd}
+ 6.525n 0 8.475n 0 8.525n {vdd} 11.475n {vdd} 11.525n 0 13.475n 0 13.525n {vdd} 16.475n {vdd}
+ 16.525n 0 17.475n 0 17.525n {vdd} 20.475n {vdd} 20.525n 0 21.475n 0 21.525n {vdd} 24.475n {vdd}
+ 24.525n 0 25.475n 0 25.525n {vdd} 28.475n {vdd} 28.525n 0 29.475n 0 29.525n {vdd} 32.475n {vdd}
+ 32.525n 0 33.475n 0 33.525n {vdd} 36.475n {vdd} 36.525n 0)
Vs s_src 0 pwl(
+ 0n 0 4.475n 0 4.525n {vdd} 7.475n {vdd} 7.525n 0 9.475n 0 9.525n {vdd} 10.475n {vdd}
+ 10.525n 0 16.475n 0 16.525n {vdd} 20.475n {vdd} 20.525n 0 24.475n 0 24.525n {vdd} 28.475n {vdd}
+ 28.525n 0 32.475n 0 32.525n {vdd} 36.475n {vdd} 36.525n 0)

* nco output impedance
Rm0 m0_src m0 1k
Rm1 m1_src m1 1k
Rm2 m2_src m2 1k
Rm3 m3_src m3 1k
Rm4 m4_src m4 1k
Rm5 m5_src m5 1k
Rm6 m6_src m6 1k
Rs s_src s 1k

* switch loads, one instance per slice switch
.subckt swn1 g sd b
XM sd g sd b sg13_lv_nmos w=2u l=0.13u
.ends swn1
.subckt swn2 g sd b
X1 g sd b swn1
X2 g sd b swn1
.ends swn2
.subckt swn4 g sd b
X1 g sd b swn2
X2 g sd b swn2
.ends swn4
.subckt swn8 g sd b
X1 g sd b swn4
X2 g sd b swn4
.ends swn8
.subckt swn16 g sd b
X1 g sd b swn8
X2 g sd b swn8
.ends swn16
.subckt swn32 g sd b
X1 g sd b swn16
X2 g sd b swn16
.ends swn32
.subckt swn64 g sd b
X1 g sd b swn32
X2 g sd b swn32
.ends swn64

.subckt swp1 g sd b
XM sd g sd b sg13_lv_pmos w=4u l=0.13u
.ends swp1
.subckt swp2 g sd b
X1 g sd b swp1
X2 g sd b swp1
.ends swp2
.subckt swp4 g sd b
X1 g sd b swp2
X2 g sd b swp2
.ends swp4
.subckt swp8 g sd b
X1 g sd b swp4
X2 g sd b swp4
.ends swp8
.subckt swp16 g sd b
X1 g sd b swp8
X2 g sd b swp8
.ends swp16
.subckt swp32 g sd b
X1 g sd b swp16
X2 g sd b swp16
.ends swp32
.subckt swp64 g sd b
X1 g sd b swp32
X2 g sd b swp32
.ends swp64

* drivers, loads and wire, 0.2 fF/um over 100 um plus 8 um per slice
Xdrv0 m0 s clk en_p0 en_n0 en_d0 en_p_b0 en_n_b0 en_d_b0 vddd vssd driver_1
XLen_p0 en_p0 vsn 0 swn1
XLen_n0 en_n0 vsn 0 swn1
XLen_d0 en_d0 vsn 0 swn1
XLen_p_b0 en_p_b0 vsp vdda swp1
XLen_n_b0 en_n_b0 vsp vdda swp1
XLen_d_b0 en_d_b0 vsp vdda swp1
Cwire_en_p0 en_p0 0 21.6f
Cwire_en_n0 en_n0 0 21.6f
Cwire_en_d0 en_d0 0 21.6f
Cwire_en_p_b0 en_p_b0 0 21.6f
Cwire_en_n_b0 en_n_b0 0 21.6f
Cwire_en_d_b0 en_d_b0 0 21.6f

Xdrv1 m1 s clk en_p1 en_n1 en_d1 en_p_b1 en_n_b1 en_d_b1 vddd vssd driver_2
XLen_p1 en_p1 vsn 0 swn2
XLen_n1 en_n1 vsn 0 swn2
XLen_d1 en_d1 vsn 0 swn2
XLen_p_b1 en_p_b1 vsp vdda swp2
XLen_n_b1 en_n_b1 vsp vdda swp2
XLen_d_b1 en_d_b1 vsp vdda swp2
Cwire_en_p1 en_p1 0 23.2f
Cwire_en_n1 en_n1 0 23.2f
Cwire_en_d1 en_d1 0 23.2f
Cwire_en_p_b1 en_p_b1 0 23.2f
Cwire_en_n_b1 en_n_b1 0 23.2f
Cwire_en_d_b1 en_d_b1 0 23.2f

Xdrv2 m2 s clk en_p2 en_n2 en_d2 en_p_b2 en_n_b2 en_d_b2 vddd vssd driver_4
XLen_p2 en_p2 vsn 0 swn4
XLen_n2 en_n2 vsn 0 swn4
XLen_d2 en_d2 vsn 0 swn4
XLen_p_b2 en_p_b2 vsp vdda swp4
XLen_n_b2 en_n_b2 vsp vdda swp4
XLen_d_b2 en_d_b2 vsp vdda swp4
Cwire_en_p2 en_p2 0 26.4f
Cwire_en_n2 en_n2 0 26.4f
Cwire_en_d2 en_d2 0 26.4f
Cwire_en_p_b2 en_p_b2 0 26.4f
Cwire_en_n_b2 en_n_b2 0 26.4f
Cwire_en_d_b2 en_d_b2 0 26.4f

Xdrv3 m3 s clk en_p3 en_n3 en_d3 en_p_b3 en_n_b3 en_d_b3 vddd vssd driver_8
XLen_p3 en_p3 vsn 0 swn8
XLen_n3 en_n3 vsn 0 swn8
XLen_d3 en_d3 vsn 0 swn8
XLen_p_b3 en_p_b3 vsp vdda swp8
XLen_n_b3 en_n_b3 vsp vdda swp8
XLen_d_b3 en_d_b3 vsp vdda swp8
Cwire_en_p3 en_p3 0 32.8f
Cwire_en_n3 en_n3 0 32.8f
Cwire_en_d3 en_d3 0 32.8f
Cwire_en_p_b3 en_p_b3 0 32.8f
Cwire_en_n_b3 en_n_b3 0 32.8f
Cwire_en_d_b3 en_d_b3 0 32.8f

Xdrv4 m4 s clk en_p4 en_n4 en_d4 en_p_b4 en_n_b4 en_d_b4 vddd vssd driver_16
XLen_p4 en_p4 vsn 0 swn16
XLen_n4 en_n4 vsn 0 swn16
XLen_d4 en_d4 vsn 0 swn16
XLen_p_b4 en_p_b4 vsp vdda swp16
XLen_n_b4 en_n_b4 vsp vdda swp16
XLen_d_b4 en_d_b4 vsp vdda swp16
Cwire_en_p4 en_p4 0 45.6f
Cwire_en_n4 en_n4 0 45.6f
Cwire_en_d4 en_d4 0 45.6f
Cwire_en_p_b4 en_p_b4 0 45.6f
Cwire_en_n_b4 en_n_b4 0 45.6f
Cwire_en_d_b4 en_d_b4 0 45.6f

Xdrv5 m5 s clk en_p5 en_n5 en_d5 en_p_b5 en_n_b5 en_d_b5 vddd vssd driver_32
XLen_p5 en_p5 vsn 0 swn32
XLen_n5 en_n5 vsn 0 swn32
XLen_d5 en_d5 vsn 0 swn32
XLen_p_b5 en_p_b5 vsp vdda swp32
XLen_n_b5 en_n_b5 vsp vdda swp32
XLen_d_b5 en_d_b5 vsp vdda swp32
Cwire_en_p5 en_p5 0 71.2f
Cwire_en_n5 en_n5 0 71.2f
Cwire_en_d5 en_d5 0 71.2f
Cwire_en_p_b5 en_p_b5 0 71.2f
Cwire_en_n_b5 en_n_b5 0 71.2f
Cwire_en_d_b5 en_d_b5 0 71.2f

Xdrv6 m6 s clk en_p6 en_n6 en_d6 en_p_b6 en_n_b6 en_d_b6 vddd vssd driver_64
XLen_p6 en_p6 vsn 0 swn64
XLen_n6 en_n6 vsn 0 swn64
XLen_d6 en_d6 vsn 0 swn64
XLen_p_b6 en_p_b6 vsp vdda swp64
XLen_n_b6 en_n_b6 vsp vdda swp64
XLen_d_b6 en_d_b6 vsp vdda swp64
Cwire_en_p6 en_p6 0 122.4f
Cwire_en_n6 en_n6 0 122.4f
Cwire_en_d6 en_d6 0 122.4f
Cwire_en_p_b6 en_p_b6 0 122.4f
Cwire_en_n_b6 en_n_b6 0 122.4f
Cwire_en_d_b6 en_d_b6 0 122.4f

.options method=gear reltol=1e-4
.control
op
let vthn = @n.xprn.nsg13_lv_nmos[vth]
let vthp = @n.xprp.nsg13_lv_pmos[vth]
set vthn = "$&vthn"
set vthp = "$&vthp"

save v(clk_in) v(vdda) i(Vddd_src)
save v(en_p0) v(en_n0) v(en_d0) v(en_p_b0) v(en_n_b0) v(en_d_b0) v(en_p1) v(en_n1) v(en_d1)
save v(en_p_b1) v(en_n_b1) v(en_d_b1) v(en_p2) v(en_n2) v(en_d2) v(en_p_b2) v(en_n_b2) v(en_d_b2)
save v(en_p3) v(en_n3) v(en_d3) v(en_p_b3) v(en_n_b3) v(en_d_b3) v(en_p4) v(en_n4) v(en_d4)
save v(en_p_b4) v(en_n_b4) v(en_d_b4) v(en_p5) v(en_n5) v(en_d5) v(en_p_b5) v(en_n_b5) v(en_d_b5)
save v(en_p6) v(en_n6) v(en_d6) v(en_p_b6) v(en_n_b6) v(en_d_b6)
tran 10p 38n

let vddv = v(vdda)[0]
let half = vddv/2
let thn = 0.15 + $vthn
let thp = vddv - 0.15 - $vthp
let fail = 0
let on_min = 1e9
let on_max = -1e9
let off_min = 1e9
let off_max = -1e9
let mirror_ps = 0
let margin = 1e9
let bump = 0
foreach k 0 1 2 3 4 5 6
  foreach net en_p en_n en_d en_p_b en_n_b en_d_b
    let sum_{$net}{$k}_rise = 0
    let sum_{$net}{$k}_fall = 0
    let cnt_{$net}{$k}_rise = 0
    let cnt_{$net}{$k}_fall = 0
  end
end

* events: edges 3 to 12 of the directed part and the second FCW 128 period
foreach e 3 4 5 6 7 8 9 10 11 12 21 22 23 24 25 26 27 28
  let tlo = $e*1n - 0.3n
  let thi = $e*1n + 0.3n
  let te = -1
  meas tran te when v(clk_in)=$&half rise=1 from=$&tlo to=$&thi > /dev/null
  if te lt 0
    echo "Error: no clock edge near $e ns"
    let fail = 1
  end
  let tend = te + 0.9n

  foreach k 0 1 2 3 4 5 6
    * delay of every net that switches
    let index = 0
    let moved_n = 0
    let moved_p = 0
    foreach net en_p en_n en_d en_p_b en_n_b en_d_b
      let index = index + 1
      meas tran va find v({$net}$k) at=$&te > /dev/null
      meas tran vb find v({$net}$k) at=$&tend > /dev/null
      if abs(vb - va) gt half
        let tx = -1
        meas tran tx when v({$net}$k)=$&half cross=1 from=$&te to=$&tend > /dev/null
        if tx lt 0
          echo "Error: no crossing on {$net}$k after edge $e"
          let fail = 1
        end
        let d = (tx - te)*1e12
        let t_$net = d
        let rose_$net = vb gt va
        if vb gt va
          let sum_{$net}{$k}_rise = sum_{$net}{$k}_rise + d
          let cnt_{$net}{$k}_rise = cnt_{$net}{$k}_rise + 1
          let going_on = index lt 4
        else
          let sum_{$net}{$k}_fall = sum_{$net}{$k}_fall + d
          let cnt_{$net}{$k}_fall = cnt_{$net}{$k}_fall + 1
          let going_on = index gt 3
        end
        if going_on
          let on_min = min(on_min, d)
          let on_max = max(on_max, d)
        else
          let off_min = min(off_min, d)
          let off_max = max(off_max, d)
        end
        if index lt 4
          let moved_n = moved_n + 1
          if moved_n eq 1
            set first_n = $net
          else
            set second_n = $net
          end
        else
          let moved_p = moved_p + 1
          if moved_p eq 1
            set first_p = $net
          else
            set second_p = $net
          end
        end
      else
        * bump on a held net, from a decode runt or supply bounce
        if va lt half
          meas tran peak max v({$net}$k) from=$&te to=$&tend > /dev/null
          let bump = max(bump, peak)
        else
          meas tran peak min v({$net}$k) from=$&te to=$&tend > /dev/null
          let bump = max(bump, vddv - peak)
        end
      end
    end

    * steering pairs: each side either swaps two nets or none
    * The gates of a pair cross at one level, which must turn both switches on (above the
    * switch source plus vth for nmos, below it for pmos).
    if moved_n eq 2
      let mirror_ps = max(mirror_ps, abs(t_$first_n - t_$second_n))
      let gap = v({$first_n}$k) - v({$second_n}$k)
      let tc = -1
      meas tran tc when gap=0 cross=1 from=$&te to=$&tend > /dev/null
      meas tran level find v({$first_n}$k) at=$&tc > /dev/null
      let margin = min(margin, level - thn)
      if (tc lt 0) | (rose_$first_n eq rose_$second_n)
        echo "Error: bit $k after edge $e has no nmos steering crossing"
        let fail = 1
      end
    end
    if moved_p eq 2
      let mirror_ps = max(mirror_ps, abs(t_$first_p - t_$second_p))
      let gap = v({$first_p}$k) - v({$second_p}$k)
      let tc = -1
      meas tran tc when gap=0 cross=1 from=$&te to=$&tend > /dev/null
      meas tran level find v({$first_p}$k) at=$&tc > /dev/null
      let margin = min(margin, thp - level)
      if (tc lt 0) | (rose_$first_p eq rose_$second_p)
        echo "Error: bit $k after edge $e has no pmos steering crossing"
        let fail = 1
      end
    end
    if (moved_n eq 1) | (moved_p eq 1) | (moved_n gt 2) | (moved_p gt 2) | (moved_n ne moved_p)
      echo "Error: bit $k after edge $e does not swap one pair on each side"
      let fail = 1
    end
  end
end

* mean delay of every net in both directions
foreach k 0 1 2 3 4 5 6
  foreach net en_p en_n en_d en_p_b en_n_b en_d_b
    foreach dir rise fall
      let count = cnt_{$net}{$k}_$dir
      if count eq 0
        echo "Error: {$net}$k has no $dir edge"
        let fail = 1
      else
        let delay_{$net}{$k}_{$dir}_ps = sum_{$net}{$k}_$dir / cnt_{$net}{$k}_$dir
        print delay_{$net}{$k}_{$dir}_ps
      end
    end
  end
end

* figures
* Skew is the spread within the on-going edges (nmos nets rising, pmos nets falling) and
* within the off-going ones, over every bit and event. Mirror compares the two edges of
* each steering pair.
let skew_on_ps = on_max - on_min
let skew_off_ps = off_max - off_min
let skew_ps = max(skew_on_ps, skew_off_ps)
let overlap_margin_mv = margin*1e3
let overlap_ok = margin gt 0
let hold_bump_mv = bump*1e3
let switch_threshold_n = thn
let switch_threshold_p = thp
meas tran supply avg i(Vddd_src) from=20.5n to=36.5n > /dev/null
let driver_power_mw = -supply*vddv*1e3
print skew_on_ps skew_off_ps skew_ps mirror_ps overlap_ok overlap_margin_mv hold_bump_mv
print switch_threshold_n switch_threshold_p driver_power_mw
if fail
  echo "Error: the edge measurement is incomplete"
end
.endc

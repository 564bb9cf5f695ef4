* Steering edges of the slice-switch drivers into the bank, in the whole mixer
.param vdd={vdd}
.include $ROOT/cells/driver.sp
.include $ROOT/cells/bank.sp
.include $ROOT/cells/mixer.sp
.include $ROOT/cells/slice.sp

* supplies, vddd through 0.5 ohm and 1 nH
VDDD vddd_pin 0 {vdd}
RDDD vddd_pin vddd_l 0.5
LDDD vddd_l vddd 1n
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VSSD vssd 0 0
VREF vref 0 {vdd/2}

* clock from 50 ohm with 50 ps edges, rising through vdd/2 at 1 ns, 2 ns, ...
VCLK clk_src 0 PULSE(0 {vdd} 0.975n 50p 50p 450p 1n)
RCLK clk_src clk 50

* nco clock input
XNNCO nco_clkb clk_nco 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPNCO nco_clkb clk_nco vddd vddd sg13_lv_pmos w=1u l=0.13u

* code sources, as benches/edges_codes.py prints them
VM0 m0_src 0 PWL(
+ 0n 0 4.275n 0 4.325n {vdd} 5.275n {vdd} 5.325n 0 8.275n 0 8.325n {vdd} 9.275n {vdd}
+ 9.325n 0 10.275n 0 10.325n {vdd} 14.275n {vdd} 14.325n 0)
VM1 m1_src 0 PWL(
+ 0n 0 3.275n 0 3.325n {vdd} 6.275n {vdd} 6.325n 0 7.275n 0 7.325n {vdd} 14.275n {vdd}
+ 14.325n 0)
VM2 m2_src 0 PWL(
+ 0n 0 4.275n 0 4.325n {vdd} 5.275n {vdd} 5.325n 0 8.275n 0 8.325n {vdd} 9.275n {vdd}
+ 9.325n 0 10.275n 0 10.325n {vdd} 14.275n {vdd} 14.325n 0)
VM3 m3_src 0 PWL(
+ 0n 0 3.275n 0 3.325n {vdd} 6.275n {vdd} 6.325n 0 7.275n 0 7.325n {vdd} 14.275n {vdd}
+ 14.325n 0)
VM4 m4_src 0 PWL(
+ 0n 0 3.275n 0 3.325n {vdd} 6.275n {vdd} 6.325n 0 7.275n 0 7.325n {vdd} 14.275n {vdd}
+ 14.325n 0)
VM5 m5_src 0 PWL(
+ 0n 0 4.275n 0 4.325n {vdd} 5.275n {vdd} 5.325n 0 8.275n 0 8.325n {vdd} 9.275n {vdd}
+ 9.325n 0 10.275n 0 10.325n {vdd} 14.275n {vdd} 14.325n 0)
VM6 m6_src 0 PWL(
+ 0n 0 3.275n 0 3.325n {vdd} 6.275n {vdd} 6.325n 0 7.275n 0 7.325n {vdd} 14.275n {vdd}
+ 14.325n 0)
VS s_src 0 PWL(
+ 0n 0 6.275n 0 6.325n {vdd} 11.275n {vdd} 11.325n 0 13.275n 0 13.325n {vdd} 15.275n {vdd}
+ 15.325n 0 17.275n 0 17.325n {vdd})

* nco output resistance, magnitude bits on code0 to code6 and the sign on code7
RM0 m0_src code0 1k
RM1 m1_src code1 1k
RM2 m2_src code2 1k
RM3 m3_src code3 1k
RM4 m4_src code4 1k
RM5 m5_src code5 1k
RM6 m6_src code6 1k
RS s_src code7 1k

* RF input at rest
RRF rf_in 0 50

XMIX rf_in out_p out_n vref clk code0 code1 code2 code3 code4 code5 code6 code7
+ clk_nco vdda vssa vddd vssd mixer

* switch threshold probes
* A switch conducts once its gate passes its source (the gm drain) by its threshold. A probe
* slice on the bank's bias nets, steered to vref, gives that source voltage, and each probe
* device copies it and reports the threshold there. The sum is the level at which the
* measurement times the make before break.
XPROBE xmix.g vref vref vdda 0 0 vdda xmix.vcn xmix.vcp vdda 0 slice
BPRN prn 0 V=v(xprobe.gn)
XPRN prn vdda prn 0 sg13_lv_nmos w=2u l=0.13u
BPRP prp 0 V=v(xprobe.gp)
XPRP prp 0 prp vdda sg13_lv_pmos w=2u l=0.13u

* Every flop starts at code +0, the state that reset leaves, held until the first clock edge
.param hold_code=0 hold_sign=0 hold_fade=30p
.include $ROOT/benches/hold.inc

.options method=gear klu
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let switch_level_n = v(prn) + abs(@n.xprn.nsg13_lv_nmos[vth])
let switch_level_p = v(prp) - abs(@n.xprp.nsg13_lv_pmos[vth])
echo "switch_level_n = $&switch_level_n"
echo "switch_level_p = $&switch_level_p"

* clock, supply and the 36 switch-gate nets
save v(clk) v(vddd) i(vddd)
save v(xmix.en_p0) v(xmix.en_n0) v(xmix.en_p_b0) v(xmix.en_n_b0)
save v(xmix.en_p1) v(xmix.en_n1) v(xmix.en_p_b1) v(xmix.en_n_b1)
save v(xmix.en_p2) v(xmix.en_n2) v(xmix.en_p_b2) v(xmix.en_n_b2)
save v(xmix.en_p3) v(xmix.en_n3) v(xmix.en_p_b3) v(xmix.en_n_b3)
save v(xmix.en_p4) v(xmix.en_n4) v(xmix.en_p_b4) v(xmix.en_n_b4)
save v(xmix.en_p5) v(xmix.en_n5) v(xmix.en_p_b5) v(xmix.en_n_b5)
save v(xmix.en_p6) v(xmix.en_n6) v(xmix.en_p_b6) v(xmix.en_n_b6)
save v(xmix.en_pha) v(xmix.en_nha) v(xmix.en_p_bha) v(xmix.en_n_bha)
save v(xmix.en_phb) v(xmix.en_nhb) v(xmix.en_p_bhb) v(xmix.en_n_bhb)
tran 2p 19.8n 0 10p

wrdata edges.txt v(clk) v(vddd) i(vddd) v(xmix.en_p0) v(xmix.en_n0) v(xmix.en_p_b0) v(xmix.en_n_b0) v(xmix.en_p1) v(xmix.en_n1) v(xmix.en_p_b1) v(xmix.en_n_b1) v(xmix.en_p2) v(xmix.en_n2) v(xmix.en_p_b2) v(xmix.en_n_b2) v(xmix.en_p3) v(xmix.en_n3) v(xmix.en_p_b3) v(xmix.en_n_b3) v(xmix.en_p4) v(xmix.en_n4) v(xmix.en_p_b4) v(xmix.en_n_b4) v(xmix.en_p5) v(xmix.en_n5) v(xmix.en_p_b5) v(xmix.en_n_b5) v(xmix.en_p6) v(xmix.en_n6) v(xmix.en_p_b6) v(xmix.en_n_b6) v(xmix.en_pha) v(xmix.en_nha) v(xmix.en_p_bha) v(xmix.en_n_bha) v(xmix.en_phb) v(xmix.en_nhb) v(xmix.en_p_bhb) v(xmix.en_n_bhb)
.endc
.end

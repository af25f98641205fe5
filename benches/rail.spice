* rail: nest-boost enable, regulation, disable and standby
* ---------------------------------------------------------------------------
* rail.spice: whole-rail testbench, transistors and std cells
* ---------------------------------------------------------------------------
.param iload=10u pdis=0 ten=5u

.include $ROOT/spice/nest_boost.spice
.include $ROOT/build/seq/nb_seq.spice

* Supplies and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vss     vss 0 0
vref    vref_src 0 1.2
rref    vref_src vref 10k

* Clock, reset, enable and test pin
vclk    clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk    clk_src clk 500
vrst    rst_src 0 pwl(0 0 0.2u 0 0.205u {vdd})
rrst    rst_src rst_n 1k
ven     en_src 0 pwl(0 0 {ten} 0 {ten+5n} {vdd} {ten+35u} {vdd} {ten+35u+5n} 0)
ren     en_src en 1k
vpdis   pdis_src 0 {pdis*vdd}
rpdis   pdis_src pdis 1k

* Load: 50 pF and a sink that follows EN
cload   vout 0 50p
vmeter  vout vout_load 0
iload   vout_load 0 pwl(0 0 {ten} 0 {ten+5n} {iload} {ten+35u} {iload} {ten+35u+5n} 0)

* Window markers for the control section
vmark_en   mark_en   0 {ten}
vmark_load mark_load 0 {iload}

xnb vdd vss clk rst_n en vref pdis vout ready nest_boost

* EN rises at 5 us, once the exit that follows reset has ended in standby.
* The step is held to 2 ns, as in the re-enable and reset decks. The flops
* can still take their opposite state in a step just after PUMP falls, with
* 5 ns and with 2 ns (design note 6.7).
* xmu = 0.45 damps the trapezoidal rule. At the plain 0.5 every logic node of
* the transistor sequencer rang from step to step by about 40 uV, never
* decaying, and a flop now and then jumped to its other state within one
* step, with its clock stopped and its input steady (design note 6.4).
* With xmu = 0.3 the sequencer's state was lost more often, not less
* (design note 6.6).
.options klu xmu=0.45
.tran 10n {ten+45u} 0 2n

* Saved nets: figures, then every 5 V device terminal for the stress routine
.save v(vout) v(vdd) v(vdd_src) v(en) v(ready) i(vsupply) i(vmeter) v(mark_en)
.save v(xnb.pump) v(xnb.tap) v(xnb.ph1) v(xnb.ph2) v(xnb.pre_n) v(xnb.pre_o)
.include $ROOT/benches/rail_saves.spice

.control
set num_threads=1
run
write rail.raw

* Windows
let ten = v(mark_en)[0]
let t_reg_start = ten + 15u
let t_reg_end   = ten + 35u
let t_off       = ten + 35u
let t_sb_start  = ten + 41u
let t_sb_end    = ten + 45u
let vdd_level   = v(vdd_src)[0]

* Regulation
meas tran vout_avg avg v(vout) from=$&t_reg_start to=$&t_reg_end
meas tran vout_max max v(vout) from=$&t_reg_start to=$&t_reg_end
meas tran vout_min min v(vout) from=$&t_reg_start to=$&t_reg_end
let ripple = (vout_max - vout_min)*1000
echo "vout_mean_v = $&vout_avg"
echo "ripple_mv = $&ripple"

* Start-up
let t_en_mid = ten + 2.5n
meas tran t_reach when v(vout)=5.76 rise=1 from=$&ten
let settle = (t_reach - t_en_mid)*1e6
echo "t_settle_us = $&settle"

* Discharge to VDD + 0.2 V
let v_done = vdd_level + 0.2
let t_off_mid = t_off + 2.5n
meas tran t_done when v(vout)=$&v_done fall=last
let discharge = (t_done - t_off_mid)*1e6
echo "t_discharge_us = $&discharge"

* Supply current and efficiency
meas tran idd_avg avg i(vsupply) from=$&t_reg_start to=$&t_reg_end
meas tran isb_avg avg i(vsupply) from=$&t_sb_start to=$&t_sb_end
let idd = -idd_avg*1e6
let isb = -isb_avg*1e6
echo "idd_ua = $&idd"
echo "istandby_ua = $&isb"
let p_in_wave = -v(vdd_src)*i(vsupply)
let p_out_wave = v(vout)*i(vmeter)
meas tran p_in avg p_in_wave from=$&t_reg_start to=$&t_reg_end
meas tran p_out avg p_out_wave from=$&t_reg_start to=$&t_reg_end
let efficiency = 100*p_out/p_in
echo "efficiency_pct = $&efficiency"

* Pump bursts in the regulated window
let up = v(xnb.pump) gt 0.9
let window = (time ge t_reg_start) and (time le t_reg_end)
let points = length(up)
let rises = up[1,points-1] * (1 - up[0,points-2]) * window[1,points-1]
let bursts = mean(rises)*length(rises)
echo "pump_bursts = $&bursts"

* Stage outputs above VDD in standby
meas tran v1_sb max v(xnb.xpump.v1) from=$&t_sb_start to=$&t_sb_end
meas tran v2_sb max v(xnb.xpump.v2) from=$&t_sb_start to=$&t_sb_end
meas tran v3_sb max v(xnb.xpump.v3) from=$&t_sb_start to=$&t_sb_end
meas tran vo_sb max v(vout) from=$&t_sb_start to=$&t_sb_end
let stage_high = vecmax(v1_sb)
if v2_sb > stage_high
  let stage_high = v2_sb
end
if v3_sb > stage_high
  let stage_high = v3_sb
end
if vo_sb > stage_high
  let stage_high = vo_sb
end
let standby_excess = (stage_high - vdd_level)*1000
echo "standby_stage_excess_mv = $&standby_excess"
.endc
.end

* rail: nest-boost enable, regulation, disable and standby
* ---------------------------------------------------------------------------
* rail.spice: whole-rail testbench, co-simulated sequencer
* ---------------------------------------------------------------------------
* tools/rail_bench.tcl runs this deck, the stress routine and the logic deck
* at one corner and sample, and adds the logic's own current.
.param iload=10u pdis=0 ten=5u

.include $ROOT/spice/nest_boost.spice
.include $ROOT/spice/nb_seq_cosim.spice

* --------------------------------------------------------------- supplies
vsupply  vdd_src   0         {vdd}
rsupply  vdd_src   vdd       1
vss      vss       0         0
vref     vref_src  0         1.2
rref     vref_src  vref      10k

* --------------------------------------------------------------- clock, reset, enable, test pin
vclk     clk_src   0         pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk     clk_src   clk       500
vrst     rst_src   0         pwl(0 0 0.2u 0 0.205u {vdd})
rrst     rst_src   rst_n     1k
ven      en_src    0         pwl(0 0 {ten} 0 {ten+5n} {vdd} {ten+35u} {vdd} {ten+35u+5n} 0)
ren      en_src    en        1k
vpdis    pdis_src  0         {pdis*vdd}
rpdis    pdis_src  pdis      1k

* --------------------------------------------------------------- load
* 50 pF and a sink that follows EN
cload    vout      0         50p
vmeter   vout      vout_load 0
iload    vout_load 0         pwl(0 0 {ten} 0 {ten+5n} {iload} {ten+35u} {iload} {ten+35u+5n} 0)

* --------------------------------------------------------------- markers
vmark_en   mark_en   0       {ten}
vmark_load mark_load 0       {iload}

* --------------------------------------------------------------- rail
xnb      vdd vss clk rst_n en vref pdis vout ready nest_boost

* EN rises at 5 us, once the exit that follows reset has ended in standby.
* The step is held to 2 ns: with a free step the ripple read 6% high. The
* Gear rule damps the ringing that threw a clock driver node past the rails
* under the trapezoidal rule (design note 6.9).
.options klu method=gear
.tran 10n {ten+45u} 0 2n

* --------------------------------------------------------------- saves
* Figures, then every device terminal for the stress routine
.save v(vout) v(vdd) v(vdd_src) v(en) v(ready) i(vsupply) i(vmeter) v(mark_en)
.save v(xnb.pump) v(xnb.tap) v(xnb.ph1) v(xnb.ph2) v(xnb.pre_n) v(xnb.pre_o)
.include $ROOT/benches/rail_saves.spice

.control
set num_threads=1
* Any XSPICE device would lower trtol to 1 for the whole circuit.
set xtrtol=7
run
write rail.raw

* --------------------------------------------------------------- windows
let ten         = v(mark_en)[0]
let t_reg_start = ten + 15u
let t_reg_end   = ten + 35u
let t_off       = ten + 35u
let t_sb_start  = ten + 41u
let t_sb_end    = ten + 45u
let vdd_level   = v(vdd_src)[0]
let t_off_mid   = t_off + 2.5n
let t_off_us    = t_off_mid*1e6
let t_sb_us     = t_sb_start*1e6
let t_sb_end_us = t_sb_end*1e6
echo "t_off_us = $&t_off_us"
echo "t_standby_us = $&t_sb_us"
echo "t_standby_end_us = $&t_sb_end_us"

* --------------------------------------------------------------- regulation
meas tran vout_avg avg v(vout) from=$&t_reg_start to=$&t_reg_end
meas tran vout_max max v(vout) from=$&t_reg_start to=$&t_reg_end
meas tran vout_min min v(vout) from=$&t_reg_start to=$&t_reg_end
let ripple = (vout_max - vout_min)*1000
echo "vout_mean_v = $&vout_avg"
echo "ripple_mv = $&ripple"

* --------------------------------------------------------------- start-up
let t_en_mid = ten + 2.5n
meas tran t_reach when v(vout)=5.76 rise=1 from=$&ten
let settle = (t_reach - t_en_mid)*1e6
echo "t_settle_us = $&settle"

* --------------------------------------------------------------- discharge to VDD + 0.2 V
let v_done = vdd_level + 0.2
meas tran t_done when v(vout)=$&v_done fall=last
let discharge = (t_done - t_off_mid)*1e6
echo "t_discharge_us = $&discharge"

* --------------------------------------------------------------- analog supply current and power
meas tran idd_avg avg i(vsupply) from=$&t_reg_start to=$&t_reg_end
meas tran isb_avg avg i(vsupply) from=$&t_sb_start to=$&t_sb_end
let idd = -idd_avg*1e6
let isb = -isb_avg*1e6
echo "idd_analog_ua = $&idd"
echo "istandby_analog_ua = $&isb"
let p_in_wave  = -v(vdd_src)*i(vsupply)
let p_out_wave = v(vout)*i(vmeter)
meas tran p_in  avg p_in_wave  from=$&t_reg_start to=$&t_reg_end
meas tran p_out avg p_out_wave from=$&t_reg_start to=$&t_reg_end
let p_in_uw  = p_in*1e6
let p_out_uw = p_out*1e6
echo "power_in_analog_uw = $&p_in_uw"
echo "power_out_uw = $&p_out_uw"

* --------------------------------------------------------------- pump bursts in the regulated window
let half   = vdd_level/2
let up     = v(xnb.pump) gt half
let window = (time ge t_reg_start) and (time le t_reg_end)
let points = length(up)
let rises  = up[1,points-1] * (1 - up[0,points-2]) * window[1,points-1]
let bursts = mean(rises)*length(rises)
echo "pump_bursts = $&bursts"

* --------------------------------------------------------------- both phases high
* The lower phase stands above VDD/2 only while both do. Its crossings are
* interpolated between time points and the time is summed over the run.
let both    = (v(xnb.ph1) + v(xnb.ph2) - abs(v(xnb.ph1) - v(xnb.ph2)))/2
let low_end = both[0,points-2]
let top_end = both[1,points-1]
let t_start = time[0,points-2]
let span    = top_end - low_end + (top_end eq low_end)
let crossed = t_start + (half - low_end)*(time[1,points-1] - t_start)/span
let both_up = (low_end le half)*(top_end gt half)
let both_dn = (low_end gt half)*(top_end le half)
let overlap = (mean(both_dn*crossed) - mean(both_up*crossed))*(points - 1)*1e9
echo "phase_overlap_ns = $&overlap"

* --------------------------------------------------------------- stage precharge commands while enabled
* CLOSE closes every stage's exit switches, so it must stay low from the
* first crossing of 5.76 V until EN falls.
let closed   = v(xnb.xpump.close) gt half
let enabled  = (time ge t_reach) and (time le t_off)
let closings = closed[1,points-1] * (1 - closed[0,points-2]) * enabled[1,points-1]
let close_rises = mean(closings)*length(closings)
echo "close_rises = $&close_rises"

* --------------------------------------------------------------- PUMP in standby
* A logic input between the rails draws current in its cell, which the
* bridge does not show.
let pump_low  = v(xnb.pump) lt half
let pump_rail_wave = pump_low*v(xnb.pump) + (1 - pump_low)*(v(vdd) - v(xnb.pump))
meas tran pump_rail max pump_rail_wave from=$&t_sb_start to=$&t_sb_end
echo "pump_standby_rail_v = $&pump_rail"

* --------------------------------------------------------------- stage outputs above VDD in standby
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

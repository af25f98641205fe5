* reset: nest-boost reset asserted while regulating
* ---------------------------------------------------------------------------
* reset.spice: whole-rail reset testbench, co-simulated sequencer
* ---------------------------------------------------------------------------
.param iload=10u ten=1u trst=12u

.include $ROOT/spice/nest_boost.spice
.include $ROOT/spice/nb_seq_cosim.spice

* --------------------------------------------------------------- supplies
vsupply  vdd_src   0         {vdd}
rsupply  vdd_src   vdd       1
vss      vss       0         0
vref     vref_src  0         1.2
rref     vref_src  vref      10k

* --------------------------------------------------------------- clock and reset
* RST_N is asserted at trst with EN still high, and EN falls while RST_N is
* low. A reset released with EN high would restart the rail and leave the
* divider on.
vclk     clk_src   0         pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk     clk_src   clk       500
vrst     rst_src   0         pwl(0 0 0.2u 0 0.205u {vdd} {trst} {vdd} {trst+5n} 0
+                                {trst+1u} 0 {trst+1u+5n} {vdd})
rrst     rst_src   rst_n     1k
vpdis    pdis_src  0         0
rpdis    pdis_src  pdis      1k

* --------------------------------------------------------------- enable
ven      en_src    0         pwl(0 0 {ten} 0 {ten+5n} {vdd} {trst+0.5u} {vdd} {trst+0.5u+5n} 0)
ren      en_src    en        1k

* --------------------------------------------------------------- load
cload    vout      0         50p
bload    vout      0         i = {iload} * v(en_src) / {vdd}

* --------------------------------------------------------------- markers
vmark    mark_rst  0         {trst}

* --------------------------------------------------------------- rail
xnb      vdd vss clk rst_n en vref pdis vout ready nest_boost

* Gear rule, as in the rail testbench (design note 6.9)
.options klu method=gear
* The maximum step is 2 ns, as in the rail and re-enable testbenches.
.tran 10n {trst+7u} 0 2n

* --------------------------------------------------------------- saves
.save v(vout) v(vdd) v(vdd_src) v(rst_n) v(xnb.div_en) v(mark_rst)
.include $ROOT/benches/reset_saves.spice

.control
set num_threads=1
* Any XSPICE device would lower trtol to 1 for the whole circuit.
set xtrtol=7
run
write reset.raw

let t_rst     = v(mark_rst)[0]
let vdd_level = v(vdd_src)[0]
let half      = vdd_level/2

* --------------------------------------------------------------- reset edges
foreach name t_assert t_release t_open vout_reset vout_open vdd_open
  let $name = -999
end
meas tran t_assert  when v(rst_n)=$&half fall=1 from=$&t_rst
meas tran t_release when v(rst_n)=$&half rise=1 from=$&t_rst
let ok = (t_assert gt -900) & (t_release gt -900)
if ok
  meas tran vout_reset find v(vout) at=$&t_assert
else
  echo "error: RST_N was not asserted and released after trst"
end

* --------------------------------------------------------------- divider opening
if ok
  meas tran t_open when v(xnb.div_en)=$&half fall=1 from=$&t_assert
end
if t_open gt -900
  meas tran vout_open find v(vout) at=$&t_open
  meas tran vdd_open  find v(vdd)  at=$&t_open
end

let ok = ok & (vout_reset gt -900) & (t_open gt -900) & (vout_open gt -900) & (vdd_open gt -900)
if ok
  let excess = vout_open - vdd_open
  let tail   = (t_open - t_release)*1e6
  echo "vout_reset_v = $&vout_reset"
  echo "t_tail_us = $&tail"
  echo "div_open_excess_v = $&excess"
else
  echo "error: DIV_EN did not fall after the reset"
end

* --------------------------------------------------------------- PUMP in standby
* From 0.5 us after the divider opens to the end of the run
if ok
  let t_sb_start = t_open + 0.5u
  let pump_low   = v(xnb.pump) lt half
  let pump_rail_wave = pump_low*v(xnb.pump) + (1 - pump_low)*(v(vdd) - v(xnb.pump))
  meas tran pump_rail max pump_rail_wave from=$&t_sb_start
  echo "pump_standby_rail_v = $&pump_rail"
end
.endc
.end

nb_comparator testbench
* ---------------------------------------------------------------------------
* comparator.spice: nb_comparator trip points, delays and currents
* ---------------------------------------------------------------------------

* ===========================================================================
* Levels at TAP
* ===========================================================================
* The divider's VOUT is driven at five times these levels.
.param vref      = 1.2
.param tap_high  = 1.22
.param tap_low   = 1.18
.param ramp_end  = 1.17
.param slope     = 48
* The trip placeholders are replaced by the measured trips before the step run.
.param trip_up   = 1.2025
.param trip_down = 1.1975
.param step_half = 5m
.param step_on   = 0

* ===========================================================================
* Supplies and sources
* ===========================================================================
vsupply    vdd_src   0         {vdd}
rsupply    vdd_src   vdd       1
* The load cells have their own supply, so icmp_ua holds the comparator alone.
vcells     vdd_cells 0         {vdd}
vreference vref_src  0         {vref}
rreference vref_src  inp       10k

venable    en_src    0         pwl(0 0  2u 0  2.005u {vdd}  52.5u {vdd}  52.505u 0)
renable    en_src    en        1k

* Trip sweep, then the falling ramp through the lower trip (slope in uV/ns)
vsweep     sweep_src 0         pwl(
+ 0                                   {vdd}
+ 2.2u                                {vdd}
+ 3u                                  {5*tap_high}
+ 8u                                  {5*tap_high}
+ 28u                                 {5*tap_low}
+ 48u                                 {5*tap_high}
+ 50u                                 {5*tap_high}
+ {50u+(tap_high-ramp_end)/slope*1e-3} {5*ramp_end}
+ 51.5u                               {5*ramp_end}
+ 52u                                 {vdd}
+ 60u                                 {vdd})

* Steps of twice step_half across the measured trips, second run only
vstep      step_src  sweep_src pwl(
+ 0        0
+ 3.2u     0
+ 3.8u     {5*step_on*(trip_down-step_half-tap_high)}
+ 4.2u     {5*step_on*(trip_up-step_half-tap_high)}
+ 4.5u     {5*step_on*(trip_up-step_half-tap_high)}
+ 4.501u   {5*step_on*(trip_up+step_half-tap_high)}
+ 5u       {5*step_on*(trip_up+step_half-tap_high)}
+ 5.3u     {5*step_on*(trip_down+step_half-tap_high)}
+ 5.6u     {5*step_on*(trip_down+step_half-tap_high)}
+ 5.601u   {5*step_on*(trip_down-step_half-tap_high)}
+ 6.2u     {5*step_on*(trip_down-step_half-tap_high)})
rrail      step_src  vout      100

* ===========================================================================
* Device under test and loads
* ===========================================================================
xdivider   vout tap en 0 nb_divider
xdut       vdd 0 inp tap en out nb_comparator

xinverter  out 0 0 vdd_cells vdd_cells outb sky130_fd_sc_hd__inv_2
xflop      clock out vdd_cells 0 0 vdd_cells vdd_cells q sky130_fd_sc_hd__dfrtp_1
vclock     clock 0 0

.control
set num_threads=1

* Trip sweep and ramp
save all
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 60u
write comparator_trips.raw

* Trip points, taken where OUT crosses half the supply
meas tran supply_level avg v(vdd) from=6u to=8u
meas tran vref_level   avg v(inp) from=6u to=8u
let half = supply_level/2
set half_level = $&half
meas tran t_rise  when v(out)=$&half rise=1 td=8u
meas tran t_fall  when v(out)=$&half fall=1 td=28u
meas tran up_level   find v(tap) at=t_fall
meas tran down_level find v(tap) at=t_rise
meas tran t_ramp_cross when v(tap)=$&down_level fall=1 td=50u
meas tran t_ramp_out   when v(out)=$&half rise=1 td=50u

* Pair saturation margin over both output states
let margin_one = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_two = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_one_min min margin_one from=8u to=48u
meas tran margin_two_min min margin_two from=8u to=48u

* Currents and the held output
meas tran supply_on  avg i(vsupply) from=6u  to=8u
meas tran supply_off avg i(vsupply) from=55u to=60u
meas tran divider_off avg i(vsweep) from=55u to=60u
meas tran out_off    max v(out)     from=54u to=60u

* Figures
let hyst       = (up_level - down_level)*1e3
let trip_up_mv = (up_level - vref_level)*1e3
let trip_dn_mv = (down_level - vref_level)*1e3
let offset     = (trip_up_mv + trip_dn_mv)/2
let ramp_delay = (t_ramp_out - t_ramp_cross)*1e9
let sat_margin = min(margin_one_min, margin_two_min)*1e3
let icmp_on    = -supply_on*1e6
let icmp_off   = -supply_off*1e9
let idiv_off   = -divider_off*1e9
let out_off_mv = out_off*1e3
echo "hyst_mv = $&hyst"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_dn_mv"
echo "offset_mv = $&offset"
echo "delay_ramp_ns = $&ramp_delay"
echo "sat_margin_mv = $&sat_margin"
echo "icmp_ua = $&icmp_on"
echo "icmp_off_na = $&icmp_off"
echo "idiv_off_na = $&idiv_off"
echo "out_off_mv = $&out_off_mv"

* Steps across the measured trips
alterparam trip_up = $&up_level
alterparam trip_down = $&down_level
alterparam step_on = 1
reset
tran 0.2n 6.2u
write comparator_steps.raw

* Delays from the midpoint of each applied step
meas tran t_stop  when v(out)=$half_level fall=1 td=4.4u
meas tran t_start when v(out)=$half_level rise=1 td=5.5u
let delay_stop  = (t_stop - 4.5005u)*1e9
let delay_start = (t_start - 5.6005u)*1e9
let delay_step  = max(delay_stop, delay_start)
echo "delay_step_stop_ns = $&delay_stop"
echo "delay_step_start_ns = $&delay_start"
echo "delay_step_ns = $&delay_step"
.endc

.end

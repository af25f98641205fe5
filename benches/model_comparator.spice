* model_comparator: divider and comparator trips and delays for the rail model
* ---------------------------------------------------------------------------
* model_comparator.spice: regulation loop parameters of the rail model
* ---------------------------------------------------------------------------
* tools/model_bench.tcl runs this deck at one corner. VOUT is driven and the
* trips are read at VOUT, through the divider.

* ===========================================================================
* Levels at VOUT
* ===========================================================================
.param sweep_low  = 5.94
.param sweep_high = 6.06
* 12 uA on 54 pF, the decay of a regulated VOUT between bursts, in V/us
.param decay      = 0.222
* The trip placeholders are replaced by the measured trips before the step run.
.param trip_up    = 6.01
.param trip_down  = 5.99
.param step_half  = 25m
.param step_on    = 0

* ===========================================================================
* Supplies and sources
* ===========================================================================
vsupply    vdd       0         {vdd}
vreference vref_src  0         1.2
rreference vref_src  inp       10k

venable    en_src    0         pwl(0 0 1u 0 1.005u {vdd})
renable    en_src    en        1k

* Sweep run: VDD until the enable, then up through the upper trip and down
* through the lower one at 20 mV/us. The step run holds sweep_low.
vsweep     sweep_src 0         pwl(
+ 0      {vdd}
+ 1.5u   {vdd}
+ 2u     {sweep_low}
+ 3u     {sweep_low}
+ 9u     {sweep_low+(1-step_on)*(sweep_high-sweep_low)}
+ 10u    {sweep_low+(1-step_on)*(sweep_high-sweep_low)}
+ 16u    {sweep_low})

* Step run: a step of twice step_half across the upper trip, then the
* regulated decay through the lower trip
vstep      step_src  sweep_src pwl(
+ 0      0
+ 1.5u   0
+ 2u     {step_on*(trip_up-step_half-sweep_low)}
+ 3u     {step_on*(trip_up-step_half-sweep_low)}
+ 3.001u {step_on*(trip_up+step_half-sweep_low)}
+ 3.5u   {step_on*(trip_up+step_half-sweep_low)}
+ 3.8u   {step_on*(trip_down+step_half-sweep_low)}
+ 4u     {step_on*(trip_down+step_half-sweep_low)}
+ {4u+2*step_half/decay*1u} {step_on*(trip_down-step_half-sweep_low)})
vmeter     step_src  vout      0

* ===========================================================================
* Divider, comparator and PUMP's load
* ===========================================================================
xdivider   vout tap en 0 nb_divider
xdut       vdd 0 inp tap en pump nb_comparator
* The clock driver's two gates, the sequencer's input pin and the wire
cpump      pump 0    25f

.control
set num_threads=1
save v(vout) v(pump) v(en) v(vdd) i(vmeter)

* --------------------------------------------------------------- sweep run
tran 2n 16u
meas tran supply_level avg v(vdd) from=0.5u to=1u
let half = supply_level/2
set half_level = $&half
meas tran rest max v(pump) from=0.5u to=1u
meas tran t_wake when v(pump)=$&half rise=1 td=1u
meas tran t_up   when v(pump)=$&half fall=1 td=3u
meas tran t_down when v(pump)=$&half rise=1 td=10u
meas tran up_level   find v(vout) at=t_up
meas tran down_level find v(vout) at=t_down
meas tran i_divider avg i(vmeter) from=2.5u to=3u
meas tran v_divider avg v(vout) from=2.5u to=3u

let pump_rest   = rest gt half
let wake_ns     = (t_wake - 1.0025u)*1e9
let trip_up_v   = up_level
let trip_down_v = down_level
let r_divider   = v_divider/i_divider
let r_divider_mohm = r_divider/1meg
echo "pump_rest = $&pump_rest"
echo "delay_wake_ns = $&wake_ns"
echo "trip_up_v = $&trip_up_v"
echo "trip_down_v = $&trip_down_v"
echo "r_divider_mohm = $&r_divider_mohm"

* --------------------------------------------------------------- step run
* Measures do not survive the reset, so the lower trip is kept as text.
set down_text = "$&down_level"
alterparam trip_up = $&up_level
alterparam trip_down = $&down_level
alterparam step_on = 1
reset
tran 0.2n 4.4u
meas tran t_fall when v(pump)=$half_level fall=1 td=3u
meas tran t_cross when v(vout)=$down_text fall=1 td=4u
meas tran t_rise when v(pump)=$half_level rise=1 td=4u
let fall_ns = (t_fall - 3.0005u)*1e9
let rise_ns = (t_rise - t_cross)*1e9
echo "delay_fall_ns = $&fall_ns"
echo "delay_rise_ns = $&rise_ns"
.endc

.end

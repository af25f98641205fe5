* model_pump: nb_pump load line, stage charge and output switch for the rail model
* ---------------------------------------------------------------------------
* model_pump.spice: pump core parameters of the rail model
* ---------------------------------------------------------------------------
* tools/model_bench.tcl runs this deck at one corner. The load line is taken
* as in benches/pump.spice, at six levels and a shorter dwell.

* --------------------------------------------------------------- supply
vsup     vdd      0    {vdd}
vss      vss      0    0

* --------------------------------------------------------------- clock driver
* PCLK from a std-cell buffer, 104 cycles from 0.5 us, stopped low at 10.9 us
vclk     clk_src  0    pulse(0 {vdd} 0.5u 1n 1n 49n 100n 104)
rclk     clk_src  clk_in 500
xbuf     clk_in vss vss vdd vdd pclk sky130_fd_sc_hd__buf_2

* PUMP and ON high, as while regulating below the lower trip
vpump    pump_src 0    {vdd}
rpump    pump_src pump_in 1k
xpinv    pump_in vss vss vdd vdd pump_b sky130_fd_sc_hd__inv_1
xpinv2   pump_b vss vss vdd vdd pump sky130_fd_sc_hd__inv_1
von      on_src   0    pwl(0 0 0.3u 0 0.305u {vdd})
ron      on_src   on_in 1k
xoinv    on_in vss vss vdd vdd on_b sky130_fd_sc_hd__inv_1
xoinv2   on_b vss vss vdd vdd on sky130_fd_sc_hd__inv_1

xclk     vdd vss pclk pump on ph1 ph2 gp1 gp2 nb_clkgen

* wires along the pump row
cwp1     ph1      0    60f
cwp2     ph2      0    60f
cwg1     gp1      0    60f
cwg2     gp2      0    60f

* --------------------------------------------------------------- commands
* The exit follows the load line with VOUT held at VDD + 0.2 V. PRE_N rises
* one cycle after the clock stops and PRE_O one cycle later. PDIS and a fall
* of PRE_N then open the stage switches, so that the current into VOUT
* passes the output switch alone.
vpren    pren_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 11.000u 0 11.005u {vdd} 12.200u {vdd} 12.205u 0)
vpreo    preo_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 11.100u 0 11.105u {vdd})
vpdis    pdis_s   0    pwl(0 0 12.000u 0 12.005u {vdd})
rpren    pren_s   pren 1k
rpreo    preo_s   preo 1k
rpdis    pdis_s   pdis 1k

* --------------------------------------------------------------- pump core
xp       vdd vss ph1 ph2 gp1 gp2 pren preo pdis vout nb_pump

* --------------------------------------------------------------- levels
* VOUT is held by a DC source throughout, with no load capacitor, so the
* source takes the pump's current and the charge of its stages. The first
* level lets the stages fill from VDD, each later one settles for 1.3 us,
* and the current is averaged over the last 0.5 us of each.
vforce   force    0    pwl(0 {vdd} 3.0u {vdd} 3.2u 3 4.5u 3 4.7u 4 6.0u 4 6.2u 5
+                          7.5u 5 7.7u 6 9.0u 6 9.2u 6.5 10.5u 6.5 10.7u {vdd+0.2})
vmeter   force    vout 0

.options method=gear

.control
set num_threads=1
save i(vmeter) v(vout) v(vdd)
tran 0.5n 13u

* --------------------------------------------------------------- load line
let vdd_level = v(vdd)[0]
let levels = vector(6)
let levels[0] = vdd_level
let levels[1] = 3
let levels[2] = 4
let levels[3] = 5
let levels[4] = 6
let levels[5] = 6.5
let starts = vector(6)
let starts[0] = 0.5u
let starts[1] = 3.0u
let starts[2] = 4.5u
let starts[3] = 6.0u
let starts[4] = 7.5u
let starts[5] = 9.0u
let ends = vector(6)
let ends[0] = 3.0u
let ends[1] = 4.5u
let ends[2] = 6.0u
let ends[3] = 7.5u
let ends[4] = 9.0u
let ends[5] = 10.5u
let current = vector(6)
let pump_wave = -i(vmeter)
let ok = 1
let k = 0
while k < 6
  let t_end = ends[k]
  let t_start = t_end - 0.5u
  let iavg = -999
  meas tran iavg avg pump_wave from=$&t_start to=$&t_end
  if iavg = -999
    let ok = 0
  end
  let current[k] = iavg
  let k = k + 1
end
if ok = 0
  echo "error: load line not measured"
end
let iout_vdd_ua = 1e6 * current[0]
let iout_3v_ua  = 1e6 * current[1]
let iout_4v_ua  = 1e6 * current[2]
let iout_5v_ua  = 1e6 * current[3]
let iout_6v_ua  = 1e6 * current[4]
let iout_6v5_ua = 1e6 * current[5]
echo "level_vdd_v = $&vdd_level"
echo "iout_vdd_ua = $&iout_vdd_ua"
echo "iout_3v_ua = $&iout_3v_ua"
echo "iout_4v_ua = $&iout_4v_ua"
echo "iout_5v_ua = $&iout_5v_ua"
echo "iout_6v_ua = $&iout_6v_ua"
echo "iout_6v5_ua = $&iout_6v5_ua"

* --------------------------------------------------------------- stage charge
* From each level to the next, the stages take charge from VOUT beyond what
* the settled load line gives. That charge, over the steps from VDD to 6 V,
* is the stage capacitance that a start-up charges along with the load.
* The load line is taken as straight between the two levels.
let charge = 0
let k = 1
while k < 5
  let v_low = levels[k - 1]
  let v_high = levels[k]
  let i_low = current[k - 1]
  let i_high = current[k]
  let line_wave = i_low + (i_high - i_low) * (v(vout) - v_low) / (v_high - v_low)
  let excess_wave = line_wave - pump_wave
  let t_start = starts[k]
  let t_end = ends[k]
  let q_step = -999
  meas tran q_step integ excess_wave from=$&t_start to=$&t_end
  if q_step = -999
    echo "error: stage charge not measured"
  end
  let charge = charge + q_step
  let k = k + 1
end
let c_stage_pf = 1e12 * charge / (levels[4] - levels[0])
echo "c_stage_pf = $&c_stage_pf"

* --------------------------------------------------------------- output switch
meas tran i_switch avg i(vmeter) from=12.5u to=13u
let r_switch_kohm = 0.2 / i_switch / 1k
echo "r_switch_kohm = $&r_switch_kohm"
.endc

.end

nb_pump core testbench
* ---------------------------------------------------------------------------
* pump.spice: pump core load line, output switch and exit
* ---------------------------------------------------------------------------

* --------------------------------------------------------------- supply
vsup     vdd      0    {vdd}
vss      vss      0    0

* --------------------------------------------------------------- clock driver
* PCLK from a std-cell buffer, 185 cycles from 0.5 us, stopped low at 19 us
vclk     clk_src  0    pulse(0 {vdd} 0.5u 1n 1n 49n 100n 185)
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
* PRE_N rises one cycle after the clock stops and PRE_O one cycle later.
* PDIS and a fall of PRE_N then open the stage switches, so that the current
* ramp into VOUT sees the output switch alone.
vpren    pren_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 19.100u 0 19.105u {vdd} 22.500u {vdd} 22.505u 0)
vpreo    preo_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 19.200u 0 19.205u {vdd})
vpdis    pdis_s   0    pwl(0 0 22.300u 0 22.305u {vdd})
rpren    pren_s   pren 1k
rpreo    preo_s   preo 1k
rpdis    pdis_s   pdis 1k

* --------------------------------------------------------------- pump core
xp       vdd vss ph1 ph2 gp1 gp2 pren preo pdis vout nb_pump

* --------------------------------------------------------------- load line
* VOUT is held by a DC source at seven levels, 2.5 us each, and released by a
* bench switch when the clock stops. The current into the source is averaged
* over the last microsecond of each level, once the inner nodes have settled.
vforce   force    0    pwl(0 {vdd} 3.0u {vdd} 3.2u 3 5.5u 3 5.7u 4 8.0u 4 8.2u 5
+                          10.5u 5 10.7u 6 13.0u 6 13.2u 6.24 15.5u 6.24 15.7u 6.5
+                          18.0u 6.5 18.2u 6)
vmeter   force    force_m 0
vhold    hold     0    pwl(0 1 19.0u 1 19.01u 0)
shold    force_m  vout hold 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* --------------------------------------------------------------- load
* The 10 uA sink starts as the source lets go, and the ramp adds 150 uA/us
* from 22.8 us against it.
cload    vout     0    50p
iload    vout     0    pwl(0 0 19.0u 0 19.01u 10u)
iramp    0        vout pwl(0 0 22.80u 0 24.80u 300u)

* The latch nodes of the switch drivers need gmin stepping at the first operating point.
* The Gear rule, because the trapezoidal rule left an inner node of the
* clock driver 0.7 V below VSS after a clock edge at ff_hot (design note 6.9).
.option gminsteps=20 method=gear

.control
set num_threads=1
* every node, for the junction and rail check after the run
save all

* --------------------------------------------------------------- run
tran 0.5n 24.9u
write pump.raw

* --------------------------------------------------------------- load line
* Each level is printed in uA as iout_<level>_ua, pump current into VOUT.
let vdd_level = v(vdd)[0]
let levels = vector(7)
let levels[0] = vdd_level
let levels[1] = 3
let levels[2] = 4
let levels[3] = 5
let levels[4] = 6
let levels[5] = 6.24
let levels[6] = 6.5
let ends = vector(7)
let ends[0] = 3.0u
let ends[1] = 5.5u
let ends[2] = 8.0u
let ends[3] = 10.5u
let ends[4] = 13.0u
let ends[5] = 15.5u
let ends[6] = 18.0u
let current = vector(7)
let ok = 1
let k = 0
while k < 7
  let t_end = ends[k]
  let t_start = t_end - 1u
  let iavg = -999
  meas tran iavg avg i(vmeter) from=$&t_start to=$&t_end
  if iavg = -999
    let ok = 0
  end
  let current[k] = -iavg
  let k = k + 1
end

if ok
  let iout_vdd_ua  = 1e6 * current[0]
  let iout_3v_ua   = 1e6 * current[1]
  let iout_4v_ua   = 1e6 * current[2]
  let iout_5v_ua   = 1e6 * current[3]
  let iout_6v_ua   = 1e6 * current[4]
  let iout_6v24_ua = 1e6 * current[5]
  let iout_6v5_ua  = 1e6 * current[6]
  echo "iout_vdd_ua = $&iout_vdd_ua"
  echo "iout_3v_ua = $&iout_3v_ua"
  echo "iout_4v_ua = $&iout_4v_ua"
  echo "iout_5v_ua = $&iout_5v_ua"
  echo "iout_6v_ua = $&iout_6v_ua"
  echo "iout_6v24_ua = $&iout_6v24_ua"
  echo "iout_6v5_ua = $&iout_6v5_ua"

* Start-up time that the load line implies: 0.4 us for the sequencer plus
* the integral of 54 pF dV over the net charging current, the pump's current
* less the 10 uA load and the 3 MOhm divider, from VDD to 5.76 V. The load
* line is taken as straight between levels.
  let step = 5m
  let volts = vdd_level
  let t_startup = 0.4u
  let stalled = 0
  while volts < 5.76
    let k = 0
    while levels[k + 1] < volts
      let k = k + 1
    end
    let share = (volts - levels[k]) / (levels[k + 1] - levels[k])
    let pump_now = current[k] + share * (current[k + 1] - current[k])
    let net = pump_now - 10u - volts / 3meg
    if net le 0
      let stalled = 1
      break
    end
    let t_startup = t_startup + 54p * step / net
    let volts = volts + step
  end
  if stalled
    echo "error: the load line does not reach 5.76 V with the 10 uA load"
  else
    let startup_us = 1e6 * t_startup
    echo "startup_us = $&startup_us"
  end

* A charge packet at 6.0 V moves VOUT by one half-period of pump current
* on 50 pF and about 4 pF of stage capacitance.
  let packet_mv = 1e3 * current[4] / 20meg / 54p
  echo "packet_mv = $&packet_mv"
else
  echo "error: load line not measured"
end

* --------------------------------------------------------------- exit
* The clock stops at 19.0 us, PRE_N rises at 19.1 us and the distances are
* taken 3 us later.
foreach name da1 db1 do1 da2 db2 do2 da3 db3 do3 da4 db4 do4 dvout
  let $name = -999
end
let v_da1   = v(xp.x1.a) - v(vdd)
let v_db1   = v(xp.x1.b) - v(vdd)
let v_do1   = v(xp.v1) - v(vdd)
let v_da2   = v(xp.x2.a) - v(xp.v1)
let v_db2   = v(xp.x2.b) - v(xp.v1)
let v_do2   = v(xp.v2) - v(xp.v1)
let v_da3   = v(xp.x3.a) - v(xp.v2)
let v_db3   = v(xp.x3.b) - v(xp.v2)
let v_do3   = v(xp.v3) - v(xp.v2)
let v_da4   = v(xp.x4.a) - v(xp.v3)
let v_db4   = v(xp.x4.b) - v(xp.v3)
let v_do4   = v(vout) - v(xp.v3)
let v_dvout = v(vout) - v(vdd)
meas tran da1   find v_da1   at=22.1u
meas tran db1   find v_db1   at=22.1u
meas tran do1   find v_do1   at=22.1u
meas tran da2   find v_da2   at=22.1u
meas tran db2   find v_db2   at=22.1u
meas tran do2   find v_do2   at=22.1u
meas tran da3   find v_da3   at=22.1u
meas tran db3   find v_db3   at=22.1u
meas tran do3   find v_do3   at=22.1u
meas tran da4   find v_da4   at=22.1u
meas tran db4   find v_db4   at=22.1u
meas tran do4   find v_do4   at=22.1u
meas tran dvout find v_dvout at=22.1u
let ok = (da1 gt -900) & (db1 gt -900) & (do1 gt -900) & (da2 gt -900) & (db2 gt -900)
let ok = ok & (do2 gt -900) & (da3 gt -900) & (db3 gt -900) & (do3 gt -900)
let ok = ok & (da4 gt -900) & (db4 gt -900) & (do4 gt -900) & (dvout gt -900)
if ok
  let dist_a_mv   = 1k * max(max(abs(da1), abs(da2)), max(abs(da3), abs(da4)))
  let dist_b_mv   = 1k * max(max(abs(db1), abs(db2)), max(abs(db3), abs(db4)))
  let dist_out_mv = 1k * max(max(abs(do1), abs(do2)), max(abs(do3), abs(do4)))
  let dist_vdd_mv = 1k * abs(dvout)
  echo "dist_a_mv = $&dist_a_mv"
  echo "dist_b_mv = $&dist_b_mv"
  echo "dist_out_mv = $&dist_out_mv"
  echo "dist_vdd_mv = $&dist_vdd_mv"
else
  echo "error: exit measure failed"
end

* --------------------------------------------------------------- output switch
let dv = v(vout) - v(vdd)
let tsw = -1
meas tran tsw when dv=0.2 rise=1 from=22.8u
if tsw gt 22.8u
  let rswitch_kohm = 0.2 / (150 * (tsw - 22.8u) - 10u) / 1k
  echo "rswitch_kohm = $&rswitch_kohm"
else
  echo "error: output switch measure failed"
end
.endc

.end

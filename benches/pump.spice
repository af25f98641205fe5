nb_pump core testbench
* ---------------------------------------------------------------------------
* pump.spice: pump core load line, output switch and exit
* ---------------------------------------------------------------------------

* --------------------------------------------------------------- supply
vsup     vdd      0    {vdd}

* --------------------------------------------------------------- phases
* Non-overlapping 10 MHz stand-in for nb_clkgen, 210 cycles from 0.5 us.
vph1     ph1_s    0    pulse(0 {vdd} 502.5n 2n 2n 43n 100n 210)
vph2     ph2_s    0    pulse(0 {vdd} 552.5n 2n 2n 43n 100n 210)
rph1     ph1_s    ph1  30
rph2     ph2_s    ph2  30

* --------------------------------------------------------------- commands
vpren    pren_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 23.800u 0 23.805u {vdd} 27.200u {vdd} 27.205u 0)
vpreo    preo_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 23.900u 0 23.905u {vdd})
vpdis    pdis_s   0    pwl(0 0 27.000u 0 27.005u {vdd})
rpren    pren_s   pren 1k
rpreo    preo_s   preo 1k
rpdis    pdis_s   pdis 1k

* --------------------------------------------------------------- pump core
xp       vdd 0 ph1 ph2 pren preo pdis vout nb_pump

* --------------------------------------------------------------- load
* A 75 uA kick-start into VOUT from 0.5 to 3 us brings it close to its 10 uA
* level from below, so that both loads settle within the run. The second 10 uA
* sink steps on at 12.5 us for the load line. After the exit
* PDIS and a fall of PRE_N open the stage switches, so that the current ramp
* into VOUT from 27.5 us sees the output switch alone.
cload    vout     0    50p
iload    vout     0    10u
istep    vout     0    pwl(0 0 12.50u 0 12.51u 10u)
iprobe   0        vout pwl(0 0 0.50u 0 0.51u 75u 3.00u 75u 3.01u 0 27.50u 0 29.50u 300u)

* The latch nodes of the switch drivers need gmin stepping at the first operating point.
.option gminsteps=20

.control
set num_threads=1

* --------------------------------------------------------------- run
tran 0.5n 29.6u

* --------------------------------------------------------------- load line
* VOUT is still settling at the end of each load, so each level is
* extrapolated from three equally spaced one-microsecond means.
foreach name v10a v10b v10c v20a v20b v20c
  let $name = -999
end
meas tran v10a avg v(vout) from=5.5u  to=6.5u
meas tran v10b avg v(vout) from=8.5u  to=9.5u
meas tran v10c avg v(vout) from=11.5u to=12.5u
meas tran v20a avg v(vout) from=14.5u to=15.5u
meas tran v20b avg v(vout) from=17.5u to=18.5u
meas tran v20c avg v(vout) from=20.5u to=21.5u

let ok = (v10a gt -900) & (v10b gt -900) & (v10c gt -900)
let ok = ok & (v20a gt -900) & (v20b gt -900) & (v20c gt -900)
if ok
  let den10 = v10a + v10c - 2 * v10b
  let den20 = v20a + v20c - 2 * v20b
* Each level must be settling, each step smaller than the one before.
  let ok = (abs(v10c - v10b) lt abs(v10b - v10a)) & (abs(v20c - v20b) lt abs(v20b - v20a))
end
if ok
  let v10 = v10c
  let v20 = v20c
  if abs(den10) gt 1m
    let v10 = (v10a * v10c - v10b * v10b) / den10
  end
  if abs(den20) gt 1m
    let v20 = (v20a * v20c - v20b * v20b) / den20
  end
  let rout_kohm = (v10 - v20) / 10u / 1k
  let vopen_v = v10 + 10u * rout_kohm * 1k
  let ok = (rout_kohm gt 0) & (v10 gt v20)
end
if ok
  echo "vopen_v = $&vopen_v"
  echo "rout_kohm = $&rout_kohm"
else
  echo "error: load line not measured, not settling or not falling with load"
end

* --------------------------------------------------------------- exit
* The clock stops at 21.5 us, PRE_N rises at 23.8 us and the distances are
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
meas tran da1   find v_da1   at=26.8u
meas tran db1   find v_db1   at=26.8u
meas tran do1   find v_do1   at=26.8u
meas tran da2   find v_da2   at=26.8u
meas tran db2   find v_db2   at=26.8u
meas tran do2   find v_do2   at=26.8u
meas tran da3   find v_da3   at=26.8u
meas tran db3   find v_db3   at=26.8u
meas tran do3   find v_do3   at=26.8u
meas tran da4   find v_da4   at=26.8u
meas tran db4   find v_db4   at=26.8u
meas tran do4   find v_do4   at=26.8u
meas tran dvout find v_dvout at=26.8u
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
* The ramp adds 150 uA/us from 27.5 us, against the 20 uA of the two sinks.
let dv = v(vout) - v(vdd)
let tsw = -1
meas tran tsw when dv=0.2 rise=1 from=27.5u
if tsw gt 27.5u
  let rswitch_kohm = 0.2 / (150 * (tsw - 27.5u) - 20u) / 1k
  echo "rswitch_kohm = $&rswitch_kohm"
else
  echo "error: output switch measure failed"
end
.endc

.end

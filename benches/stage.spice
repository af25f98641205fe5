nb_stage exit precharge testbench
* ---------------------------------------------------------------------------
* stage.spice: stage node distances after exit, PDIS low and high
* ---------------------------------------------------------------------------

* The stages run inside nb_pump, so each one is loaded by its real neighbours.
.param pdis_on = 0

* --------------------------------------------------------------- supply
vsup     vdd      0    {vdd}

* --------------------------------------------------------------- phases
* 71 cycles from 0.5 us take VOUT to about 6.0 V at typical, then both
* phases rest low from 7.6 us.
vph1     ph1_s    0    pulse(0 {vdd} 502.5n 2n 2n 43n 100n 71)
vph2     ph2_s    0    pulse(0 {vdd} 552.5n 2n 2n 43n 100n 71)
rph1     ph1_s    ph1  30
rph2     ph2_s    ph2  30

* --------------------------------------------------------------- commands
* PRE_N rises one cycle after the clock stops and PRE_O one cycle later.
vpren    pren_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 7.700u 0 7.705u {vdd})
vpreo    preo_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 7.800u 0 7.805u {vdd})
vpdis    pdis_s   0    {pdis_on * vdd}
rpren    pren_s   pren 1k
rpreo    preo_s   preo 1k
rpdis    pdis_s   pdis 1k

* --------------------------------------------------------------- pump core
xp       vdd 0 ph1 ph2 pren preo pdis vout nb_pump

* --------------------------------------------------------------- load
cload    vout     0    50p
iload    vout     0    10u

* The latch nodes of the switch drivers need gmin stepping at the first operating point.
.option gminsteps=20

.control
set num_threads=1

* --------------------------------------------------------------- two exits
* Distances are taken 3 us after PRE_N rises, first with the stage switches
* working and then with PDIS high.
foreach run 0 1
  if $run = 1
    alterparam pdis_on = 1
    reset
  end
  tran 0.5n 10.75u
  foreach name vexit da1 db1 do1 da2 db2 do2 da3 db3 do3 da4 db4 do4
    let $name = -999
  end
  meas tran vexit find v(vout)   at=7.6u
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
  meas tran da1   find v_da1   at=10.7u
  meas tran db1   find v_db1   at=10.7u
  meas tran do1   find v_do1   at=10.7u
  meas tran da2   find v_da2   at=10.7u
  meas tran db2   find v_db2   at=10.7u
  meas tran do2   find v_do2   at=10.7u
  meas tran da3   find v_da3   at=10.7u
  meas tran db3   find v_db3   at=10.7u
  meas tran do3   find v_do3   at=10.7u
  meas tran da4   find v_da4   at=10.7u
  meas tran db4   find v_db4   at=10.7u
  meas tran do4   find v_do4   at=10.7u
  let ok = (vexit gt -900) & (da1 gt -900) & (db1 gt -900) & (do1 gt -900)
  let ok = ok & (da2 gt -900) & (db2 gt -900) & (do2 gt -900) & (da3 gt -900)
  let ok = ok & (db3 gt -900) & (do3 gt -900) & (da4 gt -900) & (db4 gt -900) & (do4 gt -900)
  if ok
    let dist_a_mv   = 1k * max(max(abs(da1), abs(da2)), max(abs(da3), abs(da4)))
    let dist_b_mv   = 1k * max(max(abs(db1), abs(db2)), max(abs(db3), abs(db4)))
    let dist_out_mv = 1k * max(max(abs(do1), abs(do2)), max(abs(do3), abs(do4)))
    if $run = 0
      echo "vexit_v = $&vexit"
      echo "dist_a_mv = $&dist_a_mv"
      echo "dist_b_mv = $&dist_b_mv"
      echo "dist_out_mv = $&dist_out_mv"
    else
      echo "dist_a_pdis_mv = $&dist_a_mv"
      echo "dist_b_pdis_mv = $&dist_b_mv"
      echo "dist_out_pdis_mv = $&dist_out_mv"
    end
  else
    echo "error: exit measure failed"
  end
end
.endc

.end

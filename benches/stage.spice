nb_stage exit precharge and reverse charge testbench
* ---------------------------------------------------------------------------
* stage.spice: stage node distances after exit, PMOS reverse charge
* ---------------------------------------------------------------------------

* The exit stages run inside nb_pump, so each one is loaded by its real
* neighbours. One more stage, held at the top of the chain in regulation,
* gives the pump PMOS currents.
.param pdis_on = 0
.param vtop = 6.0
.param vbottom = {vtop - (vtop - vdd) / 4}

* --------------------------------------------------------------- supply
vsup     vdd      0    {vdd}
vss      vss      0    0

* --------------------------------------------------------------- clock driver
* 55 cycles from 0.5 us take VOUT to about 6.0 V at tt, then PCLK stops low
* at 6.0 us.
vclk     clk_src  0    pulse(0 {vdd} 0.5u 1n 1n 49n 100n 55)
rclk     clk_src  clk_in 500
xbuf     clk_in vss vss vdd vdd pclk sky130_fd_sc_hd__buf_2
vpump    pump_src 0    {vdd}
rpump    pump_src pump_in 1k
xpinv    pump_in vss vss vdd vdd pump_b sky130_fd_sc_hd__inv_1
xpinv2   pump_b vss vss vdd vdd pump sky130_fd_sc_hd__inv_1
von      on_src   0    pwl(0 0 0.3u 0 0.305u {vdd})
ron      on_src   on_in 1k
xoinv    on_in vss vss vdd vdd on_b sky130_fd_sc_hd__inv_1
xoinv2   on_b vss vss vdd vdd on sky130_fd_sc_hd__inv_1

xclk     vdd vss pclk pump on ph1 ph2 gp1 gp2 nb_clkgen

cwp1     ph1      0    60f
cwp2     ph2      0    60f
cwg1     gp1      0    60f
cwg2     gp2      0    60f

* --------------------------------------------------------------- commands
* PRE_N rises one cycle after the clock stops and PRE_O one cycle later.
vpren    pren_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 6.100u 0 6.105u {vdd})
vpreo    preo_s   0    pwl(0 {vdd} 0.300u {vdd} 0.305u 0 6.200u 0 6.205u {vdd})
vpdis    pdis_s   0    {pdis_on * vdd}
rpren    pren_s   pren 1k
rpreo    preo_s   preo 1k
rpdis    pdis_s   pdis 1k

* --------------------------------------------------------------- pump core
xp       vdd vss ph1 ph2 gp1 gp2 pren preo pdis vout nb_pump
cload    vout     0    50p
iload    vout     0    10u

* --------------------------------------------------------------- top stage
* Stage 4 on its own with V(3) and VOUT held at their regulated levels. The
* switch commands start as after an enable: OPEN pulses for 0.3 us, CLOSE low.
vtin     tin      0    {vbottom}
vtout    tout     0    {vtop}
vtcas    tcas     0    {vbottom - (vtop - vdd) / 4}
vtopen   topen_s  0    pwl(0 {vdd} 0.600u {vdd} 0.605u 0)
rtopen   topen_s  topen 1k
xs       tin tout ph2 ph1 gp2 gp1 tcas vss topen vss nb_stage

* The latch nodes of the switch drivers need gmin stepping at the first operating point.
* The Gear rule, because the trapezoidal rule left an inner node of the
* clock driver 0.7 V below VSS after a clock edge at ff_hot (design note 6.9).
.option gminsteps=20 method=gear

.control
set num_threads=1
* every node, for the junction and rail check after the run
save all @m.xs.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
+    @m.xs.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]

* --------------------------------------------------------------- two exits
* Distances are taken 3 us after PRE_N rises, first with the stage switches
* working and then with PDIS high.
foreach run 0 1
  if $run = 1
    alterparam pdis_on = 1
    reset
  end
  tran 0.5n 9.15u
  write stage{$run}.raw
  foreach name vexit da1 db1 do1 da2 db2 do2 da3 db3 do3 da4 db4 do4
    let $name = -999
  end
  meas tran vexit find v(vout)   at=6.0u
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
  meas tran da1   find v_da1   at=9.1u
  meas tran db1   find v_db1   at=9.1u
  meas tran do1   find v_do1   at=9.1u
  meas tran da2   find v_da2   at=9.1u
  meas tran db2   find v_db2   at=9.1u
  meas tran do2   find v_do2   at=9.1u
  meas tran da3   find v_da3   at=9.1u
  meas tran db3   find v_db3   at=9.1u
  meas tran do3   find v_do3   at=9.1u
  meas tran da4   find v_da4   at=9.1u
  meas tran db4   find v_db4   at=9.1u
  meas tran do4   find v_do4   at=9.1u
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

* --------------------------------------------------------------- reverse charge
* Ten cycles of the top stage from 5.0 us. BSIM reports the channel current
* as a magnitude, so its direction is taken from the terminals: backwards
* while VOUT sits above the pumping node.
  if $run = 0
    let id_p1 = abs(@m.xs.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])
    let id_p2 = abs(@m.xs.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id])
    let back_p1 = id_p1 * (v(tout) gt v(xs.a))
    let back_p2 = id_p2 * (v(tout) gt v(xs.b))
    let fwd_p1 = id_p1 * (v(xs.a) gt v(tout))
    let fwd_p2 = id_p2 * (v(xs.b) gt v(tout))
    foreach name qb1 qb2 qf1 qf2
      let $name = -999
    end
    meas tran qb1 integ back_p1 from=5.0u to=6.0u
    meas tran qb2 integ back_p2 from=5.0u to=6.0u
    meas tran qf1 integ fwd_p1  from=5.0u to=6.0u
    meas tran qf2 integ fwd_p2  from=5.0u to=6.0u
    if (qb1 gt -900) & (qb2 gt -900) & (qf1 gt -900) & (qf2 gt -900) & (qf1 gt 0) & (qf2 gt 0)
      let reverse_mp1_fc = 1e15 * qb1 / 10
      let reverse_mp2_fc = 1e15 * qb2 / 10
      let forward_mp1_fc = 1e15 * qf1 / 10
      let forward_mp2_fc = 1e15 * qf2 / 10
      let reverse_pct = 100 * max(qb1 / qf1, qb2 / qf2)
      echo "reverse_mp1_fc = $&reverse_mp1_fc"
      echo "reverse_mp2_fc = $&reverse_mp2_fc"
      echo "forward_mp1_fc = $&forward_mp1_fc"
      echo "forward_mp2_fc = $&forward_mp2_fc"
      echo "reverse_pct = $&reverse_pct"
    else
      echo "error: reverse charge measure failed"
    end
  end
end
.endc

.end

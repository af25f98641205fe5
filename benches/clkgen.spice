* clkgen: non-overlap and phase edges of nb_clkgen into the pump capacitors
* ---------------------------------------------------------------------------
* clkgen.spice: phase driver testbench
* ---------------------------------------------------------------------------
.param iload=10u pdis=0

* Supplies
vdd  vdd_src 0 {vdd}
rdd  vdd_src vdd 1
vss  vss 0 0

* PCLK from a std-cell buffer, stopped low at 2.05 us
vclk clk_src 0 pulse(0 {vdd} 0.1u 1n 1n 49n 100n 20)
rclk clk_src clk_in 500
xbuf clk_in vss vss vdd vdd pclk sky130_fd_sc_hd__buf_2

* PUMP high, then low for 230 ns mid-burst
vpump pump_src 0 pwl(0 {vdd} 1.005u {vdd} 1.010u 0 1.235u 0 1.240u {vdd})
rpump pump_src pump_in 1k
xpinv pump_in vss vss vdd vdd pump_b sky130_fd_sc_hd__inv_1
xpinv2 pump_b vss vss vdd vdd pump sky130_fd_sc_hd__inv_1

xdut vdd vss pclk pump ph1 ph2 nb_clkgen

* Pump capacitors: four 2.5 pF units on each phase, plates held near their pumping level
xc1a ph1 na1 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=4 m=4
xc2a ph2 na2 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=4 m=4
vna1 na1 0 3
vna2 na2 0 3

.tran 0.1n 2.5u

* Edges at 10% and 90% of the supply
.meas tran t1fall when v(ph1)='0.1*vdd' fall=10
.meas tran t2rise when v(ph2)='0.1*vdd' rise=10
.meas tran t2fall when v(ph2)='0.1*vdd' fall=10
.meas tran t1rise when v(ph1)='0.1*vdd' rise=11
.meas tran r1a when v(ph1)='0.1*vdd' rise=10
.meas tran r1b when v(ph1)='0.9*vdd' rise=10
.meas tran f1a when v(ph1)='0.9*vdd' fall=10
.meas tran f1b when v(ph1)='0.1*vdd' fall=10
.meas tran w1 trig v(ph1) val='0.5*vdd' rise=10 targ v(ph1) val='0.5*vdd' fall=10
.meas tran w2 trig v(ph2) val='0.5*vdd' rise=10 targ v(ph2) val='0.5*vdd' fall=10
.meas tran ph2end when v(ph2)='0.1*vdd' fall=last
.control
set num_threads=1
save ph1 ph2 pclk pump vdd_src i(vdd) xdut.rtimer
run
let lo = 0.1*v(vdd_src)[0]
let hi = 0.9*v(vdd_src)[0]
let mid = 0.5*v(vdd_src)[0]

* non-overlap while running, 1.3 to 2.0 us
meas tran t1fall when v(ph1)=$&lo fall=1 from=1.3u
meas tran t2rise when v(ph2)=$&lo rise=1 from=1.3u
meas tran t2fall when v(ph2)=$&lo fall=1 from=1.3u
meas tran t1rise when v(ph1)=$&lo rise=1 from=1.36u
let no12 = (t2rise - t1fall)*1e9
let no21 = (t1rise - t2fall)*1e9
let nonoverlap = no12
if no21 < no12
  let nonoverlap = no21
end
echo "nonoverlap_ns = $&nonoverlap"

* edges into the capacitors
meas tran r1a when v(ph1)=$&lo rise=1 from=1.3u
meas tran r1b when v(ph1)=$&hi rise=1 from=1.3u
meas tran f1a when v(ph1)=$&hi fall=1 from=1.3u
meas tran f1b when v(ph1)=$&lo fall=1 from=1.3u
let trise = (r1b - r1a)*1e9
let tfall = (f1b - f1a)*1e9
echo "rise_ph_ns = $&trise"
echo "fall_ph_ns = $&tfall"

* phase widths at half supply
meas tran w1 trig v(ph1) val=$&mid rise=1 from=1.3u targ v(ph1) val=$&mid fall=1 from=1.3u
meas tran w2 trig v(ph2) val=$&mid rise=1 from=1.3u targ v(ph2) val=$&mid fall=1 from=1.36u
let width1 = w1*1e9
let width2 = w2*1e9
echo "width_ph1_ns = $&width1"
echo "width_ph2_ns = $&width2"

* PUMP low cuts the burst, 1.005 to 1.24 us
meas tran gap1 max v(ph1) from=1.05u to=1.23u
meas tran gap2 max v(ph2) from=1.05u to=1.23u
let gap = gap1
if gap2 > gap
  let gap = gap2
end
let gap_mv = gap*1000
echo "gated_phase_mv = $&gap_mv"

* both phases low after PCLK stops low at 2.05 us
meas tran ph2end when v(ph2)=$&lo fall=1 from=2.05u
let stop = (ph2end - 2.05e-6)*1e9
echo "stop_ns = $&stop"
meas tran ph1max max v(ph1) from=2.3u to=2.5u
meas tran ph2max max v(ph2) from=2.3u to=2.5u
let idle = ph1max
if ph2max > idle
  let idle = ph2max
end
let idle_mv = idle*1000
echo "idle_phase_mv = $&idle_mv"

* supply current at full clock
meas tran iclk avg i(vdd) from=1.3u to=2.0u
let iclk_ua = -iclk*1e6
echo "idd_clock_ua = $&iclk_ua"
.endc
.end

* clkgen: phase and gate-phase edges, standby and wake-up of nb_clkgen
* ---------------------------------------------------------------------------
* clkgen.spice: clock driver testbench
* ---------------------------------------------------------------------------

* --------------------------------------------------------------- supply
vdd      vdd_src  0    {vdd}
rdd      vdd_src  vdd  1
vss      vss      0    0

* the block's own current, without the input cells
vidd     vdd      vdd_dut 0

* --------------------------------------------------------------- inputs
* PCLK from a std-cell buffer, 20 cycles from 0.1 us, stopped low at 2.05 us
vclk     clk_src  0    pulse(0 {vdd} 0.1u 1n 1n 49n 100n 20)
rclk     clk_src  clk_in 500
xbuf     clk_in vss vss vdd vdd pclk sky130_fd_sc_hd__buf_2

* PUMP high from the start, low for 230 ns mid-burst and low again at 2.55 us
vpump    pump_src 0    pwl(0 {vdd} 1.005u {vdd} 1.010u 0 1.235u 0 1.240u {vdd} 2.550u {vdd} 2.555u 0)
rpump    pump_src pump_in 1k
xpinv    pump_in vss vss vdd vdd pump_b sky130_fd_sc_hd__inv_1
xpinv2   pump_b vss vss vdd vdd pump sky130_fd_sc_hd__inv_1

* ON rises inside the second PCLK high with PUMP high, and falls at 2.65 us
von      on_src   0    pwl(0 0 0.225u 0 0.230u {vdd} 2.650u {vdd} 2.655u 0)
ron      on_src   on_in 1k
xoinv    on_in vss vss vdd vdd on_b sky130_fd_sc_hd__inv_1
xoinv2   on_b vss vss vdd vdd on sky130_fd_sc_hd__inv_1

xdut     vdd_dut vss pclk pump on ph1 ph2 gp1 gp2 nb_clkgen

* --------------------------------------------------------------- loads
* Each phase drives four 35 x 35 um pump capacitors and four 9 x 9 um
* bootstrap capacitors, and each gate phase four 16 x 16 um bootstrap
* capacitors, all by their bottom plates. The far plates are held near their
* pumping level.
xcp1     na1      ph1  sky130_fd_pr__cap_mim_m3_1 W=35 L=35 m=4
xcp2     na2      ph2  sky130_fd_pr__cap_mim_m3_1 W=35 L=35 m=4
xcb1     nb1      ph1  sky130_fd_pr__cap_mim_m3_1 W=9  L=9  m=4
xcb2     nb2      ph2  sky130_fd_pr__cap_mim_m3_1 W=9  L=9  m=4
xcg1     ng1      gp1  sky130_fd_pr__cap_mim_m3_1 W=16 L=16 m=4
xcg2     ng2      gp2  sky130_fd_pr__cap_mim_m3_1 W=16 L=16 m=4
vna1     na1      0    3
vna2     na2      0    3
vnb1     nb1      0    3
vnb2     nb2      0    3
vng1     ng1      0    5
vng2     ng2      0    5

* wires along the pump row
cwp1     ph1      0    60f
cwp2     ph2      0    60f
cwg1     gp1      0    100f
cwg2     gp2      0    100f

.tran 0.1n 4u

.control
set num_threads=1
* every node, for the junction and rail check after the run
save all
run
write clkgen.raw

let lo  = 0.1*v(vdd_src)[0]
let hi  = 0.9*v(vdd_src)[0]
let mid = 0.5*v(vdd_src)[0]

* --------------------------------------------------------------- non-overlap
* 1.3 to 2.0 us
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

* --------------------------------------------------------------- phase edges
meas tran r1a when v(ph1)=$&lo rise=1 from=1.3u
meas tran r1b when v(ph1)=$&hi rise=1 from=1.3u
meas tran f1a when v(ph1)=$&hi fall=1 from=1.3u
meas tran f1b when v(ph1)=$&lo fall=1 from=1.3u
let trise = (r1b - r1a)*1e9
let tfall = (f1b - f1a)*1e9
echo "rise_ph_ns = $&trise"
echo "fall_ph_ns = $&tfall"

* --------------------------------------------------------------- phase widths
* at half supply
meas tran w1 trig v(ph1) val=$&mid rise=1 from=1.3u targ v(ph1) val=$&mid fall=1 from=1.3u
meas tran w2 trig v(ph2) val=$&mid rise=1 from=1.3u targ v(ph2) val=$&mid fall=1 from=1.36u
let width1 = w1*1e9
let width2 = w2*1e9
echo "width_ph1_ns = $&width1"
echo "width_ph2_ns = $&width2"

* --------------------------------------------------------------- gate phases
* Seven cycles of each phase, at 90% of the supply. The lag is GP falling
* after its phase has risen, the lead GP rising before its phase falls.
let lag  = 1e3
let lead = 1e3
foreach k 1 2 3 4 5 6 7
  meas tran ph1up when v(ph1)=$&hi rise=$k from=1.3u
  meas tran gp1dn when v(gp1)=$&hi fall=$k from=1.3u
  meas tran gp1up when v(gp1)=$&hi rise=$k from=1.3u
  meas tran ph1dn when v(ph1)=$&hi fall=$k from=1.3u
  meas tran ph2up when v(ph2)=$&hi rise=$k from=1.35u
  meas tran gp2dn when v(gp2)=$&hi fall=$k from=1.35u
  meas tran gp2up when v(gp2)=$&hi rise=$k from=1.35u
  meas tran ph2dn when v(ph2)=$&hi fall=$k from=1.35u
  let lag1  = (gp1dn - ph1up)*1e9
  let lag2  = (gp2dn - ph2up)*1e9
  let lead1 = (ph1dn - gp1up)*1e9
  let lead2 = (ph2dn - gp2up)*1e9
  if lag1 < lag
    let lag = lag1
  end
  if lag2 < lag
    let lag = lag2
  end
  if lead1 < lead
    let lead = lead1
  end
  if lead2 < lead
    let lead = lead2
  end
end
echo "gp_lag_ns = $&lag"
echo "gp_lead_ns = $&lead"

* worst of GP1 and GP2, one cycle each
meas tran g1ra when v(gp1)=$&lo rise=1 from=1.3u
meas tran g1rb when v(gp1)=$&hi rise=1 from=1.3u
meas tran g1fa when v(gp1)=$&hi fall=1 from=1.3u
meas tran g1fb when v(gp1)=$&lo fall=1 from=1.3u
meas tran g2ra when v(gp2)=$&lo rise=1 from=1.35u
meas tran g2rb when v(gp2)=$&hi rise=1 from=1.35u
meas tran g2fa when v(gp2)=$&hi fall=1 from=1.35u
meas tran g2fb when v(gp2)=$&lo fall=1 from=1.35u
let grise = (g1rb - g1ra)*1e9
if (g2rb - g2ra)*1e9 > grise
  let grise = (g2rb - g2ra)*1e9
end
let gfall = (g1fb - g1fa)*1e9
if (g2fb - g2fa)*1e9 > gfall
  let gfall = (g2fb - g2fa)*1e9
end
echo "rise_gp_ns = $&grise"
echo "fall_gp_ns = $&gfall"

* --------------------------------------------------------------- PUMP gating
* PUMP low from 1.005 to 1.24 us cuts the burst
meas tran gap1 max v(ph1) from=1.05u to=1.23u
meas tran gap2 max v(ph2) from=1.05u to=1.23u
let gap = gap1
if gap2 > gap
  let gap = gap2
end
let gap_mv = gap*1000
echo "gated_phase_mv = $&gap_mv"

* --------------------------------------------------------------- stopped clock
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

* --------------------------------------------------------------- wake-up
* ON rising to the first phase through 90% of the supply
meas tran ton when v(on)=$&mid rise=1
meas tran twake1 when v(ph1)=$&hi rise=1
meas tran twake2 when v(ph2)=$&hi rise=1
let wake = twake1
if twake2 < wake
  let wake = twake2
end
let wake_ns = (wake - ton)*1e9
echo "wake_ns = $&wake_ns"

* --------------------------------------------------------------- standby
* ON, PCLK and PUMP low from 0.85 us after ON fell, 1.45 us after PCLK stopped
meas tran istb avg i(vidd) from=3.5u to=4u
let istb_ua = istb*1e6
echo "standby_ua = $&istb_ua"

* every output, with ON low before the wake-up and in standby
let stb_out = 0
foreach node ph1 ph2 gp1 gp2
  meas tran early max v($node) from=0.1u to=0.22u
  meas tran late max v($node) from=2.7u to=4u
  if early > stb_out
    let stb_out = early
  end
  if late > stb_out
    let stb_out = late
  end
end
let stb_mv = stb_out*1000
echo "standby_out_mv = $&stb_mv"

* --------------------------------------------------------------- clock current
meas tran iclk avg i(vdd) from=1.3u to=2.0u
let iclk_ua = -iclk*1e6
echo "idd_clock_ua = $&iclk_ua"
.endc
.end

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
* PCLK from a std-cell buffer, 20 cycles from 0.1 us, stopped low at 2.05 us,
* and 38 more from 4.3 us for the PUMP sweep
vclk     clk_a    0    pulse(0 {vdd} 0.1u 1n 1n 49n 100n 20)
vclk2    clk_src  clk_a pulse(0 {vdd} 4.3u 1n 1n 49n 100n 38)
rclk     clk_src  clk_in 500
xbuf     clk_in vss vss vdd vdd pclk sky130_fd_sc_hd__buf_2

* PUMP high from the start, low for 230 ns mid-burst and low again at 2.55 us.
* From 4.3 us each PCLK period is one point of the sweep: PUMP rises d after
* the PCLK fall, falls 20 ns before the next rise, rises d after that rise
* and falls 20 ns before the next fall, with d of -3, -2.5, -2, -1.5, -1.2,
* -1 to 0.1 in 50 ps steps, 0.2, 0.3, 0.5, 0.75, 1, 1.5, 2, 2.5 and 3 ns.
* Both sources have 1 ns edges, so d is taken at half supply.
vpump    pump_src 0    pwl(0 {vdd} 1.005u {vdd} 1.010u 0 1.235u 0 1.240u {vdd} 2.550u {vdd} 2.555u 0
+ 4.34700u 0 4.34800u {vdd} 4.38000u {vdd} 4.38100u 0 4.39700u 0 4.39800u {vdd} 4.43000u {vdd} 4.43100u 0
+ 4.44750u 0 4.44850u {vdd} 4.48000u {vdd} 4.48100u 0 4.49750u 0 4.49850u {vdd} 4.53000u {vdd} 4.53100u 0
+ 4.54800u 0 4.54900u {vdd} 4.58000u {vdd} 4.58100u 0 4.59800u 0 4.59900u {vdd} 4.63000u {vdd} 4.63100u 0
+ 4.64850u 0 4.64950u {vdd} 4.68000u {vdd} 4.68100u 0 4.69850u 0 4.69950u {vdd} 4.73000u {vdd} 4.73100u 0
+ 4.74880u 0 4.74980u {vdd} 4.78000u {vdd} 4.78100u 0 4.79880u 0 4.79980u {vdd} 4.83000u {vdd} 4.83100u 0
+ 4.84900u 0 4.85000u {vdd} 4.88000u {vdd} 4.88100u 0 4.89900u 0 4.90000u {vdd} 4.93000u {vdd} 4.93100u 0
+ 4.94905u 0 4.95005u {vdd} 4.98000u {vdd} 4.98100u 0 4.99905u 0 5.00005u {vdd} 5.03000u {vdd} 5.03100u 0
+ 5.04910u 0 5.05010u {vdd} 5.08000u {vdd} 5.08100u 0 5.09910u 0 5.10010u {vdd} 5.13000u {vdd} 5.13100u 0
+ 5.14915u 0 5.15015u {vdd} 5.18000u {vdd} 5.18100u 0 5.19915u 0 5.20015u {vdd} 5.23000u {vdd} 5.23100u 0
+ 5.24920u 0 5.25020u {vdd} 5.28000u {vdd} 5.28100u 0 5.29920u 0 5.30020u {vdd} 5.33000u {vdd} 5.33100u 0
+ 5.34925u 0 5.35025u {vdd} 5.38000u {vdd} 5.38100u 0 5.39925u 0 5.40025u {vdd} 5.43000u {vdd} 5.43100u 0
+ 5.44930u 0 5.45030u {vdd} 5.48000u {vdd} 5.48100u 0 5.49930u 0 5.50030u {vdd} 5.53000u {vdd} 5.53100u 0
+ 5.54935u 0 5.55035u {vdd} 5.58000u {vdd} 5.58100u 0 5.59935u 0 5.60035u {vdd} 5.63000u {vdd} 5.63100u 0
+ 5.64940u 0 5.65040u {vdd} 5.68000u {vdd} 5.68100u 0 5.69940u 0 5.70040u {vdd} 5.73000u {vdd} 5.73100u 0
+ 5.74945u 0 5.75045u {vdd} 5.78000u {vdd} 5.78100u 0 5.79945u 0 5.80045u {vdd} 5.83000u {vdd} 5.83100u 0
+ 5.84950u 0 5.85050u {vdd} 5.88000u {vdd} 5.88100u 0 5.89950u 0 5.90050u {vdd} 5.93000u {vdd} 5.93100u 0
+ 5.94955u 0 5.95055u {vdd} 5.98000u {vdd} 5.98100u 0 5.99955u 0 6.00055u {vdd} 6.03000u {vdd} 6.03100u 0
+ 6.04960u 0 6.05060u {vdd} 6.08000u {vdd} 6.08100u 0 6.09960u 0 6.10060u {vdd} 6.13000u {vdd} 6.13100u 0
+ 6.14965u 0 6.15065u {vdd} 6.18000u {vdd} 6.18100u 0 6.19965u 0 6.20065u {vdd} 6.23000u {vdd} 6.23100u 0
+ 6.24970u 0 6.25070u {vdd} 6.28000u {vdd} 6.28100u 0 6.29970u 0 6.30070u {vdd} 6.33000u {vdd} 6.33100u 0
+ 6.34975u 0 6.35075u {vdd} 6.38000u {vdd} 6.38100u 0 6.39975u 0 6.40075u {vdd} 6.43000u {vdd} 6.43100u 0
+ 6.44980u 0 6.45080u {vdd} 6.48000u {vdd} 6.48100u 0 6.49980u 0 6.50080u {vdd} 6.53000u {vdd} 6.53100u 0
+ 6.54985u 0 6.55085u {vdd} 6.58000u {vdd} 6.58100u 0 6.59985u 0 6.60085u {vdd} 6.63000u {vdd} 6.63100u 0
+ 6.64990u 0 6.65090u {vdd} 6.68000u {vdd} 6.68100u 0 6.69990u 0 6.70090u {vdd} 6.73000u {vdd} 6.73100u 0
+ 6.74995u 0 6.75095u {vdd} 6.78000u {vdd} 6.78100u 0 6.79995u 0 6.80095u {vdd} 6.83000u {vdd} 6.83100u 0
+ 6.85000u 0 6.85100u {vdd} 6.88000u {vdd} 6.88100u 0 6.90000u 0 6.90100u {vdd} 6.93000u {vdd} 6.93100u 0
+ 6.95005u 0 6.95105u {vdd} 6.98000u {vdd} 6.98100u 0 7.00005u 0 7.00105u {vdd} 7.03000u {vdd} 7.03100u 0
+ 7.05010u 0 7.05110u {vdd} 7.08000u {vdd} 7.08100u 0 7.10010u 0 7.10110u {vdd} 7.13000u {vdd} 7.13100u 0
+ 7.15020u 0 7.15120u {vdd} 7.18000u {vdd} 7.18100u 0 7.20020u 0 7.20120u {vdd} 7.23000u {vdd} 7.23100u 0
+ 7.25030u 0 7.25130u {vdd} 7.28000u {vdd} 7.28100u 0 7.30030u 0 7.30130u {vdd} 7.33000u {vdd} 7.33100u 0
+ 7.35050u 0 7.35150u {vdd} 7.38000u {vdd} 7.38100u 0 7.40050u 0 7.40150u {vdd} 7.43000u {vdd} 7.43100u 0
+ 7.45075u 0 7.45175u {vdd} 7.48000u {vdd} 7.48100u 0 7.50075u 0 7.50175u {vdd} 7.53000u {vdd} 7.53100u 0
+ 7.55100u 0 7.55200u {vdd} 7.58000u {vdd} 7.58100u 0 7.60100u 0 7.60200u {vdd} 7.63000u {vdd} 7.63100u 0
+ 7.65150u 0 7.65250u {vdd} 7.68000u {vdd} 7.68100u 0 7.70150u 0 7.70250u {vdd} 7.73000u {vdd} 7.73100u 0
+ 7.75200u 0 7.75300u {vdd} 7.78000u {vdd} 7.78100u 0 7.80200u 0 7.80300u {vdd} 7.83000u {vdd} 7.83100u 0
+ 7.85250u 0 7.85350u {vdd} 7.88000u {vdd} 7.88100u 0 7.90250u 0 7.90350u {vdd} 7.93000u {vdd} 7.93100u 0
+ 7.95300u 0 7.95400u {vdd} 7.98000u {vdd} 7.98100u 0 8.00300u 0 8.00400u {vdd} 8.03000u {vdd} 8.03100u 0
+ )
rpump    pump_src pump_in 500
xpbuf    pump_in vss vss vdd vdd pump sky130_fd_sc_hd__buf_2

* ON rises inside the second PCLK high with PUMP high, falls at 2.65 us and
* rises again at 4.1 us for the sweep
von      on_src   0    pwl(0 0 0.225u 0 0.230u {vdd} 2.650u {vdd} 2.655u 0 4.100u 0 4.105u {vdd})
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

* The step is held to 50 ps, so that a PUMP edge a fraction of a nanosecond
* from a PCLK edge is resolved.
.tran 0.1n 8.2u 0 50p

* --------------------------------------------------------------- saves
* Figures, then every net of the block for the junction and rail check
.save v(vdd_src) i(vidd) i(vdd)
.include $ROOT/benches/clkgen_saves.spice

.control
set num_threads=1
run
write clkgen.raw

let lo  = 0.1*v(vdd_src)[0]
let hi  = 0.9*v(vdd_src)[0]
let mid = 0.5*v(vdd_src)[0]

* --------------------------------------------------------------- handoffs
* Each PCLK edge gets a 50 ns window centred on it, inside which one phase
* may end and the other start. The non-overlap is the other phase rising
* through 10% of VDD less the ending phase's last fall through it, negative
* when they cross, and the overlap is the time that both phases stand above
* VDD/2 together. Crossings are interpolated between time points.
let n    = length(time)
let t0   = time[0,n-2]
let dt   = time[1,n-1] - t0

let p0   = v(ph1)[0,n-2]
let p1   = v(ph1)[1,n-1]
let dp   = p1 - p0 + (p1 eq p0)
let at1  = t0 + (lo - p0)*dt/dp
let up1  = (p0 le lo)*(p1 gt lo)
let dn1  = (p0 gt lo)*(p1 le lo)

let p0   = v(ph2)[0,n-2]
let p1   = v(ph2)[1,n-1]
let dp   = p1 - p0 + (p1 eq p0)
let at2  = t0 + (lo - p0)*dt/dp
let up2  = (p0 le lo)*(p1 gt lo)
let dn2  = (p0 gt lo)*(p1 le lo)

* the lower phase, above VDD/2 only while both are
let both = (v(ph1) + v(ph2) - abs(v(ph1) - v(ph2)))/2
let p0   = both[0,n-2]
let p1   = both[1,n-1]
let dp   = p1 - p0 + (p1 eq p0)
let atb  = t0 + (mid - p0)*dt/dp
let upb  = (p0 le mid)*(p1 gt mid)
let dnb  = (p0 gt mid)*(p1 le mid)

let nonoverlap = 1e3
let overlap    = 0
let handoffs   = 0
let worst_edge = 0
* 40 edges from 0.1 us, then 76 from the sweep's start
let edge = 0
while edge < 116
  let te = 100.5n + edge*50n
  if edge ge 40
    let te = 4.3005u + (edge - 40)*50n
  end
  let inw = (t0 ge te - 25n)*(t0 lt te + 25n)

  * PCLK rises on even edges of each train, where PH2 hands over to PH1
  if edge - 2*floor(edge/2) > 0.5
    let ends     = inw*dn1
    let starts   = inw*up2
    let at_end   = at1
    let at_start = at2
  else
    let ends     = inw*dn2
    let starts   = inw*up1
    let at_end   = at2
    let at_start = at1
  end
  if mean(ends) > 0
    if mean(starts) > 0
      let gap = vecmin(starts*at_start + (1 - starts)) - vecmax(ends*at_end)
      let handoffs = handoffs + 1
      if gap < nonoverlap
        let nonoverlap = gap
        let worst_edge = te
      end
    end
  end

  let both_high = (mean(inw*dnb*atb) - mean(inw*upb*atb))*(n - 1)
  if both_high > overlap
    let overlap = both_high
  end
  let edge = edge + 1
end
let nonoverlap_ns = nonoverlap*1e9
let overlap_ns    = overlap*1e9
let both_peak_v   = vecmax(both)
echo "handoffs = $&handoffs"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "overlap_ns = $&overlap_ns"
echo "both_peak_v = $&both_peak_v"

* where the shortest handoff was, and PUMP's rise against its PCLK edge
let inw  = (t0 ge worst_edge - 25n)*(t0 lt worst_edge + 25n)
let p0   = v(pclk)[0,n-2]
let p1   = v(pclk)[1,n-1]
let dp   = p1 - p0 + (p1 eq p0)
let edge_mask = inw*((p0 le mid)*(p1 gt mid) + (p0 gt mid)*(p1 le mid))
let edge_at   = mean(edge_mask*(t0 + (mid - p0)*dt/dp))*(n - 1)
let p0   = v(pump)[0,n-2]
let p1   = v(pump)[1,n-1]
let dp   = p1 - p0 + (p1 eq p0)
let pump_mask = inw*(p0 le mid)*(p1 gt mid)
let worst_edge_us = edge_at*1e6
echo "nonoverlap_edge_us = $&worst_edge_us"
if mean(pump_mask) > 0
  let pump_at = mean(pump_mask*(t0 + (mid - p0)*dt/dp))*(n - 1)
  let offset_ns = (pump_at - edge_at)*1e9
  echo "nonoverlap_pump_offset_ns = $&offset_ns"
end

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

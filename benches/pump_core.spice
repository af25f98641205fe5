nb_pump core current into 5.0 V
* ---------------------------------------------------------------------------
* pump_core.spice: pump core output current at VOUT = 5.0 V
* ---------------------------------------------------------------------------

* --------------------------------------------------------------- supply
vsup     vdd      0    {vdd}

* --------------------------------------------------------------- phases
* 10 MHz from 0.5 us. Each gate phase falls 1.5 ns after its phase has
* risen and is back high 1.5 ns before that phase falls.
vph1     ph1_s    0    pulse(0 {vdd} 502.5n 2n 2n 43n 100n)
vph2     ph2_s    0    pulse(0 {vdd} 552.5n 2n 2n 43n 100n)
vgp1     gp1_s    0    pulse({vdd} 0 506n 2n 2n 36n 100n)
vgp2     gp2_s    0    pulse({vdd} 0 556n 2n 2n 36n 100n)
rph1     ph1_s    ph1  30
rph2     ph2_s    ph2  30
rgp1     gp1_s    gp1  30
rgp2     gp2_s    gp2  30

* --------------------------------------------------------------- commands
vpren    pren_s   0    pwl(0 {vdd} 0.300u {vdd} 0.302u 0)
vpreo    preo_s   0    pwl(0 {vdd} 0.300u {vdd} 0.302u 0)
vpdis    pdis_s   0    0
rpren    pren_s   pren 1k
rpreo    preo_s   preo 1k
rpdis    pdis_s   pdis 1k

* --------------------------------------------------------------- pump core
xp       vdd 0 ph1 ph2 gp1 gp2 pren preo pdis vout nb_pump

* --------------------------------------------------------------- load
* VOUT starts at VDD, so the output switch and the stage switches see no
* reverse step at the first phase.
vhold    vout     0    pwl(0 {vdd} 2u 5.0)

* The latch nodes of the switch drivers need gmin stepping at the first operating point.
.option gminsteps=20

.control
set num_threads=1
save i(vhold)

* --------------------------------------------------------------- run
tran 0.5n 8u

* --------------------------------------------------------------- output current
let iavg = -999
meas tran iavg avg i(vhold) from=6u to=8u
if iavg gt -900
  let iout_5v_ua = iavg * 1e6
  echo "iout_5v_ua = $&iout_5v_ua"
else
  echo "error: output current not measured"
end
.endc

.end

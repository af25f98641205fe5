* reenable: nest-boost start in the reset tail and restart at the minimum off time
* ---------------------------------------------------------------------------
* reenable.spice: whole-rail re-enable testbench, co-simulated sequencer
* ---------------------------------------------------------------------------
.param iload=10u ten=1u thold=1u toff=0.5u

.include $ROOT/spice/nest_boost.spice
.include $ROOT/spice/nb_seq_cosim.spice

* --------------------------------------------------------------- supplies
vsupply  vdd_src   0         {vdd}
rsupply  vdd_src   vdd       1
vss      vss       0         0
vref     vref_src  0         1.2
rref     vref_src  vref      10k

* --------------------------------------------------------------- clock and reset
vclk     clk_src   0         pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk     clk_src   clk       500
vrst     rst_src   0         pwl(0 0 0.2u 0 0.205u {vdd})
rrst     rst_src   rst_n     1k
vpdis    pdis_src  0         0
rpdis    pdis_src  pdis      1k

* --------------------------------------------------------------- disable timer
* EN falls thold after VOUT first reaches 5.76 V and rises again toff later.
* Fixed times would not fit two 15 us starts at ss_cold into the run, so the
* disable follows the rail. TIMER ramps at 1 V/us from that first crossing
* and then holds itself on.
ctimer   timer     0         1p
rtimer   timer     0         1g
btimer   0         timer     i = 1u * ((v(vout) > 5.76) || (v(timer) > 0.01)) * (v(timer) < 5)

* --------------------------------------------------------------- enable
* The first rise is a source edge at ten. The later 5 ns edges are 5 mV
* steps of TIMER.
ven      en_first  0         pwl(0 0 {ten} 0 {ten+5n} {vdd})
ben      en_src    en_first  v = -{vdd} * (min(max((v(timer) - {thold*1e6})*200, 0), 1)
+                                       - min(max((v(timer) - {(thold+toff)*1e6})*200, 0), 1))
ren      en_src    en        1k

* --------------------------------------------------------------- load
cload    vout      0         50p
bload    vout      0         i = {iload} * v(en_src) / {vdd}

* --------------------------------------------------------------- rail
xnb      vdd vss clk rst_n en vref pdis vout ready nest_boost

* Gear rule, as in the rail testbench (design note 6.9)
.options klu method=gear
* The maximum step is 2 ns, as in the rail and reset testbenches.
.tran 10n 24u 0 2n

* --------------------------------------------------------------- saves
.save v(vout) v(vdd) v(vdd_src) v(en)
.include $ROOT/benches/reenable_saves.spice

.control
set num_threads=1
* Any XSPICE device would lower trtol to 1 for the whole circuit.
set xtrtol=7
run
write reenable.raw

let vdd_level = v(vdd_src)[0]
let en_half   = vdd_level/2

* --------------------------------------------------------------- enable edges
foreach name t_en_first t_en_fall t_en_restart t_first t_restart
  let $name = -999
end
meas tran t_en_first   when v(en)=$&en_half rise=1
meas tran t_en_fall    when v(en)=$&en_half fall=1
meas tran t_en_restart when v(en)=$&en_half rise=2

* --------------------------------------------------------------- settling
if t_en_first gt -900
  meas tran t_first when v(vout)=5.76 rise=1 from=$&t_en_first
end
if t_en_restart gt -900
  meas tran t_restart when v(vout)=5.76 rise=1 from=$&t_en_restart
end

let ok = (t_en_first gt -900) & (t_first gt -900)
if ok
  let settle_first = (t_first - t_en_first)*1e6
  echo "t_settle_first_us = $&settle_first"
else
  echo "error: VOUT never reached 5.76 V after the first enable"
end

let ok = (t_en_fall gt -900) & (t_en_restart gt -900)
if ok
  let off = (t_en_restart - t_en_fall)*1e6
  echo "t_off_us = $&off"
else
  echo "error: EN was never dropped and raised again"
end

let ok = (t_en_restart gt -900) & (t_restart gt -900)
if ok
  let settle_restart = (t_restart - t_en_restart)*1e6
  echo "t_settle_restart_us = $&settle_restart"
else
  echo "error: VOUT never reached 5.76 V after the restart"
end
.endc
.end

* model_startup: nest-boost start-up from standby against the rail model
* ---------------------------------------------------------------------------
* model_startup.spice: whole-rail start-up, co-simulated sequencer
* ---------------------------------------------------------------------------
* The rail deck's sources and options, run until VOUT has passed 5.76 V.
* tools/model_bench.tcl gives the model the same stimulus.
.param iload=10u ten=5u

.include $ROOT/spice/nest_boost.spice
.include $ROOT/spice/nb_seq_cosim.spice

* --------------------------------------------------------------- supplies
vsupply  vdd_src   0         {vdd}
rsupply  vdd_src   vdd       1
vss      vss       0         0
vref     vref_src  0         1.2
rref     vref_src  vref      10k

* --------------------------------------------------------------- clock, reset, enable, test pin
vclk     clk_src   0         pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk     clk_src   clk       500
vrst     rst_src   0         pwl(0 0 0.2u 0 0.205u {vdd})
rrst     rst_src   rst_n     1k
ven      en_src    0         pwl(0 0 {ten} 0 {ten+5n} {vdd})
ren      en_src    en        1k
vpdis    pdis_src  0         0
rpdis    pdis_src  pdis      1k

* --------------------------------------------------------------- load
cload    vout      0         50p
iload    vout      0         pwl(0 0 {ten} 0 {ten+5n} {iload})

* --------------------------------------------------------------- markers
vmark_en mark_en   0         {ten}

* --------------------------------------------------------------- rail
xnb      vdd vss clk rst_n en vref pdis vout ready nest_boost

* The run ends at the stop below, or 40 us after EN at the latest, so that a
* start-up past the 15 us row is still measured.
.options klu method=gear
.tran 10n {ten+40u} 0 2n
.save v(vout) v(mark_en)

.control
set num_threads=1
* Any XSPICE device would lower trtol to 1 for the whole circuit.
set xtrtol=7
stop when v(vout) > 5.8
run

let ten      = v(mark_en)[0]
let t_en_mid = ten + 2.5n
meas tran t_reach when v(vout)=5.76 rise=1 from=$&ten
let startup_transistor_us = (t_reach - t_en_mid)*1e6
echo "startup_transistor_us = $&startup_transistor_us"
.endc
.end

* logic: sequencer supply current and outputs against the RTL
* ---------------------------------------------------------------------------
* logic.spice: transistor sequencer testbench with RTL reference
* ---------------------------------------------------------------------------
.param ten=4.12u toff=7.02u

* the flow's final netlist, port buffers and clock tree included
.include $ROOT/build/seq/nb_seq_flow.spice

* --------------------------------------------------------------- supplies
vsupply  vdd_src   0         {vdd}
rsupply  vdd_src   vdd       1
vss      vss       0         0

* load devices' PMOS, kept off the measured supply
vload    vdd_load  0         {vdd}

* --------------------------------------------------------------- clock, reset and enable
* EN and PUMP change 30 ns before a rising clock edge, so that the RTL and
* the transistors take every change at the same edge.
vclk     clk_src   0         pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk     clk_src   clk       500
vrst     rst_src   0         pwl(0 0 0.2u 0 0.205u {vdd})
rrst     rst_src   rst_n     1k
ven      en_src    0         pwl(0 0 {ten} 0 {ten+5n} {vdd} {toff} {vdd} {toff+5n} 0)
ren      en_src    en        1k

* --------------------------------------------------------------- comparator output
* PUMP is high for the start-up from 0.3 us after EN, then bursts 100 ns in
* every 300 ns, the rail's rate when regulating at tt. The two sources are
* in series and never high together.
vstart   start_mid 0         pwl(0 0 {ten+0.3u} 0 {ten+0.303u} {vdd} {ten+0.9u} {vdd} {ten+0.903u} 0)
vburst   pump_src  start_mid pulse(0 {vdd} {ten+1.1u} 3n 3n 97n 300n 6)
rpump    pump_src  pump      1k

* --------------------------------------------------------------- time points at the measured edges
* The default tolerances step across an output edge of a few hundred
* picoseconds in one or two time points, which reads the edge up to three
* times too slow. Each source below places a breakpoint every 50 ps from the
* clock edge that launches a measured edge, for 5 ns or for 9 ns before the
* slower rises of PRE_N and PRE_O, and drives no other node.
* The tail after reset ends at the clock edge of 3.35 us.
vfine_tail    fine_tail    0  pulse(0 1 3.35u          50p 50p 50p 150p 33)
vfine_settle  fine_settle  0  pulse(0 1 {ten+0.23u}    50p 50p 50p 150p 33)
vfine_ready   fine_ready   0  pulse(0 1 {ten+1.13u}    50p 50p 50p 150p 33)
vfine_rise    fine_rise    0  pulse(0 1 {ten+1.43u}    50p 50p 50p 150p 33)
vfine_fall    fine_fall    0  pulse(0 1 {ten+1.48u}    50p 50p 50p 150p 33)
vfine_stop    fine_stop    0  pulse(0 1 {toff+0.23u}   50p 50p 50p 150p 33)
vfine_release fine_release 0  pulse(0 1 {toff+0.33u}   50p 50p 50p 150p 60)
vfine_wait    fine_wait    0  pulse(0 1 {toff+0.43u}   50p 50p 50p 150p 60)

* --------------------------------------------------------------- markers
vmark_en  mark_en  0         {ten}
vmark_off mark_off 0         {toff}

* --------------------------------------------------------------- sequencer
xseq     vdd vss clk rst_n en pump pclk pre_n pre_o div_en cmp_en ready nb_seq

* --------------------------------------------------------------- wire loads
cw_pclk   pclk    vss  10f
cw_pre_n  pre_n   vss  20f
cw_pre_o  pre_o   vss  20f
cw_div_en div_en  vss  10f
cw_cmp_en cmp_en  vss  10f
cw_ready  ready   vss  20f

* --------------------------------------------------------------- receiving gates
* Each device below is a gate that the output drives in the rail, with the
* same type and size as in the schematic and its other terminals on a rail.

* PCLK into nb_clkgen
xclkgen_mi1p  vdd_load pclk   vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.5  nf=1
xclkgen_mi1n  vss      pclk   vss      vss      sky130_fd_pr__nfet_01v8     L=0.15 W=0.65 nf=1

* CMP_EN into nb_clkgen ON
xclkgen_mi3p2 vdd_load cmp_en vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.5  nf=1
xclkgen_mi3n2 vss      cmp_en vss      vss      sky130_fd_pr__nfet_01v8     L=0.15 W=1.0  nf=1
xclkgen_mi6p  vdd_load cmp_en vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0  nf=1
xclkgen_mi6n  vss      cmp_en vss      vss      sky130_fd_pr__nfet_01v8     L=0.15 W=0.65 nf=1

* CMP_EN into nb_comparator EN
xcmp_m16      vdd_load cmp_en vdd_load vdd_load sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1
xcmp_m17      vdd_load cmp_en vdd_load vdd_load sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1
xcmp_m19      vdd_load cmp_en vdd_load vdd_load sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1
xcmp_m20      vss      cmp_en vss      vss      sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1

* DIV_EN into nb_divider EN
xdiv_m1       vss      div_en vss      vss      sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20  nf=2

* PRE_N into nb_pump
xpump_ipnp    vdd_load pre_n  vdd_load vdd_load sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1
xpump_ipnn    vss      pre_n  vss      vss      sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1
xpump_ipd1p   vdd_load pre_n  vdd_load vdd_load sky130_fd_pr__pfet_01v8     L=10   W=0.42 nf=1
xpump_ipd1n   vss      pre_n  vss      vss      sky130_fd_pr__nfet_01v8     L=10   W=0.42 nf=1
xpump_noppa   vdd_load pre_n  vdd_load vdd_load sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1
xpump_nopna   vss      pre_n  vss      vss      sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1

* PRE_O into nb_pump
xpump_ipo1p   vdd_load pre_o  vdd_load vdd_load sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1
xpump_ipo1n   vss      pre_o  vss      vss      sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1
xpump_iod1p   vdd_load pre_o  vdd_load vdd_load sky130_fd_pr__pfet_01v8     L=10   W=0.42 nf=1
xpump_iod1n   vss      pre_o  vss      vss      sky130_fd_pr__nfet_01v8     L=10   W=0.42 nf=1
xpump_noopa   vdd_load pre_o  vdd_load vdd_load sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1
xpump_noona   vss      pre_o  vss      vss      sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1

* --------------------------------------------------------------- RTL reference
* Icarus runs the RTL on the same four input pins, thresholded at VDD/2.
* ngspice runs one ivlng image per process, so the RTL is the only one here.
abits    [clk rst_n en pump] [clk_bit rst_n_bit en_bit pump_bit] to_bits
aref     [clk_bit rst_n_bit en_bit pump_bit]
+        [pclk_bit pre_n_bit pre_o_bit div_en_bit cmp_en_bit ready_bit] rtl
avolts   [pclk_bit pre_n_bit pre_o_bit div_en_bit cmp_en_bit ready_bit]
+        [rtl_pclk rtl_pre_n rtl_pre_o rtl_div_en rtl_cmp_en rtl_ready] to_volts

.model to_bits  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/nb_seq_rtl.vvp"]

.options klu
.tran 10n {toff+0.6u} 0 2n

* --------------------------------------------------------------- saves
.save v(vdd_src) i(vsupply) v(mark_en) v(mark_off)
.save v(pclk) v(pre_n) v(pre_o) v(div_en) v(cmp_en) v(ready)
.save v(rtl_pclk) v(rtl_pre_n) v(rtl_pre_o) v(rtl_div_en) v(rtl_cmp_en) v(rtl_ready)

.control
set num_threads=1
* XSPICE devices drop trtol to 1 for the whole circuit, so it is set back to
* the default 7 before the run.
set xtrtol=7
run

* --------------------------------------------------------------- windows
let ten         = v(mark_en)[0]
let toff        = v(mark_off)[0]
let t_check     = 0.2u
let t_sb_start  = ten - 0.62u
let t_sb_end    = ten - 0.12u
let t_run_start = ten + 1.38u
let t_run_end   = ten + 2.88u
let vdd_level   = v(vdd_src)[0]
let half        = vdd_level/2
let low         = 0.1*vdd_level
let high        = 0.9*vdd_level

* --------------------------------------------------------------- supply current
* Both windows span whole clock and burst periods.
let idd_run = -999
let idd_sb  = -999
meas tran idd_run avg i(vsupply) from=$&t_run_start to=$&t_run_end
meas tran idd_sb  avg i(vsupply) from=$&t_sb_start to=$&t_sb_end
if idd_run gt -900
  let idd_logic = -idd_run*1e6
  echo "idd_logic_ua = $&idd_logic"
else
  echo "error: no supply current in the RUN window"
end
if idd_sb gt -900
  let istandby_logic = -idd_sb*1e6
  echo "istandby_logic_ua = $&istandby_logic"
else
  echo "error: no supply current in the standby window"
end

* --------------------------------------------------------------- outputs against the RTL
* From the release of reset, each output must start at the RTL's level and
* cross VDD/2 as often as the RTL's, each crossing within 100 ns of the
* RTL's crossing of the same rank and direction. Every miss counts one.
let points  = length(time)
let after   = time[1,points-1] ge t_check
let errors  = 0
foreach node pclk pre_n pre_o div_en cmp_en ready
  let misses = 0

  let level_dut = -999
  let level_rtl = -999
  meas tran level_dut find v($node) at=$&t_check
  meas tran level_rtl find v(rtl_$node) at=$&t_check
  if (level_dut lt -900) | (level_rtl lt -900)
    echo "error: no level of $node at the release of reset"
  end
  if (level_dut gt half) ne (level_rtl gt half)
    let misses = misses + 1
  end

  let above_dut = v($node) gt half
  let above_rtl = v(rtl_$node) gt half
  let rise_dut = after * above_dut[1,points-1] * (1 - above_dut[0,points-2])
  let fall_dut = after * above_dut[0,points-2] * (1 - above_dut[1,points-1])
  let rise_rtl = after * above_rtl[1,points-1] * (1 - above_rtl[0,points-2])
  let fall_rtl = after * above_rtl[0,points-2] * (1 - above_rtl[1,points-1])

  foreach edge rise fall
    let count_dut = floor(mean({$edge}_dut)*length({$edge}_dut) + 0.5)
    let count_rtl = floor(mean({$edge}_rtl)*length({$edge}_rtl) + 0.5)
    let misses = misses + abs(count_dut - count_rtl)
    let paired = count_dut
    if count_rtl lt paired
      let paired = count_rtl
    end
    let k = 1
    while k le paired
      let t_dut = -999
      let t_rtl = -999
      meas tran t_dut when v($node)=$&half $edge=$&k from=$&t_check
      meas tran t_rtl when v(rtl_$node)=$&half $edge=$&k from=$&t_check
      if (t_dut lt -900) | (t_rtl lt -900) | (abs(t_dut - t_rtl) gt 100n)
        let misses = misses + 1
      end
      let k = k + 1
    end
  end

  if misses gt 0
    echo "logic: $node, $&misses misses against the RTL"
  end
  let errors = errors + misses
end
echo "logic_errors = $&errors"

* --------------------------------------------------------------- edges into the loads
* PCLK: first pulse of the RUN window
* PRE_N, PRE_O: fall entering SETTLE, rise in the exit
* DIV_EN, CMP_EN: fall at the end of the tail after reset, rise entering SETTLE
* READY: rise before the RUN window, fall in the exit
let rise_from_pclk   = t_run_start
let fall_from_pclk   = t_run_start + 60n
let rise_from_pre_n  = toff
let fall_from_pre_n  = ten
let rise_from_pre_o  = toff
let fall_from_pre_o  = ten
let rise_from_div_en = ten
let fall_from_div_en = t_check
let rise_from_cmp_en = ten
let fall_from_cmp_en = t_check
let rise_from_ready  = ten
let fall_from_ready  = toff

foreach node pclk pre_n pre_o div_en cmp_en ready
  let from_rise = rise_from_{$node}
  let from_fall = fall_from_{$node}
  let rise_start = -999
  let rise_end   = -999
  let fall_start = -999
  let fall_end   = -999
  meas tran rise_start when v($node)=$&low  rise=1 from=$&from_rise
  meas tran rise_end   when v($node)=$&high rise=1 from=$&from_rise
  meas tran fall_start when v($node)=$&high fall=1 from=$&from_fall
  meas tran fall_end   when v($node)=$&low  fall=1 from=$&from_fall
  if (rise_start gt -900) & (rise_end gt -900)
    let edge_ns = (rise_end - rise_start)*1e9
    echo "edge_rise_{$node}_ns = $&edge_ns"
  else
    echo "error: no rising edge of $node"
  end
  if (fall_start gt -900) & (fall_end gt -900)
    let edge_ns = (fall_end - fall_start)*1e9
    echo "edge_fall_{$node}_ns = $&edge_ns"
  else
    echo "error: no falling edge of $node"
  end
end
.endc
.end

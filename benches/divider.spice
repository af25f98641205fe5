* divider: ratio and time constant of nb_divider loaded by the comparator
* ---------------------------------------------------------------------------
* divider.spice: gated divider testbench
* ---------------------------------------------------------------------------

* Supplies and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vss     vss 0 0
vref    vref_src 0 1.2
rref    vref_src vref 10k

* VOUT: 6.0 V, then a 100 mV step from 5.5 V at 2 us clear of the trip point,
* then back to VDD for the off state
vout    vout_src 0 pwl(0 6.0 1u 6.0 1.5u 5.5 2u 5.5 2.001u 5.6 4u 5.6 4.5u {vdd} 10u {vdd})
rout    vout_src vout 100
ven     en_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
ren     en_src en 1k

xdut vout tap en vss nb_divider
xcmp vdd vss vref tap en pump nb_comparator

.tran 0.5n 10u

.control
set num_threads=1
run
write divider.raw

* Ratio at 6.0 V
meas tran vtap avg v(tap) from=0.8u to=1u
meas tran vsrc avg v(vout) from=0.8u to=1u
let ratio_error = (vtap/vsrc*5 - 1)*100
echo "ratio_error_pct = $&ratio_error"

* Step of 100 mV at VOUT: the tap must move 20 mV at once
meas tran vtap_before find v(tap) at=1.99u
meas tran vtap_after find v(tap) at=2.02u
meas tran vtap_final avg v(tap) from=3.8u to=4u
let immediate = (vtap_after - vtap_before)/(vtap_final - vtap_before)*100
echo "step_immediate_pct = $&immediate"
let target = vtap_before + 0.9*(vtap_final - vtap_before)
let target_low = vtap_before + 0.1*(vtap_final - vtap_before)
meas tran t10 when v(tap)=$&target_low rise=1 from=1.99u
meas tran t90 when v(tap)=$&target rise=1 from=1.99u
let rise_ns = (t90 - t10)*1e9
let tau_ns = rise_ns/2.2
echo "tau_ns = $&tau_ns"

* Current from VOUT, enabled and disabled
meas tran idiv avg i(vout) from=0.8u to=1u
meas tran idiv_off avg i(vout) from=9.5u to=10u
let ion = -idiv*1e6
let ioff = -idiv_off*1e9
echo "idiv_ua = $&ion"
echo "idiv_off_na = $&ioff"
.endc
.end

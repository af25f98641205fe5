* deck: title line of a rail bench case
.param iload=10u pdis=0 ten={5u}
.include $ROOT/tests/cases/rail/cosim.spice
vsupply vdd 0 {vdd}
.end

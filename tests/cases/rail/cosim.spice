* co-simulated block of a rail bench case
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/tests/cases/rail/image.vvp"]

* tt iload=3e-05
.option seed=1
.temp 27
.param vdd=1.8
.param iload=3e-05

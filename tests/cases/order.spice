* ports mapped by position, device across the first two
.subckt pair p q r
xm1 p q q q sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
.ends
x1 n0 n2 n4 pair
.end

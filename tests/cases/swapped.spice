* the same cell with its last two nodes swapped
.subckt pair p q r
xm1 p q q q sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
.ends
x1 n0 n4 n2 pair
.end

* stress set by the bulk terminal alone
.global sub
xm1 d g s sub sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
.end

* two devices, the second one stressed harder
xlow a b b b sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
xhigh c d d
+ d sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.end

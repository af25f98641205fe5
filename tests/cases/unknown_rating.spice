* a MOS master of no known rating
xm1 a b c d sky130_fd_pr__nfet_20v0 L=0.5 W=1
.end

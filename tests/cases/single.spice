* one 5 V device across three nets
.subckt clamp top mid
xm1 top mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
x1 hi lo clamp
.end

* junction cases: 1.8 V devices, one of them grounded, and a 5 V NMOS in a chain cell
.subckt chain top bottom
xm5 top bottom bottom bottom sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
xn nd ng ns nb sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp pd pg ps pb sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
xg gd gg 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
x1 c1 c0 chain
.end

* ngspice run: 4 V pulse across a nested 5 V device
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt inner drain gate
rseries drain d 1
xm1 d gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt outer top
x2 top 0 inner
.ends
vpulse in 0 pulse(0 4 2n 1n 1n 5n 20n)
rsource in node 100
x1 node outer
.tran 0.5n 15n
.control
set num_threads=1
save node x1.x2.d
run
write $RAW
.endc
.end

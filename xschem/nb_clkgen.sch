v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nb_clkgen: PUMP-gated two-phase non-overlapping pump clock} -700 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -720 0 0 {name=p3 lab=PCLK}
C {devices/ipin.sym} -700 -680 0 0 {name=p4 lab=PUMP}
C {devices/opin.sym} -700 -640 0 0 {name=p5 lab=PH1}
C {devices/opin.sym} -700 -600 0 0 {name=p6 lab=PH2}
T {input buffers} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -580 0 0 {name=Mi1p
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l_Mi1p_d sig_type=std_logic lab=pclk_b}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l_Mi1p_g sig_type=std_logic lab=PCLK}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l_Mi1p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l_Mi1p_b sig_type=std_logic lab=VDD}
T {minimum inverters, one std-cell load on the sequencer} 60 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=Mi1n
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l_Mi1n_d sig_type=std_logic lab=pclk_b}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l_Mi1n_g sig_type=std_logic lab=PCLK}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l_Mi1n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l_Mi1n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=Mi2p
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l_Mi2p_d sig_type=std_logic lab=pclk_d}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l_Mi2p_g sig_type=std_logic lab=pclk_b}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l_Mi2p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l_Mi2p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=Mi2n
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l_Mi2n_d sig_type=std_logic lab=pclk_d}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l_Mi2n_g sig_type=std_logic lab=pclk_b}
C {devices/lab_pin.sym} 20 10 0 1 {name=l_Mi2n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l_Mi2n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mi3p
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 250 0 1 {name=l_Mi3p_d sig_type=std_logic lab=pump_b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l_Mi3p_g sig_type=std_logic lab=PUMP}
C {devices/lab_pin.sym} 20 190 0 1 {name=l_Mi3p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 220 0 1 {name=l_Mi3p_b sig_type=std_logic lab=VDD}
T {one gate load on the comparator output} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=Mi3n
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 350 0 1 {name=l_Mi3n_d sig_type=std_logic lab=pump_b}
C {devices/lab_pin.sym} -20 380 0 0 {name=l_Mi3n_g sig_type=std_logic lab=PUMP}
C {devices/lab_pin.sym} 20 410 0 1 {name=l_Mi3n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 380 0 1 {name=l_Mi3n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=Mi4p
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 650 0 1 {name=l_Mi4p_d sig_type=std_logic lab=pump_d}
C {devices/lab_pin.sym} -20 620 0 0 {name=l_Mi4p_g sig_type=std_logic lab=pump_b}
C {devices/lab_pin.sym} 20 590 0 1 {name=l_Mi4p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 620 0 1 {name=l_Mi4p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mi4n
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_Mi4n_d sig_type=std_logic lab=pump_d}
C {devices/lab_pin.sym} -20 780 0 0 {name=l_Mi4n_g sig_type=std_logic lab=pump_b}
C {devices/lab_pin.sym} 20 810 0 1 {name=l_Mi4n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l_Mi4n_b sig_type=std_logic lab=VSS}
T {stale timer} 700 -700 0 0 0.3 0.3 {}
T {PH2 would follow a stopped-low PCLK for ever, so it is cut once PCLK has been low
for about 100 ns. A running PCLK is low for 50 ns only and never trips it.} 700 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=Mt1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l_Mt1_d sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l_Mt1_g sig_type=std_logic lab=pclk_d}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l_Mt1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l_Mt1_b sig_type=std_logic lab=VDD}
T {charges only while PCLK is low, so no DC path} 760 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -380 0 0 {name=R1
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l_R1_p sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l_R1_m sig_type=std_logic lab=rtimer}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l_R1_b sig_type=std_logic lab=VSS}
T {300k: RC near 150 ns, 0.69 RC at the inverter = about 100 ns} 760 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=Mt2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l_Mt2_d sig_type=std_logic lab=rtimer}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l_Mt2_g sig_type=std_logic lab=pclk_d}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l_Mt2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l_Mt2_b sig_type=std_logic lab=VSS}
T {resets the timer every PCLK high} 760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=C1
model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l_C1_p sig_type=std_logic lab=rtimer}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l_C1_m sig_type=std_logic lab=VSS}
T {0.5 pF} 940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 20 0 0 {name=Mi5p
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 50 0 1 {name=l_Mi5p_d sig_type=std_logic lab=fresh}
C {devices/lab_pin.sym} 680 20 0 0 {name=l_Mi5p_g sig_type=std_logic lab=rtimer}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l_Mi5p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 20 0 1 {name=l_Mi5p_b sig_type=std_logic lab=VDD}
T {fresh: high until the timer trips} 760 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=Mi5n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 150 0 1 {name=l_Mi5n_d sig_type=std_logic lab=fresh}
C {devices/lab_pin.sym} 680 180 0 0 {name=l_Mi5n_g sig_type=std_logic lab=rtimer}
C {devices/lab_pin.sym} 720 210 0 1 {name=l_Mi5n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 180 0 1 {name=l_Mi5n_b sig_type=std_logic lab=VSS}
T {phase requests} 1400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -580 0 0 {name=Mg1p1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l_Mg1p1_d sig_type=std_logic lab=req1_b}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l_Mg1p1_g sig_type=std_logic lab=pclk_d}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l_Mg1p1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l_Mg1p1_b sig_type=std_logic lab=VDD}
T {PH1 wanted: PCLK high and PUMP high} 1460 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -580 0 0 {name=Mg1p2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -550 0 1 {name=l_Mg1p2_d sig_type=std_logic lab=req1_b}
C {devices/lab_pin.sym} 1540 -580 0 0 {name=l_Mg1p2_g sig_type=std_logic lab=pump_d}
C {devices/lab_pin.sym} 1580 -610 0 1 {name=l_Mg1p2_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -580 0 1 {name=l_Mg1p2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=Mg1n1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l_Mg1n1_d sig_type=std_logic lab=req1_b}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l_Mg1n1_g sig_type=std_logic lab=pclk_d}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l_Mg1n1_s sig_type=std_logic lab=g1_s1}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l_Mg1n1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -420 0 0 {name=Mg1n2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -450 0 1 {name=l_Mg1n2_d sig_type=std_logic lab=g1_s1}
C {devices/lab_pin.sym} 1540 -420 0 0 {name=l_Mg1n2_g sig_type=std_logic lab=pump_d}
C {devices/lab_pin.sym} 1580 -390 0 1 {name=l_Mg1n2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l_Mg1n2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -180 0 0 {name=Mg2p1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l_Mg2p1_d sig_type=std_logic lab=req2_b}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l_Mg2p1_g sig_type=std_logic lab=pclk_b}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l_Mg2p1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l_Mg2p1_b sig_type=std_logic lab=VDD}
T {PH2 wanted: PCLK low, PUMP high, timer fresh} 1460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -180 0 0 {name=Mg2p2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l_Mg2p2_d sig_type=std_logic lab=req2_b}
C {devices/lab_pin.sym} 1540 -180 0 0 {name=l_Mg2p2_g sig_type=std_logic lab=pump_d}
C {devices/lab_pin.sym} 1580 -210 0 1 {name=l_Mg2p2_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -180 0 1 {name=l_Mg2p2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -180 0 0 {name=Mg2p3
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -150 0 1 {name=l_Mg2p3_d sig_type=std_logic lab=req2_b}
C {devices/lab_pin.sym} 1700 -180 0 0 {name=l_Mg2p3_g sig_type=std_logic lab=fresh}
C {devices/lab_pin.sym} 1740 -210 0 1 {name=l_Mg2p3_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -180 0 1 {name=l_Mg2p3_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -20 0 0 {name=Mg2n1
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l_Mg2n1_d sig_type=std_logic lab=req2_b}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l_Mg2n1_g sig_type=std_logic lab=pclk_b}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l_Mg2n1_s sig_type=std_logic lab=g2_s1}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l_Mg2n1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -20 0 0 {name=Mg2n2
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -50 0 1 {name=l_Mg2n2_d sig_type=std_logic lab=g2_s1}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l_Mg2n2_g sig_type=std_logic lab=pump_d}
C {devices/lab_pin.sym} 1580 10 0 1 {name=l_Mg2n2_s sig_type=std_logic lab=g2_s2}
C {devices/lab_pin.sym} 1580 -20 0 1 {name=l_Mg2n2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -20 0 0 {name=Mg2n3
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l_Mg2n3_d sig_type=std_logic lab=g2_s2}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=l_Mg2n3_g sig_type=std_logic lab=fresh}
C {devices/lab_pin.sym} 1740 10 0 1 {name=l_Mg2n3_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -20 0 1 {name=l_Mg2n3_b sig_type=std_logic lab=VSS}
T {non-overlap} 2400 -700 0 0 0.3 0.3 {}
T {Each phase waits for the other driver output itself to fall below about 0.5 V,
so the 10 pF edge is inside the non-overlap time.} 2400 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -580 0 0 {name=Mn1p1
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -550 0 1 {name=l_Mn1p1_d sig_type=std_logic lab=n1_s1}
C {devices/lab_pin.sym} 2380 -580 0 0 {name=l_Mn1p1_g sig_type=std_logic lab=req1_b}
C {devices/lab_pin.sym} 2420 -610 0 1 {name=l_Mn1p1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -580 0 1 {name=l_Mn1p1_b sig_type=std_logic lab=VDD}
T {start1 = req1 and PH2 low} 2460 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -580 0 0 {name=Mn1p2
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -550 0 1 {name=l_Mn1p2_d sig_type=std_logic lab=start1}
C {devices/lab_pin.sym} 2540 -580 0 0 {name=l_Mn1p2_g sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 2580 -610 0 1 {name=l_Mn1p2_s sig_type=std_logic lab=n1_s1}
C {devices/lab_pin.sym} 2580 -580 0 1 {name=l_Mn1p2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -420 0 0 {name=Mn1n1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l_Mn1n1_d sig_type=std_logic lab=start1}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l_Mn1n1_g sig_type=std_logic lab=req1_b}
C {devices/lab_pin.sym} 2420 -390 0 1 {name=l_Mn1n1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l_Mn1n1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -420 0 0 {name=Mn1n2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -450 0 1 {name=l_Mn1n2_d sig_type=std_logic lab=start1}
C {devices/lab_pin.sym} 2540 -420 0 0 {name=l_Mn1n2_g sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 2580 -390 0 1 {name=l_Mn1n2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 -420 0 1 {name=l_Mn1n2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -180 0 0 {name=Mn2p1
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l_Mn2p1_d sig_type=std_logic lab=n2_s1}
C {devices/lab_pin.sym} 2380 -180 0 0 {name=l_Mn2p1_g sig_type=std_logic lab=req2_b}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l_Mn2p1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l_Mn2p1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -180 0 0 {name=Mn2p2
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -150 0 1 {name=l_Mn2p2_d sig_type=std_logic lab=start2}
C {devices/lab_pin.sym} 2540 -180 0 0 {name=l_Mn2p2_g sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 2580 -210 0 1 {name=l_Mn2p2_s sig_type=std_logic lab=n2_s1}
C {devices/lab_pin.sym} 2580 -180 0 1 {name=l_Mn2p2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -20 0 0 {name=Mn2n1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l_Mn2n1_d sig_type=std_logic lab=start2}
C {devices/lab_pin.sym} 2380 -20 0 0 {name=l_Mn2n1_g sig_type=std_logic lab=req2_b}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l_Mn2n1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l_Mn2n1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -20 0 0 {name=Mn2n2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -50 0 1 {name=l_Mn2n2_d sig_type=std_logic lab=start2}
C {devices/lab_pin.sym} 2540 -20 0 0 {name=l_Mn2n2_g sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 2580 10 0 1 {name=l_Mn2n2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 -20 0 1 {name=l_Mn2n2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 220 0 0 {name=Mf1p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l_Mf1p_d sig_type=std_logic lab=ph1_low}
C {devices/lab_pin.sym} 2380 220 0 0 {name=l_Mf1p_g sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l_Mf1p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l_Mf1p_b sig_type=std_logic lab=VDD}
T {strong NMOS, weak PMOS: trips near 0.5 V} 2460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 380 0 0 {name=Mf1n
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l_Mf1n_d sig_type=std_logic lab=ph1_low}
C {devices/lab_pin.sym} 2380 380 0 0 {name=l_Mf1n_g sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 2420 410 0 1 {name=l_Mf1n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 380 0 1 {name=l_Mf1n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2560 220 0 0 {name=Mf2p
W=1.0
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 250 0 1 {name=l_Mf2p_d sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l_Mf2p_g sig_type=std_logic lab=ph1_low}
C {devices/lab_pin.sym} 2580 190 0 1 {name=l_Mf2p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 220 0 1 {name=l_Mf2p_b sig_type=std_logic lab=VDD}
T {long L sets the non-overlap time} 2620 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 380 0 0 {name=Mf2n
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 350 0 1 {name=l_Mf2n_d sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 2540 380 0 0 {name=l_Mf2n_g sig_type=std_logic lab=ph1_low}
C {devices/lab_pin.sym} 2580 410 0 1 {name=l_Mf2n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 380 0 1 {name=l_Mf2n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 620 0 0 {name=Mf3p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l_Mf3p_d sig_type=std_logic lab=ph2_low}
C {devices/lab_pin.sym} 2380 620 0 0 {name=l_Mf3p_g sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2420 590 0 1 {name=l_Mf3p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l_Mf3p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=Mf3n
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l_Mf3n_d sig_type=std_logic lab=ph2_low}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l_Mf3n_g sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l_Mf3n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l_Mf3n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2560 620 0 0 {name=Mf4p
W=1.0
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 650 0 1 {name=l_Mf4p_d sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 2540 620 0 0 {name=l_Mf4p_g sig_type=std_logic lab=ph2_low}
C {devices/lab_pin.sym} 2580 590 0 1 {name=l_Mf4p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 620 0 1 {name=l_Mf4p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2560 780 0 0 {name=Mf4n
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 750 0 1 {name=l_Mf4n_d sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 2540 780 0 0 {name=l_Mf4n_g sig_type=std_logic lab=ph2_low}
C {devices/lab_pin.sym} 2580 810 0 1 {name=l_Mf4n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 780 0 1 {name=l_Mf4n_b sig_type=std_logic lab=VSS}
T {phase drivers} 3200 -700 0 0 0.3 0.3 {}
T {Taper of 4 into 10 pF (four 2.5 pF pump capacitors and their bottom plates),
about 2 ns edges at tt.} 3200 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -580 0 0 {name=Md11p
W=1.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -550 0 1 {name=l_Md11p_d sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 3180 -580 0 0 {name=l_Md11p_g sig_type=std_logic lab=start1}
C {devices/lab_pin.sym} 3220 -610 0 1 {name=l_Md11p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -580 0 1 {name=l_Md11p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -420 0 0 {name=Md11n
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -450 0 1 {name=l_Md11n_d sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 3180 -420 0 0 {name=l_Md11n_g sig_type=std_logic lab=start1}
C {devices/lab_pin.sym} 3220 -390 0 1 {name=l_Md11n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -420 0 1 {name=l_Md11n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -580 0 0 {name=Md12p
W=6.4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -550 0 1 {name=l_Md12p_d sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 3340 -580 0 0 {name=l_Md12p_g sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 3380 -610 0 1 {name=l_Md12p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 -580 0 1 {name=l_Md12p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -420 0 0 {name=Md12n
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -450 0 1 {name=l_Md12n_d sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 3340 -420 0 0 {name=l_Md12n_g sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 3380 -390 0 1 {name=l_Md12n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 -420 0 1 {name=l_Md12n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -580 0 0 {name=Md13p
W=25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 -550 0 1 {name=l_Md13p_d sig_type=std_logic lab=d1c}
C {devices/lab_pin.sym} 3500 -580 0 0 {name=l_Md13p_g sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 3540 -610 0 1 {name=l_Md13p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3540 -580 0 1 {name=l_Md13p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -420 0 0 {name=Md13n
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 -450 0 1 {name=l_Md13n_d sig_type=std_logic lab=d1c}
C {devices/lab_pin.sym} 3500 -420 0 0 {name=l_Md13n_g sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 3540 -390 0 1 {name=l_Md13n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3540 -420 0 1 {name=l_Md13n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -580 0 0 {name=Md14p
W=100
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 -550 0 1 {name=l_Md14p_d sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 3660 -580 0 0 {name=l_Md14p_g sig_type=std_logic lab=d1c}
C {devices/lab_pin.sym} 3700 -610 0 1 {name=l_Md14p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3700 -580 0 1 {name=l_Md14p_b sig_type=std_logic lab=VDD}
T {40/100 um: about 200 ohm each way, 2 ns into 10 pF} 3740 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -420 0 0 {name=Md14n
W=40
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 -450 0 1 {name=l_Md14n_d sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 3660 -420 0 0 {name=l_Md14n_g sig_type=std_logic lab=d1c}
C {devices/lab_pin.sym} 3700 -390 0 1 {name=l_Md14n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3700 -420 0 1 {name=l_Md14n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 220 0 0 {name=Md21p
W=1.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 250 0 1 {name=l_Md21p_d sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 3180 220 0 0 {name=l_Md21p_g sig_type=std_logic lab=start2}
C {devices/lab_pin.sym} 3220 190 0 1 {name=l_Md21p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 220 0 1 {name=l_Md21p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 380 0 0 {name=Md21n
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 350 0 1 {name=l_Md21n_d sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 3180 380 0 0 {name=l_Md21n_g sig_type=std_logic lab=start2}
C {devices/lab_pin.sym} 3220 410 0 1 {name=l_Md21n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 380 0 1 {name=l_Md21n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3360 220 0 0 {name=Md22p
W=6.4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 250 0 1 {name=l_Md22p_d sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 3340 220 0 0 {name=l_Md22p_g sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 3380 190 0 1 {name=l_Md22p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 220 0 1 {name=l_Md22p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3360 380 0 0 {name=Md22n
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 350 0 1 {name=l_Md22n_d sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 3340 380 0 0 {name=l_Md22n_g sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 3380 410 0 1 {name=l_Md22n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 380 0 1 {name=l_Md22n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3520 220 0 0 {name=Md23p
W=25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 250 0 1 {name=l_Md23p_d sig_type=std_logic lab=d2c}
C {devices/lab_pin.sym} 3500 220 0 0 {name=l_Md23p_g sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 3540 190 0 1 {name=l_Md23p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3540 220 0 1 {name=l_Md23p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3520 380 0 0 {name=Md23n
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 350 0 1 {name=l_Md23n_d sig_type=std_logic lab=d2c}
C {devices/lab_pin.sym} 3500 380 0 0 {name=l_Md23n_g sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 3540 410 0 1 {name=l_Md23n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3540 380 0 1 {name=l_Md23n_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3680 220 0 0 {name=Md24p
W=100
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 250 0 1 {name=l_Md24p_d sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 3660 220 0 0 {name=l_Md24p_g sig_type=std_logic lab=d2c}
C {devices/lab_pin.sym} 3700 190 0 1 {name=l_Md24p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3700 220 0 1 {name=l_Md24p_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3680 380 0 0 {name=Md24n
W=40
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 350 0 1 {name=l_Md24n_d sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 3660 380 0 0 {name=l_Md24n_g sig_type=std_logic lab=d2c}
C {devices/lab_pin.sym} 3700 410 0 1 {name=l_Md24n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3700 380 0 1 {name=l_Md24n_b sig_type=std_logic lab=VSS}

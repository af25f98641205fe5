v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* nb_stage.sch: cross-coupled pump stage with exit precharge
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -880 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 40 -850 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} 40 -820 0 0 {name=p3 lab=PHA}
C {devices/ipin.sym} 40 -790 0 0 {name=p4 lab=PHB}
C {devices/ipin.sym} 40 -760 0 0 {name=p5 lab=CAS}
C {devices/ipin.sym} 40 -640 0 0 {name=p9 lab=GPA}
C {devices/ipin.sym} 40 -610 0 0 {name=p10 lab=GPB}
C {devices/ipin.sym} 40 -730 0 0 {name=p6 lab=CLOSE}
C {devices/ipin.sym} 40 -700 0 0 {name=p7 lab=OPEN}
C {devices/iopin.sym} 40 -670 0 0 {name=p8 lab=VSS}
L 4 300 -878 800 -878 {}
T {Pump pair} 300 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -700 0 0 {name=MN1
L=0.5
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -730 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 360 -670 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 360 -700 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l4 sig_type=std_logic lab=nga}
T {gate a VDD above VIN while A refills, so A reaches VIN at every stage} 400 -688 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -700 0 0 {name=MN2
L=0.5
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -730 0 1 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 660 -670 0 1 {name=l6 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 660 -700 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l8 sig_type=std_logic lab=ngb}
T {mirror of MN1} 700 -688 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -820 0 0 {name=MP1
L=0.5
W=10
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -850 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 360 -790 0 1 {name=l10 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 360 -820 0 1 {name=l11 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l12 sig_type=std_logic lab=pga}
T {gate a VDD below VOUT while A transfers, 3 x 10 um empties A within the phase at ss_cold} 400 -808 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -820 0 0 {name=MP2
L=0.5
W=10
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -850 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 660 -790 0 1 {name=l14 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 660 -820 0 1 {name=l15 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 620 -820 0 0 {name=l16 sig_type=std_logic lab=pgb}
T {mirror of MP1} 700 -808 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -820 0 0 {name=CA model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -850 0 1 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 960 -790 0 1 {name=l18 sig_type=std_logic lab=PHA}
T {2.5 pF pumping capacitor} 1020 -808 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -680 0 0 {name=CB model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -710 0 1 {name=l19 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 960 -650 0 1 {name=l20 sig_type=std_logic lab=PHB}
T {equal MIM unit} 1020 -668 0 0 0.15 0.15 {}
T {Wells: the pair p-well and its deep n-well on VIN, the PMOS n-well on W, the cascode p-wells X and XB over a deep n-well on CAS.} 1150 -880 0 0 0.15 0.15 {}
T {The layout carries their junctions, which extraction keeps as capacitance.} 1150 -860 0 0 0.15 0.15 {}
L 4 300 -538 800 -538 {}
T {Bulk-potential biasing} 300 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -460 0 0 {name=MWA
L=0.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -490 0 1 {name=l23 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 360 -430 0 1 {name=l24 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 360 -460 0 1 {name=l25 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 320 -460 0 0 {name=l26 sig_type=std_logic lab=pga}
T {W follows A while A transfers, driven with MP1 so W keeps pace with the first edges} 400 -448 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -460 0 0 {name=MWB
L=0.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -490 0 1 {name=l27 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 660 -430 0 1 {name=l28 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 660 -460 0 1 {name=l29 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 620 -460 0 0 {name=l30 sig_type=std_logic lab=pgb}
T {W follows B while B transfers} 700 -448 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -460 0 0 {name=MWO
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -490 0 1 {name=l31 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 960 -430 0 1 {name=l32 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 960 -460 0 1 {name=l33 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 920 -460 0 0 {name=l34 sig_type=std_logic lab=VIN}
T {W follows VOUT with the clock stopped} 1000 -448 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -460 0 0 {name=MWG
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -490 0 1 {name=l35 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l36 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1260 -460 0 1 {name=l37 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1220 -460 0 0 {name=l38 sig_type=std_logic lab=g}
T {ties W to VOUT while the switches close} 1300 -448 0 0 0.15 0.15 {}
L 4 300 -338 800 -338 {}
T {Exit precharge switches} 300 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -260 0 0 {name=MSA
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -290 0 1 {name=l41 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l42 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 360 -260 0 1 {name=l43 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l44 sig_type=std_logic lab=g}
T {25 ns on 2.5 pF at ss_cold} 400 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -260 0 0 {name=MSB
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -290 0 1 {name=l45 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l46 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l47 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l48 sig_type=std_logic lab=g}
T {as MSA} 700 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -260 0 0 {name=MSO
L=0.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -290 0 1 {name=l49 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l50 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 960 -260 0 1 {name=l51 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l52 sig_type=std_logic lab=g}
T {keeps VOUT at or above VIN while VOUT discharges} 1000 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -260 0 0 {name=MSNA
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -290 0 1 {name=l230 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l231 sig_type=std_logic lab=nga}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l232 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l233 sig_type=std_logic lab=g}
T {pulls NGA to VIN in the exit, so no boosted gate is left above a collapsed stage} 1300 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -260 0 0 {name=MSNB
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -290 0 1 {name=l234 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1560 -230 0 1 {name=l235 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 1560 -260 0 1 {name=l236 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l237 sig_type=std_logic lab=g}
T {as MSNA} 1600 -248 0 0 0.15 0.15 {}
L 4 300 -138 800 -138 {}
T {Gate latch and clamps} 300 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -60 0 0 {name=MPA
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l53 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l54 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l55 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l56 sig_type=std_logic lab=gb}
T {lifts G to W in a few ns at start-up} 400 -48 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -60 0 0 {name=MPB
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l57 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l58 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l59 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l60 sig_type=std_logic lab=g}
T {L = 4 keeps GB within 0.2 V of W as W collapses in the exit, still weaker than MNEB} 700 -48 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -60 0 0 {name=CK model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l61 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l62 sig_type=std_logic lab=CLOSE}
T {CLOSE edge moves GB by 0.85 V at ss_cold, still enough to turn MPA off, and by 1.2 V at ff_hot} 1000 -48 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 100 0 0 {name=MCG1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 360 70 0 1 {name=l63 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 360 130 0 1 {name=l64 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 360 100 0 1 {name=l65 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 320 100 0 0 {name=l66 sig_type=std_logic lab=g1}
T {three diodes hold W - G near 3.8 V} 400 112 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 200 0 0 {name=MCG2
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 360 170 0 1 {name=l67 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 360 230 0 1 {name=l68 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 360 200 0 1 {name=l69 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 320 200 0 0 {name=l70 sig_type=std_logic lab=g2}
T {own n-well, no body effect} 400 212 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 300 0 0 {name=MCG3
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 360 270 0 1 {name=l71 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 360 330 0 1 {name=l72 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 360 300 0 1 {name=l73 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 320 300 0 0 {name=l74 sig_type=std_logic lab=g}
T {leaks nA with W - G = VDD} 400 312 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 100 0 0 {name=MCH1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 70 0 1 {name=l75 sig_type=std_logic lab=gb1}
C {devices/lab_pin.sym} 660 130 0 1 {name=l76 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 660 100 0 1 {name=l77 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 620 100 0 0 {name=l78 sig_type=std_logic lab=gb1}
T {two diodes from VOUT keep MPA drive low} 700 112 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 200 0 0 {name=MCH2
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 170 0 1 {name=l79 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 660 230 0 1 {name=l80 sig_type=std_logic lab=gb1}
C {devices/lab_pin.sym} 660 200 0 1 {name=l81 sig_type=std_logic lab=gb1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l82 sig_type=std_logic lab=gb}
T {own n-well, its gate sets the kick divider} 700 212 0 0 0.15 0.15 {}
L 4 900 -138 1400 -138 {}
T {Command ladders} 900 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -60 0 0 {name=MNC
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -90 0 1 {name=l83 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l84 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 960 -60 0 1 {name=l85 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l86 sig_type=std_logic lab=CAS}
T {CAS cascode, p-well on its source} 1000 -48 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 60 0 0 {name=MNE
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 30 0 1 {name=l87 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 960 90 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 60 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 60 0 0 {name=l90 sig_type=std_logic lab=CLOSE}
T {about 2 uA, sets the clamp current} 1000 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -60 0 0 {name=MNCB
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l93 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l94 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1260 -60 0 1 {name=l95 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l96 sig_type=std_logic lab=CAS}
T {as MNC} 1300 -48 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 60 0 0 {name=MNEB
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l97 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l100 sig_type=std_logic lab=OPEN}
T {four times MNE, overrides MPB} 1300 72 0 0 0.15 0.15 {}
L 4 300 462 800 462 {}
T {Gate boost} 300 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 560 0 0 {name=CPA model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 530 0 1 {name=l200 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 340 590 0 1 {name=l201 sig_type=std_logic lab=GPA}
T {0.55 pF against about 0.1 pF of gate, 85% of GPA reaches PGA} 400 572 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 560 0 0 {name=CPB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 530 0 1 {name=l202 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 640 590 0 1 {name=l203 sig_type=std_logic lab=GPB}
T {as CPA} 700 572 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 560 0 0 {name=MKA
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 530 0 1 {name=l204 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 960 590 0 1 {name=l205 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 960 560 0 1 {name=l206 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 920 560 0 0 {name=l207 sig_type=std_logic lab=pgb}
T {resets PGA to VOUT while PGB is low, within a few ns} 1000 572 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 560 0 0 {name=MKB
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l208 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 1260 590 0 1 {name=l209 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1260 560 0 1 {name=l210 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l211 sig_type=std_logic lab=pga}
T {as MKA} 1300 572 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 700 0 0 {name=CNA model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 670 0 1 {name=l212 sig_type=std_logic lab=nga}
C {devices/lab_pin.sym} 340 730 0 1 {name=l213 sig_type=std_logic lab=PHB}
T {0.17 pF against 20 fF of gate, follows the opposite phase} 400 712 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 700 0 0 {name=CNB model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 670 0 1 {name=l214 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 640 730 0 1 {name=l215 sig_type=std_logic lab=PHA}
T {as CNA} 700 712 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 700 0 0 {name=MLA
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 670 0 1 {name=l216 sig_type=std_logic lab=nga}
C {devices/lab_pin.sym} 960 730 0 1 {name=l217 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 960 700 0 1 {name=l218 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 920 700 0 0 {name=l219 sig_type=std_logic lab=ngb}
T {holds NGA at VIN while NGB is high} 1000 712 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 700 0 0 {name=MLB
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l220 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 1260 730 0 1 {name=l221 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1260 700 0 1 {name=l222 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l223 sig_type=std_logic lab=nga}
T {as MLA} 1300 712 0 0 0.15 0.15 {}

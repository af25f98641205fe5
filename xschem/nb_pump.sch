v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* nb_pump.sch: four-stage pump core with exit precharge
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -880 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -850 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -820 0 0 {name=p3 lab=PH1}
C {devices/ipin.sym} 40 -790 0 0 {name=p4 lab=PH2}
C {devices/ipin.sym} 140 -820 0 0 {name=p9 lab=GP1}
C {devices/ipin.sym} 140 -790 0 0 {name=p10 lab=GP2}
C {devices/ipin.sym} 40 -760 0 0 {name=p5 lab=PRE_N}
C {devices/ipin.sym} 40 -730 0 0 {name=p6 lab=PRE_O}
C {devices/ipin.sym} 40 -700 0 0 {name=p7 lab=PDIS}
C {devices/iopin.sym} 40 -670 0 0 {name=p8 lab=VOUT}
L 4 300 -878 800 -878 {}
T {Stage chain} 300 -900 0 0 0.4 0.4 {}
C {nb_stage.sym} 420 -740 0 0 {name=x1}
C {devices/lab_pin.sym} 520 -780 0 1 {name=l300 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 520 -760 0 1 {name=l301 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -800 0 1 {name=l2 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 320 -780 0 0 {name=l3 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 320 -760 0 0 {name=l4 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 320 -740 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -720 0 0 {name=l6 sig_type=std_logic lab=close}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l7 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 320 -680 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {nb_stage.sym} 720 -740 0 0 {name=x2}
C {devices/lab_pin.sym} 820 -780 0 1 {name=l302 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l303 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l9 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l10 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 620 -780 0 0 {name=l11 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 620 -760 0 0 {name=l12 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 620 -740 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -720 0 0 {name=l14 sig_type=std_logic lab=close}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l15 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 620 -680 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {nb_stage.sym} 1020 -740 0 0 {name=x3}
C {devices/lab_pin.sym} 1120 -780 0 1 {name=l304 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 1120 -760 0 1 {name=l305 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l17 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1120 -800 0 1 {name=l18 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 920 -780 0 0 {name=l19 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 920 -760 0 0 {name=l20 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 920 -740 0 0 {name=l21 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 920 -720 0 0 {name=l22 sig_type=std_logic lab=close}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l23 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 920 -680 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {nb_stage.sym} 1320 -740 0 0 {name=x4}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l306 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 1420 -760 0 1 {name=l307 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l25 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l26 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1220 -780 0 0 {name=l27 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l28 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1220 -740 0 0 {name=l29 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1220 -720 0 0 {name=l30 sig_type=std_logic lab=close}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l31 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 1220 -680 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {CAS sits two stages down (VDD for x1 and x2), so no ladder device sees more than 4.5 V} 320 -620 0 0 0.15 0.15 {}
L 4 300 -498 800 -498 {}
T {Output switch} 300 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -420 0 0 {name=MO
L=0.5
W=12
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
C {devices/lab_pin.sym} 360 -450 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -390 0 1 {name=l34 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 360 -420 0 1 {name=l35 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l36 sig_type=std_logic lab=go}
T {about 1.3 kOhm at ss_cold with VOUT = VDD + 0.2 V} 400 -408 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -420 0 0 {name=MOPA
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
C {devices/lab_pin.sym} 660 -450 0 1 {name=l37 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 660 -390 0 1 {name=l38 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 660 -420 0 1 {name=l39 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l40 sig_type=std_logic lab=gob}
T {as MPA} 700 -408 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -420 0 0 {name=MOPB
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -450 0 1 {name=l41 sig_type=std_logic lab=gob}
C {devices/lab_pin.sym} 960 -390 0 1 {name=l42 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 960 -420 0 1 {name=l43 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l44 sig_type=std_logic lab=go}
T {weaker than MOEB} 1000 -408 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -420 0 0 {name=COK model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -450 0 1 {name=l45 sig_type=std_logic lab=gob}
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l46 sig_type=std_logic lab=close_o}
T {as CK} 1300 -408 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -260 0 0 {name=MOCG1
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
C {devices/lab_pin.sym} 360 -290 0 1 {name=l47 sig_type=std_logic lab=go1}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l48 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 360 -260 0 1 {name=l49 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l50 sig_type=std_logic lab=go1}
T {clamp as in nb_stage} 400 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -160 0 0 {name=MOCG2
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
C {devices/lab_pin.sym} 360 -190 0 1 {name=l51 sig_type=std_logic lab=go2}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l52 sig_type=std_logic lab=go1}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l53 sig_type=std_logic lab=go1}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l54 sig_type=std_logic lab=go2}
T {as MOCG1} 470 -148 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -60 0 0 {name=MOCG3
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
C {devices/lab_pin.sym} 360 -90 0 1 {name=l55 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l56 sig_type=std_logic lab=go2}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l57 sig_type=std_logic lab=go2}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l58 sig_type=std_logic lab=go}
T {as MOCG1} 470 -48 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -260 0 0 {name=MOCH1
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
C {devices/lab_pin.sym} 660 -290 0 1 {name=l59 sig_type=std_logic lab=gob1}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l60 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l61 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l62 sig_type=std_logic lab=gob1}
T {two diodes hold MOPA drive low} 770 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -160 0 0 {name=MOCH2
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
C {devices/lab_pin.sym} 660 -190 0 1 {name=l63 sig_type=std_logic lab=gob}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l64 sig_type=std_logic lab=gob1}
C {devices/lab_pin.sym} 660 -160 0 1 {name=l65 sig_type=std_logic lab=gob1}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l66 sig_type=std_logic lab=gob}
T {as MOCH1} 770 -148 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -260 0 0 {name=MOC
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
C {devices/lab_pin.sym} 960 -290 0 1 {name=l67 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l68 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 960 -260 0 1 {name=l69 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l70 sig_type=std_logic lab=v2}
T {cascode on V(2)} 1000 -248 0 0 0.15 0.15 {}
T {cascode p-wells XO and XOB, each ringed, in a deep n-well on V(2)} 1160 -188 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -140 0 0 {name=MOE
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
C {devices/lab_pin.sym} 960 -170 0 1 {name=l71 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 960 -110 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -140 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l74 sig_type=std_logic lab=close_o}
T {long L sets the clamp current} 1070 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -260 0 0 {name=MOCB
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
C {devices/lab_pin.sym} 1260 -290 0 1 {name=l77 sig_type=std_logic lab=gob}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l78 sig_type=std_logic lab=xob}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l79 sig_type=std_logic lab=xob}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l80 sig_type=std_logic lab=v2}
T {as MOC} 1370 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -140 0 0 {name=MOEB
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
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l81 sig_type=std_logic lab=xob}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -140 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l84 sig_type=std_logic lab=open_o}
T {four times MOE, overrides MOPB} 1370 -128 0 0 0.15 0.15 {}
L 4 300 82 800 82 {}
T {Command logic} 300 60 0 0 0.4 0.4 {}
T {Gates at 0.42 n / 0.84 p, or 1.68 p in series pairs, because each drives only logic, ladder gates and a kick MIM.
The 0.42/10 inverters and 10 x 10 um MIMs (0.2 pF) set the OPEN and open_o pulse widths.} 300 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 180 0 0 {name=IPNP
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 360 150 0 1 {name=l87 sig_type=std_logic lab=pren_b}
C {devices/lab_pin.sym} 360 210 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 180 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 180 0 0 {name=l90 sig_type=std_logic lab=PRE_N}
T {logic only, twice the n width} 470 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=IPNN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 360 270 0 1 {name=l91 sig_type=std_logic lab=pren_b}
C {devices/lab_pin.sym} 360 330 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 300 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l94 sig_type=std_logic lab=PRE_N}
T {minimum size, logic only} 470 312 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 100 0 0 {name=NCLPA
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 660 70 0 1 {name=l95 sig_type=std_logic lab=ncl_m}
C {devices/lab_pin.sym} 660 130 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 100 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 100 0 0 {name=l98 sig_type=std_logic lab=pren_b}
T {series pair, twice the inverter width} 770 112 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 180 0 0 {name=NCLPB
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 660 150 0 1 {name=l99 sig_type=std_logic lab=close}
C {devices/lab_pin.sym} 660 210 0 1 {name=l100 sig_type=std_logic lab=ncl_m}
C {devices/lab_pin.sym} 660 180 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 180 0 0 {name=l102 sig_type=std_logic lab=PDIS}
T {as NCLPA} 770 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=NCLNA
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 660 270 0 1 {name=l103 sig_type=std_logic lab=close}
C {devices/lab_pin.sym} 660 330 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 300 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l106 sig_type=std_logic lab=pren_b}
T {as IPNN} 770 312 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=NCLNB
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 860 270 0 1 {name=l107 sig_type=std_logic lab=close}
C {devices/lab_pin.sym} 860 330 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 300 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 0 {name=l110 sig_type=std_logic lab=PDIS}
T {as IPNN} 970 312 0 0 0.15 0.15 {}
T {CLOSE = PRE_N and not PDIS} 640 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 500 0 0 {name=IPD1P
L=10
W=0.42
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
C {devices/lab_pin.sym} 360 470 0 1 {name=l111 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 360 530 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 500 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 500 0 0 {name=l114 sig_type=std_logic lab=PRE_N}
T {slow edge sets the OPEN pulse} 400 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 620 0 0 {name=IPD1N
L=10
W=0.42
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
C {devices/lab_pin.sym} 360 590 0 1 {name=l115 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 360 650 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 620 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 620 0 0 {name=l118 sig_type=std_logic lab=PRE_N}
T {as IPD1P} 470 632 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 720 0 0 {name=CDN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 690 0 1 {name=l119 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 340 750 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {delay load} 400 732 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 500 0 0 {name=IPD2P
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 660 470 0 1 {name=l121 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 660 530 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 500 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 500 0 0 {name=l124 sig_type=std_logic lab=dn1}
T {logic only, twice the n width} 770 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 620 0 0 {name=IPD2N
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 660 590 0 1 {name=l125 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 660 650 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 620 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 620 0 0 {name=l128 sig_type=std_logic lab=dn1}
T {minimum size, logic only} 770 632 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 500 0 0 {name=IPD3P
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 960 470 0 1 {name=l129 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 960 530 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 500 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 500 0 0 {name=l132 sig_type=std_logic lab=dn2}
T {as IPD2P} 1070 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 620 0 0 {name=IPD3N
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 960 590 0 1 {name=l133 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 960 650 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 620 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 620 0 0 {name=l136 sig_type=std_logic lab=dn2}
T {as IPD2N} 1070 632 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 420 0 0 {name=NOPPA
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1260 390 0 1 {name=l137 sig_type=std_logic lab=nop_m}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l140 sig_type=std_logic lab=PRE_N}
T {as NCLPA} 1370 432 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 500 0 0 {name=NOPPB
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1260 470 0 1 {name=l141 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l142 sig_type=std_logic lab=nop_m}
C {devices/lab_pin.sym} 1260 500 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l144 sig_type=std_logic lab=dn3}
T {as NCLPA} 1370 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 620 0 0 {name=NOPNA
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1260 590 0 1 {name=l145 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 620 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l148 sig_type=std_logic lab=PRE_N}
T {as IPNN} 1370 632 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 620 0 0 {name=NOPNB
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1460 590 0 1 {name=l149 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 1460 650 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 620 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l152 sig_type=std_logic lab=dn3}
T {as IPNN} 1570 632 0 0 0.15 0.15 {}
T {OPEN and open_o pulse high for about 0.22 us at tt after PRE_N and PRE_O fall} 1240 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 880 0 0 {name=IPO1P
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 360 850 0 1 {name=l153 sig_type=std_logic lab=preo_b}
C {devices/lab_pin.sym} 360 910 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 880 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 880 0 0 {name=l156 sig_type=std_logic lab=PRE_O}
T {as IPNP} 470 892 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1000 0 0 {name=IPO1N
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 360 970 0 1 {name=l157 sig_type=std_logic lab=preo_b}
C {devices/lab_pin.sym} 360 1030 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l160 sig_type=std_logic lab=PRE_O}
T {as IPNN} 470 1012 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=IPO2P
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 660 850 0 1 {name=l161 sig_type=std_logic lab=close_o}
C {devices/lab_pin.sym} 660 910 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 880 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 880 0 0 {name=l164 sig_type=std_logic lab=preo_b}
T {as IPNP} 770 892 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=IPO2N
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 660 970 0 1 {name=l165 sig_type=std_logic lab=close_o}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l168 sig_type=std_logic lab=preo_b}
T {as IPNN} 770 1012 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 880 0 0 {name=IOD1P
L=10
W=0.42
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
C {devices/lab_pin.sym} 960 850 0 1 {name=l169 sig_type=std_logic lab=do1}
C {devices/lab_pin.sym} 960 910 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 880 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 880 0 0 {name=l172 sig_type=std_logic lab=PRE_O}
T {slow edge sets the open_o pulse} 1070 892 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1000 0 0 {name=IOD1N
L=10
W=0.42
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
C {devices/lab_pin.sym} 960 970 0 1 {name=l173 sig_type=std_logic lab=do1}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l176 sig_type=std_logic lab=PRE_O}
T {as IOD1P} 1070 1012 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1100 0 0 {name=CDO model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l177 sig_type=std_logic lab=do1}
C {devices/lab_pin.sym} 940 1130 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {as CDN} 1070 1112 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 880 0 0 {name=IOD2P
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1260 850 0 1 {name=l179 sig_type=std_logic lab=do2}
C {devices/lab_pin.sym} 1260 910 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 880 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l182 sig_type=std_logic lab=do1}
T {as IPD2P} 1370 892 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=IOD2N
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1260 970 0 1 {name=l183 sig_type=std_logic lab=do2}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l186 sig_type=std_logic lab=do1}
T {as IPD2N} 1370 1012 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 880 0 0 {name=IOD3P
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1560 850 0 1 {name=l187 sig_type=std_logic lab=do3}
C {devices/lab_pin.sym} 1560 910 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 880 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l190 sig_type=std_logic lab=do2}
T {as IPD2P} 1670 892 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1000 0 0 {name=IOD3N
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1560 970 0 1 {name=l191 sig_type=std_logic lab=do3}
C {devices/lab_pin.sym} 1560 1030 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 1000 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l194 sig_type=std_logic lab=do2}
T {as IPD2N} 1670 1012 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 800 0 0 {name=NOOPA
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1860 770 0 1 {name=l195 sig_type=std_logic lab=noo_m}
C {devices/lab_pin.sym} 1860 830 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l198 sig_type=std_logic lab=PRE_O}
T {as NCLPA} 1970 812 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 880 0 0 {name=NOOPB
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1860 850 0 1 {name=l199 sig_type=std_logic lab=open_o}
C {devices/lab_pin.sym} 1860 910 0 1 {name=l200 sig_type=std_logic lab=noo_m}
C {devices/lab_pin.sym} 1860 880 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 880 0 0 {name=l202 sig_type=std_logic lab=do3}
T {as NCLPA} 1970 892 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1000 0 0 {name=NOONA
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1860 970 0 1 {name=l203 sig_type=std_logic lab=open_o}
C {devices/lab_pin.sym} 1860 1030 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 1000 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l206 sig_type=std_logic lab=PRE_O}
T {as IPNN} 1970 1012 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1000 0 0 {name=NOONB
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2060 970 0 1 {name=l207 sig_type=std_logic lab=open_o}
C {devices/lab_pin.sym} 2060 1030 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 1000 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l210 sig_type=std_logic lab=do3}
T {as IPNN} 2170 1012 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nb_comparator: hysteretic PUMP comparator} -560 -1380 0 0 0.4 0.4 {}
C {devices/iopin.sym} -520 -1280 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -1240 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -1200 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -520 -1160 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -520 -1120 0 0 {name=p5 lab=EN}
C {devices/opin.sym} -500 -1080 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=M1
L=2
W=8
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
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l3 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {8/2 pair, weak inversion, 1.2 mV sigma offset per pair} 90 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -880 0 0 {name=M2
L=2
W=8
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
C {devices/lab_pin.sym} 20 -910 0 0 {name=l5 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 20 -850 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -880 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {as M1} 90 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1240 0 0 {name=M3
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1270 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1210 0 0 {name=l10 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} -20 -1240 0 0 {name=l11 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 20 -1240 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {lvt loads keep the pair saturated at ss_cold} 90 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1120 0 0 {name=M4
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1150 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1090 0 0 {name=l14 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} -20 -1120 0 0 {name=l15 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 20 -1120 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {as M3} 90 -1126 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -760 0 0 {name=M5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -790 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -760 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -760 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {4x the bias diode, 4 uA tail} 90 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M6
L=2
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l23 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {1.5x copies of the loads speed the stage node} 90 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=M7
L=2
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l26 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l27 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {as M6, sources into stage} 90 -486 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=M8
L=2
W=3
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
C {devices/lab_pin.sym} 20 -390 0 0 {name=l29 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l31 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {NMOS mirror, 1:1 into M9} 90 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M9
L=2
W=3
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
C {devices/lab_pin.sym} 20 -270 0 0 {name=l33 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l35 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as M8, sinks the M6 copy} 90 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1240 0 0 {name=M14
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -1210 0 0 {name=l38 sig_type=std_logic lab=bias_top}
C {devices/lab_pin.sym} 780 -1240 0 0 {name=l39 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 -1240 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {opens the bias in standby} 890 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1240 0 0 {name=M30
L=2
W=2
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
C {devices/lab_pin.sym} 1520 -1270 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -1210 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -1240 0 0 {name=l143 sig_type=std_logic lab=bias_top}
C {devices/lab_pin.sym} 1520 -1240 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {about 30 fF, takes M14's gate charge when EN falls within a nanosecond, which lifted bias_top 0.33 V above VDD} 1590 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -1120 0 0 {name=R1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -1150 0 0 {name=l41 sig_type=std_logic lab=bias_top}
C {devices/lab_pin.sym} 800 -1090 0 0 {name=l42 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 780 -1120 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {8 units as in the divider, 1.2 Mohm, about 1 uA} 920 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -1040 0 0 {name=R2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -1070 0 0 {name=l44 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 800 -1010 0 0 {name=l45 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 780 -1040 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {as R1} 920 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -960 0 0 {name=R3
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -990 0 0 {name=l47 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 800 -930 0 0 {name=l48 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 780 -960 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {as R1} 920 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -880 0 0 {name=R4
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -910 0 0 {name=l50 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 800 -850 0 0 {name=l51 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 780 -880 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {as R1} 920 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -800 0 0 {name=R5
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -830 0 0 {name=l53 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 800 -770 0 0 {name=l54 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {as R1} 920 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -720 0 0 {name=R6
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -750 0 0 {name=l56 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 800 -690 0 0 {name=l57 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 780 -720 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {as R1} 920 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -640 0 0 {name=R7
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l59 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 800 -610 0 0 {name=l60 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 780 -640 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {as R1} 920 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -560 0 0 {name=R8
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l62 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 800 -530 0 0 {name=l63 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {as R1} 920 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M10
L=2
W=1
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
C {devices/lab_pin.sym} 820 -430 0 0 {name=l65 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l67 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {bias diode, same L as M5 for the 4x tail} 890 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=M15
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
C {devices/lab_pin.sym} 820 -310 0 0 {name=l69 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l71 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {clamps nbias in standby, minimum size} 890 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1000 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1030 0 0 {name=l73 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 1520 -970 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l75 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1520 -1000 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {0.11 uA, L = 8 makes up the hysteresis M28 takes, 4.8 mV at tt} 1590 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -880 0 0 {name=M12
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
C {devices/lab_pin.sym} 1520 -910 0 0 {name=l77 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 1520 -850 0 0 {name=l78 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 1480 -880 0 0 {name=l79 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1520 -880 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {adds the sink to the winning side} 1590 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -760 0 0 {name=M13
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
C {devices/lab_pin.sym} 1520 -790 0 0 {name=l81 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 1520 -730 0 0 {name=l82 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 1480 -760 0 0 {name=l83 sig_type=std_logic lab=pump_b}
C {devices/lab_pin.sym} 1520 -760 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {as M12, pair_n side} 1590 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l86 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l87 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {standby clamps, minimum size} 1590 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -480 0 0 {name=M17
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l90 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 1480 -480 0 0 {name=l91 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {as M16, on pair_p} 1590 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -360 0 0 {name=M18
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
C {devices/lab_pin.sym} 1520 -390 0 0 {name=l93 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -360 0 0 {name=l95 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 -360 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {as M16, holds stage low} 1590 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1240 0 0 {name=M19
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
C {devices/lab_pin.sym} 2220 -1270 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -1210 0 0 {name=l98 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2180 -1240 0 0 {name=l99 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2220 -1240 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {minimum logic} 2290 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1120 0 0 {name=M20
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
C {devices/lab_pin.sym} 2220 -1150 0 0 {name=l101 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2220 -1090 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -1120 0 0 {name=l103 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2220 -1120 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {en_b inverter NMOS, minimum} 2290 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1000 0 0 {name=M21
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
C {devices/lab_pin.sym} 2220 -1030 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -970 0 0 {name=l106 sig_type=std_logic lab=pump_b}
C {devices/lab_pin.sym} 2180 -1000 0 0 {name=l107 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 2220 -1000 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {stage inverter, as M19} 2290 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -880 0 0 {name=M22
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
C {devices/lab_pin.sym} 2220 -910 0 0 {name=l109 sig_type=std_logic lab=pump_b}
C {devices/lab_pin.sym} 2220 -850 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -880 0 0 {name=l111 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 2220 -880 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {as M20} 2290 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -760 0 0 {name=M23
L=0.15
W=2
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
C {devices/lab_pin.sym} 2220 -790 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -730 0 0 {name=l114 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 2180 -760 0 0 {name=l115 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2220 -760 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {NOR holds OUT low in standby} 2290 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -640 0 0 {name=M24
L=0.15
W=2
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
C {devices/lab_pin.sym} 2220 -670 0 0 {name=l117 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 2220 -610 0 0 {name=l118 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2180 -640 0 0 {name=l119 sig_type=std_logic lab=pump_b}
C {devices/lab_pin.sym} 2220 -640 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {stacked with M23, both widened to 2 um} 2290 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -520 0 0 {name=M25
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -550 0 0 {name=l121 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2220 -490 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -520 0 0 {name=l123 sig_type=std_logic lab=pump_b}
C {devices/lab_pin.sym} 2220 -520 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {2x minimum, drives PUMP off the block} 2290 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=M26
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -430 0 0 {name=l125 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2220 -370 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l127 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {as M25, holds OUT low in standby} 2290 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -240 0 0 {name=M27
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -210 0 0 {name=l130 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l131 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1520 -240 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {as M16, holds hyst at VDD in standby} 1590 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -120 0 0 {name=M28
L=2
W=1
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
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l135 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {about 15 fF, takes the channel charge M11 puts on hyst at enable} 1590 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -280 0 0 {name=M29
L=2
W=1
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
C {devices/lab_pin.sym} 2220 -310 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -280 0 0 {name=l139 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 2220 -280 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {as M28, takes the kick of M23 and M24 turning off together at disable} 2290 -290 0 0 0.2 0.2 {}

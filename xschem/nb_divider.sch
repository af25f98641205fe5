v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nb_divider: gated VOUT/5 divider} -560 -1380 0 0 0.4 0.4 {}
T {20 units of 150k res_high_po, 16 above the tap and 4 below, 3.0M in all.
Units are equal so the ratio rests on matching, not on absolute sheet value.} -560 -1330 0 0 0.25 0.25 {}
C {devices/iopin.sym} -520 -1200 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -500 -1160 0 0 {name=p2 lab=TAP}
C {devices/ipin.sym} -520 -1120 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -520 -1080 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1200 0 0 {name=R1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=l1a sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l1b sig_type=std_logic lab=VSS}
T {150k unit: 0.35 x 150 um, about 350 ohm/sq with heads} 40 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1140 0 0 {name=R2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=l2a sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -1140 0 0 {name=l2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1080 0 0 {name=R3
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1110 0 0 {name=l3a sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 -1080 0 0 {name=l3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1020 0 0 {name=R4
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1050 0 0 {name=l4a sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -20 -1020 0 0 {name=l4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -960 0 0 {name=R5
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -990 0 0 {name=l5a sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} -20 -960 0 0 {name=l5b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -900 0 0 {name=R6
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l6a sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l6b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -840 0 0 {name=R7
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l7a sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l7b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -780 0 0 {name=R8
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -810 0 0 {name=l8a sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l8b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -720 0 0 {name=R9
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l9a sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l9b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -660 0 0 {name=R10
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -690 0 0 {name=l10a sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l10b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=R11
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l11a sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l11b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -540 0 0 {name=R12
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l12a sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l12b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -480 0 0 {name=R13
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l13a sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l13b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -420 0 0 {name=R14
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l14a sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l14b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -360 0 0 {name=R15
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l15a sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l15b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=R16
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l16a sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l16b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -240 0 0 {name=R17
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l17a sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l17b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -180 0 0 {name=R18
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l18a sig_type=std_logic lab=n17}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l18b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -120 0 0 {name=R19
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l19a sig_type=std_logic lab=n18}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l19b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -60 0 0 {name=R20
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l20a sig_type=std_logic lab=n19}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l20b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l20c sig_type=std_logic lab=bot}
T {dummies, both ends on VSS, one each side of the array} 240 -1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -1140 0 0 {name=R21
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -1170 0 0 {name=l21a sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -1110 0 0 {name=l21c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -1140 0 0 {name=l21b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 -1140 0 0 {name=R22
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -1170 0 0 {name=l22a sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -1110 0 0 {name=l22c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -1140 0 0 {name=l22b sig_type=std_logic lab=VSS}
T {speed-up: C1 x 2.4M = (C2 + comparator input) x 0.6M, so the tap follows
VOUT steps at 1/5 at once instead of with a 480k time constant} 240 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -840 0 0 {name=C1 model=cap_mim_m3_1 W=6.4 L=6.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -870 0 0 {name=l30 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 240 -810 0 0 {name=l31 sig_type=std_logic lab=TAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -840 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -870 0 0 {name=l32 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 400 -810 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {5 V switch: sees VOUT when open, so the sequencer opens it only with
VOUT back at VDD. 20/0.5 keeps Ron near 1k, under 0.3% of the 600k leg.} 240 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -600 0 0 {name=M1
W=20
L=0.5
nf=2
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
C {devices/lab_pin.sym} 260 -630 0 1 {name=l40 sig_type=std_logic lab=bot}
T {bot: 5 x 5 um (about 50 fF) takes the switch's channel charge when EN
falls, which took bot 0.37 V below VSS without it; a larger one slows the
string's own discharge into standby} 400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l44 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l41 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 260 -570 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 -600 0 1 {name=l43 sig_type=std_logic lab=VSS}

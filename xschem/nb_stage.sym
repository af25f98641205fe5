v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* nb_stage.sym: symbol of one pump stage
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VIN dir=inout}
L 4 -100 -60 -80 -60 {}
T {VIN} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VOUT dir=inout}
L 4 80 -60 100 -60 {}
T {VOUT} 75 -66 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PHA dir=in}
L 4 -100 -40 -80 -40 {}
T {PHA} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PHB dir=in}
L 4 -100 -20 -80 -20 {}
T {PHB} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=GPA dir=in}
L 4 80 -40 100 -40 {}
T {GPA} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=GPB dir=in}
L 4 80 -20 100 -20 {}
T {GPB} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CAS dir=in}
L 4 -100 0 -80 0 {}
T {CAS} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CLOSE dir=in}
L 4 -100 20 -80 20 {}
T {CLOSE} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OPEN dir=in}
L 4 -100 40 -80 40 {}
T {OPEN} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
L 4 -100 60 -80 60 {}
T {VSS} -75 54 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}

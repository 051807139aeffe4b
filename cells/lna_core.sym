v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 -100 60 -80 60 {}
L 4 -20 -140 -20 -120 {}
L 4 20 120 20 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=RFIN dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=G dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=E1 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=C2 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=RFOUT dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=IREF dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=B2R dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VDDL dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=BSR dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=GLO dir=inout}
B 5 -22.5 -142.5 -17.5 -137.5 {name=VDD dir=inout}
B 5 17.5 137.5 22.5 142.5 {name=VSS dir=inout}
T {RFIN} -75 -105 0 0 0.2 0.2 {}
T {G} -75 -65 0 0 0.2 0.2 {}
T {E1} -75 -25 0 0 0.2 0.2 {}
T {IREF} -75 15 0 0 0.2 0.2 {}
T {C2} 75 -105 0 1 0.2 0.2 {}
T {RFOUT} 75 -65 0 1 0.2 0.2 {}
T {B2R} 75 -25 0 1 0.2 0.2 {}
T {VDDL} 75 15 0 1 0.2 0.2 {}
T {BSR} 75 55 0 1 0.2 0.2 {}
T {GLO} -75 55 0 0 0.2 0.2 {}
T {VDD} -15 -115 0 0 0.2 0.2 {}
T {VSS} 25 100 0 0 0.2 0.2 {}
T {lna_core} -30 75 0 0 0.3 0.3 {}
T {@name} -30 95 0 0 0.2 0.2 {}

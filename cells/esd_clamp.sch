v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {esd_clamp: RC-inverter-triggered supply clamp with its rail capacitor (all MOS sg13_hv: the supply is 1.43-1.58 V, above the low-voltage oxide's rating)} -160 -300 0 0 0.3 0.3 {}
T {PS event: +0.5 A into the RF pad, through diodevdd_4kv onto VDD, macro unpowered (tests/test_esd_clamp.py)} -160 -270 0 0 0.25 0.25 {}
T {CDD 1.0 pF (25.8 x 25.8 um): the PS peak rises with rail C up to ~10 pF
(the PMOS drive waits for the rail), so CDD is kept small; at 2 A
8 or 16 pF read 3.2 to 3.3 V at slow, over 3.1 V with 1 pF} -160 140 0 0 0.2 0.2 {}
T {RT 1.05 kohm (rppd 1 x 4 um): with CT's 24 pF, tau = 26 ns, far past
the 1.4 ns pulse; lags a 1 us supply ramp by only ~40 mV} 100 -210 0 0 0.2 0.2 {}
T {CT 24 pF (4 x 63.2 x 63.2 um, under the
5625 um2 per-MIM limit): holds RC low
against the coupling of MP's 9600 um gate
(at 12 pF RC rose to half the rail at 2 A
and the PS peak at slow read 3.08 V);
cap_cmim over a MOS cap: the hv MOS cap
gives 1.8-2.4 fF/um2 at RC = 0-0.6 V, only
1.2-1.6x the MIM's 1.5, and is non-linear} 100 140 0 0 0.2 0.2 {}
T {MP 192 x 50/0.4 um (9600 um): drives MCL's
gate up while the rail rises; with CT sized for
the PS peak at 2 A: 2.71 V at slow (256 units:
2.67 V); a three-inverter chain was slower} 370 -230 0 0 0.2 0.2 {}
T {MN 8 x 10/0.45 um (80 um): holds the clamp gate
low in normal operation and on a supply ramp, where
one unit let the gate float to 0.32 V (half MCL's vth)
at 0.7 V of VDD; eight read 0.28 V} 370 140 0 0 0.2 0.2 {}
T {MCL 88 x 100/0.45 um (8800 um), ng=10 a unit:
carries a 2 A flat at 2.3 V (slow; 22 units read
4.8 V); split as m=88
because the kit's gate offset resistance (rgo) is
per instance: one ng=220 device lags ~100 ps} 640 140 0 0 0.2 0.2 {}
T {as/ad/ps/pd per unit from the kit's strip rule
(outer 0.34 um, inner 0.38 um), drain on VDD} 640 -110 0 0 0.2 0.2 {}
N 200 -30 200 0 {lab=RC}
N 200 0 200 30 {lab=RC}
N 200 0 380 0 {lab=RC}
N 380 -60 380 0 {lab=RC}
N 380 0 380 60 {lab=RC}
N 420 -30 420 0 {lab=G}
N 420 0 420 30 {lab=G}
N 420 0 600 0 {lab=G}
N 420 -60 440 -60 {lab=VDD}
N 440 -60 440 -90 {lab=VDD}
N 440 -90 420 -90 {lab=VDD}
N 420 -90 420 -120 {lab=VDD}
N 420 60 440 60 {lab=VSS}
N 440 60 440 90 {lab=VSS}
N 440 90 420 90 {lab=VSS}
N 420 90 420 120 {lab=VSS}
N 640 -30 640 -60 {lab=VDD}
N 640 0 660 0 {lab=VSS}
N 660 0 660 30 {lab=VSS}
N 660 30 640 30 {lab=VSS}
N 640 30 640 60 {lab=VSS}
C {devices/iopin.sym} -140 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -140 -140 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CDD
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RT
w=1e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 60 0 0 {name=CT
model=cap_cmim
w=63.2e-6
l=63.2e-6
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 200 90 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MP
l=0.4u
w=50u
ng=5
m=192
as=11e-12
ad=11e-12
ps=62.2e-6
pd=62.2e-6
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN
l=0.45u
w=10u
ng=1
m=8
as=3.4e-12
ad=3.4e-12
ps=20.68e-6
pd=20.68e-6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MCL
l=0.45u
w=100u
ng=10
m=88
as=22e-12
ad=19e-12
ps=124.4e-6
pd=103.8e-6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_wire.sym} 290 0 0 0 {name=l14 sig_type=std_logic lab=RC}
C {devices/lab_wire.sym} 510 0 0 0 {name=l15 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {Wire loads (lvs_ignore=open: simulation only), routing estimates from the first floorplan (MCL's 22 units in two
rows beside CT), kept for make size and the penalty bench's schematics; every macro bench simulates the drawn clamp,
whose extraction reads 1.86 pF VDD-VSS, 1.87 pF VDD-G and 0.69 pF VDD-RC, mostly Metal1 over the gates inside the devices:
CW_VDD 50 fF: the VDD rail ring, about 800 um of 5 um Metal3 around the clamp
CW_G 20 fF: the gate strap along MCL's units, about 200 um of 1 um Metal2
CW_RC 10 fF: RC from CT's plate to MP's and MN's gates, about 100 um of 1 um Metal2} -160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 420 0 0 {name=CW_VDD model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 0 390 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 450 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 420 0 0 {name=CW_G model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 150 390 0 0 {name=l18 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 150 450 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 420 0 0 {name=CW_RC model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 300 390 0 0 {name=l20 sig_type=std_logic lab=RC}
C {devices/lab_pin.sym} 300 450 0 0 {name=l21 sig_type=std_logic lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: the drawn core of hacvar, the 24 GHz npn13G2 cascode LNA (ports RFIN G E1 C2 RFOUT IREF B2R VDDL BSR GLO VDD VSS).
LG (RFIN-G), LE (E1-VSS), LD (VDDL-C2), LW (B2R-VSS) and LWS (BSR-VSS) are at the level above. Sizes from make size at tt (build/size/table.txt).} -300 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=E1}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=C2}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=RFOUT}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=IREF}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=B2R}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=VSS}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=VDDL}
C {iopin.sym} -300 -100 0 0 {name=p11 lab=BSR}
C {iopin.sym} -300 -70 0 0 {name=p12 lab=GLO}
T {Q2: 2 x Nx=8 = 16 emitters, two sevenths of the cascode area that it shares with QS (4 x Nx=10).
One instance raised NF at slow (4.3 dB) and S11 at fast (-6.8 dB)} -120 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 120 -330 0 1 {name=l211 lab=C2}
C {lab_pin.sym} 80 -300 0 0 {name=l212 lab=B2}
C {lab_pin.sym} 120 -270 0 1 {name=l213 lab=X}
C {lab_pin.sym} 120 -300 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 -330 0 1 {name=l221 lab=C2}
C {lab_pin.sym} 280 -300 0 0 {name=l222 lab=B2}
C {lab_pin.sym} 320 -270 0 1 {name=l223 lab=X}
C {lab_pin.sym} 320 -300 0 1 {name=l224 lab=VSS}
T {JVGS: 2 x Nx=2, diode-connected (cathode = emitter on B1, anode = base and collector on E1):
the least that holds Q1's reverse VBE under 1.2 V and 3 mA per emitter in the NS pulse at cold (R6);
its junction adds to Q1's base-emitter capacitance for the noise and input match (PCSNIM)} 680 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=JVGS1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 -330 0 1 {name=lj11 lab=E1}
C {lab_pin.sym} 680 -300 0 0 {name=lj12 lab=E1}
C {lab_pin.sym} 720 -270 0 1 {name=lj13 lab=B1}
C {lab_pin.sym} 720 -300 0 1 {name=lj14 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=JVGS2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -330 0 1 {name=lj21 lab=E1}
C {lab_pin.sym} 880 -300 0 0 {name=lj22 lab=E1}
C {lab_pin.sym} 920 -270 0 1 {name=lj23 lab=B1}
C {lab_pin.sym} 920 -300 0 1 {name=lj24 lab=VSS}
T {Q1: 4 x Nx=6 = 24 emitters at 10 mA (0.42 mA each): the fewest emitters within 0.05 dB of the least NFmin at slow,
with VBE at cold under 0.93 V (R8, R9); 4 separate instances average the kit's per-instance area mismatch (R12)} 80 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 120 -30 0 1 {name=l111 lab=X}
C {lab_pin.sym} 80 0 0 0 {name=l112 lab=B1}
C {lab_pin.sym} 120 30 0 1 {name=l113 lab=E1}
C {lab_pin.sym} 120 0 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 320 -30 0 1 {name=l121 lab=X}
C {lab_pin.sym} 280 0 0 0 {name=l122 lab=B1}
C {lab_pin.sym} 320 30 0 1 {name=l123 lab=E1}
C {lab_pin.sym} 320 0 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 520 -30 0 1 {name=l131 lab=X}
C {lab_pin.sym} 480 0 0 0 {name=l132 lab=B1}
C {lab_pin.sym} 520 30 0 1 {name=l133 lab=E1}
C {lab_pin.sym} 520 0 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 720 -30 0 1 {name=l141 lab=X}
C {lab_pin.sym} 680 0 0 0 {name=l142 lab=B1}
C {lab_pin.sym} 720 30 0 1 {name=l143 lab=E1}
C {lab_pin.sym} 720 0 0 1 {name=l144 lab=VSS}
T {QREF: 2 x Nx=1, separate instances (R12): with Q1's 24 emitters a 1:12 mirror, IREF 0.833 mA} 80 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 300 0 0 {name=QREF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 270 0 1 {name=lr11 lab=IREF}
C {lab_pin.sym} 80 300 0 0 {name=lr12 lab=A}
C {lab_pin.sym} 120 330 0 1 {name=lr13 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=lr14 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=QREF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 270 0 1 {name=lr21 lab=IREF}
C {lab_pin.sym} 280 300 0 0 {name=lr22 lab=A}
C {lab_pin.sym} 320 330 0 1 {name=lr23 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=lr24 lab=VSS}
T {JVT, JVB: the kit's 4 kV input diodes, one each: the direct 0.5 A paths of PS (to VDD) and NS (from VSS);
together 107 fF at RFIN at bias, taken into the match as a fixed shunt (R7)} 480 190 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_4kv.sym} 600 300 0 0 {name=JVT model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=ld11 lab=VDD}
C {lab_pin.sym} 600 330 0 1 {name=ld12 lab=RFIN}
C {lab_pin.sym} 570 300 0 0 {name=ld13 lab=VSS}
C {sg13g2_pr/diodevss_4kv.sym} 800 300 0 0 {name=JVB model=diodevss_4kv spiceprefix=X m=1}
C {lab_pin.sym} 770 300 0 0 {name=ld21 lab=VDD}
C {lab_pin.sym} 800 270 0 1 {name=ld22 lab=RFIN}
C {lab_pin.sym} 800 330 0 1 {name=ld23 lab=VSS}
T {CIN 20 x 20 um (about 0.60 pF): blocks the DC path from RFIN to Q1's base;
part of the input match, from make size at the search's upper bound, which JVGS is sized against} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CIN model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 1 {name=lc11 lab=G}
C {lab_pin.sym} 100 630 0 1 {name=lc12 lab=B1}
T {COUT 8.165 x 8.165 um (about 0.1 pF): series arm of the output match with LD, from make size,
at its lower bound, which keeps C2's swing, and Q2's saturation, down (notes, output swing)} 260 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=COUT model=cap_cmim w=8.165e-06 l=8.165e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=lc21 lab=C2}
C {lab_pin.sym} 300 630 0 1 {name=lc22 lab=RFOUT}
T {CB2 10.65 x 10.65 um (0.17 pF): Q2's base decoupling through LW (R10). A larger CB2 returns more of the cascode's
regeneration, for gain at slow, but from 0.19 pF on K at fast fell under 1 near 60 GHz with LWS at half its value} 460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CB2 model=cap_cmim w=1.065e-05 l=1.065e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=lc31 lab=B2D}
C {lab_pin.sym} 500 630 0 1 {name=lc32 lab=B2R}
T {RREF 69.8 um x 0.5 um (about 36 kohm, 12 times RBAL): carries QREF's base current and so drops
what RBAL drops with Q1's base current: the mirror sees Q1's base-current drop (architecture, Bias)} 660 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=RREF w=0.5e-6 l=6.979e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 0 1 {name=lr31 lab=IREF}
C {lab_pin.sym} 700 630 0 1 {name=lr32 lab=A}
T {RBAL 5.6 um x 0.5 um (about 3 kohm): feeds Q1's base; its noise current at B1
stays small against the source seen there} 860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RBAL w=0.5e-6 l=5.565e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 1 {name=lr41 lab=IREF}
C {lab_pin.sym} 900 630 0 1 {name=lr42 lab=B1}
T {RDMP 20 um x 0.5 um (about 10 ohm): damps Q2's base return above CB2's resonance with LW,
where the base turns inductive (K above 1.5 to 60 GHz at tt)} 1260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=RDMP w=20e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 1 {name=lr61 lab=B2}
C {lab_pin.sym} 1300 630 0 1 {name=lr62 lab=B2D}
T {RSH 18.49 um x 1 um (about 4.8 kohm, make size, near the search's bound that its drawn slot sets), across LD (VDDL to C2): loads the output above the band,
where Q2's base return through CB2 and LW turns inductive and K at fast fell under 1 (notes, K at fast)} 1460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RSH w=1e-6 l=1.849e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 1 {name=lr71 lab=VDDL}
C {lab_pin.sym} 1500 630 0 1 {name=lr72 lab=C2}
T {ROUT 2.65 um x 0.5 um (about 1.5 kohm) at RFOUT: gives the output port loss below the band,
where the input-output coupling meets two nearly lossless ports (K at 1 GHz, D2); about 0.1 dB of S21} 1660 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 600 0 0 {name=ROUT w=0.5e-6 l=2.645e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 0 1 {name=lr81 lab=RFOUT}
C {lab_pin.sym} 1700 630 0 1 {name=lr82 lab=VSS}
T {RFIL 36 um x 2.5 um (about 20 ohm, make size): feeds VDDL, LD's supply end, from VDD. With CFIL it keeps
LD's RF current off VDD, whose supply line would close a loop through JVT to RFIN, and it damps that line's
resonance with CFIL below 1 GHz (K from 0.1 GHz through 0.1 to 3 nH). Its 0.2 V drop comes out of Q2's VCE only,
because RB2 stays on VDD and Q1's VCE (the tighter, 0.53 V at cold) keeps its room; 36 um wide for the 10 mA} 1860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 600 0 0 {name=RFIL w=3.6e-05 l=2.5e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 570 0 1 {name=lr91 lab=VDD}
C {lab_pin.sym} 1900 630 0 1 {name=lr92 lab=VDDL}
T {CFIL 16 x 30 x 30 um (about 22 pF, make size): LD's RF ground at VDDL (0.3 ohm at 24 GHz);
the least of the sizing's list that, with RFIL, holds K above 1.5 from 0.1 GHz for a supply line of 0.1 to 3 nH} 2060 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CFIL model=cap_cmim w=30e-6 l=30e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=lc41 lab=VDDL}
C {lab_pin.sym} 2100 630 0 1 {name=lc42 lab=VSS}
T {Wire loads (lvs_ignore=open: simulation only; once drawn, the extraction replaces them). Each is the first drawing's
extraction of that net (capacitance only, Magic on the kit's rules), rounded up by about a tenth; the sketch's 2 to 12 fF per net
had left out the metal of the transistors' own contact stacks, which couples base, emitter and collector strips (CC_B1_E1, CC_E1_X, CC_B2_X).
Input to output (CC_G_*, CC_RFIN_*, CC_B1_*): input-side metal is kept over 8 um from output-side metal and never crosses it, so the
drawing extracts none; each stands at the worst expected for parallel runs at that spacing (D2).
Those named after JVT, JVB or JVGS are that device's own metal, which the ESD-free reference leaves out.
CW_B2D, CW_RFOUT and CC_C2_RFOUT come from the drawing with CFIL beside the core, where RFOUT leaves at the top edge.
CW_X, CC_E1_X, CC_B2_X, CC_C2_X, CW_B2, CW_B2D, CW_C2 and CC_C2_RFOUT come from the drawing with QS in the cascode row.} 80 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1050 0 0 {name=CW_RFIN model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 1020 0 0 {name=lw0a lab=RFIN}
C {lab_pin.sym} 100 1080 0 0 {name=lw0b lab=VSS}
T {pin to the LG strap} 120 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 1050 0 0 {name=CW_JVT_RFIN model=cparasitic C=24f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 360 1020 0 0 {name=lw1a lab=RFIN}
C {lab_pin.sym} 360 1080 0 0 {name=lw1b lab=VDD}
T {JVT's metal and strap, to VDD} 380 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 1050 0 0 {name=CW_JVB_RFIN model=cparasitic C=22f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 620 1020 0 0 {name=lw2a lab=RFIN}
C {lab_pin.sym} 620 1080 0 0 {name=lw2b lab=VSS}
T {JVB's metal and strap} 640 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 1050 0 0 {name=CW_G model=cparasitic C=4f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 880 1020 0 0 {name=lw3a lab=G}
C {lab_pin.sym} 880 1080 0 0 {name=lw3b lab=VSS}
T {G pin to CIN's top plate} 900 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1050 0 0 {name=CC_G_B1 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1140 1020 0 0 {name=lw4a lab=G}
C {lab_pin.sym} 1140 1080 0 0 {name=lw4b lab=B1}
T {across CIN's plates' edges} 1160 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1050 0 0 {name=CW_B1 model=cparasitic C=22f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1400 1020 0 0 {name=lw5a lab=B1}
C {lab_pin.sym} 1400 1080 0 0 {name=lw5b lab=VSS}
T {CIN's bottom plate to Q1's bases, RBAL} 1420 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 1250 0 0 {name=CW_JVGS_B1 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 1220 0 0 {name=lw6a lab=B1}
C {lab_pin.sym} 100 1280 0 0 {name=lw6b lab=VSS}
T {JVGS's emitter strap} 120 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 1250 0 0 {name=CC_B1_E1 model=cparasitic C=16f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 360 1220 0 0 {name=lw7a lab=B1}
C {lab_pin.sym} 360 1280 0 0 {name=lw7b lab=E1}
T {Q1's base and emitter strips, stacked vias} 380 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 1250 0 0 {name=CW_E1 model=cparasitic C=22f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 620 1220 0 0 {name=lw8a lab=E1}
C {lab_pin.sym} 620 1280 0 0 {name=lw8b lab=VSS}
T {Q1's emitter plate to the E1 pin (TopMetal1)} 640 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 1250 0 0 {name=CW_JVGS_E1 model=cparasitic C=4f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 880 1220 0 0 {name=lw9a lab=E1}
C {lab_pin.sym} 880 1280 0 0 {name=lw9b lab=VSS}
T {JVGS's base-collector strap} 900 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1250 0 0 {name=CC_E1_X model=cparasitic C=17f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1140 1220 0 0 {name=lw10a lab=E1}
C {lab_pin.sym} 1140 1280 0 0 {name=lw10b lab=X}
T {Q1's emitter and collector stacks} 1160 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1250 0 0 {name=CW_X model=cparasitic C=38f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1400 1220 0 0 {name=lw11a lab=X}
C {lab_pin.sym} 1400 1280 0 0 {name=lw11b lab=VSS}
T {Q1's collectors to Q2's and QS's emitters} 1420 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 1450 0 0 {name=CC_B2_X model=cparasitic C=7.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 1420 0 0 {name=lw12a lab=B2}
C {lab_pin.sym} 100 1480 0 0 {name=lw12b lab=X}
T {Q2's base and emitter strips} 120 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 1450 0 0 {name=CC_C2_X model=cparasitic C=3.6f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 360 1420 0 0 {name=lw13a lab=C2}
C {lab_pin.sym} 360 1480 0 0 {name=lw13b lab=X}
T {Q2's collector and emitter strips} 380 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 1450 0 0 {name=CW_B2 model=cparasitic C=19f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 620 1420 0 0 {name=lw14a lab=B2}
C {lab_pin.sym} 620 1480 0 0 {name=lw14b lab=VSS}
T {Q2's bases to RB2, RDMP (two instances now)} 640 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 1450 0 0 {name=CW_B2D model=cparasitic C=8.9f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 880 1420 0 0 {name=lw15a lab=B2D}
C {lab_pin.sym} 880 1480 0 0 {name=lw15b lab=VSS}
T {CB2's bottom plate and RDMP} 900 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1450 0 0 {name=CW_C2 model=cparasitic C=15f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1140 1420 0 0 {name=lw16a lab=C2}
C {lab_pin.sym} 1140 1480 0 0 {name=lw16b lab=VSS}
T {Q2's collectors to COUT, RSH and the pin} 1160 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1450 0 0 {name=CW_RFOUT model=cparasitic C=5.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1400 1420 0 0 {name=lw17a lab=RFOUT}
C {lab_pin.sym} 1400 1480 0 0 {name=lw17b lab=VSS}
T {COUT's bottom plate to the pin} 1420 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 1650 0 0 {name=CC_C2_RFOUT model=cparasitic C=3.2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 1620 0 0 {name=lw18a lab=C2}
C {lab_pin.sym} 100 1680 0 0 {name=lw18b lab=RFOUT}
T {across COUT's plates' edges} 120 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 1650 0 0 {name=CC_G_RFOUT model=cparasitic C=0.2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 360 1620 0 0 {name=lw19a lab=G}
C {lab_pin.sym} 360 1680 0 0 {name=lw19b lab=RFOUT}
T {coupling, worst expected} 380 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 1650 0 0 {name=CC_G_C2 model=cparasitic C=0.2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 620 1620 0 0 {name=lw20a lab=G}
C {lab_pin.sym} 620 1680 0 0 {name=lw20b lab=C2}
T {coupling, worst expected} 640 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 1650 0 0 {name=CC_RFIN_RFOUT model=cparasitic C=0.1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 880 1620 0 0 {name=lw21a lab=RFIN}
C {lab_pin.sym} 880 1680 0 0 {name=lw21b lab=RFOUT}
T {coupling, worst expected} 900 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1650 0 0 {name=CC_RFIN_C2 model=cparasitic C=0.1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1140 1620 0 0 {name=lw22a lab=RFIN}
C {lab_pin.sym} 1140 1680 0 0 {name=lw22b lab=C2}
T {coupling, worst expected} 1160 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1650 0 0 {name=CC_B1_C2 model=cparasitic C=0.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1400 1620 0 0 {name=lw23a lab=B1}
C {lab_pin.sym} 1400 1680 0 0 {name=lw23b lab=C2}
T {coupling, worst expected} 1420 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 1850 0 0 {name=CC_B1_RFOUT model=cparasitic C=0.2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 1820 0 0 {name=lw24a lab=B1}
C {lab_pin.sym} 100 1880 0 0 {name=lw24b lab=RFOUT}
T {coupling, worst expected} 120 1890 0 0 0.15 0.15 {}
T {QS1 to QS4: 4 x Nx=10 = 40 emitters, 2.5 times Q2, from X to VDDL, two on each side of Q2. With BS at B2's level they
take five sevenths of Q1's signal current away from the load (the low gain, a step of about 12 dB at tt); with BS at VSS they
are off and only their junctions load X. Three times Q2 put the step at fast over 14 dB (notes, gain-step cost)} -120 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 2100 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -80 2070 0 1 {name=lg1 lab=VDDL}
C {lab_pin.sym} -120 2100 0 0 {name=lg2 lab=BS}
C {lab_pin.sym} -80 2130 0 1 {name=lg3 lab=X}
C {lab_pin.sym} -80 2100 0 1 {name=lg4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 2100 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 120 2070 0 1 {name=lg5 lab=VDDL}
C {lab_pin.sym} 80 2100 0 0 {name=lg6 lab=BS}
C {lab_pin.sym} 120 2130 0 1 {name=lg7 lab=X}
C {lab_pin.sym} 120 2100 0 1 {name=lg8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 2100 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 2070 0 1 {name=lg9 lab=VDDL}
C {lab_pin.sym} 280 2100 0 0 {name=lg10 lab=BS}
C {lab_pin.sym} 320 2130 0 1 {name=lg11 lab=X}
C {lab_pin.sym} 320 2100 0 1 {name=lg12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 2100 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 2070 0 1 {name=lg13 lab=VDDL}
C {lab_pin.sym} 480 2100 0 0 {name=lg14 lab=BS}
C {lab_pin.sym} 520 2130 0 1 {name=lg15 lab=X}
C {lab_pin.sym} 520 2100 0 1 {name=lg16 lab=VSS}
T {MPF and RB2 feed B2; MPSW and RBS feed BS as their replica at 2.5 times the width and 1/2.5 of the
resistance, for QS's 2.5 times the base current, so BS sits within a fraction of a mV of B2 in the low gain
and the link between them carries no base current (the step moves 0.25 dB per mV)} -120 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 2400 0 0 {name=MPF l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2370 0 1 {name=lg25 lab=VDD}
C {lab_pin.sym} -120 2400 0 0 {name=lg26 lab=VSS}
C {lab_pin.sym} -80 2430 0 1 {name=lg27 lab=B2F}
C {lab_pin.sym} -80 2400 0 1 {name=lg28 lab=VDD}
T {MPF 20 um in 4 fingers, always on:
the on-resistance that MPSW copies} -140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 2400 0 0 {name=RB2 w=0.5e-6 l=1.675e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2370 0 1 {name=lg29 lab=B2F}
C {lab_pin.sym} 150 2430 0 1 {name=lg30 lab=B2}
T {RB2 1.7 um x 0.5 um (about 1 kohm):
Q2's base current drops under 30 mV} 120 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 2400 0 0 {name=MPSW l=0.45u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 2370 0 1 {name=lg31 lab=VDD}
C {lab_pin.sym} 330 2400 0 0 {name=lg32 lab=N}
C {lab_pin.sym} 370 2430 0 1 {name=lg33 lab=BSF}
C {lab_pin.sym} 370 2400 0 1 {name=lg34 lab=VDD}
T {MPSW 50 um in 10 fingers:
2.5 MPFs, on when N is low} 310 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2400 0 0 {name=RBS w=1.25e-6 l=1.675e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2370 0 1 {name=lg35 lab=BSF}
C {lab_pin.sym} 600 2430 0 1 {name=lg36 lab=BS}
T {RBS 1.7 um x 1.25 um (about 400 ohm):
RB2 over 2.5} 570 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MNSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=lg37 lab=BS}
C {lab_pin.sym} 780 2400 0 0 {name=lg38 lab=N}
C {lab_pin.sym} 820 2430 0 1 {name=lg39 lab=VSS}
C {lab_pin.sym} 820 2400 0 1 {name=lg40 lab=VSS}
T {MNSW 4 um: holds BS at VSS in the high gain,
under 1 mV with MPSW's leakage} 760 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 2400 0 0 {name=RDS w=40e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 2370 0 1 {name=lg41 lab=BS}
C {lab_pin.sym} 1050 2430 0 1 {name=lg42 lab=BSD}
T {RDS 40 um x 0.5 um (about 5 ohm):
damps BS's return as RDMP does B2's} 1020 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 2400 0 0 {name=CBS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 2370 0 1 {name=lg43 lab=BSD}
C {lab_pin.sym} 1250 2430 0 1 {name=lg44 lab=BSR}
T {CBS 20 um (about 0.6 pF): BS's RF ground through its own pin BSR
and LWS. At 0.3 pF, 20 fF more at X took K at fast to 0.92;
at 0.6 pF K held 1.34 to 1.39 with 0 to 50 fF more (notes, gain-step cost)} 1220 2450 0 0 0.2 0.2 {}
T {GLO input (sg13_hv): a ratioed first stage switches fully from the core logic's 1.08 V, then two inverters
on VDD drive N, the switch's gate (N high: high gain)} -120 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 2700 0 0 {name=MNPD l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 2670 0 1 {name=lg45 lab=GLO}
C {lab_pin.sym} -120 2700 0 0 {name=lg46 lab=VDD}
C {lab_pin.sym} -80 2730 0 1 {name=lg47 lab=VSS}
C {lab_pin.sym} -80 2700 0 1 {name=lg48 lab=VSS}
T {MNPD 0.3 um x 10 um: weak pull-down,
GLO open selects the high gain (a few uA)} -140 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2700 0 0 {name=MNIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=lg49 lab=N1}
C {lab_pin.sym} 180 2700 0 0 {name=lg50 lab=GLO}
C {lab_pin.sym} 220 2730 0 1 {name=lg51 lab=VSS}
C {lab_pin.sym} 220 2700 0 1 {name=lg52 lab=VSS}
T {MNIN 2 um: overpowers MPLD
from GLO at 1.0 V} 160 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 2700 0 0 {name=MPLD l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2670 0 1 {name=lg53 lab=VDD}
C {lab_pin.sym} 430 2700 0 0 {name=lg54 lab=VSS}
C {lab_pin.sym} 470 2730 0 1 {name=lg55 lab=N1}
C {lab_pin.sym} 470 2700 0 1 {name=lg56 lab=VDD}
T {MPLD 0.5 um x 2 um: the weak load;
its few uA flow only in the low gain} 410 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2700 0 0 {name=MPI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2670 0 1 {name=lg57 lab=VDD}
C {lab_pin.sym} 680 2700 0 0 {name=lg58 lab=N1}
C {lab_pin.sym} 720 2730 0 1 {name=lg59 lab=N2}
C {lab_pin.sym} 720 2700 0 1 {name=lg60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2850 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2820 0 1 {name=lg61 lab=N2}
C {lab_pin.sym} 680 2850 0 0 {name=lg62 lab=N1}
C {lab_pin.sym} 720 2880 0 1 {name=lg63 lab=VSS}
C {lab_pin.sym} 720 2850 0 1 {name=lg64 lab=VSS}
T {MPI1, MNI1: restores N1's
ratioed low level} 660 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 2700 0 0 {name=MPI2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 2670 0 1 {name=lg65 lab=VDD}
C {lab_pin.sym} 930 2700 0 0 {name=lg66 lab=N2}
C {lab_pin.sym} 970 2730 0 1 {name=lg67 lab=N}
C {lab_pin.sym} 970 2700 0 1 {name=lg68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 2850 0 0 {name=MNI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 2820 0 1 {name=lg69 lab=N}
C {lab_pin.sym} 930 2850 0 0 {name=lg70 lab=N2}
C {lab_pin.sym} 970 2880 0 1 {name=lg71 lab=VSS}
C {lab_pin.sym} 970 2850 0 1 {name=lg72 lab=VSS}
T {MPI2, MNI2: drive MPSW's and
MNSW's gates (about 60 fF)} 910 2900 0 0 0.2 0.2 {}
T {Wire loads of the gain step's nets (lvs_ignore=open): the drawing with QS, extracted and rounded up by about a tenth.
BS's and B2's tracks run under the cascode row, crossed by its emitter fingers} 80 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 3100 0 0 {name=CC_BS_X model=cparasitic C=10.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 3070 0 0 {name=lg73 lab=BS}
C {lab_pin.sym} 100 3130 0 0 {name=lg74 lab=X}
T {QS's base and emitter strips} 120 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 3100 0 0 {name=CW_BS model=cparasitic C=29f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 360 3070 0 0 {name=lg75 lab=BS}
C {lab_pin.sym} 360 3130 0 0 {name=lg76 lab=VSS}
T {QS's bases to MNSW, RBS, RDS} 380 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 3100 0 0 {name=CC_VDDL_X model=cparasitic C=9.6f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 620 3070 0 0 {name=lg77 lab=VDDL}
C {lab_pin.sym} 620 3130 0 0 {name=lg78 lab=X}
T {QS's collector and emitter strips} 640 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 3100 0 0 {name=CW_BSD model=cparasitic C=17.6f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 880 3070 0 0 {name=lg79 lab=BSD}
C {lab_pin.sym} 880 3130 0 0 {name=lg80 lab=VSS}
T {CBS's bottom plate and RDS} 900 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 3100 0 0 {name=CW_N model=cparasitic C=9f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1140 3070 0 0 {name=lg81 lab=N}
C {lab_pin.sym} 1140 3130 0 0 {name=lg82 lab=VSS}
T {the switch's gates} 1160 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 3100 0 0 {name=CW_GLO model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1400 3070 0 0 {name=lg83 lab=GLO}
C {lab_pin.sym} 1400 3130 0 0 {name=lg84 lab=VSS}
T {GLO pin to MNIN} 1420 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1660 3100 0 0 {name=CC_B2_BS model=cparasitic C=6.8f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1660 3070 0 0 {name=lg9001 lab=B2}
C {lab_pin.sym} 1660 3130 0 0 {name=lg9002 lab=BS}
T {Q2's and QS's base strips side by side} 1680 3140 0 0 0.15 0.15 {}

# What the kit's decks refused in the gain step's drawing

The redrawn core (cascode row of eight, CBS, the switch and GLO's input) passed DRC and LVS after
these fixes, each found by `signoff run signoff/lna_core.toml --only drc,lvs`.

| rule | where | cause | fix |
|---|---|---|---|
| Cnt.c, Cnt.g2 | ends of the VSS tap strip | Magic places a painted contact strip's cuts on its grid, up to the strip's ends | the diffusion drawn as a strip, its contact area 0.2 um inside each end |
| M3.b | the channel between the MOS rows | each stage's Metal3 ended on the next gate line, 0.13 um from that stage's drain riser | the gate line jogs 0.6 um left on Metal2 to meet it |
| M5.f | RFIL beside CFIL | RFIL's Metal5 stack ran 36 um at 0.43 um from the array's wide bottom plate | RFIL 0.3 um further out |
| TM1.b | RDMP and RDS side by side; COUT | their TopMetal1 stacks 1 um apart; C2's link entered COUT's plate over 2 um of its 4.5 um | the resistors 2 um apart; the link spans the plate's height |
| M1.d, M2.d, V1.c | MNPD's drain, single vias, RB2 and RBS | with `vias 0` an rppd end is 0.16 um of Metal1; small pads under the area rules | the end's 0.29 um area painted under a via; MNPD's drain grown to 0.36 um; 0.4 um pads |

G's pin moved too. Once the Q1 row sat under Q2, CIN sat 45 um from the left edge, and the
TopMetal1 strap from the G pin there was about 30 pH in series with LG, which the extraction does
not see. G's pin now sits on the bottom edge right under CIN.

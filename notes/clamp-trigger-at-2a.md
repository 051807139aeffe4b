# The clamp scaled for 2 A, and its trigger node rose with the rail

**Seen.** With MCL four times wider (88 units) the positive pulse's rail at 2 A still peaked at
3.1 to 3.4 V at slow, although the flat part sat at 2.0 to 2.7 V. A wider MP made it no better
(3.19 V with 384 units), and neither did a larger CDD (8 pF: 3.23 V; 16 pF: 3.31 V). The peak
came about 0.1 ns into the pulse with MCL's gate at only 1.6 to 1.8 V.

**Cause.** RC, MP's gate, is held low only by CT. MP's gate capacitance couples RC to VDD, and at
192 units of 50 um (about 18 pF) against CT's 12 pF RC rose to 1.4 V, half the rail, so MP drove
the gate with half the rail's voltage. A wider MP coupled more, and a larger CDD slowed the rail
and MP's drive together. A chain of three inverters, tried in its place, was slower still
(4.0 V at slow): each stage adds its own delay at a rail of 1 to 2 V.

**Fix.** CT doubled to 24 pF (four MIMs of 63.2 um), with RT halved to 1.05 kohm so that the
trigger's time constant stays at 26 ns. The peak at 2 A then read 2.71 V at slow and 2.50 V at
cold on the schematics (the macro's esd_ps deck at ipulse 2, scratch sweeps of 2026-12-23).

# Model bench: the gain step's sizes are not third-order at -25 dBm a tone

**Seen.** after the gain step's circuit landed (commit 1382eaa, LE 5 pH against 15.6 pH before, LD
365 pH, the reference at 0.833 mA), the model bench stopped at every corner on its check of the
transistors' intercept. At tt the products read an intercept of -10.25 dBm at -25 dBm a tone and
-7.77 dBm at -30 dBm, 2.5 dB apart against the 1 dB allowed. The same happened with QS's six
instances taken out of the netlist (-11.31 and -8.28 dBm at tt), so QS is not the cause.

Intercepts read by `hacvar.model.run_tones` on lna_core's schematic with its wire loads
(build/netlist) of commit 1382eaa, at reltol 1e-5 unless noted:

| dBm a tone | tt | slow | fast | cold |
|---|---|---|---|---|
| -25 | -10.25 | -6.46 | -14.32 | |
| -30 | -7.77 (1e-7: -7.77) | -8.27 (1e-7: -8.27) | -8.78 (1e-7: -8.75) | |
| -35 | -7.53 (1e-7: -7.53) | -9.71 (1e-7: -9.69) | -7.52 (1e-7: -7.49) | |
| -40 | -7.02 (1e-6: -5.97, 1e-7: -6.77) | -10.28 | -7.02 | -3.00 |
| -45 | -6.70 (1e-6: -4.18, 1e-7: -5.01) | -10.21 | -6.88 | -2.37 |

A window from 6 to 16 ns read the same as the bench's 1 to 6 ns within 0.02 dB (tt at -35 and -40,
slow at -30 and -35), so the tones' start is not the cause.

**Cause.** with a third of the emitter degeneration, Q1's higher-order terms show at lower
power. At slow and fast the intercept still moves by 1.3 to 1.4 dB between -30 and -35 dBm, with
opposite signs, so a fifth-order term adds to the third-order product at one corner and takes
from it at the other. Under -35 dBm the products sink some 70 dB under the tones, and there the
reading moves by up to 2.5 dB with reltol, so the lower powers cannot serve as the check.

**Fix.** the bench's two tones are now -30 and -35 dBm, where reltol 1e-5 reads the same as 1e-7.
It passes at tt. At slow and fast the check still stops the bench, as it should, since the model's
cubic cannot follow products that are not third-order. With the LVS schematic (no wire loads) the
bench read -11.05 and -12.95 dBm at slow, and -13.13 and -9.61 dBm at fast. That left open the circuit's
linearity at slow and fast, or what the check should ask of it.

**Then.** The cause was the sizing's. Its search had driven LE to its lower bound of 5 pH and COUT to
0.05 pF, which put a large swing on C2. LE's lower bound is now 15 pH and COUT's 0.1 pF (notes, output
swing), and the check passes at every corner with the tones kept at -30 and -35 dBm.

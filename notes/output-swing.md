# The output's swing took Q2 into saturation

**Seen.** With LE back at 15 pH the model bench still stopped at fast on its third-order check
(intercepts of -9.18 dBm at -30 dBm a tone and -7.80 dBm at -35 dBm, 2026-12-23, schematic with wire
loads), and the intercept at slow read -9.1 dBm, against -1.3 dBm at tt before the gain step.

**Cause.** `make size` had matched the output into a high impedance at C2: COUT at 0.05 pF and LD at
433 pH, against 0.13 pF and 227 pH before. An AC run at 24 GHz scaled to -30 dBm a tone gave C2 a
swing of 0.32 V a tone at fast (0.13 V with the old sizes), so the two tones' peaks took Q2's VCE
of 0.73 V to about 0.1 V.

**Fix.** COUT's lower bound in the search is 0.1 pF. `make size` then chose COUT 0.103 pF and LD
420 pH, C2 swings 0.16 V a tone at fast, and the model bench read intercepts of -1.34 and -1.01 dBm
at fast and -4.94 and -5.70 dBm at slow on lna_core's extraction (`signoff sim signoff/hacvar.toml
model`, 2026-12-23). S21 at slow stays 13.5 dB and S11 improved at every corner.

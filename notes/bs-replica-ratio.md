# BS sat 2 mV over B2 at slow

**Seen.** In the full `signoff run signoff/hacvar.toml` of 2026-12-23 the gainstep bench read
BS 0.73 mV over B2 at tt and cold and 2.11 mV at slow, inside the 3 mV asked for but close to it,
and the step moves some 0.1 dB for each mV on this design.

**Cause.** MPSW and RBS were drawn as a replica of MPF and RB2 at three times the width, for QS of
three times Q2. When QS went to 2.5 times Q2 the replica stayed at three, so BS's feed dropped a
sixth less than B2's.

**Fix.** MPSW is 50 um in 10 fingers and RBS 1.25 um wide, 2.5 times MPF and RB2. The gainstep
bench on the extraction then read -0.04 mV at tt and -0.11 mV at slow (`signoff sim
signoff/hacvar.toml gainstep`, 2026-12-23), with the step at slow 10.92 dB against 11.13 dB before.

# Settle time: the tone's envelope read low, and a drifting baseline leaked into it

**Seen.** The first cut of hacvar.settle.envelope read a steady 24 GHz tone 0.25% low (about
0.02 dB) on a record with a solver's uneven steps of up to 1.5 ps, and a tone riding on a slow
baseline drift (20 mV over 5 ns under a 10 mV tone) read 0.5% off. A record that stopped 3 time
constants after a first-order lag still returned a settle time, measured against a final value
that was itself still moving.

**Cause.** The resampling onto the uniform grid was linear, which cuts the peaks of a sine at
about 30 points a period. The I/Q average over one whole period rejects DC but not a ramp, whose
product with the sine does not average to zero. The only check on the final stretch was its
spread against the band, and a slow tail stays inside half the band.

**Fix.** The record is resampled through a cubic spline, and I and Q are averaged twice over a
period (a triangle window), which rejects a linear drift too. The final stretch's two halves must
agree within a tenth of the band, or the record is refused as too short. tests/test_settle.py
covers each case.

# Model: twelve states gave wrong reactive terms at the ports

**Seen.** the first form of `model/hacvar.va` held one state pair for each pole pair and each
driving voltage (v1, v2, u: twelve states, seventeen nodes with the ports). Compiled by OpenVAF
and run in ngspice's AC bench, its Y22 differed from the fitted Y22 in the imaginary part, and the
term `ddt(V(rfout, vss))` answered to a drive at port 1. The fit itself matched the transistors'
Y matrix within 0.2% over 20 to 28 GHz.

**Cause.** not found to the end. Each state node is a current equation with its own ddt, and in
the twelve-state form each port's current summed states that other voltages drove; the reactive
parts came out as if the charges of two equations were shared. No single equation was wrong on
reading.

**Fix.** each port now holds its own two states per pole pair, driven by both port
voltages (v1 and v2): eight states. The cubic's four states, which came later, are driven by v1
alone and feed only the cubic, so they leave the AC response alone. Its AC S21 at 24 GHz agrees with
the transistors' within 0.002 dB at every corner (the model bench). `tests/test_model.py`
(test_fitted_model_agrees) runs the compiled model against the schematic at tt, and
the model bench prints s21_diff_db at every corner, so a return of the fault fails the row
model_s21.

# The reference's search called a round convergence that the bound on runs had cut short

**Seen.** On a copy with the reference current at 0.5 mA (old product sizes), the esd_penalty
bench (`signoff sim signoff/hacvar.toml esd_penalty --corner tt`, 2026-12-22) printed
nf_ref_db 1.5833 after 1499 runs, against a bound of 1500: its last round had been stopped by the
bound, not by the search's own tolerances, yet it counted as converged.

**Cause.** The search (hacvar/size.py, `match`) ends as converged when a restart round lowers the
cost by under 0.01 dB. A round given only the runs left under the bound can end with little gain
because it ran out of runs, which proves nothing about the match: the reference could still be
matched worse than it could be, which is exactly what makes the penalty look small.

**Fix.** A round counts towards convergence only if it had a whole round's budget or ended on its
own tolerances before using what it had; the failure message lists every round's gain. The
reference's bound is room for six whole rounds (1920 runs). The same copy then ran 8 rounds and 1919 runs without a round
gaining under 0.01 dB, and the bench failed on it, as it should ("did not converge").

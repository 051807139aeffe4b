# Two fault builds at once broke each other's PCells

**Seen.** In a clean-clone CI run, `signoff run signoff/hacvar.toml` reported the faults
cut_clamp_trigger and one_qref as errors: their builds failed in `make layout`, where
layout/npn_cells.py stopped with "FileNotFoundError: /tmp/via_stack_code_pre.py" from the kit's
PCell library. The same faults had built in the runs before.

**Cause.** signoff builds the fault copies side by side. The kit's PCell library writes each
preprocessed module to a fixed name in the system's temporary folder and removes it after
loading, so one build removed the file that another was about to load.

**Fix.** layout/npn_cells.py points Python's temporary folder at a folder of its own for each run
(removed at exit) before it loads the library. The kit's files are not touched.

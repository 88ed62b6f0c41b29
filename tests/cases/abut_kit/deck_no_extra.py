"""Stand-in for the kit's run_drc.py whose log shows every table finished but no sg13g2_maximal run."""

for line in [
    "klayout : tables selected: activ",
    "klayout : tables selected: metal1",
    "klayout : KLayout DRC run for tables 'metal1' completed in 1.00 seconds",
    "klayout : KLayout DRC run for tables 'activ' completed in 1.00 seconds",
    "run_drc | INFO    | KLayout DRC Check Passed: No DRC violations detected in the layout.",
]:
    print(line)

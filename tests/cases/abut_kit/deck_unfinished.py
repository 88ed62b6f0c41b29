"""Stand-in for the kit's run_drc.py whose log shows the metal1 table started but never finished."""

for line in [
    "klayout : tables selected: activ",
    "klayout : tables selected: metal1",
    "klayout : KLayout DRC run for tables 'activ' completed in 1.00 seconds",
    "klayout : IHP-SG13G2 Klayout DRC maximum runset output at: abut_pairs_sg13g2_maximal.lyrdb",
    "klayout : KLayout DRC run for maximum ruleSet completed in 1.00 seconds",
    "run_drc | INFO    | KLayout DRC Check Passed: No DRC violations detected in the layout.",
]:
    print(line)

# A plan cut short in the middle of its rows
plan {
    sites 3
    rows {
        bottom {start 0.45 columns {{gate n N1 p P1 pad 4

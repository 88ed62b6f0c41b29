# N2 and P2 left out of the plan
plan {
    sites 3
    rows {
        bottom {start 0.45 columns {{gate n N1 p P1 pad 4 shift -0.11}} wires {{jog mid 1.5 n p} {jog A 1 4 5} }}
        top {start 0.45 columns {{break}} wires {}}
    }
    metal2 {{mid 2 {bottom 4 top 4}}}
    pins {A {bottom 1 4 xx} Y {top 1 6 yy}}
}

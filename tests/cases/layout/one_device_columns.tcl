# The first inverter of tdcdly_x1 as two gate columns of one device each,
# their gates joined by a poly run under the strap of mid
plan {
    sites 5
    rows {
        bottom {
            start 0.45
            columns {{gate n N1 pad 4 shift -0.11} {gate p P1 flip 1 width 0.68}}
            wires {{jog mid 1.5 n p} {jog A 1 4 5} {poly A 4 1 2}}
        }
        top {start 0.45 columns {{gate n N2 p P2 pad 4 shift 0.09 flip 1}} wires {{jog Y 0.5 n p} {m1 mid 4 1 1.5}}}
    }
    metal2 {{mid 2 {bottom 4 top 4}}}
    pins {A {bottom 1 4 xx} Y {top 1 6 yy}}
}

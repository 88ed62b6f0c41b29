# A split column whose NMOS is 0.565 um wide, 5 nm over its limit
devices {
    {name N1 type nmos w 0.565 l 0.13 d mid g A s VSS}
    {name P1 type pmos w 0.76 l 0.13 d mid g A s VDD}
    {name N2 type nmos w 0.74 l 0.13 d Y g mid s VSS}
    {name P2 type pmos w 1.12 l 0.13 d Y g mid s VDD}
}
plan {
    sites 3
    rows {
        bottom {start 0.45 columns {{split n N1 p P1 shift {-0.11 -0.11}}} wires {{jog mid 1.5 n p} {jog A 1 3 5}}}
        top {start 0.45 columns {{gate n N2 p P2 pad 4 shift 0.09 flip 1}} wires {{jog Y 0.5 n p} {m1 mid 4 1 1.5}}}
    }
    metal2 {{mid 2 {bottom 4 top 4}}}
    pins {A {bottom 1 4 xx} Y {top 1 6 yy}}
}

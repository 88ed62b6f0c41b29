=============================
tundra-pll cell specification
=============================

tundra-pll is a library of digital-PLL front-end cells for IHP SG13G2. Each cell is two kit rows tall, so it abuts the kit's sg13g2_stdcell cells in the double-height rows that OpenROAD adds with ``initialize_floorplan -additional_sites TundraSite``. The numeric limits of the specification live in ``signoff/tundra.limits.toml``, which is locked; this document describes the cells and says how each figure is measured.

Cell template
=============

The bottom half of a cell is an ordinary kit row and the top half is its mirror image, so both outer rails are VSS and the middle rail is VDD. A cell is therefore unchanged under a flip about its middle, and it fits a TundraSite row in either orientation. The template numbers are read from the kit's sg13g2_inv_1 and its technology LEF by ``tundra/make_template.py`` and kept in ``tundra/template.tcl``. The generator and the checks read every number from there. The table shows the values that the template holds for the kit installed now.

=====================  ================================================================
item                   value
=====================  ================================================================
site                   TundraSite, CLASS CORE, SYMMETRY X Y, 0.48 x 7.56 um
width                  a whole number of sites
rails                  Metal1, 0.44 um wide, full width: VSS at y = 0 and 7.56, VDD at 3.78
ties                   full-width substrate ties under both VSS rails, a well tie under VDD
NWell                  y = 1.75 to 5.81, 0.24 um past both side edges
pSD                    over the ties and over the PMOS, 0.07 um past both side edges
tracks                 0.48 um in x (Metal2 pitch), 0.42 um in y (Metal1 pitch)
signal pins            Metal1, each with a Via1 landing on a track crossing off the rail tracks
cross-row wiring       Metal2, vertical
=====================  ================================================================

Inside a half row the NMOS sits near its VSS rail and the PMOS near VDD, with the gates kept 0.33 um from the tie diffusion as the kit's pSD rules need. Between them lies the channel, where gate contacts and wires run on the Metal1 tracks counted in 0.42 um steps from the row's VSS rail. The top row is drawn in the same frame and mirrored about the middle rail.

Layout writer
-------------

Each kind gives its cell as devices with their nets and sizes, the ports, a Verilog body and a stick plan (``tundra/kinds/tdcdly.tcl`` is the smallest example, ``tundra/kinds/tdcsmp.tcl`` the largest). The plan says where every device sits and how every net is wired, and the writer turns it into shapes on the template. It does not route: a library designer reads the plan as a stick diagram and reviews it.

A row of the plan is a list of columns from left to right. Neighbouring devices share diffusion, so the nodes between columns follow from the devices' source and drain nets. A node between two series devices whose net has no other terminal gets no contact. Every other node gets a column of contacts, and a supply contact is taken to its rail.

=========  ==================================================================================
column     meaning
=========  ==================================================================================
gate       one poly line with an NMOS and a PMOS on the same net, either of which may be left out
split      one poly position cut between the NMOS and the PMOS, each half on its own net
break      a diffusion break between two nets
=========  ==================================================================================

A column is as wide as its contacts and gate need (0.51 um between two contacts, 0.31 um between two series gates), and ``width`` makes it wider. ``left`` puts the gate that far from the column's left node. A gate column takes its contact on the channel track that ``pad`` names, moved by ``shift`` along the row. A split column puts its NMOS contact on track 3 (1.26 um) and its PMOS contact on track 5 (2.10 um), because contacts on neighbouring tracks would leave 0.12 um of poly between them; its NMOS is therefore at most 0.56 um wide and its PMOS at most 0.98 um. ``pad {3 -}`` leaves the PMOS half without a contact, to be joined in poly.

Positions in the wires are counted in columns: 2 is the gate of the second column, 2.5 the node after it, and ``t4`` the fourth Metal2 track (1.92 um).

=================================  ==========================================================
wire                               drawn as
=================================  ==========================================================
``m1 NET TRACK FROM TO``           Metal1 along a track, tracks 2 to 7 only
``jog NET AT FROM TO``             Metal1 across tracks at one position; ``n`` and ``p`` are the NMOS and PMOS contacts of a node, so ``jog Y 1.5 n p`` is an output's strap
``poly NET TRACK FROM TO``         a poly run in the channel, under the Metal1
``polyjog NET AT FROM TO``         poly across tracks at one position
=================================  ==========================================================

A net may have several wires. A net that crosses the middle rail, or has to get past an output's strap, uses Metal2: ``metal2`` lists for each such net its track K (at 0.48 K um, with 1 <= K <= n - 1 for a cell n sites wide) and the rows and tracks where a Via1 lands on it (``n`` or ``p`` lands on a node's contact). Vias are drawn as Via1_YY. ``pins`` gives each signal port a Via1 landing on an access point (0.48 K, 0.42 J). A pin's net that also runs in Metal2 has that Metal2 written as an obstruction in the LEF, because a router must reach the pin on Metal1.

Before it draws, the writer builds every shape of the plan with its net and refuses a plan in which two nets' shapes touch on one layer, poly crosses diffusion outside a planned gate, a terminal is not reached by its net's wires, a track or a width breaks the rules above, or a device is left out. The refusal names the row, the column and the net, exits non-zero and writes no view. Spacing is left to Magic's DRC, which the build runs on every cell, and to the kit's deck in sign-off. ``tundra/generate.tcl --topology FILE`` draws a cell with the devices and plan of FILE instead of its kind's, to try a plan before it goes into the kind's file.

Input
=====

A cell starts as one Tcl dict in ``cells/NAME.tcl``, for example::

    kind  tdcdly
    drive x1

============  ==========================================  ==========
key           values                                      kinds
============  ==========================================  ==========
kind          pfd, xorpd, bbpd, dcostage, tdcdly, tdcsmp  every cell
drive         x1, x2                                      every cell
reset_stages  2, 4 or 6                                   pfd
trim_bits     1 to 4                                      dcostage
============  ==========================================  ==========

The cell's name follows from the dict (``pfd_rd2_x1``, ``dcotrim_b3_x1``, ``tdcdly_x1``) and must equal the file's name. The reader refuses a file that is not a dict, a repeated key (Tcl would keep the last one silently), a missing, unknown or foreign key, a number that is not plain decimal (" 4", "04" and "0x4" are refused), a value out of range, and a name that differs from the file's. A refusal names the file and the key, exits non-zero and writes no view. Views are written through a temporary file and renamed, so an interrupted run never leaves half a view.

Cells of the first release
==========================

pfd_rd2_x1, dcotrim_b3_x1, tdcdly_x1 and tdcsmp_x1 are the central cells. They pass every check and route in the block before the others are drawn.

tdcdly_x1
---------

A non-inverting delay of two inverters, the tap of the TDC line. The first inverter is in the bottom row and the output inverter in the top row, turned so that its gate sits over the middle node's strap, and the middle node crosses the VDD rail once in Metal2. Both inverters have the same P/N ratio, so the rise and fall delays of the whole cell are close even where one inverter alone is not balanced.

========  =========  ===================================
port      direction  function
========  =========  ===================================
A         input      tap input
Y         output     Y = A
VDD, VSS  supply
========  =========  ===================================

======  ==========  ======
device  W (um)      L (um)
======  ==========  ======
N1, P1  0.50, 0.76  0.13
N2, P2  0.74, 1.12  0.13
======  ==========  ======

The cell is 1.44 x 7.56 um (3 sites, 10.886 um2, the figure ``tdcdly_x1.area_um2`` of ``signoff run signoff/tundra.toml``). One tdcdly and one tdcsmp D pin are its nominal load. In a line of extracted cells loaded by the next tdcdly_x1 alone, a tap takes 54.3 ps rising and 56.1 ps falling at tt and 88.5 and 89.8 ps at ss (probe run tap_load in ``benches/review``, on the layout of the stick-plan writer). Its datasheet, ``doc/datasheets/tdcdly_x1.md``, gives the characterised figures at both corners beside sg13g2_buf_1, the kit cell that a TDC line of kit cells would use.

tdcsmp_x1
---------

A static master-slave flip-flop, ports D, CLK and Q: Q takes D at the rising edge of CLK. Its setup and hold window is made as small and as centred as the circuit allows, because the window is part of the TDC's error.

D must load its tap like a plain gate, the same on both edges and in every state of the latch. The kit's sg13g2_dfrbp_1, whose D pin reaches a transmission gate into the transparent master, is no stand-in: on a tdcdly_x1 tap it made the falling delay 93.5 ps and the rising one 47.1 ps at tt, and 193.7 and 77.1 ps at ss (probe run tap_load). D therefore enters tdcsmp_x1 through an inverter. In the same run a tap loaded by tdcsmp_x1's D pin takes 65.4 ps rising and 64.7 ps falling with CLK low and 66.1 and 65.2 ps with CLK high at tt, and 105.5, 103.5, 106.6 and 104.3 ps at ss, so edge and latch state move the tap by at most 1.4 ps at tt and 3.1 ps at ss (run of the drawn cell with its two clock inverters). With the earlier cell, whose input inverter was 0.30 and 0.80 um, the same run gave at most 0.7 and 1.5 ps. The wider input NMOS puts the decision points of the two D edges together, and costs this much of the tap's symmetry.

=========  =========  ======================================
port       direction  function
=========  =========  ======================================
D          input      data, through an inverter
CLK        input      Q takes D at the rising edge
Q          output     buffered from the slave latch
VDD, VSS   supply
=========  =========  ======================================

CLK drives one inverter, which makes ckn, and a second inverter makes ckp from ckn, so both clock phases come from inside the cell and the clock pin sees one small gate. The master latch is a transmission gate (NMOS on ckn, PMOS on ckp) into node m, the inverter M to mb, and a clocked feedback from mb that holds m while CLK is high. The slave is the same with the phases exchanged, from mb into node s, with the inverter S to sb and the output inverter Q. L is 0.13 um for every device.

===========================================  ==========================  ================
devices                                      role                        W, NMOS and PMOS (um)
===========================================  ==========================  ================
ND, PD                                       input inverter, D to dn     0.56, 0.69
NC, PC                                       clock inverter, CLK to ckn  0.80, 0.98
NC2, PC2                                     clock inverter, ckn to ckp  0.42, 0.96
NTM, PTM                                     master transmission gate    0.56, 0.64
NM, PM                                       master inverter, m to mb    0.74, 1.12
NF1, NF2, PF1, PF2                           master feedback             0.30, 0.42
NTS, PTS                                     slave transmission gate     0.42, 0.64
NS, PS                                       slave inverter, s to sb     0.56, 0.56
NB1, NB2, PB1, PB2                           slave feedback              0.30, 0.42
NQ, PQ                                       output inverter, sb to Q    0.64, 0.74
===========================================  ==========================  ================

The widths were set with the sizing bench, ``benches/sizing/tdcsmp_x1.tcl`` (``make sizing``, not run by CI), which measures the extracted cell beside the kit's extracted sg13g2_dfrbpq_1 with RESET_B high, in the same run at both corners, with 40 ps slews and 3 fF on Q. The table gives the figures of its report, ``doc/runs/tdcsmp_x1_sizing.txt``, which also states how each is defined. The decision point is the time of D's edge, against CLK's, after which Q no longer takes the new level. The input PMOS sets how soon D falling is decided, and at 0.69 um the two decision points come together at both corners.

==============================================  ==========  ==========  ==========  ==========  ====================
figure                                          ours, tt    kit, tt     ours, ss    kit, ss     target
==============================================  ==========  ==========  ==========  ==========  ====================
CLK capacitance (fF)                            3.08        3.32        2.97        3.20        at most 3.5 at tt
decision points, D rising minus D falling (ps)  1.6         4.6         0.3         -1.8        within 2
window, D rising (ps)                           32.0        138.2       57.9        252.9       at most 40 at tt
window, D falling (ps)                          59.0        110.7       104.3       194.8       at most 40 at tt
CLK to Q, Q rising (ps)                         162.0       150.6       253.0       233.0       1.1 times the kit's
CLK to Q, Q falling (ps)                        205.5       161.3       324.3       253.0       1.1 times the kit's
energy per cycle, D toggling (fJ)               48.2        52.0        39.2        42.2
area (um2)                                      36.288      48.989      36.288      48.989      at most 10 sites
==============================================  ==========  ==========  ==========  ==========  ====================

The decision points are those of nominal devices. No bench runs the kit's mismatch models, which set them on silicon. Two targets are not met, and both stand in ``signoff/pending``. Q falling takes 1.27 times the kit's clock to Q at tt, and the window of D falling is 59 ps. Both follow from ckp coming one inverter after ckn. The slave passes a falling s only through its NMOS on ckp, and S's PMOS, which then pulls sb up, is at most 0.56 um under its gate contact on track 6. The master's PMOS on ckp is the last device to let go of m, so a D that falls just after the decision point still disturbs m until ckp rises. The kit's cell is single-height, 12.96 um wide, with both clock inverters at 0.74 and 1.12 um.

Its datasheet, ``doc/datasheets/tdcsmp_x1.md``, gives the characterised figures at both corners beside sg13g2_dfrbpq_1, read from the kit's Liberty. That Liberty gives the kit cell 172.4 and 169.4 ps of clock to Q at tt, 40 ps and 3 fF, where the sizing bench's run of its extracted layout gives 150.6 and 161.3 ps, so the targets above are judged on the sizing bench, which runs both cells alike.

The bottom row holds the master and the clock inverter that CLK drives, and the top row the slave, the second clock inverter and the output.

======  =================================================================  ========  =======
row     columns from left to right                                         devices   columns
======  =================================================================  ========  =======
bottom  M, F1, F2 (split), TM (split), D, C                                12        6
top     TS (split), B2 (split), B1, S, break, C2, Q                        12        7
======  =================================================================  ========  =======

In each latch the transmission gate and the clock device of the feedback share the storage node, and their clocks change sides there. ckn crosses in poly and ckp jogs in Metal1 in both latches. mb, ckn and ckp cross between the rows on Metal2. dn and m in the bottom row, and s, sb and ckp in the top row, join their NMOS and PMOS contacts on Metal2 inside their own row, because other nets pass over them on Metal1, so the cell uses Metal2 tracks 1 to 7. CLK's pin sits beside its only gate in the bottom row. The cell is 4.80 x 7.56 um (10 sites, 36.288 um2, the figure ``tdcsmp_x1.area_um2`` of ``signoff run signoff/tundra.toml``), against 49.0 um2 for the kit's sg13g2_dfrbpq_1 with its reset, and against a goal of 29.4 um2 (8 sites). Both rows need about 4.5 um: the bottom row because CLK's pin needs room beside the ckn output, and the top row because the second clock inverter needs its own column and a break. 9 sites would need the top row 0.23 um and the bottom row 0.20 um shorter, so the goal stands open in ``signoff/pending``.

dcotrim_b3_x1 and dcotrim_b3_x2
-------------------------------

A tri-state inverting stage of the DCO ring: Y = !A while EN is high, and Y floats while EN is low. A main leg and three trim legs drive Y in parallel, and T0 (the LSB), T1 and T2 add their legs, so that each step of the code raises the ring's frequency by about the same amount. With EN low every leg is off, following the practice of turning unused current trees off (Crossbar switch in SiGe BiCMOS for phased array antenna systems, section 2.3). The x2 cell, which doubles every leg, is not drawn yet.

========  =========  ======================================================
port      direction  function
========  =========  ======================================================
A         input      stage input, from the previous stage of the ring
EN        input      enable; low turns every leg off and Y floats
T0        input      trim bit 0, the least significant
T1        input      trim bit 1
T2        input      trim bit 2, the most significant
Y         output     Y = !A while EN is high
VDD, VSS  supply
========  =========  ======================================================

Each leg is made of fingers, and each finger is a series stack from Y to a rail: the enable device at Y, then the A device, then, in a trim leg, the device of its bit at the rail. The NMOS stack takes EN and Tk, the PMOS stack ENB and TkB. The complements come from local inverters, one for EN and one beside each trim finger. With the enable at Y, a disabled stage shows the ring node only the drains of its enable devices, and the enables of the two fingers that share a Y node meet in poly over that node.

=====================  ===============  ==============================================  ======
finger                 devices          W, NMOS and PMOS (um)                           L (um)
=====================  ===============  ==============================================  ======
main leg, 3 fingers    EN, A            0.56 and 0.94, 0.42 and 0.44, 0.40 and 0.82     0.13
T0 leg                 EN, A, T0        0.30 and 0.44                                   0.13, the A device 0.55
T1 leg                 EN, A, T1        0.30 and 0.44                                   0.13
T2 leg                 EN, A, T2        0.56 and 0.82                                   0.13
EN inverter                             0.30 and 0.44                                   0.13
trim inverters, 3                       0.30 and 0.30                                   0.13
=====================  ===============  ==============================================  ======

No device is narrower than 0.30 um, the least width that holds a contact, so the T0 leg gets its small current from a long A device. The three main fingers differ in width because the kit's KLayout LVS deck matches the inner nodes of identical parallel stacks only with a warning, which fails our KLayout LVS check. With three different fingers no two stacks of the cell are interchangeable. The sizes come from schematic runs of a 5-stage ring with a nand2_1 on every node (``benches/sizing/dcotrim_b3_x1.py``, report in ``doc/runs/dcotrim_b3_x1_sizing.txt``). With a 0.13 um A device the T0 leg is as strong as the T1 leg, so codes 1 and 2 ran at the same frequency and code 4 below code 3. At 0.70 um the steps alternated between 2.1 and 8.1 % at tt. The 0.55 um device brings every step to between 3.8 and 7.5 % at tt.

The bottom row holds T1's inverter and finger, the three main fingers and the EN inverter, and the top row T2's inverter and finger and T0's finger and inverter. Each trim finger sits at a row end with its T gate beside its inverter, joined in poly, and its bit's pin on the Metal2 track beside that gate. The chains share their Y and rail nodes, so the two Y nodes of the bottom row and the one of the top row are the only outputs. A runs in poly on track 4 through the gap that every split column leaves between its two halves, and has contacts over the rail node between the first two main fingers and on T0's A column. EN runs in Metal1 on track 4 and ENB on track 5, and Y is joined in Metal1 on track 6. Metal2 tracks 3 to 8 carry ENB (3), Y (4 and 8), EN (5) and A (6) between and within the rows. The cell is 5.76 x 7.56 um (12 sites, 43.546 um2, the figure ``dcotrim_b3_x1.area_um2`` of ``signoff run signoff/tundra.toml``). The top row's right third is empty, and the bottom row is the one that sets the width.

trim_bits 1 and 2 also generate, and pass Magic's DRC and the KLayout LVS check in ``tests/generate.test``. trim_bits 2 drops the T2 finger and its inverter and starts the top row at its Y node. trim_bits 1 is one row of 13 sites, with T0's inverter and finger in front of the main fingers. trim_bits 4 has no stick plan yet, and the generator refuses it by name. Its T3 leg needs twice the T2 finger, and a T finger sits at a row end beside its inverter, so five trim and EN inverters need more row ends than two rows give. The row ends that a break would add are cut off from the Y, EN and A wiring by the inverter straps, so the plan needs another arrangement. It stands in ``signoff/pending``.

In the ring bench on the extracted cells (``make bench``, the run of this landing), the ring runs at 0.708 GHz at code 0 and 1.031 GHz at code 7 at tt, and at 0.437 and 0.639 GHz at ss. The smallest step is 3.83 % at tt and 4.26 % at ss, between codes 3 and 4, where the T2 leg takes over from T0 and T1. The range is 1.456 and 1.462. The datasheet, ``doc/datasheets/dcotrim_b3_x1.md``, gives the frequency at every code.

With EN low the ring nodes float, and leakage moves them over microseconds to milliseconds to a level set by the stage's own pull-up and pull-down leakage. A kit inverter reading such a node near mid-rail draws over 10 uA and has no defined output, so a ring is read only through sg13g2_nand2_1 gates whose other input is EN. While EN is low such a gate holds its output high and draws only leakage, wherever its input sits.

A reader on one node alone would load that stage more than the others: in a ring of kit tri-state inverters one reader spread the stage delays from 40.5 to 48.2 ps, which moves the model ratio outside its window. Every ring node therefore carries exactly one nand2_1 A input, as a reader or as a dummy with its output left open, with EN on B and equal wiring, in the bench and in the block. Each stage then drives the next stage's A, one nand2_1 A and the same wire.

The DCO-off figure is the supply current of the ring together with its five nand2_1 gates, taken twice: averaged over the first 10 ns with every ring node set to VDD/2 by initial conditions, and at the leakage balance that an operating point without initial conditions gives. The larger of the two is held to the limit.

pfd_rd2_x1, pfd_rd2_x2 and pfd_rd4_x1
-------------------------------------

The three-state phase-frequency detector (Crossbar switch thesis, section 8.2) in static CMOS, ports REF, FB, UP and DN. Two flip-flops with D tied high are clocked by REF and FB, and an AND of UP and DN followed by ``reset_stages`` inverters clears both. The UP flip-flop is in the bottom row and the DN flip-flop is its mirror image in the top row. UP and DN reach the AND through the same kind of Metal2 crossing, and their extracted capacitances must agree within 0.1 fF, because at the slow corner an x1 output moves by about 5 ps per fF. The reset delay is long enough for UP and DN to reach the full rail at the slow corner.

The transfer bench needs a fine time step only where the widths are measured. ngspice has one maximum step for a whole transient, and a global 0.1 ps step took 416 s for one phase-error point of the reference PFD, against 6.4 s at 10 ps, which moved UP minus DN by only 0.06 ps (design review of the first changes, finding 2). The benches therefore run with a 10 ps maximum step and reltol 1e-5, with breakpoints of the REF and FB sources every 0.1 ps across each edge window to force small steps there. One run at a global 0.1 ps step is the reference of the step-halving test.

xorpd_x1 and xorpd_x2
---------------------

An XOR detector, ports REF, FB and Y, with Y = REF ^ FB and both inputs' paths matched. The mismatch figure is taken over four cases: Y rising and Y falling, each with the other input held low and held high. The figure is the signed REF-to-Y minus FB-to-Y delay of the case with the greatest magnitude. Where two cases have the same magnitude and opposite signs, the positive one is reported. A bench that holds the other input low only would judge half of the switching paths, and a detector locked in quadrature uses both states every cycle.

bbpd_x1
-------

A bang-bang detector, ports REF, FB, EARLY and LATE: at the rising edge of REF, EARLY = FB and LATE = !FB.

Views
=====

==========  ================================  =========================================
view        file                              made by
==========  ================================  =========================================
schematic   views/xschem/NAME.sch             generator, kit symbols from sg13g2_pr
netlist     views/spice/NAME.spice            xschem -n -s -q -x with the kit's xschemrc
layout      views/magic/NAME.tcl              generator, a Magic 8.3 script
GDS, .mag   build/gds, build/mag              Magic, never committed
LEF         views/lef/NAME.lef                Magic lef write, with the site's properties
site LEF    views/lef/tundra_site.lef         generator, from the template
Verilog     views/verilog/NAME.v              generator, the cell's function with specify delays from the typical Liberty
Liberty     views/lib/CORNER/NAME.lib         characteriser, one whole library a cell and a corner
datasheet   doc/datasheets/NAME.md            from the Liberty, the LEF and a KLayout picture of the GDS
==========  ================================  =========================================

The schematic is the source of truth. The build writes every view under ``build/`` first, and ``make views`` copies them into ``views/``; sign-off's rebuilt check holds the committed views equal to a fresh build. Magic puts the poly under a gate's pin into the LEF, and ``tundra/magic_build.tcl`` drops those shapes, because the kit's LEF carries only metal in pins and a router never uses poly. The GDS is the one written by the layout script's own Magic session, because a saved .mag loses the full-width pSD that the MASKHINTS_PSD property adds.

Characterisation
================

The characteriser, ``tundra/characterise.tcl``, simulates the netlist that ``signoff extract`` writes from the layout (Magic, RC), which is also the netlist that signoff's own decks simulate. Each corner's ngspice header has the same model sections, seed, temperature and supply as those decks. A fixed pool of workers shares the cores, each with its own run folder and one ngspice thread. A job is one arc at one corner, the leakage of a cell at one corner, or a part of a flip-flop's figures (below).

Jobs are cut into parts of consecutive grid points, each estimated at a few seconds of one worker, so that no worker is left with a long job while the others wait. The estimate counts each point's transients and the time they simulate, and the pool starts the longest parts first. The cut does not depend on the number of workers, so a run on 2 cores gives the same figures as one on 8. A part's worker keeps one ngspice session, so the models load once per part. It steps from point to point by setting every source and load whose value is an expression of the deck's parameters with ``alter``, which needs no ``reset``, the command that reads the whole deck again. Every analysis still starts from its own operating point. A deck line with a parameter that cannot be stepped this way, a point parameter that no source reads, and a source whose time points do not increase are refused by name.

Every transient runs with gear integration, reltol 1e-4, trtol 1 and chgtol 1e-16 at a 50 ps maximum step, and the Liberty header states them. The flip-flop's leakage runs are the exception, with a step of a hundredth of their 10 us settling. trtol 1 tightens ngspice's error control where the waveforms bend, while the flat parts between edges take the long step. In the study's runs it cost 0.63 s of CPU an analysis against 0.47 s with the default of 7. The settings come from a convergence study, ``doc/runs/char_convergence.tcl``, whose report ``doc/runs/char_convergence.txt`` compares them with a tight run (gear, reltol 1e-5, 1 ps maximum step) at the nominal point and at the grid's corners of each kind of figure: delay, slew, energy, pin capacitance, enable and disable delay, clock to output, setup and hold. Every figure stays within 1 % or 0.5 ps of the tight run. With the default trtol, the slew of tdcsmp_x1's Q at ss and the slew and energy of tdcdly_x1 at 600 ps and 50 fF do not.

Each grid point is one transient: the input rises, the output settles, the input falls and the output settles again, so one run gives both edges. Waveforms come back through ``wrdata`` and are measured in Tcl (``tundra/measure.tcl``). The charge of the supply and of the moving input comes from integrators in the deck, a B source of each source's current into 1 nF with 100 kOhm to carry the operating point's current, so the simulator integrates it with its own steps rather than the coarse samples of a 50 ps step.

====================  ==================================================================
figure                definition
====================  ==================================================================
delay                 50 % of VDD at the input to 50 % at the output
slew                  20 % to 80 % of VDD at the output, and 20 % to 80 % of the input ramp, which is straight
energy                what VDD gives over the edge's window, less the load's CV2 on a rising output
pin capacitance       charge over swing from the input's source at 40 ps and 3 fF (x1), the greatest over the side states for rise and for fall (``rise_capacitance``, ``fall_capacitance``), with ``capacitance``, and the datasheet's figure, their mean
leakage               the power of every source at an operating point, for each input state
====================  ==================================================================

The index grid for x1 has input slews of 15, 40, 100, 250 and 600 ps and loads of 1, 3, 8, 20 and 50 fF. One tdcdly_x1 and one tdcsmp_x1 load a tap with about 3 fF, and the largest load covers a routed net in the block. x2 cells double the loads. max_transition is the largest slew and max_capacitance the largest load. Each output edge's window lasts 0.5 ns plus 1.5 input ramps plus 25 ps per fF of load, and the output must sit within 1 % of VDD of its rail when the window ends, or the job fails and names the point. Leakage is not taken off the energy. At the slow corner the supply current at a window's end still carries the tail of its edge, which is no leakage, while the cells' leakage of 1 to 2 nA adds at most about 0.01 fJ over a window. Energies depend on how long the window lets inner nodes settle, so they are figures of this window. With every window doubled, the convergence study's ``window_x2`` run moves dcotrim_b3_x1's rising and enable energies at ss by up to 1.4 % and its small falling energies (about -1 to -2.7 fJ) by up to 4 %, and no delay, slew, capacitance or clock to output by more than 1 %.

Where a side input can sensitise an arc in more than one state, every state is simulated, and each table entry takes the delay, slew and energy of the slowest state at that point. An arc with a ``when`` is a job of its own, so a cell can be timed at one state. A delay may be negative, where a slow input lets the output cross half VDD before the input does (the DCO stage's enable at 600 ps and 1 fF), but the Liberty writer refuses one earlier than the input's ramp begins.

A three-state output is given with its function and its ``three_state`` condition. An arc from a pin that turns the output on and off is a three-state arc, and every other arc skips the side states in which the output is disabled. For each side state, an enable job floats the output at the operating point, pulls it to the other rail through 10 mS from 20 ps, and lets go 40 ps before the enable pin starts to move at 0.5 ns, so nothing loads the edge. Delay, slew and energy are then taken as for other arcs, from the slowest state at each point. At the nominal load the same run also disables the output, and that edge's energy becomes the enable pin's internal power. A disable job clamps the output at half VDD through a source, and its delay runs from 50 % of the enable pin until the driver's current into that source has fallen to 10 % of its enabled value and stays below it until the window ends. It does not depend on the load, and its transitions are written as 0. Inputs that start no arc (the DCO stage's trim bits) and a three-state output with its driver off get a capacitance job: charge over swing at the nominal point, the greatest over the states of the other inputs.

==================  ==================================================================
figure              definition
==================  ==================================================================
enable delay        50 % of the enable pin to 50 % of the output, which starts at the other rail
disable delay       50 % of the enable pin until the output's driver current falls to 10 % of its enabled value and stays below, with the output clamped at half VDD; 0 to Z is cell_rise, 1 to Z cell_fall
output capacitance  charge over swing into a three-state output with its driver off
==================  ==================================================================

signoff's arcs check simulates the enable arcs, starting the output at the other rail, but not the disable arcs (its note: "entry types that are not simulated: three_state_disable"). The disable measurement is held instead by ``tests/characterise.test``, which compares it with second, independent ngspice decks at two points: the stand-in tri-state inverter at 40 ps and the typical corner, and dcotrim_b3_x1's extracted netlist at the slow corner, 15 ps and code 0, where the EN edge couples a dip of the current below 10 % before the driver lets go.

A flip-flop's kind gives an ``ff`` entry with its state, the clock pin and the next state (tdcsmp_x1: ``IQ IQN``, ``CLK``, ``D``). Its state cannot be set at an operating point, so every run first loads it with a clock pulse. The clock job captures D low, high and low again in one transient at each CLK slew and load and gives Q's rising_edge tables, whose energy is the whole energy of the clock edge. CLK and D each have a job at the nominal load in which Q keeps its level, and the greatest over its states gives the pin's capacitance. CLK's internal power is given for each level of D and Q, as the kit's flip-flops give it. With D equal to Q both edges are measured. With D at the other level, D moves while CLK is high and the falling edge that opens the master on it is measured, and the rising edge is written as 0 because Q's arc carries the whole energy of the edge that moves Q. D's internal power is given with CLK low and with CLK high, each the greatest over the stored levels. With CLK low the master follows D, and with CLK high only the input inverter switches, so the two differ by about a factor of five. Leakage is read 10 us after the last edge of a run that set D, CLK and Q, because nodes between off devices relax for microseconds. Setup and hold are taken for D rising and falling at 3 fF on a 3 x 3 grid of D slew and CLK slew, 15, 100 and 600 ps, one job for each kind and D edge at one CLK slew. A run loads the old level, clocks again one period (two windows) later and ends half a period after that edge. For setup D moves once, and for hold it settles at the new level 3/8 of a period before the edge and leaves it afterwards, so the hold of D rising keeps a 0. A capture works while Q ends within 10 % of VDD of its new level and its clock to Q is at most 10 % longer than with D settled, which each point measures first. The search starts a quarter period on either side of the edge (for hold an eighth before it), refuses a bracket whose ends do not straddle the limit, and halves it to below 0.5 ps, and the passing end is written. The Verilog model gets the edge path ``(posedge CLK => (Q +: D))`` and a ``$setup`` and a ``$hold`` check for each D edge, read at 40 ps on both pins, where the tables are interpolated between 15 and 100 ps. signoff's arcs check simulates one grid point of each constraint, and ``tests/characterise.test`` holds all four at the 15 ps point against a deck of its own. The datasheet sets the cell beside sg13g2_dfrbpq_1 with RESET_B high, the kit's smallest flip-flop with one output.

=================  ==================================================================
figure             definition
=================  ==================================================================
setup              50 % of D to 50 % of CLK's rising edge, the shortest for which the capture works; rise_constraint is D rising
hold               50 % of CLK's rising edge to 50 % of D leaving the captured level; rise_constraint is D rising, which leaves a 0
=================  ==================================================================

The Verilog model takes its specify delays from the typical Liberty at 40 ps and 3 fF, and the datasheet reads both Liberty files at the same point, beside the kit cell that is placed instead, read from the kit's own Liberty. An arc with a ``when`` becomes a conditional path, and an enable pin's arcs become one six-delay path whose 01 and 10 entries are the enable delays. The DCO stage's datasheet also compares its area with the kit cells that a user would assemble for the same function and code weights, and shows the ring bench's frequency at every code.

Corners
=======

================  =======  =====  ===========  =================
corner            process  VDD    temperature  wiring
================  =======  =====  ===========  =================
typ_1p20V_25C     tt       1.20   25 C         nominal
slow_1p08V_125C   ss       1.08   125 C        nominal in cells
================  =======  =====  ===========  =================

The kit's res and cap corners select only resistor and MIM models, which these cells do not use, so the cells' extracted wiring is nominal at both corners and the Liberty header says so. Worst-case wiring is judged in the block, with OpenRCX's maximum rules at the slow corner.

Checks
======

Sign-off is ``signoff run signoff/tundra.toml``. It judges DRC, abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty, arcs against ngspice, the bench rows, the rebuilt views and the faults. ``library.abuts`` names sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_fill_1, so the abutment check places each cell beside those kit cells in both rows and every flip. Above and below, a cell meets itself and a sample of the others. The project makes no abutment check of its own. It adds its own checks where signoff makes none:

=========================  =====================================================================
own check                  what it holds
=========================  =====================================================================
template invariants        ``tundra/invariants.py`` on every generated cell: size, class, site, symmetry, rails, ties, NWell and pSD at the side edges, pins on Metal1 with a Via1 landing
pending list               ``tests/pending.test``: every row has a reason, and no project row stands over a part that is built
UP/DN load                 PFD only: UP and DN capacitance in the extracted netlist within 0.1 fF (not written yet)
KLayout LVS                ``tundra/klayout_lvs.py``: every cell's GDS against its committed xschem netlist with the kit's sg13g2.lvs deck, failing on any mismatch, warning or unreadable report
bench figures              slope, dead zone and mismatch from the benches' measurements (not written yet); the DCO ring's and the TDC line's figures are computed in their decks by ngspice's ``meas`` and ``let``
block timing               OpenSTA on the routed block at both corners (not written yet)
=========================  =====================================================================

Benches
=======

The bench rows and their limits are the locked limits file's. The PFD transfer bench sweeps the phase error from 20 ps to 2 ns of either sign with REF at 100 MHz, fits W = g e + d to the UP minus DN width, and reports the slope g, the offset d and the dead zone, the largest error at which the offset-corrected width W - d is below half the error.

The TDC line bench, ``benches/tdc_line.sp``, runs 18 tdcdly_x1 with a tdcsmp_x1 on every stage output. The first stage is the driver and the last, with its sampler, is the dummy, so each of the 16 judged taps is driven by a tdcdly_x1 and loaded by another one and a D pin. One CLK pulse at 0.1 ns leaves every slave holding a low Q, and CLK then stays low, so the masters follow their taps as they do before the sampling edge. A 0.8 ns pulse with 50 ps ramps enters the driver, and each tap is timed from input to output at half VDD on both edges. A TDC reads one polarity at a time and the row does not say which, so ``spread_pct`` is the worse of the two edges, each over its own 16 taps. Pooling all 32 delays would also count the rising-falling offset, which such a TDC never sees, so ``spread_pooled_pct`` is printed but judged by no row. The mean tap delay of each edge is the TDC's resolution. The step is at most 6 ps with reltol 1e-4 and trapezoidal integration. Against a run at 1 ps with gear and reltol 1e-5 this moves ``spread_pct`` by 0.06 percentage points at tt and 0.08 at ss, and no tap by more than 0.13 ps (Convergence of the DCO ring and TDC line benches, run trap_6p). A coarse step reads the spread high, because its error differs from tap to tap. The reference run gives 0.151 % at tt and 0.139 % at ss, and 10 ps moves the spread by more than a tenth of its limit. At 7 and 8 ps a tap moves by up to 0.28 ps at tt, more than the 0.2 ps within which ``tests/tdc_line.test`` holds a tap against its second simulation, so the step stays at 6 ps. The table gives ``signoff sim`` of the bench at each corner in this landing, and its last row the same deck with a source on the first judged tap and a sampler alone on the last (``signoff sim`` of that deck at both corners). In that line the first tap's rising delay is 5.2 ps (tt) and 15.6 ps (ss) short of tap 8's, and the last tap's 5.5 and 8.4 ps. ``tests/tdc_line.test`` runs both lines cut to four judged taps. The bench's figures are those of nominal devices. No bench of the project runs the kit's mismatch models, which set a line's spread on silicon.

=======================================  ===============  ===============
figure                                   tt               ss
=======================================  ===============  ===============
``spread_pct`` (%)                       0.209            0.214
spread, rising and falling taps (%)      0.209, 0.157     0.214, 0.146
``spread_pooled_pct`` (%)                1.21             2.11
``resolution_rise_ps`` (ps)              65.53            105.66
``resolution_fall_ps`` (ps)              64.86            103.63
spread without driver and dummy (%)      8.53             14.99
=======================================  ===============  ===============

The DCO ring bench, ``benches/dco_ring_x1.sp``, runs five dcotrim_b3_x1 stages with a nand2_1 on every node, as described above. EN is low while the nodes start alternately low and high, then rises at 0.2 ns. A small counter of ngspice's digital models steps the code every 4 rising edges of the reader's node, so every code gets 4 of its own cycles at either corner, and the run stops when the counter passes code 7. For each code the deck lets the first whole cycle after the change settle, takes the frequency from the next period, and times the stage that drives the reader's node, input to output at half VDD, over the same cycle. Code 0's window is one edge shorter, and the divider's output delay of 1 ns keeps its code change after the timed cycle. It prints the frequency and that stage delay at every code, ``model_ratio`` (f times 10 tau), ``freq_step_pct`` for the seven steps, ``range``, and the off figure with its two parts. The off run holds the code at 7, where every trim stack has one device off fewer than at code 0, and leaks most. The step is at most 15 ps with reltol 1e-3 and trapezoidal integration, and at most 200 ps while the ring is stopped. Against a run of the former ten timed cycles at 1 ps with gear and reltol 1e-5, this moves a code's frequency by at most 0.21 % and ``freq_step_pct`` by at most 0.04 percentage points (Convergence of the DCO ring and TDC line benches, run s2c1w4_15p_off). Timing one to ten cycles made no difference that the study could see, but the step sets the error, roughly in proportion to its square: the former 20 ps moved the steps by up to 0.07 percentage points at tt, more than a tenth of the row's minimum. ``tests/dco_ring.test`` cuts the deck to three stages and codes 0 and 1, and compares code 1 at tt with a second simulation at 5 ps, reltol 1e-4 and gear. The same test removes the four dummy readers from a run of code 0 and requires the model row to fail with the stage that drives the reader's node timed.

CI and budgets
==============

``.ci/run`` installs the Debian packages it needs, runs ``make test`` (clean build with the template invariants, sign-off, tcltest) with each step's wall time, and prints ``signoff/pending``. Views, characterisation, block and sign-off run one after another, because each needs the one before it, so the total is the sum of the steps and must stay under 60 minutes on 2 cores.

The budget is for ten cells and the block. The last two columns give the clean-clone runs of the CI budget repair with three cells and no block (``doc/runs/ci_steps.txt``, commit d83f631). The lib step there holds the characterisation and the DCO ring bench, which runs beside it.

==========================================  ============  ============  ================  ================
step                                        8 cores       2 cores       3 cells, 8 cores  3 cells, 2 cores
==========================================  ============  ============  ================  ================
views of 10 cells and their invariants      3 min         5 min         1 s               3 s
characterisation, 2 corners                 8 min         20 min        241 s             1030 s
block                                       5 min         10 min        not built         not built
KLayout LVS of 10 cells                     1 min         3 min         7 s               14 s
signoff run                                 8 min         15 min        122 s             279 s
tcltest                                     1 min         2 min         44 s              142 s
total                                       26 min        55 min        416 s             1469 s
==========================================  ============  ============  ================  ================

These are budgets, and each landing measures them, because ``.ci/run`` prints every step's time. Loading the kit's models costs about 0.23 s per ngspice session (review runs case2_cost and case2_sweep in ``benches/review``), so the characteriser keeps one session per part of an arc. The three cells take 2,816 analyses at both corners and 1,887 s of worker time on 8 cores, about 0.67 s an analysis with its share of session start (``doc/runs/characterise_8_workers.txt``). Half of that is the setup and hold searches of tdcsmp_x1 (971 s), and a fifth dcotrim_b3_x1's enable arcs with 16 side states each (398 s). At that rate the characterisation of three cells already takes half of the ten cells' budget on 8 cores and 86 % of it on 2, so the transients must be cut before the other seven cells are characterised. The setup and hold search comes first: it takes about 15 transients a point to reach its 0.5 ps bracket from a quarter of a period.

Phase 2
=======

Three parts follow the first release. None is drawn before the ten cells of the first release are signed off, and until it is built each stands in ``signoff/pending`` under its own ``plan:phase2:`` key with that reason.

Vernier TDC cells (``plan:phase2:vernier_tdc``) give a finer phase reading than the delay-line TDC. The start and stop edges run down two lines whose stage delays differ slightly, so the TDC resolves the difference of the two delays rather than one tap of the tdcdly_x1 line.

The 3.3 V variants (``plan:phase2:hv_variants``) are the cells of the first release drawn on the kit's sg13_hv devices, for a front end that runs from a 3.3 V supply instead of the 1.2 V core supply.

The CML phase detector (``plan:phase2:cml_pd``) is built on npn13G2 transistors, for reference and feedback edges faster than the static CMOS detectors can compare. Before it is drawn, its specification must state its supply, its output swing and its headroom at the slow corner.

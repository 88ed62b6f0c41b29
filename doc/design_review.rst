=============
Design review
=============

The plan of the library was reviewed before any cell was drawn, by reviewers who had no part in it, each hunting one kind of failure: ordinary operation, limits and errors, and budgets. A second review of the plan followed, by reading only. This page keeps each finding with its failing case, the fix, and the test or run that covers it. Where the part that carries the cover is not built yet, the row says which part will, and ``signoff/pending`` holds it open.

First review
============

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - In a 16-tap line of two-inverter taps with a flip-flop on every tap, the two end taps ran 4.5 and 8.5 ps faster than the inner ones, a spread of 14.6 % against the 5 % limit.
     - high
     - The line is 18 tdcdly_x1, with a driver in front and a dummy tdcdly_x1 and tdcsmp_x1 behind, and only the 16 taps between them are judged, in the bench and in the block.
     - The TDC line bench (``benches/tdc_line.sp``, row tdc_spread) judges the 16 inner taps of that line. In the ``signoff run signoff/tundra.toml`` of the CI budget repair they spread 0.209 % at tt and 0.214 % at ss. Its end-tap test in ``tests/tdc_line.test`` runs the line cut to four judged taps, with and without driver and dummy, and requires the line without them to spread above the 5 % limit. The block's line is not built yet.
   * - 2
     - A legally placed cell whose Metal2 crosses the middle rail under a TopMetal1 stripe shorts to the Metal2 pad that the stripe's via stack leaves on VDD, and no router can mend it.
     - high
     - Placement blockages keep double-height cells out of the stripes' columns, and the scripted TDC line and rings sit between stripes. tdcdly_x1 crosses the rail in Metal2 at x = 0.87 to 1.07 um, so it needs the blockage too.
     - A test that reads the placed block and fails if a double-height cell overlaps a stripe column, with the block. Pending until then.
   * - 3
     - About 8,000 transients at 0.5 to 1 s each fill 57 minutes on 2 cores before sign-off starts.
     - high
     - Setup and hold on 3 x 3 grids, one ngspice session per arc stepping with alterparam, budgets for 2 cores, and every CI step's wall time printed.
     - ``.ci/run`` prints each step's time, and ``doc/runs/ci_steps.txt`` keeps them for the clean-clone runs on 8 and 2 cores. The characteriser keeps one ngspice session per part of a job and steps its grid with ``alter`` (``tundra/char.tcl``), and each run reports its analyses, its wall time and each cell's worker time (``doc/runs/characterise_8_workers.txt`` and ``characterise_2_workers.txt``, from those runs). The cost is finding 16 below.
   * - 4
     - With W = e + d and no dead zone, the first rule read exactly 2 abs(d) as dead zone, so an offset at its 1 ps limit failed the 2 ps dead-zone row.
     - medium
     - Fit W = g e + d, judge d as the offset, and take the dead zone on W - d.
     - The fit's tests (a pure offset must give a dead zone of zero), with pfd_rd2_x1. Pending until then.
   * - 5
     - sg13g2_dfrbp_1 clears on RESET_B low, so a reference PFD with and2_1 alone stays cleared from power-up and the run is void.
     - medium
     - The reference PFD adds sg13g2_inv_1 between the AND and the resets.
     - The reference rows printed by the PFD bench, with pfd_rd2_x1. Pending until then.
   * - 6
     - At the slow corner 1 ps of UP/DN matching allows only 0.19 fF between the nets, one rail crossing adds 0.26 fF, and a 10 ps time step moved a kit PFD's pulse width by 0.49 ps.
     - medium
     - UP and DN reach the AND through the same kind of crossing, an own check holds their extracted capacitances within 0.1 fF, and the PFD benches state a 0.1 ps step near the edges with a step-halving test.
     - The UP/DN load check and the step-halving test, with pfd_rd2_x1. Pending until then.
   * - 7
     - The kit's res and cap corners only choose resistor and MIM models, so the slow Liberty would carry nominal wiring under a worst-RC label.
     - medium
     - Cell wiring is stated as nominal at both corners, and worst wiring is judged in the block with OpenRCX's maximum rules.
     - The header of every Liberty file that ``tundra/characterise.tcl`` writes says so (``views/lib``). The block's slow-corner timing with OpenRCX's maximum rules is pending as plan:block:tundra_fe.
   * - 8
     - signoff tries kit cells beside a cell only for its own sites unless ``library.abuts`` names them, and kit edges vary (dfrbp_1 starts pSD at 1.66 um and NWell at 1.74 um).
     - medium
     - ``library.abuts`` names sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_fill_1. An own DRC of the same pairs was written first and is withdrawn, because it repeated signoff's check.
     - signoff's abutment check. In the signoff run of the kit-abutment repair its flattened array held five double rows: tdcdly_x1, mirrored and not, beside sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_fill_1 on both sides, and stacked on itself and on sg13g2_dfrbp_1 above and below. The kit's DRC deck found no violation in it (report.json counts 15 side-by-side junctions in 5 rows).
   * - 9
     - ``{kind pfd drive x1 reset_stages 2 reset_stages 4}`` is a valid Tcl dict that silently keeps 4, and ``string is integer`` accepts " 4", "04" and "0x4".
     - medium
     - The reader refuses a list longer than twice its dict size, numbers not in plain decimal form, and a file whose derived name differs from its file name.
     - ``tests/reader.test``, one case for each refusal, with inputs in ``tests/cases/reader/``.

Second review
=============

The second review worked from the plan and the specification by reading. Each case was then run in the shortest simulation that shows it, with kit cells standing in for cells that are not built yet. The decks are in ``benches/review`` and run with ``benches/review/run.sh NAME tt`` (or ``ss``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - outcome
     - fix
     - covered by
   * - 1
     - A stopped ring floats, and a kit inverter reading a node near mid-rail draws 13.4 uA at tt (sg13g2_buf_1 peaks at 23.2 uA), far over the 1 uA off limit, with no defined output (run case1_reader). In a disabled ring of sg13g2_einvn_2 started at mid-rail the nodes drift towards VDD, and an inverter reader stays above 1 uA for 105 us at tt and 3.8 us at ss (run case1_ring). The off row measured the ring alone, so it never saw this.
     - held in part: the reader's current held, but the kit stand-in's nodes did not stay at mid-rail
     - Every ring node that leaves the ring is read by a sg13g2_nand2_1 with EN on its other input, which draws under 0.12 nA at either corner wherever its input sits (run case1_reader). The off figure includes those readers, at a mid-rail start and at the leakage balance, and holds the larger.
     - The DCO ring bench, ``benches/dco_ring_x1.sp``, with a sg13g2_nand2_1 on every ring node and the off figure taken at a mid-rail start and at the leakage balance, the larger held. On the drawn cell in the bench run of the DCO stage's landing the ring drew 0.86 nA at tt (balance 0.86, mid-rail 0.81) and 4.9 nA at ss (mid-rail 4.9, balance 4.0), against 1 uA. ``tests/dco_ring.test`` cases dco_ring-3.1 and 3.2 run the off lines of the deck alone with the mid-rail part below and above the balance.
   * - 2
     - The plan's CI steps add up to 61 min on 8 cores, not the 35 min it states, the serial chain of views, characterisation, block and sign-off alone is 55 min, and no step had a 2-core budget. One transient of sg13g2_inv_1 costs 0.13 s once the models are loaded and loading costs 0.23 s (runs case2_cost and case2_sweep).
     - held
     - Every step has a 2-core budget and the chain sums to 55 min on 2 cores. Characterisation is budgeted from a measured cost per transient on the central cells, with one ngspice session per arc.
     - ``.ci/run`` prints each step's time on every landing. The characterisation and block times on 2 cores are not measured yet: pending as plan:case:ci_budget_two_cores.
   * - 3
     - The XOR mismatch row held the other input low, where both inputs reach Y through the gate's internal NOR node. With the other input high they drive the output stage directly. In sg13g2_xor2_1 at tt the rising-edge difference was -0.19 ps with the other input low and 7.58 ps with it high, so the two-case figure read 6.44 ps and the four-case one 7.58 ps (run case3_xor, 0.1 ps step, reltol 1e-5).
     - held
     - The mismatch is taken over Y rising and falling, each with the other input low and high, and the signed difference of greatest magnitude is reported.
     - The XOR mismatch bench, with xorpd_x1. Pending as plan:case:xorpd_four_edges.

Review of the first changes
===========================

The first piece of work filled in the plan: the layout of tdcdly_x1, the LEF without poly, the layout writer, the own abutment check, the DCO reader, the four-case XOR figure and the 2-core budgets. A reviewer who had no part in it worked concrete cases against these changes, with short ngspice, OpenROAD and KLayout runs on a copy of the tree. Router access held: a block of eight tdcdly_x1 in all four orientations beside kit flip-flops routed with no violation, and the routed GDS passed the kit's DRC deck. Dropping poly from the LEF lost nothing that a router or signoff uses, and the off bench at the leakage balance converged at both corners with gmin from 1e-9 to 1e-18.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The 2-core characterisation budget rested on an inverter. An RC-extracted sg13g2_dfrbp_1 transient costs 2.3 to 2.8 s at a 1 ps step and 0.48 s at 10 ps, where its clock-to-output delay moved by 0.14 ps, so about 8,000 transients would need 157 min on 2 cores at 1 ps.
     - high
     - The characteriser runs with a 10 ps maximum step and a stated reltol, with a step-halving test on one arc, and the budget allows about 5,000 transients at 0.48 s.
     - The characteriser's settings come from a convergence study against a tight run (``doc/runs/char_convergence.txt``, finding 16 below), and each Liberty header states them. ``tests/characterise.test`` case characterise-1.2 runs the typical arc of tdcdly_x1 again at half the maximum step: no delay moved by more than 1 %, no slew by more than 3 % or 0.5 ps, no energy by more than 3 %. The flip-flop-sized tdcsmp_x1 and dcotrim_b3_x1 are characterised at both corners; their cost is finding 16. pfd_rd2_x1 is pending as plan:cell:pfd_rd2_x1.
   * - 2
     - ngspice has one maximum step per transient, so "0.1 ps near the edges" became a global step: 416 s for one point of the reference PFD, against 43 s at 1 ps and 6.4 s at 10 ps, where UP minus DN moved by 0.06 ps.
     - high
     - A 10 ps maximum step with reltol 1e-5, and breakpoints of the REF and FB sources every 0.1 ps across each edge window. One run at a global 0.1 ps step is the reference of the step-halving test.
     - The PFD transfer bench's step-halving test, with pfd_rd2_x1. Pending as plan:cell:pfd_rd2_x1.
   * - 3
     - A NAND2 reader on the one node that leaves the ring loads that stage alone. In a ring of sg13g2_einvn_2 at tt it spread the stage delays from 40.5 to 48.2 ps and the model ratio from 0.938 to 1.116, depending on the stage timed.
     - high
     - Every ring node carries exactly one sg13g2_nand2_1 A input, as a reader or a dummy, with EN on B and equal wiring, in the bench and in the block.
     - The DCO ring bench puts a sg13g2_nand2_1 on every node. ``tests/dco_ring.test`` case dco_ring-6.1 removes the four dummies and requires the model row to fail with the stage that drives the reader's node timed. On the drawn cell it does not: the ratio is 1.035 at tt, inside 0.95 to 1.05, because the stage's own A input is 15.9 fF and one nand2_1 A input adds only about a tenth to its node. On the first schematic of the stage the same case gave 1.062 with that stage timed and 0.962 to 1.046 with any other. The case stays in as a listed miss (tests:dco_ring-6.1): the readers on every node are still needed, but the model row is no detector of a missing one.
   * - 4
     - The layout writer draws one CMOS column per row. A tri-state leg, a transmission gate and a two-finger inverter are all refused, so the plan's claim that the next central cells fit without a rewrite of the writer was wrong.
     - high
     - The specification now lists what the writer must learn before the next central cell. The topology format stays.
     - The transmission-gate latch is drawn: tdcsmp_x1 passes Magic's DRC, the invariants, KLayout LVS and signoff's drc, lvs and abutment checks in ``make test``. The tri-state leg is drawn too: dcotrim_b3_x1 passes the same checks, and its stacks of three devices in series with split columns through the middle are in ``tests/generate.test`` cases generate-5.1 and 5.2.
   * - 5
     - A bottom row flipped in x moved its shapes but not its pins or vias, so pin A landed on the middle node's strap. The generator, Magic's DRC and the invariants passed it and only signoff's LVS failed it.
     - medium
     - Rows are no longer flipped. A stick plan places every column, wire, via and pin of a row in cell coordinates, and a net that its wires leave in pieces is refused.
     - ``tests/layout.test`` case layout-5.1 (a contact that no wire reaches), and signoff's lvs of both cells.
   * - 6
     - The Metal2 crossing was centred on the strap at x = 0.97 um, 0.01 um off the 0.96 track. A crossing more than 0.07 um off a track blocks two tracks.
     - low
     - The crossing takes the Metal2 track nearest the strap on which both rows' Metal1 can hold the via, or the cell is refused. tdcdly_x1's crossing is now at 0.86 to 1.06 um.
     - ``tests/generate.test`` case generate-3.1 and ``tests/layout.test`` case layout-7.2, and signoff's drc, lvs and lef on the rebuilt cells.
   * - 7
     - The pin-landing invariant looked at Metal1 only, so a landing whose Metal2 pad sits beside the cell's own Metal2 would count.
     - low
     - The Metal2 pad of the same via must keep the Metal2 spacing from every other Metal2 shape, with the spacing and pads read into the template from the technology LEF.
     - ``tests/invariants.test`` cases invariants-metal2-at-space to invariants-metal2-both-blocked.
   * - 8
     - The own abutment check tried side neighbours only, with no kit rows above or below.
     - low
     - The own check is withdrawn. signoff's abutment check stacks double rows, so each cell shares its outer VSS rails with rows above and below it.
     - signoff's abutment check. In the signoff run of the kit-abutment repair tdcdly_x1 sat above and below itself and sg13g2_dfrbp_1, and the kit's DRC deck found no violation. sg13g2_inv_1 and sg13g2_fill_1 sat beside it only.
   * - 9
     - The own abutment check took 160 s of one core for ten tdcdly-sized cells.
     - low
     - The own check is withdrawn. signoff's abutment check took 13 s on tdcdly_x1 in the signoff run of the kit-abutment repair.
     - The signoff step time that ``.ci/run`` prints.
   * - 10
     - "The signed difference of greatest magnitude" is undefined when two cases tie with opposite signs.
     - low
     - On a tie the positive one is reported.
     - A test of the XOR figure with +5 and -5 ps in both orders, with xorpd_x1. Pending as plan:case:xorpd_four_edges.
   * - 11
     - The specification's template table repeated the template's numbers while saying that nothing else did, so a kit update would leave it stale unseen.
     - low
     - The specification now says that the code reads only the template and that its table shows the present values.
     - None: the table is documentation, and no test compares it with the template.

Review of the stick plans
=========================

The first cell showed that a writer which draws one CMOS column per row cannot draw a flip-flop, a tri-state leg or the PFD. The plan gained stick plans: the placement and wiring of each cell are written down in its kind's file, and the writer turns them into shapes without routing. The review, which had no part in writing the plan, worked tdcsmp_x1, dcotrim_b3_x1 and pfd_rd2_x1 through it with the kit's rule values. The writer now follows the fixed plan, and tdcsmp_x1 is drawn with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - In the master latch the transmission gate (NMOS on ckn, PMOS on CLK) and the clocked feedback (NMOS on CLK, PMOS on ckn) share the node m, so the two clocks change places between their split columns, and the plan had no wire that could cross them. An output's strap covers y = 0.55 to 3.21 um, so no Metal1 wire passes it.
     - high
     - Poly runs and poly jogs are wires, a net may have several wires, Metal1 jogs join tracks of one net, and a plan takes a net past an output in poly or in Metal2. One clock crosses in poly and the other jogs in Metal1. Nodes that the crossing traps (m, s, dn) join their NMOS and PMOS contacts in Metal2 instead of a strap, so the clocks pass over them.
     - tdcsmp_x1's plan: both latches cross their clocks this way, and the cell passes Magic's DRC in the build, KLayout LVS, and signoff's drc, lvs, abutment, logic and lef at both corners in ``make test``.
   * - 11
     - Two straps at the 0.51 um contacted pitch leave 0.28 um of Metal1 between them, and a gate contact pad needs 0.52 um with its spacing. tdcsmp_x1 has such gates.
     - high
     - Each column carries its own width (and may place its gate off centre with ``left``), at least what its contacts and gate need, and a gate contact may be shifted off its gate.
     - ``tests/layout.test`` case layout-6.2 refuses a column narrower than its nodes need. The widened and shifted columns of tdcsmp_x1 pass Magic's DRC and the kit's deck in signoff.
   * - 12
     - A split column with its two contacts on neighbouring tracks leaves 0.12 um of poly where Gat.b asks 0.18 um. A contact on 1.26 um needs the NMOS top at 1.04 um or lower, and one on 2.10 um needs the PMOS bottom at 2.32 um or higher.
     - medium
     - A split column puts its NMOS contact on track 3 (1.26 um) and its PMOS contact on track 5 (2.10 um), or leaves a half without contact, and the writer refuses any other track, an NMOS over 0.56 um and a PMOS over 0.98 um.
     - ``tests/layout.test`` cases layout-2.1 (contacts on 1.26 and 1.68 um, refused), layout-2.2 (NMOS of 0.565 um, refused), layout-2.3 (NMOS of 0.56 um, drawn) and layout-7.3 (every split column of tdcsmp_x1 within both widths).
   * - 13
     - The plan's checks compared wires on one track only. A wire on track 1 or 8 is 0.12 um from a rail, one on track 2 runs through every NMOS contact it spans, and two Via1_XX pads on neighbouring Metal2 tracks leave 0.19 um where M2.b asks 0.21 um.
     - medium
     - Metal1 wires use tracks 2 to 7. Every Via1 in a cell is drawn as Via1_YY. Before drawing, the writer builds every shape of the plan with its net and refuses two nets whose shapes touch on one layer, poly that crosses diffusion outside a planned gate, and a terminal that its net's wires do not reach. Spacing is left to Magic's DRC in the build and to the kit's deck in signoff.
     - ``tests/layout.test`` cases layout-1.1 and layout-1.2 (tracks 1 and 8), layout-4.1 (a Metal1 wire through another net's contact), layout-4.2 (poly across diffusion), layout-5.1 (an unreached contact), and ``tests/generate.test`` case generate-2.2 (a gate contact on a strap).
   * - 14
     - Metal2 on track 0 is drawn from -0.10 to 0.10 um and shorts to the last track of an abutted neighbour, in a TDC line or a ring.
     - medium
     - Metal2 runs only on tracks 1 to n - 1 of a cell n sites wide.
     - ``tests/layout.test`` cases layout-3.1 and layout-3.2 (tracks 0 and n, refused) and layout-7.2 (every Metal2 of tdcsmp_x1 on tracks 1 to n - 1), and signoff's abutment check of tdcsmp_x1 beside itself and the kit's cells.

Review of the stick-plan writer: the sampler's clock
====================================================

The drawn tdcsmp_x1 and the kit's sg13g2_dfrbpq_1 were extracted and simulated side by side. The sampler's clock pin reached five gates, because CLK itself was one of the two clock phases, and the two D edges were decided at different instants.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - CLK was 7.18 fF against 3.32 fF for sg13g2_dfrbpq_1, so the 17 samplers of a TDC line load the stop clock with 122 fF. The decision points of D rising and D falling were 14.0 ps apart at tt, which the TDC takes as an error that depends on the data edge.
     - high
     - CLK drives one inverter, and a second inverter makes the other phase inside the cell. The cell grew to 10 sites and was sized again on its extracted netlist. In the bench (``doc/runs/tdcsmp_x1_sizing.txt``), CLK is 3.08 fF and the decision points are 1.6 ps apart at tt and 0.3 ps at ss. Q falling and the window of D falling miss their targets and stand in ``signoff/pending``.
     - The sizing bench, ``benches/sizing/tdcsmp_x1.tcl`` (``make sizing``, not run by CI), measures the extracted cell beside the extracted sg13g2_dfrbpq_1 at both corners and writes ``doc/runs/tdcsmp_x1_sizing.txt``. ``tests/sizing.test`` holds the driver's searches and picks, and compares its CLK capacitance, clock to Q, energy and decision point with second ngspice decks. Targets that the cell does not meet stand in ``signoff/pending``.

Review of the DCO stage and the sampler: CI budgets
===================================================

With three cells drawn, CI already ran past the budgets that the plan sets for ten cells and the block. The repair changed how the characteriser steps, cuts and measures its jobs, so the change was reviewed as the plan was: a reviewer who had no part in it worked concrete cases against it with short ngspice runs on a copy of the tree. What held in that review: the full characterisation passed at both corners with every output settled and every setup and hold bracket straddling its limit, the figures did not depend on the order of points in a session or on the number of workers (tdcdly_x1's Liberty was byte for byte the same from 1, 2 and 3 workers), stepping with ``alter`` gave the figures of ``alterparam`` and ``reset`` to about 1e-8, and the integrators' charge agreed with ngspice's own ``meas integ`` at a 1 ps step within 0.3 %.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - ``.ci/run`` on clean clones of 08dd55d with an empty HOME took 1183 s for three cells on 8 cores (lib 468 s, signoff 219 s, tests 474 s, of which dco_ring.test took 280 s) and 2842 s pinned to two cores (lib 1886 s), as measured before this repair. At that rate seven more cells and the block would take CI past 60 minutes on 8 cores.
     - high
     - The characteriser cuts its jobs into parts that the pool starts longest first, steps its sources with ``alter`` instead of ``alterparam`` and ``reset``, sizes each edge's window from its ramp and load, reads charge from integrators in the deck, and runs gear with trtol 1 at a 50 ps step, settings from its convergence study. The DCO ring and TDC line decks take the fewest cycles and the coarsest step that their own study allows. Tests that repeated signoff's liberty, rebuilt and arcs checks were removed, the rest use the smallest decks that show their cases, and the test files run side by side. Each CI step runs its targets side by side, so the ring bench runs beside the characteriser.
     - The step times that ``.ci/run`` prints, kept for the clean-clone runs of this repair in ``doc/runs/ci_steps.txt``. The lib step is still over its figure of 140 s (``doc/runs/ci_steps.txt`` says by how much and why).
   * - 17
     - Energies at the slow corner were cut short by the shorter window. tdcsmp_x1's Q rising energy at ss, 40 ps and 50 fF read 15.356 fJ against 15.863 fJ with every window four times as long. Q was within 0.14 % of VDD when the window ended, but the supply still drew 408 nA there against 9.8 nA at its start, and that tail was taken off as leakage.
     - medium
     - Energy is what the supply gives over the window, less the load's CV2 on a rising output. Leakage is no longer taken off, since the cells' 1 to 2 nA add at most about 0.01 fJ over a window. The convergence study gained a run with every window doubled.
     - ``doc/runs/char_convergence.txt``, column window_x2: that point now reads 15.773 fJ, and 15.870 fJ with doubled windows. ``tests/measure.test`` cases measure-5.1 and 7.1 hold energies with a steady supply current against a hand calculation. dcotrim_b3_x1's energies at ss still move with the window, by up to 1.4 % on its rising and enable edges and 4 % on its small falling energies when the window doubles, because inner nodes settle for nanoseconds. The specification states this.
   * - 18
     - The delay and slew comparisons of characterise-1.1 and the clock-to-output comparison of characterise-4.1 were removed, and 4.1's deck went from a 1 ps to a 10 ps step.
     - medium
     - The comparisons stay removed, because signoff's arcs check simulates delays, slews and clock to output against the Liberty, and the project does not repeat its checks. 4.1's deck is back at 1 ps.
     - signoff's arcs check, 155 items at both corners in each signoff run of this repair. ``tests/characterise.test`` case characterise-4.1 at a 1 ps step.
   * - 19
     - The convergence report was not committed with its driver, the driver exited 0 when a figure missed its limit, and the study held the window fixed, so it could not show finding 17.
     - low
     - The report is committed, generated on a clean commit. The driver exits 1 on a figure of the chosen settings outside its limit, and its window_x2 run doubles every window.
     - ``doc/runs/char_convergence.txt``.
   * - 20
     - The specification and the README still described ``alterparam``, a 10 ps step and the old window.
     - medium
     - Both describe the parts, the stepping, the integrators, the settings and the window.
     - None: documentation.
   * - 21
     - ``stepping`` skipped deck lines that it could not read. A PWL line with a trailing space, a resistor of value ``{r}`` and a B source with a parameter gave no ``alter``, so such a point would have run with the deck's default values without an error. No deck of the three cells had such a line.
     - low
     - A deck line that holds a parameter and is not stepped is refused by its line, and so is a point parameter that no stepped source reads.
     - ``tests/char.test`` cases char-12.4 and 12.5, and char-12.7, which sets the sources of every point of every job of the library's cells at both corners, with each constraint at both ends of its search.
   * - 22
     - ngspice 45 only warns of PWL time points that do not increase and runs the transient. A hold run's D stays at its new level for a quarter of a period less the D ramp, 37.5 ps at a 600 ps slew, so a slew above about 690 ps would fold D's pulse silently.
     - low
     - ``point_commands`` refuses a source whose time points do not increase, and the session treats ngspice's warning as a fault.
     - ``tests/char.test`` cases char-12.6 and 12.7.
   * - 23
     - The report's wall time per cell no longer meant anything: longest-first runs end every cell near the end, and tdcdly_x1 read 628.5 s for about 6 s of work.
     - low
     - The report gives each cell's worker time, the workers' time by kind of job and the longest parts.
     - ``doc/runs/characterise_8_workers.txt`` and ``characterise_2_workers.txt``, from the clean-clone runs.
   * - 24
     - At ss the second edge of a dcotrim_b3_x1 point depends on the time since the first: at 15 ps and 1 fF with code 0, Y rising took 101.58, 101.98, 102.33 and 102.65 ps with the window once, twice, four and eight times as long, because inner nodes relax for nanoseconds after the first edge.
     - low
     - The window, and so the spacing of the two edges, is stated in the specification with what doubling it moves.
     - ``doc/runs/char_convergence.txt``, column window_x2: no delay or slew moves by more than 1 %.

Faults found in the committed views and documents
=================================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 25
     - dcotrim_b3_x1's 1 to Z delay at ss and 15 ps read 133.7 ps against a 148.2 ps release: an EN-coupled dip took the first fall.
     - high
     - The release is the last fall through 10 %.
     - ``tests/characterise.test`` characterise-3.4, ``tests/measure.test`` measure-8.7.
   * - 26
     - The specification called pin capacitance the larger of rise and fall; the Liberty and datasheets give their mean. No document said that the TDC spread and decision points are nominal figures.
     - low
     - The specification now says both.
     - None: documentation.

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
     - The TDC line bench (row tdc_spread) and its end-tap test, with tdcsmp_x1. Pending until then.
   * - 2
     - A legally placed cell whose Metal2 crosses the middle rail under a TopMetal1 stripe shorts to the Metal2 pad that the stripe's via stack leaves on VDD, and no router can mend it.
     - high
     - Placement blockages keep double-height cells out of the stripes' columns, and the scripted TDC line and rings sit between stripes. tdcdly_x1 crosses the rail in Metal2 at x = 0.87 to 1.07 um, so it needs the blockage too.
     - A test that reads the placed block and fails if a double-height cell overlaps a stripe column, with the block. Pending until then.
   * - 3
     - About 8,000 transients at 0.5 to 1 s each fill 57 minutes on 2 cores before sign-off starts.
     - high
     - Setup and hold on 3 x 3 grids, one ngspice session per arc stepping with alterparam, budgets for 2 cores, and every CI step's wall time printed.
     - ``.ci/run`` prints each step's time (this work: see the closing note). The characteriser's run count and time per cell come with the characteriser.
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
     - The Liberty header, with the characteriser, and the block's slow-corner timing. Pending until then; the specification says it now.
   * - 8
     - signoff tries kit cells beside a cell only for its own sites unless ``library.abuts`` names them, and kit edges vary (dfrbp_1 starts pSD at 1.66 um and NWell at 1.74 um).
     - medium
     - ``library.abuts`` names sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_fill_1. signoff placed them beside both rows of tdcdly_x1 (seen in its flattened abutment array), but report.json names no kit cell, so a 'tool:' row stands open and ``tundra/abut_kit.py`` runs the kit's DRC deck on every pair in every flip.
     - signoff's abutment check (15 junctions in 5 rows, no violation) and ``tests/abut_kit.test``; the pending row own:abutment:kit_report.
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
     - The DCO ring bench, with dcotrim_b3_x1. Pending as plan:case:dco_off_reader.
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

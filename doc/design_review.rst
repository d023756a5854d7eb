Design review findings
======================

Emcasc's plan puts DCVS gates and one dual-edge flip-flop on a 2.38 um row, and much of it
could only be judged by running concrete cases. We took the plan, its amendments and the first
layouts through such cases, and every finding here was shown with a failing case. Each table
gives the fix and the test or run that covers it, and the paragraphs beneath give the failing
case with its figures. A finding whose part is not built yet names its row in signoff/pending,
which stays until the part exists and the covering run passes.

First review of the plan
------------------------

The requirements and the whole plan were read three times: for ordinary operation, for limits,
errors and mode changes, and for budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 1
     - The XOR test could never be empty
     - blocks the mission
     - Hint and boundary properties in the .mag
     - The XOR test, magic/text_has_properties_and_no_gds_reference
   * - 2
     - The poly-contact band broke licon.9 with psdm.5a
     - breaks a requirement
     - Implant edge and poly cut moved
     - row_template/band_values, signoff's drc of em_inv_1
   * - 3
     - npc was missing from the side margins
     - costs time
     - npc margin of 0.135 um
     - row_template/side_margins_hold_in_every_cell, row_template/inverter_devices, signoff's
       abutment check
   * - 4
     - L1 of em_detff_1 shuts its n side before its p side
     - breaks a requirement
     - Hold search also requires X and Y to agree
     - Not built yet: cell:em_detff_1, emcasc:spec:piso4_operations
   * - 5
     - Retention was checked only at the corners that leak least
     - breaks a requirement
     - A skew configuration
     - Not built yet: skew:emcasc_skew
   * - 6
     - The DCVS ratio at sf and fs had no place in CI
     - breaks a requirement
     - DCVS cells in the skew configuration
     - Not built yet: skew:emcasc_skew
   * - 7
     - The block bench netlist from Yosys has no supplies
     - breaks a requirement
     - Netlist from OpenROAD's write_cdl
     - Not built yet: block:piso4
   * - 8
     - Locked rows for next-release cells blocked this release
     - blocks the mission
     - Rows of the project's own
     - The next: rows of signoff/pending
   * - 9
     - em_dcvs_ao21_1 cannot meet a21o_1's area
     - breaks a requirement
     - a21o_1 plus inv_1 binds
     - Not built yet: cell:em_dcvs_ao21_1, emcasc:spec:em_dcvs_ao21_1_area
   * - 10
     - Characterisation did not fit 10 minutes on two cores
     - breaks a requirement
     - Lean searches, em_detff_1 timed first
     - Not built yet: budget:characterisation
   * - 11
     - Fault copies rebuilt with `make` cost more than the sign-off
     - breaks a requirement
     - Each fault rebuilds only what it patches
     - The gds_record_off_by_one entry, and the fault: rows
   * - 12
     - The N4 fault does not make a single-edge flip-flop
     - costs time
     - Described as it behaves, two entries
     - Not built yet: fault:detff_n4_on_clk_logic, fault:detff_n4_on_clk_capture

1. Magic writes areaid.standardc (81/4) only from scnfet tiles or MASKHINTS_STDCELL, prBoundary
   (235/4) only from FIXED_BBOX, and grows its own npc from polycont, while our GDS draws all
   three. The .mag writer now writes FIXED_BBOX and MASKHINTS_STDCELL and MASKHINTS_NPC, with
   MASKHINTS_NSDM, _PSDM and _LVTN. The XOR test in `make check` is empty for em_inv_1 and
   em_tap_1.
2. Magic needs 0.235 um from a poly cut to p diffusion, and the implant edge at 1.19 left the
   cut 0.055 um from psdm against licon.9 (0.11 um). The implant edge is now at 1.245 and the
   poly cut spans 0.965 to 1.135, so an n diffusion beside a contact ends at 0.775. signoff's drc
   runs Magic's full rules and the kit's KLayout deck on em_inv_1.
3. A poly pad 0.105 um from the edge puts its npc 0.055 um from the edge, and a mirrored
   neighbour leaves a 0.11 um gap against npc.2. npc now keeps 0.135 um from a side, so a poly
   cut keeps 0.235 um.
4. A D fall inside the clock-inverter window at the falling edge pulls X1 high with Y1 low, and
   Q floats at the right value for the whole phase. The hold search must also require the
   closing latch's X and Y to agree, and the block's operations run changes D inside that
   window.
5. SP1's off current at fs and 100 C is about 2.8 times that at ss, so 500 ns of retention at ss
   becomes about 180 ns at fs. signoff/emcasc_skew.toml will run the flip-flops and DCVS cells at
   sf, fs and ff at 100 C, and the datasheet states the least retention of all corners.
6. Adding sf and fs to the main configuration doubles characterisation and breaks the 60 minute
   budget. The skew configuration carries the DCVS cells too, and `make check` runs both.
7. Yosys's write_spice gives each cell two pins against a six-port extracted subcircuit.
   OpenROAD writes the netlist with write_cdl after VPB and VNB are connected globally.
8. Rows for em_dcvs_fa_1, em_dcvs_cmp42_1 and em_cml_xor2_1 fail until the cells exist. Those
   rows are the project's own pending rows (next:em_dcvs_fa_1, next:em_dcvs_cmp42_1 and
   next:em_cml_xor2_1) until their release, and the locked limits hold no such row.
9. The six nfets of em_dcvs_ao21_1 fit only in one strip, 7 sites or 7.66 um2 against a21o_1's
   7.51 um2. The binding limit is a21o_1 plus inv_1 (11.26 um2), and a21o_1 alone is the stretch
   goal.
10. About 3,080 flip-flop transients at about 1 s each come to 26 minutes of wall time. Searches
    start from their neighbour's result, setup and hold share transients, flip-flop decks split
    by clock edge, and em_detff_1's deck is timed first.
11. Five fault entries at 17 minutes each of build, characterisation and routing do not fit. The
    gds_record_off_by_one entry rebuilds emgen and the GDS alone. Its faults check took 39 s and
    44 s in two .ci/run runs of fresh clones pinned to two cores, after the review repairs. The
    layout faults are not built yet (fault:xor2_pfet_gates_swapped,
    fault:detff_n4_on_clk_logic, fault:detff_n4_on_clk_capture and fault:detff_sn1_on_clkb).
12. With N4 on CLK, X2 and Y2 short together and float with CLK high, and Q2 floats with CLK low.
    The fault is caught by logic and by capture_errors, as two entries.

Layout runs of the first cells
------------------------------

These came from signoff's drc and abutment checks on the first em_inv_1 and em_tap_1 layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 13
     - The tap's implants met a logic cell's corner to corner
     - breaks a requirement
     - The tap's psdm pocket ends at y = 0.865
     - signoff's drc and abutment checks
   * - 14
     - An n tap at the end of a row lacked well enclosure
     - breaks a requirement
     - n-well 0.19 um past both side edges
     - signoff's drc and abutment checks

13. With the tap's psdm and nsdm split at y = 1.245 like the logic cells' but swapped, a logic
    cell's nsdm touched the tap's nsdm only at the point (0, 1.245), and KLayout reported nsd.1,
    nsd.2, psd.1 and psd.2 there in every pairing. The tap's psdm pocket now ends psd.2 below a
    neighbour's psdm, and its nsdm joins the neighbour's along an edge.
14. The n tap sits 0.145 um from the side edge, and with the n-well ending at the edge Magic
    reported diff/tap.10 (0.18 um) for a tap at either end of a row. The n-well now reaches
    0.19 um past both side edges, as the kit's does, and signoff's drc places each cell between
    taps.

Second review of the plan
-------------------------

The plan and the specification were read a second time for cases that the first review had not
run. Each case was run as a schematic study deck in benches/review (plain ngspice, one deck per
case, with the kit's combined models and no wiring). A deck runs with ``ngspice -b DECK`` while
PDK_ROOT is set, and its corner is the three lines under CORNER.
benches/review/em_detff_1_study.spice is the 20-device em_detff_1 of the plan with the study's
own sizes, not the cell's schematic. All four cases held for the plan, and the rules that answer
them are in doc/plan_amendments.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 15
     - DCVS delays ignored the load on the complementary output
     - breaks a requirement
     - Tables indexed by the complement's load
     - Not built yet: review:dcvs_complement_load, cell:em_dcvs_xor2_1, view:liberty
   * - 16
     - Retention and operation figures counted a floating Q as correct
     - breaks a requirement
     - D opposite to the stored bit, test current on Q
     - Not built yet: review:floating_q_counts_correct, emcasc:spec:piso4_retention,
       emcasc:spec:piso4_operations
   * - 17
     - The rising-edge hold search missed a half-captured L2
     - breaks a requirement
     - Every hold search requires the latch to hold its bit
     - Not built yet: review:rising_hold_half_capture, cell:em_detff_1
   * - 18
     - No least clock phase was published
     - breaks a requirement
     - min_pulse_width in every view
     - Not built yet: review:min_pulse_width, cell:em_detff_1, view:liberty
   * - 19
     - em_detff_1 writes a weak 0 into stage 2
     - breaks a requirement
     - N3 and N6 gated by X1 and X2, which swing rail to rail
     - benches/review/detff_design/study.py, rounds 1 to 5 of its results.txt; doc/detff.rst
   * - 20
     - em_detff_1 retention at fs is below the specification
     - breaks a requirement
     - Headers SP1 and SP2 0.25 um long
     - benches/review/detff_design/study.py, rounds 1 to 5 of its results.txt; doc/detff.rst.
       Not built yet: skew:emcasc_skew

15. em_dcvs_xor2_1 with X at 5 fF and B rising at 0.1 ns slew: X rises in 251.7 ps with XN at
    5 fF and in 827.7 ps with XN at 60 fF at tt (415.3 and 1458.7 ps at ss), from
    dcvs_xor2_complement_load.sp. Each output's tables are indexed by the complement's load as
    well (finding 22 replaced the first fix, the complement at max_capacitance), and the
    comparison benches load both outputs with 10 fF.
16. L1 stores 1 with D then low. At fs, 1.80 V and 100 C, P2's overdrive falls through zero
    384.1 ns into the low phase and Q is left undriven near VPWR, from detff_opaque_float.sp
    with its CORNER lines set to fs and 100 C. Each phase is held with D opposite to the stored
    bit, and a bit counts as wrong unless the latch holds it against a test current on Q
    (findings 23 and 25 gave the test).
17. At ss, with Q at 0 before the edge and D rising from 15 ps before to 60 ps after CLK rises,
    L2 closes with P4 and N6 both off and Q stays at 0 undriven, so there is no push-out to see.
    With Q at 1 before the edge the same window stops Q part way, which a push-out search does
    catch. From detff_rise_hold.sp. Every hold search requires the closing latch to hold its
    bit, for both latches, both data edges and both prior values of Q, under the test of
    finding 23.
18. At ss, a 50 ps high phase after D rose 2 ns earlier leaves L1 on its old value. The least
    phases found were 54.3 ps (high, D rising) and 293.9 ps (high, D falling), 114.1 ps and
    281.6 ps low, from detff_min_pulse.sp. The least high and low phase is measured for both
    data bits and published as min_pulse_width in Liberty, Verilog and the datasheet.
19. Y reaches only VPWR less an nfet threshold through N1 or N4. At ss a clean capture of 0
    leaves Y2 near 0.67 V, and Q takes 248.5 ps to fall into 5 fF, from detff_rise_hold.sp (its
    reference clock-to-Q). The cell's design must answer this before the cell is drawn. It is
    answered by moving N3 and N6 onto X1 and X2 (doc/detff.rst): at ss with 10 fF on Q, Q falls
    in 207.9 and 154.0 ps at the two edges against 612.4 and 538.7 ps for the study netlist
    (study.py round 4).
20. The 384.1 ns of finding 16 is below the 500 ns that retention_time asks. At ss, 1.60 V and
    100 C the same deck gives 4060 ns. The stage-1 header and footer must leak less, or the
    stored node must be held, before the cell is drawn. With headers 0.25 um long and stage 2 on
    X, the drawn cell's extraction held each latch and bit to 50 us at every corner study.py runs
    (round 5, doc/detff.rst).

Review of the amendments
------------------------

Cases were worked through each amendment in a scratch copy of the project, starting from the
requirements and the plan with doc/plan_amendments.rst alone. Figures marked as from a variant
come from a scratch copy of the named study deck with the change given, which is not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 21
     - The size rows can never pass a release as 'tool:' rows
     - blocks the mission
     - Not taken, the design keeps its rails
     - The 'tool:' size rows, tests/checks/outline_check.py
   * - 22
     - Loading the complement at max_capacitance would fail signoff's arcs check
     - breaks a requirement
     - Three-dimensional tables
     - Not built yet: review:dcvs_complement_load
   * - 23
     - "X and Y agree" had no threshold and no time
     - breaks a requirement
     - A 1 uA test current on Q
     - Not built yet: review:rising_hold_half_capture, review:floating_q_counts_correct
   * - 24
     - min_pulse_width passed a latch that later loses its bit
     - breaks a requirement
     - D toggled after the closing edge
     - Not built yet: review:min_pulse_width
   * - 25
     - The bench could not read device thresholds
     - breaks a requirement
     - The test current on Q, no threshold read
     - Not built yet: review:floating_q_counts_correct
   * - 26
     - em_detff_1's retention is short at more corners than fs
     - breaks a requirement
     - Headers 0.25 um long within pfet_01v8, so no hvt header
     - benches/review/detff_design/study.py, rounds 1 to 5 of its results.txt; doc/detff.rst
   * - 27
     - The new searches stretch the characterisation budget
     - costs time
     - Re-budget from the timed deck
     - Not built yet: budget:characterisation

21. spec reads em_inv_1 as 2.86 um high and 5.0336 um2, and a pending row does not hold an item
    open at ``--release``. Keeping every layer inside the outline would need half rails, rail
    cuts 0.095 um inside the edge with met1 reaching 0.325 um (one met1 track fewer), and a tap
    whose nsdm band is 0.19 um wide inside its own cell, below nsd.1. We did not take that
    change. The rows emcasc:spec:em_inv_1_height, emcasc:spec:em_inv_1_area and
    emcasc:spec:em_tap_1_height stand as 'tool:' rows with the outline check of `make check` in
    their place, and a release waits until signoff measures the outline.
22. signoff loads the other output with the arc's own load, or lighter, and allows 5%. A table
    built with XN at the kit's 76.9 fF misses a 5 fF point by about 229% (827.7 ps against
    251.7 ps in dcvs_xor2_complement_load.sp at tt). The tables are indexed by the complement's
    load (related_out_total_output_net_capacitance), which signoff simulates at the stated load.
23. At ss a clean capture of 0 leaves X2 at 1.889 V and Y2 at 0.671 V, so a half-supply test
    calls every offset split, while N6 keeps only 47 mV of overdrive (detff_rise_hold.sp, offset
    400 ps). The characteriser and the bench share one definition: Q stays within 10% of its
    rail while 1 uA pulls it the other way for 5 ns, from 1 ns after the latch closes.
24. At ss with D toggled 2 ns after a 54.3 ps high pulse, P2 turns off 2.1 ns after the pulse,
    and also at 57 ps. A 70 ps pulse keeps P2 on for 1.5 us (a variant of detff_min_pulse.sp
    that toggles D after the pulse). The search toggles D after the closing edge under the
    definition of finding 23, and the result is published as timing arcs of timing_type
    min_pulse_width, which signoff simulates.
25. The extracted netlist renumbers devices (em_inv_1's X0 and X1 against XN0 and XP0), so a
    probe of @m.xff.xp2 voids every piso4 run. With a 0.5 ns low phase, N6 also read -13 mV
    while Q held 5.9 mV (a variant of detff_rise_hold.sp). The bench uses the test current of
    finding 23 on the flip-flop's Q and reads no threshold.
26. P2 turns off after 390 ns at ff, 1.80 V and 100 C, and after 348 ns at fs, 1.60 V and 100 C
    (detff_opaque_float.sp with its CORNER lines changed). With SP1 and SP2 as pfet_01v8_hvt, P2
    stays on for 5 us at both, for 3.4 to 3.5% more D to Q1 fall delay (a variant of the same
    deck). The hvt header is the first candidate, and it needs an hvtp region in the template.
    It was not taken, because pfet_01v8 headers 0.25 um long hold every corner that study.py
    runs (doc/detff.rst).
27. Hold over both prior values of Q and the pulse-width searches take em_detff_1 from 72 to 112
    to 120 bisections a corner. That is about 33 minutes for both flip-flops at two corners on
    two cores at 1 s a transient, against the plan's 12. The budget is set again from the timed
    em_detff_1 deck before the characteriser is fixed.

These cases of the same round gave no fault. Six random six-row arrays of em_inv_1, and a
variant with its diffusions 0.135 um from the side edges, in both flips with taps side by side
and diagonal, gave no error in the kit's KLayout deck or Magic's full rules, while a diffusion
planted 0.02 um from the edge gave 57 diff/tap.3 errors. The tap's psdm pocket encloses the p
tap by 0.125 um and keeps 0.38 um from a neighbour's psdm, and the n-well encloses the n tap by
0.335 um sideways. em_tap_1 passes LVS with VPWR and VGND alone, and signoff's routed check ties
the wells to the rails.

Review of the block flow
------------------------

The requirements of the block flow and the plan's Template and Proof block sections were worked
through with a draft of block/flow.tcl in a scratch copy, with Magic's full rules, the kit's
KLayout deck and netgen run on its output.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 28
     - Streaming through the platform's .lyt read no LEF and still exited 0
     - breaks a requirement
     - Every LEF passed, any KLayout warning stops, outlines checked against the DEF
     - block/stream.py runs with a LEF left out and with a LEF of the wrong height, the routed
       check
   * - 29
     - A failed run left an old block for signoff to read
     - breaks a requirement
     - Build in build/block.partial, rename on success
     - `make block` with an unknown cell in the design
   * - 30
     - tapcell -distance 14 does not tap every row every 14 um
     - breaks a requirement
     - em_tap_1 also as endcap, a tap count for each row, plan amended
     - The flow's row check, Magic's full rules in the routed check
   * - 31
     - The kit's met4 strap pitch does not fit a small core
     - costs time
     - Own strap pitch and offset on the met4 tracks
     - `make block`
   * - 32
     - Pins fall off the tracks unless the die starts at the origin
     - costs time
     - Die at (0, 0), margins in whole sites and rows
     - `make block` with no routing violation

28. With sky130hd.lyt as it stands, its LEF list does not resolve, so KLayout read the DEF with
    no LEF. It reported 88 invalid via names and a dummy macro for em_inv_1, placed every
    instance of a flipped row one row low (an em_fill_1 at y = 9.52 um instead of 11.90 um),
    and exited 0, and Magic's full rules then gave 1287 markers. block/stream.py passes the
    technology LEF and every cell's LEF, stops on any warning that KLayout prints while reading
    the DEF, and stops unless every instance's prBoundary starts where the DEF places it. Run
    without em_fill_1.lef, it stopped with "Macro not found in LEF file: em_fill_1", and run
    with em_fill_2's LEF at 2.72 um high, it stopped on an em_fill_2 outline at (7.360, 5.100) um.
29. The flow's def2stream.py, missing em_conb_1.gds, printed an error and exited 1 but still
    wrote the GDS, and a second `make` then found it up to date. A run stopped by PDN-0185 left
    the previous odb, DEF and GDS in place. block/build.sh removes build/block first, builds in
    build/block.partial and renames it only when every step has passed. With an unknown cell in
    the design the run stopped at place (ORD-2013) and left no build/block.
30. In a 152-site, six-row floorplan tapcell snapped the distance to 30 sites (13.8 um), tapped
    the bottom and top rows every 13.8 um and the rows between every 27.6 um, staggered, with no
    tap at any row start. A 30-site core got no tap at all, reported only as TAP-0005 at INFO.
    Magic's latch-up rule still passed, because two rows that share an n-well cover each other.
    The flow now places em_tap_1 as the endcap of every row as well, and stops when a row holds
    fewer than two taps. The first block (four rows of 44 sites) got 8 endcaps and 3 taps. The
    plan's rule is amended to a tap every 14 um along each pair of rows that shares an n-well.
31. The platform's met4 straps (1.6 um wide, pitch 27.14 um, offset 13.57 um) on a 20.24 um core
    stopped pdngen with PDN-0185. The flow sets its own pitch of 10.12 um and offset of 2.3 um,
    on the met4 track grid.
32. make_tracks counts from the die's lower left corner, while initialize_floorplan snaps the
    core to whole sites from the origin. With the die at (0.1, 0.05) um every crossing of
    em_inv_1's A pin left the met1 and met2 tracks. The die starts at (0, 0) and its margins are
    whole sites and rows.

Three points of the same round were reasoned and not run. em_fill_1 is placed only in gaps of
an odd number of sites, so the flow's stop on a missing em_fill_1 may refuse a good placement
as the block grows. We keep the stop, because the routed check must see every row cell, and
the design is changed if it fires. On the tracks at y = 0.51 and 1.87 um only the horizontal
mcon landing fits beside a rail, so em_conb_1's single crossing for each of HI and LO may be
hard to reach in a dense row. The router reached both with no violation in the first block, and
each pin now covers two crossings on its track.
OpenROAD's write_cdl lists the taps and leaves the fills out, so the block bench needs
em_tap_1 from `signoff extract`, which comes with the block bench (block:piso4).


Review of the flop searches
---------------------------

The review read src/char/flop_deck.cpp, flop_model.cpp and the decks they wrote for the
em_detff_1 study netlist against doc/characterisation.rst and the amendments to the section
Characterisation, worked out the timeline of every transient at both clock edges from the
deck's formulas, and ran short ngspice transients of its own on the study netlist at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 33
     - The pulse-width test of 0 depended on the test of 1
     - breaks a requirement
     - A 1 ns pulse stores 1 before the second test
     - The pulse-width section of both study decks at tt
   * - 34
     - A pulse search could only stop at the clock's ramp
     - breaks a requirement
     - The ramp is a floor, and a side that passes there ends
     - The deck test in tests/unit/char_test.cpp, the study decks at tt
   * - 35
     - The document gave the clock's starting level backwards
     - wrong words
     - Reworded
     - doc/characterisation.rst

33. When a pulse of a1 was too short to store 1, the latch still held 0 when the pulse of a2
    was to store 0, so Q stayed at 0 and the second test passed whatever a2 was. In the
    review's rising-edge runs, a1 = a2 = 44 ps gave qp1 = -0.090 V and qp2 = 0.011 V, so the
    lower end of the search passed on the bit-0 side, moved below the clock's ramp and stopped
    the deck. A 1 ns pulse with D high now stores 1 between the two tests. In the study run of
    commit c409e33 at tt, the rising-edge deck found 85 ps for 1 and 126 ps for 0, and the
    falling-edge deck 45 ps and 136 ps.
34. The search started 256 ps either side of 0.3 ns, 2.3 ps above the ramp of the fastest
    constraint slew (41.7 ps), and widening the lower end below the ramp stopped the run. The
    ramp plus 1 ps is now the floor of the search, and a bit that passes at the floor ends there.
35. doc/characterisation.rst said the clock starts at the level the measured edge leaves. It
    starts at the level that edge arrives at, as plan.hpp says.

The same review found the sequences, PWL times, pass criteria, bisection directions and
neighbour starts of the table, reference, setup and hold transients correct at both edges, and
the key mapping to Liberty's constraints. Two points were reasoned and not run. The data pin's
energy subtracts the leakage of the state after the bit is stored while Q still holds the old
bit, about 0.01 fJ. The clock pin's energy with Q holding and the output's energy related to
the clock may count the clock's own charge twice in a power tool, which depends on the tool.


Review of the DCVS gates
------------------------

The review was given the requirements of em_dcvs_xor2_1 and em_dcvs_mux2_1, the plan's DCVS
section and the amendment on the complement's load, and the extracted netlists, and ran its own
ngspice benches at tt, ss (1.60 V, 100 C), sf and fs (1.60 V, -40 C and 100 C). In its block
bench each complement came from an extracted em_inv_1 driven by the true input, each input net
carried 2 fF and each output drove an em_inv_1 beside its load. The decks behind findings 38,
39, 41 and 42 are kept in benches/review/dcvs_review, read build/extracted, and gave the
figures below when run again from the repository's root on the netlists of commit 56deb6d.
Findings 36, 37 and 40 come from our own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 36
     - A paired output did not settle within its window at ss
     - breaks a requirement
     - 80 ns/pF of window for a paired output
     - `make lib` at ss, benches/review/dcvs_xor2_settle.sp
   * - 37
     - The fault patch left a met1 notch
     - wrong layout
     - A met1 block over the notch, a vertical mcon pad
     - The fault xor2_pfet_gates_swapped (lvs passes, logic fails)
   * - 38
     - The issue's sf is not the weak pull-down corner
     - degrades
     - The sizing study runs fs at -40 C and 100 C as well
     - benches/review/dcvs_sizing.sh, doc/dcvs.rst
   * - 39
     - OpenSTA times X as if XN were unloaded
     - blocks the mission
     - None in this library
     - `make related-load`, open as sta:related_output_load
   * - 40
     - The rising slew at the last load passed the slew grid
     - degrades
     - The last load is 35 fF
     - `make lib` (max_transition of X and XN at ss)
   * - 41
     - XN dips when A and B rise together
     - cosmetic
     - None
     - benches/review/dcvs_review/both_sfm40_x0.5_xn0.5.sp
   * - 42
     - 1.3 kOhm of extracted diffusion feeds the pfets' sources
     - degrades
     - None, the tables include it
     - benches/review/dcvs_review/partner_ss100_x10_xn0.5.sp

36. With 1 ns + 60 ns/pF of window for the sum of both loads, the first `make lib` on the
    sources of commit 27409c4 stopped at ss: X of em_dcvs_xor2_1, rising into 60 fF through the least-width pfet with XN at 0.5 fF,
    stood at 1.563 V at the window's end, short of 2% of vdd from the rail. In
    benches/review/dcvs_xor2_settle.sp it came within 2% of vdd 4.95 ns after B's edge began,
    against a window of 4.65 ns. A paired output now gets 80 ns/pF, and the `make lib` of
    commit 56deb6d passed its settled-level checks at both corners.
37. The first form of the fault patch ran X's met1 over g1's contact and left notches of 0.005
    and 0.12 um beside D1's line and XN's riser, which Magic's full rules reported as met1.2.
    The patch now fills the first with one block of met1 and turns the second mcon's pad
    upright, and the patched copy passes drc and lvs and fails logic.
38. In this kit's models sf has the fast nfets and fs the slow ones. With XN held at 0 V, so
    that X's pfet is fully on, the tree held X at 0.377 V at fs and 100 C, and at 0.869 V, above
    half the supply, with AN at 1.2 V (ratio_dc_fs_100.sp). A study at ss and sf alone would
    miss the weakest corner, so the sizing study runs fs as well, and doc/dcvs.rst takes its
    margin from fs at 100 C, where the run of benches/review/dcvs_sizing.sh on the schematic
    gave a static level of 0.390 V against 0.255 V at ss and 0.180 V at sf and 100 C.
39. At ss with X at 10 fF, X rose from A in 427 ps with XN at 0.5 fF and in 1530 ps with XN at
    60 fF (partner_ss100_x10_xn0.5.sp and partner_ss100_x10_xn60.sp). OpenSTA 3.1.0 reads the third index but
    looks it up with XN's load at zero, so it would report the first figure for both. The third
    axis stays, the check `make related-load` shows the miss at tt on every `make check`, and
    the row sta:related_output_load keeps it open. signoff's arcs check loads both outputs and
    reads the table at both loads, and passed.
40. With 60 fF as the last load the rising slew of X reached 2.1 ns at ss in the `make lib`
    with the 80 ns/pF window, past the 1.5 ns top of the slew grid, so a gate driven at the last load would be timed
    by extrapolation. Both cards now end at 35 fF, which is also max_capacitance, and in the
    `make lib` of commit 56deb6d the slowest output slew at ss was 1.28 ns (max_transition of X
    and XN in lib/emcasc__ss.lib).
41. At sf and -40 C with 0.5 fF on each output, A and B rising together with their complements
    from em_inv_1 pulled XN from 1.60 V down to 0.586 V, and it recovered. This is the hazard of
    any XOR whose inputs move together, and costs energy only.
42. Magic's extraction puts 1302.85 Ohm between VPWR's contact and each pfet's source (Rw4 and
    Rw5 of em_dcvs_xor2_1). Altered to 1 Ohm in the second transient of
    partner_ss100_x10_xn0.5.sp, they moved X's rise from A at ss, with X at 10 fF and XN at
    0.5 fF, from 427.1 ps to 409.2 ps, 4.4%. The layout is kept,
    and the 4.4% is in every table, because emchar simulates the same extraction.

The review also swept both gates over the corners above, with loads of 0.5 fF to 60 fF on either
output and input ramps of 0.1 ns and 1.5 ns, and found every edge ending in the right state and
no functional fault. Those sweeps ran outside the repository and are not kept, so their
figures are not given here.

Review of em_detff_1 as drawn
-----------------------------

The review was given the requirements of em_detff_1, doc/detff.rst, the schematic and the
extraction of the drawn cell, and ran its own ngspice decks at tt, ss (1.60 V, 100 C) and at tt,
ff, fs and sf at 100 C, at 1.80 V and 1.60 V and for ff at 1.95 V, with 2 fF to 110 fF on Q.
The decks are kept in benches/review/detff_review, read build/extracted, and run with
``cd benches/review/detff_review && ngspice -b DECK``. It found no functional fault. The deck of
finding 43 was run again here on the netlist of commit 84fe32c, and overshoot_tt.sp gave the
same peak of 2.328 V on X2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 43
     - A floating X is driven past VPWR when D moves against it
     - breaks a requirement
     - Open; a header next to X lowers it but does not remove it
     - review:detff_x_overshoot, overshoot_*.sp
   * - 44
     - Charge shared onto a stored 1 shows only after extraction
     - note
     - None needed
     - share_ext_*.sp; retention of the extraction, study.py round 5
   * - 45
     - D toggling during a held phase pulls a stored 0 down
     - note
     - None needed
     - retain_*.sp, retain_long_*.sp
   * - 46
     - D near a closing edge leaves X at a mid level for the whole phase
     - costs time
     - Setup and hold searched under the test current
     - model:em_detff_1_constraints, review:rising_hold_half_capture
   * - 47
     - The extraction is a third slower than the schematic
     - costs time
     - Not taken in this layout
     - edges_ext_*.sp, edges_sch_*.sp; emcasc:spec:em_detff_1_delay
   * - 48
     - Two em_detff_1 in series race beyond about 100 ps of clock skew
     - note
     - The block's clock tree keeps skew below it
     - skew_*.sp; block:piso4
   * - 49
     - The least clock pulses that leave X within 10% of its rail are 250 to 400 ps at ss
     - note
     - Pulse searches under the test current
     - pulse_ss.sp; review:min_pulse_width
   * - 50
     - The documents omitted em_detff_1's level before its first edges and past retention, and
       the side state of each pin capacitance
     - note
     - Sentences in detff.rst, characterisation.rst, dcvs.rst and the datasheets
     - char_test.cpp's datasheet cases

43. A latch storing 0 (X high) when D rises 1 ns after the edge takes X1 to 2.232 V and X2 to
    2.328 V at tt, 1.80 V, with X2 still at 2.067 V after 2 us (overshoot_tt.sp). At ff, 1.95 V
    and 100 C the peaks are 2.439 and 2.522 V (overshoot_ff_hot_high.sp), and at ff, 1.80 V and
    100 C X falls back through 1.95 V after 444 and 496 ns. N3's and N6's gates then sit above
    the 1.95 V of the kit's 1.8 V devices, and the junction of P1's or P3's drain is forward
    biased. The stored bit is not at risk, because a high X only turns N3 harder on. P1's drain
    is X, so D's edge reaches X through P1's gate to drain capacitance. The study's inner_chosen
    candidate,
    with the header between X and P1, took the peak on the candidate netlist from 2.306 V to
    2.099 V at tt and from 2.488 V to 2.246 V at ff, 1.95 V and 100 C, and held every latch to
    20 us (``study.py --candidates inner_chosen,chosen``, round 6 of results.txt). It does not
    bring X below 1.95 V, so the layout was not redrawn for it, and the row stays open.
44. A latch storing 1 (X low) when D falls 1 ns after it closes shares S1P's charge with X: in
    the extraction X1 went from -0.099 V to 0.112 V at ss and from 0.041 V to 0.164 V at ff and
    100 C (share_ext_ss.sp, share_ext_ff_hot.sp), where the schematic, whose devices have no
    diffusion areas, shows no step. N3 stays off, and every latch of the extraction held to 50 us
    in study.py round 5.
45. D toggling on a 2 ns period through a held phase pulls a stored 0 lower than D held
    opposite: X1 at 500 ns was 1.773 V against 1.945 V at ff and 100 C, and after 10 us at 1 ns
    toggles X1 reached 1.285 V with Q at 0.0117 V after the 1 uA pull, against a limit of 0.18 V
    (retain_long_ff_hot_l1_0.sp). Every one of the 96 cases of retain_*.sp held for 500 ns.
46. At ss with D rising 110 ps before CLK falls, L1 closed with X1 at 0.759 V and Q was 1.313 V
    500 ns later, neither bit (midlevel_long_ss.sp). A dynamic latch cannot resolve a marginal
    input, so a setup or hold limit must leave X at its rail, which the searches of
    doc/plan_amendments.rst require through the test current. In em_proof, hold_0 takes D from
    input pins through the DCVS gates, and no bench times that path yet.
47. At ss with 10 fF, the extraction's clock-to-Q is 173 to 309 ps against 145 to 231 ps for
    the schematic (edges_ext_ss.sp, edges_sch_ss.sp). The li1 columns that join the n and p
    sides of Q1 and Q2 carry about 880 Ohm in the extraction (Rw79, Rw73). The cmp_detff bench
    will judge the delay against dfxtp_1.
48. Two extracted em_detff_1 in series, the second clocked late, took every bit with 0 to
    100 ps of skew at every corner and failed from 150 ps at ff and 100 C with 0.1 ns ramps, from
    200 ps at fs and sf, and from 300 ps at ss (skew_*.sp).
49. At ss with 50 ps ramps, a high pulse storing 1 gave the right Q from 120 ps but left X1 at
    0.713 V, and X1 was within 10% of its rail from 250 ps. The low pulses needed 400 ps
    (pulse_ss.sp). emchar's pulse searches already require the latch to hold under the test
    current.

What held, in the same decks: every latch and bit held 500 ns with D held opposite or toggled
(96 cases), the fs, 1.80 V, 100 C L1 storing 1 held 10 us with D toggling every 1 ns, two flip-flops
in series took every bit with clock ramps of 0.1 to 1.5 ns (chain_*.sp), Q moved by at most
0.097 V at edges where it should hold (edges_*.sp), 5 fF of coupling from a full-swing aggressor
moved X by at most 10 mV (kick_*.sp), and a held state drew 1.7 to 71 nA from VPWR.

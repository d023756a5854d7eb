Design review findings
======================

Each finding below was shown with a failing case against the plan or a layout. The table gives
the fix and the test or run that covers it. A finding whose part is not built yet names its row
in signoff/pending, which stays until the part exists and the covering run passes.

First review of the plan
------------------------

Three reviewers read the requirements and the whole plan, one for ordinary operation, one for
limits, errors and mode changes, and one for budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 10 20 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The XOR test could never be empty
     - Magic writes areaid.standardc (81/4) only from scnfet tiles or MASKHINTS_STDCELL,
       prBoundary (235/4) only from FIXED_BBOX, and grows its own npc from polycont, while our
       GDS draws all three.
     - blocks the mission
     - The .mag writer writes FIXED_BBOX, MASKHINTS_STDCELL and MASKHINTS_NPC, with
       MASKHINTS_NSDM, _PSDM and _LVTN.
     - The XOR test in `make check` (empty for em_inv_1 and em_tap_1), and
       magic/text_has_properties_and_no_gds_reference in the unit tests.
   * - 2
     - The poly-contact band broke licon.9 with psdm.5a
     - Magic needs 0.235 um from a poly cut to p diffusion, and the implant edge at 1.19 left
       the cut 0.055 um from psdm against licon.9 (0.11 um).
     - breaks a requirement
     - Implant edge at 1.245, poly cut from 0.965 to 1.135, n diffusion beside a contact ends at
       0.775.
     - row_template/band_values in the unit tests, and signoff's drc of em_inv_1 (Magic's full
       rules and the kit's KLayout deck).
   * - 3
     - npc was missing from the side margins
     - A poly pad 0.105 um from the edge puts its npc 0.055 um from the edge, and a mirrored
       neighbour leaves a 0.11 um gap against npc.2.
     - costs time
     - npc keeps 0.135 um from a side, so a poly cut keeps 0.235 um.
     - row_template/side_margins_hold_in_every_cell and row_template/inverter_devices, and
       signoff's abutment check.
   * - 4
     - L1 of em_detff_1 shuts its n side before its p side
     - A D fall inside the clock-inverter window at the falling edge pulls X1 high with Y1 low,
       and Q floats at the right value for the whole phase.
     - breaks a requirement
     - The hold search also requires the closing latch's X and Y to agree, and the block's
       operations run changes D inside that window.
     - Not built yet: cell:em_detff_1 and emcasc:spec:piso4_operations.
   * - 5
     - Retention was checked only at the corners that leak least
     - SP1's off current at fs and 100 C is about 2.8 times that at ss, so 500 ns at ss becomes
       about 180 ns at fs.
     - breaks a requirement
     - signoff/emcasc_skew.toml runs the flip-flops and DCVS cells at sf, fs and ff at 100 C, and
       the datasheet states the least retention of all corners.
     - Not built yet: skew:emcasc_skew.
   * - 6
     - The DCVS ratio at sf and fs had no place in CI
     - Adding sf and fs to the main configuration doubles characterisation and breaks the 60
       minute budget.
     - breaks a requirement
     - The skew configuration carries the DCVS cells too, and `make check` runs both.
     - Not built yet: skew:emcasc_skew.
   * - 7
     - The block bench netlist from Yosys has no supplies
     - write_spice gives each cell two pins against a six-port extracted subcircuit.
     - breaks a requirement
     - OpenROAD writes the netlist with write_cdl after VPB and VNB are connected globally.
     - Not built yet: block:piso4.
   * - 8
     - Locked rows for next-release cells blocked this release
     - Rows for em_dcvs_fa_1, em_dcvs_cmp42_1 and em_cml_xor2_1 fail until the cells exist.
     - blocks the mission
     - Those rows are the project's own pending rows until their release.
     - signoff/pending rows next:em_dcvs_fa_1, next:em_dcvs_cmp42_1 and next:em_cml_xor2_1; the
       locked limits hold no such row.
   * - 9
     - em_dcvs_ao21_1 cannot meet a21o_1's area
     - Its six nfets fit only in one strip, 7 sites or 7.66 um2 against 7.51.
     - breaks a requirement
     - The binding limit is a21o_1 plus inv_1 (11.26 um2), and a21o_1 alone is the stretch goal.
     - Not built yet: cell:em_dcvs_ao21_1 and emcasc:spec:em_dcvs_ao21_1_area.
   * - 10
     - Characterisation did not fit 10 minutes on two cores
     - About 3,080 flip-flop transients at about 1 s each come to 26 minutes of wall time.
     - breaks a requirement
     - Searches start from their neighbour's result, setup and hold share transients, flip-flop
       decks split by clock edge, and em_detff_1's deck is timed first.
     - Not built yet: budget:characterisation.
   * - 11
     - Fault copies rebuilt with `make` cost more than the sign-off
     - Five fault entries at 17 minutes each of build, characterisation and routing.
     - breaks a requirement
     - Each fault's build remakes only what its patch touches.
     - The gds_record_off_by_one entry rebuilds emgen and the GDS alone (44 s in signoff's
       faults check on two cores). The layout faults are not built yet: fault:xor2_pfet_gates_swapped,
       fault:detff_n4_on_clk_logic, fault:detff_n4_on_clk_capture, fault:detff_sn1_on_clkb.
   * - 12
     - The N4 fault does not make a single-edge flip-flop
     - With N4 on CLK, X2 and Y2 short together and float with CLK high, and Q2 floats with CLK
       low.
     - costs time
     - The fault is described as it behaves and is caught by logic and by capture_errors, as two
       entries.
     - Not built yet: fault:detff_n4_on_clk_logic and fault:detff_n4_on_clk_capture.

Layout runs of the first cells
------------------------------

These came from signoff's drc and abutment checks on the first em_inv_1 and em_tap_1 layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 10 20 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The tap's implants met a logic cell's corner to corner
     - With the tap's psdm and nsdm split at y = 1.245 like the logic cells' but swapped, a logic
       cell's nsdm touched the tap's nsdm only at the point (0, 1.245), and KLayout reported
       nsd.1, nsd.2, psd.1 and psd.2 there in every pairing.
     - breaks a requirement
     - The tap's psdm pocket ends at y = 0.865, psd.2 below a neighbour's psdm, and its nsdm joins
       the neighbour's along an edge.
     - signoff's drc and abutment checks in `make check`.
   * - 14
     - An n tap at the end of a row lacked well enclosure
     - The n tap sits 0.145 um from the side edge, and with the n-well ending at the edge Magic
       reported diff/tap.10 (0.18 um) for a tap at either end of a row.
     - breaks a requirement
     - The n-well reaches 0.19 um past both side edges, as the kit's does.
     - signoff's drc check, which places each cell between taps, and its abutment check.

Second review of the plan
-------------------------

Four cases came from a second reading of the plan and the specification. Each was run as a
schematic study deck in benches/review (plain ngspice, one deck per case, with the kit's combined
models and no wiring). A deck runs with ``ngspice -b DECK`` while PDK_ROOT is set, and its corner
is the three lines under CORNER. benches/review/em_detff_1_study.spice is the 20-device
em_detff_1 of the plan with the study's own sizes, not the cell's schematic. All four cases held
for the plan, and the rules that answer them are in doc/plan_amendments.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 10 20 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - DCVS delays ignored the load on the complementary output
     - em_dcvs_xor2_1 with X at 5 fF, B rising at 0.1 ns slew: X rises in 251.7 ps with XN at
       5 fF and 827.7 ps with XN at 60 fF at tt (415.3 and 1458.7 ps at ss), from
       dcvs_xor2_complement_load.sp.
     - breaks a requirement
     - Index each output's tables by the complement's load as well (finding 22 replaced the
       first fix, the complement at max_capacitance), and load both outputs with 10 fF in the
       comparison benches.
     - Not built yet: review:dcvs_complement_load, with cell:em_dcvs_xor2_1 and view:liberty.
   * - 16
     - Retention and operation figures counted a floating Q as correct
     - L1 stores 1 with D then low. At fs, 1.80 V and 100 C, P2's overdrive falls through zero
       384.1 ns into the low phase and Q is left undriven near VPWR, from
       detff_opaque_float.sp with its CORNER lines set to fs and 100 C.
     - breaks a requirement
     - Hold each phase with D opposite to the stored bit, and count a bit wrong unless the latch
       holds it against a test current on Q (findings 23 and 25 gave the test).
     - Not built yet: review:floating_q_counts_correct, with emcasc:spec:piso4_retention and
       emcasc:spec:piso4_operations.
   * - 17
     - The rising-edge hold search missed a half-captured L2
     - At ss, with Q at 0 before the edge and D rising from 15 ps before to 60 ps after CLK
       rises, L2 closes with P4 and N6 both off and Q stays at 0 undriven, so there is no
       push-out to see. With Q at 1 before the edge the same window stops Q part way, which a
       push-out search does catch. From detff_rise_hold.sp.
     - breaks a requirement
     - Require the closing latch to hold its bit in every hold search, for both latches, both
       data edges and both prior values of Q, under the test of finding 23.
     - Not built yet: review:rising_hold_half_capture, with cell:em_detff_1.
   * - 18
     - No least clock phase was published
     - At ss, a 50 ps high phase after D rose 2 ns earlier leaves L1 on its old value. The least
       phases found were 54.3 ps (high, D rising) and 293.9 ps (high, D falling), 114.1 ps and
       281.6 ps low, from detff_min_pulse.sp.
     - breaks a requirement
     - Measure the least high and low phase for both data bits and publish min_pulse_width in
       Liberty, Verilog and the datasheet.
     - Not built yet: review:min_pulse_width, with cell:em_detff_1 and view:liberty.
   * - 19
     - em_detff_1 writes a weak 0 into stage 2
     - Y reaches only VPWR less an nfet threshold through N1 or N4. At ss a clean capture of 0
       leaves Y2 near 0.67 V, and Q takes 248.5 ps to fall into 5 fF, from detff_rise_hold.sp
       (its reference clock-to-Q).
     - breaks a requirement
     - Open. The cell's design must answer it before the cell is drawn.
     - Not built yet: review:detff_weak_zero, with cell:em_detff_1.
   * - 20
     - em_detff_1 retention at fs is below the specification
     - The 384.1 ns of finding 16 is below the 500 ns that retention_time asks. At ss, 1.60 V and
       100 C the same deck gives 4060 ns.
     - breaks a requirement
     - Open. The stage-1 header and footer must leak less, or the stored node must be held,
       before the cell is drawn.
     - Not built yet: review:detff_retention_fs, with skew:emcasc_skew.

Review of the amendments
------------------------

One reviewer, given the requirements and the plan with doc/plan_amendments.rst, worked cases
through each amendment in a scratch copy of the project. Figures marked as from a variant come
from a scratch copy of the named study deck with the change given, which is not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 10 20 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The size rows can never pass a release as 'tool:' rows
     - spec reads em_inv_1 as 2.86 um high and 5.0336 um2, and a pending row does not hold an
       item open at ``--release``. Keeping every layer inside the outline would need half rails,
       rail cuts 0.095 um inside the edge with met1 reaching 0.325 um (one met1 track fewer),
       and a tap whose nsdm band is 0.19 um wide inside its own cell, below nsd.1.
     - blocks the mission
     - Not taken: the design keeps its rails, wells and implants. The rows stand as 'tool:' rows
       with the outline check in their place, and a release waits until signoff measures the
       outline.
     - emcasc:spec:em_inv_1_height, emcasc:spec:em_inv_1_area and
       emcasc:spec:em_tap_1_height, with tests/checks/outline_check.py in `make check`.
   * - 22
     - Loading the complement at max_capacitance would fail signoff's arcs check
     - signoff loads the other output with the arc's own load, or lighter, and allows 5%. A
       table built with XN at the kit's 76.9 fF misses a 5 fF point by about 229% (827.7 ps
       against 251.7 ps in dcvs_xor2_complement_load.sp at tt).
     - breaks a requirement
     - Three-dimensional tables indexed by the complement's load
       (related_out_total_output_net_capacitance), which signoff simulates at the stated load.
     - Not built yet: review:dcvs_complement_load.
   * - 23
     - "X and Y agree" had no threshold and no time
     - At ss a clean capture of 0 leaves X2 at 1.889 V and Y2 at 0.671 V, so a half-supply test
       calls every offset split, while N6 keeps only 47 mV of overdrive (detff_rise_hold.sp,
       offset 400 ps).
     - breaks a requirement
     - One definition for the characteriser and the bench: Q stays within 10% of its rail while
       1 uA pulls it the other way for 5 ns, from 1 ns after the latch closes.
     - Not built yet: review:rising_hold_half_capture and review:floating_q_counts_correct.
   * - 24
     - min_pulse_width passed a latch that later loses its bit
     - At ss with D toggled 2 ns after a 54.3 ps high pulse, P2 turns off 2.1 ns after the pulse,
       and also at 57 ps. A 70 ps pulse keeps P2 on for 1.5 us (a variant of
       detff_min_pulse.sp that toggles D after the pulse).
     - breaks a requirement
     - Search with D toggled after the closing edge under the definition of finding 23, and
       publish timing arcs of timing_type min_pulse_width, which signoff simulates.
     - Not built yet: review:min_pulse_width.
   * - 25
     - The bench could not read device thresholds
     - The extracted netlist renumbers devices (em_inv_1's X0 and X1 against XN0 and XP0), so a
       probe of @m.xff.xp2 voids every piso4 run. With a 0.5 ns low phase, N6 also read -13 mV
       while Q held 5.9 mV (a variant of detff_rise_hold.sp).
     - breaks a requirement
     - The test current of finding 23 on the flip-flop's Q, with no threshold read.
     - Not built yet: review:floating_q_counts_correct.
   * - 26
     - em_detff_1's retention is short at more corners than fs
     - P2 turns off after 390 ns at ff, 1.80 V and 100 C, and after 348 ns at fs, 1.60 V and
       100 C (detff_opaque_float.sp with its CORNER lines changed). With SP1 and SP2 as
       pfet_01v8_hvt, P2 stays on for 5 us at both, for 3.4 to 3.5% more D to Q1 fall delay (a
       variant of the same deck).
     - breaks a requirement
     - Open, with the hvt header as the first candidate, which needs an hvtp region in the
       template.
     - Not built yet: review:detff_retention_fs.
   * - 27
     - The new searches stretch the characterisation budget
     - Hold over both prior values of Q and the pulse-width searches take em_detff_1 from 72 to
       112 to 120 bisections a corner, about 33 minutes for both flip-flops at two corners on two
       cores at 1 s a transient, against the plan's 12.
     - costs time
     - Re-budget from the timed em_detff_1 deck before the characteriser is fixed.
     - Not built yet: budget:characterisation.

The reviewer found these sound: six random six-row arrays of em_inv_1 and a variant with its
diffusions 0.135 um from the side edges, in both flips with taps side by side and diagonal, gave
no error in the kit's KLayout deck or Magic's full rules, and a diffusion planted 0.02 um from the
edge gave 57 diff/tap.3 errors. The tap's psdm pocket encloses the p tap by 0.125 um and keeps
0.38 um from a neighbour's psdm, and the n-well encloses the n tap by 0.335 um sideways. em_tap_1
passes LVS with VPWR and VGND alone, and signoff's routed check ties the wells to the rails.

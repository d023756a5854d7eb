Amendments to the plan
======================

Emcasc is built on the em7t row with DCVS gates and one dual-edge flip-flop, em_detff_1, as the
Emcasc architecture lays out. We have changed that plan in the places below, each under the
section of the Emcasc architecture that it amends. doc/design_review.rst keeps the finding
behind each change and the test or run that covers it.

Template
--------

These amend the section Template.

- The n-well reaches 0.19 um past both side edges as well as the top edge. A tap's n tap is
  0.145 um from its side edge, and at the end of a row nothing else widens the well, so Magic's
  full rules found 0.145 um of enclosure against diff/tap.10 (0.18 um).
- em_tap_1 keeps the logic cells' implant bands across the rails (nsdm from -0.19 to 0.19, psdm
  from 2.19 to 2.57). Between them psdm covers the p tap up to y = 0.865 and nsdm the rest. The
  pocket ends a full psd.2 spacing (0.38 um) below a neighbour's psdm, because shapes that meet
  only at a corner break the implant width and spacing rules of the kit's KLayout deck.
- em_tap_1 has VPWR and VGND as its only pins, as the kit's tap cell does, because it shorts VPB
  to VPWR and VNB to VGND. Every other cell has VPWR, VGND, VPB and VNB.
- A block places em_tap_1 at both ends of every row, and between them one every 14 um along each
  pair of rows that shares an n-well. OpenROAD's tapcell taps the bottom and top rows every
  13.8 um and the rows between every 27.6 um, staggered against the row that shares their well,
  so no diffusion is more than 14 um from a tap in its own well.
- em_tap_1 is CLASS CORE WELLTAP and the fill cells CLASS CORE SPACER in their LEF, so that the
  placer treats them as the kit's tap and fill cells.

Sign-off
--------

This amends the section Sign-off.

- The size rows of the specification (height_um, area_um2) mean the cell's outline, the
  prBoundary rectangle that the LEF SIZE repeats. signoff's spec check measures the bounding box
  of every drawn layer, which takes in the half rails and the overhangs shared with neighbours.
  Those rows therefore stand open as 'tool:' rows, and tests/checks/outline_check.py judges the
  outline in `make check`.

Characterisation
----------------

These amend the sections Characterisation and DCVS gates.

- The X rise of a DCVS gate waits for XN to fall, so its delay grows with the load on XN. Each
  DCVS output arc therefore has three-dimensional delay and slew tables, indexed by input slew,
  the output's own load and the complementary output's load
  (related_out_total_output_net_capacitance, named by related_output_pin). Its energy tables
  stay two-dimensional, at the card's stated complement load, because OpenSTA 3.1.0 stops
  report_power with "unsupported table axes" on a power table with that axis. OpenSTA 3.1.0
  reads the third index but looks delay and slew up with the partner's load at zero, so it
  times an output as if its partner were unloaded; `make related-load` shows this at one
  point and the row sta:related_output_load keeps it open. The kit comparison benches load
  both outputs with 10 fF.
- The DCVS cards end their load index at 35 fF rather than at the kit's range, because an
  output rising through the least-width pfet reached 2.1 ns of slew into 60 fF at ss, past the
  top of the slew index (finding 40). They also let ngspice's step grow to 4.999 ps, which moved
  no delay by more than 0.3% against 1.999 ps in the run of benches/review/dcvs_step_compare.sh
  on the decks of commit 56deb6d, and halves their characterisation time. A card
  sets its own step, and every other card keeps 1.999 ps.
- A latch of em_detff_1 holds its bit when Q stays within 10% of its rail while a test current
  of 1 uA pulls Q toward the other rail for 5 ns. Q follows the opaque latch through the output
  mux, so the test reaches that latch's stage 2. The same current moves a floating Q of up to
  25 fF by 0.2 V (1 uA for 5 ns into 25 fF), which is more than 10% of 1.60 V. The
  characteriser and the block bench share this definition. The characteriser applies the
  current from 1 ns after the latch closes, and the block bench over the last 5 ns of each held
  phase.
- Every setup and hold search of em_detff_1, for L1 at the falling edge and L2 at the rising
  edge, for both data edges and for both values that Q held before the edge, requires Q to show
  no push-out and the closing latch to hold its bit. Either latch can close with X and Y split,
  and a search whose Q does not have to switch sees no push-out at all.
- The least high and low clock phase of em_detff_1 is measured for both data bits, with D
  settled before the latch opens and opposite to the bit the latch stores, and with D toggled
  again after the closing edge so that the latch must hold its bit as defined above. Both are
  published as timing arcs with timing_type min_pulse_width, which signoff simulates, as $width
  in the Verilog model and in the datasheet.

Proof block
-----------

These amend the section Proof block.

- Until every central cell is drawn, the block is em_proof (block/proof.v), inverter chains and
  inverters tied by em_conb_1. It becomes piso4 when em_detff_1 and the DCVS cells exist.
- block/build.sh runs the flow in build/block.partial and renames it build/block only when
  place, route and stream have all passed. The stream stops on any warning that KLayout prints
  while reading the DEF and on any instance whose outline is not where the DEF places it.

- The retention run holds each clock phase with D opposite to the bit that the opaque latch
  stores, so that the leakage through the stage-1 header or footer works against the stored bit.
- retention_errors and operation_errors also count a bit as wrong unless the opaque latch holds
  it as defined above, so a Q that floats at the right value counts as wrong. The bench reads no
  device threshold, because the extracted netlist renumbers the devices.

em_detff_1 before it is drawn
-----------------------------

These amend the section em_detff_1. Two weaknesses of the planned circuit showed in the
schematic study decks in benches/review, and the cell's design must answer both before it is
drawn.

- Y reaches only VPWR less an nfet threshold through N1 (N4 in L2), so a stored 0 drives N3 (N6)
  with little overdrive and Q falls slowly.
- With D opposite to a stored 1, the leakage of SP1 lifts X1 until P2 turns off. At fs and ff
  at 100 C that happens well inside the 500 ns that the specification asks of retention. A
  pfet_01v8_hvt header (SP1 and SP2) is the first candidate, at the cost of an hvtp region in
  the template.

The hold searches over both prior values of Q and the pulse-width searches add about 40 to 48
bisections per corner to em_detff_1, which the characterisation budget must absorb. Finding 27
of doc/design_review.rst counts them.

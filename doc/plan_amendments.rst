Amendments to the plan
======================

The plan is shared/architecture.md, and its first review is folded into it. This note holds the
changes made since, each with its reason. doc/design_review.rst keeps the findings that led to
them and the test or run that covers each.

Template
--------

- The n-well reaches 0.19 um past both side edges as well as the top edge. A tap's n tap is
  0.145 um from its side edge, and at the end of a row nothing else widens the well, so Magic's
  full rules found 0.145 um of enclosure against diff/tap.10 (0.18 um).
- em_tap_1 keeps the logic cells' implant bands across the rails (nsdm from -0.19 to 0.19, psdm
  from 2.19 to 2.57). Between them psdm covers the p tap up to y = 0.865 and nsdm the rest. The
  pocket ends a full psd.2 spacing (0.38 um) below a neighbour's psdm, because shapes that meet
  only at a corner break the implant width and spacing rules of the kit's KLayout deck.
- em_tap_1 has VPWR and VGND as its only pins, as the kit's tap cell does, because it shorts VPB
  to VPWR and VNB to VGND. Every other cell has VPWR, VGND, VPB and VNB.
- The size rows of the specification (height_um, area_um2) mean the cell's outline, the
  prBoundary rectangle that the LEF SIZE repeats. signoff's spec check measures the bounding box
  of every drawn layer, which takes in the half rails and the overhangs shared with neighbours,
  so those rows stand open as 'tool:' rows and tests/checks/outline_check.py judges the outline
  in `make check`.

Characterisation
----------------

- Each output arc of a DCVS cell is characterised with the complementary output loaded at that
  output's max_capacitance, which the Liberty file publishes for every output pin. The X rise of
  a DCVS gate waits for XN to fall, so its delay grows with the load on XN, and a table indexed
  by X's own load alone would be optimistic. The kit comparison benches load both outputs with
  10 fF.
- Every hold search of em_detff_1, for L1 at the falling edge and for L2 at the rising edge, for
  both data edges and for both values Q held before the edge, requires the closing latch's X and
  Y to agree as well as Q to show no push-out. Either latch can close with X and Y split, and a
  search whose Q does not have to switch sees no push-out at all.
- The least high and low clock phase of em_detff_1 is measured for both data bits, with D
  settled before the latch opens and opposite to the bit the latch stores. Both are published as
  min_pulse_width in Liberty, as $width in the Verilog model and in the datasheet.

Proof block bench
-----------------

- The retention run holds each clock phase with D opposite to the bit that the opaque latch
  stores, so that the leakage through the stage-1 header or footer works against the stored bit.
- retention_errors and operation_errors also count a bit as wrong unless, at the end of the
  phase, the opaque latch's X and Y keep the stage-2 device that drives the stored bit on (gate
  overdrive above zero, with the threshold read from that device at the corner) and the other
  stage-2 device off. A Q that floats at the right value counts as wrong.

em_detff_1 before it is drawn
-----------------------------

Two weaknesses of the planned circuit showed in the schematic study decks in benches/review, and
the cell's design must answer both before it is drawn.

- Y reaches only VPWR less an nfet threshold through N1 (N4 in L2), so a stored 0 drives N3 (N6)
  with little overdrive and Q falls slowly.
- With D opposite to a stored 1, the leakage of SP1 lifts X1 until P2 turns off, at fs and 100 C
  well inside the 500 ns that the specification asks of retention.

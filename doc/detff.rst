em_detff_1 dual-edge flip-flop
==============================

em_detff_1 takes D into Q at both edges of CLK. It is the DMO-PGDETFF of "Design of Double
Latch-Multiplexed Outputs Paradigm Based Power Gated Dual Edge Triggering Flip-Flop" (N. Laxman,
M. Naveen Kumar, V. Saidulu, International Journal of Modern Electronics and Communication
Engineering, 2020, section II), with the two corrections that the plan made to it and
the two changes below. Two latches share D. L1 is open while CLK is high and L2 while CLK is
low. Each latch has a stage 1 of P1, N1 and N2 between a header and a footer that are clocked,
and a stage 2 that drives Q1 or Q2 from the supplies. A transmission-gate multiplexer passes
the closed latch to Q, and the inverter I1 makes CLKB. The cell has 20 transistors.

Circuit
-------

The schematic is cells/em_detff_1.cdl. Every pfet is pfet_01v8 on VPB and every nfet is
nfet_01v8_lvt on VNB.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 8 8 44

   * - Device
     - Drain
     - Gate
     - Source
     - W
     - L
     - Role
   * - I1P
     - CLKB
     - CLK
     - VPWR
     - 0.55
     - 0.15
     - clock inverter
   * - I1N
     - CLKB
     - CLK
     - VGND
     - 0.42
     - 0.15
     - clock inverter
   * - SP1
     - S1P
     - CLKB
     - VPWR
     - 0.775
     - 0.25
     - stage-1 header of L1
   * - P1
     - X1
     - D
     - S1P
     - 0.775
     - 0.15
     - stage 1 of L1, pulls X1 up for D at 0
   * - N1
     - X1
     - CLK
     - Y1
     - 0.54
     - 0.15
     - splits X1 from Y1
   * - N2
     - Y1
     - D
     - S1N
     - 0.54
     - 0.15
     - stage 1 of L1, pulls down for D at 1
   * - SN1
     - S1N
     - CLK
     - VGND
     - 0.54
     - 0.15
     - stage-1 footer of L1
   * - P2
     - Q1
     - X1
     - VPWR
     - 0.775
     - 0.15
     - stage 2 of L1
   * - N3
     - Q1
     - X1
     - VGND
     - 0.42
     - 0.15
     - stage 2 of L1
   * - SP2
     - S2P
     - CLK
     - VPWR
     - 0.775
     - 0.25
     - stage-1 header of L2
   * - P3
     - X2
     - D
     - S2P
     - 0.775
     - 0.15
     - stage 1 of L2, pulls X2 up for D at 0
   * - N4
     - X2
     - CLKB
     - Y2
     - 0.54
     - 0.15
     - splits X2 from Y2
   * - N5
     - Y2
     - D
     - S2N
     - 0.54
     - 0.15
     - stage 1 of L2, pulls down for D at 1
   * - SN2
     - S2N
     - CLKB
     - VGND
     - 0.54
     - 0.15
     - stage-1 footer of L2
   * - P4
     - Q2
     - X2
     - VPWR
     - 0.775
     - 0.15
     - stage 2 of L2
   * - N6
     - Q2
     - X2
     - VGND
     - 0.42
     - 0.15
     - stage 2 of L2
   * - P5
     - Q
     - CLK
     - Q1
     - 0.55
     - 0.15
     - passes Q1 while CLK is low
   * - N7
     - Q
     - CLKB
     - Q1
     - 0.42
     - 0.15
     - passes Q1 while CLK is low
   * - P6
     - Q
     - CLKB
     - Q2
     - 0.55
     - 0.15
     - passes Q2 while CLK is high
   * - N8
     - Q
     - CLK
     - Q2
     - 0.42
     - 0.15
     - passes Q2 while CLK is high

W and L are in um. The circuit differs from the plan in two places, which answer the two
weaknesses that the plan amendment "em_detff_1 before it is drawn" left open.

- N3 and N6 take their gates from X1 and X2 instead of Y1 and Y2. Y only rises to VPWR less an
  nfet threshold through N1 or N4, while X swings from rail to rail, so a stored 0 now drives N3
  with the full supply. Stage 2 is an inverter on X, so P2 and N3 are never both off and a latch
  cannot close with its Q floating. Y1 and Y2 are now only the nodes between N1 and N2 (N4 and
  N5).
- SP1 and SP2 are 0.25 um long instead of 0.15 um, the next length bin of pfet_01v8 after 0.15
  to 0.18 um, which cuts their off current. With stage 2 on X, a stored 1 (X low) is lost once
  the header's leakage lifts X to about an nfet threshold and N3 turns on, so the header now
  decides retention. A stored 0 (X high) leaks away through N1 and the footer, two off devices
  in series, and the footers keep 0.15 um.

P2 and P4 are 0.775 um wide, against 0.55 um in the study netlist, for a faster Q rise at the
falling edge. No pfet_01v8_hvt device is needed, so the template needs no hvtp region.

Operation
---------

While CLK is high, SP1 (on CLKB), N1 and SN1 (on CLK) are on, so L1 is open, X1 is the
complement of D and Q1 follows D. SP2, N4 and SN2 are off, so X2 floats and holds the bit that
L2 took, and Q2 is driven from it by P4 or N6. P6 and N8 are on, so Q = Q2. While CLK is low the
roles exchange and Q = Q1. The multiplexer always passes the closed latch. At a rising edge L2
closes on D and Q follows Q2, and at a falling edge L1 closes on D and Q follows Q1, so Q changes
only at an edge. The paper (sections II and III) gives QOUT = Q1 while CLK is high, which would
pass the open latch and let Q follow D.

The cell is dynamic. Q is a logic level once each latch has been clocked since power-up, and
only while each clock phase is shorter than the least retention time (Retention of the drawn
sizes, below). Before that, or once a phase outlasts it, the closed latch's X can rest between
the rails, Q with it, and the cell and the gates that Q drives draw far more than the leakage
table.

benches/review/detff_design/operations.sp runs the schematic at tt, 1.80 V and 25 C with 10 fF
on Q, clock and data ramps of 0.1 ns and clock edges 4 ns apart. D moves 2 ns before each edge.
The first edge stores 0 in L1 from a known state, and the rise at 14 ns leaves Q at 0, because a
pattern in which Q changes at every edge covers only two of the four operations. The figures
below are from ``cd benches/review/detff_design && ngspice -b operations.sp``, sampled 0.1 ns
before and 1 ns after each edge, in volts.

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 10 12 9 9 9 9 9

   * - Edge (ns)
     - CLK
     - D
     - Closes
     - Q before
     - X1 after
     - X2 after
     - Q1 after
     - Q2 after
     - Q after
   * - 2
     - falls
     - 0
     - L1
     - 0.001
     - 1.980
     - 1.800
     - 0.000
     - 0.000
     - 0.000
   * - 6
     - rises
     - 1
     - L2
     - 0.000
     - 0.000
     - -0.006
     - 1.800
     - 1.799
     - 1.798
   * - 10
     - falls
     - 0
     - L1
     - 1.800
     - 1.974
     - 1.800
     - 0.000
     - 0.000
     - 0.000
   * - 14
     - rises
     - 0
     - L2
     - 0.000
     - 1.800
     - 1.917
     - 0.000
     - 0.000
     - 0.000
   * - 18
     - falls
     - 1
     - L1
     - 0.000
     - -0.064
     - 0.000
     - 1.799
     - 1.800
     - 1.798
   * - 22
     - rises
     - 0
     - L2
     - 1.800
     - 1.800
     - 1.916
     - 0.000
     - 0.000
     - 0.000

D at 1 is taken at the rising edge at 6 ns and at the falling edge at 18 ns, and D at 0 at the
falling edge at 10 ns and the rising edges at 14 and 22 ns. After each edge Q equals the bit
that the closing latch took, and the open latch's output equals D. The samples before each edge
show the closed latch holding against the opposite D. Before the edge at 6 ns Q2 is already at
1.800 V while Q1 and Q stay at 0.000 V, and before the edge at 18 ns Q1 is at 1.800 V while Q2
and Q stay at 0.000 V.

A floating X is pushed past the rails by the clock and data edges. In the same run X1 is at
1.980 V 1 ns after L1 closes at 2 ns, and at 2.297 V before the edge at 6 ns, after D has risen.
X2 reaches 2.297 V before the edge at 18 ns, and X1 falls to -0.083 V before the edge at 22 ns.
The schematic has no wiring capacitance, so the extracted cell will show the level that the
layout gives.

Retention and the weak zero
---------------------------

benches/review/detff_design/study.py writes decks from
benches/review/detff_design/em_detff_1_candidate.spice, whose subcircuits carry their sizes as
parameters and 0.29 um of diffusion on each side of every device. Its candidates are named in
CANDIDATES, and em_detff_1 there is the study netlist of the plan. The runs use the kit's
combined models and these corners (CORNERS in study.py).

====================  ==========  =========  ============
Corner                Process     Supply     Temperature
====================  ==========  =========  ============
tt                    tt          1.80 V     25 C
ss                    ss          1.60 V     100 C
tt_hot                tt          1.80 V     100 C
ff_hot, ff_hot_low    ff          1.80 V,    100 C
                                  1.60 V
fs_hot, fs_hot_low    fs          1.80 V,    100 C
                                  1.60 V
sf_hot, sf_hot_low    sf          1.80 V,    100 C
                                  1.60 V
====================  ==========  =========  ============

The figures are these.

- Retention follows doc/plan_amendments.rst. A latch stores a bit at its closing edge at 1 ns,
  D turns opposite at 2 ns, and from each sample time 1 uA pulls Q toward the other rail for 5 ns
  with 5 fF on Q. The latch holds at a sample when Q is within 10% of its rail at the end of the
  pull. Each latch (L1, L2) is run storing 1 and storing 0 at every corner. A result of
  "a < b" means that the latch held at sample a and failed at sample b, and "≥ a" that it held at
  every sample up to a. The samples (SAMPLES_NS) are 50, 100, 200, 300, 400, 500, 600, 800 ns,
  1, 1.5, 2, 3, 5 and 10 us, and 20, 50 and 100 us in the last run.
- Clock-to-Q is taken from CLK at 50% to Q at 50% at ss, 1.60 V and 100 C, with 10 fF on Q,
  0.1 ns clock ramps, edges 2 ns apart and D moving 1 ns before each edge. The four edges are CLK
  rising with Q rising, CLK falling with Q falling, CLK rising with Q falling and CLK falling with
  Q rising.
- Energy is the charge drawn from VPWR from 5 to 17 ns of the same capture run times the
  supply, over six clock edges of which five move Q. It includes the load and comes from the
  ss run.

The first rounds sampled to 10 us, with SAMPLES_NS ending at 10000 at the time. They were three
runs of ``python3 benches/review/detff_design/study.py --candidates LIST --corners LIST`` over the
nine corners, and benches/review/detff_design/results.txt holds their lists and output. The
chosen candidate and the study netlist were then run with samples to 100 us, ``python3
benches/review/detff_design/study.py --candidates chosen,study``, whose output is
benches/review/detff_design/results.txt. The least retention below is the least over
every corner, latch and bit. Each candidate differs from the study netlist only in the sizes listed
and, for some, in the stage-2 gate. In the sizes column the study netlist's sizes are header and
footer L 0.15, P2 W 0.55, N3 W 0.42, multiplexer pfet W 0.55 and nfet W 0.42, stage 2 L 0.15. The
stage-2 gate is X for the candidates named xgate, inner_header and chosen, and Y for the others.
inner_header also places the header between X and P1.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 8 8 8 8 8

   * - Candidate
     - Sizes changed (um)
     - Least retention (ns), where
     - CLK rise, Q rise (ps)
     - CLK fall, Q fall (ps)
     - CLK rise, Q fall (ps)
     - CLK fall, Q rise (ps)
     - Energy (fJ)
   * - study
     - none
     - 200 < 300, fs_hot_low, L1 storing 1
     - 224.3
     - 612.4
     - 538.7
     - 219.6
     - 162.0
   * - sleep_l018
     - header and footer L 0.18
     - 1500 < 2000, fs_hot_low, L1 storing 1
     - 224.6
     - 612.7
     - 538.8
     - 217.7
     - 163.3
   * - sleep_l025
     - header and footer L 0.25
     - ≥ 10 000
     - 225.8
     - 613.9
     - 539.0
     - 211.7
     - 166.0
   * - sleep_l050
     - header and footer L 0.50
     - 3000 < 5000, fs_hot_low, L2 storing 0
     - 232.9
     - 639.1
     - 552.4
     - 182.2
     - 175.4
   * - header_l025
     - header L 0.25
     - 5000 < 10 000, sf_hot, ff_hot_low and sf_hot_low, storing 0
     - 226.0
     - 617.0
     - 543.4
     - 220.1
     - 164.8
   * - footer_l025
     - footer L 0.25
     - 200 < 300, as the study netlist
     - 224.1
     - 609.4
     - 534.2
     - 212.2
     - 163.2
   * - stage2_wide
     - P2 W 0.775, N3 W 0.54
     - 300 < 400, fs_hot, fs_hot_low and ff_hot_low, storing 1
     - 198.8
     - 417.5
     - 357.9
     - 240.2
     - 182.4
   * - sleep_l025_stage2_wide
     - header and footer L 0.25, P2 W 0.775, N3 W 0.54
     - ≥ 10 000
     - 200.9
     - 420.5
     - 357.8
     - 246.1
     - 187.2
   * - stage2_l018
     - stage 2 L 0.18
     - 200 < 300, fs_hot, ff_hot, fs_hot_low and ff_hot_low, storing 1
     - 240.7
     - 699.0
     - 617.6
     - 206.0
     - 160.6
   * - inner_header
     - none
     - 50 < 100, ff_hot, storing 1
     - 226.9
     - 199.7
     - 151.7
     - 266.5
     - 187.2
   * - inner_header_l025
     - header and footer L 0.25
     - ≥ 10 000
     - 227.5
     - 208.4
     - 150.2
     - 272.0
     - 191.6
   * - xgate_l018
     - header and footer L 0.18
     - 800 < 1000, fs_hot, storing 1
     - 228.3
     - 205.6
     - 155.3
     - 272.9
     - 179.7
   * - xgate_sleep_l025
     - header and footer L 0.25
     - ≥ 10 000
     - 229.8
     - 212.2
     - 155.0
     - 278.7
     - 183.8
   * - xgate_header_l025
     - header L 0.25
     - ≥ 10 000
     - 229.8
     - 207.5
     - 154.2
     - 275.6
     - 181.3
   * - xgate_l025_p2_wide
     - header and footer L 0.25, P2 W 0.775
     - ≥ 10 000
     - 203.2
     - 212.7
     - 154.7
     - 249.9
     - 190.3
   * - xgate_l025_mux_wide
     - header and footer L 0.25, multiplexer W 0.775 and 0.54
     - ≥ 10 000
     - 212.7
     - 200.8
     - 140.5
     - 254.6
     - 194.5
   * - xgate_l025_all_wide
     - header and footer L 0.25, P2 W 0.775, N3 W 0.54, multiplexer W 0.775 and 0.54
     - ≥ 10 000
     - 184.0
     - 190.9
     - 124.6
     - 223.1
     - 205.1
   * - chosen
     - header L 0.25, P2 W 0.775
     - 50 000 < 100 000, ff, fs and sf hot
     - 202.6
     - 207.9
     - 154.0
     - 247.0
     - 187.8

The rows for study and chosen come from the 100 us run, and the others from the first rounds,
where "≥ 10 000" is the last sample those runs took. For study the capture figures and the least
retention of both runs agree.

The weak zero (review:detff_weak_zero). With stage 2 on Y at the study's stage-2 widths, Q falls in
609.4 to 699.0 ps at a falling edge at ss and in 534.2 to 617.6 ps at a rising edge. Widening stage
2 (stage2_wide, sleep_l025_stage2_wide) brings this only to 417.5 to 420.5 ps and 357.8 to 357.9
ps. With stage 2 on X, Q falls in 190.9 to 212.7 ps at a falling edge and 124.6 to 155.3 ps at a
rising edge. The chosen sizes give 207.9 and 154.0 ps against 612.4 and 538.7 ps for the study
netlist. The slowest edge is now Q rising at a falling edge, which P2 drives, and widening P2 from
0.55 to 0.775 um takes it from 275.6 ps (xgate_header_l025) to 247.0 ps (chosen), for 3.6% more
energy.

Retention at fs (review:detff_retention_fs). The study netlist held only 300 < 400 ns at
fs_hot with L1 storing 1, against the 500 ns of retention_time. Moving stage 2 to X does not fix
retention by itself, because a stored 1 is now lost at an nfet threshold on X rather than when
P2 turns off. inner_header, with its 0.15 um header next to X, fails at 50 < 100 ns, and
xgate_l018 at 800 < 1000 ns, both storing 1. No candidate with stage 2 on X and a 0.15 um header
in the plan's place was run. With stage 2 on X, a header of 0.25 um holds every corner to 10 us
with the footer at 0.15 or 0.25 um. We drew the chosen candidate, which holds at least 50 us at
every corner (next section), for 16% more energy than the study netlist at ss.

Retention of the drawn sizes
----------------------------

The chosen candidate of study.py has the drawn sizes of cells/em_detff_1.cdl. Its retention in
the 100 us run (``python3 benches/review/detff_design/study.py --candidates chosen,study``,
benches/review/detff_design/results.txt) is below, in ns.

==============  ================  ================  ================  ================
Corner          L1 storing 1      L1 storing 0      L2 storing 1      L2 storing 0
==============  ================  ================  ================  ================
tt              ≥ 100 000         ≥ 100 000         ≥ 100 000         ≥ 100 000
ss              ≥ 100 000         ≥ 100 000         ≥ 100 000         ≥ 100 000
tt_hot          ≥ 100 000         ≥ 100 000         ≥ 100 000         ≥ 100 000
ff_hot          ≥ 100 000         50 000 < 100 000  ≥ 100 000         50 000 < 100 000
fs_hot          50 000 < 100 000  ≥ 100 000         50 000 < 100 000  ≥ 100 000
sf_hot          ≥ 100 000         50 000 < 100 000  ≥ 100 000         50 000 < 100 000
ff_hot_low      ≥ 100 000         50 000 < 100 000  ≥ 100 000         50 000 < 100 000
fs_hot_low      50 000 < 100 000  ≥ 100 000         50 000 < 100 000  ≥ 100 000
sf_hot_low      ≥ 100 000         50 000 < 100 000  ≥ 100 000         50 000 < 100 000
==============  ================  ================  ================  ================

The least retention is therefore known only to lie between 50 and 100 us, because no sample was
taken between them, and nothing was run past 100 us. The latches that failed by 100 us stored 1
at fs and 0 at ff and sf. At 50 us some latches were close to the limit. Q was 1.668 V against
1.620 V at fs_hot (L1 storing 1), and 0.133 V against 0.160 V at sf_hot_low (L1 storing 0), in
the run.log that study.py writes for each run under build/review/detff_design/chosen. A least retention of 50 us is above the 500 ns of
retention_time and the 10 us of retention_time_goal (signoff/emcasc.limits.toml).

Layout
------

src/cells/detff.cpp draws the cell 18 sites wide (8.28 um by 2.38 um, 19.706 um2 as lvs measured
it in the signoff run of commit 84fe32c), against the 20.0192 um2 of sky130_fd_sc_hd__dfxtp_1
that the locked area row allows. It holds two strips side
by side.

- The stage-1 strip holds both latches' first stages, with L1's nfets under L2's pfets (n: X1,
  N1, N2, SN1, VGND, SN2, N5, N4, X2; p: X2, P3, SP2, VPWR, SP1, P1, X1). Each footer then
  shares one poly with the other latch's header on the same clock (SN1 with SP2 on CLK, SN2
  with SP1 on CLKB), and each data nfet with a data pfet, so only N1 and N4 stand alone.
- The output strip holds both stage 2s, the multiplexer and the clock inverter (n: VGND, N3, Q1,
  N7, Q, N8, Q2, N6, VGND, I1N, CLKB; p: VPWR, P2, Q1, P5, Q, P6, Q2, P4, VPWR, I1P, CLKB). N7
  and P6, both on CLKB, are joined by a poly jog under the contact row.

Every gate contact lies in the one contact row that the band between the diffusions holds, at
0.48 um or more from the next, and each net that crosses the band in li1 (X1, X2, Q1, Q, Q2 and
CLKB) needs 0.34 um clear of the contacts beside it. The cell has 12 gate contacts, 5.76 um of
contact row, so the goal of 11 sites (5.06 um) cannot hold with this row and stays on
signoff/pending. Met1 carries X1 on track row 1, CLKB on row 2, CLK on row 3, D and X2 on row 4
and X2 on row 5. The pins are li1 at free track crossings: D at (0.69, 0.85), CLK at
(6.21, 1.87) and Q at (5.75, 0.51).

After extraction
----------------

The drawn cell was run through the same decks as Magic extracts it with wiring resistance and
capacitance (build/extracted/em_detff_1.spice, from ``make lib``), beside the schematic, with
``python3 benches/review/detff_design/study.py --candidates extracted,schematic`` (round 5 of
benches/review/detff_design/results.txt). Each latch held its bit to 100 us at every corner but
sf_hot and sf_hot_low, where L1 and L2 storing 0 held at 50 us and had failed by 100 us. The
schematic run, whose devices have no diffusion areas, held at 20 us at those two corners and
had failed by 50 us. The extraction's junctions and wiring add capacitance to X, so it holds
longer.

=========  ==================  ==================  ==================  ==================  ===========
Corner     CLK rise, Q rise    CLK fall, Q fall    CLK rise, Q fall    CLK fall, Q rise    Energy
=========  ==================  ==================  ==================  ==================  ===========
tt         161.0 ps            199.3 ps            108.6 ps            233.3 ps            310.6 fJ
ss         245.4 ps            286.6 ps            173.3 ps            309.4 ps            248.4 fJ
=========  ==================  ==================  ==================  ==================  ===========

These are clock-to-Q times of the capture sequence above with 10 fF on Q, and the energy drawn
from VPWR over its six edges. Against the schematic (124.9 to 165.4 ps at tt, 201.6 fJ) the
wiring adds about a third to each delay and half again to the energy. In the signoff run of
commit 84fe32c, pex gave the cell 11.53 fF of wiring capacitance. Of the capacitors in that
extracted netlist, 3.16 fF touch CLK and 2.61 fF CLKB, whose met1 rows run the length of the
cell.

Models
------

cells/em_detff_1.toml is a flop card. emchar writes a statetable on CLK and D with rising (R)
and falling (F) rows, one state IQ and Q = IQ, and a rising_edge and a falling_edge timing group
from CLK to Q. The Verilog model captures on ``posedge CLK or negedge CLK``. Views written from
the schematic, with the searches still on, were tried by hand: OpenSTA 3.1.0 read the Liberty
with no warning and launched a path from each clock edge, Yosys read it with
``read_liberty -lib`` (plain ``read_liberty`` stops, because a statetable cell has no
function), and Icarus Verilog ran the model through 39 edges with no error. Yosys reads the
model, but its ``proc`` refuses two edges on one signal, so the model is for simulation.
signoff's liberty and logic checks read the committed views.

The card sets ``constraints = false``, so emchar runs no setup, hold or pulse searches and the
views carry clock-to-Q, power and leakage. The searches exist and ran once on the extraction in
a trial ``make lib`` whose views were not kept; the row model:em_detff_1_constraints of
signoff/pending holds them open.

The clock-to-Q at 0.1 ns of clock slew and 10 fF, from the committed datasheet
(doc/datasheets/em_detff_1.md), in ps:

==========  ================  ================  ================  ================
Corner      CLK rise, Q rise  CLK rise, Q fall  CLK fall, Q rise  CLK fall, Q fall
==========  ================  ================  ================  ================
tt          175.0             121.7             248.8             215.5
ss          261.4             189.5             325.3             302.4
==========  ================  ================  ================  ================

signoff's arcs check simulates these tables again. study.py's capture run on the same extraction
(After extraction, above) gives 13 to 16 ps less at tt, because its clock ramp runs 0 to 100% in
0.1 ns where emchar's runs 20 to 80% in 0.1 ns. The falling edge is the slower at both
corners. CLK presents 8.45 fF at tt, against 4.19 fF on D.

Faults and block
----------------

Two [[fault]] entries of signoff/emcasc.toml patch copies of src/cells/detff.cpp and
cells/em_detff_1.cdl alike, so that lvs still matches, and each copy must fail logic.

- tests/faults/detff_n4_on_clk.patch gates N4 by CLK. With CLK high X2 and Y2 are joined and
  float, and with CLK low N4 is off, so X2 cannot be pulled low.
- tests/faults/detff_sn1_on_clkb.patch gates SN1 by CLKB. SP2 shares SN1's poly, so it moves
  with it, and then L1 cannot take a 1 nor L2 a 0.

In the signoff run of commit 84fe32c both were caught, by 8 of logic's 28 steps at tt each. The
block em_proof (block/proof.v) passes the DCVS multiplexer's output through two em_detff_1 on
both edges of its clk port, on five rows of 52 sites, and signoff's routed check passes it.

Device count
------------

``python3 tests/checks/device_count.py cells/em_detff_1.cdl --cell em_detff_1 --devices 20
--clocked 12`` exits with 0 and prints::

    devices = 20
    clocked = 12
    clocked_devices = XI1P XI1N XSP1 XN1 XSN1 XSP2 XN4 XSN2 XP5 XN7 XP6 XN8
    clock_nets = CLK CLKB

The script counts as clocked every transistor whose gate is on CLK or on a net that the cell
derives from CLK alone through inverters (here CLKB), finding these nets by connectivity. The
total of 20 equals the paper's. The paper gives 8 clocked transistors "including" I1 and the
multiplexer (section II) without naming the others. In its own circuit the four sleep
transistors, N1 and N4 are also driven by CLK or CLKB, and we count every such device.

Not done yet
------------

The operations run uses cells/em_detff_1.cdl, which has no diffusion areas, and the candidate
rounds of study.py use the candidate netlist with 0.29 um diffusions. The characterised setup,
hold and pulse widths of the drawn cell, and their check by a second simulation, are not in this
note.

A review of the drawn cell (doc/design_review.rst, findings 43 to 49) found no functional fault.
It found a floating X driven past VPWR when D moves against a stored 0, to 2.328 V at tt in the
extraction, which stays open as review:detff_x_overshoot, because a header next to X lowers the
peak but not below the 1.95 V of the kit's 1.8 V devices.

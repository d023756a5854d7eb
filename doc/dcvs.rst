DCVS gates
==========

em_dcvs_xor2_1 and em_dcvs_mux2_1 are differential cascode voltage switch gates for the
dual-rail datapath. Each takes every input with its complement and drives X and XN. Two
nfet_01v8_lvt trees pull one output or the other to VGND, and a cross-coupled pair of pfet_01v8
devices, each gated by the other output, restores the output that is not pulled down. Both
gates share the bottom pair of their trees between the two outputs, so each has six nfets and
two pfets.

========================  ==========================  ===================================
Cell                      Function                    Inputs
========================  ==========================  ===================================
em_dcvs_xor2_1            X = A ^ B, XN = !X          A, AN, B, BN
em_dcvs_mux2_1            X = S ? A1 : A0, XN = !X    A0, A0N, A1, A1N, S, SN
========================  ==========================  ===================================

A gate is defined only while every input pair is complementary, and signoff's logic check runs
each cell with that legal set (signoff/emcasc.toml). The Verilog models give x on both outputs
otherwise.

Circuits
--------

==============  =====================  ==========================  ==================
Device          em_dcvs_xor2_1         em_dcvs_mux2_1              W / L (um)
==============  =====================  ==========================  ==================
bottom pair     B to NB, BN to NBN     S to NS, SN to NSN          0.57 / 0.15
X tree          A on NB, AN on NBN     A1N on NS, A0N on NSN       0.57 / 0.15
XN tree         AN on NB, A on NBN     A1 on NS, A0 on NSN         0.57 / 0.15
P_X, P_XN       gated by XN and by X   gated by XN and by X        0.42 / 0.15
==============  =====================  ==========================  ==================

The schematics are cells/em_dcvs_xor2_1.cdl and cells/em_dcvs_mux2_1.cdl. The pfets keep the
least width the kit's models bin, so that the trees can overpower the one that still holds its
output high when the inputs change.

Sizing
------

benches/review/dcvs_sizing.sh runs benches/review/dcvs_xor2_sizing.sp and
dcvs_mux2_sizing.sp, on the schematic with the nfet width as a parameter, for each candidate
width at each corner below. Each deck has three parts.

- The static level: with the other output tied to VGND, so that the holding pfet is fully on,
  the highest level that any tree leaves on its output. A level below half the supply passes.
- The width margin: the holding pfet's width is bisected, 12 steps from 0.42 um to 4 um, for
  the width at which that output reaches half the supply. The margin is that width over
  0.42 um.
- Transitions of every input edge in every side state that moves the output (8 for the XOR,
  12 for the multiplexer), in which each complement is made by an em_inv_1 from the true
  input, so that it arrives one inverter delay late. The outputs carry 10 fF, and the same
  edges run again with 60 fF on the output that rises. Every output must end within 10% of its
  rail.

In this kit's models sf has the fast nfets and the slow pfets, and fs the reverse, so fs is the
weakest pull-down. The study runs fs at -40 C and 100 C beside ss and sf.

The run of benches/review/dcvs_sizing.sh at commit 56deb6d (48 runs in 770 s, three at once) gave
these figures for the drawn width of 0.57 um. em_dcvs_mux2_1's trees are the same devices in
the same stacks, and its figures agreed with the XOR's within 1 ps.

========================  ===========  ============  =========  ===============  ===============
Corner                    Static       Pfet width    Width      Delay, 10 fF     Delay, 60 fF
                          level (V)    at vdd/2      margin     on each output   on the rising
========================  ===========  ============  =========  ===============  ===============
tt, 1.80 V, 25 C          0.234        1.188 um      2.83       408 ps           1168 ps
ss, 1.60 V, 100 C         0.255        0.900 um      2.14       654 ps           1771 ps
sf, 1.60 V, -40 C         0.079        2.231 um      5.31       606 ps           2056 ps
sf, 1.60 V, 100 C         0.180        1.290 um      3.07       527 ps           1595 ps
fs, 1.60 V, -40 C         0.204        1.133 um      2.70       475 ps           1264 ps
fs, 1.60 V, 100 C         0.390        0.728 um      1.73       511 ps           1302 ps
========================  ===========  ============  =========  ===============  ===============

Every transition of every run ended within 10% of its rails. With 10 fF the slowest edge at
every corner was the fall of the bottom pair's true input (B or S), because its complement
rises an inverter delay later, and with 60 fF it was the same edge in 11 of the 12 runs at
0.57 um. At fs and 100 C the other candidates gave margins of 1.15 (0.42 um), 1.61 (0.54 um) and
1.91 (0.615 um). The gates are drawn at 0.57 um, for a margin of 1.73 at the weakest corner,
where the holding pfet would have to be 0.728 um wide before the tree lost.

Layout
------

Both gates are 10 sites wide (4.60 x 2.38 um, 10.948 um2), and src/cells/dcvs.cpp draws both
from one description of their gates (xor2Gates and mux2Gates in src/cells/library.cpp).

- The six nfets share one strip 0.57 um wide from x = 0.33 to 3.32 um. Its seven contacts, 0.45
  um apart, carry NB, X, NBN, VGND, NB, XN and NBN in that order (NS and NSN in the
  multiplexer). Each bottom node appears twice, and the two are joined, NB's on met1 at
  y = 0.68 um and NBN's by an li1 run from y = 0.935 to 1.105 um.
- Every nfet gate has its contact in a band from y = 1.32 to 1.49 um. Where one input drives
  two gates, the two are joined by a poly bridge (AN of the XOR) or by met1 on track row 4 (A of
  the XOR).
- The pfets share a p diffusion 0.42 um wide at the right, with X's drain at x = 3.33 um, VPWR
  in the middle and XN's drain at x = 4.21 um. X runs on met1 at y = 1.05 um from its pin to the
  drain and to P_XN's gate, and XN on met1 at y = 0.68 um to P_X's gate and up an li1 riser to
  its drain.

=====  ==================  ==================  ===================================
Pin    em_dcvs_xor2_1      em_dcvs_mux2_1      Layer and crossings (um)
=====  ==================  ==================  ===================================
X      x = 0.23            x = 0.23            li1, y = 1.19, 1.53 and 1.87
XN     x = 4.37            x = 4.37            li1, y = 0.85, 1.19 and 1.53
A      (0.69, 1.87)        A1N (0.69, 1.87)    li1
AN     (1.15, 1.87)        A0N (1.15, 1.87)    li1
BN     (1.61, 1.87)        SN (1.61, 1.87)     li1
B      (2.07, 1.87)        S (2.07, 1.87)      li1
                           A1 (2.53, 1.87)     li1
                           A0 (3.07, 1.53)     li1
=====  ==================  ==================  ===================================

The six gate contacts fill the band above the strip, 0.48 to 0.5 um apart. The pfets' gates
need contacts of their own, and with the p diffusion at least 0.235 um above the band and the
VPWR rail above it there is no room for them over the strip, so the pfets sit beside it.
em_dcvs_mux2_1 meets its binding area (11.2608 um2) and misses its goal of 7 sites (7.7 um2).
em_dcvs_xor2_1 misses both its binding area of 8 sites (8.7584 um2) and its goal of 6 sites
(6.6 um2). We did not find an arrangement of 8 sites: the strip with its left margin reaches
x = 3.32 um, past 7 sites, before the pfet pair's 0.88 um between drain contacts. The miss
stays open as emcasc:spec:em_dcvs_xor2_1_area in signoff/pending.

Timing
------

An output rises only once its partner has fallen, so its delay grows with its partner's load.
Each output's delay and slew tables are therefore indexed by the partner's load as well, up to
the last load of 35 fF, which is also max_capacitance. doc/characterisation.rst gives the
tables and windows, and the datasheets in doc/datasheets state both loads beside each figure.
OpenSTA 3.1.0 reads these tables but looks them up with the partner's load at zero, which
`make related-load` shows on every `make check`, and the row sta:related_output_load keeps open.

em_dcvs_xor2_1's A draws more charge with B high than with B low, the side state in which
doc/characterisation.rst takes its pin capacitance.

Against the kit
---------------

In the `signoff run` of commit 803605d, at 0.1 ns and 10 fF on each output, em_dcvs_xor2_1 is
1.84 times slower than the kit's xor2_1 at tt and em_dcvs_mux2_1 1.33 times slower than its
mux2_1, and both draw more than 2.5 times the energy over the same input steps. Against the kit
cell with an inverter making the complement, the mux is 0.96 times and the XOR 1.16 times the
delay. Neither wider devices within the template nor inverters on the outputs bring the XOR to
the kit's delay (benches/review/dcvs_xor2_leads.sh on commit bf4e6e4). doc/comparison.rst gives
the figures, and the binding rows stay open in signoff/pending.

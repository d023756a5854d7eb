Comparison with the kit
=======================

Each of our cells is simulated beside its nearest sky130_fd_sc_hd cell, both as `signoff extract`
writes them, in one ngspice run per corner (benches/cmp.py, run by `signoff run` as the command
benches cmp_inv_1, cmp_xor2 and cmp_mux2). Every figure below comes from the `signoff run` of
commit 803605d unless another run is named beside it.

=================  =========================  ==============================================
Bench              Our cell                   Kit cell
=================  =========================  ==============================================
cmp_inv_1          em_inv_1                   sky130_fd_sc_hd__inv_1
cmp_xor2           em_dcvs_xor2_1             sky130_fd_sc_hd__xor2_1
cmp_mux2           em_dcvs_mux2_1             sky130_fd_sc_hd__mux2_1
=================  =========================  ==============================================

Bench
-----

Both cells see the same input steps. One input changes per step, every 2 ns, as a straight
ramp whose 20% to 80% time is 0.1 ns (0.167 ns from rail to rail), which is the 0.1 ns point of
both libraries' slew index. Every output carries 10 fF, X and XN on ours. The steps walk
through every change of one input that moves the output, at every state of the other inputs
and in both directions: 2 steps for the inverter, 9 for the XOR and 15 for the mux, where a
step that repeats an arc or moves no output only carries the walk to the next state. A
dual-rail input and its complement ramp together.

At the end of every step each output must lie within 10% of the supply from the rail that the
cell's function gives, and each output that changes must cross half the supply in the right
sense within its step, or the bench fails. It also fails on a missing netlist, a kit cell whose
pins differ from ours, an ngspice error or a waveform or leakage line that does not parse.

================================  ===========================================================
Figure                            Definition
================================  ===========================================================
arc delay                         50% of the input to 50% of the output, the slowest occurrence
                                  of each input pin, input edge, output and output edge
delay (ours, kit, pair)           the slowest arc, over X and XN on ours
delay_ratio                       our delay over the kit cell's
energy                            energy from VPWR and VPB over the whole sequence
energy_ratio                      our energy over the kit cell's
input energy                      charge that each input takes while it rises, times vdd,
                                  which a CMOS driver of the pin draws from its own supply
leakage                           power from VPWR and VPB at the operating point of each input
                                  state
pair                              the kit cell with sky130_fd_sc_hd__inv_1 making XN from X,
                                  10 fF on both, printed and not judged
================================  ===========================================================

The kit's cells come out of `signoff extract` with wire capacitance only, because its Magic
script for a kit cell turns resistance extraction off, while ours carry wire resistance as well
(parasitics = "rc"). That difference counts against our cells. With every wire resistor of our
netlists shorted, at tt, em_inv_1 rises in 122.6 ps instead of 130.3 (delay_ratio 0.895),
em_dcvs_xor2_1 in 445.0 ps instead of 516.0 (1.588) and em_dcvs_mux2_1 in 443.8 ps instead of
514.0 (1.153) (benches/review/cmp_without_wire_r.sh, run on commit 26ab346 with the script
added). The DCVS gates lose about 14% of their delay in their own wiring. In the extraction of
em_dcvs_xor2_1 VPWR reaches each pfet source through about 0.69 kOhm (two 1.30 kOhm branches
joined by 0.14 kOhm), and X and XN carry 0.5 to 0.7 kOhm segments, which a later layout revision
can shorten.

The bench's .spiceinit sets ngbehavior=hsa, as signoff's own simulations do. emchar does not,
and the setting moves the kit inv_1's rise at ss by 0.3% and none of our figures
(benches/review/inv_pfet_choice.sh, which does not set it, against cmp_inv_1).

Results
-------

=================  ======  =========  ========  =====  =========  ========  =====  ==================  ==================
Cell               Corner  Ours (ps)  Kit (ps)  Ratio  Ours (fJ)  Kit (fJ)  Ratio  Ours (um2)          Kit (um2)
=================  ======  =========  ========  =====  =========  ========  =====  ==================  ==================
em_inv_1           tt      130.3      137.0     0.951  37.53      38.50     0.975  3.2844 / 5.0336     3.7536 / 5.6320
em_inv_1           ss      159.4      176.9     0.901  29.92      30.85     0.970
em_dcvs_xor2_1     tt      516.0      280.3     1.841  653.9      256.1     2.553  10.9480 / 14.2428   8.7584 / 11.5200
em_dcvs_xor2_1     ss      800.2      400.3     1.999  546.0      206.3     2.647
em_dcvs_mux2_1     tt      514.0      385.0     1.335  1107.1     407.7     2.715  10.9480 / 14.2428   11.2608 / 14.4640
em_dcvs_mux2_1     ss      797.4      643.8     1.238  945.6      325.8     2.902
=================  ======  =========  ========  =====  =========  ========  =====  ==================  ==================

Each area is given as outline / bounding box. The outline is the prBoundary for ours and the LEF
SIZE for the kit's, and the bounding box spans every shape on every layer, which is what
signoff's size rows measure (benches/review/kit_area.py on commit bf4e6e4).

em_inv_1 meets its binding row (at most 1.0) at both corners and misses the goal of 0.8. The
DCVS gates miss both, and their rows stand on signoff/pending with these ratios. Our slowest arc
is always a rising output: A falling to Y rising on the inverter, B falling to X rising on the
XOR and S falling to X rising on the mux.

With sky130_fd_sc_hd__inv_1 making the complement, which is what a dual-rail datapath built from
kit cells would pay, the kit side becomes:

=================  ======  ===========  ==========  ===========  ============
Cell               Corner  Pair (ps)    Ratio       Pair (fJ)    Ratio
=================  ======  ===========  ==========  ===========  ============
em_dcvs_xor2_1     tt      443.7        1.163       447.8        1.460
em_dcvs_xor2_1     ss      670.8        1.193       358.1        1.525
em_dcvs_mux2_1     tt      536.0        0.959       732.3        1.512
em_dcvs_mux2_1     ss      872.6        0.914       583.1        1.622
=================  ======  ===========  ==========  ===========  ============

The input energy is 6.54 fJ for em_inv_1 against 7.85 fJ for the kit's inv_1 at tt, or 2.02
and 2.42 fF of input capacitance. The XOR's four pins take 52.8 fJ over its sequence against
70.4 fJ for the kit's two, and the mux's six 58.5 fJ against 61.2 fJ.

Why the DCVS gates are slow
---------------------------

An output of a DCVS gate rises only after its partner has been pulled down against a
cross-coupled pfet that is still fully on, and then through a pfet of 0.42 um into the load.
Each step also charges one of the two 10 fF loads, where the kit's X rises on only some of the
steps, and spends charge in the cell, on its own nodes and while the falling output fights its
pfet. Over cmp_xor2's nine
steps at tt that is 32.4 fJ of load and 40.3 fJ in the cell per step, against 10.5 fJ per step
in the kit's cell beyond its load.

benches/review/dcvs_xor2_leads.sh (commit bf4e6e4) runs em_dcvs_xor2_1's extracted netlist with
its devices changed, through the same bench at tt:

====================================================  ==========  ============  ============
Variant                                               Delay (ps)  delay_ratio   energy_ratio
====================================================  ==========  ============  ============
as drawn (pfets 0.42, nfets 0.57)                     516.0       1.841         2.553
pfets 0.55                                            493.7       1.762         2.799
pfets 0.775, the widest single finger                 508.2       1.813         3.313
nfets 1.14, twice what one strip holds                423.1       1.510         2.417
em_inv_1 on each output, the DCVS nodes unloaded      337.3       1.203         2.424
====================================================  ==========  ============  ============

A wider pfet speeds the rise and slows the partner's fall by as much, and even nfets of twice
the width leave the ratio at 1.51. Buffering the outputs comes nearest, at 1.20 and six more
sites, so the DCVS rows cannot be met by resizing these cells. A longer pfet (L 0.18) makes the
slowest XOR arc 9.0% slower at tt and 6.0% at ss (benches/review/dcvs_xor2_pfet_length.sh on
commit bf4e6e4), and is not taken.

Leakage
-------

Leakage in each input state, in pW:

=================  ======  ==================================  ==================================
Cell               Corner  Ours                                Kit
=================  ======  ==================================  ==================================
em_inv_1           tt      326.8 (A high), 5.5 (A low)         5.9 (A high), 3.4 (A low)
em_inv_1           ss      1999.8 (A high), 18.6 (A low)       6.3 (A high), 9.1 (A low)
em_dcvs_xor2_1     tt      46.8 in every state                 12.8 to 17.8
em_dcvs_xor2_1     ss      253.5 in every state                22.0 to 28.9
em_dcvs_mux2_1     tt      37.3 to 46.8                        15.8 to 26.0
em_dcvs_mux2_1     ss      234.0 to 253.5                      17.9 to 29.1
=================  ======  ==================================  ==================================

The kit's cells use pfet_01v8_hvt, and ours pfet_01v8 and nfet_01v8_lvt, so our off pfet
dominates. Note that ngspice's default gmin (1e-12 S across each reverse-biased junction) adds
about 1.8 pA at 1.8 V to every off device, so the smallest figures here, the kit's and our A-low
state alike, are mostly that floor. The tt deck of benches/review/pfet_leakage.sh (commit bf4e6e4), run once
more with .option gmin=1e-15 added, gives 1.4 to 2.3 pA for the hvt pfets and 179.8 pA for
pfet_01v8 at W 0.775.

Off current and the model library
---------------------------------

An earlier measurement put em_inv_1 at about 916 pW with A high at tt and found pfet_01v8's off
current at tt not monotonic in W. benches/review/pfet_leakage.sh (commit bf4e6e4) reproduces
both, and shows that they come from the model library used. signoff's header and emchar take
the continuous models of libs.tech/combined (continuous/models_fet.spice, converted from the
binned models and continuous in W). libs.tech/ngspice/sky130.lib.spice takes the original binned
models (sky130_fd_pr__pfet_01v8__tt.pm3.spice, bins with edges at W 0.42, 0.55, 0.64, 0.84, 1.0,
1.26 um and up), each fitted on its own, which combined/README says can diverge away from the
characterised sizes.

Off current of pfet_01v8 at tt, L 0.15, gate at source and 1.80 V across, in pA:

=========  =========  =========  =========  =========  =========  =========  =========
Library    W 0.42     W 0.55     W 0.64     W 0.775    W 0.84     W 1.0      W 1.26
=========  =========  =========  =========  =========  =========  =========  =========
combined   14.4       61.3       109.9      181.5      213.0      282.0      304.4
ngspice    14.4       61.3       351.0      511.0      578.1      282.0      51.7
=========  =========  =========  =========  =========  =========  =========  =========

The two agree at the bin edges 0.42, 0.55 and 1.0 um. In the combined models, the ones that sign
off our cells, the off current rises with W at L 0.15, and em_inv_1 leaks 326.8 pW with A high.
At L 0.18 it falls to 6.1 pA at W 0.775 (1.8 pA of it gmin), and it is not monotonic in W in
either library there.

Choice of em_inv_1's pfet
-------------------------

benches/review/inv_pfet_choice.sh (commit bf4e6e4) changes the pfet of em_inv_1's extracted
netlist and keeps every wire. Delays are at 0.1 ns and 10 fF, leakage with A high:

============  ============  ============  ============  =============  =============
pfet W / L    tt rise (ps)  ss rise (ps)  tt leak (pW)  ss leak (pW)   ff 100 C (pW)
============  ============  ============  ============  =============  =============
0.42 / 0.15   200.6         264.6         26.0          195.8          10151
0.55 / 0.15   165.0         207.8         110.4         890.0          23333
0.64 / 0.15   147.1         184.2         197.8         1414.7         42786
0.775 / 0.15  130.3         159.4         326.8         1999.8         70303
0.55 / 0.18   203.0         250.0         13.9          211.6          3547
0.64 / 0.18   179.9         223.6         12.8          252.6          3604
0.775 / 0.18  157.6         194.1         11.1          214.8          3925
kit inv_1     137.0         176.4         5.9           6.4            354
============  ============  ============  ============  =============  =============

Falling delays stay within 76 to 78 ps at tt for every candidate. Only W 0.775 at L 0.15 rises
faster than the kit's inv_1, so em_inv_1 keeps it, because em_inv_1_delay binds at 1.0. L 0.18 at
the same width would save 315.7 pW at tt and 1785 pW at ss with A high, and cost 27.3 ps (21%)
on the rise at tt, which puts delay_ratio near 1.15. W 0.55 would save 216.4 pW at tt and cost
34.7 ps. The DCVS gates keep their pfets at 0.42 um and L 0.15, whose leakage at tt is 14.4 pA
per off device.

Second source
-------------

`make cmp-liberty` (tests/checks/cmp_liberty_check.py) reads each bench's printed figures at tt
from the last `signoff run` and compares them with our Liberty from emchar and with the kit's
sky130_fd_sc_hd__tt_025C_1v80.lib, interpolated at 0.1 ns and 10 fF (and 10 fF on the partner
for our 3-D tables). An arc's Liberty delay is the slowest timing group from that pin, against
the bench's slowest of both input edges. The energy from the Liberty walks the same steps and
adds each changing output's internal_power, each rising output's CV² and any input pin's own
internal_power.

=========================  ===============  ===================================================
Figure                     Band             Reason
=========================  ===============  ===================================================
our arc delays             0.95 to 1.05     the same netlists and models as emchar; narrower
                                            than the gap between any rise and fall of ours
our energy                 0.85 to 1.10     our tables keep the costliest side state
the kit's arc delays       0.85 to 1.30     the models run the kit's rises up to 20% slower
                                            than its tables; narrower than the gap between a
                                            rise and a fall of each of the three kit cells
the kit's energy           0.85 to 1.20
delay_ratio, energy_ratio  0.75 to 1.33     either side of a factor of two
=========================  ===============  ===================================================

In `make cmp-liberty` on the `signoff run` of commit 803605d every figure fell inside its band.
Our arcs read 0.987 to 1.026 of our Liberty, the kit's 0.977 to 1.203 of its own, delay_ratio
0.831 (em_inv_1), 0.935 and 0.967 of the Liberty ratio, our energy 0.934 to 1.000 and the kit's
0.986 to 1.037. Its tests
(tests/checks/test_cmp_liberty_check.py) hand it figures made from both Liberty files, then
scaled just past each band, doubled, halved and with the rise and fall of each side swapped,
and a missing figure, a garbled line, a missing file and a missing Liberty, all of which must
fail. The bench's own tests (tests/checks/test_cmp_bench.py) run it on ideal cells in
tests/cases/cmp whose delays are lossless lines and whose supply current is one resistor, and
check every delay, energy and leakage against the hand values.

The input energy was also compared with a second simulation. benches/review/inv_pfet_choice.sh
(commit bf4e6e4) measures A's charge over a rise as 2.019 fF for em_inv_1 and 2.422 fF for the kit's inv_1 at tt,
and 6.54 fJ and 7.85 fJ over 1.8 V squared are 2.019 and 2.423 fF.

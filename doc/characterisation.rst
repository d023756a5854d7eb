Characterisation
================

emchar (src/tools/emchar.cpp, with the engine in src/char) reads one card for each cell in
cells/, writes one ngspice deck for each cell with logic at each corner, runs the decks in
parallel and writes the Liberty, Verilog and datasheet views. `make lib` runs it on the netlists
that `signoff extract` writes, so emchar and signoff's models checks simulate the same wire
resistance and capacitance. `make copy-views` copies the results into lib/, verilog/ and
doc/datasheets/, and signoff's rebuilt check holds the committed files to the ones just built.

Cell cards
----------

A card is a TOML file named after its cell, read with toml++. It gives the cell's kind, its
signal pins, each output's function in Liberty's syntax, its supply pins and their roles,
complementary input pairs (a DCVS cell's A and A_N), the 7 by 7 table grid and the stated
point at which the datasheet, the pin capacitance and the Verilog delays are read.

================  ===========================================================================
Kind              Views
================  ===========================================================================
combinational     tables for every arc, pin capacitance, leakage in every input state
tie               leakage and constant outputs (em_conb_1)
tap, fill         area and supply pins only (em_tap_1, em_fill_1, em_fill_2)
================  ===========================================================================

The grid spans the kit's own range for inv_1 (0.01 to 1.5 ns of input slew, 0.5 fF upward).
em_inv_1's last load is 0.11 pF, where its rising output slew reaches 1.33 ns at tt and 1.65 ns
at ss, about the kit's 1.5 ns input limit. The grid holds 0.1 ns and 10 fF, the point at which the kit comparisons are
made, so the datasheet's figures need no interpolation.

Decks and measures
------------------

Each deck loads the kit's models once (`.lib` of libs.tech/combined/sky130.lib.spice at the
corner's process, `.temp` and vdd from signoff/emcasc.limits.toml), then runs from a
`.control` loop:

- an operating point in every legal input state, printing the current from VPWR and VPB and
  each output's level;
- for every arc, each side state of the other inputs that lets the input move the output, and
  every table point, one transient in which the input rises and later falls.

An input's partner in a complementary pair switches with it. The input is a straight ramp from
rail to rail lasting the table's 20% to 80% slew divided by 0.6, as the kit's own driver
waveform and signoff's arcs check assume. Each edge's window runs for the ramp plus
1 ns + 100 ns/pF times the load. Every transient holds ngspice's step at 2 ps or less, because
with the step free to grow to the ramp ngspice passed over fast output edges and put delays out
by more than 0.5 ns at 1.5 ns of slew. Against a 0.5 ps run of the same deck, 2 ps kept every delay
within 0.1% and every slew within 1.3%.

=====================  ==================================================================
Figure                 Measure
=====================  ==================================================================
Delay                  50% of the input to 50% of the output
Slew                   20% to 80% of the output
Energy                 charge from VPWR and VPB over the edge's window times vdd, less the
                       final state's leakage over the window and, on an output's rise,
                       the load's CV²
Pin capacitance        charge drawn from the input's source over each edge, over vdd, at
                       the stated point
Leakage                vdd times the current from VPWR and VPB, in each legal input state
=====================  ==================================================================

Where several side states move an arc, each table entry takes the slowest delay, the largest
slew and the largest energy among them. The datasheet's D is the slowest arc at its slower
output edge at the stated point.

A measure that fails, a line that does not parse, a value printed twice, an ngspice error or
time-step failure, a deck that ends before its last line, a non-zero exit of ngspice, an output
not within 2% of vdd of its rail at a window's end, or a leakage state whose outputs are not
within 10% of vdd of the function's level stops the run, names the cell, corner and measure,
and leaves no Liberty file. tests/unit/char_test.cpp and tests/checks/test_emchar_cli.py hold
each of these.

Power and figures of merit
--------------------------

P is the average power while the slowest arc's input toggles at the card's frequency (100 MHz
for em_inv_1, one rise and one fall each period) into the stated load, with the other inputs in
that arc's side state. It holds both edges' energies, the load's CV² once and the mean leakage
of the two states. PDP, EDP and PEP are P·D, P·D·D and P·P·D, as section III of "Design of
Double Latch-Multiplexed Outputs Paradigm Based Power Gated Dual Edge Triggering Flip-Flop"
defines them.

`make cycle` checks these figures with a second simulation. tests/cases/em_inv_1_cycle.sp is a
deck written apart from emchar that drives em_inv_1 with a 100 MHz square wave of 0.1 ns slew
into 10 fF and integrates the supply current over a whole period and over each half.
tests/checks/cycle_check.py holds the Liberty and datasheet to it within 2%. Run on 2026-12-19
against the views committed with this document, every figure agreed within 0.05% at tt and ss.

==============================  =====================  =====================
Figure of em_inv_1              tt (emchar / cycle)    ss (emchar / cycle)
==============================  =====================  =====================
Energy per period (fJ)          37.532 / 37.532        29.929 / 29.929
Energy, Y rising half (fJ)      38.090 / 38.090        30.241 / 30.241
Energy, Y falling half (fJ)     -0.5583 / -0.5583      -0.3124 / -0.3123
Delay, Y rising (ps)            130.28 / 130.28        159.43 / 159.42
Delay, Y falling (ps)           77.518 / 77.518        106.89 / 106.89
PDP (fJ)                        0.4889 / 0.4890        0.4771 / 0.4771
==============================  =====================  =====================

The falling half draws slightly less than nothing, because the output's coupling to VPWR and
VPB returns charge as it falls. The check shares the models, the netlist and ngspice with emchar,
so it confirms units, edges and senses, not the models. Leakage is below 0.01 fJ a half and
is not seen by it. signoff's arcs check compares leakage with its own operating points.

Outputs
-------

=============================  ==============================================================
File                           Contents
=============================  ==============================================================
lib/emcasc__tt.lib, __ss.lib   one library for each corner, in the kit's units (ns, pF, nW,
                               pJ) and thresholds, with pg_pins and tt_025C_1v80 or
                               ss_100C_1v60 conditions
verilog/CELL.v                 the function, with supply ports under `ifdef USE_POWER_PINS`,
                               x while unpowered, and specify delays from the tt tables at the
                               stated point
doc/datasheets/CELL.md         function, pins, area, capacitance, tables at both corners,
                               leakage and the figures of merit, naming the deck of each corner
=============================  ==============================================================

CI budget
---------

The plan's budget table was an estimate. These were timed on this machine on 2026-12-19 as whole
processes, median of three runs after a warm-up, pinned to two processors.

==========================================  ==============================================
Step                                        Time on two cores
==========================================  ==============================================
em_inv_1 deck at tt (ngspice alone)         12.6 s (6.5 s of it loading the models)
em_inv_1 deck at ss (ngspice alone)         12.0 s
emchar, four decks of two cells, --jobs 2   26.6 s, the same as ngspice alone on the same
                                            decks two at a time (ratio 1.00)
`make lib` in CI                            see the lib stage in build/stages.txt
==========================================  ==============================================

em_detff_1 is not drawn, so its deck cannot be timed yet. Its constraint searches are estimated
from one transient of the study netlist (benches/review/em_detff_1_study.spice, schematic, no
wire resistance), 5 ns long at a 2 ps step into 10 fF: 0.54 s at tt and 0.33 s at ss, from 20
transients less a run with none. em_inv_1 showed no measurable cost of its extracted resistors
at the same step (0.11 s against 0.10 s a transient), but a flip-flop has more internal nets, so
we allow up to 1.5 times that.

- A bisection to 1 ps that starts 16 ps either side of its neighbour's result takes 5 halvings
  and 2 transients to confirm the bracket, and the first point of each series starts 256 ps
  wide and takes 11, so a 3 by 3 series averages 7.4 transients a search.
- The plan's 120 searches a corner (finding 27 of doc/design_review.rst) are then 888
  transients a corner, 480 s at tt and 293 s at ss.
- Clock-to-Q tables add 98 transients a corner, 85 s at both, and the four decks (each corner
  split by clock edge) load the models four times.

That is about 7.4 minutes of wall time on two cores for em_detff_1 at both corners, or up to
11 minutes with the 1.5 times allowance. em_detff_dcvs_1 has about 1.4 times the devices, so
the two flip-flops come to 18 to 26 minutes against the plan's 12 minutes for all 12 cells.
The row budget:characterisation stays on signoff/pending until em_detff_1's own deck is timed.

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
complementary input pairs (a DCVS cell's A and AN) and at most one complementary output pair,
the 7 by 7 table grid and the stated point at which the datasheet, the pin capacitance and the
Verilog delays are read.

================  ===========================================================================
Kind              Views
================  ===========================================================================
combinational     tables for every arc, pin capacitance, leakage in every input state
flop              a dual-edge flip-flop: clock-to-Q tables at both clock edges, setup and
                  hold at both clock edges for both data edges, pin capacitance, leakage
tie               leakage and constant outputs (em_conb_1)
tap, fill         area and supply pins only (em_tap_1, em_fill_1, em_fill_2)
================  ===========================================================================

The grid spans the kit's own range for inv_1 (0.01 to 1.5 ns of input slew, 0.5 fF upward).
em_inv_1's last load is 0.11 pF, where its rising output slew reaches 1.33 ns at tt and 1.65 ns
at ss, about the kit's 1.5 ns input limit. The grid holds 0.1 ns and 10 fF, the point at which
the kit comparisons are made, so the datasheet's figures need no interpolation.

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
1 ns + 60 ns/pF times the load. Every transient holds ngspice's step at 1.999 ps or less,
because with the step free to grow to the ramp ngspice passed over fast output edges and put
delays out by more than 0.5 ns at 1.5 ns of slew. Against a 0.5 ps run of the same deck, 2 ps
kept every delay within 0.1% and every slew within 1.3%. A step of exactly 2 ps stopped ngspice
at some corners of a flop's data waveform ("timestep too small" at the data source), where
1.999 ps did not.

A card may set a longer step (grid.max_step_ps), at most a third of its fastest input ramp,
for a cell whose outputs never switch as fast as the inverter's. The DCVS cards set 4.999 ps,
and their cards give the comparison with 1.999 ps that benches/review/dcvs_step_compare.sh
made on the decks of commit 56deb6d. In the same run em_inv_1's fastest output slew (8 ps)
moved by 6.39% at 4.999 ps, so its card keeps the default.

=====================  ==================================================================
Figure                 Measure
=====================  ==================================================================
Delay                  50% of the input to 50% of the output
Slew                   20% to 80% of the output
Energy                 charge from VPWR and VPB over the edge's window times vdd, less the
                       final state's leakage over the window and, on an output's rise,
                       the load's CV²
Pin capacitance        charge drawn from the input's source over each edge, over vdd, at
                       the stated point, with every other input low (each partner high)
                       or, where the input would then move no output, in the first state
                       that lets it, counting up with the card's first pin as the most
                       significant bit
Leakage                vdd times the current from VPWR and VPB, in each legal input state
=====================  ==================================================================

Where several side states move an arc, each table entry takes the slowest delay, the largest
slew and the largest energy among them. Pin capacitance is read in the one side state given
above, not the largest. The datasheet's D is the slowest arc at its slower output edge at the
stated point.

A measure that fails, a line that does not parse, a value printed twice, an ngspice error or
time-step failure, a deck that ends before its last line, a non-zero exit of ngspice, an output
not within 2% of vdd of its rail at a window's end, or a leakage state whose outputs are not
within 10% of vdd of the function's level stops the run, names the cell, corner and measure,
and leaves no Liberty file. An interrupt or kill of emchar stops its running decks as well.
tests/unit/char_test.cpp and tests/checks/test_emchar_cli.py hold each of these.

Paired outputs
--------------

A DCVS cell drives a complementary pair of outputs (X and XN), which its card lists in `pairs`
beside the input pairs. The card is refused unless the two functions differ in every input
state in which each input pair is complementary, and a paired cell has no other output. Its
grid adds complement_load_pf, three increasing loads for the partner output, and its stated
point adds complement_load_pf, one of those three. No other card may carry either key.

An output of the pair rises through a cross-coupled pfet that turns on only once the partner has
fallen, so its rising delay grows with the partner's load. In the trial run below, X of
em_dcvs_xor2_1 rose from B in 253 ps, 372 ps and 915 ps with XN at 0.5, 10 and 60 fF (0.1 ns
of slew, X at 10 fF). Each table point of a paired output is therefore a triple of input slew,
own load and complement load, and in that transient the arc's output carries its own load while
the partner carries the complement load. Both loads are charged
within every edge's window, so the window's settling time is 1 ns + 80 ns/pF times the sum of
the two loads, and both outputs must end within 2% of vdd of their rails. The rate is higher
than a single output's 60 ns/pF because the output rises through a cross-coupled pfet of the
least width. At ss (1.60 V, 100 C), X of em_dcvs_xor2_1 rose into 60 fF when B fell with A
high, with XN at 0.5 fF and 0.01 ns of slew, and came within 2% of vdd 4.95 ns after the edge
began, where 60 ns/pF would close the window at 4.65 ns (benches/review/dcvs_xor2_settle.sp on
the extracted netlist). The partner input's
charge is integrated in the same transient and gives its pin capacitance.

- Delay and slew tables are 7 by 7 by 3 (template emcasc_delay_7x7x3), whose third index,
  related_out_total_output_net_capacitance, is the load on the partner named by the timing
  group's related_output_pin. Each entry takes the slowest side state, as in a 2-D table.
- Energy tables stay 7 by 7 and are taken at the stated complement load, because OpenSTA 3.1.0
  stops report_power with "Critical 226 ... InternalPower.cc line 166, unsupported table axes"
  on a power table with a related_out_total_output_net_capacitance axis. The energy then
  falls short when the partner is heavier. With 35 fF on both outputs and 10 ps of slew, the
  arcs check of `signoff run` on commit 56deb6d found 148 fJ for em_dcvs_xor2_1 at tt in the table and 202.6 fJ in
  ngspice, beyond leakage and the load's CV², and passed the item. The row
  sta:related_output_power keeps this open.
- An edge's energy is the supplies' energy over its window, less the final state's leakage over
  the window and less the CV² of the output load that rises, which is the arc's own load when
  its output rises and the stated complement load when the partner rises. P holds the CV² of
  both loads.
- Pin capacitance, the datasheet's figures and the Verilog delays are read at the stated slew,
  load and complement load, and the datasheet names both outputs' loads beside each figure.

An input's partner switches with it, and in a block the complement usually arrives an inverter
delay after the true input. Each partner (AN beside A) therefore gets its own timing and
internal_power groups to both outputs, with its partner's tables and its own sense, which is the
opposite of the partner's where the arc is unate. The Verilog model gives x unless every input
pair is complementary.

Note that OpenSTA 3.1.0 reads the third index but looks up delay and slew with the related
output's load at zero, so it times an output as if its partner were unloaded, extrapolated below
the first complement load. For em_dcvs_xor2_1's B to X rise at the stated point of the trial run
below, OpenSTA reported 246.7 ps where the table gives 371.7 ps.

emchar writes two decks for a paired cell at each corner, one for each output (folders X and XN
under build/char/CORNER/CELL), so that both cores stay busy. Each loads the models once and runs
its own arcs from its `.control` loop, and leakage runs in the first. Both decks number their
arcs as the whole cell does, so their measures join into one model.

Flip-flops
----------

A flop card names the clock, the data and the output, and three slews for the setup and hold
tables. emchar writes two decks for each corner, one for each clock edge, so that both cores
stay busy. Each transient of a deck takes the same course:

1. the clock starts at the level that the measured edge arrives at, and its first edge stores 0
   with D low, whatever state the operating point found;
2. D rises, and the measured edge stores 1;
3. the opposite edge stores 1 again, so the output holds;
4. D falls, and the measured edge stores 0.

A window that moves the output lasts the ramp plus the settling time of the load above, and one
that should not lasts the ramp and 0.5 ns. The clock-to-Q tables take one such transient a
point, with D's ramp at the stated slew. The same transient gives the clock pin's energy while
the output holds (step 3), the data pin's energy while the clock holds (steps 2 and 4) and the
pin capacitances. The clock's is taken at the measured edge of step 2, which stores 1. The
data's rise is taken in step 2 and its fall in step 4, each the larger of the two decks, in which
the clock is held low and held high.

Setup and hold are searched at every pair of the three slews, clock against data, for both data
edges and for both values that Q held before the edge. A reference transient with D set up and
held long before gives the clock-to-Q of each stored value. A limit is the least offset from the
data's 50% point to the clock's (setup) or from the clock's to the data's (hold) at which the
cell stores the bit and the closing latch holds it:

- where Q switches, it crosses 50% within 1.1 times the reference and ends within 10% of vdd of
  its rail;
- where Q already held the bit, it never leaves 10% of vdd of its rail;
- in both, Q stays within 10% of its rail at the end of a 1 uA test current that pulls it toward
  the other rail for 5 ns from 1 ns after the edge, so that a latch left with X and Y split
  fails.

In a hold transient D leaves the stored level after the edge. Each search brackets the limit
16 ps either side of its neighbour's result (256 ps either side of zero for the first of a
table), moves and doubles a missed end at most 8 times, and then halves the bracket to 1 ps. The
search for the edge storing 1 and the one storing 0 run in step and share every transient. A
search's windows are 1 ns longer, so that the data edges can move, and hold the test current;
its step is 5 ps, which places a 50% crossing at a fixed time to within 0.1 ps. A bracket that
cannot be found, or an offset that would leave the transient, stops the run. Each published limit
is the larger of the two prior values of Q.

The Liberty model is a statetable on the clock and D, with rising_edge and falling_edge arcs and
setup_rising, hold_rising, setup_falling and hold_falling constraints. Liberty takes one
internal power table for the output, so each entry is the larger of the two clock edges. The
Verilog model stores D at both edges, with both edges' delays and a $setuphold for each edge
at the stated point, the larger of the two data edges' limits.

Each deck also searches the least clock pulse that opens and closes the latch of its measured
edge (a low pulse for the rising edge, a high one for the falling edge), at the fastest of the
three slews and for both bits in one transient. The latch first stores the opposite bit (the
second test after a 1 ns pulse that stores it whatever the first pulse did), D settles before
the pulse, toggles again after it, and the latch must then hold the bit under the test current.
A pulse narrower than the clock's ramp does not reach the rails, so the search stops at the ramp
and publishes it if even that pulse works. The larger of the two bits is published as a
min_pulse_width arc of the clock and as $width in the Verilog model, inside an ifndef YOSYS
guard, because Yosys has no $width rule.

Leakage is measured in the rising-edge deck in the four states of clock and data, each holding
the bit that the clock's last edge stored (Q equals D), as the mean supply current from 3 to
4 ns after that edge, which starts 1 ns into a 5 ns transient.

Power and figures of merit
--------------------------

P is the average power while the slowest arc's input toggles at the card's frequency (100 MHz
for em_inv_1, one rise and one fall each period) into the stated load, with the other inputs in
that arc's side state. It holds both edges' energies, the load's CV² once and the mean leakage
of the two states. For a flop, the clock runs at the card's frequency and D changes once each
half period, rising while the clock is low and falling while it is high, so that each edge
stores a new bit, and D is the least D to Q delay, setup plus clock-to-Q, of the slower clock
edge and data edge at the stated point. PDP, EDP and PEP are P·D, P·D·D and P·P·D, as
section III of "Design of Double Latch-Multiplexed Outputs Paradigm Based Power Gated Dual Edge
Triggering Flip-Flop" defines them.

`make cycle` checks these figures with a second simulation. tests/cases/em_inv_1_cycle.sp is a
deck written apart from emchar that drives em_inv_1 with a 100 MHz square wave of 0.1 ns slew
into 10 fF and integrates the supply current over a whole period and over each half.
tests/checks/cycle_check.py holds the Liberty and datasheet to it within 2%. In the `make cycle`
stage of the fresh-clone CI run of commit e2dbf93 (2026-12-19), every figure agreed within
0.05% at tt and ss.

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
processes, median of three runs after a warm-up, pinned to two processors, on the decks that
`make lib` writes from commit c409e33 onward.

==========================================  ==============================================
Step                                        Time on two cores
==========================================  ==============================================
em_inv_1 deck at tt (ngspice alone)         14.0 s (about 6.5 s of it loading the models)
em_inv_1 deck at ss (ngspice alone)         13.0 s
emchar, four decks of two cells, --jobs 2   20.6 s, against 22.5 s for ngspice alone on the
                                            same decks run two at a time (ratio 0.90,
                                            because emchar starts a deck as soon as a
                                            processor frees)
`make lib` in CI                            see the lib stage in build/stages.txt
==========================================  ==============================================

Before em_detff_1 was drawn, we timed emchar on the
schematic study netlist (benches/review/em_detff_1_study.spice, no wire resistance) with the
card in benches/review/detff_card, as benches/review/detff_char_time.sh runs it (with the
argument tt for one corner), pinned to two processors. Each run is one emchar call, timed once.

- With the searches of commit de9231f (push-out and settling only), both corners took 7 min
  35 s of wall time and 14 min 48 s of processor time. Each of the four decks ran 253 to 269
  transients: 49 for the tables, 4 for leakage (in the rising-edge deck), 9 references and
  about 22 for each of the 9 pairs of slews. The ss decks stopped, as they should: the study
  netlist's stored 0 falls too slowly at ss for the output slew to reach 20% of vdd within its
  window (the weak zero that review:detff_weak_zero records), and emchar named the measure and
  wrote no Liberty.
- With the amended searches of commit c409e33 (the test current, both prior values of Q and
  the pulse widths), the tt corner alone took 9 min 28 s of wall time and 18 min 17 s of processor time, and its
  two decks ran 457 and 464 transients. OpenSTA read its Liberty with no warning, Yosys read its
  Liberty, and Icarus Verilog ran the model through both clock edges. Yosys has no $width rule
  and stopped on the Verilog model's, so the writer now keeps them from Yosys, and Yosys read
  the model with that change made to the run's file.

A search pair takes more than the 7 transients that a bracket of 32 ps needs to confirm and
halve to 1 ps, because neighbouring setups of the falling data edge differ by up to 400 ps, so
brackets widen before they halve. The two corners took about the same time in the first run,
so em_detff_1 comes to about 19 minutes on two cores before any cost of extracted wire
resistance, and with em_detff_dcvs_1 at about 1.4 times the devices the two flip-flops come to
about 45 minutes, against the plan's 12 minutes for all 12 cells.

The drawn em_detff_1's extraction has 105 wiring resistors, and its decks run far slower than
the schematic's. A trial ``make lib`` with every search, six jobs on six processors that other
runs shared, took 23 minutes of wall time, and each em_detff_1 deck about 20 of them; the
schematic's decks had taken 5 minutes a corner on two processors. The card therefore sets
``constraints = false`` until the searches are checked and sped up, and its decks run leakage,
the clock-to-Q tables and their power alone. With that card the lib stage of .ci/run took
671.2 s on two cores for commit 84fe32c, five cells at two corners. The row
budget:characterisation stays on signoff/pending until the searches run within the CI budget.

The DCVS cells' decks were first run on 2026-12-20 from the schematics (cells/em_dcvs_xor2_1.cdl
and cells/em_dcvs_mux2_1.cdl given as the netlists, so no wire resistance), one emchar call for
each cell with --jobs 2, not pinned, with 60 fF as the last load and the 1.999 ps step. OpenSTA
read each Liberty with no warning and Yosys read it.

=============================================  ==========  ==========
Deck at tt, schematic                          Transients  Wall time
=============================================  ==========  ==========
em_dcvs_xor2_1, X (and 4 leakage states)       588         227.5 s
em_dcvs_xor2_1, XN                             588         231.5 s
em_dcvs_mux2_1, X (and 8 leakage states)       882         308.7 s
em_dcvs_mux2_1, XN                             882         307.4 s
=============================================  ==========  ==========

On the extracted netlists, a `make lib` with --jobs 8 on this machine, with the 80 ns/pF window
and the sources of commit 27409c4 otherwise, ran the eight DCVS decks in 408 to 628 s each, 70
minutes of processor time. The cards then took 35 fF as the last load and a 4.999 ps step, and
the `make lib` of commit 56deb6d (--jobs 8, three other ngspice processes on the machine) ran
them in 199 to 275 s each, 32 minutes of processor time, so about 16 minutes on two cores. In
.ci/run on a fresh clone of commit 56deb6d, pinned to two cores, the lib stage took 861.7 s
and the whole run 18 min 36 s. The same decks took 962.6 s in the run of commit fd6643f and
464.6 s in the run of commit 26ab346, whose whole run took 10 min 47 s, so the load of the rest
of the machine moves this stage by a factor of two.

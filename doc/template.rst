The em7t template
=================

Every Emcasc cell sits on the em7t site, 0.46 um wide and 2.38 um high, which is seven met1
pitches of 0.34 um. The row is denser than sky130_fd_sc_hd (2.72 um) and does not abut it.
We fix a few values ourselves in src/cells/template.hpp and work every other one out there from
the kit's rules, so a change of rule moves it. tests/unit/template_test.cpp holds each worked
value to the number in these tables.

Coordinates are in um from the cell's lower left corner. VGND runs along y = 0 and VPWR
along y = 2.38. The next row is flipped, so it shares a rail and its well or substrate half.

Site and routing grid
---------------------

========================  ====================================  ==================================
Item                      Value                                 Reason
========================  ====================================  ==================================
Site                      em7t, 0.46 x 2.38, CLASS CORE,        lef/em7t.lef
                          SYMMETRY Y
met1 tracks               horizontal, offset 0.17, pitch 0.34   seven a row, five clear of the rails
li1 and met2 tracks       vertical, offset 0.23, pitch 0.46     as the kit's platform
Pin access                0.17 um li1 square on a crossing      the router lands an mcon there
========================  ====================================  ==================================

The track crossings lie at x = 0.23 + 0.46i and y = 0.17 + 0.34j. The met1 rails cover the
tracks at y = 0.17 and 2.21, so a pin is reached on the five tracks between them (j from 1
to 5).

Rails, well and implants
------------------------

============================  ====================================  =====================================
Item                          Value                                 Rule or reason
============================  ====================================  =====================================
met1 rails                    0.48 wide, centred on y = 0 and 2.38  template
li1 rails                     0.17 wide, centred on the same edges  li.1
mcon on the rails             one at every site, x = 0.23 + 0.46i   ct.1, ct.2 (0.29 between cuts)
n-well                        y from 1.19 to 2.57                   template (half the row)
nsdm (logic cells)            y from -0.19 to 1.245, full width     nsd.1 / 2 past the edge
psdm (logic cells)            y from 1.245 to 2.57, full width      licon.9 above the poly cut
lvtn (cells with nfets)       y from -0.19 to 1.03, full width      lvtn.4b above the highest n gate
areaid.standardc, prBoundary  the cell's outline                    Magic's MASKHINTS_STDCELL, FIXED_BBOX
============================  ====================================  =====================================

The n-well also reaches 0.19 um past each side edge, as the kit's does. A tap's n tap lies
0.145 um from its side edge, and the overhang keeps its enclosure at 0.18 um (diff/tap.10)
even at the end of a row.

Diffusion limits and the poly-contact band
------------------------------------------

============================  ==============  ================================================
Item                          Value           Rule
============================  ==============  ================================================
n diffusion bottom            0.235           template
n diffusion top               at most 0.85    diff/tap.9 (0.34 to the n-well at 1.19)
n diffusion top by a contact  at most 0.775   licon.14 (0.19 to the poly cut)
p diffusion bottom            at least 1.37   diff/tap.8 (0.18 inside the n-well)
p diffusion top               at most 2.145   template (mirror of the n bottom)
Input poly cut                0.965 to 1.135  licon.9 with psdm.5a (0.235 to p diffusion)
Implant edge                  1.245           licon.9 (0.11 from the poly cut to psdm)
============================  ==============  ================================================

The 0.235 um from the poly cut to p diffusion is licon.9 with psdm.5a as Magic's full rules
join them. The widest single devices are therefore 0.615 um (n) and 0.775 um (p), and an nfet
that has a poly contact above it is at most 0.54 um wide. Every device is nfet_01v8_lvt or pfet_01v8 with
L = 0.15 um and W of at least 0.42 um, because the kit's models have no bin below that.

A poly contact carries a poly pad 0.08 um past the cut on two opposite sides and 0.05 um on the
others (licon.8, licon.8a), an li1 pad 0.08 um past it on two opposite sides (li.5), and npc
0.10 um past it on every side (licon.15).

Side margins
------------

We stop every layer half its spacing rule short of a side edge, so any two cells abut in any
flip.
Only the rails, the implants, lvtn and the n-well reach the side edges, and those join their
neighbour's.

=============  ==================  =================
Layer          Margin from a side  Rule
=============  ==================  =================
diff, tap      0.135               diff/tap.3 / 2
poly           0.105               poly.2 / 2
npc            0.135               npc.2 / 2
poly cut       0.235               npc.2 / 2 + licon.15
li1            0.085               li.3 / 2
met1           0.07                m1.2 / 2
=============  ==================  =================

Taps
----

em_tap_1 is one site wide. Its p tap (0.17 x 0.42 um, y from 0.315 to 0.735) is strapped to
VGND and its n tap (y from 1.645 to 2.065) to VPWR, each through one licon and an li1 strap.
Each tap is one cut wide and 0.42 um tall, which meets psd.10b and nsd.10b (0.0701 um2) and
keeps the cut centred on the grid. The cell has only VPWR and VGND as pins, because it shorts
VPB to VPWR and VNB to VGND. Its LEF class is CORE WELLTAP. A block places one at both ends of
every row and one every 14 um along each pair of rows that shares an n-well, which keeps every
diffusion within the kit's 15 um of a tap in its own well.

Its implants keep the logic cells' bands across both rails (nsdm from -0.19 to 0.19, psdm from
2.19 to 2.57), so a flipped row above or below meets the same implant. Between them psdm covers
the p tap up to y = 0.865 and nsdm covers the rest. The psdm pocket ends psd.2 (0.38 um) below
a neighbouring logic cell's psdm, because two implant shapes that meet only at a corner break
nsd.1, nsd.2, psd.1 and psd.2 in the kit's deck.

Fill and tie cells
------------------

em_fill_1 and em_fill_2 hold the rails, the n-well, nsdm and psdm of a logic cell and nothing
else, so the rails and wells run on unbroken through a gap in the row. They have VPB and VNB
pins on the well and the substrate, and their LEF class is CORE SPACER.

em_conb_1 is three sites wide. Its pfet sits at the left edge and its nfet at the right, both
with W 0.42 um, and their drains share the middle track. The pfet's gate (LO) and the nfet's
gate (HI) are contacted in the poly-contact band. The nfet's contact sits 0.48 um right of the
pfet's, off its own gate, so that the two poly pads keep poly.2 apart, and one npc covers both.
HI is reached at (0.69, 1.87) and (1.15, 1.87), and LO at (0.23, 0.51) and (0.69, 0.51). Two sites cannot hold it, because a
device with a contact on each side of its gate takes 0.68 um of diffusion and the two side
margins take another 0.27 um.

HI and LO are held by two devices that each need the other's output, so the pair can start with
both devices off. Leakage then lifts HI and pulls LO down until each device turns the other on.
From HI at 0 and LO at the supply, with 2 fF on each, HI reached 90% of the supply after 66.3 ns
at tt and 37.3 ns at ss (benches/review/conb_start.sp on the extracted netlist, with its corner
lines changed for ss). The logic check at tt and ss judges the cell once it has its Liberty
function.

Cells so far
------------

The areas are the prBoundary areas that the outline check prints in `make check`, and the
figure CELL.area_um2 that signoff's lvs check reports agrees.

==========  =====  ===========  ==========================
Cell        Sites  Area (um2)   Devices
==========  =====  ===========  ==========================
em_inv_1    3      3.2844       nfet_01v8_lvt, pfet_01v8
em_tap_1    1      1.0948       none
em_fill_1   1      1.0948       none
em_fill_2   2      2.1896       none
em_conb_1   3      3.2844       nfet_01v8_lvt, pfet_01v8
==========  =====  ===========  ==========================

The DCVS gates em_dcvs_xor2_1 and em_dcvs_mux2_1 are 10 sites (10.948 um2) each, and
doc/dcvs.rst describes them. Their six nfets share one strip 0.57 um wide, whose gate contacts
sit in a band from 1.32 to 1.49 um, above the input band of the table above. Their implant edge
is therefore raised to 1.60 um (licon.9 above that band), and their p diffusion starts at
1.725 um (psd.5a). Beside a cell whose edge is 1.245 um, nsdm and psdm meet in a step at the
shared side edge without overlapping, and signoff's abutment check passes every pair and flip.

em_detff_1 is 18 sites (19.706 um2 by lvs in the signoff run of commit 84fe32c), and
doc/detff.rst describes it. It keeps the input band and
the implant edge of the table above, with nfets of W 0.42 and 0.54 um and pfets of W 0.55 and
0.775 um, two of them 0.25 um long. Its 12 gate contacts fill that band's one row of contacts.

em_inv_1 has an nfet of W 0.54 um and a pfet of W 0.775 um, both with L 0.15 um. Its gate runs
on the middle track. A is reached at (0.69, 0.85) and (0.69, 1.19),
and Y at x = 1.15 on every free track.

==============================
tumble library datasheet
==============================

1 Design
========

tumble holds triple-redundant standard cells for IHP SG13G2 at 1.2 V. Every
transistor is placed by the kit's Magic generators for sg13_lv_nmos and
sg13_lv_pmos, and the package draws the wiring, ties and pins around them. The
cells sit on CoreSite (0.48 um by 3.78 um), carry their own well and substrate
ties, and abut sg13g2_stdcell in every flip.

Each cell has a circuit procedure, which writes the SPICE schematic, and a
layout procedure, which places the devices and draws the wires. The two share
only the port list and the drive, so a wiring mistake in the layout shows in
LVS.

2 Cell frame
============

The frame below is shared by every cell. Its numbers are those of the kit's
sg13g2_inv_1.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Row height
     - 3.78 um
   * - Width
     - a whole number of 0.48 um sites
   * - VSS rail
     - Metal1, y from -0.22 to 0.22 um
   * - VDD rail
     - Metal1, y from 3.56 to 4.00 um
   * - Substrate tie
     - Activ, y from -0.15 to 0.15 um, contacts at a 0.48 um pitch
   * - Well tie
     - Activ in NWell, y from 3.63 to 3.93 um
   * - NWell
     - y from 1.75 to 4.17 um, 0.24 um past each side
   * - Pins
     - Metal1 shapes with a Metal1 pin shape and label
   * - Outermost diffusion
     - 0.14 um from a side edge
   * - Outermost p node
     - Activ from y 2.06 to 3.42 um
   * - Generators
     - viasrc, viadrn and viagate at 0; series devices at a 0.51 um pitch

Magic derives pSD from p diffusion grown by 0.18 um, and from each pMOS gate
grown by 0.30 um. A gate near a side edge then leaves a pSD step that faces the
neighbour's full-height band less than 0.31 um away (pSD.b). The outermost p
node is therefore drawn as tall as the kit's band less 0.18 um, and the outer
pMOS channels keep their 0.30 um growth inside that height, so the derived pSD
meets the band flush at both sides.

3 tumble_maj3_1
===============

3.1 Function
------------

X = MAJ(A, B, C), the tally outputs Z2 + Z3 of Introduction to LSI Systems
(ch. 3, Combinational Logic).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
   * - X
     - output
     - Metal1
   * - A, B, C
     - input
     - Metal1
   * - VDD, VSS
     - supply
     - Metal1 rails

3.2 Circuit
-----------

A mirror majority gate drives the inner node y = !MAJ(A, B, C), and an output
inverter sized as the kit's _1 cells drives X.

.. list-table::
   :header-rows: 1

   * - Stage
     - nMOS
     - pMOS
     - Inner nodes
   * - Mirror gate
     - five of 0.32 um
     - five of 0.46 um
     - y, n_pair, n_stack, p_pair, p_stack
   * - Output inverter
     - 0.74 um
     - 1.12 um
     - none

All channels are 0.13 um long. Every inner node carries a label with its
schematic name. The mirror gate drives only the output inverter, and its
devices were narrowed from 0.48 um and 0.70 um to open the gap between the
rows for the input pins (section 3.3). The delays rose by 10 to 15% and the
input capacitances fell by a quarter to a third (section 3.4).

3.3 Layout
----------

The output inverter sits at the left edge with X on its outer column. The
mirror gate follows in one diffusion strip per row, gates in the order
B A C B A. The two A gates are joined in poly above the p row and the two B
gates below the n row. In any order of the mirror gate, C lies between the y
node and a pair node, whose Metal1 runs into the gap from both rows, so the
inputs lie between two levels of inner tracks: y and n_pair at y = 1.14 to
1.30 um above the n row (0.71 to 1.03 um), and y and p_pair at 2.34 to
2.50 um below the p row (2.61 to 3.07 um). The input contacts sit on the
first (B), third (C) and fifth (A) gates, 0.69 um apart, and each pin is
0.33 um by 0.47 um (y = 1.585 to 2.055 um) with 0.285 um of clear Metal1
above and below it, so a Via1 pad on any edge of a pin keeps its spacing. The
cell is 9 sites wide.

3.4 Figures
-----------

The figures below come from the characteriser's run of 2026-12-21 on the
redrawn cell (``tumble::views``, 2 jobs, tt at 1.20 V and ss at 1.08 V, both
at 25 C), with the figures of the 0.48 um and 0.70 um mirror gate from the
``make ci`` run of 2026-12-20 in brackets. Delays are the Liberty tables'
values at an input slew of 0.0966 ns and a load of 0.0234 pF, the point that
the Verilog model's specify delays are read at.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Delay A to X, X rising / falling
     - 212 / 235 ps (192 / 208)
     - 325 / 367 ps (289 / 318)
   * - Delay B to X, X rising / falling
     - 213 / 236 ps (191 / 205)
     - 330 / 370 ps (290 / 316)
   * - Delay C to X, X rising / falling
     - 201 / 223 ps (181 / 195)
     - 308 / 346 ps (273 / 297)
   * - Capacitance of A, B, C
     - 3.07, 3.04, 1.53 fF (4.28, 3.91, 2.17)
     - 2.95, 2.92, 1.48 fF (4.11, 3.73, 2.10)
   * - Leakage, mean of the eight input states
     - 98.7 pW (121.0)
     - 8.6 pW (11.1)
   * - Area
     - 16.33 um2
     - 16.33 um2

In the ``make ci`` run of 2026-12-21 on 2 cores (fresh clone, SIGNOFF PASS)
drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt and
routed pass with the redrawn cell, and it meets the pin-access bounds
(section 10.2). The nearest construction of kit cells (two sg13g2_nand2_1 and an
sg13g2_o21ai_1) covers 23.59 um2, so the cell meets the target of least area
(section 9).

A planted fault exchanges pins A and C in the layout procedure. The majority
is symmetric, so logic passes on it, and lvs must catch it; signoff's faults
check applies it to a copy on every run. A second one squeezes the pins
between their tracks again, and the pin-access report must fail
(section 10.2).

4 tumble_tfilt_d1
=================

4.1 Function
------------

X follows A once the delayed copy of A agrees with A, so a single pulse on A
shorter than the longest rejected width of section 4.4 does not reach X. A
train of shorter pulses with short gaps can reach X, because the delayed copy
of one pulse overlaps the next. The logic function is X = A. The Verilog model
does not model the filter: a functional simulation passes every pulse, and a
timing simulation drops every pulse shorter than the A to X delay of section
4.5, so neither shows which pulses reach X.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
   * - X
     - output
     - Metal1
   * - A
     - input
     - Metal1
   * - VDD, VSS
     - supply
     - Metal1 rails

4.2 Circuit
-----------

A delay line of two inverters makes the net delayed from A. A C-element on A
and delayed drives the inner node y low when both are high and high when both
are low, through series stacks, and a weak keeper driven from X holds y while
they differ. An output inverter sized as the kit's _1 cells drives X. The
stacks were sized so that positive and negative pulses are filtered alike.

.. list-table::
   :header-rows: 1

   * - Stage
     - nMOS (W / L)
     - pMOS (W / L)
     - Inner nodes
   * - Delay line, two inverters
     - 0.30 / 0.25 um
     - 0.60 / 0.25 um
     - delay_1, delayed
   * - C-element stacks, A nearest y
     - two of 0.48 / 0.13 um
     - two of 1.00 / 0.13 um
     - y, n_stack, p_stack
   * - Keeper, gate X
     - 0.15 / 1.00 um
     - 0.15 / 1.00 um
     - y
   * - Output inverter
     - 0.74 / 0.13 um
     - 1.12 / 0.13 um
     - none

4.3 Layout
----------

The output inverter sits at the left edge with X on its outer column, then the
keeper, the stacks in the order y, A, n_stack, delayed, rail, and the delay
line from its last inverter to its first. A joins the stack and the first
delay gate in poly above the p rows. Every inner node carries a label with its
schematic name. The cell is 15 sites wide.

4.4 Filter limits
-----------------

A pulse on A has straight 20 ps edges and its width is taken between the 50%
points, with 5 fF on X. A pulse is rejected when X stays within 10% of VDD of
its rail, and passed when X comes within 10% of VDD of the other rail. The
filter bench finds the longest rejected and the shortest passed width of each
sense by bisection from 10 to 1000 ps in 10 steps, on the extracted netlist.
The limits of the specification and the values of the ``make ci`` run of
2026-12-20 (``signoff run``, spec rows) are given below, in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
   * - Longest rejected positive pulse
     - at least 120
     - 166.6
     - 253.6
   * - Shortest passed positive pulse
     - at most 400
     - 200.5
     - 305.8
   * - Longest rejected negative pulse
     - at least 120
     - 176.3
     - 272.0
   * - Shortest passed negative pulse
     - at most 400
     - 216.9
     - 333.9

The limits are compared in tests/filter.test with a second ngspice run of the
extracted cell at tt, which sweeps pulses 2 ps inside and 3 ps outside each
limit that the search reports.

At fast_1p32V_m40C (ff, 1.32 V, -40 C) the cell fails the limit of at least
120 ps for the longest rejected pulse, positive and negative alike, under the
conditions above. The shortest passed pulse meets its limit there, and both
limits hold at slow_1p08V_125C. Neither corner is in the table, because the
corner program that would report them is not built yet (signoff/pending).

4.5 Figures
-----------

The figures below come from the same run. Delays are at an input slew of
0.0966 ns and a load of 0.0234 pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Delay A to X, X rising / falling
     - 310 / 318 ps
     - 466 / 480 ps
   * - Capacitance of A
     - 5.43 fF
     - 5.15 fF
   * - Leakage, mean of the two input states
     - 271.3 pW
     - 29.3 pW
   * - Area
     - 27.22 um2
     - 27.22 um2

drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec and rebuilt
pass in that run, and the cell routes in the block. The nearest construction
of kit cells (sg13g2_dlygate4sd1_1 and a C-element built from two
sg13g2_nand2_1 and an sg13g2_o21ai_1 with its output fed back) covers
38.10 um2, so the cell meets the target of least area. A planted fault
exchanges pin A and the label of the delayed node in the layout procedure,
and lvs must catch it.

5 tumble_tdff_1
===============

5.1 Function
------------

Q takes the value of D at the rising edge of CLK. Three master-slave
flip-flops capture D side by side, and a majority voter of their slave nodes
drives Q, so an upset of any one copy never reaches Q.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
   * - Q
     - output
     - Metal1
   * - CLK
     - input, clock
     - Metal1
   * - D
     - input
     - Metal1
   * - VDD, VSS
     - supply
     - Metal1 rails

5.2 Circuit
-----------

Each copy (a, b and c) has its own pair of clock inverters, which make clkn
and clkp from CLK, so no node is shared between copies. The master is a
clocked inverter from D to m, transparent while CLK is low, with an inverter
from m to mb and a clocked keeper from mb back to m. The slave is a clocked
inverter from m to s, transparent while CLK is high, with an inverter to sb
and a clocked keeper back to s. The voter is a mirror majority gate in the
order of tumble_maj3_1 on s_a, s_b and s_c to vote_y, and the output inverter
drives Q. Its inputs are inner nets, so it keeps the wider devices that
maj3_1 gave up for its pins (section 3.2). The cell has 84 transistors, all
of length 0.13 um, with the widths below.

.. list-table::
   :header-rows: 1

   * - Stage
     - nMOS W
     - pMOS W
   * - Clock inverters, master and slave inputs
     - 0.42 um
     - 0.63 um
   * - Storage inverters and keepers
     - 0.30 um
     - 0.45 um
   * - Mirror gate
     - 0.48 um
     - 0.70 um
   * - Output inverter
     - 0.74 um
     - 1.12 um

5.3 Layout
----------

The cell is 59 sites wide (28.32 um). From the left it holds a pin bay of
three sites, copy c mirrored, copy b, the mirror gate, copy a mirrored, and
the output inverter with Q on its outer column. Copies c and b meet at their
clock ends. Inside a copy every output node runs from its n contact to its p
contact on a short Metal2 column. The nets that cross the copies run on
Metal3, the platform's horizontal layer: s_c to the voter and vote_y to the
output inverter over the n row, CLK at the height of the clock track, and D
over the p row. Each drops to its gates through Via2 and a Metal2 column, and
no cell Metal2 runs across the cell, so vertical Metal2 routes can pass over
it. The Metal3 lanes depart from the plan's inner wiring of GatPoly, Metal1
and Metal2.

Cell Metal2 and Metal3 stay between y = 0.355 and 3.425 um. The platform's
power grid places Metal2 pads of its rail via stacks at each rail centre
+-0.145 um wherever a TopMetal1 stripe crosses a row, and a cell shape nearer
than 0.21 um to them shorts in a routed block.

The bay takes D and CLK down from their lanes to vertical Metal1 strips
0.26 um wide, D at x = 0.33 um from y = 1.60 to 3.30 um and CLK at
x = 0.93 um from y = 0.50 to 2.48 um. Each lane lands through a Via1 and Via2
stack at the top of its strip, and the Metal2 pad of the stack runs away from
the strip's lower part, which the router reaches with no cell Metal2 above
it. The lanes take horizontal Metal3 tracks over the cell: of about seven
between the rails, one or two stay free for routes across the cell,
depending on the row's offset against the track grid (counted from the
geometry, not by a router). Every inner node carries a label with its
schematic name.

5.4 Figures
-----------

The figures below come from the characteriser's run of 2026-12-21 with the
constraint search of section 8 (``tumble::views``, 4 jobs on 8 cores), on the
extracted netlist. Delays are at a CLK slew of 0.0966 ns and a load of
0.0234 pF, constraints at
the first point of their tables (D and CLK slew 0.0186 ns). The kit's
sg13g2_dfrbp_1 is given beside them as ``tumble::char::kit_flop`` reads it
from the kit's typical Liberty, sg13g2_stdcell_typ_1p20V_25C.lib, at the same
points. Its leakage there is the cell's ``cell_leakage_power``, the mean of
its twelve states.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - sg13g2_dfrbp_1, typical
   * - CLK to Q, Q rising / falling
     - 345 / 391 ps
     - 546 / 619 ps
     - 287 / 262 ps
   * - Setup, D rising / falling
     - 84.7 / 62.3 ps
     - 149.0 / 107.4 ps
     - 112.5 / 114.9 ps
   * - Hold, D rising / falling
     - -56.2 / 12.3 ps
     - -88.5 / 37.5 ps
     - -56.2 / -31.8 ps
   * - Least CLK pulse, high / low
     - 153.8 / 178.8 ps
     - 265.0 / 303.6 ps
     - 111.8 / 131.1 ps
   * - Capacitance of CLK / D
     - 10.44 / 10.94 fF
     - 10.25 / 10.62 fF
     - 2.80 / 1.55 fF
   * - Leakage, mean of the eight states
     - 721.9 pW
     - 63.4 pW
     - 567.0 pW
   * - Area
     - 107.05 um2
     - 107.05 um2
     - 52.62 um2

The pin bay and the Metal3 lanes from it raised the capacitance of CLK by
1.75 fF and of D by 1.06 fF at tt (from 8.69 and 9.88 fF), and CLK to Q
fell by 7 to 14 ps.

Q is about 60 ps (rising) and 130 ps (falling) later than the kit's
flip-flop, which is the delay of the mirror gate and the output inverter
after the slave. Each input drives three copies, so CLK and D load their
drivers about 3.7 and 7.1 times as much.

In the ``make ci`` run of 2026-12-21 on 2 cores (fresh clone, SIGNOFF PASS)
drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt and the
injection row pass for the redrawn cell at tt and ss, the block routes with
it, and it meets the pin-access bounds (section 10.2). The nearest construction of kit cells, three
sg13g2_dfrbp_1 and a voter of two sg13g2_nand2_1 and an sg13g2_o21ai_1,
covers 181.44 um2, so the cell meets
the target of least area (section 9). Two planted faults guard it in
signoff's faults check: the voter reads copy a twice in the layout procedure
(lvs must fail, while every functional simulation passes because the copies
agree), and the clock arc's fall delay is edited in the committed Verilog
model (rebuilt must fail). The tally bench forces each combination of the
three copies of the Verilog model and checks Q against the majority.

6 tumble_tdfr_1
===============

6.1 Function
------------

tdfr_1 is tdff_1 (section 5) with an active-low asynchronous reset. While RN
is low, Q is 0 whatever CLK and D do, and every copy holds 0. Once RN has
risen, the next rising edge of CLK takes D.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
   * - Q
     - output
     - Metal1
   * - CLK
     - input, clock
     - Metal1
   * - D
     - input
     - Metal1
   * - RN
     - input, active low
     - Metal1
   * - VDD, VSS
     - supply
     - Metal1 rails

6.2 Circuit
-----------

Each copy is that of tdff_1 with two gates changed. The master keeper is a
clocked NAND of mb and RN, so it drives m high while CLK is high and RN is
low. The inverter from s to sb is a NAND of s and RN, so sb is high while RN
is low and the slave keeper, which runs while CLK is low, drives s low. With
CLK high the slave is transparent and passes m = 1 as s = 0. Every copy thus
reads 0 in either clock phase. The reset devices take the widths of the
keepers (0.30 um nMOS, 0.45 um pMOS). The cell has 96 transistors.

6.3 Layout
----------

The cell is 68 sites wide (32.64 um). From the left it holds a bay of three
sites for the input pins, copy c, copy b mirrored, the mirror gate of tdff_1,
copy a and the output inverter. The parallel pMOS of the clocked NAND needs a
node of its own, so the copy is ordered afresh from tdff_1: slave NAND, slave
keeper, slave, clock inverters, master and master keeper, with the clock nets
confined to the middle of the copy. The master's output inverter is split,
its nMOS past the keeper and its pMOS past node mb, with the gates joined in
poly. Copies c and b share the VDD node at their master ends.

As in tdff_1 (section 5.3), D, CLK, s_c and vote_y cross the copies on
Metal3 lanes, and RN has a Metal3 lane of its own below the clock track. Cell
Metal2 lies between y = 0.47 and 3.30 um and Metal3 between y = 0.515 and
3.255 um. The bay takes each lane down to a vertical Metal1 strip 0.21 um
wide on a 0.48 um pitch: D at x = 0.30 um from y = 1.70 to 3.30 um, CLK at
x = 0.78 um from 1.00 to 2.48 um and RN at x = 1.26 um from 0.45 to 1.67 um,
each with its via stack at one end and the stack's Metal2 pad running away
from the rest of the strip. The five lanes
leave at most one horizontal Metal3 track over the cell free between the
rails, and none at some row offsets (counted from the geometry), so routes
across a row of tdfr_1 cells go up to Metal5. Every inner node carries a
label with its schematic name.

6.4 Figures
-----------

The figures below come from the same run as those of section 5.4, on the
extracted netlist, at the points of that section, except removal, which
comes from the characteriser's run of 2026-12-22 (``make views``, 6 jobs on
8 cores). Recovery and removal are given at the first point of their
tables (RN and CLK slew 0.0186 ns). The kit's
sg13g2_dfrbp_1 is given beside them as ``tumble::char::kit_flop`` reads it
from the kit's typical Liberty, sg13g2_stdcell_typ_1p20V_25C.lib, at the same
points, with RESET_B in the place of RN.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - sg13g2_dfrbp_1, typical
   * - CLK to Q, Q rising / falling
     - 361 / 404 ps
     - 576 / 641 ps
     - 287 / 262 ps
   * - RN to Q, Q falling
     - 480 ps
     - 786 ps
     - 337 ps
   * - Setup, D rising / falling
     - 104.4 / 56.1 ps
     - 179.8 / 98.5 ps
     - 112.5 / 114.9 ps
   * - Hold, D rising / falling
     - -67.5 / 26.9 ps
     - -106.9 / 60.0 ps
     - -56.2 / -31.8 ps
   * - Recovery / removal of RN
     - -104.4 / 179.7 ps
     - -150.0 / 304.7 ps
     - 119.8 / -102.7 ps
   * - Least pulse, CLK high / CLK low / RN low
     - 161.1 / 181.0 / 178.4 ps
     - 279.6 / 307.0 / 301.9 ps
     - 111.8 / 131.1 / 111.8 ps
   * - Capacitance of CLK / D / RN
     - 11.94 / 12.23 / 13.56 fF
     - 11.75 / 11.92 / 13.26 fF
     - 2.80 / 1.55 / 5.13 fF
   * - Leakage, mean of the twelve states
     - 773.4 pW
     - 67.5 pW
     - 567.0 pW
   * - Area
     - 123.38 um2
     - 123.38 um2
     - 52.62 um2

RN to Q and the least RN pulse are set by CLK high, where the master keeper
sets m and the open slave passes it; with CLK low the slave keeper clears s
directly (377 ps and 96 ps at tt in an earlier run with CLK low only, which
signoff's arcs check failed). Removal is positive: RN must stay low for about
180 ps (tt) after the CLK edge, because a copy whose master keeper has not yet
set m when RN rises captures D. How soon the keeper sets m depends on the
charge on the two series nodes of its n stack, which float while RN and CLK
are low and then move only by leakage. RN's falling edge couples them below
VSS, furthest when it falls as the clock inverters take clkp low after a
falling CLK edge, and a CLK pulse in reset charges them. The table below
gives the lowest of these nodes at tt after each reset history, from runs on
the extracted cell of 2026-12-22.

.. list-table::
   :header-rows: 1

   * - History
     - Read
     - Stack level
   * - RN falls 0.11 ns after CLK falls
     - 2.5 ns after RN is low
     - -0.184 V
   * - RN falls with CLK at rest
     - 1.5 ns after RN is low
     - -0.095 V
   * - Operating point with RN and CLK low
     - 3 ns into the run
     - 0.086 V
   * - Power-up into reset
     - 20 ns after VDD rises
     - 0.393 V
   * - CLK pulse in reset
     - 2.1 ns after CLK falls
     - 0.604 V

The lower the nodes start, the later the keeper sets m, so the removal table
is taken from the lowest (the asserted start of section 8).
tests/removal.test releases RN at the table's removal from six reset
histories at tt and ss. It holds in all rows but one, listed as a miss in
signoff/pending, where Q peaks at 10.08% of VDD against the rule's 10%. At
RN slew 2.5074 ns and CLK slew 0.0186 ns the removal is 876.3 ps at tt and
1098.7 ps at ss. The removal search counts a copy that leaves reset as
failing even where the voter keeps Q at 0. The nearest construction of kit
cells, three sg13g2_dfrbp_1 and the voter of section 5.4, covers 181.44 um2,
so the cell meets the target of least area. In the ``make ci`` run of
2026-12-21 on 2 cores (fresh clone, SIGNOFF PASS) the redrawn cell passes drc,
abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, routed and
its injection row, and meets the pin-access bounds (section 10.2). A planted
fault exchanges the D and RN pin labels in the layout procedure, and lvs must
catch it.

7 Cells not built yet
=====================

The cells below belong to release 1 and stand in signoff/pending. The rules
given here bind their design.

7.1 tumble_maj3_2 and tumble_maj3i_1
------------------------------------

maj3_2 is maj3_1 with a double output inverter. maj3i_1 is the mirror gate
alone, Y = !MAJ(A, B, C).

7.2 tumble_maj3pt_1
-------------------

X = A when A equals B, else C. X must stay still when one input toggles while
the other two agree. A selector that passes A until A xnor B has switched
lets X dip for about one xnor delay, so the A path is not steered by the xnor
alone: a series stack on A and B drives the output node while they agree and
floats when they differ, and the inverted C is passed otherwise. The cell
gets its own bench row: X moves by less than 10% of VDD when one input toggles
against two equal ones, at every corner.

7.3 tumble_tfilt_d2
-------------------

tfilt_d2 is tfilt_d1 (section 4) with a delay line of four inverters, twice
as long.

7.4 Flip-flops
--------------

tdffsc_1 corrects a struck copy. Each copy's slave keeper and each copy's
master keeper is driven by a voter of its own, so a struck master is restored
while CLK is high as well as a struck slave while CLK is low. Its injection
bench counts two figures, each with a limit of 0: strikes that leave Q wrong,
and strikes after which any copy's stored value is wrong once settled. Master
strikes with CLK high are part of both counts. A planted fault closes one
keeper on its own copy and must fail the correction row.

8 Characterisation
==================

Every cell is characterised by ``tumble::views`` on the netlist that
``signoff extract`` writes, with the kit's models and .spiceinit. One
single-threaded ngspice process handles one arc of one cell at one corner and
loops over the grid inside its control block. The method is given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Method
   * - Thresholds
     - Delay at 50%, slew from 20% to 80%, as in the kit's Liberty
   * - Input
     - Straight ramp whose 20 to 80% time is the index slew; the input rises
       and then falls in one transient run
   * - Tables
     - 7 by 7 on the kit's index (slew 0.0186 to 2.5074 ns, load 0.001 to
       0.3 pF)
   * - Side states
     - Every state of the other inputs in which the input moves the output is
       simulated, and each grid point keeps the slowest, with its slew and
       energy
   * - Time step
     - 5 ps at most in runs at loads up to 0.005 pF (the first column of the
       index), 10 ps at most elsewhere. ngspice keeps to the largest step
       with the kit's models, so an output edge of about 20 ps at 0.001 pF
       has only two or three time points at 10 ps and its 20 to 80% time
       came out up to 2.1 ps long. At 5 ps the flip-flops' CLK to Q
       transitions there lie within 0.6 ps of runs at 1 ps at tt
       (tests/transition.test, run of 2026-12-22)
   * - Settling
     - Each edge has a window of the ramp, 1 ns and 25 ns/pF of load; the
       output must lie within 2% of its rails at both ends, or the cell fails
   * - Pin capacitance
     - Charge drawn from the input source over the window, divided by VDD, at
       an input slew of 0.0966 ns and a load of 0.0234 pF, with its range over
       the grid
   * - Energy
     - Energy from VDD over the window, less leakage and, where the output
       rises, the charge put on the load times VDD. Pin D of the flip-flops
       carries no internal power, so a power analysis leaves out the energy
       that a D edge draws while CLK is low
   * - Leakage
     - Every input state, from an operating point
   * - Verilog delays
     - The tt tables' values at an input slew of 0.0966 ns and a load of
       0.0234 pF

A missing, failed or unparsed measurement, or an ngspice error, stops the
cell and writes no table.

The characterisation stage of the ``make ci`` run of 2026-12-22 on 2 cores
(a fresh clone of the change that brought the asserted start, ``taskset
-c 0,1``, 2 jobs) characterised the library in 768.4 s elapsed, with the
runs and simulation time below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Runs at tt / ss
     - Processes
     - Simulation at tt
     - Simulation at ss
   * - tumble_maj3_1
     - 302 / 302
     - 4
     - 46.1 s
     - 52.6 s
   * - tumble_tdff_1
     - 458 / 461
     - 5
     - 235.3 s
     - 248.5 s
   * - tumble_tdfr_1
     - 773 / 798
     - 10
     - 449.8 s
     - 483.5 s
   * - tumble_tfilt_d1
     - 51 / 51
     - 2
     - 10.4 s
     - 8.7 s

The simulation adds up to about 1535 s. The stage took 12.8 minutes of 2
cores against 11 minutes for the four built cells in the plan's budget
("tumble: triple-redundant cells for IHP SG13G2", section 12), and tdfr_1
takes 8.1 CPU-minutes a corner at most against 4.0 (tdff_1 4.1). The
asserted start adds 31 short runs to each corner of tdfr_1, about 11 s of
simulation. The same stage took 695.8 s in the run of the present time step
and 1112.3 s in the run of 2026-12-21 with the characteriser as it stood
before it, and tdff_1, which neither change touches, took 224.1 s at ss in
the first and 248.5 s here, so the stage's time depends on the machine as
much as on the characteriser. The stage is over its budget and stands in
signoff/pending. The table below gives the flip-flops' time by kind at ss in
the same run.

.. list-table::
   :header-rows: 1

   * - Kind
     - tdff_1 runs
     - tdff_1 simulation
     - tdfr_1 runs
     - tdfr_1 simulation
   * - Clock to Q
     - 49
     - 73.9 s
     - 49
     - 84.6 s
   * - Reset to Q
     - 
     - 
     - 98
     - 80.0 s
   * - Setup
     - 141
     - 54.2 s
     - 136
     - 62.6 s
   * - Hold
     - 133
     - 56.3 s
     - 132
     - 69.5 s
   * - Recovery
     - 
     - 
     - 72
     - 27.8 s
   * - Removal
     - 
     - 
     - 114
     - 54.7 s
   * - Pulse widths (CLK, and RN for tdfr_1)
     - 129
     - 60.1 s
     - 184
     - 99.3 s
   * - States
     - 9
     - 4.0 s
     - 13
     - 5.1 s

A flip-flop is characterised by the ngspice processes below at each corner.
Every run starts from a stored value held by ``.nodeset`` on the masters and
slaves of all copies, with CLK, D and RN at rest. RN is high except where the
table says otherwise.

.. list-table::
   :header-rows: 1

   * - Process
     - Runs
   * - Clock to Q
     - One run for each point of the 7 by 7 grid of CLK slew and load, with
       edges that take D = 1 and D = 0. In the first load column and in that
       of the quoted capacitance a first edge keeps Q at 0 (the clock pin's
       charge and passive energy, rise and fall).
   * - States
     - An operating point of every stored value with CLK and D at either
       level (eight states, and four more held in reset), and a D edge with
       CLK low for the D pin's charge
   * - Setup, hold
     - A search for each D edge on a 3 by 3 grid of D and CLK slew
       (0.0186, 0.51636 and 2.5074 ns, the first, a middle and the last
       point of the kit's CONSTRAINT_4x4 index)
   * - Pulse width
     - A search of the CLK high and low pulse at each CLK slew, for either
       stored value, and the greater kept
   * - Reset to Q
     - One run for each point of the 7 by 7 grid of RN slew and load, with
       CLK low and with CLK high, and the slower kept: RN falls from a stored
       1 (Q falls), stays low for the window and rises, and Q must stay at 0
   * - Recovery, removal
     - A search of the RN rising edge before (recovery) and after (removal)
       the CLK edge on the 3 by 3 grid of RN and CLK slew, from reset with
       D = 1: recovery from a clocked start, removal from the asserted
       start
   * - Reset pulse
     - A search of the RN low pulse at each RN slew, from a stored 1 with
       CLK and D both low and both high, and the greater kept

A step passes when Q crosses 50% within 110% of the reference clock-to-Q
(RN to Q for the reset pulse) of that slew, measured in the same process one
ramp past the bracket's high end, and every copy's master and slave have
settled to the expected value 0.8 ns after the last edge. A copy that misses
its capture while the voter hides it therefore fails the step. A missing Q
edge counts as the failing side. A removal step passes when Q stays within
10% of VDD of 0 from the CLK edge on and every copy still holds the reset
value when the step is read.

With CLK low, some series nodes of the clocked stages float, so a session's
start sets where they begin. Every session but removal starts from a clocked
state: an operating point found from the stored value alone leaves them where
no clocked cycle does (the pull-up node of the master keeper sat near VDD
instead of about 0.58 V, helped the master take the new value, and the setup
of a falling D came out 20 ps short, 80.1 ps against 100.6 ps for tdfr_1 at ss
at the first point, by a second deck that clocks the value in). A short run
before each such session clocks the stored value in and brings CLK, D and RN
to the session's start. Removal starts after RN is asserted instead (the
asserted start). A 1 is clocked in with RN high and D = 1, then RN falls with
its 50% point at each of 31 offsets from 0 to 0.3 ns after CLK's falling one,
every edge at the first constraint slew, and every net is read 1 ns after RN
is low. The run that leaves the master keeper's n-stack nodes lowest gives the
start, and a lowest run at either end of the window stops the characteriser.
The removal is longest from there (section 6.4). Recovery keeps the clocked
start, the harder for it: at the first point at tt, steps 2 and 4 ps past the
table's recovery fail after a CLK pulse in reset and pass after RN has fallen
0.11 ns after CLK (runs on 2026-12-22). Each session holds every inner net at
the level of its start as its initial condition.

A search steps on the measured pushout of Q instead of on pass or fail
alone. Near a limit the pushout p against the reference grows roughly as
1 + a / (offset - t0), so 1 / (p - 1) runs nearly straight in the offset,
and the search places each step where that line, through a failing and a
passing step or through the two passing steps nearest the limit, reaches
the 110% rule, half the resolution on the passing side. Where no figure is
known (Q never crossed, a copy did not settle, or the pushout is within 1%
of the reference) it halves the bracket instead, and a step that did not
halve the bracket is followed by one that does. The search ends once a
failing and a passing offset lie within 2 ps at the first grid point and
within 5 ps elsewhere, keeps the passing one, and stops the cell with an
error after 20 steps at one grid point. The first
grid point starts from a fixed seed inside -0.5 to 1 ns (pulse widths 0.02
to 3 ns); the others start from the points found before them, the
neighbour along the first row or column and otherwise the plane through the
three neighbours, inside a bracket of 0.15 ns plus 0.45 times the change of
ramp that the seed does not follow, with a first step of 20 ps plus 0.05
times that change, and with the slope of the pushout line that the
neighbour ended with. Only an ngspice failure, a bracket end on the wrong
side or a search past its limit is an error. The constraint sessions
integrate with the Gear method, because the trapezoidal rule was seen to
stop a narrow clock pulse at the slowest slew with "timestep too small".
Every deck uses ngspice's KLU solver, which gave the same clock-to-Q as
Sparse 1.3 on a check deck, and the pool starts the heaviest jobs first.

``make views`` and ``make`` show each cell and corner as it starts and ends,
with its count of runs done against its most at each new tenth, on the
terminal and in build/log/views.log, and the characteriser prints each cell
and corner's runs and seconds by kind of arc.

tests/crosscheck.test simulates the first grid point of every constraint
table of tdfr_1 at tt again, with decks written apart from the
characteriser that clock the value in, and holds each table value to pass
while 2 ps less fails.

9 Area against the kit
======================

``make area`` sets each built cell beside the nearest construction of
sg13g2_stdcell cells, summed from the kit's LEF sizes, and beside the smallest
Yosys and ABC mapping of its function onto the kit's typical Liberty, which is
given for information only. The target is least area, and a cell larger than
its construction misses it and stands in signoff/pending. The constructions
are fixed as below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nearest construction
     - Area
   * - maj3_1
     - two nand2_1 and o21ai_1
     - 23.59 um2
   * - maj3_2
     - nand2_1, o21ai_1 and nand2_2
     - 27.22 um2
   * - maj3i_1
     - or2_1 and a22oi_1
     - 19.96 um2
   * - maj3pt_1
     - xnor2_1 driving the select of mux2_1
     - 32.66 um2
   * - tfilt_d1
     - dlygate4sd1_1 and the maj3_1 construction as a C-element
     - 38.10 um2
   * - tfilt_d2
     - dlygate4sd3_1 and the same C-element
     - 39.92 um2
   * - tdff_1, tdfr_1
     - three dfrbp_1 and the maj3_1 construction
     - 181.44 um2
   * - tdffsc_1
     - three dfrbp_1 and three maj3_1 constructions
     - 228.61 um2

10 Block rules
==============

The routed block that signoff's routed check reads is RTL that
``tumble::block`` writes in the register to register transfer pattern of
Introduction to LSI Systems (ch. 3, Register to Register Transfer). An input
bank of twelve plain registers feeds a twelve-bit accumulator whose registers
have an asynchronous reset, and every row cell that is not a mapped
flip-flop is placed four times by name, reading bits of both banks, with its
outputs registered again. OpenROAD flow scripts synthesise the block through
flow/tumble.mk with TUMBLE_MAP = tumble_tdff_1 tumble_tdfr_1, so the 20 plain
registers become tumble_tdff_1 and the 12 reset registers tumble_tdfr_1, and
place and route it on the ihp-sg13g2 platform's own make_tracks.tcl,
fastroute.tcl and placement density at a utilisation of 20%
(flow/block/config.mk). Adding a cell to the library adds it to the block.
After routing, each tumble instance's cell type in the routed netlist is
compared with the synthesised netlist (flow/compare_cells.tcl).

The same RTL was run once with the kit's flip-flops (TUMBLE_MAP empty), where
every register becomes sg13g2_dfrbpq_1 and each plain one takes an
sg13g2_tiehi on its reset. The table below gives both runs of 2026-12-21,
each alone on 2 cores (``taskset``, NUM_CORES = 2), with the pin-access CPU
time that the router reports in global and in detailed routing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tumble flip-flops
     - Kit flip-flops
   * - Flip-flops
     - 20 tdff_1, 12 tdfr_1
     - 32 sg13g2_dfrbpq_1
   * - Design area (report of the final step)
     - 5040 um2, 22%
     - 3244 um2, 25%
   * - Pin access, global / detailed routing
     - 82 / 74 s CPU
     - 86 / 104 s CPU
   * - Global routing / detailed routing
     - 43 / 60 s
     - 44 / 77 s
   * - Flow, synthesis to GDS
     - 181 s
     - 193 s

The flows of the block, the chain and the array keep every hardened instance
(voters, filters and flip-flops) out of repair, because the flow's buffer
removal and cell swaps see tfilt cells as buffers and tdffsc_1 as an equal of
tdff_1. flow/tumble.mk does this for every user flow (section 10.3).

10.1 Abstracts
--------------

Magic's ``lef write`` gives each pin only the area of its label, writes the
rest of the pin's own Metal1 as OBS that touches it, and adds OBS on GatPoly,
which the platform never routes. The router reads such OBS as another net's
metal and checks every GatPoly rectangle at every candidate access point. The
abstract of each cell is therefore written again from its GDS in KLayout
(tcl/tumble/abstract.py), with the pin properties and antenna areas that
Magic gives. The rules below hold for every cell.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - Pin shape
     - The whole Metal1 shape that carries the pin's label, rails with their
       straps included
   * - Metal1 of a pin's net elsewhere
     - OBS, where it is joined to the pin only through vias and upper metal
   * - OBS layers
     - Metal1, Metal2 and Metal3 only
   * - OBS merging, Metal1
     - Gaps under 1.20 um filled, except within 0.40 um of a signal pin and
       0.18 um of a rail pin
   * - OBS merging, Metal2 and Metal3
     - Gaps under 0.62 um (a wire and its two spacings) filled, except within
       0.40 um of a signal pin

An input of a flip-flop reaches its three copies through Metal2 and Metal3
lanes. In one run on tdfr_1 with the Metal1 of every copy in the pin, pin
access had not ended after five minutes, against 43 s with the Metal1 shape
in the bay alone, so those shapes are OBS.

10.2 Pin access
---------------

A cell routes in a user's block only where the router can reach its pins on
the platform's own tracks, which miss the site grid: the 0.42 um Metal2 track
pitch and the 0.48 um site meet again after 7 sites. ``make pins``
(flow/pin_report.tcl) places each row cell at the 7 site offsets in rows R0
and MX, runs OpenROAD's pin access in one thread on the platform's
make_tracks.tcl, and counts the access points of every pin at its worst
placement and the CPU time per instance. The small cells and sg13g2_nand2_1,
whose runs scatter most, run three times and the median time stands. On a
real run of sg13g2_nand2_1 (tests/pins.test) the counts add up to the
router's own count of valid access points, and the CPU time agrees with the
router's own to the second. The flip-flops are measured
against sg13g2_dfrbp_1 and the other cells against sg13g2_nand2_1. A cell
must have no pin with fewer access points than the worst pin of its reference,
and at most twice its CPU time per instance. ``make ci`` runs ``make pins``
as a stage of its own, which fails when a cell misses either bound.

The table below gives the abstracts of main e38b589 (Magic's abstracts, with
the layouts of that commit), measured by ``tclsh flow/pin_report.tcl -lefs``
on 2026-12-21 at de0a7f0, 4 runs at once on 8 cores.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fewest points (pin)
     - Reference, fewest points
     - CPU per instance
     - Reference CPU per instance
     - Ratio
   * - tumble_maj3_1
     - 5 (X)
     - sg13g2_nand2_1, 3
     - 6.979 s
     - 0.283 s
     - 24.68
   * - tumble_tfilt_d1
     - 3 (A, X)
     - sg13g2_nand2_1, 3
     - 0.314 s
     - 0.283 s
     - 1.12
   * - tumble_tdff_1
     - 3 (Q)
     - sg13g2_dfrbp_1, 3
     - 61.531 s
     - 3.446 s
     - 17.86
   * - tumble_tdfr_1
     - 3 (Q, D, RN)
     - sg13g2_dfrbp_1, 3
     - 48.399 s
     - 3.446 s
     - 14.05

The table below gives the redrawn cells with the abstracts of section 10.1,
measured by ``make pins`` on 2026-12-21 at e3098bb, 4 runs at once on 8
cores. Every pin of every cell has at least 3 access points at its worst
placement; the output X of maj3_1 has 5.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fewest points (pin)
     - Reference, fewest points
     - CPU per instance
     - Reference CPU per instance
     - Ratio
   * - tumble_maj3_1
     - 3 (A, B, C)
     - sg13g2_nand2_1, 3
     - 0.184 s
     - 0.304 s
     - 0.61
   * - tumble_tfilt_d1
     - 3 (A, X)
     - sg13g2_nand2_1, 3
     - 0.151 s
     - 0.304 s
     - 0.50
   * - tumble_tdff_1
     - 3 (Q, CLK, D)
     - sg13g2_dfrbp_1, 3
     - 1.142 s
     - 3.613 s
     - 0.32
   * - tumble_tdfr_1
     - 3 (Q, CLK, D, RN)
     - sg13g2_dfrbp_1, 3
     - 1.580 s
     - 3.613 s
     - 0.44

The 14 placements meet the 0.48 um Metal1 and Metal3 tracks at two phases,
while the rows of a block of eight rows or more meet all eight (3.78 um
against 0.48 um), and on a trial drawing of maj3_1 with 0.40 um pins the time
changed up to ninefold from one row offset to another. ``tclsh flow/pin_report.tcl -phases 8`` places each cell in
all eight phases in both flips (112 placements). In its run of 2026-12-21 at
46f41ff (6 runs at once on 8 cores) every pin kept at least 3 access points,
and the ratios were 0.58 (maj3_1), 0.46 (tfilt_d1), 0.34 (tdff_1) and 0.48
(tdfr_1). That run takes about eight times as long, so it belongs to
``make release`` and not to CI.

A planted fault (maj3_pins_crowded) shrinks the inputs of maj3_1 back to
0.28 um between inner tracks 0.18 um away, as the first drawing had them. It
stays clean in drc and lvs, took 4.12 times the time of sg13g2_nand2_1 in a
run of 2026-12-21, and the report of maj3_1 must fail on its time in
signoff's faults check.

10.3 Use in a user's flow
-------------------------

A user's OpenROAD flow scripts design on the ihp-sg13g2 platform takes the
library by including flow/tumble.mk once ``make`` has built the views. The
rules below are what the include sets.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - Views
     - LEF and GDS of every cell and the tt Liberty from the project's build/
       folder (TUMBLE_VIEWS); the slow and fast Liberty files of ``make
       corners`` where they exist
   * - Free mapping
     - Every tumble cell stands in DONT_USE_CELLS, so synthesis and repair
       never take a TMR flip-flop for a plain register, a voter for ordinary
       logic or a filter for a buffer. Instances that the RTL names stay
   * - Mapping onto TMR flip-flops
     - TUMBLE_MAP names the flip-flops that synthesis may use. They leave the
       dont_use list, and the kit flip-flops that each replaces join it
       (sg13g2_dfrbp_1, _2 and sg13g2_dfrbpq_1, _2 for tumble_tdfr_1, none
       for tumble_tdff_1). With tumble_tdfr_1 alone, plain registers become
       tumble_tdfr_1 with RN tied
   * - dont_touch
     - POST_SYNTH_TCL, before the floorplan's tie repair and timing repair.
       The same hook first gives each tie-driven input of a tumble cell a tie
       cell of its own, on the rails and dont_touch
   * - Clock tree
     - dont_touch is lifted from the flip-flops for clock tree synthesis
       (PRE_CTS_TCL), whose repair is skipped, and set again after it
       (POST_CTS_TCL)
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap cells
       break M1.b
   * - Hooks of the design's own
     - The include stops with an error when POST_SYNTH_TCL, PRE_CTS_TCL or
       POST_CTS_TCL is set already; such a hook must source the library's

tests/flow.test runs the include to synthesis and the floorplan on small
designs: plain and reset registers against TUMBLE_MAP, a failing path
through a filter, and one tie driving several tumble inputs and a kit gate.

11 Single-event hardening
=========================

Hardening is shown by simulation of the extracted cells. The injection bench
(benches/injection.tcl, one signoff bench for each flip-flop) strikes one
node at a time with a double-exponential current of 5 ps rise and 50 ps fall
carrying 100 fC. A node at 1 is discharged to VSS and a node at 0 is charged
from VDD, by its level before the strike. The struck nodes are every inner
net of the schematic and Q, and the bench fails when one of them is missing
from the netlist it simulates. Each stored value is struck with CLK low and
with CLK high, D held at the complement of the stored value and RN high. A
strike counts when Q ends farther than 10% of VDD from the stored value
1.5 ns after the strike.

Two copies joined at an inner series node of a clocked stage move together
only around a clock edge, so the bench also strikes at the edges. CLK rises
or falls in 50 ps, and the strike starts 150 ps and 50 ps before and 50 ps
after the start of the edge, for both stored values with D at the
complement. At a rising edge a correct cell takes D, so each edge strike is
judged against Q of the same deck without a strike, 1.5 ns after the end of
the edge, and the deck without a strike must show Q at D after a rising edge
and at the stored value after a falling one. Rising and falling edges are
counted apart. The nodes struck at the edges are a set of their own. In CI
it holds the inner series nodes of the clocked stages, found in the
schematic as the nets that drive no gate and share a stack with a device
whose gate is a clock net (24 nodes of tdff_1, 27 of tdfr_1). ``make
release`` strikes every node at the edges (``-D edges=all``).

The specification allows no strike that leaves Q wrong, in the whole count
and at each edge. The rows run at ss in CI, the corner with the weakest
restoring drive, because one strike per node, state and edge offset costs
two to three CPU-minutes a cell. The bench runs its eight states as
single-threaded ngspice sessions in the job pool of the characteriser.

The counts of the ``signoff run`` stage of the ``make ci`` run of 2026-12-21
on 2 cores (a fresh clone of this change, ``taskset -c 0,1``) are given
below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nodes (edge set)
     - Strikes (at the edges)
     - Q wrong, CLK at rest
     - Q wrong, rising edge
     - Q wrong, falling edge
   * - tumble_tdff_1
     - 48 (24)
     - 480 (288)
     - 0
     - 0
     - 0
   * - tumble_tdfr_1
     - 54 (27)
     - 540 (324)
     - 0
     - 0
     - 0

Three planted faults must fail the row for tdff_1. With the voter reading
copy a twice, a strike on s_a reaches Q (20 strikes in a ``signoff sim``
run of 2026-12-20 with 2 ns of settling). With the clock nodes of the three
copies joined (one clock inverter for all copies), a strike on clkn_a or
clkp_a moves every copy at once (6 strikes in the same kind of run). With
the p-side series nodes of the slaves of copies b and c joined in the
schematic and the layout (tdff_joined_slave_stack), lvs passes and only the
edge strikes see it: charging slave_b_p at every start around the falling
edge with stored 0 leaves Q at 1, 3 strikes in a run of the bench at ss on
2026-12-21.

The five survivors of a seeded draw of hardening faults, each two copies'
nets joined through 1 ohm in the extracted netlist, are cases in
tests/cases/injection_joins.txt, which ``make release`` runs against the
bench at ss (benches/joins.tcl). In its run of 2026-12-21 with the CI edge
set, the joins of slave_b_p and slave_c_p and of master_b_p and master_c_p
in tdff_1, and of slave_b_p with slave_c_p and of slave_a_p with slave_c_p
in tdfr_1, left 10 strikes each with Q wrong. The join of slave_out_b_n and
slave_out_c_n in tdfr_1 left none and stays a listed miss: that node is the
series node of NAND(s, RN), held at VSS while RN is inactive and in no
clocked stage, and a join there is a layout fault that lvs catches.

``make seu`` (the run of 2026-12-21 on the redrawn cells, 1616 strikes in
190 s on 6 jobs) finds
the critical charge of every storage node (m, mb, s and sb
of each copy) in every state by bisection from 0 to 100 fC in 12 steps, at
tt and ss, with the kit's sg13g2_dfrbp_1 beside it as the unhardened
reference, and writes doc/seu.rst. A single copy is upset by about the
charge that upsets the kit's flip-flop, as its devices are of the same
sizes, but the voter keeps Q. A node that its transparent stage drives (a
master node with CLK low, a slave node with CLK high) was not upset by
100 fC. The least critical
charges of that run are given below, in fC.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - Node and state
   * - tumble_tdff_1
     - 9.8
     - 8.1
     - m_c, CLK high, stored 0
   * - tumble_tdfr_1
     - 9.4 (sb_c)
     - 7.2 (sb_b)
     - CLK low, stored 1
   * - sg13g2_dfrbp_1
     - 9.2
     - 7.3
     - net6, CLK high, stored 0

The same run writes doc/spacing.rst, in which the spacing script
(char/spacing.py, KLayout) gives the least distance between the diffusion of
the storage nodes of every pair of copies. The nearest pair of tdff_1 is
m_b and m_c, 3.190 um apart, and that of tdfr_1 is m_b and m_c, 4.840 um apart.
The kit's sg13g2_dfrbp_1 holds a single copy, so it has no pair of copies to
space.

The charge that ngspice integrates over the strike source is compared with
the analytic 100 fC, a strike of the opposite sense is shown not to flip its
node, and the spacing script is run on hand-drawn cases of known distance
(tests/injection.test and tests/spacing.test).

==============================
tumble design review table
==============================

1 Findings of the plan review
=============================

The plan of the library was reviewed once before any design work, and nine
faults were found, each with a failing case. The table below gives each fault,
its fix, and the test or run that covers it. Where the covering part is not
built yet, the table names the part that will bring it, and that part stands
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Only pins were labelled. Under a layout fault signoff names only nets
       labelled in the top cell, so an injection deck strikes a node that does
       not exist and the run is voided.
     - high
     - Every inner net carries a plain label with its schematic name (cell
       frame); a bench fails when a listed node is missing.
     - tests/extraction.test: extraction-2 on build/extracted/tumble_maj3_1.spice,
       and for every library cell its inner nets and, for each flip-flop, the
       storage nodes of every copy. The injection bench fails when a struck
       node is missing from the netlist it simulates (tests/injection.test,
       injection-nodes-3), and the voter fault of tdff_1 must fail its
       injection row in signoff's faults check.
   * - DR-2
     - A generated pMOS at the kit's 0.31 um margin leaves a 0.06 um pSD gap
       beside sg13g2_inv_1 (pSD.b), and the generators' via pads break M2.d.
     - high
     - Outermost diffusion 0.14 um from the side, outermost p node as tall as
       the kit's pSD band, viasrc, viadrn and viagate at 0, series devices at
       the 0.51 um contacted pitch.
     - signoff drc and abutment on tumble_maj3_1 in CI (beside three kit cells,
       every flip).
   * - DR-3
     - Bisections of about 10 steps on 4 by 4 constraint tables need about 61
       minutes on 2 cores for tt and ss, against a budget of 15.
     - high
     - 3 by 3 constraint tables, searches of at most 7 steps bracketed from
       the neighbouring point, tt and ss only in CI, run counts and times
       printed.
     - The characteriser prints its count of ngspice runs and their time for
       each cell and corner, and .ci/run prints the characterisation stage
       (datasheet section 8 gives both for the library with tdfr_1). The
       stage is over its budget.
   * - DR-4
     - A removal search with no outcome for a Q that never moves either stops
       the cell or converges on the recovery boundary.
     - high
     - Outcome rules per constraint; a missing Q edge is the failing side; only
       an ngspice failure or bracket ends that agree are errors.
     - tests/sequential.test feeds the constraint search recorded outcomes
       (a missing Q edge on either side of the bracket, ends that agree,
       garbled output) and the removal rule its own (Q just inside and just
       past 10% of VDD, a copy that left reset, ends that agree). signoff's
       arcs check runs extracted tdfr_1 at the written recovery and removal
       and 30% short of them.
   * - DR-5
     - Counting only storage-node strikes lets one voter net shared by all
       three keepers of tdffsc_1 pass while a 30 fC strike flips every copy.
     - medium-high
     - No node shared between copies; every inner net and Q struck at 100 fC
       in every state, with D at the complement of the stored value.
     - The injection rows of tdff_1 and tdfr_1 (benches/injection.tcl, every
       inner net and Q in four states) and the planted fault tdff_shared_clock,
       which must fail the row of tdff_1. The shared keeper voter of tdffsc_1
       comes with tdffsc_1.
   * - DR-6
     - A 12-step charge search on every node and state costs about 63
       CPU-minutes per corner, near signoff's limit for one run.
     - high
     - One 100 fC strike per node and state in CI, at ss with its reason
       written; the charge search runs in ``make seu`` only.
     - ``signoff sim`` of each injection bench timed on 2 cores (one to two
       minutes each at ss, datasheet section 11), ``make seu`` outside CI,
       and the stage times of .ci/run.
   * - DR-7
     - The Verilog stage wrote the committed path, so rebuilt compared a file
       with itself and a stale delay passed.
     - medium
     - Every stage writes under build/; rebuilt maps each committed view to
       its build path.
     - tumble::cell and tumble::views write only under build/
       (tests/arguments.test, tests/char.test); rebuilt entries for lef/*.lef,
       lib/*.lib and verilog/*.v in CI; the planted fault maj3_verilog_delay,
       which edits one delay in the committed tumble_maj3_1.v and must fail
       rebuilt, and the same fault on tdff_1 (tdff_verilog_delay).
   * - DR-8
     - Committing Liberty of corners that CI never rebuilds leaves rebuilt
       without a built file on every landing.
     - high
     - Only LEF, tt and ss Liberty and Verilog are committed.
     - signoff rebuilt in CI on a fresh clone, over lef/*.lef,
       lib/tumble_tt.lib, lib/tumble_ss.lib and verilog/*.v.
   * - DR-9
     - The least ABC mapping of a filter is a wire and that of maj3pt_1 ties
       its required circuit, so two area targets could never be met.
     - medium
     - The target is a fixed table of kit constructions; the ABC mapping is
       shown for information.
     - The area report: tests/area.test (area-2, the filter construction
       exceeds 14.5 um2; area-1, a hand sum of the maj3_1 construction).

2 Cases of the second review
============================

A second reading of the plan gave five more cases, and each held for the plan
as it stood. SR-1 was shown by an ngspice run of the planned selector built
from kit cells and transmission gates (tests/cases/maj3pt_plan_glitch.sp, tt,
1.2 V, 25 C): with B = C = 1, A falling pulled X to -0.05 V for 137 ps. SR-5
was shown by reading the flow scripts, whose floorplan and global placement
steps call remove_buffers and whose repair_timing may unbuffer and swap cells.
SR-2 to SR-4 follow from the plan's circuits and outcome rules as written, and
were not simulated. Where the part a case concerns is not built yet, its rule
is written into the datasheet and the case stands in signoff/pending under a
review key. SR-2 is handled by the characteriser's step rule and SR-5 by the
routed block's flow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Item
     - Case
     - Status
     - Rule
   * - SR-1
     - maj3pt_1 passes A until A xnor B has switched, so X dips when one copy
       toggles while the other two agree, which is the upset a voter must
       mask.
     - not built
     - X moves less than 10% of VDD when one input toggles against two equal
       ones (datasheet section 7.2).
   * - SR-2
     - A constraint search judged at the voted Q passes where one copy has
       not captured, and the redundancy is gone in the block.
     - handled
     - A step passes only when every copy's master and slave settle as
       expected (datasheet section 8; char/sequential.tcl, tests/sequential.test
       sequential-outcome-5 and -6). tdff_1's constraint tables are found
       this way.
   * - SR-3
     - tdffsc_1 without any correction still counts 0 at Q, since one struck
       copy is outvoted.
     - not built
     - A second count of strikes that leave any copy wrong, limit 0, and a
       planted fault with one keeper closed on its own copy (section 7.4).
   * - SR-4
     - With CLK high the masters hold the data and only the slave keepers are
       voted, so a struck master stays wrong until the next edge.
     - not built
     - Each master keeper is voted too, and master strikes with CLK high are
       counted (section 7.4).
   * - SR-5
     - The flow's buffer removal and cell swaps can drop a filter or replace
       tdffsc_1 by tdff_1, and the routed block still passes DRC and LVS.
     - handled
     - dont_touch on every tumble instance before the first repair step
       (flow/dont_touch.tcl as POST_SYNTH_TCL), and each instance's cell type
       in the routed netlist compared with the synthesised netlist by
       ``make block`` (flow/compare_cells.tcl). tests/block.test runs the
       compare on case netlists and on the netlists kept from a flow run of
       the block, where a reset flip-flop swapped for tumble_tdff_1 and a
       filter swapped for sg13g2_buf_1 must fail (compare-12, compare-13).
       Without dont_touch and with footprint matching off, the floorplan's
       repair turned a filter into sg13g2_buf_1 (tests/flow.test, flow-10).
   * - SR-6
     - tdff_1 ran CLK on a Metal2 lane over its VDD rail. In the routed block
       the power grid's rail via stacks put Metal2 pads there, so CLK shorted
       to VDD (found by signoff's routed check).
     - handled
     - Cell Metal2 stays between y = 0.355 and 3.425 um, and CLK crosses on
       Metal3 (datasheet section 5.3). The routed block with tdff_1 passes
       signoff's routed check.

3 Findings of the second plan review
====================================

The plan was reviewed once more for its second phase: the other five cells,
the test structures and the use of the library in a user's flow. Five faults
were found, four of them shown with short Yosys, OpenROAD and ngspice runs.
The table below gives each fault, its fix, and the test or run that covers
it. Where the covering part is not built yet, the table names the issue that
brings it, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - The platform maps registers from every Liberty it reads, and the kit
       has no flip-flop without reset, so a user's plain register becomes
       tumble_tdff_1 (101.61 um2 instead of a kit flip-flop and a tie cell)
       and is then frozen by dont_touch.
     - high
     - Every tumble cell stands in DONT_USE_CELLS by default in the flow
       include, and a user names the flip-flops that mapping may use
       (TUMBLE_MAP).
     - flow/tumble.mk, with the synthesis runs of tests/flow.test: plain and
       reset registers map onto kit flip-flops by default (flow-1), onto
       tumble_tdff_1 and tumble_tdfr_1 with TUMBLE_MAP (flow-2), and every
       register onto tumble_tdfr_1 with it alone (flow-3).
   * - DR-11
     - The floorplan's tie repair and timing repair run before
       POST_FLOORPLAN_TCL, and a resize checks dont_use only on the new cell,
       so a filter on a failing path became sg13g2_buf_1.
     - high
     - dont_touch stays in POST_SYNTH_TCL, after the same hook has given each
       tie-driven tumble input a tie cell of its own, made dont_touch.
     - flow/dont_touch.tcl as POST_SYNTH_TCL of flow/tumble.mk, with the
       floorplan runs of tests/flow.test: a filter on a failing path stays a
       filter (flow-7, flow-9), and with footprint matching off and the
       dont_touch step removed in a copy it becomes sg13g2_buf_1 (flow-10);
       with the platform's footprint matching it stays even then (flow-8). A
       tie-driven tumble input passes the floorplan on a tie cell of its own,
       dont_touch and on the rails (flow-11 to flow-13). On this OpenROAD the
       tie repair left dont_touch loads alone in a trial without the tie step,
       so ODB-1104 was not seen again.
   * - DR-12
     - Decap cells break M1.b, and on the platform's tracks, which miss the
       site grid, the pin access of the cells as drawn would take the block
       to about 19 minutes against 5.
     - high
     - Plain fill cells; the cells' pin-access time per instance at most
       twice that of the kit reference, with no pin short of the reference's
       access points.
     - The pin-access stage of CI (``make pins``, flow/pin_report.tcl, with
       tests/pins.test and the planted fault maj3_pins_crowded), with the
       table in datasheet section 10.2; plain fill cells in the block
       (flow/tumble.mk). The project's block is synthesised from RTL through
       flow/tumble.mk and routed on the platform's own tracks and global
       routing adjustment at a utilisation of 20% (flow/block/config.mk),
       and passes signoff's routed check; the block's stage time is in every
       closing note.
   * - DR-13
     - The injection bench drives CLK, D and RN from ideal sources, so a
       strike on the cell that drives a shared input (40 fC on a
       sg13g2_tiehi driving RN of tdfr_1 at ss) upsets all three copies
       while the count stays 0.
     - high
     - The datasheet gives the least charge on each shared input's driver
       that leaves Q wrong, for the kit drivers a user would choose, and
       states that the cell masks strikes inside it only.
     - Not built: the input-driver part of the injection bench comes with the
       issue "Strikes on the shared inputs of the flip-flops, and a filtered
       reset" (pending row release:bench:input_drivers).
   * - DR-14
     - signoff times a block at slow_1p08V_125C, typ_1p20V_25C and
       fast_1p32V_m40C, and the library had tt and ss at 25 C only, so the
       structures could not be signed off.
     - high
     - ``make corners`` characterises slow_1p08V_125C and fast_1p32V_m40C in
       release 1, and the structures are signed off after it, outside CI.
     - Not built: ``make corners`` and signoff/corners.toml (pending row
       release:program:corners).

4 Findings of the third plan review
===================================

A seeded random draw of faults that keep the function and remove the
hardening left five faults at 0 upsets in the injection bench, each joining
two copies at an inner node, and the plan added strikes at the clock edges.
The third round of the plan's design review found four faults in the change,
each shown with ngspice runs at ss on the extracted flip-flops. The table below gives each fault, its fix, and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - With D held at the complement, a rising edge makes Q take D, so a
       judge against the stored value counts every strike at that edge as an
       upset, and a join that leaves Q at the old value as held.
     - high
     - Each edge strike is judged against Q of the same deck without a
       strike, and rising and falling edges are counted apart.
     - benches/injection.tcl (``injection::judge_edge``), with its rows
       injection_*_rising_upsets and injection_*_falling_upsets at 0 on the
       correct cells; tests/injection.test, injection-edge-sim-1, shows on
       the extracted tdff_1 that Q without a strike takes D at the rising
       edge and keeps its value at the falling one.
   * - DR-16
     - A join of slave_b_p and slave_c_p drawn in the layout alone extracts
       as one net while the schematic lists both, so the bench stops on a
       missing struck node, and a crash is no catch.
     - high
     - The planted fault joins them in the schematic and the layout
       together, keeping one name.
     - The [[fault]] tdff_joined_slave_stack (tests/faults), which must fail
       spec:injection_tdff_1_upsets in signoff's faults check.
   * - DR-17
     - slave_out_x_n of tdfr_1 is the series node of NAND(s, RN), held at
       VSS while RN is inactive, and no clocked stage. Its join left Q right
       at every strike time around both edges.
     - medium
     - The plan no longer claims that the edge strikes close every survivor.
       A join there is a layout fault that lvs catches.
     - The case stays a listed miss in tests/cases/injection_joins.txt, run
       by ``make release`` (benches/joins.tcl), with the pending row
       review:tdfr_1:slave_out_join.
   * - DR-18
     - A window taken from each copy's clock-to-stage delays is not needed
       for the catch: the master join is caught from -300 to +200 ps around
       the rising edge, because the floating stack node is charged above
       VDD + abs(Vtp) after the edge.
     - medium
     - A fixed grid of strike starts at -150, -50 and +50 ps from the start
       of each CLK edge.
     - The edge strikes of benches/injection.tcl (tests/injection.test,
       injection-edge-3), and the cases of tests/cases/injection_joins.txt:
       the two joins of tdff_1 and the two slave joins of tdfr_1 are caught.

5 Faults found in the built views
=================================

The table below gives each fault found in the built views after they
landed, its fix, and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-19
     - tdfr_1 removal was taken after a CLK pulse in reset; from power-up or
       the steady reset state every copy took D at it.
     - high
     - The removal search started from the steady reset state (replaced
       by DR-22).
     - tests/removal.test, three reset states.
   * - DR-20
     - CLK to Q transitions at 0.001 pF were up to 2.1 ps long: a 10 ps step
       left their edges two or three time points.
     - low
     - Runs up to 0.005 pF step at most 5 ps.
     - tests/transition.test, 1 ps runs.
   * - DR-21
     - Unstated or too broad: the filter's pulse claim, its Verilog model,
       D's missing internal power, the fast-corner rejected-pulse failure.
     - low
     - Datasheet 4.1, 4.4, 8, README 1 and the corners row say so.
     - Text only, no check.
   * - DR-22
     - tdfr_1 removal was up to 16% short after RN fell from a running
       state, which leaves the keeper's n stack below VSS.
     - high
     - The removal search starts from the asserted start (datasheet 8).
     - tests/removal.test, six reset histories; tests/sequential.test.

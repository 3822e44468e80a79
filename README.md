# tumble

tumble is a library of triple-redundant standard cells for IHP SG13G2 at 1.2 V, with the radiation test structures built from them. A Tcl package for Magic draws every cell around transistors placed by the kit's own device generators (sg13_lv_nmos and sg13_lv_pmos), writes the cell's schematic, layout, GDS and LEF, and checks the result with the machine's sign-off command. The cells sit on the kit's CoreSite grid (0.48 um by 3.78 um) and abut sg13g2_stdcell in every flip.

## 1 Cells

The table below lists the cells that are built. The other cells of release 1 stand in signoff/pending until they are drawn.

| Cell | Function | Ports (SPICE order) | Size |
| --- | --- | --- | --- |
| tumble_maj3_1 | X = MAJ(A, B, C) | X A B C VDD VSS | 9 sites, 4.32 um by 3.78 um |
| tumble_tfilt_d1 | X = A, a single short pulse on A filtered out | X A VDD VSS | 15 sites, 7.20 um by 3.78 um |
| tumble_tdff_1 | Q takes D at the rising edge of CLK | Q CLK D VDD VSS | 59 sites, 28.32 um by 3.78 um |
| tumble_tdfr_1 | as tdff_1, with Q cleared while RN is low | Q CLK D RN VDD VSS | 68 sites, 32.64 um by 3.78 um |

tumble_maj3_1 is a mirror majority gate of ten transistors followed by an output inverter sized as the kit's _1 cells. tumble_tfilt_d1 is a delay line of two inverters, a C-element on A and the delayed A held by a weak keeper, and an output inverter, so a single pulse on A shorter than the longest rejected width of the datasheet's section 4.4 does not reach X. A train of shorter pulses with short gaps can reach X. tumble_tdff_1 holds three master-slave flip-flops, each with its own clock inverters, and votes their slave nodes to Q through a mirror majority gate and an output inverter. tumble_tdfr_1 adds an active-low asynchronous reset RN to every copy: the master keeper and the slave's output inverter become NAND gates with RN. The datasheet is doc/library.rst and the design review table is doc/design_review.rst.

## 2 Use

The package is loaded in Magic started with the project's rc, which sources the kit's ihp-sg13g2.magicrc under PDK_ROOT:

    magic -dnull -noconsole -rcfile tumble.magicrc
    % package require tumble
    % tumble::cell maj3 -drive 1 -dir build/cells

`tumble::cell` writes CELL.mag, CELL.spice (the schematic), CELL.lef and CELL.gds into the folder (default build/cells), and nothing at all when its input is wrong. The LEF takes its pin properties and antenna areas from Magic's `lef write` and its shapes from the GDS, through tcl/tumble/abstract.py in KLayout: each pin covers the whole Metal1 shape that carries its label, and OBS stands on Metal1, Metal2 and Metal3 only, with the gaps that no route or via could use filled.

A drawn cell becomes a library cell through `tumble::views`, which runs in tclsh or Magic from the project's root:

    tclsh
    % lappend auto_path tcl
    % package require tumble
    % tumble::views tumble_maj3_1

It extracts the cell with `signoff extract`, characterises it with ngspice at the corners of the specification (tt and ss, or those given with `-corners`), and writes build/lib/tumble_tt.lib and build/lib/tumble_ss.lib, the Verilog model build/verilog/CELL.v with delays from the tt Liberty, and a datasheet page build/doc/CELL.rst. The characteriser runs one single-threaded ngspice process for each arc of each cell and corner, as many at once as `nproc` gives or TUMBLE_JOBS sets, shows each cell and corner as it starts and ends with its count of runs done, and prints its runs and their time by kind of arc. `tclsh char/compare_liberty.tcl OLD.lib NEW.lib` gives the largest difference of every cell's delay, slew and constraint tables between two Liberty files.

A block of a user's own is built with the library through flow/tumble.mk, which an OpenROAD flow scripts design configuration on the ihp-sg13g2 platform includes after `make` has built the views:

    export DESIGN_NAME = top
    export PLATFORM    = ihp-sg13g2
    ...
    TUMBLE_MAP = tumble_tdfr_1
    include /path/to/tumble/flow/tumble.mk

The include adds the cells' LEF, GDS and tt Liberty from the project's build/ folder (TUMBLE_VIEWS), and puts every tumble cell in DONT_USE_CELLS, so synthesis and repair never take a TMR flip-flop for a plain register, a voter for ordinary logic or a filter for a buffer. Cells that the RTL instantiates by name stay. TUMBLE_MAP names the tumble flip-flops that synthesis may map registers onto: they leave the dont_use list, and the kit flip-flops that each replaces join it (tumble_tdfr_1 replaces sg13g2_dfrbp_1, _2 and sg13g2_dfrbpq_1, _2, so with it alone the plain registers become tumble_tdfr_1 with RN tied too). The include sets POST_SYNTH_TCL, PRE_CTS_TCL and POST_CTS_TCL to the library's hooks (flow/dont_touch.tcl, flow/clock_release.tcl and flow/clock_restore.tcl): right after synthesis each tie-driven input of a tumble cell gets a tie cell of its own and every tumble instance and those tie cells become dont_touch, before the floorplan's tie and timing repair; dont_touch is lifted from the flip-flops for the clock tree and set again after it. A design that needs hooks of its own must source these from them, and the include stops with an error when one is set already. FILL_CELLS is set to the plain fill cells, because the kit's decap cells break M1.b.

## 3 Build and test

The library is built with

    make

and the tests and sign-off are run with

    make ci

`make` draws every cell, extracts it, characterises it (`make views`) and writes the area report build/doc/area.rst (`make area`), which sets each cell beside its nearest construction of kit cells. `make test` runs the own tests (tcltest suites, among them flow runs of flow/tumble.mk to synthesis and the floorplan, and the Icarus tally bench). `make pins` places every row cell at the 7 site offsets of the ihp-sg13g2 platform's tracks in both flips, runs OpenROAD's pin access beside sg13g2_dfrbp_1 (for the flip-flops) and sg13g2_nand2_1 (for the others), and writes the access points of every pin at its worst placement and the CPU time per instance into build/doc/pin_access.rst; `make ci` runs it as a stage of its own, which fails when a cell has a pin with fewer access points than its reference's worst pin or more than twice its reference's time. `make block` writes the RTL of a register to register block of every row cell (`tumble::block`, build/block/tumble_block.v) and synthesises, places and routes it with OpenROAD flow scripts through flow/tumble.mk on the ihp-sg13g2 platform's own tracks and defaults (flow/block/config.mk), for signoff's routed check. Its registers map onto tumble_tdff_1 and tumble_tdfr_1 by TUMBLE_MAP, and every other row cell is instantiated by name. After routing each tumble instance's cell type is compared with the synthesised netlist. The committed views are lef/*.lef, lib/tumble_tt.lib, lib/tumble_ss.lib and verilog/*.v, and signoff holds each equal to the one just built. `make copy-views` copies the built views over them. `make release` runs `make ci`, then `make seu`, the joined-copy cases of tests/cases/injection_joins.txt against the injection bench (benches/joins.tcl), pin access at all eight row phases against the platform's tracks, and `signoff run --release -D edges=all`, which strikes every node at the clock edges and fails while signoff/pending holds a row. `make seu` finds the critical charge of every storage node of the flip-flops and the diffusion spacing of their copies, with the kit's sg13g2_dfrbp_1 as the reference, and writes doc/seu.rst and doc/spacing.rst; it is not part of `make ci`. The injection benches (benches/injection.tcl) are signoff benches, run by `signoff run`: every node is struck with the clock at rest, and in CI the series nodes of the clocked stages are struck around both clock edges as well.

## 4 Tools

The project needs these tools on PATH: Magic 8.3, Netgen, KLayout, ngspice, Icarus Verilog, Yosys, OpenROAD with OpenROAD flow scripts in FLOW_HOME, tclsh 8.6, GNU make, and `signoff`, the machine's sign-off command, which judges the cells with the kit's DRC and LVS decks and fresh simulations. PDK_ROOT must hold ihp-sg13g2.

Only a run of `signoff run signoff/tumble.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make ci` prints.

# The routed test block

The test block shows that every row cell of the library places and routes as a real block on `isthmus12t`. It is the datapath's own structural netlist, which `make datapath` writes from the bit-slice description into `build/datapath/isthmus_datapath.v`, beside a spare group of the row cells that the datapath does not use, in `flow/block.v`. That makes the routed block the third version of the datapath for the comparison, after the RTL and the tiled layout. Neither part is synthesised, because ABC can't map logic onto a library with no NAND or NOR (design review, first review, finding 1). `make block` reads both with Yosys, places and routes them with OpenROAD and streams the result to GDS with KLayout, and signoff's routed check then runs DRC and LVS on `build/block/6_final.gds`.

## Function

| port | direction | function | cells |
|---|---|---|---|
| A[7:0], B[7:0] | input | operands | |
| X[7:0] | output | A ^ B | the datapath |
| PAR | output | parity of A | the datapath |
| EQ | output | A == B | the datapath |
| GT | output | A > B, unsigned | the datapath |
| SPARE_A, SPARE_B | input | inputs of the spare group | |
| SPARE_X | output | SPARE_A ^ SPARE_B | xor2_2 |
| SPARE_E | output | !(SPARE_A ^ SPARE_B) | xnor2_2 |

The datapath note, section The bit-slice description, describes the datapath's rows and trees. It uses every row cell but xor2_2 and xnor2_2, which it would only use by mixing drive strengths between bits. The spare group holds those two, with ports of its own, and is left out of the comparison (second review, case 4). A unit test holds the spare group to exactly the row cells that the description leaves out.

Yosys only reads the two files and flattens them (`flow/read_block.tcl`). It splits the ports into single bits, so that the flat netlist needs no `assign` statements, and maps nothing. Every cell instance is marked to be kept before the netlist is cleaned, because each row's unused g or l gate has its output open and would otherwise be removed, although it is there as a load on purpose.

## Flow

`python -m isthmus_slice.block` runs the three tools in one run folder, `build/block` by default, and stops at the first that fails. OpenROAD runs `flow/block.tcl`, a plain Tcl script, with these steps.

1. Read the kit's technology LEF where it lies under `$PDK_ROOT` (`sky130_fd_sc_hd__nom.tlef`, for its layers and vias), then our site and cell LEF from `build/lef` and the committed tt Liberty.
2. Floorplan on `isthmus12t` at 45% utilisation. The core is a whole number of rows high and of met4 pitches wide, and its corner lies on the met3 and met4 grids, so that the tracks inside every cell fall on the block's tracks. The tracks of all six routing layers come from the template spec.
3. Place isthmus__tap_1 with `tapcell` at the template's tap distance of 15 um.
4. Check that every row cell that was read has an instance, and stop the build, naming the cells, if one has none. This runs before anything is placed, and leaves out fill_1, whose LEF class is CORE SPACER and which is only placed in step 6.
5. Join every instance's VPWR and VPB to the net VPWR, and its VGND and VNB to VGND, with OpenROAD's global connections. Build the supply grid: met1 rails on the cell rails, 1.6 um met4 straps every 13.8 um and met5 straps every 13.6 um, with the met5 straps as the VPWR and VGND pins. The block exposes no body port, since its taps tie the wells.
6. Place globally, place the pins on met2 and met3, place in detail, and fill every gap with isthmus__fill_1. Then check again that every row cell, fill_1 included, has an instance.
7. Route globally and in detail, on one thread with seed 42. Any violation that the detailed router leaves stops the build.
8. Write `6_final.odb`, `6_final.def` and `6_final.v`.

KLayout then reads the DEF with the technology and cell LEF and takes every cell's layout from its own GDS in `build/gds`, through the LEF's `FOREIGN` name. A cell whose GDS is missing comes through empty, and the stream stops with its name. The layer map is written into the run folder from the project's layer table.

fill_1 keeps the nwell and the implants continuous along each row, since a gap left open breaks the nwell (nwell.2a). It ties nothing, so the taps that `tapcell` places are the only ones in the block, and Magic's tap rule judges their spacing.

## Results

Two runs of `make block` at commit 31e1523, each on one OpenROAD thread and into a folder of its own, gave the same DEF, byte for byte, and these figures.

| item | value |
|---|---|
| logic cells | 31 a21oi_1, 8 xor2_1, 8 xnor2_1, 8 conb_1, 4 xor3_1, 1 inv_1, 1 buf_2, 1 xor2_2, 1 xnor2_2 |
| taps | 13 from tapcell |
| fill | 552 fill_1 |
| rows | 11 |
| core | 42.32 by 44.88 um |
| die | 51.52 by 53.04 um |
| signal wire | 1055 um, on met1 to met3 |
| wall time of `make block` | 23 s, the cells' GDS and LEF and the datapath's netlist and proof included |

The detailed router used to run on all cores, and on eight threads two runs gave different wires (972 and 978 um on the earlier block). On one thread with a fixed seed they repeat.

signoff's routed check, `signoff run signoff/isthmus.toml --only routed -j 1`, on the first of those blocks found all eleven row cells in it as now drawn, 610 devices matching in LVS, and no violation in Magic's full rules or the kit's KLayout deck. Magic's full rules include LU.2 and LU.3, the 15 um distance from diffusion to a tap of its well. fill_1 ties no well, so these rules judge the spacing that `tapcell` gives.

## Cuts in the cell abstracts

In the first routed runs, Magic found mcon.2 violations and KLayout found ct.1_b and ct.2 violations. In each, the router had dropped an L1M1 via on an output's li1 strip next to the cell's own mcon, which the LEF did not show. The LEF writer now puts every mcon and via cut of a cell into its OBS, and the same run is clean. The fault `cuts_left_out_of_lef` leaves the cuts out again and must fail signoff's routed check with mcon.2.

## Tests

`tests/test_block.py` proves with Yosys's SAT solver, through the same proof as the datapath's, that the two netlists on our Verilog cell models compute the functions in the table above, which are written out in `tests/cases/block/reference.v`. The proof covers X, PAR, EQ and GT and the spare group's two outputs. It must fail against a reference with the wrong polarity of SPARE_E, against one with GT = B > A, and against one with X, PAR or EQ inverted. signoff's LVS then ties the routed layout to that netlist. Two full runs of the block must give the same routed nets in their DEF, and every instance of the description and the spare group must be in the flat netlist. The tests also run the flow with the spare group's xnor2_2 taken out, and with it and the datapath's inv_1 taken out. Each must stop before placement and name exactly the missing cells. A run that fills its gaps with tap_1 instead must stop after the fill, before routing, and name fill_1. A missing netlist and a garbled one must fail too. The stream is tested on a hand-written DEF of two cells in `tests/cases/block/`, with both cells' GDS, with one missing, and with a missing DEF and garbled ones. One garbled DEF, a point with no closing parenthesis, is read by KLayout without complaint. It stays in as a listed miss (an expected failure), because the stream does not check DEF syntax itself.

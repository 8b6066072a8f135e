# The routed test block

The test block shows that every row cell of the library places and routes as a real block on `isthmus12t`. It is a small compare-and-parity circuit over two 8-bit inputs, written directly as a structural netlist of our cells in `flow/block.v` rather than synthesised, because ABC can't map logic onto a library with no NAND or NOR (design review, first review, finding 1). `make block` reads it with Yosys, places and routes it with OpenROAD and streams it to GDS with KLayout, and signoff's routed check then runs DRC and LVS on `build/block/6_final.gds`.

## Function

| port | direction | function | cells |
|---|---|---|---|
| A[7:0], B[7:0] | input | operands | |
| X[7:0] | output | A ^ B | one xor2_1 per bit in bits 0 to 3, one xor2_2 in bits 4 to 7 |
| E[7:0] | output | A[i] == B[i] | one xnor2_1 per bit in bits 0 to 3, one xnor2_2 in bits 4 to 7 |
| PAR | output | parity of A | a chain of eight xor2_1, seeded low by conb_1 |
| PAR_N | output | !PAR | inv_1 |
| PARB_N | output | odd-parity bit of B, !(^B) | a chain of eight xor2_1, seeded high by conb_1 |
| PAR_TREE | output | parity of A | two levels of xor3_1, the ninth input tied low by conb_1 |
| GT | output | A > B, unsigned | two a21oi_1 per bit in a ripple from bit 0 to bit 7, seeded low by conb_1, and buf_2 |

Each bit is one instance of the module `isthmus_block_bit`, which holds the six gates of that bit. Its parameter STRONG picks the drive-2 cells for X and E, and bits 4 to 7 set it. conb_1 ties the first input of both parity chains and of the compare's ripple, holds one input of every side term high and ties the ninth input of the xor3_1 tree low, so both of its outputs drive real gate inputs. The xor3_1 tree gives the parity of A a second time, in the two levels that the datapath will use.

The magnitude compare is the ripple of the plan. Each bit forms e = xnor2(A, B), which is also its E output, and a side term from an a21oi_1 whose A2 is tied high, so that it is NOR(e, SIDE). On even bits SIDE is B and the term is g = A & !B. On odd bits SIDE is A and the term is l = !A & B. A second a21oi_1 then gives the ripple, with no inverter in its path.

| bit | ripple output |
|---|---|
| even i | gtn[i] = !((e[i] & gt[i-1]) \| g[i]) |
| odd i | gt[i] = !((e[i] & gtn[i-1]) \| l[i]) |

gt[-1] is tied low, and buf_2 drives GT from gt[7]. GT's delay grows from bit 0 to bit 7 by design, since the plan keeps the ripple for the magnitude compare. Yosys only reads the netlist and flattens it (`flow/read_block.tcl`). It splits the ports into single bits, so that the flat netlist needs no `assign` statements, and maps nothing.

## Flow

`python -m isthmus_slice.block` runs the three tools in one run folder, `build/block` by default, and stops at the first that fails. OpenROAD runs `flow/block.tcl`, a plain Tcl script, with these steps.

1. Read the kit's technology LEF where it lies under `$PDK_ROOT` (`sky130_fd_sc_hd__nom.tlef`, for its layers and vias), then our site and cell LEF from `build/lef` and the committed tt Liberty.
2. Floorplan on `isthmus12t` at 45% utilisation. The core is a whole number of rows high and of met4 pitches wide, and its corner lies on the met3 and met4 grids, so that the tracks inside every cell fall on the block's tracks. The tracks of all six routing layers come from the template spec.
3. Place isthmus__tap_1 with `tapcell` at the template's tap distance of 15 um.
4. Check that every row cell that was read has an instance, and stop the build, naming the cells, if one has none. This runs before anything is placed, and leaves out fill_1, whose LEF class is CORE SPACER and which is only placed in step 6.
5. Join every instance's VPWR and VPB to the net VPWR, and its VGND and VNB to VGND, with OpenROAD's global connections. Build the supply grid: met1 rails on the cell rails, 1.6 um met4 straps every 13.8 um and met5 straps every 13.6 um, with the met5 straps as the VPWR and VGND pins. The block exposes no body port, since its taps tie the wells.
6. Place globally, place the pins on met2 and met3, place in detail, and fill every gap with isthmus__fill_1. Then check again that every row cell, fill_1 included, has an instance.
7. Route globally and in detail, with seed 42. Any violation that the detailed router leaves stops the build.
8. Write `6_final.odb`, `6_final.def` and `6_final.v`.

KLayout then reads the DEF with the technology and cell LEF and takes every cell's layout from its own GDS in `build/gds`, through the LEF's `FOREIGN` name. A cell whose GDS is missing comes through empty, and the stream stops with its name. The layer map is written into the run folder from the project's layer table.

fill_1 keeps the nwell and the implants continuous along each row, since a gap left open breaks the nwell (nwell.2a). It ties nothing, so the taps that `tapcell` places are the only ones in the block, and Magic's tap rule judges their spacing.

## Results

A run of `python -m isthmus_slice.block` on 2026-12-20, on 8 cores and into a folder of its own, gave these figures.

| item | value |
|---|---|
| logic cells | 24 xor2_1, 16 a21oi_1, 8 xnor2_1, 1 inv_1, 1 conb_1, 1 buf_2 |
| taps | 11 from tapcell |
| fill | 393 fill_1 |
| rows | 9 |
| core | 36.80 by 36.72 um |
| die | 46.00 by 44.88 um |
| signal wire | 972 um, on met1 to met3 |
| wall time, read to stream | 9.0 s |

The detailed router runs on 8 threads and does not give the same wires every time. The block that `make test` built on the same day had the same cells, rows and core, and 978 um of signal wire.

signoff's routed check on the block of that `make test` run found all eight row cells in it as now drawn, 426 devices matching in LVS, and no violation in Magic's full rules or the kit's KLayout deck. Magic's full rules include LU.2 and LU.3, the 15 um distance from diffusion to a tap of its well. fill_1 ties no well, so these rules now judge the spacing that `tapcell` gives.

## Cuts in the cell abstracts

In the first routed runs, Magic found mcon.2 violations and KLayout found ct.1_b and ct.2 violations. In each, the router had dropped an L1M1 via on an output's li1 strip next to the cell's own mcon, which the LEF did not show. The LEF writer now puts every mcon and via cut of a cell into its OBS, and the same run is clean. The fault `cuts_left_out_of_lef` leaves the cuts out again and must fail signoff's routed check with mcon.2.

## Tests

`tests/test_block.py` proves with Yosys's SAT solver that the netlist, on our Verilog cell models, computes the functions in the table above, which are written out in `tests/cases/block/reference.v`, PAR_TREE among them. The same proof must fail against a reference with the wrong polarity of PARB_N, and against one with GT = B > A. signoff's LVS then ties the routed layout to that netlist. The tests also run the flow on the block's netlist with inv_1 taken out, and with conb_1 and inv_1 taken out. Each must stop before placement and name exactly the missing cells. A run that fills its gaps with tap_1 instead must stop after the fill, before routing, and name fill_1. A missing netlist and a garbled one must fail too. The stream is tested on a hand-written DEF of two cells in `tests/cases/block/`, with both cells' GDS, with one missing, and with a missing DEF and garbled ones. One garbled DEF, a point with no closing parenthesis, is read by KLayout without complaint. It stays in as a listed miss (an expected failure), because the stream does not check DEF syntax itself.

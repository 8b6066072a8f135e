# The datapath

The datapath compares two 8-bit words A and B bit by bit. It gives X = A ^ B, the parity of A (PAR), A == B (EQ) and A > B, unsigned (GT), with one row of cells per bit. It exists in three versions that we compare later: the RTL, `rtl/compare_parity.v`, which the hd flow will synthesise, the structural netlist of our cells, which the tiler lays out and which the routed test block places and routes, and the tiled layout. This note covers the RTL and its testbench, the bit-slice description, the netlist written from it, the proof that the netlist equals the RTL, the tiled macro and the bits bench, which measures every bit's delays after extraction.

| port | direction | function |
|---|---|---|
| A[7:0], B[7:0] | input | operands |
| X[7:0] | output | A ^ B |
| PAR | output | parity of A, high when A has an odd number of ones |
| EQ | output | A == B |
| GT | output | A > B, unsigned |

## RTL and testbench

`compare_parity` has one parameter, WIDTH, 8 by default, because 16- and 32-bit slices are planned. It is four continuous assignments and reads in Yosys as it is.

`rtl/compare_parity_tb.v` applies every one of the 65,536 pairs of 8-bit inputs and checks all four outputs against a reference that it computes another way. The reference walks the bits from the top down. X is set bit by bit from a comparison of the two bits, PAR is toggled for every one in A, and the first bit in which A and B differ decides EQ and GT. The bench prints the number of vectors and of mismatches, and ends with `$fatal` on any mismatch or when it did not run every vector. `make rtl` compiles it with Icarus Verilog and runs it through `python -m isthmus_slice.datapath testbench`, which reads the summary line and fails when the line is missing or repeated, when the bench ran fewer than 65,536 vectors, on any mismatch and on any exit code but zero.

## The bit-slice description

`src/isthmus_slice/datapath/slice.py` lists, for each bit row, the cells in their order along the row and the net on every pin. The structural netlist, the tiler's placement and the macro's LVS schematic are all written from it, never from a layout. Every row starts with the same six cells.

| order | instance | cell | function |
|---|---|---|---|
| 1 | difference | xor2_1 | X[i] = A[i] ^ B[i], driving only its port |
| 2 | equal | xnor2_1 | e[i] = !(A[i] ^ B[i]) |
| 3 | tie | conb_1 | high[i] and low[i] for the row |
| 4 | g | a21oi_1, A2 high | g[i] = NOR(e[i], B[i]) = A[i] & !B[i] |
| 5 | l | a21oi_1, A2 high | l[i] = NOR(e[i], A[i]) = !A[i] & B[i] |
| 6 | ripple | a21oi_1 | the magnitude compare's stage for bit i |

The compare ripples from bit 0 to bit 7 in stages of alternating polarity, so no inverter sits in its path, and gt[-1] is low[0] of row 0.

| bit | ripple stage |
|---|---|
| even i | gtn[i] = !((e[i] & gt[i-1]) \| g[i]) |
| odd i | gt[i] = !((e[i] & gtn[i-1]) \| l[i]) |

Even rows use g and odd rows use l, but every row places both, and the one that the row does not use has its output left open. That way A[i] and B[i] see the same cells in every row (second review, case 3). In every row, A[i] drives xor2_1 pin A, xnor2_1 pin A, a21oi_1 pin B1 of l and one input of an xor3_1, and B[i] drives xor2_1 pin B, xnor2_1 pin B and a21oi_1 pin B1 of g. B has no path to PAR.

An a21oi_1 with B1 held low is a NAND2 of A1 and A2, and with A2 held high it is a NOR2 of A1 and B1, so the equality tree uses the same cell as the side terms. Each tree cell takes its ties from the conb_1 of its own row.

### Tree cells

The trees are split over the rows so that each cell sits in or beside the rows of its inputs, which keeps the met2 straps between rows short. The four xor3_1, at 30 sites the widest cell, go to four different rows, and the smaller cells fill the other four.

| row | instance | cell | inputs, by pin | why this row |
|---|---|---|---|---|
| 0 | equal_nand | a21oi_1 as NAND2 | A1 e[0], A2 e[1], B1 low | the row of its first input, next to the row of the second |
| 1 | parity_low | xor3_1 | A A[0], B A[1], C A[2] | the middle of bits 0 to 2 |
| 2 | equal_nand | a21oi_1 as NAND2 | A1 e[2], A2 e[3], B1 low | the row of its first input |
| 2 | equal_nor | a21oi_1 as NOR2 | A1 equal_nand[0], A2 high, B1 equal_nand[1] | between the rows of its two NAND2s, 0 and 2 |
| 3 | parity_top | xor3_1 | A parity[0], B parity[1], C parity[2] | next to row 4, the middle of rows 1, 4 and 7, which holds an xor3_1 already |
| 4 | parity_middle | xor3_1 | A A[3], B A[4], C A[5] | the middle of bits 3 to 5 |
| 5 | equal_nand | a21oi_1 as NAND2 | A1 e[4], A2 e[5], B1 low | the row of its second input, since row 4 holds an xor3_1 |
| 5 | equal_top | a21oi_1 as NAND2 | A1 equal_nor[0], A2 equal_nor[1], B1 low | between rows 2 and 6, which hold the two NOR2s |
| 5 | equal_out | inv_1 | A equal_n | beside equal_top, which drives only it |
| 6 | equal_nand | a21oi_1 as NAND2 | A1 e[6], A2 e[7], B1 low | the row of its first input |
| 6 | equal_nor | a21oi_1 as NOR2 | A1 equal_nand[2], A2 high, B1 equal_nand[3] | the row of its second NAND2, next to the first |
| 6 | greater | buf_2 | A gt[7] | one row below gt[7], because row 7 holds an xor3_1 and row 6 has room |
| 7 | parity_high | xor3_1 | A A[6], B A[7], C low | the row of bit 7, next to bit 6 |

With these cells, rows 1, 3, 4 and 7 are 63 sites wide, row 6 48, row 5 46, row 2 43 and row 0 38.

Every bit passes the same number of stages to each output. To PAR, A[i] passes two xor3_1, entering the first on the pin in the table and the top one on A for bits 0 to 2, B for bits 3 to 5 and C for bits 6 and 7. xor3_1 is drawn so that its three inputs see the same stacks, so the pin changes little. To EQ, e[i] passes a NAND2, a NOR2, a NAND2 and inv_1. It enters its first NAND2 on A1 for even bits and A2 for odd bits, the NOR2 on A1 for bits 0, 1, 4 and 5 and on B1 for bits 2, 3, 6 and 7, and the last NAND2 on A1 for bits 0 to 3 and A2 for bits 4 to 7. These are unlike a21oi_1 pins, which the eq_skew row of the specification is there to measure. GT ripples by design, and buf_2 drives it from gt[7].

### Checks

The description is checked before anything is written from it, and a description that fails writes nothing.

| check | fails on |
|---|---|
| pins | a cell that the slice does not know, a pin that its cell does not have, an input pin with no net |
| drivers | a net with no driver or with more than one, counting the input ports as drivers |
| input loads | a row whose A[i] or B[i] drives other cells or pins than A[0] or B[0] does, with xor3_1's three inputs taken as one |

## The structural netlist and its proof

`make datapath` writes `build/datapath/isthmus_datapath.v` from the description with `python -m isthmus_slice.datapath netlist`, and then proves it equal to the RTL. Its header says that it is generated and by what. Its instances are named by row, such as `bit3_ripple`, in the rows' order.

The proof, `src/isthmus_slice/equivalence.py`, reads our cells' Verilog models from `verilog/`, the netlist and the RTL at WIDTH = 8 into Yosys, builds a miter of the two with `miter -equiv` and proves with `sat -verify` that no input makes any output differ. The routed block's proof uses the same code. It passes only on Yosys's exit code of zero and its line for a proof with no counterexample. A counterexample fails it, and any other end, such as a missing file, a garbled netlist, a port that the other side lacks, a crash or a run with no verdict, is an error that fails it too. In the run of `make datapath` at commit 31e1523 the proof passed on all four outputs.

## Tests

`tests/test_datapath.py` holds the tests. The description passes its own checks, and each check fails on a case that breaks it: two cells driving one net, a net with no driver, a cell driving an input port, an open or missing input pin, an unknown pin, an even row without its unused l gate, a first row whose B[0] drives another pin than the other rows, and an xor3_1 input moved from A[5] to A[6]. A bit entering its xor3_1 on another of the three inputs passes. The testbench passes on the RTL with 65,536 vectors and no mismatch, and must fail on the fault `rtl_gt_or_equal`, in which GT is A >= B, with 256 mismatches. A bench that runs no vector, garbled RTL, a missing Icarus and a missing or garbled summary line fail too. The proof passes on the netlist and must fail against the RTL with A and B exchanged in GT (`rtl_gt_exchanged`) and on the netlist with one xor3_1 input moved to another bit (`parity_input_moved`). A missing or garbled netlist, a netlist without GT, a missing Yosys, a Yosys run with no verdict and one that crashes are errors. The three faults are patches in `tests/faults/` that the tests apply to copies.

## The tiled macro

`make datapath` tiles the description into the macro `isthmus_datapath` with `python -m isthmus_slice.datapath tile`, after the netlist and its proof. The tiler places bit i in row i, bit 0 at the bottom, and mirrors every odd row so that each row shares a rail with the row below. Each row runs from an isthmus__tap_1 to an isthmus__tap_1, with the cells in the order of the description. A tap goes in wherever the next cell would end farther than the template's tap distance (15 um) from the last tap, and fill_1 brings every row to the length of the longest. Two fill sites follow each of the six cells that every row holds, because the router found no way through the rows without them (see "Wiring" below). All four xor3_1 rows come out the same length, and the others end in fill.

| figure | value |
|---|---|
| size | 36.34 by 33.12 um, 1203.6 um2 |
| instances | 266, of which 61 are logic cells and 205 taps and fill |
| transistors | 578 |
| signal nets | 74, routed in 46 passes |
| tiler's wall time | 66.5 s on one thread |

These are the figures of the tiler run of 2026-12-21 that built the committed LEF. The transistor count agrees with a hand count (per row 10 + 10 + 2 + 3 x 6, then 4 x 52 for the xor3_1, 7 x 6 for the tree's a21oi_1, 2 for inv_1 and 6 for buf_2), and `tests/test_tiler.py` repeats that count. A second run gave the same LEF and DEF byte for byte.

The macro sits 0.24 um above its origin, so that the half rails at its bottom and top lie inside its outline.

### Ports

| port | layer | edge | row and track |
|---|---|---|---|
| A[i] | met1 | west | row i, track 9 |
| B[i] | met1 | west | row i, track 10 |
| X[i] | met1 | east | row i, track 1 |
| PAR | met1 | east | row 3, track 2 |
| EQ | met1 | east | row 5, track 2 |
| GT | met1 | east | row 6, track 2 |
| VGND | met2 strap and met1 rails | west | over the first tap of every row |
| VPWR | met2 strap and met1 rails | east | over the last tap of every row |

Tracks count from a row's VGND rail, so a mirrored row counts them from its top. A[i] and B[i] come in on tracks that xor2_1, xnor2_1 and a21oi_1 leave free of met1, and every row places the same six cells first, so the two inputs see nearly the same wires in every row. X[i] leaves on the first track because xor3_1 leaves part of that track free too.

The macro joins its rails itself. A met2 strap 0.3 um wide runs the height of the macro over the first taps, with a via1 on each VGND rail, and another over the last taps with a via1 on each VPWR rail. The macro thus works without a router's power grid (second review, case 2). Both straps are the macro's VGND and VPWR pins, with the rails.

### Wiring

The router (`src/isthmus_slice/datapath/router.py`) works on the crossings of the template's tracks: the vertical tracks every 0.46 um and the horizontal tracks every 0.34 um, which line up in every row because a mirrored row's tracks fall on the same heights. met1 runs along the horizontal tracks and met2 along the vertical ones, joined by via1 with the kit's enclosures (a met1 pad of 0.32 by 0.26 um and a met2 pad of 0.26 by 0.32 um). A met1 wire or pad may lie on a track only where it keeps the kit's 0.14 um from the cells' own met1 and rails, and met2 keeps clear of the supply straps and of any met2 that a cell draws. Every pin of the description gets a landing first. The landing is a via1 on a vertical track, reached from an input's li1 pad through an mcon at the crossing, from an output's li1 through an mcon half a site to the side, or from a pin's met1 directly. A landing is taken only if its met1 keeps the kit's space to the rest of the cell and its mcon the kit's mcon space.

Nets are then routed longest first. Each joins its pins one by one, the nearest first, to the tree that grows from its first pin or port, with an A* search that costs a via as much as about two pitches of wire. Two nets may want the same node. On each pass every net is routed again, a node that another net holds costs more, and a node that has been shared on earlier passes costs more still, as in PathFinder. Routing ends on the first pass with nothing shared. Two via pads one track apart are only 0.08 um apart, and a via pad comes within 0.11 um of met2 one track away, so neither is allowed between two nets. Within one net, the gap is filled with metal instead.

The cells' met1 leaves only three or four of a row's ten horizontal tracks free over xor2_1, xnor2_1 and a21oi_1, and almost none over xor3_1. So met2 also runs along the rows where met1 is full, at three times the cost of met1, and each pin reaches its met1 track through a short piece of met2. The plan kept met2 to the vertical tracks and the wires inside a row to li1 and met1, so `signoff/pending` keeps this open as `datapath:row_wiring`. In the run above, the signal wires were 826.6 um of met1, 457.0 um of met2 along the vertical tracks and 200.6 um of met2 along the rows, with 265 vias and 197 pin landings. In scratch runs on 2026-12-21 with one fill site after each cell instead of two, the router still had four to seven shared nodes after 80 passes in each of five settings of the costs. With met2 kept to the vertical tracks, three scratch runs had not finished after 20 minutes and were stopped.

### Views

The tiler writes four files into `build/datapath/`.

| file | what it holds |
|---|---|
| isthmus_datapath.gds | the cells' GDS as subcells, placed, with the wires, vias, straps, pins and labels in the top cell |
| isthmus_datapath.def | the rows, the placement as FIXED components, the pins, the straps as special nets, and every signal net's wires and vias on li1, met1 and met2 |
| isthmus_datapath.lef | the abstract, CLASS BLOCK, with the ports, VGND and VPWR on their metal and an obstruction over the rest of li1, met1 and met2 |
| isthmus_datapath.cdl | the schematic |

The GDS and the DEF are built only. The LEF is committed in `lef/` and compared with the one just built by a `[[rebuilt]]` pair, and `make views` copies it over. The DEF names its two vias in a VIAS section of its own, so that it reads with any technology LEF that has the kit's layers. `python -m isthmus_slice.datapath readback` reads the DEF into OpenROAD with the kit's technology LEF and our cells' abstracts, and fails unless OpenROAD finds every placed instance, every net of the description with wires, and VGND and VPWR with their special wires. In the run above it found 266 instances and 76 nets, all routed.

The schematic is written from the description and the placement, never from the layout. Every instance's VPB and VNB join VPWR and VGND, because the macro taps its own wells, and the macro exposes only its ports, VGND and VPWR. It labels no VPB or VNB.

### Sign-off and checks

`signoff/isthmus.toml` lists the macro as a cell with `row = false` and `parasitics = "rc"`, so that `signoff run` takes it through drc, lvs, pex and lef. In a scratch run of those four checks on the macro on 2026-12-21, all four passed: no violation in DRC, 578 devices and 29 ports matched in LVS, the ports in the LEF's order, every piece of metal under a PIN or an OBS, and an extraction with 4180 resistors and 488.1 fF of wiring. signoff's logic check cannot simulate the macro. After its transient it asks ngspice for v(eq) and v(gt), and eq and gt are ngspice's comparison operators, so that line stops with a syntax error (a scratch run on 2026-12-21, at both corners). The bits bench therefore stands in for it (`bench` and `reason` in the macro's `[[cell]]`), and its binding rows fail when an edge that should reach an output does not. The macro's Verilog, `rtl/isthmus_datapath.v`, is a behavioural model that `make datapath` proves equal to the RTL as it does the structural netlist.

`make rules`, the Magic DRC tool (hierarchical against flattened) and the GDS round trip take the macro too. In their runs on the macro on 2026-12-21, our rule check found it clean, the Magic DRC runs agreed on no error tile (7.4 s hierarchical and 5.8 s flattened), and the round trip came back unchanged on diff, tap, poly, li1 and met1.

That Magic DRC run first failed on the macro, because Magic lists the cells of `drc listall count` in no fixed order, and our tool took two lists of equal counts in another order for counts that still changed. The tool now sorts the lists before it compares them.

The fault `strap_moved` is a patch to the tiler that draws the met2 of gt[3], bit 3's ripple output to bit 4, one vertical track to the right of its vias. signoff applies it to a copy of the project, tiles again and must see LVS of the macro fail.

`tests/test_tiler.py` builds the macro from freshly drawn cells and checks that every row runs from a tap to a tap at one length with no cell farther than the tap distance from a tap, that each row holds its bit in the order of the description, that odd rows are mirrored, that the schematic joins every body to its rail and follows the description, that the LEF is a block with each input on the west edge and each X[i] on the east edge within its row, and that OpenROAD reads the DEF back complete. Its other cases check a tap just inside and just past the tap distance, a garbled, cut or incomplete OpenROAD read, a missing OpenROAD or DEF, a missing or garbled cell abstract, two nets that must negotiate a node, a net with no way through, via pads of two nets one track apart in either order, met2 beside another net's via pad, met2 near a cell's own met2, and a pin that no landing can reach.

## The bits bench

The bench "bits" measures the delay of every bit to every output on the macro's netlist that signoff extracts with resistance and capacitance, at both corners. It is a command bench, `benches/bits.py`, which runs `python -m isthmus_slice.datapath.bits` under signoff. Every input of the macro is driven through its own isthmus__buf_2, whose input gets the specification's 50 ps ramp (20% to 80%), and every output carries 10 fF. A row that loads its A[i] or B[i] more than another row therefore shows it in the delay (second review, case 3). Delays run from the 50% point of the driver's input to the 50% point of the output.

Each bit runs in an ngspice session of its own, from its operating point with every input low, four sessions at a time. The bit under test then takes four edges, a window apart, while every other bit of A and B stays low. So for EQ every other bit is equal, and for GT every higher bit is.

| edge | held | X[i] | PAR | EQ | GT |
|---|---|---|---|---|---|
| A[i] rises | B[i] low | rise | rise | fall | rise |
| B[i] rises | A[i] high | fall | | rise | fall |
| B[i] falls | A[i] high | rise | | fall | rise |
| A[i] falls | B[i] low | fall | fall | rise | fall |

B has no path to PAR, and the bench takes no delay there rather than a zero. The window is 2.5 ns at tt and 4 ns at ss, because GT from bit 0 ripples through all eight stages in about 1.7 ns at tt and 2.6 ns at ss. The largest time step is 10 ps. In scratch runs of bit 3 at tt, its delays came within 0.18 ps on X, 0.17 ps on PAR, 0.41 ps on EQ and 0.75 ps on GT of those at 5 ps, in half the time, while at 25 ps they moved by up to 1.3 ps on X and 4.1 ps on GT.

The delays depend on what came before each edge. In scratch runs on 2026-12-21 we timed each of the four edges of bits 0 and 7 at tt in a transient of its own, started from the operating point of the state before it, on the netlist of the bench run of that day. X moved by at most 1.9 ps, but A[i] falling to PAR came 35.6 ps (bit 0) and 35.1 ps (bit 7) slower than in the bench, B[i] to EQ falling 15.8 and 16.0 ps slower, and GT up to 26.0 ps slower. The operating point puts every node that an off transistor isolates at the level that leakage gives it, while in the bench those nodes still hold the charge of earlier edges. The bench therefore stays as it is, with its four edges a window apart in one transient, and the skew figures hold for edges that come a window after the one before. Those runs were meant to save time and saved none, because the operating points and resets of the macro cost as much as the windows they cut.

### Figures

| figure | definition | limit |
|---|---|---|
| x_skew_ps | for each of A[i] and B[i] and each edge of X[i], the slowest bit less the fastest, and then the widest of the four | 5 ps |
| x_imbalance_pct | for each bit, the difference between the worst X[i] rise and the worst X[i] fall over A[i] and B[i], over their mean, and then the worst bit | 15% |
| par_skew_ps | as x_skew_ps, from A[i] to PAR | 10 ps |
| eq_skew_ps | as x_skew_ps, to EQ | 10 ps |
| gt_ripple_ps | as x_skew_ps, to GT, printed as the ripple's structural skew | none |

For each output the bench also prints the slowest and the fastest bit of its widest spread with their delays, and it writes every delay into `bits.csv` in its run folder. A delay that is missing, not a number or not positive fails the bench. `python -m isthmus_slice.datapath.bits report` turns the tables of both corners into `doc/bits.md`, a table per output with every bit's delays.

### Results

In the bench runs of 2026-12-21, `signoff sim signoff/isthmus.toml bits` once for each corner on the macro that commit 4988985 builds, the figures were these. The two runs took 5.5 min at tt and 7.2 min at ss side by side, four sessions each on 8 cores. `doc/bits.md` holds every bit's delays from the same runs.

| figure | tt_025C_1v80 | ss_100C_1v60 | limit |
|---|---|---|---|
| x_skew_ps | 19.9 | 30.2 | 5 ps |
| x_imbalance_pct | 13.0 | 7.6 | 15% |
| par_skew_ps | 11.5 | 17.6 | 10 ps |
| eq_skew_ps | 94.6 | 154.3 | 10 ps |
| gt_ripple_ps | 1268.0 | 1898.2 | none |

x_balance is met at both corners, with bit 4 the least balanced. The three skew rows are not, and `signoff/pending` keeps each with its figures and the stage that makes it.

X[i] is slowest in bit 3 and fastest in bit 0 at both corners, from B[i]. The stage is X[i]'s wire. In the xor3_1 rows (1, 3, 4 and 7), xor3_1 leaves its own row no free met1 track, so X[i] leaves through the row beside it. Its extracted capacitance is 8.9 to 9.8 fF in those rows and 7.5 to 8.5 fF in the others, and xor2_1 slows by about 8 ps a fF at 10 fF.

PAR is slowest from bit 7 and fastest from bit 3. The stage is the driver's load. A[i] runs to an xor3_1 as well as to its own row's cells, and its extracted capacitance runs from 13.7 fF on A[3] and A[4] to 15.4 fF on A[7] and 16.4 fF on A[2]. The same load makes every A[i] to X[i] delay 100 to 180 ps longer than B[i]'s.

EQ is slowest from bit 1 and fastest from bit 6, and its spread is the largest. The stage is the equality tree. Bits 0 to 3 pass equal_nand[0] or [1] and then equal_nor[0], whose wires climb from rows 0 and 2 to row 5, while bits 4 to 7 stay within rows 5 and 6. The tree also enters its a21oi_1 on unlike pins, A1 or A2 at the first NAND2, A1 or B1 at the NOR2 and A1 or A2 at the last NAND2.

GT ripples from bit 0 upwards, 1766.8 ps from bit 0 and 498.7 ps from bit 7 at tt.

### The second simulation

`make bitscheck` checks the bench's X figures at tt with a second ngspice run, written apart from the bench in `src/isthmus_slice/datapath/bits_check.py`, with a deck of its own and a reader of its own. It reads the slowest and the fastest bit of the bench's widest X spread from the bench's run folder, and simulates those two bits again on the netlist that the bench used (`cells.spice` in that folder), in the bench's conditions. ngspice writes the driver inputs and X[i] as waveforms, and the check finds the 50% crossings itself by interpolating between time points. It fails when a delay differs from the bench's by more than 0.5 ps plus 0.5%, when either bit's imbalance differs by more than one percentage point, or when the skew between the two bits differs from the bench's x_skew_ps by more than 0.5 ps plus 10%. A skew twice the bench's, or a rise and a fall swapped, breaks those bounds, and the tests hold it to both.

In its run of 2026-12-21 on the tt bench run above, the check simulated bits 3 and 0 and found an X skew of 19.92 ps between them, as the bench did, with each of their eight delays within 0.05 ps of the bench's. The two sessions took 3 min side by side. A tighter agreement than the tolerances is to be expected, since both runs simulate the same netlist in the same conditions and at the same step, and differ in how the decks are written and how the crossings are found.

### Tests

`tests/test_bits.py` checks that every bit has its fourteen delays once and B none to PAR, that each measure starts on its input's edge and ends on its output's, that only the bit under test moves and every input has its driver, and that a netlist without the driver or the macro is an error. The figures pick the slowest bit with bit 0 slowest and with bit 7 slowest, and the worst imbalance with bit 1 and with bit 6 worst. A skew just past each limit reads past it, a swapped rise and fall shows in the bit's worst rise and fall, and a missing, negative or garbled delay fails. For the second simulation, a run that matches the bench agrees, a skew twice the bench's disagrees, a delay just inside and just past the tolerance agrees and disagrees, rise and fall swapped in either bit disagree, and a bench folder without its figures or with a garbled table, garbled or short waveforms and a missing crossing are errors.

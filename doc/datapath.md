# The datapath

The datapath compares two 8-bit words A and B bit by bit. It gives X = A ^ B, the parity of A (PAR), A == B (EQ) and A > B, unsigned (GT), with one row of cells per bit. It exists in three versions that we compare later: the RTL, `rtl/compare_parity.v`, which the hd flow will synthesise, the structural netlist of our cells, which the tiler lays out and which the routed test block places and routes, and the tiled layout. This note covers the RTL and its testbench, the bit-slice description, the netlist written from it and the proof that the netlist equals the RTL. The tiler is not built yet.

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

`src/isthmus_slice/datapath/slice.py` lists, for each bit row, the cells in their order along the row and the net on every pin. The structural netlist is written from it, and the tiler and the datapath's LVS schematic are to be written from it too, never from a layout. Every row starts with the same six cells.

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

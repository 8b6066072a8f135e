# isthmus-slice

isthmus-slice draws `isthmus`, a 12-track standard-cell library for the SkyWater sky130A process, and from it an 8-bit bit-sliced compare-and-parity datapath (X = A ^ B, the parity of A, A == B and A > B) with one row of cells per bit. The same RTL is also built on the kit's sky130_fd_sc_hd cells so that the two versions can be compared after extraction. The datapath is meant for shuttle teams who need bus comparators and parity with the same delay on every bit.

Every cell sits on the site `isthmus12t`, 0.46 um wide and 4.08 um tall (12 tracks of 0.34 um). Each cell has a hand-written CDL schematic in `cells/` and a Python generator in `src/isthmus_slice/cells/` that draws it on the template's grids. The template spec, `template/isthmus12t.toml`, holds every number of the template, and the generators, the LEF writer and the tiler read it from there. The template and the sizing sweep that fixed its bands are described in `doc/template.md`.

## Cells

| cell | function | sites | state |
|---|---|---|---|
| isthmus__inv_1 | Y = !A | 3 | drawn, clean in DRC, LVS and abutment, characterised |
| isthmus__tap_1 | ties the nwell to VPWR and the substrate to VGND | 1 | drawn, clean in DRC, LVS and abutment, in the Liberty with its area |
| isthmus__conb_1 | HI = 1, LO = 0 | 4 | drawn, clean in DRC, LVS and abutment, characterised; one site wider than the kit's |
| isthmus__xor2_1 | X = A ^ B | 7 | drawn, clean in DRC, LVS and abutment, characterised |
| isthmus__xnor2_1 | Y = !(A ^ B) | 7 | drawn, clean in DRC, LVS and abutment, characterised |
| isthmus__a21oi_1 | Y = !((A1 & A2) \| B1) | 5 | drawn, clean in DRC, LVS and abutment, characterised; one site wider than the kit's |
| isthmus__buf_2 | X = A | 5 | drawn, clean in DRC, LVS and abutment, characterised; one site wider than the kit's |
| isthmus__fill_1 | no device | 1 | drawn, clean in DRC, LVS and abutment, in the Liberty with its area |
| isthmus__xor2_2 | X = A ^ B | 10 | drawn, clean in DRC, LVS and abutment, characterised |
| isthmus__xnor2_2 | Y = !(A ^ B) | 10 | drawn, clean in DRC, LVS and abutment, characterised |
| isthmus__xor3_1 | X = A ^ B ^ C, with the same delay from each input | 30 | drawn, clean in DRC, LVS and abutment, characterised; eleven sites wider than the kit's |

Each CDL file states its cell's topology and transistor sizes. Every cell but the tap has the body ports VPB (the nwell) and VNB (the substrate) beside VPWR and VGND, as the kit's cells do, in its CDL, layout labels, LEF, Liberty and Verilog. The tap joins the nwell to VPWR and the substrate to VGND, and a block joins its cells' body ports to the rails. The core cells of the plan are all drawn. nand2_1 and nor2_1, which would let Yosys map onto the library, are not, and `signoff/pending` lists them with everything else that is open.

xor3_1 is a complex XNOR3 gate between input inverters and an output inverter, whose netlist maps onto itself when the inputs are renamed A to B to C to A, so that each input sees the same stacks as the others. Its wiring is laid out so that each input couples alike to the gate's inner node. `doc/template.md` describes the circuit, the layout and how the spread between its inputs came down after extraction.

## Datapath

`rtl/compare_parity.v` is the datapath's RTL, with the word width as the parameter WIDTH, 8 by default. Its testbench, `rtl/compare_parity_tb.v`, checks every one of the 65,536 pairs of 8-bit inputs against a bit-by-bit reference of its own, and `make rtl` runs it in Icarus Verilog. The bit-slice description, `src/isthmus_slice/datapath/slice.py`, lists the cells of each bit row in their order along the row with their connections, and is checked for one driver on every net, a net on every input pin and the same input cells for A[i] and B[i] in every row. `make datapath` writes the structural netlist from it into `build/datapath/isthmus_datapath.v` and proves with Yosys, on our cells' Verilog models, that it equals the RTL at WIDTH = 8 on all four outputs. In the runs at commit 31e1523 the testbench ran 65,536 vectors with no mismatch and the proof passed. `make datapath` then tiles the description into the macro `isthmus_datapath`: eight rows, bit 0 at the bottom and every odd row mirrored, each from a tap to a tap and filled to one length, routed on the template's tracks in met1 and met2 and joined to the macro's own VGND and VPWR straps. It writes the macro's GDS and DEF into `build/datapath/`, its schematic from the description, and its LEF, which is committed in `lef/`, and OpenROAD reads the DEF back. In the tiler run of 2026-12-21 that built the committed LEF, the macro was 36.34 by 33.12 um (1203.6 um2), with 266 instances, 61 of them logic cells, and 578 transistors, and the tiler took 66.5 s on one thread. In a scratch run of `signoff run` on 2026-12-21 the macro passed drc, lvs (578 devices and 29 ports), pex (4180 resistors and 488.1 fF of wiring) and lef. signoff's logic check can't run on it, because the check asks ngspice for v(eq) and v(gt), which ngspice reads as its comparison operators, so the bits bench stands in for it. The cells' met1 leaves few tracks free, so met2 also runs along the rows, which the plan did not mean and `signoff/pending` keeps open. The bench "bits", which signoff runs at both corners, drives every input of the macro's rc netlist through isthmus__buf_2 from a 50 ps ramp, loads every output with 10 fF and measures every bit's delays to X[i], PAR, EQ and GT. In the bench runs of 2026-12-21, x_balance was met at both corners (13.0% at tt and 7.6% at ss), while x_skew (19.9 and 30.2 ps against 5 ps), par_skew (11.5 and 17.6 ps against 10 ps) and eq_skew (94.6 and 154.3 ps against 10 ps) were not, and `signoff/pending` keeps each open with the stage that makes it. `make bitscheck` repeats the slowest and the fastest bit of X at tt in a second ngspice run with a deck and a reader of its own. The datapath note (`doc/datapath.md`) describes the rows, which row holds each tree cell and why, the checks, the proof, the macro and the bench, and `doc/bits.md` holds every bit's delays.

## Routed test block

Every row cell is placed and routed by OpenROAD in a small block on `isthmus12t`: the datapath's structural netlist, as `make datapath` writes it, beside a spare group of xor2_2 and xnor2_2, the two row cells that the datapath does not use, with ports of their own. The routed block is thus the third version of the datapath for the comparison. Both parts are structural netlists of our cells, written rather than synthesised, and Yosys only reads and flattens them. `flow/block.tcl` floorplans the block, taps it with isthmus__tap_1, gives it met1 rails under a met4 and met5 grid, places it, fills its gaps with isthmus__fill_1 and routes it on one thread with a fixed seed, so that two runs give the same wires. KLayout streams the result with our cells' GDS into `build/block/6_final.gds`, which signoff's routed check takes through DRC and LVS. The build stops before placement if a row cell other than fill_1 has no instance in the block, and again after the fill if fill_1 has none. In two runs of `make block` at commit 31e1523 the block took 23 s of wall time each, with the cells' GDS and LEF and the datapath step, and the two DEF files were the same. Until that commit the block was a small circuit of its own in `flow/block.v`, and its router ran on all cores. `doc/block.md` describes the block, the flow and its results.

## Characterisation

The Liberty files in `lib/`, one for tt_025C_1v80 and one for ss_100C_1v60, come from our own ngspice runs on the netlists that `signoff extract` writes. signoff extracts every cell with resistance and capacitance (`parasitics = "rc"`), which the body ports VPB and VNB of every cell but the tap make possible. Each cell is characterised at each corner in ngspice sessions of its own, side by side on all cores, with a bench for every arc and side state and one transient for each point of a 7 by 7 grid of input slew and load. The characteriser's decks read only the kit's MOSFET models, which ngspice reads in about 0.1 s a session against about 12 s for the whole section of its model library, and the Liberty comes out the same to the byte. xor3_1's benches are heavy enough that its slews are shared out over seven sessions a corner. In the run of `python -m isthmus_slice.characterise` on 7 workers on 2026-12-20 that built the committed Liberty, both corners took 894 s of wall time and 103 minutes of ngspice time, and xor3_1 took 2479 s of the 2784 s of transients at tt. Before xor2_2, xnor2_2 and xor3_1, one session a corner did both corners in 229 s to 304 s, and with them that session would have taken over half an hour. Our target of 200 s stays open in `signoff/pending`. `make profile` shows where the time of one corner went before the split, and `make accuracy` holds every delay and slew of a 3 by 3 grid of every cell but xor3_1 within 0.3% of runs at a fine fixed step. The Verilog models in `verilog/` are generated too, with `specify` delays read from the tt tables at 50 ps and 10 fF. `doc/characterisation.md` describes the benches, the tables, the profile, the time step's accuracy, the balance bench and how a failing cell is isolated.

| cell | imbalance at tt_025C_1v80 | imbalance at ss_100C_1v60 | history at tt_025C_1v80 | history at ss_100C_1v60 |
|---|---|---|---|---|
| isthmus__inv_1 | 14.3% | 2.0% | 0.03% | 0.01% |
| isthmus__xor2_1 | 0.9% | 3.7% | 1.48% | 2.13% |
| isthmus__xnor2_1 | 6.1% | 4.9% | 1.40% | 2.40% |
| isthmus__a21oi_1 | 12.0% | 10.4% | 1.23% | 1.91% |
| isthmus__buf_2 | 2.6% | 4.8% | 0.03% | 0.02% |
| isthmus__xor2_2 | 2.0% | 6.9% | 1.39% | 2.23% |
| isthmus__xnor2_2 | 0.8% | 1.3% | 1.25% | 1.75% |
| isthmus__xor3_1 | 9.9% | 2.6% | 8.58% | 12.83% |

The balance bench, `benches/balance.sp`, gave these figures through `signoff sim` at each corner on 2026-12-21, on the rc netlists of commit 9d91067. The imbalance is the slowest rising against the slowest falling delay over the cell's arcs and side states, with a 50 ps input ramp into 10 fF on a _1 cell and 20 fF on a _2 cell, and all are within the 15% target. The history figure is how far a delay moves when the input's edge comes 0.5 ns after the output's previous crossing rather than 5 ns after, and every cell but xor3_1 meets the 5% row. xor3_1 as drawn remembers its last edge, and its row stays open in `signoff/pending`. A design of three rotated chains of transmission gates showed no memory and no spread in a schematic study, but it is not drawn yet (see `doc/template.md`, section Memory of the last edge). The same bench gives xor3_1's pin spread as 3.53 ps at tt and 4.40 ps at ss, within the 5 ps limit, and the 2 ps stretch target is missed.

Resistance makes every cell slower. `make resistance` gives the worst delays at tt, 50 ps and 10 fF, from the c and the rc netlists, and the table in `doc/characterisation.md` has them cell by cell. In the `.ci/run` of commit e3e2897 on 2026-12-20 they rose by 3.8% to 12.6%.

## Building

Two commands do all the set-up on a fresh machine. Both create a virtual environment in `.venv` and install the Python packages on the first run.

```
make          # the main job: draw every cell, write LEF, extract, characterise, write Verilog, route the block
make test     # the list of open items, unit tests, the testbench and proof, our own checks, then `signoff run`
```

Both run their steps side by side through a second make with `JOBS` jobs (all cores by default), and every step writes folders of its own. In `make test` the unit tests, the RTL's testbench, the datapath's proof and tiler, the routed block, the rule check, the Magic DRC tool and the GDS round trip run while the two corners are characterised, and the fine runs of the accuracy check start once the netlists are extracted, on `WORKERS` cores (all but two by default). `signoff run` starts only when every other step has passed, because its faults copy the project with its build folder. `make bitscheck` follows it, because it reads the bits bench's run. make's output comes step by step as each one ends, and a step that fails stops `make test` with make's line naming it, such as `make[1]: *** [Makefile:65: unit] Error 1`.

Single steps have their own targets: `make gds`, `lef`, `extract`, `characterise`, `models` (Verilog from the tt Liberty), `rtl` (the RTL's testbench), `datapath` (the structural netlist, its proof and the tiled macro, in `build/datapath`), `block` (the routed test block, in `build/block`), `sampler` (the strap sampler, in `build/sampler`), `rules`, `magic`, `roundtrip`, `crosscheck`, `resistance`, `fine`, `accuracy`, `profile` and `bitscheck` (the second simulation of the bits bench, after `signoff run`). `make block BLOCK=build/block2` puts a second run in a folder of its own. OpenROAD runs on one thread. `make views` copies the Liberty, the Verilog and the macro's LEF just built over the committed files, after a change that moves them.

`.ci/run` installs the system packages it needs and runs `make test`. Run time below gives what each step of it costs.

The project needs these tools on the machine, where they are already installed: `signoff`, ngspice, Magic, Netgen, KLayout, Yosys, OpenROAD and Icarus Verilog, which `.ci/run` installs from apt when it is missing, with the sky130A kit under `$PDK_ROOT`. The routed block reads the kit's technology LEF where it lies under `$PDK_ROOT`. The Python packages (laygo2, gdstk, klayout, NumPy, PyYAML and matplotlib) are installed from PyPI. laygo2 imports PyYAML and matplotlib without declaring them, so we declare both. laygo2's own GDS export needs gdspy, so both canvas backends write GDS through gdstk instead.

## Run time

CI runs `.ci/run` on the developer's own machine, which may have only two cores, and it must end within 60 minutes there. Our target for the whole of `.ci/run` is 100 minutes of CPU time, about 50 minutes on two cores, which leaves room for the second macro, the hd version and the comparison. `make test` and `make` run every recipe line through the step timer, `src/isthmus_slice/steptime.py`, which logs the line's wall time and the CPU time of all that it ran into `build/times.tsv` and prints a table of the steps at the end.

The table gives each step of `make test`, in seconds, in three clean-clone runs of `.ci/run` with an empty HOME. The first is commit 60e34fa on all 8 cores of an otherwise idle machine, with each step's share of the whole run's CPU time. The second is commit 7fd7029, which changes only the timer's handling of signals, held to two cores with `taskset -c 0,1`, so that `JOBS` was 2 and `WORKERS` 1. The third is commit 2e886d2 on all 8 cores on 2026-12-21, with nothing else of ours running, after the balance bench took on the history figure. The run time notes in `doc/` also give the run of commit 93401cf, before the fine runs and the model files were cut.

| step | 60e34fa, 8 cores: wall | CPU | share of CPU | 7fd7029, 2 cores: wall | CPU | 2e886d2, 8 cores: wall | CPU | share of CPU |
|---|---|---|---|---|---|---|---|---|
| characterise | 861 | 5637 | 55.4% | 3322 | 6100 | 1156 | 7696 | 49.5% |
| signoff | 385 | 2251 | 22.1% | 1241 | 2456 | 803 | 4205 | 27.1% |
| fine | 999 | 1131 | 11.1% | 4195 | 1385 | 1418 | 1788 | 11.5% |
| crosscheck | 75 | 74 | 0.7% | 86 | 86 | 539 | 539 | 3.5% |
| unit | 349 | 317 | 3.1% | 463 | 320 | 447 | 395 | 2.5% |
| bitscheck | 141 | 264 | 2.6% | 104 | 201 | 137 | 271 | 1.7% |
| resistance | 82 | 186 | 1.8% | 143 | 245 | 111 | 262 | 1.7% |
| magic | 108 | 126 | 1.2% | 75 | 123 | 128 | 149 | 1.0% |
| datapath | 74 | 59 | 0.6% | 68 | 68 | 113 | 75 | 0.5% |
| rules | 54 | 30 | 0.3% | 31 | 31 | 62 | 35 | 0.2% |
| virtual environment | 26 | 26 | 0.3% | 33 | 32 | 36 | 34 | 0.2% |
| roundtrip | 23 | 24 | 0.2% | 15 | 24 | 28 | 28 | 0.2% |
| block | 29 | 23 | 0.2% | 29 | 28 | 36 | 27 | 0.2% |
| extract | 6 | 19 | 0.2% | 17 | 21 | 7 | 21 | 0.1% |
| rtl, accuracy, lef, models, gds, sampler, pending | 7 | 8 | 0.1% | 9 | 9 | 8 | 9 | 0.1% |
| whole run | 1560 | 10176 | 100% | 6040 | 11130 | 2682 | 15538 | 100% |

The target is not met. On two cores the whole `.ci/run` took 100 min 55 s at 7fd7029, and on 8 cores the run of 2e886d2 took 259 minutes of CPU time. Its characterisation took 1156 s of wall time and 7696 s of CPU time. The characterisation did not change between 60e34fa and 2e886d2, so its rise from 5637 s is the machine's, and some of every other step's rise may be too. The balance bench now times every edge three times in two instances, and took about 435 s of ngspice time at each corner against about 55 s before. `make crosscheck` runs it once more at tt, which is most of its 539 s. xor3_1's benches are still most of the characterisation, because xor3_1 as drawn keeps its 2 ns settle time. `signoff/pending` keeps the target open as `time:ci`, and the run time notes in `doc/` describe the timer, where the time goes and what was cut.

## Sign-off

Sign-off is the `signoff` command, which is installed and tested on the machine and which this project does not change. `make test` builds the cells, their views and the routed block, and runs `signoff run signoff/isthmus.toml` over everything that was just built. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints before the run. No release is cut while that list holds a row.

`make rules` runs our own check of the kit rules that neither sign-off deck judges, `python -m isthmus_slice.studies.uncoded_rules`, on every cell just built and on the routed block. It is not part of `signoff`. The kit's KLayout deck leaves these rules uncoded, or codes them only inside areaid.ce, which we never draw, and Magic's sky130A rules ignore npc and use implants only to type diffusion. The check holds npc around every poly licon (licon.15, licon.18) and away from every gate (npc.4), every poly licon 0.11 um from psdm (licon.9), the implants' enclosure of diffusion and tap and their space to the other type (n/psd.5a, n/psd.5b, n/psd.7, n/psd.9), implant area in the block (n/psd.10a, n/psd.10b), licon size and landing (licon.1, licon.4) and pins inside their drawing (x.5). npc width and space (npc.1, npc.2) and npc's space to diffusion licons (licon.13, which the KLayout deck calls licon.4) are held by the kit's KLayout deck in `signoff run`, so our check leaves them out. Its limits are the kit's values in `src/isthmus_slice/kit_rules.py`, which the cells are never drawn with. Each violation is printed with its rule, its layout and its place in um. The check exits 1 on a violation and 2 when a layout can't be read. `make test` runs it once the routed block is built, and before `signoff run`. `doc/uncoded_rules.md` lists every rule that the KLayout deck leaves out and says which deck, or our check, holds it.

`make magic` runs our Magic DRC tool, `python -m isthmus_slice.studies.magic_drc`, on every cell just built, on the routed block, on the strap sampler and on the abutment array that signoff's abutment check writes. It is not part of `signoff`, which stays the judge of zero errors. The tool runs Magic's full rules (`drc(full)`) twice on each layout, once on the hierarchy as read and once on a copy that KLayout has flattened, reads `drc count total` and the rule names of `drc why`, and fails when the two runs count differently, naming the rule and giving both counts. Every signoff run empties `build/signoff/isthmus`, so `make magic` runs signoff's abutment check alone in a project folder of its own under `build/magic`, which links to the cells' GDS and LEF, and checks the array written there. It can therefore run beside the other steps of `make test`, before `signoff run`. The tool exits 1 on a disagreement and 2 when a layout can't be checked, and writes `build/magic/report.md` with each layout's counts by rule. In the run of the tool on 2026-12-20 at commit 4f24055, as `make magic` runs it with two Magic sessions at a time, the runs agreed on all 13 layouts. The block's two sessions took 3.2 s (hierarchical) and 2.7 s (flattened) of wall time, side by side, and the whole step 46 s. `doc/magic_drc.md` describes the tool, the layers and rules that Magic runs, the counts, and the cases we drew where the two runs differ.

`make sampler` draws the strap sampler, `isthmus__strap_sampler`, with `python -m isthmus_slice.studies.sampler`. signoff's abutment check samples the neighbours above and below a cell and paints no straps, so the sampler places every row cell of `[library] cells` beside every other, itself included, in two mirrored rows that share the VPWR rail, each pair in both orders and between taps, with the datapath's met2 bit straps painted over every cell on every vertical track. That is 66 pairs, 398 instances and 2880 transistors in 488.98 by 8.16 um. Its schematic is written from the same pair list, joins every instance's VPB and VNB to VPWR and VGND, and has the ports VGND and VPWR only. `signoff/isthmus.toml` lists it as a cell with `row = false`, with no LEF or Verilog, so that `signoff run` checks it in drc, lvs and pex. Drawing it takes under a second. In a scratch run of `signoff run --only drc,lvs,pex -j 2` on 2026-12-20, those checks took 42 s of wall time with the sampler and 9 s without it. In the run of `signoff run signoff/isthmus.toml --only drc,lvs -j 2` at commit 332709c, both passed on it (no violation, and 2880 devices and 2 ports match), and the two checks took 36 s. Our Magic DRC tool counted no error on it in either run, in 12.1 s hierarchical and 11.5 s flattened at commit 9e8323c. No cell draws met2, so no strap is blocked. A cell whose met2 comes within the kit's met2 space of a track gets that track as a met2 obstruction in its LEF, the tiler keeps its own met2 away from such met2, and the sampler leaves the track out over it. The template notes, section "Bit straps over the cells", describe the straps, the blocked tracks and the sampler.

`make roundtrip` runs `python -m isthmus_slice.studies.round_trip` on every cell just built, on the routed block and on the strap sampler. Each is read into Magic, saved as .mag, loaded in a fresh session and written back with the kit's gdsii output style, and KLayout XORs the result with the original, flattened and merged, on diff, tap, poly, li1 and met1. The layers that Magic rebuilds, such as the implants, wells, npc and areaid.sc, are not compared, and the report names them. Every XOR must be empty. The tool exits 1 on a change, naming the layer, its area and the places, and 2 when a layout can't be compared, and writes `build/roundtrip/report.md`. In the run of 2026-12-20 at commit 332709c, all 13 layouts came back unchanged in 12.4 s of wall time, two at a time. "GDS round trip through Magic" describes the tool, what Magic changed on the layers left out, and the off-grid cases where the trip changes a layout.

`make crosscheck` runs the balance bench through `signoff sim` at tt and compares inv_1's rise delay, fall delay and imbalance with the same figures interpolated from the tt Liberty at 50 ps and 10 fF. The delays must agree within 5% and the imbalance within 10%, which catches a factor of two or a swapped rise and fall. It also compares xor3_1's worst rise and fall delay for each pin and group of side states with the timing groups whose `when` allows those states, within 5%, and the pin spread from both within 1 ps. A pin that the Liberty or the bench lacks fails by name. Last, `python -m isthmus_slice.studies.history compare` times xor3_1's rising X from C, with A low and B high, 0.5 ns and 5 ns after the previous edge in a deck of our own, written apart from the bench, and the two history figures must agree within one point. It is our own check, not part of `signoff`, and `make test` runs it before `signoff run`.

`make resistance` runs `python -m isthmus_slice.studies.resistance`. It extracts the timed cells again with capacitance only, in a project folder of its own under `build/resistance` that holds a copy of the configuration differing in that one setting, so that the rc netlists in `build/extracted` are never touched. It runs each cell's arcs at tt, 50 ps and 10 fF, on the c netlists, on the rc netlists, and on the rc netlists with each input net made one node again. It also gives the least resistance from each input pin to its farthest gate. The rc figures must equal the tt Liberty at the same point within 5%, or the command exits 1. It is our own study, not part of `signoff`, and `make test` runs it before `signoff run`.

`make accuracy` runs `python -m isthmus_slice.characterise.accuracy compare`. It compares every delay and slew of the Liberty just built, on a 3 by 3 grid of the index at both corners, with the same figures from runs at a fixed 0.25 ps step that `make fine` makes, and exits 1 when any lies more than 0.3% apart. Each fine run is the characteriser's own transient at that step, stopped once every output has settled after the second edge, so the hold that follows, in which nothing is measured, is never run. It exits 2 when a file or a timing group is missing or can't be read. It is our own check of the characteriser's time step, not part of `signoff`, and `make test` runs it before `signoff run`.

`signoff/isthmus.limits.toml` is the locked specification and is never edited here. `signoff/isthmus.toml` includes it and adds what follows the implementation: the cells, their views, the corners' Liberty, the routed block, the balance bench, the rebuilt views and the planted faults.

## Faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project before it rebuilds and checks that copy.

| fault | patch | must fail |
|---|---|---|
| poly landing pad shrunk to 0.25 by 0.25 um | `poly_pad_shrunk.patch` | `drc:isthmus__inv_1/licon.8` |
| 0.37 um input pad narrowed to 0.29 um | `input_pad_narrowed.patch` | `drc:isthmus__inv_1/li.5` |
| met1 spacing cut to 0.125 um between the inner node and the output of xor2_1 and xnor2_1 | `met1_spacing_cut.patch` | `drc:isthmus__xor2_1/m1.2` |
| npc left off the gate contact of inv_1 | `npc_off.patch` | our rule check on the cells, which names the contact (licon.18) |
| npc drawn 0.085 um around every poly licon by the template spec | `npc_enclosure_under_kit.patch` | our rule check on the cells, which names licon.15 on inv_1 |
| psdm started at 1.72 um by the template spec, 0.105 um from the poly licons | `psdm_bottom_low.patch` | our rule check on the cells, which names licon.9 on inv_1 |
| nsdm run up to 1.725 um by the template spec, 0.125 um from the pfet band | `nsdm_top_high.patch` | our rule check on the cells, which names n/psd.7 on inv_1 |
| the delays of a negative-unate arc left unswapped by the characteriser, which the fault's build runs on inv_1 at tt alone | `negative_arc_unswapped.patch` | the balance cross-check on the bench log of `make crosscheck`, which names inv_1's rise delay |
| the cells' mcon and via cuts left out of their LEF | `cuts_left_out_of_lef.patch` | `routed:drc/Magic`, where the router's vias break mcon.2 |
| labels of inputs A1 and B1 of a21oi_1 swapped in the generator only | `a21oi_labels_swapped.patch` | `lvs:isthmus__a21oi_1` |
| inputs A1 and B1 of a21oi_1 swapped in the schematic and the generator together | `a21oi_inputs_swapped.patch` | `logic:isthmus__a21oi_1`, since layout and schematic still agree |
| the Magic DRC tool reading plain `drc count`, whose total reads 0 | `drc_plain_count.patch` | the tool's test on a known-bad cell, where `drc listall count` finds the 8 error tiles that the plain count reads as 0 |

## Layout

| folder | contents |
|---|---|
| `template/` | the template spec |
| `cells/` | CDL schematics |
| `src/isthmus_slice/` | the canvas, its two backends, the cell generators, the LEF writer, the bit straps with the kit's rule values, the readers of a cell's GDS and schematic, the characteriser with its accuracy check and profile, the balance bench's generator and post script, the datapath with its tiler, the block's driver and the step timer |
| `src/isthmus_slice/studies/` | the strap sampler, our own rule check, the Magic DRC tool, the GDS round trip, the balance cross-check, the second deck of the history figure, the resistance study, the sizing sweep and the XOR of two GDS files, none of which the code that draws the library imports |
| `flow/` | the test block's netlist, its Yosys script and its OpenROAD script |
| `lef/` | generated LEF of every cell and of the site |
| `lib/` | generated Liberty, one file per corner |
| `verilog/` | generated Verilog models with specify delays |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `benches/` | ngspice benches |
| `doc/` | the template with its bit straps and the strap sampler, the characterisation, the run time, the routed block, the kit rules that the decks leave out, Magic's hierarchical and flattened DRC, the GDS round trip, and the design review |
| `tests/` | unit tests, test cases and fault patches |

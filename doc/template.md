# The isthmus12t template

Every isthmus cell is drawn on one 12-track template for sky130A. The template fixes the site, the routing tracks, the rails, the well and implant edges, the diffusion bands and the row of gate contacts, so that any two cells abut and any cell flips about its rails. The cell generators read all of these numbers from the template spec, and nothing here should be retyped into a generator. Lengths are in um, and y is measured up from the VGND rail.

## Site and tracks

| Item | Value |
|---|---|
| Site | isthmus12t, class CORE, symmetry Y |
| Site size | 0.46 wide by 4.08 tall |
| Drawing grid | 0.005 |
| Horizontal tracks | 12 on met1, pitch 0.34, first at y = 0.17, width 0.14 |
| Reserved horizontal tracks | 0 and 11, which lie under the rails |
| Vertical tracks | li1 and met2, pitch 0.46, first at x = 0.23 |
| Vertical track widths | li1 0.17, met2 0.14 |

The horizontal tracks sit at y = 0.17 + 0.34 n, so tracks 1 to 10 are free for signal routing in met1. There is one vertical track per site, through the site's centre.

A block routes above the cells on the technology LEF's pitches, which the template repeats for the block's flow. The cell height is six met3 pitches, so every row sees the same met3 tracks, and the template spec refuses a met3 pitch that does not divide it.

| Item | Value |
|---|---|
| met3 tracks | horizontal, pitch 0.68, first at 0.34 |
| met4 tracks | vertical, pitch 0.92, first at 0.46 |
| met5 tracks | horizontal, pitch 3.40, first at 1.70 |
| Supply straps | 1.6 wide, on met4 every 13.8 from 6.9 and on met5 every 13.6 from 6.8 |

## Cross-section

The table lists what a cell draws from bottom to top. The rails are shared with the rows above and below, and the well and implant edges run 0.19 past both cell edges as in the kit, so mirrored rows share them.

| Feature | y |
|---|---|
| VGND rail, met1 0.48 wide over li1 0.17 wide, mcon at 0.46 pitch | 0 |
| nfet band (largest nfet diffusion) | 0.29 to 1.255 |
| ptap in the tap cell | 0.32 to 1.22 |
| Gate-contact row, centre of the poly licons, on met1 track 4 | 1.53 |
| nsdm upper edge | 1.385 |
| Nwell lower edge | 1.6 |
| psdm lower edge | 1.725 |
| pfet band (largest pfet diffusion) | 1.85 to 3.79 |
| ntap in the tap cell | 2.23 to 3.76 |
| VPWR rail, as VGND | 4.08 |

Every cell but the tap has two body ports beside its rails, as the kit's cells do. VPB is labelled on the nwell (64/5, with a 64/16 pin shape) and VNB on the pwell label layer (64/59, with a 122/16 pin shape), each at 0.23 on its rail's centre line. The schematic puts every pfet's body on VPB and every nfet's on VNB, and the LEF gives VPB as the drawn nwell and VNB as the rest of the cell. Without these ports nothing in a tapless layout joins a body to anything, and Magic's resistance extraction refuses the cell. The tap joins the nwell to VPWR and the substrate to VGND itself, so it labels neither, because a VPB label on a tapped nwell would short VPB to VPWR. For the same reason a block that holds its own taps exposes only VPWR and VGND and joins its instances' body ports to them in its schematic.

Diffusion stays 0.145 from the cell's side edges, so that two abutted cells keep the kit's 0.27 between diffusions (difftap.3). The canvas refuses a transistor that comes closer. The tap cell is the one exception to the implant edges above. It keeps the row's implant at each rail and stops its own implants one implant space (0.38) short of the row's, so that nsdm and psdm never meet across a shared rail and neither meets its own kind at a neighbour's corner.

## Devices

| Item | Value |
|---|---|
| nfet | sky130_fd_pr__nfet_01v8 |
| pfet | sky130_fd_pr__pfet_01v8 |
| Gate length | 0.15 |
| Smallest width | 0.42 |
| nfet unit width (Wn) | 0.52 |
| pfet unit width (Wp) | 1.1 |
| Finger pitch | 0.46 |

Transistors sit against the inner edge of their band, next to the gate contacts. A finger is one site wide. Devices in a two-high stack are folded into two fingers of the unit width, so a NAND2's series nfets are each two fingers of 0.52 and a NOR2's series pfets are each two fingers of 1.1. That way every drawn finger has the unit width, and the stack keeps roughly the drive of a single unit device.

We never draw a device narrower than 0.42. The kit's combined models have no bin below that width, and ngspice rejects the circuit with "could not find a valid modelname".

## Pins, routing and taps

| Item | Value |
|---|---|
| Signal pins | li1, input pads 0.37 long and 0.17 tall on the gate-contact row |
| Bit pins | met2 |
| npc around a poly licon | 0.1 enclosure, gaps under 0.27 filled |
| Well taps | 0.17 wide |
| Tap distance | no device farther than 15.0 from a tap of its well |

Met2 is reserved for the bit-to-bit signals of the datapath, so cells route internally in li1 and met1 only. Each cell's LEF carries its mcon and via cuts as obstructions, because a router that can't see them drops its own vias too close to them (see the routed block's description). A via stack from li1 is one mcon, with one via on top where it reaches met2. Its metal pads are long in y and grown to the minimum area of their layer (0.23 by 0.37 on met1 alone, 0.26 by 0.32 on met1 and met2 when it reaches met2). Within one gate-contact row the npc boxes of neighbouring contacts are joined wherever the gap between them is narrower than 0.27, because the kit forbids a gap that small.

## Bit straps over the cells

The datapath carries its bit-to-bit signals on met2 straps that run vertically over the rows, on the template's vertical tracks (x = 0.23 + 0.46 k) at the template's met2 width of 0.14. A strap may run over any cell, so a cell's own met2 must keep the kit's met2 space (met2.2, 0.14) from every track it doesn't use for a pin. No cell draws met2 today, so every strap passes over every cell.

If a cell ever needs met2 closer than that to a track, or on it, the track is blocked in that cell. The module `isthmus_slice.straps` finds such tracks with the kit's space, not the template's, and the LEF writer then draws the whole track, 0.14 wide and the cell's full height, as a met2 obstruction in the cell's LEF. The tiler reads the cells' met2 from their GDS and keeps its own met2 the kit's space away, and the strap sampler leaves the track out over that cell. Take inv_1 with a met2 piece drawn on its middle track as an example: its LEF gets `RECT 0.620 0.000 0.760 4.080` on met2 under OBS, and the sampler paints no strap over either of its instances on that track (`tests/test_sampler.py`).

### The strap sampler

signoff's abutment check samples the neighbours above and below a cell rather than trying every pair, and it paints no straps. The strap sampler, `python -m isthmus_slice.studies.sampler` (`make sampler`), fills that gap. It takes the row cells of `[library] cells` in the signoff configuration, tap_1 and fill_1 included, and forms every pair of them once, a cell with itself included. Each pair lies as A|B in the lower row and as B|A in the upper row, which is mirrored about the shared VPWR rail, and a tap_1 sits at both ends of each pair in both rows. So every ordered pair abuts side by side, and every cell faces every other across the rail. Straps run over both rows on every track of every cell, taps included, as one met2 line per track from the lower VGND rail to the upper one.

| figure | value |
|---|---|
| row cells | 11 |
| pairs | 66, each in both orders (121 ordered pairs) |
| instances | 398, with 134 taps between and after the pairs |
| transistors | 2880 |
| size | 488.98 by 8.16 um |
| met2 straps | 1063, one per site |
| blocked tracks | none |

The figures are those of `make sampler` at commit 332709c. The layout places the cells' own GDS as subcells and paints the straps in the top cell. The schematic, `build/sampler/isthmus__strap_sampler.cdl`, is written from the same list of instances, never from the layout. Each instance's inputs and outputs are nets of its own, and its VPB and VNB join VPWR and VGND, because the sampler holds its own taps. Its only ports are VGND and VPWR, labelled on the met1 rails in the top cell, and it labels no VPB or VNB (design review, case 14). The two VGND rails, below the lower row and above the upper one, are joined by no metal in the sampler, only through the taps and the substrate, which Magic's extraction takes as one net. That is enough for a study of DRC and LVS in context, but not for a block that must be powered, which is why the datapath's tiler joins its rails with straps of its own (second review, case 2). The row cells keep their own body labels inside their subcells. signoff's flattened copy for LVS keeps only the top cell's labels, as its `flat.gds` of the sampler shows, so those labels never reach the sampler's extraction.

signoff checks the sampler as a `[[cell]]` with `row = false`. It has no LEF and no Verilog (`lef = ""` and `verilog = ""`), since nothing places it and it has no logic, and signoff's liberty and logic checks note it as a block with no outputs. Its 2880 transistors are extracted with capacitance alone (`parasitics = "c"`), because no bench simulates it. In a scratch run of `signoff run --only drc,lvs,pex -j 2` on 2026-12-20, the drc, lvs and pex checks took 42 s of wall time with the sampler and 9 s without it. In the run of `signoff run signoff/isthmus.toml --only drc,lvs -j 2` at commit 332709c, LVS matched 2880 devices and the 2 ports, and drc found no violation in the KLayout deck or Magic's rules. `make magic` also runs our Magic DRC tool on it, hierarchical against flattened (see "Magic DRC, hierarchical and flattened", section "Our cells, the array and the block").

## Why the bands and edges sit where they do

Everything in the middle of the cell follows from the gate-contact row, and the row follows from routing.

The gate contacts sit on met1 track 4, at y = 1.53. The li1 input pad over each poly licon is 0.17 tall, the size of an mcon, and li1 needs no enclosure of an mcon. With the pad centred on a met1 track, the router can drop an mcon straight onto the pad and leave along track 4 without a jog. The poly licon then spans y = 1.445 to 1.615.

psdm starts 0.11 above the top of the licon, at 1.725, because the kit's rule licon.9 asks for 0.11 between a poly licon and psdm. nsdm stops at 1.385, 0.13 above the nfet band, and the gate-contact row between the two has no implant, as in the kit's own cells. A single boundary where nsdm meets psdm can't serve both bands. At 1.725 it would leave nsdm 0.125 from the pfet band, where n/psd.7 asks for 0.13, and at 1.72 it would break licon.9. The cells had that single boundary at 1.725 until our own rule check (see the document on uncoded rules) found the n/psd.7 error, which neither sign-off deck checks.

The pfet band starts at 1.85, which is 0.235 above the licon. That is Magic's spacing from a poly contact to p diffusion, and the cells have to be clean in Magic as well as in the kit's own deck. At the other side, the nfet band ends at 1.255, the kit's 0.19 from a poly licon to diffusion (licon.14) below the contact.

The nwell edge at 1.6 sits between the two bands. It keeps 0.345 from the top of the nfet band, where the kit asks for 0.34 between n diffusion and nwell, and it encloses the pfet band by 0.25, where 0.18 is needed. The nwell edge lies in the gap between the implants.

## Transistor sizing

The only numbers the sizing sweep fixed are the unit widths' ratio, Wp/Wn. Wn is 0.52, a little over the smallest width the models allow, and the sweep chose how wide the pfet has to be for a balanced rise and fall. The template's pfet unit width of 1.1 gives Wp/Wn = 1.1/0.52 = 2.115. The bands and edges above come from the rules and do not depend on the sweep.

### How the sweep works

The sweep measures rise/fall imbalance as the isthmus library specification defines it in its section on rise/fall balance. Imbalance is |t_rise - t_fall| divided by the mean of the two, in percent, with 50%-to-50% delays, a 50 ps input ramp measured from 20% to 80% (83.3 ps from rail to rail), and a 10 fF load as for a _1 cell. The target is at most 15% at both tt_025C_1v80 (tt, 1.8 V, 25 C) and ss_100C_1v60 (ss, 1.6 V, 100 C).

Three structures are simulated, each at both corners, with Wp/Wn from 1.5 to 3.0 in steps of 0.125 and Wn = 0.52.

| Structure | Pull-up | Pull-down |
|---|---|---|
| Inverter | one pfet of Wp | one nfet of Wn |
| Two-high pfet stack (NOR2-like) | two series pfets, each two fingers of Wp | one nfet of Wn |
| Two-high nfet stack (NAND2-like) | one pfet of Wp | two series nfets, each two fingers of Wn |

In the stacks, the input at the rail switches and the one next to the output is held on. This is usually the slower input, because the middle node has to be charged or discharged as well. Each diffusion is given the area and perimeter of a contacted diffusion 0.29 long, which is one licon with its enclosure on both sides.

The bench writes one ngspice deck per corner into build/sizing and runs the two corners in parallel, each as one single-threaded ngspice process. Each process loads the models once and steps through the widths with alterparam and reset. It reads every width back from the simulator, and any measurement that fails or is missing stops the run with an error. The run is deterministic and takes about 6 seconds.

To repeat it, from the top of the repository:

```
make sizing
```

It prints the tables below and writes them to build/sizing/result.md.

### Results

All figures in this section come from the run of 2026-12-19 (Sat Dec 19 19:39:27 UTC 2026) with ngspice-45, made by the command above. The table gives the imbalance in percent.

| Wp/Wn | Wp | Inverter tt | Inverter ss | pfet stack tt | pfet stack ss | nfet stack tt | nfet stack ss |
|---|---|---|---|---|---|---|---|
| 1.500 | 0.780 | 37.7 | 25.1 | 33.8 | 21.4 | 59.9 | 41.2 |
| 1.625 | 0.845 | 31.8 | 18.1 | 26.9 | 13.4 | 54.0 | 34.0 |
| 1.750 | 0.910 | 26.6 | 11.8 | 20.7 | 6.2 | 48.7 | 27.5 |
| 1.875 | 0.975 | 21.8 | 6.1 | 15.0 | 0.5 | 43.9 | 21.5 |
| 2.000 | 1.040 | 17.0 | 0.8 | 9.2 | 6.6 | 38.9 | 16.0 |
| 2.115 (template) | 1.100 | 12.7 | 3.8 | 4.0 | 12.2 | 34.4 | 11.0 |
| 2.125 | 1.105 | 12.3 | 4.2 | 3.5 | 12.6 | 34.0 | 10.6 |
| 2.250 | 1.170 | 8.0 | 8.8 | 1.7 | 18.2 | 29.4 | 5.7 |
| 2.375 | 1.235 | 3.9 | 13.1 | 6.7 | 23.5 | 25.2 | 1.1 |
| 2.500 | 1.300 | 0.2 | 17.1 | 11.3 | 28.3 | 21.1 | 3.3 |
| 2.625 | 1.365 | 3.4 | 20.8 | 15.7 | 32.9 | 17.3 | 7.3 |
| 2.750 | 1.430 | 6.7 | 24.4 | 19.9 | 37.3 | 13.7 | 11.1 |
| 2.875 | 1.495 | 9.8 | 27.7 | 23.8 | 41.3 | 10.3 | 14.7 |
| 3.000 | 1.560 | 12.8 | 30.8 | 27.5 | 45.2 | 7.1 | 18.2 |

The best ratio on the sweep's grid differs between the corners. The slow corner favours a narrower pfet for every structure.

| Structure | Best at tt | Best at ss | Best over both corners | Worst imbalance there |
|---|---|---|---|---|
| Inverter | 2.500 | 2.000 | 2.250 | 8.8% |
| Two-high pfet stack (NOR2-like) | 2.250 | 1.875 | 2.000 | 9.2% |
| Two-high nfet stack (NAND2-like) | 3.000 | 2.375 | 2.750 | 13.7% |

### The template's ratio

At Wp/Wn = 2.115 the delays and imbalance are as follows.

| Structure | Corner | Rise (ps) | Fall (ps) | Imbalance | Within 15% |
|---|---|---|---|---|---|
| Inverter | tt_025C_1v80 | 79.0 | 69.5 | 12.7% | yes |
| Inverter | ss_100C_1v60 | 97.3 | 101.1 | 3.8% | yes |
| Two-high pfet stack (NOR2-like) | tt_025C_1v80 | 96.9 | 93.1 | 4.0% | yes |
| Two-high pfet stack (NOR2-like) | ss_100C_1v60 | 124.3 | 140.4 | 12.2% | yes |
| Two-high nfet stack (NAND2-like) | tt_025C_1v80 | 95.4 | 67.4 | 34.4% | no |
| Two-high nfet stack (NAND2-like) | ss_100C_1v60 | 118.8 | 106.4 | 11.0% | yes |

The ratio lies between the best ratios over both corners of the inverter (2.25) and the pfet stack (2.0), and keeps both of them within 15% at both corners.

The NAND2-like nfet stack misses the target at tt_025C_1v80, with 34.4%. Folded into two fingers of 0.52, its series nfets pull down faster than the single pfet of 1.1 pulls up (67.4 ps against 95.4 ps). It is within the target at ss_100C_1v60, with 11.0%. Its own best ratio over both corners is 2.75, at 13.7%, which would put the inverter at 24.4% and the pfet stack at 37.3% at ss. A cell with a NAND2-like pull-down therefore needs a wider pull-up than the unit pfet to meet the balance target at tt. The template keeps 2.115.

## Cells with several gates

A finger is one site wide, so a cell of n sites has room for n - 2 gate columns in one row of diffusion. The first contact sits on column 2 and the last on column 2n - 2, which keeps the diffusion 0.145 from both sides. xor2_1 and xnor2_1 use all five gate columns of their seven sites, xor2_2 and xnor2_2 all eight of their ten, and conb_1 uses two of its four. a21oi_1 and buf_2 have three gates in a row, so they take five sites where the kit's take four. The kit fits three gates into 1.84 because its contacted pitch is not tied to a site, and ours is.

The gate-contact row is where most of the trouble is. Two poly pads on neighbouring gate columns are only 0.13 apart, and poly.2 asks for 0.21. The generators use three ways round this.

- Gate contacts on the row are at least two gate columns (0.92) apart. In xor2_1 and xnor2_1 the contacts sit on columns 3, 7 and 11, and the row's li1 is free at columns 5 and 9 for a vertical li1 wire.
- Where two neighbouring gates need a contact each, as in conb_1, both contacts move 0.04 away from each other. The poly pads are then 0.21 apart and the li1 pads 0.17 apart, which are both the kit's spacings. `Canvas.gate_contact` takes the shift, and npc between the two is merged as usual.
- Where three neighbouring gates need a contact each, as in a21oi_1, the last gate is led along the gate-contact row in poly to a contact beyond the end of the diffusion. The poly run is as tall as the contact's pad, so that no notch is left between gate and pad. The contact sits 0.09 back from column 2n - 1, which keeps its npc 0.135 from the cell's side, half of npc.2, for a mirrored neighbour. The other two contacts then move apart by -0.07 and +0.01, as far as the led-out gate allows. buf_2 uses the same run to join both gates of its second stage to one contact, because its output crosses the gate-contact row in li1 between them.
- A second gate of the same input is joined to the first in poly, outside the diffusion. In xor2_1 and xnor2_1, A on columns 3 and 9 is joined under the nfets and B on columns 5 and 11 over the pfets. The gates in between stop at their end caps, and the bridge keeps 0.21 from them. The bridges stay at least 0.105 from the cell's top and bottom edges, so that mirrored rows keep poly.2 across a shared rail. This limits the nfets to about 0.66 and the pfets to about 1.63 in cells that use bridges.

A bridge is resistive, and we estimated how much by hand. In xor2_1 the poly from the pad of A down to the bridge, across it and up to the middle of the far pfet gate runs about 4.9 um at 0.15 wide. That is about 32 squares, or 1.6 kohm at the 48.2 ohm per square of Magic's sky130A technology file. The far nfet and pfet together have about 0.30 um2 of gate oxide, or about 2.5 fF at 8.3 fF per um2, so the RC product is about 4 ps, and the delay it adds is less than that, since the load is spread along the line. The netlists that we characterise now carry this resistance, since signoff extracts every cell with rc. In them the least resistance from A's pin to its farthest gate in xor2_1 is 1645 ohm, close to the hand figure. The characterisation notes give what the bridges cost in delay.

Inside a row, the node between two series transistors gets no contact (`open_columns` of `Canvas.mos`). That saves the li1 strip, which would otherwise block a link or a crossing, and it takes capacitance off the node.

Connections from the nfet row to the pfet row that can't cross the gate-contact row in li1 go in met1. A via stack on each contact strip is joined by a 0.14 wide met1 wire, with the vertical run on a contact column. In the drawn xor2_1 and xnor2_1 this met1 comes no closer than 0.265 to an input pad, which leaves room for an mcon and its met1 on each pad. Whether OpenROAD finds that access is tested only once the routed block exists. Input pins stay on li1 over the gate contacts. An output pin is its li1 strips together with the met1 that joins them.

## a21oi_1 and buf_2

a21oi_1 draws its three gates in the order B1, A2, A1. The nfet row runs Y, B1, VGND, A2, open, A1, Y, so A1 and A2 are in series with A1 next to the output, as in the kit's cell. The pfet row runs Y, B1, P, A2, VPWR, A1, P, where P is the node between B1 and the two parallel pfets. The rail straps between them leave li1 no way round, so the output's three contacts and P's two are joined in met1. The output's vertical run is on column 1, left of the B1 pad, so that an mcon on each input pad keeps its met1 clear of it.

Every rise and every fall of a21oi_1 passes a two-high stack, except those through B1's nfet. Both networks are therefore sized as stacks. A schematic sweep of the cell in ngspice on 2026-12-20, at both corners with 10 fF and a 50 ps ramp over all five arcs, chose the widths. Each diffusion was given the area and perimeter of a contacted one 0.29 long, as in the template's sweep. The sweep was a one-off script and is not kept in the project. Each row has one width, since a row is one diffusion. The worst fall is A2 rising with A1 high, and the worst rise is A2 falling with A1 high. At tt the pull-up is the weaker side and at ss the pull-down, and no single sizing moves the two corners more than about 24 points apart, so the best sizing leaves each corner about 12% out of balance, in opposite directions.

| nfets | pfets | imbalance at tt_025C_1v80 | imbalance at ss_100C_1v60 |
|---|---|---|---|
| 0.52 | 1.1 | 30.2% | 6.7% |
| 0.60 | 1.6 | 8.9% | 14.8% |
| 0.65 | 1.55 | 21.3% | 1.3% |
| 0.65 | 1.7 | 12.4% | 10.6% |
| 0.66 | 1.75 | 11.4% | 11.6% |
| 0.70 | 1.8 | 15.3% | 7.3% |

The jump between 0.60 and 0.65 is the model bins of nfet_01v8. The cell is drawn with nfets of 0.65 and pfets of 1.72. Its extracted rc netlist gave 11.8% at tt and 10.8% at ss in the same kind of run. The figures that count are those of the balance bench in the characterisation notes.

buf_2 is an inverter of the unit widths driving an inverter of two unit fingers. Both rows run N, A, rail, N, X, N, rail, where N is the first stage's output. N climbs past the A pad in li1 on column 1, and reaches its gate contact in met1 along the horizontal track at 2.21. The output crosses the gate-contact row in li1 on column 6, over the poly run that joins the second stage's gates.

fill_1 is one site of wells, implants and rails with the body ports VPB and VNB and no device. The routed block fills its gaps with it, and its tap rule is then judged on the spacing that tapcell gives.

## xor2_2 and xnor2_2

The drive-2 cells keep the circuits of xor2_1 and xnor2_1 and double the output stage in fingers. The two-input gate N (the NOR2 of the XOR, the NAND2 of the XNOR) stays single, and the AOI21 or OAI21 gets two fingers of each device. That makes sixteen transistors in one row of eight gates on each side, ten sites wide, where the kit's cells take thirteen. The gates run B, A, N, B, A, A, B, N from column 3 to column 17. The nfet row of xor2_2 runs VGND, B, N, A, VGND, N, X, B, open, A, VGND, A, open, B, X, N, VGND, so the NOR2's parallel pair comes first and the two series pairs of the AOI21 are mirrored about the middle rail contact. The pfet row runs N, B, open, A, VPWR, N, P, B, X, A, P, A, X, B, P, N, VPWR, where P is the node between the pfets of N and the parallel pfets of A and B. xnor2_2 is the dual, with the two rows swapped and the rails exchanged.

We call the row with the rail contacts the rail row and the other the stack row, as in the _1 cells. N and both halves of the output cross between them in li1, each straight along its own contact column. N leaves its rail-row contact on column 4 and meets its stack-row contact on column 2 along that contact's inner end, and the pad of the first N gate (column 7) runs to it along the gate-contact row. The output's stack-row contacts on columns 10 and 14 each cross over the rail row's open column below or above them and meet the rail-row output contact beside them, on column 8 or 16. The two halves of the output are joined in met1 across the rail row, and the second N gate (column 17) is reached in met1 along the track two tracks off the gate-contact row into the stack row, at 2.21 in xor2_2 and 0.85 in xnor2_2. P is joined in li1 around the ends of the output strips, as in the _1 cells.

The crossings on columns 4, 10 and 14 leave no room for a contact on the gates beside them. A's gates (columns 5, 11 and 13) are joined under the nfets, and its contact sits on column 12, on a poly run across the gates of columns 11 and 13. B's gates (columns 3, 9 and 15) are joined over the pfets, and its contact is led along the gate-contact row in poly to the left of its first gate, 0.09 in from column 1, so that its npc keeps 0.135 from the cell's side. B's bridge spans twelve columns, and the resistance study, run with `python -m isthmus_slice.studies.resistance` on 2026-12-20, gives 2578 ohm from B's pin to its farthest gate in xor2_2, against 2132 ohm in xor2_1. The met1 of both cells comes no closer than 0.41 to an input pad, which leaves room for an mcon and its met1 on each pad.

A schematic study of both cells in ngspice on 2026-12-20 chose the widths, at both corners with 20 fF and a 50 ps ramp over all eight arcs and side states. Each diffusion was given the area and perimeter of a contacted one 0.29 long, as in the template's sweep. The study was a one-off script and is not kept in the project. Each row has one width, since a row is one diffusion. The single two-input gate drives twice the gate load of the _1 cell, and its output N is on every slowest path, so we widened both rows beyond the _1 widths to speed it up. The bridges allow nfets up to 0.66 and pfets up to 1.63. The table gives the worst rise and fall in ps.

| cell | nfets | pfets | rise tt | fall tt | imbalance tt | rise ss | fall ss | imbalance ss |
|---|---|---|---|---|---|---|---|---|
| xor2_2 | 0.52 | 1.5 | 194.2 | 202.0 | 3.9% | 273.1 | 294.2 | 7.5% |
| xor2_2 | 0.60 | 1.4 | 193.1 | 195.1 | 1.1% | 267.9 | 280.1 | 4.5% |
| xor2_2 | 0.65 | 1.3 | 197.4 | 192.9 | 2.3% | 270.2 | 276.0 | 2.1% |
| xor2_2 (drawn) | 0.65 | 1.4 | 190.5 | 191.5 | 0.5% | 263.4 | 274.1 | 4.0% |
| xor2_2 | 0.65 | 1.5 | 186.1 | 190.6 | 2.4% | 258.0 | 272.7 | 5.6% |
| xnor2_2 | 0.60 | 1.1 | 166.5 | 162.0 | 2.7% | 237.1 | 242.2 | 2.1% |
| xnor2_2 | 0.65 | 1.2 | 156.9 | 155.2 | 1.1% | 228.1 | 230.2 | 0.9% |
| xnor2_2 (drawn) | 0.65 | 1.3 | 153.5 | 154.0 | 0.3% | 226.2 | 229.0 | 1.2% |
| xnor2_2 | 0.65 | 1.4 | 152.0 | 153.1 | 0.8% | 225.2 | 228.2 | 1.3% |

The first row of each cell has the _1 cell's widths. Doubling the two-input gate as well would take twelve sites. With xor2_1's widths, that xor2_2 had a worst delay of 179.3 ps at tt, about 6% less than the 191.5 ps of the drawn one.

On the rc netlists that `signoff extract signoff/isthmus.toml` wrote on 2026-12-20, a deck of the balance bench's conditions (50 ps ramp, 20 fF, every arc and side state) gave the figures below with ngspice-45. The deck was written for this check and is not kept. The same deck, with xor2_1 and xnor2_1 at 10 fF, gave their figures of the characterisation notes to the tenth of a percent. The balance bench now holds both cells, and its figures are in the characterisation notes, section Balance.

| cell | worst rise tt | worst fall tt | imbalance tt | worst rise ss | worst fall ss | imbalance ss |
|---|---|---|---|---|---|---|
| isthmus__xor2_2 | 220.4 ps | 224.9 ps | 2.0% | 293.5 ps | 314.1 ps | 6.8% |
| isthmus__xnor2_2 | 181.0 ps | 180.8 ps | 0.1% | 259.9 ps | 260.3 ps | 0.1% |

In xor2_2 both worst edges pass the NOR2, with B rising while A is low for the rise and A falling while B is low for the fall. In xnor2_2 both pass the NAND2, with A rising while B is high for the rise and B falling while A is high for the fall.

## xor3_1

xor3_1 gives X = A ^ B ^ C with the same delay from each input, because every bit of the datapath enters the parity tree on one of its pins, and any difference between pins becomes PAR skew (second review, case 1). Two cascaded XORs pass two inputs through two stages and the third through one. A single complex gate in which each state turns on one stack per network puts each pin at a different height in that stack, and the third review measured 12 to 39 ps between heights at tt. Ours is built so that the netlist maps onto itself when A, B and C are renamed A to B, B to C and C to A, and so that in every state the switching pin sees the same stacks as the others would in the renamed state.

### Circuit

Each input has an inverter, a complex gate gives xnor = !(A ^ B ^ C) from the inputs and their inverses, and an output inverter gives X. Each network of the complex gate has six stacks of three transistors, two for each input. The lone stack of an input conducts when that input alone differs from the other two, and it holds the input at the rail with the other two, inverted, above it. The equal stack conducts when all three inputs are equal, and the equal stacks of the three inputs hold the three rotations of A, B and C. The pull-down and the pull-up have the same stacks with the same gates in the same order, which lets one gate column serve an nfet and the pfet above it.

| stack | pull-down conducts | pull-up conducts | at the rail | middle | next to xnor |
|---|---|---|---|---|---|
| lone A | A=1, B=0, C=0 | A=0, B=1, C=1 | A | !B | !C |
| lone B | A=0, B=1, C=0 | A=1, B=0, C=1 | B | !C | !A |
| lone C | A=0, B=0, C=1 | A=1, B=1, C=0 | C | !A | !B |
| equal A | all high | all low | A | B | C |
| equal B | all high | all low | B | C | A |
| equal C | all high | all low | C | A | B |

When A switches with B and C low, the output falls through the lone stack of A with A at the rail, and rises through the three equal stacks with A at every height. When B switches with A and C low, the same happens with B in A's places. Each input sees its own set of stacks in each group of side states, and the sets are the same under the renaming, so the schematic has no spread at all.

Every nfet is 0.64 and every pfet 1.52 wide, the input and output inverters have two fingers each, and the output inverter's nfets are 0.8. That is 52 transistors. A schematic study in ngspice on 2026-12-20, with a 50 ps ramp and 10 fF on X over all 24 arcs and side states at both corners, chose these, with 1 fF on every inner node and each diffusion given the area and perimeter of a contacted one 0.29 long. The study was a one-off script and is not kept in the project. The order of the two inverted inputs in the lone stacks and the direction of rotation in the equal stacks give four variants, which all have zero spread. Of the two that we simulated, the one drawn gave 12.4% at tt against 14.4% for the other. The nfets can't be wider than 0.64 and the pfets than 1.525, because of the contacts below and above them (see the layout below), and the inverters share their rows' widths. The table gives total widths of the inverters over their fingers, and the worst delays in ps.

| complex gate n / p | input inverters n / p | output inverter n / p | rise tt | fall tt | imbalance tt | rise ss | fall ss | imbalance ss |
|---|---|---|---|---|---|---|---|---|
| 0.64 / 1.55 | 0.64 / 1.55 | 0.64 / 1.55 | 377.6 | 446.6 | 16.7% | 638.2 | 669.9 | 4.9% |
| 0.64 / 1.55 | 0.64 / 1.55 | 1.28 / 3.1 | 367.8 | 424.7 | 14.4% | 623.5 | 631.4 | 1.3% |
| 0.64 / 1.55 | 1.28 / 3.1 | 1.28 / 3.1 | 366.7 | 406.5 | 10.3% | 621.9 | 604.8 | 2.8% |
| 0.64 / 1.52 | 1.28 / 3.04 | 1.28 / 3.04 | 364.0 | 410.0 | 11.9% | 616.8 | 609.9 | 1.1% |
| 0.64 / 1.52 | 1.28 / 3.04 | 1.6 / 3.04 (drawn) | 371.5 | 397.0 | 6.7% | 629.0 | 586.2 | 7.0% |

The worst rise is an input rising with the other two low, through the lone stack's nfets. The worst fall is an input changing with one other input high, through its inverter and then a pfet stack.

### Layout

The 24 gates of the complex gate and the input inverters lie in one chain, three copies of one group, one for each input, with the inputs renamed from one group to the next. The output inverter has a diffusion of its own at the right. For input x, with y the next input and z the one after, a group runs as follows, from its left xnor contact to its right one.

| column in the group | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| contact or gate | xnor | !z | open | !y | open | x | rail | x | !x | x | rail | x | open | y | open | z | xnor |
| gate contact | | below the nfets | | on the row | | on the row at column 6 | | | | on the row at column 10 | | | | on the row | | above the pfets | |

The left stack is the lone stack of x read from the xnor end, and the right one its equal stack. The inverter of x shares both rail contacts, and the contact between its two fingers is !x, which crosses the gate-contact row in li1. Each inverter finger and the rail-end gate beside it are both x, so one contact on the rail column serves both, on a poly run along the row. The middle gates of both stacks are contacted on the row. The gates beside the xnor contacts can't be, since the two contacts beside every xnor column would leave xnor no way across the row, and two neighbours can't both be contacted on the row anyway. So the inverted input next to xnor is contacted below the nfets and the true one above the pfets. Both contacts keep 0.19 from the diffusion (licon.14). Above the pfets the contact also keeps 0.11 from psdm (licon.9), so psdm is cut back over each one to 0.13 above the pfets, and the contact ends 0.11 below a mirrored neighbour's psdm, which reaches 0.19 past the rail. That limits the pfets to 1.525, and the contact below, with its li1 0.17 from the rail's li1, limits the nfets to 0.64. The chain ends on xnor contacts, the output inverter needs a break of two columns, and the cell is 30 sites wide, where the kit's xor3_1 takes 19. The area goal stays open.

Every xnor contact crosses the gate-contact row in li1. The nets are joined in met1 on the horizontal tracks, with li1 risers on the stacks' open columns, and no met2. Input pins are the two contacts of their group on the row and the met1 that joins them.

| track | y | nets |
|---|---|---|
| 10 | 3.57 | xnor, from every xnor contact and down to the output inverter's contact |
| 9 | 3.23 | a run of each of B, C and A, 13, 14 and 10 columns long, and VPWR over inverted A |
| 8 | 2.89 | inverted A |
| 7 | 2.55 | inverted B |
| 6 | 2.21 | A |
| 5 | 1.87 | B |
| 4 | 1.53 | each input's two contacts, and C back to the middle gate of its equal stack |
| 2 | 0.85 | inverted C |
| 1 | 0.51 | inverted A and inverted B, to their contacts below the nfets |

### Spread after extraction

The schematic has no spread, so whatever spread the drawn cell has comes from its wiring. We measured it on the rc netlists that `signoff extract` wrote, with a deck of the balance bench's conditions (50 ps ramp, 10 fF, all 24 arcs and side states) and ngspice-45, each time the routing changed, on 2026-12-20. The deck was a one-off and is not kept. The figure is the one that the locked row defines, the largest spread over the three groups of side states.

| routing | spread tt | spread ss | imbalance tt | imbalance ss |
|---|---|---|---|---|
| xnor on track 9, between inverted A and C | 22.2 ps | 34.6 ps | 17.7% | 4.9% |
| xnor on track 10, runs of A, B and C on track 9 | 5.5 ps | 6.2 ps | 14.1% | 1.8% |
| the same, with A's run moved off inverted A and C's lower run onto the row | 5.2 ps | 7.9 ps | 14.5% | 2.2% |
| the same, with the risers beside xnor made alike | 3.6 ps | 5.7 ps | 14.7% | 2.4% |
| the same, with VPWR over inverted A on track 9 | 3.7 ps | 4.4 ps | 14.5% | 2.2% |
| the same, with the output nfets at 0.8 (drawn) | 3.7 ps | 4.4 ps | 9.9% | 2.5% |

The first layout put xnor between the runs of inverted A and C. With both other inputs low, a rising A makes inverted A fall beside xnor while xnor falls, which helps it, and a rising C beside xnor holds it back. So A was the fastest input and C the slowest, by 18 ps, and the other way round in the group with one other input high, where xnor rises. With xnor on the top track, under the VPWR rail, and each true input given a run of about the same length beside it, the couplings nearly balance. The risers of the contacts above the pfets ran down beside the xnor strips for different lengths, and making them alike balanced the true inputs' couplings. The last step covers the stretch of inverted A's run that still saw xnor through a gap on track 9. In the drawn cell's extracted netlist, xnor couples 0.53, 0.57 and 0.60 fF to A, B and C, and 0.18, 0.15 and 0.17 fF to their inverses.
### Memory of the last edge

As drawn, xor3_1 remembers its last edge. After xnor rises, the nodes of the pull-down stacks that hang on xnor through an open nfet charge to about a threshold below the supply, and then go on creeping up for nanoseconds. Take C rising with A low and B high, which makes X fall and xnor rise. In the lone stack of B, the node between the inverted C and inverted A gates stood at 1.084 V 0.5 ns after X crossed 50%, at 1.160 V 2.8 ns after and at 1.187 V 5 ns after, and xnor itself at 1.688 V 0.5 ns after and 1.800 V 5 ns after. When C falls again, that charge has to leave through the stack with xnor's own, so the later the edge comes, the slower X rises: 319.6 ps 0.5 ns after the crossing, 341.3 ps 5 ns after it and 371.7 ps from the operating point. These come from scratch runs of the deck of `python -m isthmus_slice.studies.history` at tt on the rc netlist of the clean-clone `.ci/run` of commit 9d91067, on 2026-12-21, with the edge that comes 5 ns after placed after an edge from the operating point. The balance bench places it after an edge that itself came 0.5 ns after the one before, and there the delay 5 ns after was 349.6 ps. The cell's history figure in the bench was 8.58% at tt and 12.83% at ss, against the 5% of the specification (see the characterisation notes, section Memory of the last edge).

We tried the designs below in ngspice before drawing anything, with `python -m isthmus_slice.studies.history measure` on 2026-12-21, at a 50 ps ramp and 10 fF over all 24 arcs and side states, with the edges placed as in the balance bench. The schematic netlists give each diffusion the area and perimeter of a contacted one 0.29 long, as in the circuit study above, and carry no wiring. Their spread and imbalance are taken over the edges from the operating point, and the worst delay is the slower of the worst rise and the worst fall. The sites of the designs not drawn are estimates from their gate columns and the breaks in their diffusion.

| design | transistors | sites | spread tt / ss | history tt / ss | worst delay tt / ss | imbalance tt / ss |
|---|---|---|---|---|---|---|
| complex gate as drawn, rc netlist | 52 | 30 | 2.8 / 4.4 ps | 8.58 / 12.83% | 418.5 / 634.0 ps | 5.0 / 4.2% |
| complex gate, schematic | 52 | 30 | 0 / 0 ps | 8.31 / 12.71% | 362.0 / 571.4 ps | 4.9 / 5.8% |
| two transmission-gate XORs in cascade, schematic | 22 | about 12 | 94.5 / 164.6 ps | 0.29 / 0.97% | 314.1 / 515.4 ps | 18.5 / 20.9% |
| three rotated transmission-gate chains, schematic | 50 | about 38 | 0 / 0 ps | 0.01 / 0.12% | 238.8 / 380.9 ps | 3.7 / 7.3% |
| the same in one run of diffusion, two more columns a chain, schematic | 64 | about 34 | 0 / 0 ps | 0.08 / 0.31% | 285.1 / 465.2 ps | 6.3 / 12.1% |

The complex gate remembers its last edge in the schematic nearly as much, so the wiring is not the cause. The cascade of two transmission-gate XORs has no memory, but it puts 94.5 ps between its pins at tt. In the chain design, chain k takes input k as data through two inverters, the next input as the select of a first pair of muxes, which give x ^ y and its inverse, and the input after that as the select of a mux that gives xnor. The three chains, in the three rotations, drive one xnor node, and an inverter gives X. Every node is driven through an nfet and a pfet side by side, so it reaches its rail at once and nothing creeps. The chain design has no spread in the schematic, next to no memory, and is faster than today's cell at both corners. Its transmission gates are 0.42 nfets with 0.64 pfets, its inverters 0.42 / 0.84, and its output inverter 0.84 / 1.52. The second chain design draws each chain as one run of diffusion with all its columns full height, which needs two more columns a chain and a single width per row (0.42 and 1.0).

Neither chain design is drawn. Each chain needs every input and its inverse, so seven nets cross the whole cell, A, B, C, their inverses and xnor, and in each chain the nodes x ^ y and its inverse cross each other between the rows. A gate contact reaches met1 from the gate-contact row, from below the nfets or from one of two rows above the pfets. With short stubs the gates can then reach tracks 1, 3, 5, 7, 9 and 10, six tracks for the six input nets, as long as tracks 4 and 8 carry no run, and the diffusion contacts of the inverses reach tracks 3, 5 and 7. That leaves each chain's own nets, x ^ y, its inverse and the buffered x, to cross between the rows in li1 alone, since a met1 jog would cut the runs on tracks 3 and 5, and the gate contacts on the row take the columns where li1 could cross. We found no drawing of the single run of diffusion that fits. Breaks in the diffusion, where li1 crosses freely, would take the first chain design to about 38 sites or more, and giving each chain inverters of its own for its selects leaves four cell-wide nets but takes about 46 sites. met2 inside the cell would block the tracks that the datapath tiler runs over its cells. xor3_1 therefore stays as drawn, with its 2 ns settle time in the characteriser, and its history row stays open in `signoff/pending` with its figures.

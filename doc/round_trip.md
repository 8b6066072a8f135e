# GDS round trip through Magic

signoff judges a layout as Magic reads it, and a layout that someone later edits in Magic is saved as .mag and written back to GDS. Our round trip checks that this path leaves the drawing of our cells alone. `python -m isthmus_slice.studies.round_trip` reads a GDS into Magic, saves every cell as .mag, loads the top cell from the .mag files in a fresh Magic session, writes GDS again, and XORs the result with the original in KLayout.

## The tool

Each layout takes two Magic sessions, one after the other, both running `round_trip.tcl` in a scratch folder of its own under `build/roundtrip/LAYOUT/mag`.

| session | what it does | closing line |
|---|---|---|
| save | `gds readonly false`, `gds read`, then `writeall force` on every cell read, and a check that each .mag exists | `@@finished`, after one `@@saved CELL` line per cell |
| write | `load` of the top cell from its .mag, `cif ostyle gdsii`, `gds write` | `@@finished`, after `@@ostyle gdsii` |

We set `gds readonly false` because a cell read with `gds readonly true` keeps a pointer to the GDS it came from, and `gds write` then copies that GDS back unchanged, which would hide the trip. We write with the kit's `gdsii` output style, which the kit's tech file marks as the style for real GDS output. It writes every drawing layer from Magic's own types, with contacts cut into squares on the kit's pitch. The other output styles of `sky130A.tech` are `drc`, `density` and `wafflefill`, which write layers for checks and fill rather than the drawing.

KLayout then flattens both layouts into their top cells, merges each layer and XORs five drawing layers. These are the layers that Magic must give back as drawn.

| layer | GDS | compared |
|---|---|---|
| diff | 65/20 | yes |
| tap | 65/44 | yes |
| poly | 66/20 | yes |
| li1 | 67/20 | yes |
| met1 | 68/20 | yes |
| nwell, nsdm, psdm, npc, areaid.sc and the boundary | | no, Magic derives or regenerates them |
| licon, mcon and the vias | | no, Magic writes them as its own squares |
| met2 and above, pins and labels | | no |

Every XOR must be empty. Magic may rename cells, add cells for its contacts or split a layer into tiles, so the comparison looks only at the merged, flattened geometry of each layer. For each layout the tool also lists the layers that it did not compare, and marks those that Magic gave back changed, so that the report says what was left out.

## Running it

`make roundtrip` runs the tool on every cell in `build/gds`, on the routed block, on the strap sampler and on the datapath macro, two layouts at a time, and `make test` runs it beside the other own checks. Each session leaves its script and log in the layout's folder, with the .mag files and the GDS that Magic wrote, `returned.gds`. The tool writes `build/roundtrip/report.md` with each layout's areas before and after and its XOR on each compared layer.

It exits 0 when every XOR is empty and 1 when any is not, and it prints each change with its layer, its area and the first three places as boxes in um, such as

```
one_rectangle_off_grid: met1 changed by 0.001000 um2 in 2 places: (0.000, 0.000)-(0.001, 0.500), (1.000, 0.000)-(1.001, 0.500)
```

It exits 2 when a layout can't be compared. That is a missing or garbled GDS, a missing top cell, two layouts with one top cell, a missing `magic` or `$PDK_ROOT`, a Magic session that crashes, exits with an error or ends without its closing line, an output style other than gdsii, and a GDS from Magic that KLayout can't read.

## Results

In the run of the tool on 2026-12-20 at commit 332709c, as `make roundtrip` runs it, every cell, the routed block and the strap sampler came back unchanged on all five layers. The 13 layouts took 12.4 s of wall time, two at a time.

| layout | cells saved | both sessions |
|---|---|---|
| each of the 11 cells | 1 | 1.2 s to 1.7 s |
| isthmus_block | 20 | 1.7 s |
| isthmus__strap_sampler | 12 | 2.3 s |
| isthmus_datapath | 10 | 3.2 s |

The datapath macro's row comes from a run of the tool on it alone on 2026-12-21, in which it came back unchanged on all five layers.

Magic gave back the same cells by name in the block and the sampler, with no cells of its own for the contacts. On the layers that we don't compare it changed these.

| layer | what Magic gave back |
|---|---|
| nsdm and psdm | only around diffusion and taps, 27% to 68% of the area we draw, and none in fill_1 |
| areaid.sc (81/4) | none in fill_1 and tap_1, which have no transistor, and so less in the block and the sampler |
| met5 pins (72/16) in the block | a third of the area |

The gdsii style writes the implants from Magic's diffusion and tap types, and writes areaid.sc only over cells that hold standard-cell transistors, out to the cell's boundary (its comment reads "STDCELL applies to all cells containing scnfet or scpfet"). These layers are rebuilt rather than copied, which is why they are left out of the comparison. signoff judges a .mag through the GDS that Magic writes, so a cell that we ever kept as .mag would reach signoff with these implants, not ours.

## Cases that Magic changes

`tests/cases/round_trip/draw.py` draws the cases below into a temporary folder, since no GDS is committed, and `tests/test_round_trip.py` runs the tool on them.

| case | drawn | result |
|---|---|---|
| one_rectangle_on_grid | a met1 rectangle 1 by 0.5 um at x = 0.005 um | unchanged |
| one_rectangle_off_grid | the same rectangle at x = 0.001 um | met1 changed by 0.001 um2 in 2 places, exit 1 |
| placed_off_grid | poly in a subcell placed 0.002 um off the grid | poly changed by 0.004 um2 in 2 places, exit 1 |
| diff_over_tap | diffusion half under a tap | diff changed by 0.5 um2 at (0.500, 0.000)-(1.000, 1.000), exit 1 |
| crossing_boundary | li1 and met1 that run 0.3 and 0.5 um past the cell boundary and areaid.sc | unchanged, with areaid.sc changed and not compared |

Magic for sky130A reads GDS onto a grid of 5 nm and snaps what lies off it, with the warning "Input off lambda grid by 1/5; snapped to grid". The off-grid rectangle moves 1 nm to the left onto the grid, so the XOR is a strip 0.001 um wide and 0.5 um tall at each end, 2 x 0.001 x 0.5 = 0.001 um2. The test holds the tool's figure to that hand calculation. A subcell placed off the grid is snapped as a whole. Magic holds one type at a point, so where diffusion lies under a tap the tap wins and the diffusion loses that half. A shape that crosses the cell boundary comes back as drawn, since Magic clips nothing to the boundary when it writes GDS. We drew that case because we expected a change there, and it stays in as a case that passes.

Our cells are drawn on the 5 nm grid of the template, which is why they come back unchanged.

# Magic DRC, hierarchical and flattened

Magic checks a hierarchy cell by cell. Each cell is checked alone, and a parent then checks, flattened, the areas where its own paint or its subcells come near one another. Errors can therefore appear in a hierarchy that vanish when the same layout is flattened, and the other way round (see the thread "sky130_fd_sc_hvl_lsbufhv2lv_1 is showing some DRC errors", where a marker layer that Magic reads per cell gave errors in a parent only). signoff runs Magic's full rules on a flattened copy of each cell, the abutment array and the block, and it stays the judge of zero errors. Our tool, `python -m isthmus_slice.studies.magic_drc`, checks something else: that Magic counts the same errors on the hierarchy as read and on a flattened copy.

## The tool

For each layout the tool runs two Magic sessions side by side, one on the GDS as it is and one on a copy that KLayout has flattened into the top cell, with every layer kept. Each session runs `magic_drc.tcl`, which reads the GDS, sets `drc style drc(full)` and `drc euclidean on`, and runs `drc check` and `drc catchup`. It then reads the counts below and prints them on lines that the Python driver parses.

| figure | Magic command | compared between the runs |
|---|---|---|
| error tiles of the top cell | `drc count total` | yes |
| markers of each rule in the top cell and below it | `drc listall why`, over the top cell grown by 20 um | yes |
| error tiles held in each subcell from checking it alone | `drc listall count` | no, listed |
| markers of each rule in such a subcell | `drc listall why` in that subcell alone | no, listed |

A rule name is what Magic's why string holds in its last parentheses, such as `li.5` in "Local interconnect overlap of poly contact < 0.08 in one direction (li.5)". Every why string in the drc section of the kit's `sky130A.tech` parses this way, and a test holds that. A tile is a piece of Magic's error plane, so `drc count total` and the markers of `drc why` differ in number. On inv_1 the two LU.3 markers lie inside the nwell.4 marker and merge with it, which gives 3 tiles for 5 markers.

The 20 um margin is there because a marker lies beside the edge it judges, and the longest rule distance that our layers can meet is 15 um (LU.2 and LU.3). On a flattened copy, a count of zero tiles must come with no markers and the other way round.

`make magic` runs the tool on every cell in `build/gds`, on the routed block, on the strap sampler, on the datapath macro and on signoff's abutment array, and writes `build/magic/report.md` with a table of rule, hierarchical and flattened counts for each layout. Each session leaves its script and log under `build/magic/LAYOUT/`. The tool exits 0 when the two runs agree on every layout, 1 when they differ anywhere, and 2 when a layout could not be checked. It prints each difference with the rule, both counts and Magic's text. A missing or garbled GDS, a missing top cell, a missing `magic` or `$PDK_ROOT`, a crash, a session that ends without the script's closing line, a why string with no rule name and any line that the driver can't read are all exit 2, never a count of zero.

### drc count total

Plain `drc count` prints a line for each cell with errors and, while Magic's background checker is on, as it is in a batch run, a last line "Total DRC errors found: 0". The course page "Reading DRC errors" (section "The four DRC commands") warns of this line on a cell with no subcells, and in Magic 8.3 revision 629 it read 0 on every layout we tried. `drc count total` prints the sum in that line instead. In Magic 8.3 revision 629 the sum covers the top cell's own error plane only, as the DRC=N of Magic's window does, and `drc listall count` lists every cell's tiles. The tool reads the printed total and checks it against the top cell's entry of `drc listall count`, so a run that reads the wrong count stops with both numbers. The fault `drc_plain_count` patches the script to read plain `drc count`, and the tool's test on a known-bad cell then fails with "drc count total reads 0, but drc listall count finds 8 error tiles in known_bad".

### Passes of drc check

A parent takes copies of its subcells' errors, outside the areas that it checks flattened, when it is checked itself. From a GDS that lists the parent before its subcells, the parent is checked first on the first pass and takes nothing. On the marker case below, written parent first, one pass of `drc check` and `drc catchup` left 0 tiles in the top cell, and a second pass left 3, as the GDS written subcell first gives after one pass (a scratch run of Magic 8.3 revision 629 on 2026-12-20). The tool therefore checks a layout with subcells again until `drc listall count` is the same after two passes in a row, at most five times, and fails if it is still changing. The marker case takes three passes parent first and two subcell first, and both orders give the same counts.

## Layers and rules

The tool runs every rule of Magic's `drc(full)` style in the kit's `sky130A.tech`, with Euclidean distances. That covers width, spacing, enclosure and area on diff, tap, poly, licon, li1, mcon, met1 to met5 and the vias, the nwell rules, the latch-up rules LU.2 and LU.3, licon.16 for taps, and the rules that tell standard-cell transistors from others. Magic reads nsdm and psdm only to type diffusion and tap, reads areaid.sc (81/4) as the standard-cell marker and the cell's boundary, reads pin shapes as part of their layer, and ignores npc. It doesn't run density or antenna rules, and the kit rules that neither deck holds are our own check's (`doc/uncoded_rules.md`). The tool judges only that the two runs agree. Zero errors is signoff's verdict, with the kit's KLayout deck beside Magic.

## Our cells, the array and the block

In the run of the tool on 2026-12-20 at commit 4f24055, as `make magic` runs it, with two sessions at a time, every layout gave the same counts hierarchical and flattened. The whole step took 46 s of wall time, and signoff reported 14 s for its abutment check within it.

| layout | error tiles | markers by rule | hierarchical | flattened |
|---|---|---|---|---|
| isthmus__inv_1 | 3 | LU.2 2, LU.3 2, nwell.4 1 | 1.4 s | 1.4 s |
| isthmus__tap_1 | 0 | | 1.3 s | 1.5 s |
| isthmus__conb_1 | 3 | LU.2 2, LU.3 2, nwell.4 1 | 1.4 s | 1.3 s |
| isthmus__xor2_1 | 7 | LU.2 6, LU.3 6, nwell.4 1 | 1.4 s | 1.3 s |
| isthmus__xnor2_1 | 7 | LU.2 6, LU.3 6, nwell.4 1 | 1.8 s | 1.5 s |
| isthmus__a21oi_1 | 5 | LU.2 4, LU.3 4, nwell.4 1 | 2.0 s | 1.9 s |
| isthmus__buf_2 | 5 | LU.2 4, LU.3 4, nwell.4 1 | 1.5 s | 1.9 s |
| isthmus__fill_1 | 1 | nwell.4 1 | 1.9 s | 1.6 s |
| isthmus__xor2_2 | 10 | LU.2 9, LU.3 9, nwell.4 1 | 1.4 s | 1.5 s |
| isthmus__xnor2_2 | 10 | LU.2 9, LU.3 9, nwell.4 1 | 1.8 s | 1.8 s |
| isthmus__xor3_1 | 29 | LU.2 28, LU.3 28, nwell.4 1 | 1.4 s | 1.6 s |
| isthmus_block | 0 | | 3.2 s | 2.7 s |
| abutment array (checked) | 0 | | 10.5 s | 10.0 s |
| isthmus__strap_sampler | 0 | | 12.1 s | 11.5 s |
| isthmus_datapath | 0 | | 7.4 s | 5.8 s |

Every cell but tap_1 and fill_1 has diffusion and no tap, so alone it breaks the latch-up rules LU.2 and LU.3, and every cell but tap_1 has an nwell with no tap, which breaks nwell.4. These are the tap faults of a lone cell. signoff's drc check places each cell between taps, and the block and the array hold taps.

The block's 13 subcell definitions hold 90 more tiles from checking each alone, which neither count of the block includes and which the tool lists in the report without comparing. They are the lone-cell tap faults above and those of the router's via cells, which alone are under their layers' least area or width: VIA_L1M1_PR_MR (li.6 2, met1.6 3), VIA_M2M3_PR (met3.6 3) and VIA_via5_6_1600_1600_1_1_1600_1600 (met5.1 3, met5.4 3). In the block every such area lies where the block's own paint or a neighbour comes near, so the block checks it flattened and finds nothing, and `drc why` over the block leaves the subcells' own errors out there. The flattened block has no subcells and none of these tiles.

The strap sampler (see the template notes, section "The strap sampler") was added later, and its row comes from a run of the tool on it alone on 2026-12-20 at commit 9e8323c, with its two sessions side by side. Its top cell holds the met2 straps and 398 instances of the row cells. Both runs count no error, and its 11 subcell definitions hold 80 tiles from checking each alone, the lone-cell tap faults of the ten cells other than tap_1 in the table above (3 + 3 + 7 + 7 + 5 + 5 + 1 + 10 + 10 + 29).

The datapath macro's row comes from a run of the tool on it alone on 2026-12-21, two sessions side by side. Both runs count no error, and its subcells hold 60 tiles from checking each alone, the same lone-cell tap faults of the eight cells other than tap_1 that it places. The first run on the macro stopped with "the counts still change after 5 passes", although every pass had found the same counts: Magic lists the cells of `drc listall count` in no fixed order, and the script compared the lists as they came. It now sorts them first.

signoff writes the abutment array flat, as one cell named `checked`, so both runs read the same geometry and their agreement says nothing about hierarchy. The array is in the tool's runs so that its count is read the same way as the others'.

## Where the runs differ

We drew the cases below, where the runs differ. They are in `tests/cases/magic_drc/draw.py`, and `tests/test_magic_drc.py` runs the tool on them and holds the counts given here.

### A licon and its poly in a subcell, li1 in the parent

`li5_corner_placed` holds a licon on its poly pad in a subcell, and the li1 around it, with the licon in a corner, in the top cell. Flattened, Magic finds li.5 at the corner (4 markers, 4 tiles). In the hierarchy it finds nothing, because it reads no contact at all, and the cell reads as poly beside li1. The kit's GDS input rules in `sky130A.tech` build a poly contact from a cell's own licon, li1 and poly together with the layers that its subcells copy up to it, so that a contact split over two cells can still be read. We drew the corner case split every way, each with the subcell first in the GDS, as KLayout writes our block. Poly alone in the subcell, the licon alone, the licon with its li1, and li1 with poly all give li.5 with 4 markers in both runs. Only the licon with its poly in the subcell and the li1 in the parent gives no contact in either cell. The centred case split that way passes both runs, with no contact to judge.

In our runs the copied-up layers reached a parent only when its subcell was read first. `li5_split_licon_parent_first`, the licon alone in the subcell with the parent first in the GDS, loses its contact too, and the runs disagree on li.5, 0 against 4, where the same split with the subcell first agrees.

On `li5_corner_placed` the runs disagree on li.5, 0 against 4, and on the top cell's tiles, 0 against 4. Our cells draw li1 over every licon in the cell itself (our rule check's licon.4), so no licon of the block or the array is split over cells.

### The standard-cell marker in the parent

`marker_in_parent` holds an nfet in a subcell, with its diffusion licons 0.05 um from the gate, and draws areaid.sc over it in the top cell only. The kit allows 0.05 um for a standard-cell gate and asks 0.055 um for any other (licon.11). Magic types a transistor as a standard-cell one only where areaid.sc lies in the same cell as its diffusion and poly when it reads the GDS, and its input rules copy no areaid.sc from one cell to another. In the hierarchy the nfet is therefore an ordinary one, and Magic gives licon.11 with 4 markers, 3 of its tiles copied into the top cell. The flattened copy holds the marker and the nfet in one cell and is clean. The runs disagree on licon.11, 4 against 0, and on the top cell's tiles, 3 against 0. `marker_in_cell`, with the marker drawn beside the nfet in its own cell, is clean in both runs.

This is the hierarchy's side of the problem in the thread on the level shifter. A flattener that dropped areaid.sc would turn every standard-cell transistor into an ordinary one on the flattened side instead. Our flattened copy keeps 81/4, and our cells keep 0.07 um from each diffusion licon to its gate, over both limits.

## Directional enclosure cases

li.5 asks li1 to pass a licon by 0.08 um, and met1.5 asks met1 to pass an mcon by 0.06 um, in one direction. "Reading DRC errors", section "In one direction", reads this as an axis on which the shape passes the contact on both sides. Magic checks it corner by corner: at each corner of the contact, one of the two sides that meet there must pass by the rule. The two readings fail the same contacts. Magic marks a failing corner with two markers, one on each side, the rule's length along the side and as deep as the shape falls short.

A centred contact sits in a shape 0.37 by 0.23 um, 0.1 um past it on x and 0.03 um on y, so that x holds alone. The corner case puts the same contact at the left end of the shape, against its edge in li1 and 0.03 um from it in met1 (the least that met1.4 allows), so that both left corners fail. Each case is drawn flat, and again with the contact in a subcell and the shape in the top cell (placed). The tests ask for the rule in both runs on each corner case and for nothing on each centred one.

| case | hierarchical | flattened | result |
|---|---|---|---|
| li5_centred | none | none | passes |
| li5_corner | li.5 4 | li.5 4 | passes |
| met15_centred | none | none | passes |
| met15_corner | met1.5 4 | met1.5 4 | passes |
| li5_centred_placed | none | none | passes, with no contact read in the hierarchy |
| li5_corner_placed | none | li.5 4 | listed miss, with no contact read in the hierarchy |
| met15_centred_placed | none | none | passes, with 4 tiles of met1.4 held in the contact's subcell alone |
| met15_corner_placed | met1.5 4 | met1.5 4 | passes |

`li5_corner_placed` stays in the tests as a listed miss (an xfail with strict=True), for the reason above. The limits are held on each axis, with the other axis failing on its own: li1 0.08 um past the licon on both sides passes and 0.075 um fails li.5, and met1 0.06 um past the mcon passes and 0.055 um fails met1.5, on x and on y, in both runs.

## Tests

`tests/test_magic_drc.py` draws every case with `tests/cases/magic_drc/draw.py` into a temporary folder, since no GDS is committed, and runs the tool on them two sessions at a time. It also holds the count parser to a hand count of `known_bad`, a corner licon and a corner mcon in one cell. Each contact fails at its two left corners and each failing corner gives two markers, so Magic must report li.5 4, met1.5 4 and 8 tiles, none of the markers touching another. The unequal cases are tested both ways: licon.11 is higher in the hierarchy and li.5 in the flattened copy. Canned Magic output tests each way the driver must fail, and a stand-in `magic` on the PATH crashes, exits with an error or stops early.

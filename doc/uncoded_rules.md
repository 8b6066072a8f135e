# Kit rules that neither sign-off deck judges

signoff judges our cells, their abutments and the routed block with two decks: the kit's KLayout deck for sky130A (release 2024.2.11_01.09, with its front-end, back-end and grid rules) and Magic's sky130A rules in the drc(full) style. Between them they leave a handful of the kit's periphery rules unjudged on our layouts. Some are not coded in the KLayout deck at all, some are coded only inside areaid.ce (81/2), which we never draw, and Magic has no equivalent for them. It ignores npc on input, reads implants only to type diffusion, drops a licon with nothing above or below it, and reads pin shapes as part of their layer.

Our own check, `make rules`, holds those rules. It is `python -m isthmus_slice.studies.uncoded_rules`, and it runs on the GDS of every cell just built and, as blocks, on the routed block, the datapath macro and the strap sampler. Its limits are the kit's values in `src/isthmus_slice/kit_rules.py`, which the cells are never drawn with, so a wrong value in the template spec can't move a limit. It prints one line for each violation, with the rule, the layout and the place in um, and ends with a summary.

| rule | value | what our check holds | where |
|---|---|---|---|
| licon.1 | 0.17 | every licon, after merging, is a 0.17 by 0.17 square | cells and block |
| licon.4 | | every licon has li1 over it and poly, diff or tap under it | cells and block |
| licon.9 | 0.11 | every poly licon is 0.11 from psdm and does not touch it | cells and block |
| licon.15 | 0.1 | npc encloses every poly licon by 0.1 | cells and block |
| licon.18 | | every poly licon lies inside npc | cells and block |
| npc.4 | 0.09 | npc is 0.09 from every gate and does not touch it | cells and block |
| n/psd.5a | 0.125 | the implant over a diffusion encloses it by 0.125 | cells and block |
| n/psd.5b | 0.125 | the implant over a tap encloses it by 0.125 | cells and block |
| n/psd.7 | 0.13 | nsdm is 0.13 from p diffusion and tap, and psdm from n diffusion and tap | cells and block |
| n/psd.9 | | every diffusion and tap lies inside nsdm or psdm | cells and block |
| n/psd.10a, n/psd.10b | 0.265, 0.255 um2 | each merged nsdm and psdm shape has at least that area | block only |
| x.5 | | every pin shape lies inside the drawing of its layer | cells and block |

A poly licon is a licon over poly and over no diffusion or tap, and a gate is poly over diffusion. A diffusion's type is the implant it lies inside. The routed block, the datapath macro and the strap sampler place only some of the abutments and flips that signoff's abutment check lays out, and our check does not run on that abutment array yet, which stays open in the pending list. Implant area is judged only in a block, because tap_1's implant strips at the rails are 0.175 um2 alone and join a neighbour's implant in every row. A diffusion that lies across both implants fails n/psd.5a with a note, because the kit excepts a butting edge there and our cells never draw one. A pwell pin (122/16) has no drawing layer to lie inside, so x.5 does not judge it.

The check exits 1 on a violation and 2 when a layout can't be read: a missing or garbled GDS, a missing top cell, a cell with no shapes, poly with no poly licon, or poly licons with no psdm anywhere (which would leave licon.9 with nothing to measure). Its tests are in `tests/test_uncoded_rules.py`, and four faults in `signoff/isthmus.toml` plant a missing npc or template values that only this check catches.

## What this check found

The first run found n/psd.7 broken in every logic cell. The cells had one implant boundary at 1.725, where nsdm met psdm. That boundary kept licon.9 (the poly licons end at 1.615) but left nsdm 0.125 from the pfet band at 1.85. No single boundary can keep both rules with the bands where they are, so nsdm now stops at 1.385, 0.13 above the nfet band, and the gate-contact row has no implant. The kit's own sky130_fd_sc_hd cells leave the same gap. The change moves no device, so the LEF, the netlists and the Liberty are unchanged.

It also found that the routed block's GDS carried its port shapes on the pin purpose only (x.5). Past the end of each wire the port had no drawn metal, which only signoff's own copy of pins into drawing hid. The block's stream now writes a port's metal on both purposes.

## Margins today

These follow from the template spec. The edges sit at one height in every cell, and our check on the routed block, which holds abutted and mirrored cells, finds nothing nearer.

| rule | limit | today | between |
|---|---|---|---|
| licon.9 | 0.11 | 0.110 | psdm at 1.725 and the top of every poly licon at 1.615 |
| licon.15 | 0.1 | 0.100 | npc and every poly licon |
| npc.4 | 0.09 | 0.090 | the npc bottom at 1.345 and the nfet band top at 1.255 |
| n/psd.5a | 0.125 | 0.125 | psdm at 1.725 and the pfet band at 1.85 |
| n/psd.5a | 0.125 | 0.130 | nsdm at 1.385 and the nfet band at 1.255 |
| n/psd.5b | 0.125 | 0.125 | tap_1's psdm top at 1.345 and its p tap top at 1.22 |
| n/psd.7 | 0.13 | 0.130 | tap_1's nsdm at the VGND rail (0.19) and its p tap at 0.32, and the same at VPWR |
| n/psd.7 | 0.13 | 0.465 | nsdm at 1.385 and the pfet band at 1.85 |

## Which deck holds which rule

Several of the KLayout deck's rule names differ from the kit's rule numbers.

| KLayout deck's name | kit rule | what the deck checks |
|---|---|---|
| licon.3 | licon.1, least width only | licon at least 0.17 wide |
| licon.4 and licon.4_a | licon.13 | npc 0.09 from a diffusion licon, and no overlap |
| licon.5 | licon.17 | no licon over both poly and diffusion |
| licon.6 | licon.15 and licon.18 in the core | npc encloses poly licons by 0.045, inside areaid.ce only |
| nsdm.1, psdm.1 | n/psd.2 | implant space 0.38 |
| nsdm.2, psdm.2 | n/psd.1 | implant width 0.38 |
| nsdm_psdm_overlap | n/psd.8, diffusion only | no diffusion under both implants |

The KLayout deck holds npc.1 and npc.2 (npc width and space, 0.27) and licon.13 on every cell, abutment and block, so our check leaves them to it. Magic's rules hold most of the licon, poly and diff/tap rules that the KLayout deck leaves out, as the table below shows.

Every rule below is either uncoded in the kit's KLayout deck or coded there only inside areaid.ce, and our cells, an abutment, two mirrored rows, the tiled datapath with its met2 straps, or the routed block could reach it.

| rule | value | KLayout deck | Magic's sky130A rules | can our layout break it | covered by |
|---|---|---|---|---|---|
| licon.1 (largest size), licon.3 | 0.17 square | Least width and rectangles only. Two overlapping licons make a bar that passes. | Nothing. Cuts side by side merge into one contact area with a least width only. | Only through a generator. | our check, licon.1 |
| licon.4, licon under li1 and over poly, diff or tap | | Uncoded. The deck's licon.4 is the kit's licon.13. | Nothing. Such cuts are dropped when the GDS is read. | Only through a generator. | our check |
| licon.5a, licon.5c, diffusion around a licon | 0.04, 0.06 one way | Uncoded. | "N-diffusion overlap of N-diffusion contact < 0.04 (licon.5a)" and its one-way form (licon.5c) | Yes, through the template's licon_diff_enclosure. | Magic's rules |
| licon.5b, tap licon to a butting diffusion edge | 0.06 | Uncoded. | "Min. space between P-tap contact and butting N diffusion < 0.06 (licon.5b)" | No. No tap butts a diffusion. | none needed |
| licon.6, licon across a tap edge | | Uncoded. The deck's licon.6 is the core npc rule. | The part on the tap becomes a contact under 0.17 (licon.1). | Only if the tap grew narrower than a licon. | Magic's rules |
| licon.7, tap around a licon one way | 0.12 | Uncoded. | "P-tap overlap of P-tap contact < 0.12 in one direction (licon.7)" | Yes, through the tap heights. | Magic's rules |
| licon.8, licon.8a, poly around a poly licon | 0.05, 0.08 one way | Uncoded. | "poly overlap of poly contact < 0.05 (licon.8)" and its one-way form (licon.8a) | Yes. The poly_pad_shrunk fault is caught here. | Magic's rules |
| licon.9, poly licon to psdm | 0.11 | Uncoded. No licon rule reads psdm. | Weaker. "poly contact spacing to P-diffusion < 0.235 (licon.9 + psdm.5a)" measures to the p diffusion, which equals licon.9 only while psdm stands exactly 0.125 past it. | Yes. psdm_bottom at 1.72 passes both decks. | our check, and the psdm_bottom_low fault |
| licon.11, licon.11a, diffusion licon to gate | 0.055, 0.05 in areaid.sc | Uncoded. | "Diffusion contact to standard cell gate < 0.05 (licon.11)" | Yes. It is 0.07 today. | Magic's rules |
| licon.14, poly licon to diffusion | 0.19 | Uncoded. | "poly contact spacing to diffusion < 0.19 (licon.14)" | Yes. It is 0.190 today. | Magic's rules |
| licon.15, npc around a poly licon | 0.1 | In areaid.ce only, at 0.045 (the deck's licon.6). | Nothing. npc is not read. | Yes. npc enclosure at 0.085 passes both decks. | our check, and the npc_enclosure_under_kit fault |
| licon.16, a licon in every source and tap | | Uncoded. | Taps only, "All taps must be contacted (licon.16)". A source with no licon is also an open net in LVS. | Yes. | Magic's rules and signoff's lvs |
| licon.18, npc over every poly licon | | In areaid.ce only (the deck's licon.6). | Nothing. | Yes. A contact with no npc passes both decks. | our check, and the npc_off fault |
| npc.4, npc to gate | 0.09 | Uncoded. The npc rules are width and space. | Nothing. | Yes. npc enclosure at 0.12 brings npc 0.07 from every nfet gate. | our check |
| npc.3, n/psd.3, merging gaps by hand | | Guidelines. | Nothing. | Our generators fill npc gaps under 0.27 in a cell, and npc.2 is coded across cells. | none needed |
| n/psd.5a, implant around diffusion | 0.125 | Uncoded. | Nothing. Implants only type the diffusion. | Yes. psdm_bottom at 1.73 gives 0.12. | our check |
| n/psd.5b, implant around tap | 0.125 | Uncoded. | Nothing. | Yes, in tap_1, through the implant edges and the tap heights. | our check |
| n/psd.6, implant at a butting edge | 0 | Uncoded. | Nothing. | No. Nothing butts. | none needed |
| n/psd.7, implant to the other type of diffusion or tap | 0.13 | Uncoded. | Nothing. | Yes. It was broken in every logic cell until nsdm was lowered (see above). | our check, and the nsdm_top_high fault |
| n/psd.8, implant over the other type | | Diffusion under both implants only (nsdm_psdm_overlap). | Retyped diffusion trips well and tap rules, so a wrong implant over a tap is caught there. | No. The implants are disjoint bands, also across shared rails. | the KLayout deck and Magic's rules, in part |
| n/psd.9, diffusion and tap under their implant | | Uncoded. | Weaker. p diffusion with no implant is read as p diffusion, and a tap with no implant takes its neighbour's type, both without an error. | Yes, in tap_1, through the tap heights. | our check |
| n/psd.10a, n/psd.10b, implant area | 0.265, 0.255 um2 | Uncoded. | Nothing. Magic's nsd.10b and psd.10b are tap areas. | Yes, by placement. tap_1 beside a gap with no implant would break it. | our check, on the routed block |
| n/psd.11, area of a hole in an implant | 0.265 um2 | Uncoded. | Nothing. | No. The implants are bands and leave no holes. | none needed |
| difftap.2, difftap.2b, channel width | 0.42, 0.36 in areaid.sc | Uncoded. | "Transistor in standard cell width < 0.36 (diff/tap.2)" | Only under 0.36, far below our 0.42. | Magic's rules |
| difftap.4 to difftap.7, butted taps | 0.29, 0.40, 0.13 | Uncoded. | "Butting tap length < 0.29 (diff/tap.4)" and its width rule | No. No tap butts a diffusion. | none needed |
| difftap.8, nwell around p diffusion | 0.18 | Uncoded. | "N-well overlap of P-Diffusion < 0.18 (diff/tap.8)" | Yes, through nwell_bottom. It is 0.25 today. | Magic's rules |
| difftap.9, n diffusion to nwell | 0.34 | Uncoded. | "N-Diffusion spacing to N-well < 0.34 (diff/tap.9)" | Yes. It is 0.345 today. | Magic's rules |
| difftap.10, nwell around an n tap | 0.18 | Uncoded. | "N-well overlap of N-tap < 0.18 (diff/tap.10)" | Yes, through the tap heights. | Magic's rules |
| difftap.11, p tap to nwell | 0.13 | Uncoded. | "P-tap spacing to N-well < 0.13 (diff/tap.11)" | Yes, through the tap heights. | Magic's rules |
| nwell.4, a contacted tap in every nwell | | Uncoded. | "All nwells must contain metal-connected N+ taps (nwell.4)" | Yes, in a row or block without tap_1. | Magic's rules |
| LU.2, LU.3, diffusion to a tap of its well | 15 um in Magic's rules | Uncoded. | "N-diff distance to P-tap must be < 15.0um (LU.2)" and its n-tap form (LU.3) | Yes, if taps grow apart. | Magic's rules |
| poly.4, poly on field to diffusion | 0.075 | Uncoded. | "poly spacing to Diffusion < 0.075 (poly.4)" | Yes. | Magic's rules |
| poly.5, poly on field to tap | 0.055 | Uncoded. | "poly spacing to diffusion tap < 0.055 (poly.5)" | Only across a cell side. The nearest poly is 0.485 from a side. | Magic's rules |
| poly.6, gate to a butting tap | 0.3 | Uncoded. | "Butting P-tap spacing to NMOS gate < 0.3 (poly.6)" | No. Nothing butts. | none needed |
| poly.7, diffusion past the gate | 0.25 | Uncoded. | "N-Diffusion overhang of nFET < 0.25 (poly.7)" and its p form | Yes. | Magic's rules |
| poly.8, poly endcap | 0.13 | Uncoded. | "poly overhang of transistor < 0.13 (poly.8)" | Yes. poly_endcap is 0.13. | Magic's rules |
| poly.10, poly.11, gates on diffusion corners or bends | | Uncoded. | "No bends in transistors (poly.11)" | No. Gates and diffusions are rectangles. | none needed |
| poly.12, poly over tap | | Uncoded. | poly.5 flags the approach. | No. Only tap_1 draws tap, and it draws no poly. | none needed |
| x.2, x.3a, angles | 90 degrees on diff, tap, poly, li1 and cuts | Corners under 90 or 45 degrees only, so a 135 degree chamfer passes. | Angle rules on diff, tap, poly, li1 and metals | No. The generators write boxes and the router is Manhattan. | none needed |
| x.5, pin shapes inside their drawing | | Uncoded. signoff copies pin shapes into drawing before the KLayout run. | Nothing. Pin purposes are read as part of their layer. | Yes. The routed block broke it (see above). | our check |
| x.17, labels inside their drawing | | Under a switch that our run leaves off. | Nothing. | No. Labels sit at the centre of the box they name. | none needed |
| x.18, redundant vias | recommended | Uncoded. | Nothing. | A recommendation only, and single cuts under areaid.sc are excused. | none needed |
| x.22, no floating metal outside areaid.sc | | Coded as m1.x to m5.x, under a switch that our run leaves off. | Nothing. | Not in practice. Cell metal lies inside areaid.sc, and the block's wires end on pins or rails. | none needed |

The li1, mcon, met1 to met5 and via to via4 rules that apply to us are all coded in the KLayout deck, except the recommended m2.3c, and so is the grid rule x.1b for every layer we draw. Our areaid.sc (81/4) is read by the KLayout deck and used by none of its rules. Magic reads it as its standard-cell marker and applies the kit's standard-cell values to our transistors.

### Rules on layers we never draw

None of our cells, rows, the datapath or the routed block draws the layers of these rules, so none of them can apply.

- Deep nwell, p-well block and their rules (dnwell, nwell.5 to nwell.7, pwbm, pwdem).
- Threshold implants (hvtp, hvtr, lvtn, ncm).
- Thick oxide and high voltage (hvi, hvntm, vhvi, uhvi, ulvt, denmos, depmos, extd and the hv forms of the diff, poly and nwell rules).
- Tunnel and SONOS layers (tunm, ldntm and the SONOS rules).
- Resistors and slotted licons (rpm, urpm, poly.3, poly.9, licon.1b, licon.1c, licon.2b to licon.2d, npc.5, li.7, x.10).
- Varactors (varac, licon.10, licon.19).
- Other devices and markers (photo, pwres, rfdiode, npn, pnp).
- Capacitors (capm, cap2m, vpp).
- Pads, fuses, the seal ring and the frame (nsm, pad, rdl, indm, mf, x.12, x.15, x.16, x.19, x.23 to x.28).
- areaid.mt and the via sizes it allows (via.1b, via.4b, via.4c, via.5b, via.5c, via2.1b to via2.1f, via3.1a).
- The copper back end (via.11 to via.14, m1.11 to m5.16, the irdrop rules), since the kit's deck and our flow are aluminium.
- OPC, bump and frame data, serifs and the IP switch (x.1a, x.9, x.11, x.13, x.14, x.20, x.21, x.29).

The guidelines and recommendations (x.4, x.7, x.8, li.2, licon.12 and the pattern density rules) do not gate a layout and are left out. The waffle-drop density rules exempt cells under 40,000 um2, and the routed block is about 1,600 um2.

## How the survey was made

We read the kit's KLayout deck for sky130A in full, Magic's sky130A drc section together with the GDS input style that feeds it, and the kit's periphery rule table. We did not read the kit's latch-up rules (the LU value is the one in Magic's rule text), its antenna rules or its density deck, and we did not look at Magic's fast or routing DRC styles.

To see what each deck does with our shapes, a scratch copy of the cells was laid out as an abutment row, both kinds of mirrored row pair, a stand-in for the tiled datapath (eight rows with 0.14 um met2 straps every 0.92 um, since the tiler is not built yet) and the routed block, and both decks were run on each with the switches that signoff uses. About 25 faults were then planted in scratch copies and run the same way. These runs were made on 2026-12-19 and were not kept. The faults that matter here are repeated by the committed tests and faults.

| fault planted in a scratch copy | KLayout deck | Magic's rules |
|---|---|---|
| npc enclosure 0.02 on one side | nothing | nothing |
| npc left off the gate contact | nothing | nothing |
| npc 0.045 from the nfet gate, and npc over it | nothing | nothing |
| gate licon 0.09 from psdm and 0.215 from the pfet diffusion | nothing | licon.9 + psdm.5a |
| psdm 0.05 from the pfet diffusion | nothing | nothing |
| pfet diffusion partly under no implant | nothing | nothing |
| tap_1 psdm 0.08 over its p tap | nothing | nothing |
| a 0.17 by 0.19 licon, and two licons joined into a 0.17 by 0.51 bar | nothing | nothing |
| a licon with li1 on field, and a tap licon with no li1 | nothing | nothing |
| the single implant boundary of the template at 1.72, before nsdm was lowered (licon.9 at 0.105) | nothing | nothing |
| the same boundary at 1.73 (n/psd.5a, n/psd.5b and n/psd.7 at 0.12) | nothing | nothing |
| template npc enclosure 0.12 (npc.4 at 0.07) | nothing | nothing |
| npc 0.06 from a diffusion licon | licon.4 (the kit's licon.13) | nothing |
| poly licon 0.145 from a diffusion | nothing | licon.14 |
| poly endcap 0.10 | nothing | poly.8 |

# Characterisation

The Liberty and Verilog views of the isthmus cells come from our own ngspice runs on the netlists that `signoff extract` writes. signoff extracts every cell with resistance as well as capacitance (`parasitics = "rc"` in `signoff/isthmus.toml`). We characterise exactly those netlists, because signoff re-simulates them in its arcs check, and another extraction would differ by more than the 5% that the check allows. `make characterise` writes `build/lib/isthmus__CORNER.lib` for tt_025C_1v80 and ss_100C_1v60, and `make models` writes `build/verilog/CELL.v` from the tt Liberty. `make views` copies both over the committed files in `lib/` and `verilog/`, and signoff's rebuilt check keeps the two in step.

## Sessions

Each cell is characterised at each corner in ngspice sessions of its own, each started as its own process with one thread, and `make characterise` runs as many side by side as there are cores. A session reads the MOSFET models of the kit's combined library and holds a bench for every arc of its cell, each with its own supply source, input ramp and load. A `.control` loop then walks its part of the index grid with `alterparam` and `reset` and runs one transient per grid point, in which every bench switches at once. The session solves its matrix with KLU, which gives the same delays and slews as ngspice's default solver in less time (see Profile below).

A cell whose benches hold many transistors has its input slews shared out over several sessions, up to one per slew, and their points are merged before its tables are built. The share is the number of benches times the number of transistors, over 64, the weight of xor2_2's four benches of 16. xor3_1, with twelve benches of 52 transistors, runs in seven sessions a corner, one for each slew. A unit test characterises inv_1 in one session and split over two, and both give the same Liberty text to the byte.

Until the drive-2 cells and xor3_1 came in, each corner was one session of every cell, which reads the models once. With xor3_1 in it, that session took over 20 minutes for 29 of its 49 points at tt in a run of 2026-12-20, and the corner would have taken over half an hour. Every time step solves every bench, and xor3_1's twelve benches of 52 transistors took about 40 ms a step on their own.

A section of the combined library, such as `.lib sky130.lib.spice tt`, includes every device of the kit, and ngspice took about 12 s to read it, most of it in the legacy discrete models. Our benches hold only nfet_01v8 and pfet_01v8, so a deck takes the section's parameters and includes only its continuous parameter files, `models_global.spice` and `models_fet.spice`, by their paths in the kit. ngspice reads those in about 0.1 s. A unit test compares the currents of both transistors at tt and ss under each form of the deck, and they agree to every printed digit. In scratch runs of inv_1, xor2_1 and a21oi_1 at both corners on 2026-12-21, the Liberty written this way equalled the committed one to the byte.

An arc is an input, an output and a side state of the other inputs in which the input switches the output. xor2_1 has four: A with B low (positive unate), A with B high (negative unate), and the same for B. Each bench ties the cell's VPB to its own supply and VNB to ground, as a tap would. Each bench drives its input up at 0.05 ns and down again one ramp and one hold later. The hold is 0.5 ns plus 60 ps per fF of load, which lets the slowest cell settle at ss. One transient therefore gives the rising and the falling output of every arc.

A cell whose inner nodes settle well after its output holds at least its own settle time, which its entry in the characteriser's cell list gives. Only xor3_1 has one, 2 ns, because it is the one cell that misses its history row (see Memory of the last edge, under Balance). After its first edge, the xnor node and the nodes of its stacks that hang on xnor through an open transistor go on moving for about 2 ns, and the next edge is fast while they do. In the `.ci/run` of commit 5bb9c1e, which held xor3_1 for 0.9 ns plus 60 ps per fF, signoff's arcs check found C to X rising at ss, 10 ps and 1.5 fF, at 457.7 ps in its own run and 393.2 ps in the table, 14.1% apart. Scratch runs of that edge at a 0.5 ps step after holds from 0.6 to 8 ns gave the following.

| hold (ns) | 0.6 | 1.0 | 1.5 | 2.0 | 8.0 |
|---|---|---|---|---|---|
| delay at ss (ps) | 249.0 | 395.4 | 445.9 | 455.6 | 459.5 |
| delay at tt (ps) | 221.6 | 276.1 | 286.7 | 288.0 | 289.0 |

At 2 ns the delay is within 1% of that after 8 ns at both corners. The settle check can't see this, because X has settled long before.

| Item | Value |
|---|---|
| Input slews, 20% to 80%, straight ramp | 0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5 ns |
| Loads | 0.5, 1.5, 4, 10, 20, 40, 80 fF |
| Delay threshold | 50% of the supply, input and output |
| Slew thresholds | 20% and 80% of the supply |
| Largest time step | 1 ps plus 0.25 ps per fF of load over the cell's drive strength, or 1 ps plus 1 ps per ns of input slew, whichever is larger |
| Reference point, for Verilog delays and pin capacitance | 50 ps and 10 fF |

The slews reach the kit's 1.5 ns transition limit, and the loads reach about eight of our inputs and a few hundred um of route. The largest time step follows the slower of two edges. A drive-2 cell's output edge under a load is about twice as fast as a drive-1 cell's, so its step for the load is half as long. Without that, xor2_2's fall slew at 1.5 ns and 80 fF came 0.44% from the fine step at tt in the `.ci/run` of commit e3e2897 on 2026-12-20, past the accuracy check's 0.3%. A heavy load slows the output edge, and a slow input ramp slows it too, though far less. With the step of the load alone, a 1.5 ns ramp into 0.5 fF took 2472 steps, against 1055 for a 10 ps ramp. ngspice's own truncation-error control never asks for a shorter step here, because the charges of these small nodes lie below its default `chgtol`, so the largest step sets the count of every transient.

## What each transient measures

For every bench and grid point, the session measures both delays, both output slews, the output level at the end of each half of the run, the charge drawn from the bench's supply in each half, and the charge drawn from its input source. The output levels must lie within 2% of the supply of the rail that the function gives, or the cell fails with the arc and the grid point named. That keeps a hold that is too short from passing unnoticed.

Internal energy follows signoff's definition. The energy from the supply in the half where the output rises, less the load's C V² and the leakage over that half, is `rise_power`. The energy in the half where it falls, less the leakage, is `fall_power`. The sum of the two is what the cell spends beyond its load in one cycle. A pin's capacitance is the charge from its input source over the swing, at the reference point, averaged over the pin's arcs.

Leakage is read before the grid from two operating points. In the first every switching input is low, and in the second every one is high, which covers every input state of the current cells. A state that no arc bench reaches (a tie cell's only state, or a21oi_1's A1 = A2 = B1 = 1 later) gets a bench of its own with fixed inputs. The operating points use a gmin of 1e-15 S. At the default 1e-12 S, gmin adds about 3 pW to inv_1 with A low, whose leakage is about 0.12 pW. Leakage is kept to 1 fW, because below that the operating point gives noise of either sign. conb_1 reads 0, since both of its transistors are on and all of its junctions sit at zero bias.

## Side states in Liberty

Arcs of one input, one output and one sense share a timing group. If a single side state has that sense, the group's `when` names it, so xor2_1 gets `when : "!B"` on its positive A arc and `when : "B"` on its negative one. If several side states share a sense, the group takes the slowest of them at each grid point, and its `when` allows exactly those states. That way each delay is that of the slowest side state that its `when` allows, which is what signoff's arcs check asks. a21oi_1's B1 arc is the first with three. It switches Y with A1 A2 = 00, 01 and 10, so its group takes the slowest of the three and has `when : "!A1&!A2 | !A1&A2 | A1&!A2"`. Every other group of the current cells has one side state. xor3_1 has two in each of its six groups, which the balance cross-check allows for (see Balance).

The Verilog models take their `specify` delays from the tt tables at the reference point. A group with a `when` becomes a state-dependent path, for example `if (!B) (A => X) = (0.1834, 0.1794);`.

## Failures

A failure names its cell, and the other cells go on.

1. Every netlist is read before the deck is built. A missing, empty or garbled netlist, ports that differ from the cell's pins, or a transistor below 0.42 um (where the combined models have no bin) fails that cell.
2. A session that fails fails its cell, with ngspice's first error lines. ngspice's exit code is not trusted, because it exits 0 after many errors, so a session also fails when it prints an error outside a measurement or stops before its last line. The profile and the studies still run several cells in one session, and when such a session fails, each cell runs again alone so that the one that fails is named.
3. A measurement that fails or is missing, such as a crossing that falls outside the run, fails only its cell. The message names the arc, the side state and the grid point.

The Liberty of each corner holds every cell that passed, and the command exits 1 when any cell failed.

## Runs

The committed Liberty comes from a run of `make views` on 2026-12-20, which runs the characteriser with `--workers 8` on a machine with 8 cores. Each corner took 15 sessions, one for each cell with benches and seven for xor3_1, and 441 transients and 30 operating points. Both corners took 1011 s of wall time together and 8045 s of ngspice time. At tt, 146.8 s of that went to reading the decks and models and 3726 s to transients of 558846 time steps, and xor3_1's seven sessions took 3412 s of those transients. xor3_1's benches hold 624 transistors, against 2 to 64 in the other cells' sessions, and took 36.5 ms a time step, over 93425 steps at tt. Its 2 ns settle time raised its steps from 65636 in the run before. tap_1 and fill_1 have no transistors, and their Liberty entries hold their area and supply pins.

Before xor2_2, xnor2_2 and xor3_1, one session a corner held every cell. The `.ci/run` of a clean clone of commit 8c73f71 on 2026-12-20 built that Liberty in 229 s for both corners, with 17 benches in each transient, and a second run, of commit 429c368, took 304 s on a slower machine. The previous Liberty, made with the step of the load alone and ngspice's default solver, took 439 s.

Our target for both corners is 200 s, which xor3_1 alone puts far out of reach on 8 cores. It stays open in `signoff/pending`.

## Profile

`make profile` runs one tt session of every cell, as `make characterise` did before the drive-2 cells and xor3_1 came in, then each cell that has benches in a session of its own, and prints where the time goes. With xor3_1 in it, that session now takes over half an hour. The run of 2026-12-20 on an idle machine with 8 cores, before those cells were drawn, gave these figures. The whole session took 206.0 s. Of that, 9.6 s went to reading the deck and the kit's models, 179.5 s to 49 transients of 51571 time steps (3.48 ms a step), and 16.9 s to the operating points, the resets between transients and the measurements.

| Cell | Benches | Transients alone | Per bench |
|---|---|---|---|
| inv_1 | 1 | 1.4 s | 1.37 s |
| conb_1 | 1 | 1.4 s | 1.41 s |
| xor2_1 | 4 | 31.5 s | 7.87 s |
| xnor2_1 | 4 | 34.1 s | 8.53 s |
| a21oi_1 | 6 | 29.6 s | 4.93 s |
| buf_2 | 1 | 3.8 s | 3.78 s |

Each transient takes its window over the largest step, with a few more steps at the ramps' corners, whoever is in the session. The counts of the whole session are below, by input slew (ns) down and load (fF) across.

| Slew | 0.5 | 1.5 | 4 | 10 | 20 | 40 | 80 |
|---|---|---|---|---|---|---|---|
| 0.01 | 1055 | 954 | 811 | 682 | 605 | 561 | 532 |
| 0.025 | 1099 | 990 | 837 | 696 | 613 | 562 | 532 |
| 0.05 | 1173 | 1052 | 879 | 720 | 627 | 570 | 536 |
| 0.1 | 1321 | 1172 | 961 | 768 | 655 | 584 | 544 |
| 0.25 | 1590 | 1536 | 1211 | 910 | 737 | 630 | 568 |
| 0.6 | 1976 | 2051 | 1795 | 1244 | 933 | 736 | 624 |
| 1.5 | 2472 | 2520 | 2640 | 2100 | 1433 | 1008 | 766 |

Most of each window is the hold, in which the outputs have settled and the step stays at its largest. The hold is still needed. In a scratch run at ss, the slowest output ended its window 0.38% of the supply from its rail at 80 fF and 0.18% at 0.5 fF, where the settle check allows 2%, and xor3_1, which is slower than any cell today, must settle in the same window.

The profile points at the shared session. Apart, the cells spend 101.8 s in transients of the same steps, and together 179.5 s, 1.76 times as long. In scratch runs on the 3 by 3 grid of the accuracy check, the shared circuit took 6% more Newton iterations than each of xor2_1, xnor2_1 and a21oi_1 apart, and about a third more time per iteration in evaluating its devices than those three together. We kept one session per corner until xor3_1 made it far too slow (see Sessions), and the cells now run apart, side by side.

These changes were made where the profile points, and were compared in scratch runs on the 3 by 3 grid at tt, which are not committed:

- KLU, in place of ngspice's default Sparse solver, gave the same delays and slews to every printed digit and took 51 s of transients against 70 s.
- The largest step follows slow input ramps as well as heavy loads (see Accuracy of the time step), which took the steps of a corner from 58604 to 51571.
- Replacing `alterparam` and `reset` by `alter` on each source and load made the transients 11% slower, so the resets stay.

## Accuracy of the time step

`make accuracy` holds the time step to the figures of runs at a fine fixed step of 0.25 ps. `make fine` runs every timed cell but xor3_1 at both corners on a 3 by 3 grid of the index (slews 0.01, 0.05 and 1.5 ns, loads 0.5, 10 and 80 fF), in one session per corner and cell, side by side on `WORKERS` cores, and writes the delay and slew tables as Liberty files in `build/accuracy`. Those files hold no power, leakage or capacitance. `make accuracy` then compares every delay and slew of those files with the Liberty just built, and fails when any lies more than 0.3% from the fine figure. Both run inside `make test`.

Each fine run is the characteriser's own transient at the fixed 0.25 ps step, with the same pulse, hold and settle time, but it stops once every output has passed 95% of its swing after the second edge. ngspice's `stop when` takes the time after the second edge and every output's level together, and the run halts at the first time step where all of them hold. The time condition sets a breakpoint at the second edge, where the input's ramp already has one, so up to the stop the run takes the time steps of the whole transient and finds the same delays and slews. Only the hold after the second edge, in which no delay or slew is measured, is left out. A crossing after the stop leaves its measurement empty, and the cell fails rather than passing.

The whole transients of the `make test` run at commit 93401cf, with the step timer added, and the stopped runs of `make fine` at commit ed10226, on rc netlists equal to the byte, gave the same 1512 delays and slews to all seven printed digits. The stopped runs took 1118258 time steps at tt and 1167506 at ss, against 1619947 at each corner for the whole transients. In the clean-clone `.ci/run` of commit 60e34fa they took 1131 s of CPU time beside the characterisation, against 1867 s in the run at 93401cf (README, section Run time). A unit test holds the stopped run to the whole one within 0.05% on inv_1 and xor2_1 at 50 ps and 10 fF, and another stops the run at 30% of the swing and expects the cell to fail.

We tried first to run each edge alone, at the fine step only while its outputs moved, from the operating point of the state before it, and to leave out both holds. The first edge came out the same to every digit, but the second did not. xnor2_1's B to Y fall at tt, 10 ps and 0.5 fF was 91.166 ps from the operating point against 83.832 ps after the characteriser's first edge and hold, both at the fine step, 8.7% apart. Against the Liberty, a21oi_1, xor2_1, xor2_2 and xnor2_2 moved by 0.3% to 8.2% as well. A node that an off transistor isolates keeps the charge of the first edge through the hold, while the operating point sets it by leakage alone. The hold before the second edge therefore stays in every fine run. The accuracy check failed on that first try at both corners, in a `make test` run of 2026-12-21.

xor3_1 is left out, because its benches cost about 40 ms a time step at tt, and even stopped after its second edge, its slow points would take tens of minutes. Its tables rest on the step that the check holds for the other cells, and on signoff's arcs check, which re-simulates them, and `signoff/pending` holds it open. One scratch comparison was run at the two grid points of the lightest load, 0.5 fF, with slews of 10 ps and 1.5 ns, where the step is smallest against the edges. Every delay and slew of its twelve benches lay within 0.223% of a fine run at tt and 0.158% at ss. The fine runs held 2.03 ns, 30 ps longer than the characteriser does. At twice the base step the 10 ps point came 0.395% off at tt, in the slew of X, so xor3_1 keeps the step of the other cells.

The committed Liberty was compared with the fine runs of the `.ci/run` of commit e3e2897 on 2026-12-20, 756 figures at each corner from the seven cells compared. The worst at tt was buf_2's fall delay at 10 ps and 80 fF, 0.294% off (263.489 ps against 264.266 ps), and at ss the same figure, 0.220% off (387.362 ps against 388.217 ps), so the margin at tt is thin. Those fine runs, each a whole transient at the fine step, took 14 sessions and 4154 s of ngspice time, beside the characterisation. Before the step was divided by the drive, xor2_2's fall slew at 1.5 ns and 80 fF was 0.440% off at tt in that run, and the check failed. Earlier, with the five cells of the first milestone, 468 figures were compared at each corner, and the worst was buf_2's fall slew at 1.5 ns and 80 fF at tt, 0.273% off.

The heavy loads have the least margin, and the slew's share of the step leaves them as they were. In the scratch runs on the 3 by 3 grid at tt, a step that added the slew's share to the load's, rather than taking the larger, put that buf_2 slew 0.33% off at 1 ps per ns and 0.29% off at 1.5 ps per ns. The error does not grow smoothly with the step, because it depends on where the time points fall against the 20% and 80% crossings. 2 ps per ns put xnor2_1's fall slew at 1.5 ns and 0.5 fF 0.43% off, where the step of the load alone gave 0.16%. With a largest step of 20 ps and a smaller `chgtol`, ngspice's truncation-error control came within 0.3% only with a tighter `reltol` as well, 0.30% off in 8731 steps for the nine points at 3e-4 and 0.20% off in 12706 at 1e-4, where our step takes about 10000. `method=gear` came 0.8% off.

## Resistance

`make resistance` runs `python -m isthmus_slice.studies.resistance`, which shows what resistance costs each cell. It extracts the timed cells again with capacitance only. `signoff extract` writes `build/extracted` under the folder it runs in, so the study runs it in a project folder of its own, `build/resistance/project`, which links to the layouts and views and holds a copy of `signoff/isthmus.toml` that differs only in `parasitics = "c"`. The rc netlists in `build/extracted` are never touched, and the other steps of `make test` read them meanwhile. It runs each cell's arcs at tt, with a 50 ps ramp into 10 fF, on three sets of netlists, in three sessions side by side. These are the c netlists, the rc netlists, and the rc netlists with every input net made one node again (its resistors dropped and its pieces joined), which keeps the input's capacitance and takes away its resistance. Each figure is the slowest delay of that edge over the cell's arcs and side states. The rc figures are checked against the tt Liberty at the same point and must agree within 5%, which catches a swapped edge or a wrong pick.

The `.ci/run` of commit e3e2897 on 2026-12-20 gave these delays, in ps. buf_2 and the drive-2 cells are run at 10 fF here like the others, not at the 20 fF of their balance rows.

| Cell | Edge | c | rc | Change | rc, inputs ideal |
|---|---|---|---|---|---|
| inv_1 | rise | 80.8 | 88.5 | +9.6% | 87.9 |
| inv_1 | fall | 71.1 | 76.7 | +8.0% | 76.3 |
| xor2_1 | rise | 183.3 | 199.3 | +8.8% | 198.7 |
| xor2_1 | fall | 179.6 | 197.0 | +9.7% | 192.1 |
| xnor2_1 | rise | 164.1 | 176.0 | +7.2% | 174.4 |
| xnor2_1 | fall | 150.8 | 165.6 | +9.8% | 162.5 |
| a21oi_1 | rise | 133.0 | 142.1 | +6.8% | 140.6 |
| a21oi_1 | fall | 118.7 | 126.7 | +6.8% | 126.0 |
| buf_2 | rise | 97.2 | 107.3 | +10.4% | 106.7 |
| buf_2 | fall | 105.0 | 114.6 | +9.2% | 113.9 |
| xor2_2 | rise | 154.7 | 173.3 | +12.1% | 172.4 |
| xor2_2 | fall | 186.6 | 203.4 | +9.0% | 198.2 |
| xnor2_2 | rise | 141.4 | 155.6 | +10.1% | 151.6 |
| xnor2_2 | fall | 133.0 | 149.8 | +12.6% | 147.0 |
| xor3_1 | rise | 351.2 | 374.3 | +6.6% | 373.4 |
| xor3_1 | fall | 397.9 | 413.2 | +3.8% | 412.5 |

Resistance adds 3.8% to 12.6% to every worst delay. Making the inputs ideal takes back only 0.4 to 5.2 ps, so most of the added delay comes from the resistance of the other nets, the output, the rails and the inner nodes. The inputs of xor2_1 and xnor2_1 carry the poly bridges that join their second A and B gates. From A's pin to its farthest gate the study finds 1645 ohm in xor2_1 and 1632 ohm in xnor2_1, and 2132 ohm and 1888 ohm from B's. The hand figure in the template's notes is 1.6 kohm for A in xor2_1. The input nets of these two cells cost at most 4.9 ps (xor2_1 falling) and 3.1 ps (xnor2_1 falling), which is an upper bound on what the bridges take, because the input net also holds the gate contact and the poly over the diffusion. The hand estimate was an RC product of about 4 ps for A in xor2_1. inv_1, which has no bridge and 408 ohm on its input, gets 0.6 ps back. a21oi_1's A1 runs along the gate-contact row to a contact beyond the diffusion, and has 554 ohm to its farthest gate against 508 ohm on A2 and B1. xor3_1's inputs reach their farthest gates through 1153, 1178 and 1233 ohm from A, B and C.

The study runs one session for each set of netlists, the three side by side, each with every cell at one point. A session holds xor3_1 with its settle time and the drive-2 cells with their shorter step, so its figures move a little when either changes. Its check against the Liberty holds within 5% either way.

## Balance

The balance bench, `benches/balance.sp`, drives every arc of inv_1, xor2_1, xnor2_1, a21oi_1, buf_2, xor2_2, xnor2_2 and xor3_1 in every side state with a 50 ps ramp, into 10 fF on the _1 cells and 20 fF on the _2 cells. `python -m isthmus_slice.balance_deck benches/balance.sp` writes it from the characteriser's cell list, and a unit test holds the committed deck to the generator's text. Each arc has two instances, one whose input starts low and one whose input starts high, and each input switches three times (see Memory of the last edge below). The imbalance and the pin spread take each arc's edges as the characteriser times them: a rising input from the operating point, and a falling input after a rising one, here 5 ns after. Its post script, `benches/balance.py`, takes the slowest rising and the slowest falling delay of each cell and prints `CELL_imbalance_pct` as the library's limits define it. signoff runs the bench at both corners, and every cell meets the 15% target. The figures below come from `signoff sim signoff/isthmus.toml balance` at each corner on 2026-12-21, on the rc netlists of commit 9d91067. With capacitance only, inv_1, xor2_1 and xnor2_1 had been 12.8%, 1.9% and 8.5% at tt. Resistance slows inv_1's rise more than its fall, and its figure at tt has the least margin.

| Cell | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| inv_1 | 14.3% | 2.0% |
| xor2_1 | 0.9% | 3.7% |
| xnor2_1 | 6.1% | 4.9% |
| a21oi_1 | 12.0% | 10.4% |
| buf_2 | 2.6% | 4.8% |
| xor2_2 | 2.0% | 6.9% |
| xnor2_2 | 0.8% | 1.3% |
| xor3_1 | 9.9% | 2.6% |

a21oi_1's slowest rise and slowest fall are both A2's, with A1 high, at both corners. Its rise is the slower at tt and its fall at ss. xor3_1's pin spread was 3.53 ps at tt and 4.40 ps at ss in the same runs, within the 5 ps limit and past the 2 ps stretch target. Until 2026-12-21 the bench timed every falling input 3 ns after the rising one. Its figures then, from the runs of 2026-12-20 on the netlists of commit e3e2897, lay within half a point of these, but for xnor2_2, which was 0.1% at both corners, and xor3_1's spread, which was 3.68 ps at tt.

### Pin spread of xor3_1

Every bit enters the parity tree on one of xor3_1's pins, so the library's limits bound how far apart the delays of A, B and C lie. A spread over each pin's worst state alone would hide the stack positions of a complex xor3 (case 11 of the third design review), so the figure is taken per group of side states. The side states of a pin are grouped by how many of the other two inputs are high. For A, the group with one other input high holds B C = 01 and 10, and the other two groups hold 00 and 11. In each group each pin takes its worst delay over the group's states and both output edges, and the group's spread is the slowest pin's delay less the fastest's. The post script prints the largest of the three spreads as `xor3_1_pin_spread_ps`, after a line naming its group and pins. On the made-up log of the unit tests it prints

```
xor3_1: widest spread with one other input high, slowest pin C (xor3_1_c_a0b1_rise), fastest pin B (xor3_1_b_a0c1_rise)
xor3_1_pin_spread_ps = 4.000
```

A missing measurement, one that ngspice printed as something other than a number, or a delay that is not positive fails the script, and then no figure is printed. signoff judges the figure against the 5 ps limit and the 2 ps stretch target.

`make crosscheck` compares inv_1's figure at tt with the same figure from the tt Liberty, interpolated at 50 ps and 10 fF. Each delay must agree within 5% and the imbalance within 10% of the bench's. Swapping rise and fall would move each delay by about 13%, and a factor of two in either delay moves the imbalance far more than 10%. In `make test` on 2026-12-20, the bench gave 88.55 ps rising and 76.76 ps falling, and the tables gave 88.54 ps and 76.75 ps.

The cross-check also compares xor3_1 with the tt Liberty at the same point. For each pin and group of side states it reads the timing groups whose `when` allows a state of that group, and takes the slowest rise and the slowest fall among them. The bench's delays are taken over the same states. Each must agree within 5%, as for inv_1, which also catches a swapped rise and fall wherever the two edges differ by more than that. The pin spread is then taken from both sides in the same way, and the two must agree within 1 ps. Both come from ngspice on the same rc netlist, with the same ramp, at a grid point of the tables, so they should differ only by the time step, which came to 0.01 ps on inv_1. 1 ps is a fifth of the limit. A pin left out of the Liberty or the bench would move the spread only by its distance from the next pin, which may be small, so a pin that either side lacks fails by name before the figures are compared, and so does a side state that no timing group allows.

The characteriser writes one timing group for each pin, output and sense (see Side states in Liberty). A pin's positive arcs in xor3_1 are the states with no other input high and with both high, so the Liberty can't tell those two groups apart. The check then compares them as one group, each side taking the slowest of their states, and prints a note with the bench's own figure, taken group by group. The group with one other input high holds the negative arcs and is compared alone. The comparison is only as fine as the tables, and the bench's figure is the one that signoff judges.

In the `.ci/run` of commit e3e2897 on 2026-12-20, the bench gave a pin spread of 3.68 ps at tt and the tables 3.80 ps, with every pin's worst delay in every group within 0.8% of the tables. In the bench's run at tt of 2026-12-21, with the falling inputs timed 5 ns after the rising ones, the bench gave 3.53 ps and the tables 3.74 ps. The unit tests run the comparison on a made-up Liberty and bench log in `tests/cases/balance`.

### Memory of the last edge

The specification holds every logic cell's `CELL_history_pct` to 5%. For every arc and side state, each output edge is timed once when the input's edge comes 0.5 ns after the output crossed 50% on the previous edge, and once when it comes 5 ns after, and the figure is the largest difference over the 5 ns delay. The bench gives each input three edges in one ngspice session, in three transients with `alterparam` and `reset` between them. The first edge comes from the operating point at 0.2 ns. The second passes 50% 0.5 ns after the output's crossing on the first, which the first transient measured, and the third 5 ns after the output's crossing on the second, which the second transient measured. Each transient repeats the one before up to its new edge, so the crossing that places an edge is the one that the edge follows. The instance that starts low gives an output edge 0.5 ns after the previous edge on its second input edge, and the instance that starts high gives the same output edge 5 ns after the previous edge on its third, so every output edge of every arc is timed both ways. The bench also measures each gap, from the output's crossing to the input's 50% point. The post script fails when a gap lies more than 0.1 ps from 0.5 ns or 5 ns or when any value is missing, and otherwise prints each cell's figure after a line naming the arc and edge where it is largest.

```
xor3_1: largest change C to X with A=0, B=1, rise (xor3_1_c_a0b1_rise), 319.620 ps 0.5 ns after the previous edge against 349.611 ps 5 ns after
xor3_1_history_pct = 8.578
```

The figures below come from the same runs as the imbalance table above. Every gap lay within 0.001 ps of its target at tt and within 0.01 ps at ss.

| Cell | tt_025C_1v80 | ss_100C_1v60 | largest change at tt |
|---|---|---|---|
| inv_1 | 0.03% | 0.01% | A to Y, falling |
| xor2_1 | 1.48% | 2.13% | B to X with A low, rising |
| xnor2_1 | 1.40% | 2.40% | B to Y with A high, falling |
| a21oi_1 | 1.23% | 1.91% | A1 to Y with A2 high and B1 low, rising |
| buf_2 | 0.03% | 0.02% | A to X, rising |
| xor2_2 | 1.39% | 2.23% | B to X with A low, rising |
| xnor2_2 | 1.25% | 1.75% | B to Y with A high, falling |
| xor3_1 | 8.58% | 12.83% | C to X with A low and B high, rising |

Every cell but xor3_1 meets its row at both corners. xor3_1 misses it, and its row stays open in `signoff/pending`. In its lone stack of B, the node between the inverted C and inverted A gates hangs on xnor through an open nfet after C rises, and goes on charging for nanoseconds, so a later falling C has more charge to take out. The template notes, section Memory of the last edge under xor3_1, give the node's voltages, the designs that we tried in its place and why none is drawn yet. nand2_1 and nor2_1 are not drawn, and their rows are open with the cells.

`make crosscheck` compares the bench's figure for xor3_1's rising X from C, with A low and B high, at tt, with `python -m isthmus_slice.studies.history compare`. That is a deck of our own with the same edges, written apart from the bench. Python places each edge from an ngspice session of its own that stops after the edge before, and the deck measures with its own `.meas` lines. The two figures must agree within one point. In the bench's run at tt of 2026-12-21 the bench gave 8.578% and the deck 8.577%. Taken against the falling X of the same arc, the figure would be 3.42%, five points away. xor3_1's delay 5 ns after the previous edge still depends on the edge before that. In a scratch run of our deck with the late edge 5 ns after an edge from the operating point instead, the same arc gave 341.3 ps in place of 349.6 ps, so the figure was 6.35% at tt, and 10.29% at ss.

Memory that outlasts 5 ns is not bounded by any row. Against its delay 5 ns after the previous edge, an edge from the operating point is up to 9.67% slower in xor3_1 at tt and 11.85% at ss, 3.42% and 4.40% in xnor2_1, 3.06% and 4.03% in xnor2_2, and about 2.3% in xor2_1 and xor2_2, in the same runs. The characteriser times every rising input from the operating point, so its tables carry that difference for the edges that a rising input gives. `signoff/pending` keeps it open.

The three transients took 41.7, 126.9 and 266.3 s of ngspice time at tt and 40.7, 117.5 and 281.2 s at ss, 435 s and 439 s in all, against about 55 s at tt for the single transient of 6.2 ns before. The bench now has two instances for every arc and runs 13 ns in all, and because each instance's edges follow its own crossings, the edges of the 70 instances no longer come at the same times, so the step stays short for longer.

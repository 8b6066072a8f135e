# Characterisation

The Liberty and Verilog views of the isthmus cells come from our own ngspice runs on the netlists that `signoff extract` writes. We characterise exactly those netlists, because signoff re-simulates them in its arcs check, and another extraction would differ by more than the 5% that the check allows. `make characterise` writes `build/lib/isthmus__CORNER.lib` for tt_025C_1v80 and ss_100C_1v60, and `make models` writes `build/verilog/CELL.v` from the tt Liberty. `make views` copies both over the committed files in `lib/` and `verilog/`, and signoff's rebuilt check keeps the two in step.

## Sessions

Each corner is one ngspice session, started as its own process with one thread. The session loads the kit's combined models once and holds a bench for every arc of every cell, each with its own supply source, input ramp and load. A `.control` loop then walks the index grid with `alterparam` and `reset` and runs one transient per grid point, in which every bench switches at once. The corners run side by side.

An arc is an input, an output and a side state of the other inputs in which the input switches the output. xor2_1 has four: A with B low (positive unate), A with B high (negative unate), and the same for B. Each bench drives its input up at 0.05 ns and down again one ramp and one hold later. The hold is 0.5 ns plus 60 ps per fF of load, which lets the slowest cell settle at ss. One transient therefore gives the rising and the falling output of every arc.

| Item | Value |
|---|---|
| Input slews, 20% to 80%, straight ramp | 0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5 ns |
| Loads | 0.5, 1.5, 4, 10, 20, 40, 80 fF |
| Delay threshold | 50% of the supply, input and output |
| Slew thresholds | 20% and 80% of the supply |
| Largest time step | 1 ps plus 0.25 ps per fF of load |
| Reference point, for Verilog delays and pin capacitance | 50 ps and 10 fF |

The slews reach the kit's 1.5 ns transition limit, and the loads reach about eight of our inputs and a few hundred um of route. The largest time step was chosen against a run at 0.25 ps, on a 3 by 3 grid (slews 0.01, 0.05 and 1.5 ns, loads 0.5, 10 and 80 fF) of inv_1, xor2_1 and xnor2_1 at both corners. With the step in the table, every delay and slew came within 0.25% of it. A step of 3 ps plus 0.5 ps per fF, which was tried first, put the fastest fall slew of inv_1 2.7% off. These comparison runs were scratch runs and are not committed.

## What each transient measures

For every bench and grid point, the session measures both delays, both output slews, the output level at the end of each half of the run, the charge drawn from the bench's supply in each half, and the charge drawn from its input source. The output levels must lie within 2% of the supply of the rail that the function gives, or the cell fails with the arc and the grid point named. That keeps a hold that is too short from passing unnoticed.

Internal energy follows signoff's definition. The energy from the supply in the half where the output rises, less the load's C V² and the leakage over that half, is `rise_power`. The energy in the half where it falls, less the leakage, is `fall_power`. The sum of the two is what the cell spends beyond its load in one cycle. A pin's capacitance is the charge from its input source over the swing, at the reference point, averaged over the pin's arcs.

Leakage is read before the grid from two operating points. In the first every switching input is low, and in the second every one is high, which covers every input state of the current cells. A state that no arc bench reaches (a tie cell's only state, or a21oi_1's A1 = A2 = B1 = 1 later) gets a bench of its own with fixed inputs. The operating points use a gmin of 1e-15 S. At the default 1e-12 S, gmin adds about 3 pW to inv_1 with A low, whose leakage is about 0.12 pW. Leakage is kept to 1 fW, because below that the operating point gives noise of either sign. conb_1 reads 0, since both of its transistors are on and all of its junctions sit at zero bias.

## Side states in Liberty

Arcs of one input, one output and one sense share a timing group. If a single side state has that sense, the group's `when` names it, so xor2_1 gets `when : "!B"` on its positive A arc and `when : "B"` on its negative one. If several side states share a sense, the group takes the slowest of them at each grid point, and its `when` allows exactly those states. That way each delay is that of the slowest side state that its `when` allows, which is what signoff's arcs check asks. The current cells have one side state per group. a21oi_1's B1 arc will be the first with three.

The Verilog models take their `specify` delays from the tt tables at the reference point. A group with a `when` becomes a state-dependent path, for example `if (!B) (A => X) = (0.1834, 0.1794);`.

## Failures

One session for every cell would couple their failures, so the characteriser keeps them apart in three ways.

1. Every netlist is read before the deck is built. A missing, empty or garbled netlist, ports that differ from the cell's pins, or a transistor below 0.42 um (where the combined models have no bin) fails that cell, and the others go on.
2. If the session fails anyway, each cell runs again in a session of its own, and the cell that fails alone is named together with ngspice's first error lines. ngspice's exit code is not trusted, because it exits 0 after many errors, so a session also fails when it prints an error outside a measurement or stops before its last line.
3. A measurement that fails or is missing, such as a crossing that falls outside the run, fails only its cell. The message names the arc, the side state and the grid point.

The Liberty of each corner holds every cell that passed, and the command exits 1 when any cell failed.

## Runs

`make views` on 2026-12-19 made the committed Liberty. Each corner was one session of 49 transients and 2 operating points, with the nine arc benches of inv_1, xor2_1 and xnor2_1 in every transient and conb_1 in the operating points. Both corners took 45 s of wall time together, on a machine with 8 cores. tap_1 has no transistors, and its Liberty entry holds its area and supply pins.

## Balance

The balance bench, `benches/balance.sp`, drives every arc of inv_1, xor2_1 and xnor2_1 in every side state with a 50 ps ramp into 10 fF. Its post script, `benches/balance.py`, takes the slowest rising and the slowest falling delay of each cell and prints `CELL_imbalance_pct` as the library's limits define it. signoff runs the bench at both corners. The figures below come from `signoff sim signoff/isthmus.toml balance` on 2026-12-19, and all three cells meet the 15% target.

| Cell | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| inv_1 | 12.8% | 3.8% |
| xor2_1 | 1.9% | 3.0% |
| xnor2_1 | 8.5% | 5.7% |

`make crosscheck` compares inv_1's figure at tt with the same figure from the tt Liberty, interpolated at 50 ps and 10 fF. Each delay must agree within 5% and the imbalance within 10% of the bench's. Swapping rise and fall would move each delay by about 13%, and a factor of two in either delay moves the imbalance far more than 10%. In `make test` on 2026-12-19, the bench gave 80.77 ps rising and 71.08 ps falling, and the tables gave 80.76 ps and 71.07 ps.

# Run time

CI runs `.ci/run` on the developer's own machine, which may have only two cores, and it must end within 60 minutes there. We therefore count CPU time rather than wall time on many cores. Our target for the whole of `.ci/run` is 100 minutes of CPU time, about 50 minutes on two cores, which leaves room for the second macro, the hd version and the comparison. The README's section Run time holds the table of every step in three clean-clone runs. This note uses those, and the clean-clone run of commit 93401cf with the step timer added, before the cuts below, on 8 cores while other simulations of ours shared the machine: 1916 s of wall time and 12312 s of CPU time, of which the characterisation took 7250 s, signoff run 2242 s and the fine runs 1867 s.

## The step timer

`make test` and `make` run every recipe line through the step timer, `src/isthmus_slice/steptime.py`, which make takes as its shell. The timer runs the line in `/bin/sh` and logs its wall time and the CPU time, user and system, of every process that the line ran and waited for, as the kernel counts it. The log is `build/times.tsv`, a row per line under the name of its target, and `make test` and `make` start it afresh. At the end make prints a table of the steps, the most CPU time first, and `python -m isthmus_slice.steptime build/times.tsv --whole test` prints it again. The steps run side by side, so their wall times add up to more than the whole run's.

make also runs `$(shell ...)` through its shell, with no target, and the timer runs those lines without logging them. The variables that call it inside a recipe, `JOBS`, `WORKERS` and the library's cell list, are set once when make reads the Makefile. The line shares make's process group, so Ctrl-C reaches it directly and the timer waits for it to end. A TERM or HUP sent to the timer alone goes on to the line's shell.

A unit test holds the timer's CPU time to what two busy processes below it report of themselves. Others check that the exit status and a signal pass through, that a failed line is marked, that lines of one step add up, that the table puts the most CPU time first in either order, and that a missing, empty or garbled log fails.

## Where the time goes

The characterisation is most of the time, and xor3_1 is most of that. In the sessions of the 8-core run at 60e34fa, xor3_1's transients took 5886 s of the 6341 s of both corners, because its benches hold 624 transistors and wait out its 2 ns settle time after every edge (see the characterisation notes, section Sessions). Without xor3_1's part of the characterisation, about 93% of it, that run would have taken about 82 minutes of CPU time.

signoff's share is mostly the bits bench, whose sixteen sessions of the macro took 1738 s of signoff's 2251 s in the same run. Each session simulates the whole macro, every row of it, for four edges 2.5 ns (4 ns at ss) apart. The macro's delays depend on that spacing, so the windows can't be cut without changing what the bench measures (see the datapath notes, section The bits bench).

On two cores, `JOBS` is 2 and `WORKERS` 1. Once the unit tests and the datapath are done, the characterisation and the fine runs take both of make's slots, and the other steps wait for them. The fine runs, on one worker at a lower priority, get little of the cores until the characterisation ends, so they finish last before `signoff run`. That run took 100 min 55 s of wall time and 11130 s of CPU time.

## What was cut

The fine runs of the accuracy check stop each transient once every output has settled after the second edge, which leaves out the last hold. They took 1118258 time steps at tt instead of 1619947, with the same delays and slews to every printed digit, and 1131 s of CPU time against 1867 s. The characterisation notes, section Accuracy of the time step, describe the runs, and why a first try that dropped both holds failed the accuracy check.

The decks of the characteriser, the fine runs, the resistance study and the bits bench's second simulation read only the kit's MOSFET models. A section of the kit's model library includes every device of the kit, and ngspice took about 12 s a session to read it, against about 0.1 s for the continuous parameter, global and MOSFET files alone. The committed Liberty came out the same to the byte at both corners. The sizing sweep, which `make test` does not run, and the benches that signoff runs, with the models that signoff gives them, still read the whole section.

The bits bench was tried too. Each of its four edges of bits 0 and 7 at tt was run in a transient of its own from the operating point of the state before it, stopped once its outputs had settled. That saved no time, because the macro's operating points and resets cost as much as the windows they cut, and the delays moved by up to 35.6 ps (see the datapath notes, section The bits bench). The bench stays as it was.

The 8-core run's CPU time went down by a sixth, from 12312 s to 10176 s, though some of that is the load that the first run shared the machine with.

## The history figure

From commit 9ac272a the balance bench also gives each cell's history figure. Every arc has two instances, each input switches three times, and the bench runs three transients of 1.5, 3 and 8.5 ns in one session (see the characterisation notes, section Memory of the last edge). It took 435 s of ngspice time at tt and 439 s at ss on 2026-12-21, against about 55 s at tt for its single transient before. signoff runs it at both corners and `make crosscheck` once more at tt, so every run spends about 1100 s more CPU time on it than before. In the clean-clone `.ci/run` of commit 2e886d2, `make crosscheck` took 539 s and signoff run 4205 s.

## CPU time under load

CPU time is not a fixed cost of a step. The same characterisation took 7256 s of CPU time in a `make` run held to four cores while another run used two more, against 5637 s in the 8-core run alone, and 6100 s in the two-core run. Figures taken beside other work can read up to a quarter high, so we compare runs made alone.

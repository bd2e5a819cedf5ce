# Continuous-integration time

`bash .ci/run` must end within 100 minutes on eight cores. In a fresh clone of the version with the drawn ring's first bank it took 114 minutes, 105 of them in `signoff run signoff/nundax.toml`. The block benches ran niced beside it, and the tests and the drawn ring's sign-off took about two minutes before it.

## Cause

A sign-off run of the version before the present bank was started on an idle machine and stopped after 70 minutes. A ring bench of the bank's attempts (four ngspice processes) and a model_gain run shared the machine for about 40 of those minutes. The start of each bench run, read from its run folder, shows how signoff fills its eight places. It takes the runs in the order of the specification's rows, so the ring, model and refspur runs go first and the loop runs only after the eighth refspur sample has started.

| bench runs | started | ended |
|---|---|---|
| refspur tt and slow, model and ring at every corner | 0 min | refspur 9 to 11 min, ring 45 to 47 min, model 56 to 60 min |
| refspur fast and samples 1 to 8 | 9 to 47 min | 22 to 53 min |
| loop tt, slow, fast | 47 to 50 min | still running at 70 min |
| noise, power, phases | 53 to 59 min | noise 64 to 66 min |

The loop runs are the longest of the sign-off (63, 60 and 80 CPU-minutes on the extracted ring), and they start about 48 minutes in, so they and the planted faults after them set the end. The machine is loaded with 20 to 30 ngspice processes during the first phase, because each ring and model run splits its ring sweep over four processes, so the start of the loops follows the CPU that the ring, model and refspur runs need in all (about 220 CPU-minutes).

## Changes

- The model fits run their ring sweep beside the filter, pump, preset and detector fits, which do not need it. The figures are unchanged (`signoff sim signoff/nundax.toml model_gain --corner tt` on the extracted ring gave 1.2883 MHz before and after), and the model and model_gain benches end sooner, model_gain most of all in the planted faults' phase, where the machine is not full.
- The ring sweep's largest step is 8 ps instead of 5 ps. It reads every band 0.06% (2 GHz) to 0.16% (4.2 GHz) lower and moves the carries by under 0.01 points, for 22% less CPU (ring_carries bench, tt, extracted: 112.5 s of CPU against 144.7 s). This shortens the ring, model and model_gain benches, which run ahead of the loops.
- `make check` runs the drawn ring's sign-off beside the IP's rather than before it.

In the CI run of the version with these changes (run C of the README) the loop benches started 25 minutes in, and `signoff run signoff/nundax.toml` took 91 minutes. The block benches, niced to 15 beside it, got almost no CPU while the sign-off filled the machine, and the pfd bench at all three corners was still running when `make check` ended about 94 minutes in, so it set the printed total of 100 minutes. The block benches need to run in the sign-off's tail or with a larger share of the machine for the total to keep a margin. No change was made to the loops themselves. Their two transistor runs each spend about 200 ns bringing up the bias, kicking the ring and placing the reference before the ten closed cycles that they measure, which is most of their cost, and shortening that part needs the three corners run again.

## Tail of the run

Run C's run folders show where its end came from. The last divider_sequence runs started 66 to 69 minutes into the sign-off, when the slow and tt loops ended, and ended at 83.5 minutes. The planted faults then ran for 7.5 minutes, and the logic bench, which ran its 17 cases one after another (521 s of CPU), set the end of that phase with the band-search fault. The niced block benches took their CPU mostly after 83 minutes. Run alone at tt, the pfd bench takes 1054 s of CPU (its 33-point phase sweep, three reference cycles a point) and the divider bench 528 s, so the pfd bench, one ngspice process a corner, ends about 18 minutes after the sign-off's main phase.

Two changes shorten the run without changing a figure:

- The logic bench runs four cases at a time (`--jobs`, default 4). At tt it took 141 s of wall time for 507 s of CPU, with the same 0 failures, 17 cases and 0 unknown outputs. The band-search fault's run shortens with it.
- `make check` starts both sign-off runs first and runs the tests beside them, rather than the 87 s of tests before them.

A pfd bench with two reference cycles a point instead of three took 35% less CPU, but it is not used. At tt and slow its charges and gains agreed with the three-cycle figures within 0.3%, but at fast the charge at −1000 ps moved by 0.10 fC, the gain near zero by 0.6% and the largest 20 ps gain step by 2% (1.179 against 1.203 times the far gain), because the pump's enable transient of 8 to 13 ns (design note "Pump enable transient") still reaches into the second cycle there. A start with cp_en high at the operating point lost every charge measure and was dropped.

## Run D

`bash .ci/run` in a fresh clone of the version with the logic's flow, the changes above and the new modulator (run D of the README, HOME unset, eight cores) took 94 minutes in all. The tests ran beside the sign-off and took 412 s there. `signoff run signoff/nundax.toml` took 85 minutes: the loops started 20.5 to 22.7 minutes in and took 42, 40 and 50 minutes (tt, slow, fast), the flow bench took 19 minutes on the loaded machine, the last divider_sequence runs ended about 80 minutes in, and the planted faults took 392 s. The niced block benches again ran mostly after the sign-off's main phase: the pfd bench had 3.7 of its 17.6 CPU-minutes a corner at 77 minutes and ended 92 to 94 minutes in, which set the total. The total is 6 minutes under the bound. A larger block of work in the sign-off or in the pfd bench would reach it again, and the pfd bench, one ngspice process a corner, is the first place to split.

## Benches added after run D

The repairs after run D added CPU to the sign-off, each measured on a machine shared with other runs:

| change | bench | CPU a run | run D |
|---|---|---|---|
| new own row start_diff | ring_start, 16 bands from the operating point and two stepped power-up runs | 30.0, 28.7 and 41.8 minutes at tt, slow and fast (run M) | none |
| 19 closed transistor cycles instead of 10, and the model run from both starts | loop | 70.8 minutes at tt (run H) | 50.6 minutes at tt (run L) |
| corner filter fit, lock-point pump weighting, ring run with the divider from power-up | noise | 25.2, 25.4 and 30.8 minutes at tt, slow and fast (run K) | 9.3 to 10.4 minutes |
| C4 judged at every corner | model | 18.7 to 24.3 minutes (run G) | 23.5 to 27.6 minutes |

Together they add about 170 CPU-minutes to a run that kept eight cores busy for most of its 94 minutes, so a whole CI run is expected to take longer than run D. The own rows (ring_carries, ring_start, divider_sequence, bandwidth_typical) come after the specification's rows, so ring_start starts beside the loops rather than before them. A first power-up leg of one 150 ns run for every band cost 47 minutes at tt, and the stepped runs replaced it.

## Run X

A CI run of the version with the widened bank switches and before the changes below (run X of the README) was stopped at 86 minutes, when it could no longer end within the bound. All eight cores were busy from its first minute to its last, and the niced block benches had had 1.5 to 2.5 CPU-minutes each by then. The tests (437 passed) took 465 s beside the sign-off. In the sign-off the loops started 29 to 30 minutes in, behind the ring, model and refspur runs and the eight refspur samples, and the noise, power and phases runs started 31 to 34 minutes in. The phases samples then ran one at a time, because the loops, noise and power runs held the other seven places. At 86 minutes the loops' transistor runs were at 244 of their 361 ns (lock run at tt), each at about 1400 s of CPU and 0.69 of a core, and the runs of ring_carries, ring_bottom, ring_start, divider_sequence, logic, flow and model_gain had not started. Test runs of the changes below took about 60 CPU-minutes beside it, so its times are somewhat long.

Two things set the length. The sign-off spends more CPU than eight cores give in 100 minutes, and it reaches its own rows only after the specification's rows have freed their places, so the long single processes of the own rows start last.

## Point store and earlier starts

- The ring, ring_carries and model benches share their runs of the ring from the operating point through a store in `build/ring_points` (design note "Ring band sweep"). The model bench's ring fit ran 82 of the ring bench's 192 points at each corner (880 s of ngspice CPU at tt and 1091 s at slow in run X), model_gain ran the same 82 at tt, and ring_carries and the operating-point leg of ring_start ran 14 and 16 more. With the store each point is simulated once a corner. `signoff sim` of the ring and model_gain benches side by side at tt gave the ring bench's figures and bandwidth_typical unchanged (fmin 1.9235 GHz, fmax 4.8116 GHz, overlap 84.245%, step 2.0028%, 1.2573 MHz), model_gain copying all 82 points.
- The ring bench runs the two stepped power-up runs of row start_diff beside its sweep, and the ring_start bench is gone. These two runs are the longest single processes of the ring's benches (14 minutes each at tt on an idle machine), and the ring bench is the first that the sign-off starts. At tt start_diff_pct read 0.0462%, as in run W.
- `make check` runs the IP's sign-off with twelve bench runs at once (`-j 12`), so that the loops and the own rows start beside the first rows. Each run still takes one ngspice thread a process.

## Run Y

`bash .ci/run` in a fresh clone of the version with these changes (run Y of the README, HOME empty, eight cores, the machine otherwise idle) took 151 minutes, over the bound, and failed: the cp block bench, niced beside the sign-off, hit its 90-minute time-out at every corner before the sign-off ended. The cp bench now has the 60-minute time-out of the pfd and divider benches, which patience triples; no whole CI run has been made with it. `signoff run signoff/nundax.toml` gave SIGNOFF PASS in 143 minutes, and the planted faults took 455 s at its end. The cores were busy from the start to the planted faults (93 to 100% in every minute), with 20 to 45 ngspice processes at once. The times below are minutes from the sign-off's start.

| bench runs | started | ended |
|---|---|---|
| ring at tt, slow, fast | 0 min | 62, 54 and 83 min |
| refspur, with the eight samples | 0 to 15 min | by 26 min |
| model at tt, slow, fast | 0 min | 49, 41 and 56 min |
| loop at tt, slow, fast | 16, 25 and 25 min | settling runs 49 to 56 min, transistor runs 121 to 135 min |
| noise at tt, slow, fast | 26 min | 113, 114 and 124 min |

The store did its work: the model bench copied all 82 of its ring points at tt and fast, and at slow the ring bench copied the model's 82, so every ring point was simulated once a corner. The twelve places started the loops 4 to 14 minutes sooner than in run X, but they also put more processes beside them, and the loops' transistor runs, which need about 2200 s of CPU each (85.9, 81.8 and 107.4 CPU-minutes for the whole loop bench at tt, slow and fast), got about half a core each and ended 121 to 135 minutes in. The ring bench's power-up runs, started first, took 54 to 83 minutes under the same load. The niced block benches had about 7 of their 17.6 CPU-minutes a corner for the pfd bench when the sign-off ended, so they set the last minutes of the run.

The sign-off spends more CPU than eight cores give in 100 minutes, and the CPU that a point takes grows with the load: a ring point took 10.5 s of CPU in this run against 8.3 s in run W on a lighter machine. So spreading the same runs over more places does not shorten the run. What would is less CPU in the loop bench, whose two transistor runs a corner each spend about 200 of their 361 ns bringing up the bias, kicking the ring and placing the reference, or fewer processes at once with the loops' runs first. The second is what was built (section "Simulators capped at one a core").

## Run Z

`bash .ci/run` in a fresh clone of the version before the changes below (run Z of the README, HOME empty, eight cores, the machine otherwise idle) passed in 104 minutes, over the bound. Every row's value equalled run Y's. `signoff run signoff/nundax.toml` gave SIGNOFF PASS in 99 minutes: the specification's rows ended with the loop at fast 94 minutes in, and the planted faults took 333 s after them, the longest being the pump fault's model_gain run (329 s), which simulated again the 82 ring points that the tree's store already held, because the fault's copy of the tree has a store of its own. The niced block benches ended last, 98 to 105 minutes in. The kernel's CPU counters gave about 800 CPU-minutes for the whole run, of which 69 were the niced block benches, so eight cores could not have ended it much before 100 minutes.

A point costs more CPU when more simulators share the cores. One slice of the ring_bottom bench's sweep (six operating points, fast process at 27 °C, 2.375 V and 1.14 V, extracted ring), run again from run Z's folder by hand, took 31.1 s of CPU alone, 34.0 s each with eight copies at once and 46.4 s each with 24 copies at once. Run Z had 25 to 40 processes waiting for the cores for most of its length (load average).

## Simulators capped at one a core

Every ngspice and vvp process that a bench starts now waits for one of as many slots as the machine has cores (`benches/slots.py`, a lock file held for the process's life). The queue goes by the start of the bench that asks, oldest first, so that the noise bench, which runs its simulations one after another, does not go to the back of the queue with each of them, and the loop bench's runs go ahead of all the rest because they end last. Decks, seeds and figures are unchanged: `signoff sim` of the refspur bench and the ring_carries bench at tt gave the values of run Z, as did the logic bench and the ring_bottom bench at fast on a first form of the cap that queued in the order asked. The loop bench has not been run with the cap outside CI. The sign-off still starts twelve bench runs at once, so the places that wait for a slot hold no core. The block benches and divider_sequence are decks that the sign-off command simulates itself, so they are outside the cap.

The sign-off's planted-fault copies of the tree read and write the tree's own point store (`make check` names it in `NUNDAX_RING_STORE`). A point's name in the store is the digest of everything that sets its waveform except the tree's own path, so the pump fault's model_gain run copies the tree's ring points, and a fault in the ring gets points of its own, as the band_bits fault does.

## Run AA

`bash .ci/run` in a fresh clone of the version with the cap (run AA of the README, HOME empty, eight cores, the machine otherwise idle) passed in 95 minutes, within the bound by 5 minutes, with every row's value equal to run Z's. `signoff run signoff/nundax.toml` gave SIGNOFF PASS in 94 minutes: the specification's rows took 5315 s and the planted faults 380 s. The times below are minutes from the run's start.

| bench runs | started | ended |
|---|---|---|
| ring, model, refspur at tt, slow, fast | 0 min | ring by 24, model by 32, refspur by 2 |
| refspur's eight samples | 0 to 2 min | three by 3 min, five at 23 to 26 min, having waited for slots |
| loop at tt, slow, fast | 3, 13 and 23 min | 49, 49 and 66 min |
| noise at tt, slow, fast | 24 min | 54, 79 and 88 min |
| divider_sequence, nine runs | 58 to 66 min | 76 to 81 min |
| niced block benches pfd and divider | 0 min | divider 84 to 85, pfd 92 to 94 min |

A refspur run took 1.73 to 2.08 CPU-minutes against 2.29 to 2.68 in run Z, and the loop's transistor runs each had close to a whole core. The tests took 28 minutes beside the sign-off, because the logic bench that one of them runs waits for a slot behind the sign-off's older benches. The nine divider_sequence runs are decks that the sign-off command simulates itself, so they ran beside the eight capped simulators. The niced pfd block bench had about 3 of its CPU-minutes a corner at 80 minutes and ended at 93 to 94 minutes, with the planted faults.

In run AA the pump fault's model_gain run still simulated its 82 ring points (141 s), because the digest then held the tree's path, which differs in the fault's copy. The digest now leaves it out. `signoff sim signoff/nundax.toml ring_carries --corner tt` in a second clone of the tree, pointed at the first tree's store, then took all 14 of its points from it and gave band_carries 1.4768%. No whole CI run has been made with that change.


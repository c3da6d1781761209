# NEQUA performance: Qcrit of the CI sample

What one Qcrit costs in ngspice transients and CPU, and how the work spreads over workers. The CI sample is
INVx1, NAND2xp5, AOI22xp33, XOR2xp5 and MAJIxp5 in _R at tt, ss and ff: 102 static states, 306 Qcrit values
(three loads each), every value searched and confirmed at 0.98 x and 1.02 x.

Each row is one run of

    NEQUA_STATS=FILE python3 -m nequa.cli qcrit \
        --cells INVx1_ASAP7_75t_R,NAND2xp5_ASAP7_75t_R,AOI22xp33_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R,MAJIxp5_ASAP7_75t_R \
        --corners tt,ss,ff --no-cache -j J --out OUT

at the commit named, on this 8-core machine, one run after another with no other ngspice work running. The
figures are those of `OUT/qcrit/run.json` (transients per Qcrit, strike transients, the ngspice CPU of the
states, wall time and parallel efficiency) and of `FILE` (operating points). Transients per Qcrit count the
search and the confirmation. Parallel efficiency is the states' ngspice CPU over (wall time x J). The rows at
`e3f0381` ran on its tree with wording changes only in `nequa/kit.py`, `nequa/qcrit.py` and the README.

| commit | step ceiling at the default pulse | order of the states | -j | transients per Qcrit, mean | worst | strike transients | operating points | ngspice CPU of the states (s) | wall (s) | efficiency |
|---|---|---|---|---|---|---|---|---|---|---|
| `b5360b4` | τr/5 = 0.4 ps | as listed | 8 | 12.24 | 15 | 3744 | 139 | 1070.2 | 148.4 | 0.90 |
| `3138af4` | max(τr/2, τf/50) = 1 ps | as listed | 8 | 12.23 | 15 | 3743 | 139 | 507.0 | 77.4 | 0.82 |
| `e3f0381` | 1 ps | dearest first | 8 | 12.23 | 15 | 3743 | 139 | 475.0 | 68.3 | 0.87 |
| `e3f0381` | 1 ps | dearest first | 2 | 12.23 | 15 | 3743 | 139 | 510.4 | 284.5 | 0.90 |

- The coarser step ceiling leaves the transients per Qcrit as they were and halves the ngspice CPU (1070 s
  to 507 s). The ceiling and its study are in `reports/step_ceiling.md`. The written values moved by at most
  one bisection step, and the committed Liberty samples were built again.
- With the ceiling at 1 ps, the shorter states leave workers idle at the end of a run handed out in the
  listed order (efficiency 0.82 at -j 8). Handing the states out dearest first, by the measured CPU of each
  cell kind (`STATE_CPU_S` in `nequa/cli.py`), raises it to 0.87 and cuts the wall time from 77.4 s to 68.3 s.
- An earlier record of the same command at `63a3870` (0.4 ps ceiling, 516 s of ngspice CPU, 98 s wall at -j 8,
  efficiency 0.66) was made on another session's machine. It is not compared with the rows above, which were
  all measured on this one.
- The full library (`make library`, 18 cells and 324 states) is in `reports/qcrit.md` with its own run.

## The whole CI run

`env HOME=<empty folder> CI=true bash .ci/run` on a clean clone beside the locked files, on this 8-core
machine at the default -j 8. The figures are what `.ci/run` prints: every ngspice run of NEQUA, of the qcrit
bench under signoff and of the fault builds, with pytest's ngspice cases, from `$NEQUA_STATS`.

| commit | step ceiling | faults | transients per Qcrit (`nequa qcrit`) | ngspice transients | operating points | ngspice CPU | wall |
|---|---|---|---|---|---|---|---|
| `f642023` | 0.4 ps | 6 | 12.24 | 7939 | 919 | 2306.7 s (38.4 CPU-minutes) | about 460 s |
| `8dfba6e` | 1 ps | 8 | 12.23 | 9172 | 1128 | 1856.1 s (30.9 CPU-minutes) | 325 s |
| `674307f` | 1 ps | 9 | 12.23 | 13643 | 1811 | 36.1 CPU-minutes | 441 s |
| `a2c67e3` | 1 ps | 9 | 12.23 | 13643 | 1811 | 39.9 CPU-minutes | 546 s |
| `9ec7ec6` | 1 ps | 9 | 12.23 | 13643 | 1811 | 37.6 CPU-minutes | 451 s |
| `551b3c7` | 1 ps | 9 | 12.23 | 14967 | 2034 | 1224.0 s (20.4 CPU-minutes) | 277 s |
| `9a49d06` | 1 ps | 10 | 12.23 | 21428 | 2195 | 5165.5 s (86.1 CPU-minutes) | 28 min, beside `make library` |

The run at `f642023` ended in SIGNOFF FAIL on the lock check alone, as the locked limits have gained rows
since that commit; every other check ran in full, so its cost is whole. The two faults added since
(`raised_qcrit`, `listed_cell_left_out`) each run the qcrit bench again, which is most of the added
transients. An earlier record of `f642023` (17.8 CPU-minutes, 229 s) was made on another session's machine.
The budget is 90 CPU-minutes.

From `674307f` on, CI builds the two INVx1_R surfaces, runs their bench and the fault work_function_left_out
(one surface built again and the bench run once more), and pytest builds one surface again with two direct
searches. The run at `674307f` ended on a pending-check fault fixed since; `a2c67e3` ran the same work with
10 % more CPU, which is the spread between two runs on this machine. From `551b3c7` on, CI also builds
NAND2xp5_R's n-strike surface, its bench judges 90 points, and pytest runs the settled-start and cost tests,
so the transients grew by 1324, yet the run took about half the ngspice CPU of the runs before it. Identical
work varies that much on this machine: the library's Qcrit step (12110 transients every time) took 637 s,
1009 s and 778 s of ngspice CPU in three runs of the same day. CPU figures are therefore compared only
between runs made side by side, and transient counts everywhere.

From `9a49d06` on, CI also builds the NLDM tables of the five _R cells (about 6400 arc transients), times the
adder in OpenSTA, runs the paths bench at three corners (two adder transients a corner) and plants
majority_load_column, whose bench run reads its transients from the bench's own cache and re-runs only OpenSTA.
That run left 3.9 CPU-minutes under the budget.

From `1cdf61b` on, CI measures pin capacitance in every side state of every pin (53 pin states a corner, each edge
held at least 1 ns), adds loads down to 0.18 fF to every NLDM table (7263 arc transients in `make ci` at
`ac31c3a`, against 6417), and the paths bench times mux8 and gatesel8 beside the adder. Run on two cores as
`taskset -c 0,1 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run` on a clean clone, beside `make library`
on the other four cores, it took 55 min 45 s wall: pytest 2 min 44 s, signoff's faults check 818 s, and
22542 transients, 2499 operating points and 80.4 ngspice CPU-minutes in all. That is over the 45 minutes a
two-core machine is allowed, as `57b2769` was at 52 min 44 s.

From `c5813ca` on, the refinement runs every other arc at the first arc's eight worst centres (479 more arc
transients in CI), and from `526e6ac` on the arc deck of INVx1, NAND2xp5, XOR2xp5, MAJIxp5 and BUFx4 takes its
step ceiling from the previous load's output slew as well as from the input slew (`reports/arc_step.md`).
The same two-core run at `7ba5283`, beside `make library` on the other six cores, took 52 min 54 s wall
(3174 s): pytest 3 min 16 s, NLDM 1427 s, signoff's faults check 803 s, and 23028 transients, 2512 operating
points and 73.9 ngspice CPU-minutes in all.

| NLDM step of CI on two cores | commit | arc transients | ngspice CPU | wall | CPU / (wall x 2) |
|---|---|---|---|---|---|
| before the step rule and the other arcs' centres | `1cdf61b` | 7263 | 2478 s | 1663 s | 0.75 |
| after | `7ba5283` | 7742 | 2034 s | 1427 s | 0.71 |

## CI on two cores

Each run is `taskset -c 0,1 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run` (cores 2 and 3 for `64a1896`)
on a clean clone. `7ba5283` ran beside `make library` on the other six cores. `3105aad` ran beside short runs on
other cores and, for its last ten minutes, beside `64a1896`, which ran alone after that. From `3105aad` on, `.ci/run` prints
the table itself (`.ci/step`, `python3 -m nequa.steps`). Before it, the step times are those that each command
printed: the pytest summary, and the wall time of `nequa qcrit`, `nequa nldm` and `nequa surface`. Liberty,
mapping, timing and the install are not given separately there, so the signoff row is the remainder of the run
(1055 s), which holds them too. A step's transients
and CPU include signoff's bench runs and fault builds where they fall in the signoff step.

| step | `7ba5283` wall | `3105aad` wall | `64a1896` wall | `64a1896` transients | `64a1896` operating points | `64a1896` ngspice CPU |
|---|---|---|---|---|---|---|
| pytest | 196 s | 157 s | 114 s | 1285 | 259 | 1.9 min |
| Qcrit | 336 s | 383 s | 294 s | 3902 | 266 | 9.1 min |
| Liberty (four runs) | - | 15 s | 11 s | 0 | 0 | 0 |
| NLDM | 1427 s | 1410 s | 1056 s | 7742 | 87 | 33.9 min |
| surfaces | 160 s | 171 s | 103 s | 2701 | 405 | 2.9 min |
| mapping | - | 11 s | 9 s | 0 | 0 | 0 |
| timing | - | 12 s | 10 s | 0 | 0 | 0 |
| signoff (faults check) | 1055 s with the rest (803 s) | 627 s (367 s) | 541 s (340 s) | 3807 | 400 | 12.0 min |
| whole run | 3174 s, 52 min 54 s | 2801 s, 46 min 41 s | 2156 s, 35 min 56 s | 19437 | 1417 | 59.9 min |

The changes between the columns are listed below.

- **`3105aad`.**
  - The qcrit and surface benches keep their ngspice results under `build/ci`, so each fault's copy re-simulates only the decks its bug changed. The faults check went from 803 s to 367 s, and the transients in all from 23028 to 19437.
  - `strike_swap_physics` rebuilds INVx1_R alone.
  - pytest runs in two processes.
  - The NLDM rows of all cell-corners share one queue. Its efficiency, ngspice CPU over wall times workers, stayed at 0.73 against 0.71.
- **`64a1896`.** The kit netlist's subcircuit ports are read once a process. Every arc, strike and surface run used to read the 7 MB kit netlist again for its port order, about a third of a second of Python each under a profiler. NLDM's efficiency at two workers rose to 0.97, and the Qcrit step's to 0.82 from 0.72.

From `2021dc5` on, each of CI's three surfaces holds the half fraction of the corners in its design (137 runs)
and searches the other 32 corners, and from `6c47d23` on CI's surface bench judges the 16 corners of the face
x5 = x6 = −1 beside its 30 drawn points (the library's bench judges all 64). The same command on a clean clone
of `b801571`, alone on the machine but for a `make cost` of two minutes on cores 2 to 7, passed (SIGNOFF OPEN
only on the mc rows, faults 10 of 10 in 407 s):

| step | `b801571` wall | transients | operating points | ngspice CPU |
|---|---|---|---|---|
| pytest | 137 s | 1846 | 471 | 2.5 min |
| Qcrit | 300 s | 3902 | 266 | 9.3 min |
| Liberty (four runs) | 14 s | 0 | 0 | 0 |
| NLDM | 1184 s | 7742 | 87 | 38.1 min |
| surfaces | 157 s | 3920 | 597 | 4.4 min |
| mapping | 9 s | 0 | 0 | 0 |
| timing | 11 s | 0 | 0 | 0 |
| signoff | 639 s | 4661 | 512 | 14.4 min |
| whole run | 2462 s, 41 min 2 s | 22071 | 1933 | 68.6 min |

Against `64a1896` the surfaces took 54 s more and pytest 23 s more (a surface built with its corners and the
bench tests on the face's corners); the NLDM step did the same 7742 transients in 128 s more, the spread
between runs on this machine. Two earlier runs of this change, beside `make library` on the other six cores,
took 46 min 11 s (`ef73577`, the bench on all 64 corners: 282 points, 224 s of ngspice CPU) and 42 min 52 s
(`6c47d23`).

The same command on a clean clone of `6de391f`, alone on the machine, passed (SIGNOFF OPEN only on the mc
rows, faults 10 of 10 in 200 s). Against `b801571` it adds only the three surfaces' centre checks; the ngspice
CPU for the same transients was about half that of the earlier session, so the machine, not the work,
accounts for the shorter run.

| step | `6de391f` wall | transients | operating points | ngspice CPU |
|---|---|---|---|---|
| pytest | 79 s | 1852 | 484 | 1.3 min |
| Qcrit | 173 s | 3902 | 266 | 5.3 min |
| Liberty (four runs) | 7 s | 0 | 0 | 0 |
| NLDM | 633 s | 7742 | 87 | 20.3 min |
| surfaces | 83 s | 3956 | 600 | 2.2 min |
| mapping | 5 s | 0 | 0 | 0 |
| timing | 6 s | 0 | 0 | 0 |
| signoff | 328 s | 4682 | 513 | 7.5 min |
| whole run | 1314 s of steps, 22 min 2 s | 22134 | 1950 | 36.7 min |

From `3c14fe1` on, every arc runs every interval centre and the refinement judges each pin's default arc
against the slowest of its arcs, so the NLDM step of CI runs 11823 arc transients where it ran 7742. The same
command on a clean clone of `a1655ba`, alone on the machine, passed (SIGNOFF OPEN only on the mc rows, faults
10 of 10 in 166 s):

| step | `a1655ba` wall | transients | operating points | ngspice CPU |
|---|---|---|---|---|
| pytest | 69 s | 1861 | 507 | 1.1 min |
| Qcrit | 139 s | 3902 | 266 | 4.3 min |
| Liberty (four runs) | 5 s | 0 | 0 | 0 |
| NLDM | 808 s | 11823 | 87 | 26.0 min |
| surfaces | 54 s | 3956 | 600 | 1.5 min |
| mapping | 4 s | 0 | 0 | 0 |
| timing | 4 s | 0 | 0 | 0 |
| signoff | 266 s | 4682 | 513 | 6.0 min |
| whole run | 1349 s of steps, 22 min 35 s | 26224 | 1973 | 38.9 min |

signoff's own simulations for its logic and arcs checks are not in the ngspice count: they are not NEQUA's
runs and `$NEQUA_STATS` does not see them.

## Qcrit surfaces

Each surface takes 135 searches: 105 design runs and 30 fresh points, every one a search to 0.5 % without the
0.98/1.02 confirmation. The table gives every surface of the library from `make library JOBS=8` at
`63ceef0` (`nequa surface --cells ... --strikes n,p --out build/library -j 8 --no-cache`, 508 s of wall
time on 8 workers). The tree held edits to the README and the review table only, so the run records itself as
`63ceef0+changes`. A settled start is a run whose DC operating point failed or was false, so that it started
from nodes settled by a 500 ps transient; that transient is counted with the run's.

| cell | n-strike transients | n-strike ngspice CPU (s) | p-strike transients | p-strike ngspice CPU (s) | settled starts |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 911 | 24 | 913 | 25 | 0 |
| INVx1_ASAP7_75t_L | 910 | 27 | 908 | 26 | 0 |
| INVx1_ASAP7_75t_SL | 914 | 28 | 919 | 27 | 1 |
| BUFx4_ASAP7_75t_R | 969 | 76 | 1018 | 421 | 53 |
| BUFx4_ASAP7_75t_L | 967 | 86 | 1017 | 390 | 40 |
| BUFx4_ASAP7_75t_SL | 980 | 72 | 994 | 189 | 8 |
| NAND2xp5_ASAP7_75t_R | 877 | 38 | 882 | 36 | 0 |
| NAND2xp5_ASAP7_75t_L | 888 | 39 | 890 | 41 | 0 |
| NAND2xp5_ASAP7_75t_SL | 891 | 40 | 905 | 42 | 0 |
| AOI22xp33_ASAP7_75t_R | 851 | 56 | 864 | 57 | 0 |
| AOI22xp33_ASAP7_75t_L | 854 | 62 | 874 | 64 | 0 |
| AOI22xp33_ASAP7_75t_SL | 865 | 58 | 880 | 59 | 0 |
| XOR2xp5_ASAP7_75t_R | 873 | 81 | 892 | 86 | 0 |
| XOR2xp5_ASAP7_75t_L | 889 | 90 | 903 | 87 | 0 |
| XOR2xp5_ASAP7_75t_SL | 889 | 82 | 908 | 82 | 0 |
| MAJIxp5_ASAP7_75t_R | 881 | 82 | 894 | 82 | 0 |
| MAJIxp5_ASAP7_75t_L | 891 | 92 | 899 | 91 | 0 |
| MAJIxp5_ASAP7_75t_SL | 890 | 85 | 910 | 84 | 0 |

The 36 surfaces took 32660 transients (907 a surface, 6.72 a search) and 3006 s of ngspice CPU. Against
12.46 transients per use-case-1 Qcrit of the same build (search and confirmation), a design run costs about
6.7. The saving comes from the bracket opened at a prediction: the centre value scaled by (Cload + 1 fF)·VDD
misses by a median of about 14 % and seldom holds a ±3 % bracket, while the quadratic of the first 31 runs
predicts to within 1 or 2 % (`reports/surface.md`, opening brackets). The p-strike surfaces of BUFx4 cost up
to five times the CPU of their n-strike ones because each settled start runs 500 ps of BUFx4, and each worker
first solves the nominal operating point.

## The whole library

`make library JOBS=8` at `63ceef0` (README and review-table edits only in the tree) with `NEQUA_STATS` set,
on this 8-core machine with no other work running.

| step | wall | figures |
|---|---|---|
| `nequa qcrit`, 18 cells at three corners | 115 s | 324 states, 12110 strike transients, 778 s of ngspice CPU |
| `nequa surface`, 36 surfaces at tt | 508 s | 32660 transients, 3006 s of ngspice CPU |
| `nequa main-effect` | a few s | 26 transients |
| `signoff run signoff/library.toml` | about 5 min | the surface bench judged 1080 points in 6498 transients and 1565 s of ngspice CPU (18 settled starts) |
| whole `make library` | 15 min 5 s | 53355 transients, 7232 operating points, 95.2 ngspice CPU-minutes |

The same steps at `5e60a5a`, with the settle transient still under `uic`, took 14 min 37 s and 93.3 ngspice
CPU-minutes while a design review's probes ran beside them, and at `bcbfbf2` (run L of
`doc/design_review.rst`, no stats file) 13 min 51 s.

`make library JOBS=8` at `f121456` (nothing else in the tree) with `NEQUA_STATS` set adds the NLDM tables
of all 18 cells and the adder's paths. Only short pytest runs ran beside it.

| step | wall | figures |
|---|---|---|
| `nequa qcrit` | 291 s | 324 states, 12110 strike transients, 1829 s of ngspice CPU |
| `nequa nldm`, 18 cells at three corners | 1187 s | 54 cell-corners, 19324 arc transients, 6990 s of ngspice CPU, no failed run, no point added |
| `nequa surface` | 849 s | 36 surfaces |
| `signoff run signoff/library.toml` | about 12 min | liberty 174, logic 54, arcs 2877 and reference 3 items passed; the surface bench judged 1080 points in 6498 transients; the paths bench ran 6 adder transients |
| whole `make library` | 47 min 15 s | 72685 transients, 7543 operating points, 282.9 ngspice CPU-minutes |

The Qcrit step did the same 12110 transients as at `63ceef0` with 2.4 times the ngspice CPU, which is the
spread between runs on this machine described above, not more work. BUFx4's nine cell-corners are 1011 of
the arc transients.

`make library JOBS=8` at `6de391f` in a clean worktree, alone on the machine and without `NEQUA_STATS`, with
the surfaces' corners, their centred draws and their centre checks. The figures are those the commands print.

| step | wall | figures |
|---|---|---|
| `nequa qcrit` | 156 s | 324 states, 12110 strike transients, 970 s of ngspice CPU |
| `nequa nldm` | 539 s | 54 cell-corners, 23349 arc transients, 4046 s of ngspice CPU, efficiency 0.94 |
| `nequa surface` | 1262 s | 36 surfaces, 47637 transients (1323 a surface, 6.62 a search; the centre check 13 a surface) |
| `signoff run signoff/library.toml` | about 20 min | the surface bench judged 3384 points, 2304 of them corners |
| whole `make library` | 48 min 34 s | 291 CPU-minutes of user time by `time` |

`make library JOBS=8` at `ba64f8e`, alone on the machine and without `NEQUA_STATS`, with every arc run at every
interval centre and refined with the default arcs. The figures are those the commands print.

| step | wall | figures |
|---|---|---|
| `nequa qcrit` | 140 s | 324 states, 12110 strike transients |
| `nequa nldm` | 647 s | 54 cell-corners, 34887 arc transients, 4849 s of ngspice CPU, efficiency 0.94, ten cell-corners with an added point |
| `nequa surface` | 977 s | 36 surfaces |
| whole `make library` | 40 min 24 s | from the removal of the earlier results to the pending check |

## Surface against brute force

`make cost JOBS=8` (`nequa cost --name INVx1_ASAP7_75t_R:n --qcrit build/library --out build/cost -j 8`) at
`63ceef0`, right after the library above, measures in one run what it costs to estimate the fraction of
INVx1_R n-strike draws below a threshold T. The process draws are x1 to x4 from Gaussians of σ = 1/3
truncated to [−1, +1], with the supply at 0.70 V and the load at 2.88 fF. T is the 25 % quantile of the
surface's predictions of 200 draws (3.678 fC).

- **Surface.** The surface is built afresh (105 runs and 30 fresh points). Then 100 confirming draws are
  simulated, every second one of the 200 in order of prediction. Each is a search to 0.1 % opened at its
  predicted Qcrit, with one more transient at T when T falls inside the final bracket. Their predicted fraction
  is that of the 200 draws by construction, so only their simulated fraction is a finding.
- **Brute force with full searches.** A 25 % fraction to ±5 points at 95 % takes 1.96² · 0.25 · 0.75 / 0.05²
  = 288.1, so 289 draws (seed 20266). Each is a full search from the use-case-1 bracket to 0.1 %, with the
  same run at T. This gives each draw's Qcrit, so any other threshold comes free.
- **Brute force with one strike a draw.** The same 289 draws, each a single strike of T. This is all a
  fraction below a known T needs. `nequa cost` fails when the two brute forces decide any draw differently.

| part | searches | transients | ngspice CPU (s) | fraction below T |
|---|---|---|---|---|
| surface (design runs and fresh points) | 135 | 911 | 25.2 | |
| confirming draws | 100 | 800 | 22.6 | 0.250 simulated |
| surface and confirming draws | 235 | 1711 | 47.8 | |
| brute force, full searches | 289 | 3759 | 100.5 | 0.208 |
| brute force, one strike a draw | 289 | 289 | 10.3 | 0.208 (the same 60 draws) |

The surface with its confirming draws costs 0.455 of the transients of the brute force with full searches,
and 5.92 times those of the brute force with one strike a draw. The goal was at most a fifth, so it is missed
against either, and stands in `signoff/pending` with these figures. The surface alone costs 0.24 of the first
brute force. A full brute-force search takes 13.0 transients and a search opened at the surface's prediction
6.7 to 8.0, so the ratio cannot reach a fifth while the method needs 235 searches against 289. The surface
predicts the fraction for another process spread without new searches, while either brute force must draw
again. The brute force's fraction, 0.208 on its own draws, lies within its ±5 points of 0.25.

From `2021dc5` on, a surface also holds the half fraction of the corners in its design and searches the other
32 corners for its acceptance. `make cost JOBS=6` (`nequa cost --name INVx1_ASAP7_75t_R:n --qcrit build/library
--out build/cost -j 6`) at `b801571`, on the `make library` of `2021dc5`:

| part | searches | transients | ngspice CPU (s) | fraction below T |
|---|---|---|---|---|
| surface (137 design runs, 30 fresh points, 32 searched corners) | 199 | 1332 | 75.2 | |
| confirming draws | 100 | 800 | 43.5 | 0.240 simulated |
| surface and confirming draws | 299 | 2132 | 118.7 | |
| brute force, full searches | 289 | 3760 | 199.5 | 0.211 |
| brute force, one strike a draw | 289 | 289 | 21.4 | 0.211 (the same 61 draws) |

At `b801571` the method cost 0.567 of the brute force with full searches and 7.38 times the one with a strike a draw
(T = 3.679 fC); the surface itself takes 1332 transients against 911 at `63ceef0`.

`make cost JOBS=8` at `75eed31`, on INVx1_R's use-case-1 result from `nequa qcrit --cells INVx1_ASAP7_75t_R
--corners tt --out build/library -j 8 --no-cache` (at `ac6599a`, with README edits only in the tree), with the
surface's centred draws and its centre check (200 searches): the surface took 1319 transients and its 100
confirming draws 801, 2120 in all, against 3758 for the brute force with full searches (ratio 0.564) and 289
with one strike a draw (7.34 times). The simulated fraction of the confirming draws was 0.250 and the brute
force's 0.218, at T = 3.683 fC. 28 s wall on 8 workers.

## NLDM tables of the CI sample

`make ci` at `c79cf8d` adds `nequa nldm` for the five _R cells at three corners: 6417 arc transients (4725
grid points of all arcs, 720 interval centres of the first arcs, and the rest doubled windows), 40.6 ngspice
CPU-minutes and 414 s wall at -j 8. The plan's estimate was 4725 transients and 21 CPU-minutes. A transient
costs 0.38 s on average against the 0.11 to 0.37 s measured for the plan, because each edge is held until the
output has settled within 1 % of VDD (windows of up to 3.3 ns, AOI22xp33_R at ss) under a step ceiling of 0.5 ps at the
fastest slews. AOI22xp33, with 12 arcs, takes half of it. Per cell and corner the figures are in
`reports/nldm.md`.


## Paths of the mapped adder

The paths bench simulates the whole adder (32 cells, their kit parasitics and about 3400 nodes) once for each
moving input, both edges in one transient. A Newton iteration of that netlist costs about 7 ms here. Started
from each instance's own operating point, the DC solution takes 4 iterations, where from zero it took 3148
(20 s). At tt the carry-chain case (a 1.4 ns transient) took 13.5 s and the cin case 10.3 s of CPU at the 2 ps
step ceiling, against 34.8 s and 16.0 s at 1 ps with windows of three rather than 1.5 times the longest
arrival, and every path delay stayed within 0.07 ps of that run. A 5 ps ceiling saved a further third and
moved delays by up to 0.54 ps. These are single runs of
`python3 -m nequa.confirm.paths` on the build of `make ci` at `c79cf8d`, with signoff's header and netlist of
`signoff sim signoff/nequa.toml paths`, made on an uncommitted tree before `9a49d06`. The 2 ps ceiling they
chose is the one that CI at `9a49d06` and `make library` at `f121456` ran with.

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

The run at `f642023` ended in SIGNOFF FAIL on the lock check alone, as the locked limits have gained rows
since that commit; every other check ran in full, so its cost is whole. The two faults added since
(`raised_qcrit`, `listed_cell_left_out`) each run the qcrit bench again, which is most of the added
transients. An earlier record of `f642023` (17.8 CPU-minutes, 229 s) was made on another session's machine.
The budget is 90 CPU-minutes; the CI with surfaces is below.

signoff's own simulations for its logic and arcs checks are not in the ngspice count: they are not NEQUA's
runs and `$NEQUA_STATS` does not see them.

## Qcrit surfaces

The two INVx1_ASAP7_75t_R surfaces at tt (n-strike on `!A`, p-strike on `A`), from `make surface JOBS=8`
(`nequa surface --cells INVx1_ASAP7_75t_R --strikes n,p --out build/ci -j 8 --no-cache`) at `9105423`. Each
surface takes 135 searches: 105 design runs and 30 fresh points, every one a search to 0.5 % without the
0.98/1.02 confirmation.

| surface | transients | per search | ngspice CPU (s) |
|---|---|---|---|
| s0_n (`!A`, n-strike) | 911 | 6.75 | 49.4 |
| s1_p (`A`, p-strike) | 913 | 6.76 | 49.5 |

Against 12.23 transients per use-case-1 Qcrit (search and confirmation, `nequa qcrit` in the same CI), a
design run costs 6.75. The saving comes from the bracket opened at a prediction. The centre value scaled by
(Cload + 1 fF)·VDD misses by 14 to 16 % (median) and holds a ±3 % bracket for at most 1 of its 30 runs, while
the quadratic of the first 31 runs predicts to 0.9 to 1.7 % and holds it for 86 and 97 of 104 searches
(`reports/surface.md`). The build used 23.5 s of wall time on 8 workers.

The surface bench under signoff judged 60 points (30 a surface) in 360 transients and 40.6 s of ngspice CPU
(`signoff run signoff/nequa.toml --only spec` at `5107b29` with the bench). The fault work_function_left_out
builds one surface again and runs the bench once more.

The whole CI at `674307f` (run I of `doc/design_review.rst`, which ended on a pending-check fault fixed since)
ran 13643 transients and 1811 operating points for 36.1 ngspice CPU-minutes in 7 min 21 s of wall time,
against 30.9 CPU-minutes before the surfaces (`8dfba6e`). The added 5.2 CPU-minutes are the two surfaces, the
surface tests of pytest (one surface built again with two direct searches, and the bench's own tests), the
surface bench and the new fault. These are also counted as transients by `$NEQUA_STATS`, since the bench's
strike decks carry a `.tran` line. The next clean-clone CI, at `a2c67e3` (green), ran the same 13643
transients and 1811 operating points for 39.9 ngspice CPU-minutes in 9 min 6 s of wall time. The same work
took 10 % more CPU than at `674307f`, which is the spread between two runs on this machine.

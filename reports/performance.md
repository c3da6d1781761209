# NEQUA performance: Qcrit of the CI sample

What one Qcrit costs in ngspice transients, and how the work spreads over workers. The CI sample is INVx1,
NAND2xp5, AOI22xp33, XOR2xp5 and MAJIxp5 in _R at tt, ss and ff: 102 static states, 306 Qcrit values (three
loads each), every value searched and confirmed at 0.98 x and 1.02 x.

Command, run at commit `63a3870` on this 8-core machine with nothing else running, once per row:

    NEQUA_STATS=runs.txt python3 -m nequa.cli qcrit \
        --cells INVx1_ASAP7_75t_R,NAND2xp5_ASAP7_75t_R,AOI22xp33_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R,MAJIxp5_ASAP7_75t_R \
        --corners tt,ss,ff --no-cache -j J --bracket B --out OUT

Transients per Qcrit are the strike transients of the search and the confirmation, as `nequa qcrit` prints
them; ngspice CPU is the sum over runs of each ngspice process's user and system time (`$NEQUA_STATS`); wall
time is the whole command; parallel efficiency is ngspice CPU over (wall x J).

| -j | bracket | transients per Qcrit, mean | worst | transients | operating points | ngspice CPU (s) | wall (s) | efficiency |
|---|---|---|---|---|---|---|---|---|
| 8 | estimate | 12.24 | 15 | 3780 | 139 | 516.4 | 98.4 | 0.66 |
| 8 | previous | 10.93 | 15 | 3380 | 139 | 456.5 | 86.0 | 0.66 |
| 2 | estimate | 12.24 | 15 | 3780 | 139 | 478.3 | 260.9 | 0.92 |
| 2 | previous | 10.93 | 15 | 3380 | 139 | 444.3 | 239.5 | 0.93 |

- Bracket `estimate` (the default, architecture section 5) starts every load at (Cload + 1 fF)·VDD/2; bracket
  `previous` starts each load after the first at the previous load's Qcrit plus the added load's charge to
  VDD/2, with one run at 1.15 x and one at 0.85 x of it. It saves 1.3 transients per Qcrit (11 %). Its values
  differ from the default's by at most 0.38 % (the bisection stops within 0.5 %), measured over all 306 values.
- At -j 8 the efficiency is 0.66: the same transients cost 8 % more CPU with eight at once than with two
  (516 s against 478 s), and the last states of the run leave workers idle. At -j 2 it is 0.92.
- The full library (`make library`: 18 cells, 324 states, 972 values) is in `reports/qcrit.md` with its own
  run: 12.46 transients per Qcrit, worst 16. BUFx4's transients cost 10 to 40 times the others' on the kit's
  cards; this is why the CI sample leaves it to the library.

## The whole CI run

`env HOME=<empty folder> CI=true JOBS=2 bash .ci/run` on a clean clone of commit `754f595`, on this 8-core
machine (NEQUA's own runs with -j 2; signoff runs its checks and corners side by side as it chooses):

| figure | value |
|---|---|
| ngspice transients (NEQUA, the qcrit bench, the fault builds; pytest's ngspice cases included) | 7939 |
| ngspice operating points | 919 |
| ngspice CPU | 1105.5 s (18.4 CPU-minutes; the budget is 90, architecture section 10) |
| wall time | 443 s |
| verdict | SIGNOFF OPEN nequa: lock, rebuilt, liberty, logic, arcs, faults (6 of 6) passed; spec open on the three unbuilt rows only |

signoff's own simulations for its logic and arcs checks are not in the ngspice count: they are not NEQUA's
runs and `$NEQUA_STATS` does not see them (those checks took 5 s of the run).

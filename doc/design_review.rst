===============================
Design review findings of NEQUA
===============================

This table holds the findings of the design reviews of the plan and of readings of the built code. Each
finding has its failing case, its severity, the fix or the reason for none, and the test or run that covers
it. R1 to R8 come from the design review of the plan, first round. Cases 1 and 2 come from the second review
of the plan. F1 to F4 and A1 come from the design review of the plan, second round. B1 comes from a reading
of the built code, and cases 3 to 5 from runs. D1 to D4 come from the design review of the surfaces of
the whole library (settled starts, Liberty surface groups, the main-effect check and the cost comparison). G1
to G4 come from the design review of the plan, third round (use case 4 and the next release), and wait for
the parts they name. Case 6 corrects the repair of the pending check made with A1. Cases 7 to 9 come from
the first NLDM builds of the CI sample, and cases 10 to 13 from the first runs of the adder's paths and of
the full library's NLDM. P1, H1, H4 and A4 come from the design review of the plan, fourth round (the
NLDM tables after use case 4), and so do A1, A2, A3 and A5 of that round (marked "fourth round", apart from
the A1 of the second round), H2, H3 and I2. C1 and I1 come from the design review of the plan, fourth round
(the surfaces' corners). K1 to K6 come from the design review of the plan, fifth round (use case 3 and the
next release); K3 to K6 wait for the parts they name. Severity is judged by what
a wrong Qcrit or an unseen miss would cost a library user. A
status of "fixed" stands only where the named test or run shows the fix in full, and a finding that waits
for a part not built yet names that part.

Runs cited
==========

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - run
     - command
     - commit
     - result
   * - A
     - ``env HOME=<empty folder> CI=true JOBS=2 bash .ci/run`` on a clean clone (pytest, ``make ci``,
       ``signoff run signoff/nequa.toml``, pending check)
     - ``754f595``
     - 178 passed. SIGNOFF OPEN nequa with lock, rebuilt, liberty, logic, arcs and faults (6 of 6) passed
       and only surface_unseen, mc_fraction and paths open. 7939 transients and 18.4 ngspice CPU-minutes.
   * - B
     - ``make library JOBS=8`` (ends with ``signoff run signoff/library.toml``)
     - ``36defdc``
     - 324 states and 0 failures. SIGNOFF OPEN library with lock, liberty, logic, arcs, qcrit_confirm and
       qcrit_complete passed and the same three rows open.
   * - C
     - ``signoff run signoff/nequa.toml`` on INVx1 and NAND2xp5 in flavour _R
     - ``42d8ebf``
     - The faults strike_swap_physics (spec:qcrit_complete, 6 states at tt), strike_swap_record
       (spec:qcrit_confirm, 18 states at tt) and listed_corner_judged (spec:qcrit_confirm, 3 states at tt)
       were caught.
   * - D
     - ``python3 -m pytest -q tests/test_ngspice_cases.py``
     - ``42d8ebf``
     - 3 passed in 43 s.
   * - E
     - ``signoff run signoff/nequa.toml`` on a copy of the tree with INVx1_ASAP7_75t_R listed as left out at
       ss: its Qcrit groups taken out of the ss Liberty and of the committed sample, a ``qcrit:`` row, and
       the rows ``nequa:spec:qcrit_left_out`` and ``nequa:faults:listed_cell_left_out`` in the pending list
     - ``b5360b4``
     - SIGNOFF OPEN. qcrit_left_out failed with 2 states at ss and stood open under its row. The fault
       listed_cell_left_out could catch nothing there, since its row failed already, and stood open too.
   * - F
     - ``env HOME=<empty folder> CI=true bash .ci/run`` on a clean clone
     - ``8dfba6e``
     - 268 passed. SIGNOFF OPEN nequa with lock, rebuilt, liberty, logic, arcs and faults (8 of 8) passed,
       qcrit_confirm, qcrit_complete and qcrit_left_out passed at the three corners, and only the unbuilt
       surface, mc and paths rows open. 9172 transients and 30.9 ngspice CPU-minutes.
   * - G
     - ``signoff run signoff/nequa.toml --only faults -v`` on the tree committed as ``9105423``, after
       ``make surface``
     - ``9105423``
     - Faults 9 of 9 caught. work_function_left_out was caught by spec:surface_unseen at 1.754 of the
       bound, and strike_swap_physics by spec:qcrit_complete with 34 states at tt.
   * - H
     - ``signoff run signoff/nequa.toml`` on the same tree while strike_swap_physics was still built by
       ``make ci``
     - ``5107b29`` and the bench
     - SIGNOFF FAIL on the faults check: "the fault's build failed, which is no catch" for
       strike_swap_physics (``make surface``, Error 2). surface_unseen passed at 0.343 of the bound and
       surface_left_out at 0.
   * - I
     - ``env HOME=<empty folder> CI=true bash .ci/run`` on a clean clone
     - ``674307f``
     - 610 passed and 9 listed misses. SIGNOFF OPEN nequa with faults 9 of 9, surface_unseen at 0.343 of
       the bound and surface_left_out at 0, then the pending check failed on the row
       ``library:spec:surface_unseen``. 13643 transients, 1811 operating points and 36.1 ngspice
       CPU-minutes.
   * - J
     - ``env HOME=<empty folder> CI=true bash .ci/run`` on a clean clone
     - ``a2c67e3``
     - Green. 614 passed and 9 listed misses. SIGNOFF OPEN nequa with faults 9 of 9, surface_unseen at
       0.343 of the bound and surface_left_out at 0, and only the mc and paths rows open. Pending check 13
       rows and 0 problems for both configurations. 13643 transients, 1811 operating points and 39.9
       ngspice CPU-minutes.

   * - K
     - ``nequa surface`` on the 18 library cells, both strikes, at tt (``build/library``)
     - ``9ec7ec6`` with the library targets
     - 32 surfaces accepted and 4 left out: BUFx4 s0 p-strike in R, L and SL with 15, 6 and 4 runs whose
       DC operating point failed in all four optran attempts, and INVx1_SL s1 p-strike with one run whose
       operating point put Y high under A high. 322 s wall on 8 workers.
   * - L
     - ``make library JOBS=8`` (Qcrit, 36 surfaces, ``nequa main-effect``, Liberty, reports, ``signoff run
       signoff/library.toml``, pending check)
     - ``bcbfbf2``
     - 36 surfaces accepted, 0 left out, 102 runs with a settled start. Work-function main effect of
       INVx1_R n-strike 1.016 of the direct value. SIGNOFF OPEN library with liberty, logic, arcs and the
       qcrit rows passed, surface_unseen at 0.500 of the bound over 1080 bench points (18 with a settled
       start) and surface_left_out at 0, only the mc and paths rows open. 13 min 51 s wall.
   * - M
     - ``make ci`` then ``signoff run signoff/nequa.toml``
     - ``bcbfbf2``
     - SIGNOFF OPEN nequa with rebuilt, liberty, logic, arcs and faults (9 of 9) passed, surface_unseen at
       0.500 of the bound over 90 points of three surfaces, only the mc and paths rows open.

   * - N
     - ``make library JOBS=8`` with ``NEQUA_STATS`` set, then ``make cost``
     - ``63ceef0`` with README and review edits uncommitted
     - 36 surfaces accepted, 102 runs with a settled start, now solved with the nodes held. Work-function
       main effect 1.016 of the direct value. SIGNOFF OPEN library with surface_unseen at 0.500 of the
       bound over 1080 points (18 settled starts) and surface_left_out at 0, only the mc and paths rows
       open. 53355 transients and 95.2 ngspice CPU-minutes in 15 min 5 s. ``nequa cost``: 1711 transients
       against 3759 (full searches) and 289 (one strike a draw), the two brute forces agreeing on all 289
       draws.

   * - O
     - ``make library JOBS=6`` with ``NEQUA_STATS`` set, on a clean clone, beside run P
     - ``84484ed``
     - 324 states and 0 failures, 36 surfaces accepted with the same fits as run N, 102 runs with a settled
       start, no state passed over. The largest static supply current at the start of any run or fresh
       point is 0.198 µA (BUFx4_SL p-strike), against the 10 µA limit. Work-function main effect 1.016 of
       the direct value. SIGNOFF OPEN library with surface_unseen at 0.4997 of the bound and
       surface_left_out at 0, only the mc and paths rows open. Pending check 11 rows, 0 problems. 53355
       transients and 182.0 ngspice CPU-minutes in 36 min 1 s wall, slowed by run P on the same cores.
   * - P
     - ``python3 -m nequa.stepstudy --out build/stepstudy -j 4 --write reports/step_ceiling.md`` on a clean
       clone
     - ``085f1b5``
     - 174 searches, 2400 strike transients, 0 failures, 138.7 ngspice CPU-minutes in 70.6 min wall. Every
       Qcrit equals that of the first study. Largest ceiling within 0.2 %: 1 ps at the default pulse, 4 ps
       at the long one, 0.1 ps at the short one, which the rule max(τr/2, τf/50) meets.
   * - Q
     - ``python3 -m nequa.pending`` on the CI build of run R, once with ``nequa:arcs:*  waiting`` added to a
       copy of the pending list, once with ``library:reference:*  waiting`` and ``--rows-only``
     - ``5ade39a``
     - Exit 1 both times, naming the row: "the arcs check cannot stand pending" and "the reference check
       cannot stand pending".
   * - R
     - ``env HOME=<empty folder> CI=true bash .ci/run`` on a clean clone
     - ``5ade39a``
     - 808 passed and 10 listed misses. SIGNOFF OPEN nequa with lock, rebuilt, liberty, logic, arcs and
       faults (9 of 9) passed, surface_unseen at 0.4997 of the bound, only the mc and paths rows open.
       Pending check 11 rows, 0 problems for both configurations. 14990 transients, 2036 operating points
       and 37.8 ngspice CPU-minutes.
   * - S
     - ``make ci JOBS=8`` with ``NEQUA_STATS`` set, then ``signoff run signoff/nequa.toml --only
       liberty,logic,arcs,reference,rebuilt`` with the rebuilt Liberty samples, and ``make nldm-report``
     - ``c79cf8d`` (build), ``e465cb0`` (signoff and report)
     - ``nequa nldm``: 15 cell-corners, 6417 arc transients, 40.6 ngspice CPU-minutes, 414 s wall, no failed
       arc run and no point added by the refinement (worst centre 0.41 of the bound). ``make ci`` in all:
       12897 transients and 52.3 CPU-minutes. liberty 57, logic 15, arcs 918 and reference 3 items passed.
       Kit medians 2.50 % (tt), 3.62 % (ss) and 1.97 % (ff). The worst delay or slew item of the arcs
       check is 0.65 of max(5 %, 2 ps), MAJIxp5_R at tt between grid points. The adder maps by delay to 8
       INVx1, 16 XOR2xp5 and 8 MAJIxp5 at each corner.
   * - T
     - ``env HOME=<empty folder> CI=true bash .ci/run`` on a clean clone, beside ``make library``
     - ``9a49d06``
     - 927 passed and 10 listed misses. SIGNOFF OPEN nequa: lock, rebuilt, liberty 57, logic 15, reference
       3, arcs 918 and faults 10 of 10 passed, and only mc_fraction and mc_left_out open. Paths worst
       error 3.56 % (tt), 3.21 % (ss) and 4.98 % (ff), OpenSTA slower than ngspice on every carry-chain
       edge; the planted majority_load_column gave 48.9 % to 51.4 %. SDF read back within 0.0001 ps at
       each corner. 21428 transients, 2195 operating points and 86.1 ngspice CPU-minutes, 28 minutes wall.
   * - U
     - ``make library JOBS=8`` with ``NEQUA_STATS`` set (ends with ``signoff run signoff/library.toml`` and
       ``make nldm-report``)
     - ``f121456``
     - 324 states, 54 NLDM cell-corners in 19324 arc transients with no failed run and no point added
       (worst centre 0.41 of the bound), 36 surfaces. SIGNOFF OPEN library: liberty 174, logic 54, arcs
       2877 and reference 3 items passed, kit medians 2.23 % (tt), 3.00 % (ss) and 1.79 % (ff); spec open
       only on mc_fraction and mc_left_out. Paths 3.56 %, 3.21 % and 4.98 % as in run T. Worst arcs item
       0.70 of max(5 %, 2 ps), XOR2xp5_L at ff between grid points. 47 min 15 s wall, 72685 transients,
       282.9 ngspice CPU-minutes.
   * - V
     - ``python3 -m nequa.cli map`` and ``time --out build/ci`` on the committed Liberty samples, then
       ``signoff run`` of a copy of ``signoff/nequa.toml`` that holds only the paths bench, ``--only spec``,
       in a clean worktree
     - ``5668584``
     - Before the pin capacitance by state. Paths 12.08 % at tt, 6.39 % at ss and 14.98 % at ff, the worst
       being mux8 s[0] → y at tt (+12.08 % rising, +11.31 % falling) and ff (+14.98 %, +12.96 %). Its INVx1
       is 15.30 ps in OpenSTA against 11.97 ps in ngspice at tt. adder8 within 4.98 % and gatesel8 within
       4.27 %.
   * - W
     - ``make ci JOBS=4`` (``taskset -c 0-3``, beside run X), the Liberty samples copied from it
     - ``ac31c3a``
     - 102 states, 15 NLDM cell-corners with no failed run and no point added (worst centre 0.41 of the
       bound, INVx1_R at ff), three surfaces. Smallest pin 0.32 fF (tt), 0.30 fF (ss) and 0.35 fF (ff), so
       every cell's loads start at 0.18 fF. NAND2xp5_R B at tt 0.5154 / 0.5154 fF switching, 0.2828 /
       0.2971 fF held, 0.3991 / 0.4062 fF written (rise / fall).
   * - X
     - ``make library JOBS=4`` (``taskset -c 4-7``) with ``NEQUA_STATS`` set, in a clean worktree
     - ``ac31c3a``
     - 324 states, 54 NLDM cell-corners in 21910 arc transients with no failed run and no point added
       (worst centre 0.47 of the bound, MAJIxp5_L at ss), 36 surfaces. SIGNOFF OPEN library: liberty 174,
       logic 54, arcs 2889 and reference 3 items passed, spec open only on mc_fraction and mc_left_out.
       Paths 2.77 % (tt), 2.82 % (ss) and 3.77 % (ff) over the three designs, gatesel8 with two BUFx4.
       93 min wall on 4 cores, 75652 transients, 290.7 ngspice CPU-minutes.
   * - Y
     - ``taskset -c 0,1 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run`` on a clean clone, beside run X
     - ``1cdf61b``
     - 1001 passed and 10 listed misses. SIGNOFF OPEN nequa: lock, rebuilt 3, liberty 57, logic 15,
       reference 3, arcs 930 and faults 10 of 10 passed (majority_load_column caught at 41.1 % to 43.2 %),
       spec open only on mc_fraction and mc_left_out. Paths 4.50 % (tt), 2.92 % (ss) and 6.40 % (ff), the
       worst being gatesel8 s[0] → y[0] falling. 22542 transients, 2499 operating points and 80.4 ngspice
       CPU-minutes, 55 min 45 s wall.
   * - Z
     - ``python3 -m nequa.arcstudy --out <worktree>/build/arcstudy -j 8`` in a clean worktree
     - ``c5813ca``
     - 702 rows an arc rule (six _R kinds, three corners, every slew and load of the table grids), 6637
       transients and 39.9 ngspice CPU-minutes under the input slew rule, 28.1 under the previous output
       slew rule, 23.5 with the window from the previous load too. Step rule within its bound on INVx1,
       NAND2xp5, XOR2xp5, MAJIxp5 and BUFx4 (worst 0.77 of it) and not on AOI22xp33 (1.61 at one point);
       the window rule 5.1 to 27 times the bound on every kind. One failed run, under the window rule.
       15.8 min wall on 8 cores.
   * - AA
     - ``make ci JOBS=8`` (the Liberty samples copied from it), the tree changed only in the review table
     - ``b990b5a``
     - 102 states, 15 NLDM cell-corners in 7742 arc transients with no failed run and no point added. The
       worst centre over all arcs was 0.28 to 0.41 of the bound a cell-corner (0.41, INVx1_R at ff), against
       0.13 to 0.41 for the first arc alone (XOR2xp5_R at ff: 0.13 for its first arc, 0.33 for arc B_1).
   * - AB
     - ``make library JOBS=6`` (``taskset -c 2-7``) with ``NEQUA_STATS`` set, in a clean worktree, beside run AC
     - ``7ba5283``
     - 324 states, 54 NLDM cell-corners in 23349 arc transients with no failed run, no point added and no
       cell-corner failed; worst centre over all arcs 0.58 of the bound (MAJIxp5_L at ss, arc B_01,
       rise_transition at 60 ps and 0.27 fF). SIGNOFF OPEN library: liberty 174, logic 54, arcs 2889 and
       reference 3 items passed, spec open only on mc_fraction and mc_left_out. Paths 2.77 % to 3.77 %.
       87 min wall on 6 cores, 77091 transients, 283.1 ngspice CPU-minutes.
   * - AC
     - ``taskset -c 0,1 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run`` on a clean clone, beside run AB
     - ``7ba5283``
     - 1134 passed and 10 listed misses. SIGNOFF OPEN nequa: lock, rebuilt 3, liberty 57, logic 15,
       reference 3, arcs 930 and faults 10 of 10 passed, spec open only on mc_fraction and mc_left_out.
       Paths 2.92 % to 6.40 %. NLDM 7742 arc transients, 2034 s of ngspice CPU and 1427 s wall (1663 s at
       ``1cdf61b``); 23028 transients and 73.9 ngspice CPU-minutes in all, 52 min 54 s wall.
   * - AD
     - ``taskset -c 0,1 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run`` on a clean clone
     - ``3105aad``
     - Bench caches, one fault build narrowed, pytest in two processes, NLDM rows in one queue. 1189 passed and
       10 listed misses; SIGNOFF OPEN only on the mc rows; faults 10 of 10 in 367 s. NLDM 1410 s at an
       efficiency of 0.73. 19437 transients, 63.6 ngspice CPU-minutes, 46 min 41 s wall.
   * - AE
     - ``taskset -c 2,3 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run`` on a clean clone
     - ``64a1896``
     - With the kit's subcircuit ports read once a process. 1190 passed and 10 listed misses; SIGNOFF OPEN
       only on the mc rows; faults 10 of 10 in 340 s (strike_swap_physics caught at 2 states a corner);
       paths 2.92 % to 6.40 %. pytest 114 s, Qcrit 294 s, NLDM 1056 s at an efficiency of 0.97, surfaces
       103 s, signoff 541 s; 19437 transients, 59.9 ngspice CPU-minutes, 35 min 56 s wall.
   * - AF
     - ``python3 -m nequa.arcstudy --out build/arcstudy -j 8 --write reports/arc_step.md``, clean tree
     - ``614b041``
     - Run Z again with the study's folder named as given, for the committed report. Every entry, worst
       entry and verdict as in run Z; 48.8, 33.8 and 28.2 ngspice CPU-minutes under the three rules, the
       step rule at 0.71 to 0.82 of the first rule's CPU on the five kinds that take it. One failed run,
       under the window rule, as in run Z. 14.6 min wall on 8 cores.

   * - AG
     - ``nequa surface`` on the 18 cells, both strikes, ``--out <study folder> -j 8 --cache <study folder>/cache``
       (a folder outside the project), then ``python3 -m nequa.surfacestudy``
     - ``19115d0``
     - The study build with every corner searched (105 design runs, 30 fresh points, 64 corners a surface). The
       build ran the code of ``19115d0``; the tree held uncommitted edits to the bench, the Liberty writer and
       the report by its end, so it was repeated as run AH. 47349 transients, 1279 s wall on 8 cores.
   * - AH
     - ``nequa surface`` as in run AG into a second folder outside the project, then ``python3 -m
       nequa.surfacestudy --surfaces <that folder>/surface ... --write reports/surface_study.json`` at
       ``ef73577``
     - ``02dbd6a``
     - Run AG at a clean commit; every figure as in run AG. Today's fit holds on 16 of 36 surfaces (worst
       corner 1.936, BUFx4_R p-strike, +9.7 %); the hypercube with the half fraction I = +ABCDEF on 36 (worst
       0.805), with I = −ABCDEF on 36 (0.735), with all 64 corners on 36 (0.467); the quadratic in ln Qcrit on
       7 (2.014). Every option searches the same 199 points a surface. The worst fresh-point ratios were 0.477
       (today's fit), 0.209, 0.219, 0.219 and 0.615. The study's summary, ``reports/surface_study.json``, and
       its section of ``reports/surface.md`` named the folders of the machine that ran it and were taken out of
       the reports at ``bea75d5``; its figures stand here.
   * - AI
     - ``taskset -c 0,1 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run`` on a clean clone, beside runs AH
       and AJ's first start on cores 2 to 7
     - ``ef73577``
     - 1223 passed and 10 listed misses; SIGNOFF FAIL only on rebuilt (the Liberty samples of the old design)
       with spec open on the mc rows; faults 10 of 10. The design runs at the corners then drew the non-critical
       parameters, and CI's fitted corners' leave-one-out ratios were 0.82, 0.52 and 0.87. Bench with all 64
       corners: 282 points, 224 s of ngspice CPU. 46 min 11 s wall.
   * - AJ
     - ``make library JOBS=6`` on cores 2 to 7
     - ``2021dc5``
     - 36 surfaces written, none left out; worst corner 0.735 (BUFx4_R p-strike at (+1, −1, +1, +1, −1, −1),
       leave-one-out), worst fresh point 0.219; every figure of the adopted design as in run AH's option
       b_minus. 47349 surface transients, 1315 a surface. SIGNOFF OPEN library only on the mc rows: the surface
       bench judged 3384 points (30 drawn and 64 corners on each surface), worst 0.476 of the bound at a
       corner of MAJIxp5_R's n-strike surface, in 20370 transients and 9752 s of ngspice CPU; paths 2.77 %
       to 3.77 %; pending check clean. 86 min 50 s wall.
   * - AK
     - ``taskset -c 0,1 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run`` on a clean clone, beside run AJ
     - ``6c47d23``
     - CI's bench on the 16 corners of the face x5 = x6 = −1. 1223 passed and 10 listed misses; SIGNOFF FAIL
       only on rebuilt (the samples, committed from this run as ``58976ca``), spec open on the mc rows; faults
       10 of 10 in 413 s. Surfaces 158 s, signoff 646 s, 42 min 52 s wall.
   * - AL
     - ``taskset -c 0,1 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run`` on a clean clone of main
     - ``b801571``
     - Green. 1224 passed and 10 listed misses; SIGNOFF OPEN nequa only on the mc rows; faults 10 of 10 in
       407 s; CI's bench judged 138 points (30 drawn and the face's 16 corners on each of three surfaces).
       Surfaces 157 s, signoff 639 s; 22071 transients, 68.6 ngspice CPU-minutes, 41 min 2 s wall.
   * - AM
     - ``nequa qcrit --cells <the 18 cells> --corners tt --out build/before -j 5 --no-cache``, then ``nequa
       surface --cells <the 18 cells> --strikes n,p --out build/before -j 5 --no-cache`` in a clean worktree;
       then ``nequa centre-check --surfaces build/before/surface --write reports/centre_bias_before.json -j 8``
     - ``8e02666`` (build), ``bea75d5`` (check)
     - The surfaces of the design with the non-critical draws as seeded: 36 written, none left out, 1022 s wall
       on 5 workers. At the centre against a direct search to 0.1 % their bias lay between −0.276 and +0.065 %,
       mean −0.079 %, mean magnitude 0.086 %; the 18 p-strike surfaces' mean −0.115 %.
   * - AN
     - ``make JOBS=8`` (``make ci``, then ``signoff run signoff/nequa.toml`` and the pending check)
     - ``ae31d76``
     - SIGNOFF FAIL only on rebuilt: the committed tt sample held the surfaces of the earlier design. CI's
       three surfaces of the centred design read +0.016, +0.021 and +0.060 % at the centre. The surface bench
       judged 24 corners against refits without their run (worst 0.508, INVx1_R p-strike) and 24 against the
       surfaces (worst 0.332); faults 10 of 10. Its Liberty samples were committed at ``6327b5c``.
   * - AO
     - ``make library JOBS=8`` in a clean worktree
     - ``6327b5c``
     - 35 surfaces written and BUFx4_R's p-strike surface left out: its design run 8, opened at the scaled
       centre value 8.79 fC and widened to 13.02 fC, failed with ngspice's "measure vend find(AT): out of
       interval". The transient had ended a rounding error short of its 420 ps stop. Reproduced outside the
       build with the same point and opening, and stopped during its sign-off. The strike, confirmation and
       settling decks now run one step past the window they measure (``6de391f``), as the arc decks did.
   * - AP
     - ``make JOBS=8``
     - ``6de391f``
     - SIGNOFF OPEN nequa only on the mc rows, rebuilt passed, faults 10 of 10, pending check clean. The three
       Liberty samples came out byte for byte as in run AN, so the extra step moved no written value. The
       surface bench's figures were those of run AN.
   * - AQ
     - ``make library JOBS=8`` in a clean worktree, alone on the machine
     - ``6de391f``
     - 36 surfaces written, none left out; worst fresh point 0.246 (MAJIxp5_R n), worst corner 0.814 (XOR2xp5_L
       p, leave-one-out). Centre bias between −0.113 and +0.124 %, mean +0.012 %, mean magnitude 0.052 %, the
       p-strike surfaces' mean +0.005 %. 47637 surface transients (1323 a surface with its centre check of 13
       on average), 1262 s wall. SIGNOFF OPEN library only on the mc rows: the surface bench judged 3384 points,
       1152 corners against refits without their run (worst 0.763, XOR2xp5_L p), 1152 against the surfaces
       (worst 0.404, MAJIxp5_R n) and 1080 drawn points (worst 0.186); paths 2.77 %, 2.82 % and 3.77 %; the
       work-function main effect 0.997 of the direct one; pending check clean. 48 min 34 s wall.
   * - AR
     - ``taskset -c 0,1 env HOME=<empty folder> CI=true JOBS=2 bash .ci/run`` on a clean clone of main, alone on
       the machine
     - ``6de391f``
     - Green. 1341 passed and 10 listed misses; SIGNOFF OPEN nequa only on the mc rows; faults 10 of 10 in
       200 s; paths 2.92 % to 6.40 %; the surface bench as in run AN. pytest 79 s, Qcrit 173 s, NLDM 633 s,
       surfaces 83 s, signoff 328 s; 22134 transients, 36.7 ngspice CPU-minutes, 22 min 2 s wall. The work is
       that of run AL (22071 transients) with the three centre checks; the ngspice CPU was about half of run AL's,
       which ran in an earlier session.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The strike-swap fault could not fail. A swapped strike never flips, so nothing was written or
       confirmed, listed states were excused and an ngspice error aborted the build.
     - High. A fault planted in the strike physics would pass sign-off unseen.
     - Fixed. The qcrit bench takes its cells from ``--cells`` and counts every state without a matching
       entry as unlisted (``judge()``). The search stops after ``MAX_DOUBLINGS = 6``, and
       ``characterise_state()`` records a no-flip, an ngspice error or an unrecovered window as the state's
       failure instead of aborting.
     - ``[[fault]]`` strike_swap_physics (must fail spec:qcrit_complete, 34 states at tt in run A) and
       strike_swap_record (must fail spec:qcrit_confirm, caught in run C).
       ``tests/test_search.py::test_no_flip_by_the_sixth_doubling_fails``,
       ``::test_oracle_that_cannot_decide_becomes_search_failure``,
       ``::test_characterise_state_records_a_search_failure``,
       ``tests/test_bench.py::test_judge_entry_removed``, ``::test_judge_swapped_strike_label``.
   * - R2
     - Surface and MC rows would be judged at ss and ff against tt surfaces. A model card included after
       signoff's header is silently ignored, so a bench rewriting the card would apply no shift.
     - High. A bench that shifts nothing would pass a wrong surface unseen.
     - Fixed for surfaces. The locked limits judge the surface and MC rows at tt only, with their reason.
       The surface bench applies x1, x3 and x4 with ``altermod`` on the header's own models and x2 with
       ``alter`` on each device, and reads every value back. The MC bench waits for use case 3.
     - ``tests/test_bench_surface.py::test_point_is_applied_and_read_back_in_ngspice``,
       ``::test_each_process_input_moves_the_operating_point``, and runs G and H.
   * - R3
     - A fixed 400 ps strike window turns correct sub-critical runs into errors (AOI22xp33_R at ss,
       11.52 fF, A1 = B1 = 1).
     - Medium. The state is left without Qcrit and listed, which is seen, but a good cell is lost.
     - Fixed. The window is max(400 ps, 20·τf) and is doubled up to three times until the node is back
       within 10 % of VDD of its rail (``window_ps()``, ``with_window()`` and the bench's ``Sim.strike``).
       After that the state is a listed failure.
     - ``tests/test_qcrit.py::test_window_doubles_until_decided``,
       ``::test_window_undecided_four_times_is_unrecovered``, ``::test_first_window``,
       ``tests/test_search.py::test_characterise_state_records_an_unrecovered_confirmation``,
       ``tests/test_bench.py::test_bench_window_doubles_until_the_node_recovers``,
       ``tests/test_ngspice_cases.py::test_r3_window_extension_on_aoi22_ss`` (passed in run D).
   * - R4
     - With noise only in the 5 centre runs, pure error is arbitrary and F2 follows the assumed 1 % alone.
     - Medium. The lack-of-fit test of a surface would mean nothing.
     - Fixed. ``hfin``, ``nbody``, ``u0`` and ``rdsw`` are drawn with 1 % spread in all 105 design runs
       (``params.noncritical_draws()``, ``experiment.Plan``), and the fresh points take them at nominal.
     - ``tests/test_params.py::test_noncritical_draws_scale_only_their_parameter``,
       ``tests/test_experiment.py::test_surface_load_slope_against_two_direct_searches`` (its centre
       replicates differ). ``reports/surface.md`` gives F2 of 0.84 and 3.22 against 5.68.
   * - R5
     - A CI budget in wall minutes on 8 cores cannot hold on 2 cores.
     - Low. It costs time, not a Qcrit value.
     - Fixed for use cases 1 and 2. The budget is counted in ngspice CPU time, every deck runs with
       ``reltol=1e-4``, and the CI run prints its transient count and CPU-minutes. The distribution part
       of the budget waits for use case 3.
     - Runs A, F and I, with 18.4, 30.9 and 36.1 ngspice CPU-minutes against the bound of 90 (run A on
       another session's machine, run I with the INVx1 surfaces, their bench and fault). The ``reltol`` option is checked only
       by reading the deck templates, since no test covers it.
   * - R6
     - The full library was never signed off, so a miss in a cell outside the CI sample would be written
       unseen.
     - High. Most of the library's cells would ship unchecked.
     - Fixed. ``make library`` characterises 18 cells at three corners and ends with ``signoff run
       signoff/library.toml`` under the same locked limits, followed by the pending check.
     - Run B.
   * - R7
     - The 5 % surface gate can hide a bias larger than the process spread, the default threshold left the
       fraction test blind, and 0.5 % bisection alone moves the fraction by up to 2 points.
     - High. A biased distribution would pass unseen.
     - Not built yet. It waits for the distributions of use case 3. ``search()`` already takes
       ``rel_tol``, so the 0.1 % bisection needs no new search code.
     - None yet.
   * - R8
     - Four of six cells seemed about twice off the kit's median, because the comparison was made at the
       header's loads and not at each cell's own index.
     - Low. It was not a fault of the plan.
     - Fixed for the CI sample. Each cell's grid is the index of its first timing table in the kit Liberty
       of its flavour and corner, with 120 and 240 ps added to the slews (``nldm.read_kit_grid()``,
       ``with_added_slews()``). The full library waits for its NLDM build.
     - ``tests/test_nldm.py::test_kit_grid_of_each_cell`` (the six kinds, three flavours, and
       ``asap7sc7p5t_SIMPLE_RVT_FF``), and run S, whose kit medians are 2.0 to 3.6 %.
   * - Case 1
     - A cell left out at one corner was taken out of the qcrit bench altogether, so its entries written at
       the other corners were never struck.
     - High. A wrong Qcrit at those corners would pass unseen.
     - Fixed. The bench confirms every ``nequa_qcrit`` entry of each corner's libraries, and a cell listed
       as ``qcrit:CELL/CORNER`` is set apart only at that corner (``left_out()``, ``judge()``). The pending
       check fails on a build failure without its row or a row without its failure.
     - ``[[fault]]`` listed_corner_judged (must fail spec:qcrit_confirm, caught in run C).
       ``tests/test_bench.py::test_left_out_reads_only_qcrit_rows_of_this_corner``,
       ``tests/test_pending.py::test_build_failure_without_a_row_fails``, ``::test_stale_row_fails``,
       ``::test_build_failure_with_its_rows_passes``.
   * - Case 2
     - The first estimate did not grow with τf, so six doublings stopped short of a long pulse's Qcrit
       (BUFx4_R at tt, state s1, 0.72 fF, τf 200 ps gave "no flip up to 38.53 fC" against 67.35 fC).
     - Medium. The state is left out and listed, not written wrong.
     - Fixed. The first estimate (Cload + 1 fF)·VDD/2 is scaled by max(1, τf / 20 ps) in
       ``first_estimate_fc()``, and the bracket keeps its six doublings.
     - ``tests/test_ngspice_cases.py::test_long_pulse_bufx4_tt`` (passed in run D),
       ``tests/test_search.py::test_first_estimate_fc``, and ``[[fault]]`` unscaled_first_estimate, which
       drops the scaling and must make that test fail (caught in run A).
   * - F1
     - The benches could not apply fin thickness, since ``altermod`` rejects ``tfin``, and the x4 check
       still passed (INVx1_R Qcrit moved −0.09 % against +0.56 % and −0.84 % by the card rewrite).
     - High. The process spread of Qcrit would be understated unseen.
     - Fixed for surfaces. The surface bench applies x2 by ``alter @n.xdut.DEVICE[tfin]`` on every device
       of the cell, reads every changed value back (``print @MODEL[...]``, ``print @DEVICE[tfin]``) and
       fails on a difference or any ``Error:`` line. The x4 check is dropped. The MC bench waits for use
       case 3.
     - ``tests/test_bench_surface.py::test_tfin_by_altermod_fails_the_bench`` (applies
       ``tests/cases/bench_tfin_altermod.patch`` to a copy), ``::test_readback_limit``,
       ``::test_no_such_parameter_in_a_strike_run_fails``, ``::test_changed_value_in_a_strike_run_fails``.
   * - F2
     - A correct build misses the 5-point fraction bound in 6.5 % of seeds (INVx1_R, n-strike), and the
       0.2 σ gate passes every one of them.
     - Medium. Correct distributions would be refused at random, and the gate would not tell a biased
       surface from a good one.
     - Partly fixed. Every fitted value and fresh-point value is the midpoint of its final bracket
       (``experiment.run_point()``), and the surface bench takes midpoints too. The distribution written only
       when NEQUA's own simulated gap is within 5 points waits for use case 3.
     - ``tests/test_experiment.py::test_centre_replicates_with_other_draws_differ_even_through_the_cache``
       (value equals (lo + hi)/2).
   * - F3
     - Two centre replicates with different non-critical draws render the same deck, since the card is
       included, so the cache served one replicate's result to the other.
     - High. A stale result served for a changed card, netlist or simulator would give a wrong Qcrit unseen.
     - Fixed. ``cache_key()`` in ``nequa/spice.py`` covers the deck, the contents of every included file
       (the run's rewritten card among them), the ``.spiceinit`` text, the OSDI bytes and the ngspice
       version.
     - ``tests/test_spice.py::test_cache_key_follows_included_files``,
       ``::test_cache_key_of_decks_differing_only_in_an_included_card``,
       ``::test_cache_key_follows_spiceinit_osdi_and_version``, ``::test_cache_key_of_a_missing_include_raises``,
       ``::test_cache_key_of_a_missing_osdi_raises``, ``::test_cached_run_follows_the_included_file``,
       ``::test_ngspice_version_is_the_banner``, ``::test_ngspice_version_failure_raises``, and
       ``tests/test_experiment.py::test_centre_replicates_with_other_draws_differ_even_through_the_cache``
       (two replicates through one cache).
   * - F4
     - A bracket opened at a predicted Qcrit had no count limit, and widening it drives the lower end below
       zero, where the charge becomes the other strike.
     - Medium. A search could run without end or give a surface a point of the wrong strike.
     - Fixed. ``qcrit.search_predicted()`` widens the half-width at most 4 times (to ±48 %, lower end never
       below zero), then falls back on the use-case-1 bracket with its six doublings. The surface bench has
       its own copy of the rule.
     - ``tests/test_search_predicted.py::test_fourth_widening_is_the_last``,
       ``::test_lower_end_never_below_zero``, ``::test_no_positive_prediction_takes_the_estimate``,
       ``tests/test_bench_surface.py::test_search_widens_the_upper_side_at_most_four_times``,
       ``::test_search_widens_the_lower_side_at_most_four_times``, and
       ``tests/test_search.py::test_no_flip_by_the_sixth_doubling_fails``.
   * - A1
     - A left-out cell was invisible to sign-off. With ``qcrit:INVx1_ASAP7_75t_R/ss`` listed and INVx1
       written without Qcrit at ss, the verdict was SIGNOFF PASS.
     - High. A library with missing Qcrit could be released as signed off.
     - Fixed. The qcrit bench counts every static state of a listed cell in ``left_out`` (locked row
       qcrit_left_out, max 0), and ``python3 -m nequa.pending`` requires each such cell, with each failed
       state, to be named in the reason of ``NAME:spec:qcrit_left_out``.
     - ``tests/test_bench.py::test_judge_listed_cell_counts_its_states_as_left_out``,
       ``::test_judge_cell_listed_at_another_corner_is_not_left_out_here``, ``::test_judge_correct_values``,
       ``tests/test_pending.py::test_left_out_cell_not_named_by_the_spec_row_fails``,
       ``::test_left_out_row_without_the_failed_state_fails``,
       ``::test_left_out_row_of_another_configuration_does_not_name_it``, ``[[fault]]``
       listed_cell_left_out (must fail spec:qcrit_left_out, caught in run F with 2 states at ss), and run E.
   * - B1
     - The qcrit bench's "0.98 x flips" branch was never exercised. Changing it to return no miss left every
       test and fault passing.
     - High. A Qcrit written too high promises more margin than the cell has, and it would pass unseen.
     - Fixed. The branch is now exercised on a faked ngspice, on ngspice and by a planted fault.
     - ``tests/test_bench.py::test_bench_confirm_outcomes`` (the four outcomes of ``Sim.confirm`` on a faked
       ngspice), ``::test_judge_value_5_percent_high`` (INVx1 at tt on ngspice), and ``[[fault]]``
       raised_qcrit, which raises one written Qcrit by 5 % and must fail spec:qcrit_confirm (caught in run
       F, 3 states at tt).
   * - Case 3
     - Once the surfaces joined ``make ci``, the fault strike_swap_physics, built by ``make ci``, left no
       strike state for ``nequa surface`` to fit, so the build stopped and signoff counted the fault as not
       caught (run H).
     - Low. Sign-off failed loudly. No wrong Qcrit could pass.
     - Fixed. The fault is built by ``make ci-qcrit`` (Qcrit and Liberty only), which is what the patch
       touches. ``make ci`` runs ``ci-qcrit``, ``surface`` and ``map``.
     - Run G, strike_swap_physics caught by spec:qcrit_complete.
   * - Case 4
     - The pending check judged every configuration's spec rows against the benches of the one it was given,
       so the row ``library:spec:surface_unseen`` failed CI although ``signoff/library.toml`` has no surface
       bench yet (run I).
     - Low. CI failed loudly, and no row was let stand wrongly.
     - Fixed. ``built_accuracy_rows()`` takes only the rows whose name or pattern matches the
       configuration, and ``make pending-check`` also checks the library's rows against
       ``signoff/library.toml`` (``--rows-only``), so a built bench's row of either configuration still
       fails CI.
     - ``tests/test_pending.py::test_spec_row_of_another_configuration_is_its_own``,
       ``::test_built_spec_row_under_a_pattern_of_the_name_fails``,
       ``::test_rows_only_checks_the_spec_rows_without_a_build``, and run J.
   * - Case 5
     - The DC operating point of a shifted card fails or is false. On BUFx4 with A low, all four optran
       attempts failed for 25 of the first 93 runs of the p-strike surfaces (run K), so the surfaces were
       left out. A converged false solution puts the first stage at 0.45 V and Y at 0.06 V, within 10 % of
       VDD of its rail, and draws about 140 µA, so the level check alone accepts it (INVx1_SL gave Y high
       under A high). The BSIM-CMG thermal nodes float in DC, and a change of VDD by 0.1 % turns a
       converging point into a failing one.
     - High. A strike started from a false solution gives a wrong Qcrit, and good surfaces were lost.
     - Fixed. A run whose operating point fails, draws more than 10 µA either way (a static state draws
       leakage only, at most 0.198 µA over the runs of the 36 surfaces in run O) or puts the struck node on the wrong rail starts from nodes settled by a 500 ps
       transient from the nominal operating point scaled to its VDD (``experiment.point_level()``,
       ``qcrit.settle()``, ``decks/settle.sp``). D1 tightened how that transient starts and is accepted. The
       surface bench has its own rule in ``PointRun.level()`` with ``bench_surface_settle.sp``. Use case
       1 keeps its operating point, since its leakage needs a DC solution.
     - ``tests/test_settle.py`` (the 10 µA limit on both sides, the 0.1 mV limit, a settled output off
       the rails, the INVx1 Qcrit from a settled start against the one from the operating point within
       0.5 % for NEQUA and for the bench, BUFx4 at the first design run on ngspice), and runs L and N.
   * - D1
     - The settle transient ran under ``uic``, which starts the device-internal nodes at 0 V. They pulled a
       stacked node of XOR2xp5_R s11 at x = (1, 0, 1, 1, −1, 0) from 0.603 V to 0.204 V, which the 0.1 mV
       rule accepted, and MAJIxp5_R s010 at the same point was refused. A rate rule does not bound the
       error of a node that recharges through subthreshold current.
     - Medium. No wrong Qcrit was shown (XOR2 +0.05 %), but a cell whose struck node is fed by such a node
       could get a wrong start, and good runs could be lost. The bench shared the fault.
     - Fixed. The settle transient has no ``uic``, so its start is solved with the listed nodes held, as
       the strike deck's is, and the supply current at 500 ps must stay within 10 µA, in NEQUA and in the
       bench. The rate rule stays. The MAJIxp5 stacked node still ends 21.6 mV from DC, kept as a listed
       miss. Its Qcrit from the settled start agrees with the one from the operating point within 0.5 %.
     - ``tests/test_settle.py::test_settled_stacked_nodes_of_xor2_lie_at_their_dc_values``,
       ``::test_bench_settled_stacked_nodes_of_xor2_lie_at_its_dc_values``,
       ``::test_settled_start_of_maji_gives_the_qcrit_of_the_operating_point``,
       ``::test_settled_supply_limit``, ``::test_bench_settled_supply_limit``, the listed miss
       ``::test_settled_stacked_nodes_of_maji_lie_at_their_dc_values``, and run N.
   * - D2
     - The cost comparison charged each brute-force draw a full Qcrit search, although the fraction below
       a known T needs one strike of T a draw. On the same 289 draws one strike each gives the same 60
       below in 289 transients, not 3759.
     - Medium. The performance report would overstate what the surface saves.
     - Fixed in the report. ``nequa cost`` runs both brute forces on the same draws, fails when they
       decide a draw differently, and reports both ratios. The goal of a fifth is missed against either.
     - ``tests/test_cost.py::test_cost_counts_every_search_and_forms_the_ratio``,
       ``::test_cost_with_brute_forces_that_disagree_fails``,
       ``::test_one_strike_of_the_threshold_decides_as_the_search``.
   * - D3
     - The Liberty surface reader refused the top of the supply range. VDD 0.77 V comes to x5 =
       10.000000000000009 %, outside −10 to 10 %, while ``nequa predict`` accepts it.
     - Low. A tool would be refused a point on the edge of the fitted region.
     - Fixed. ``surface_x()`` and ``surface_at_normalised()`` take \|x\| up to 1 + 1e-9, as ``nequa
       predict`` does, and clip to ±1.
     - ``tests/test_liberty_surface.py::test_supply_at_the_top_of_its_range``,
       ``::test_normalised_point_just_outside_raises``, ``::test_physical_point_just_outside_raises``.
   * - D4
     - The predicted fraction of the 100 confirming draws was printed beside the simulated one as if
       compared, but it is 0.25 by construction (T is the 25 % quantile of the 200 predictions and the
       subset every second draw in order).
     - Low. A reader could take an identity for a check.
     - Fixed. ``nequa cost`` and ``reports/performance.md`` say that it holds by construction.
     - ``reports/performance.md``.
   * - Case 6
     - The pending check let an accuracy miss stand pending. With one pin capacitance of AOI22xp33_R raised
       from 0.36 to 1.36 fF in a built library and the row ``nequa:arcs:*  waiting`` added, ``signoff run
       signoff/nequa.toml --only arcs`` printed ``OPEN arcs 86 of 87 items passed`` and accepted the row.
       The repair made with A1 had dropped the check's ``arcs`` and ``reference`` branch on the belief that
       signoff refuses such rows itself.
     - High. A cell with a wrong pin capacitance or NLDM table would be written and the build signed off as
       open.
     - Fixed as a correction of that repair. ``built_accuracy_rows()`` fails on any ``NAME:arcs...`` or
       ``NAME:reference...`` row of any configuration, with or without a build (``--rows-only``). A cell
       that misses either check must be left out of the Liberty and listed by name.
     - ``tests/test_pending.py::test_arcs_or_reference_row_of_any_configuration_fails`` (both keys, with and
       without an item and a pattern), ``::test_arcs_or_reference_row_fails_without_a_build``,
       ``::test_keys_that_only_resemble_arcs_or_reference_pass``, and run Q on a real build.
   * - G1
     - The adder cannot be mapped by delay on the CI library. With the kit's RVT TT tables of the five CI
       cells (no buffer), ``abc -liberty`` with its default script says "cannot detect the buffer gate",
       then ``&nf`` segfaults and ``yosys-abc`` exits 139.
     - Low. The mapping stops loudly, and no wrong figure is written.
     - Fixed. ``synth/map_design.tcl`` maps by delay with the explicit script ``+strash;dch,-f;map;topo``
       (ABC's delay mapper ``map``), which gives 8 INVx1, 16 XOR2xp5 and 8 MAJIxp5 on the five-cell
       library with NEQUA's tables.
     - ``make map`` in every CI run, by delay at three corners with its SAT proof (run S).
   * - Case 7
     - At the largest loads an output edge could end after the first window, so a ``.meas`` failed with "out
       of interval" and the arc run was a failure, since only an unsettled output doubled the window. The
       first NLDM build of the CI sample had 88 such runs (5 to 20 ps, 23.04 fF) and left every cell out at
       ss and four at tt.
     - Medium. The cells were left out and named, not written wrong.
     - Fixed. A measure out of interval doubles the window as an unsettled output does, at most three
       times, and the first window grew from 15 to 25 ps per fF of load.
     - ``tests/test_nldm.py::test_edge_past_the_window_doubles_it``,
       ``::test_unsettled_output_doubles_the_window_at_most_three_times``,
       ``::test_other_errors_are_not_retried``, and run S with no failed arc run.
   * - Case 8
     - The input source ended on a breakpoint at the second window's end, off the print grid, and ngspice
       stopped there with "timestep too small". INVx1_R at 7.5 ps and 34.56 fF (an interval centre) failed
       at all three corners.
     - Medium. The cell was left out at every corner and named.
     - Fixed. The ramp's last breakpoint is the end of the falling edge, the second window ends on a print
       step and the run one step later.
     - ``tests/test_nldm_ngspice.py::test_centre_whose_last_breakpoint_once_aborted_the_run``,
       ``tests/test_nldm.py::test_stop_time_is_a_whole_number_of_steps_past_the_last_window``, and run S.
   * - Case 9
     - Leakage taken as the supply current at a window's end times the window counted the tail of the
       output edge as leakage. INVx1_R at tt, 5 ps and 46.08 fF gave a rising-output internal energy of
       −1.22 fJ where the other loads gave 0.24 to 0.26 fJ.
     - Medium. A wrong internal power would be written, and signoff compares energy only within a factor
       of 1.35.
     - Fixed. Leakage is the supply current of the static state after the edge, from its DC operating
       point, and the load's energy is the charge it took over the window times VDD (C·VDD² once
       settled).
     - ``tests/test_nldm.py::test_leakage_over_the_window_is_taken_off``,
       ``tests/test_nldm_ngspice.py::test_supply_energy_of_two_loads_differs_by_their_charge``, and run S,
       whose 15 energy items are within 1.5 % of signoff's.
   * - Case 10
     - In probe runs of the bench's tt deck (``ngspice -b``, uncommitted tree), the mapped adder's DC
       operating point from zero took 3148 Newton iterations and 20 s of CPU with
       ``itl1=1000``. At the default limit the direct, gmin and source stepping all failed, and the cut
       transient fallback left the nets at mid-rail (0.56 V on an inverter output that should be at VDD).
       The first bench run at tt then took over 11 CPU-minutes in one transient.
     - High. The bench would judge paths from a false start, or not finish within CI's budget.
     - Fixed. Each instance starts from its own cell's DC operating point in the state that the input
       levels give it (one operating point per cell and state), written as ``.ic`` on every node of the
       instance. The whole netlist's operating point then takes 4 iterations.
     - ``tests/test_paths_ngspice.py::test_one_inverter_agrees_with_the_arc_deck_on_both_edges``, and the
       paths bench at three corners (runs T and U).
   * - Case 11
     - BUFx4's first window at 25 ps per fF held each edge 4.7 ns at 184.32 fF. In a probe run of that deck
       (``ngspice -b``, uncommitted tree) at a 5 ps slew the
       0.5 ps step ceiling made that one run 33.9 s of CPU, for an output whose 10-90 % edge took 0.24 ns.
       The same run with a 2 ps ceiling gave the same delays within 0.02 ps in 1.7 s.
     - Medium. BUFx4 alone would have cost CPU-hours in the full library's NLDM (an estimate from the
       runs that had finished).
     - Fixed. BUFx4's first window takes 6 ps per fF, with the same doubling when an output has not
       settled. In run U BUFx4 at nine cell-corners took 1011 transients, 780 s of ngspice CPU and no
       failure, 12 of the transients being doubled windows (R at ss).
     - ``tests/test_nldm.py::test_first_window_of_bufx4_is_a_quarter_per_femtofarad``, and run U.
   * - Case 12
     - OpenSTA gives a pin the largest slew of all arcs that reach it, whatever the case analysis. At the
       XOR2xp5 of s[0] (cin falling, B held at 0) it reports 26.6 ps, from the arc of the held input B,
       where ngspice shows 15.9 ps and the table of the sensitised arc gives 15.7 ps.
     - Low. Each path's end delay comes from its own arc; a stage after such a pin is timed with a
       slower input than it sees.
     - None. The merge is OpenSTA's. ``reports/nldm.md`` shows both slews at every stage of the carry
       chain, so a stage whose error comes from its input slew can be told from one whose table is off.
     - The per-stage table of ``reports/nldm.md`` (run U).
   * - Case 13
     - A delay that was not positive was refused as a failed run. NAND2xp5_SL at ff, A rising in 320 ps
       with B high into 0.72 fF, crosses 50 % at the output 8.24 ps before the input does (the kit's own
       table has −10.6 ps there, and 407 negative entries for that cell and corner). Four NAND2xp5
       cell-corners of _L and _SL were left out of the full library.
     - Medium. The cells were left out and listed, not written wrong.
     - Fixed. A delay may take either sign; a transition must still be positive, and both must be finite.
     - ``tests/test_nldm.py::test_a_negative_delay_is_kept_and_a_transition_that_is_not_positive_fails``,
       ``tests/test_liberty_nldm.py::test_record_with_a_negative_delay_reads_back_and_is_written``, and
       run U.
   * - Case 14
     - XOR2xp5_R at ss timed a B-coupled dip in Y as its fall (30.5 for 11.4 ps); off-grid the table
       missed 2.4 times.
     - High.
     - Fixed. Last crossings inside each window; every arc and default arc refined.
     - ``tests/test_sample_offgrid.py``.
   * - Case 15
     - The README left two gaps: Yosys's default ``abc -liberty`` fails on the bufferless CI sample, and
       Qcrit at summed fanout pin capacitance reads high.
     - Medium. Unsafe-side Qcrit.
     - Documented in the README (mapping script, ``load_ff``).
     - None, documents only.
   * - P1
     - A path that fans out into held cells misses the 10 % bound. The 8:1 multiplexer's s[0] → y at tt is
       11.55 % slow rising and 10.52 % falling in OpenSTA against ngspice. Its INVx1 drives four NAND2xp5 B
       pins, three of them held by A = 0, and is 15.30 ps in OpenSTA against 11.97 ps in ngspice. NAND2xp5_R
       B takes 0.515 fF switching and 0.28 to 0.30 fF held, and the Liberty held the switching value only.
     - High. The bench timed only the adder, whose nets fan out into switching cells, so the miss was unseen
       and any design with held fan-out would be timed slow.
     - Fixed. ``nldm.pin_capacitance()`` takes every input pin in every static state of the cell's other
       inputs (``pincap_state()``, each edge held at least 1 ns and until the output is within 1 % of VDD of
       its rail) and the Liberty holds the mean per edge; the switching and held means are in the record
       and in ``reports/nldm.md``. The reader refuses a pin record that misses a state, repeats one or whose
       value is not the mean. Bench ``paths`` times ``mux8`` and ``gatesel8`` beside the adder at three
       corners, in CI and in ``make library``.
     - ``tests/test_pincap_ngspice.py`` (NAND2xp5_R B switching and held, against a second deck, XOR2xp5 A
       against a 1200 ps hold), ``tests/test_liberty.py::test_pin_taken_in_part_of_its_states_fails``, and
       runs V (before: mux8 s[0] → y +12.08 % at tt, +14.98 % at ff) and W, Y and X (after).
   * - H1
     - Fan-out one is timed outside the table. The state-mean NAND2xp5 B of 0.40 fF lies below INVx1's first
       load of 0.72 fF, and BUFx4 (first load 2.88 fF) is extrapolated below seven such pins. Nothing checks
       an extrapolated delay or a net driven past the tables.
     - Medium. A delay read outside the table is a guess that no check of NEQUA's sees.
     - Fixed. Each cell's loads halve down from the kit's first until one lies at or below the library's
       smallest pin capacitance (``nldm.with_added_loads()``; INVx1 gains 0.36 and 0.18 fF, the 0.36 fF
       cells 0.18 fF, BUFx4 1.44 down to 0.18 fF), and the refinement runs the new intervals' centres. The
       writer refuses a table that starts above the library's smallest pin, and writes ``max_capacitance``,
       ``max_transition`` and ``default_max_transition``. Every timed design reports
       ``report_check_types -max_slew -max_capacitance``, with and without ``-violators`` (OpenSTA 3.1.0
       leaves a capacitance violation under 1 fF out of its violator list), and a Liberty without its limits
       is not timed.
     - ``tests/test_nldm.py::test_loads_halve_down_to_the_smallest_pin``,
       ``tests/test_liberty_nldm.py::test_tables_that_start_above_the_smallest_pin_are_refused``,
       ``::test_liberty_without_a_limit_fails_the_reader``,
       ``tests/test_designs.py::test_opensta_limits_on_the_mux`` and
       ``::test_liberty_without_limits_is_not_timed``, and runs W and X.
   * - A1 (fourth round)
     - A miss beyond the bound after refinement was written. With each arc run faked so that INVx1_R's
       cell_rise bends with slew, two rounds left the worst centre at 3.35 times max(5 %, 2 ps) (190 ps,
       1.08 fF); the record had no failure, ``read_nldm`` accepted it and ``nequa liberty`` wrote it.
     - High. A table could be wrong between its points by more than the specification's bound with no
       failure anywhere.
     - Fixed. After the last round a worst centre beyond the bound, or a round that would make a third added
       slew or load, fails the cell-corner (``nldm.judge_centres()``, ``Refinement.refused``). The record
       holds the failure with the measured miss, the cell is left out of that corner's Liberty, and
       ``nequa liberty`` names it for the pending list.
     - ``tests/test_nldm.py::test_last_round_just_inside_and_just_past_the_bound`` (0.99 and 1.01),
       ``::test_a_third_added_slew_is_refused``, ``::test_a_third_added_load_is_refused``,
       ``tests/test_nldm_refine.py`` (written at 0.99, left out and listed at 1.01, a third slew through
       ``characterise``), and runs AB and AC.
   * - A2 (fourth round)
     - The refinement judged the first arc only. Every centre of every arc of XOR2xp5_R at tt missed by 0.19,
       0.26, 0.24 and 0.33 of the bound, and ``reports/nldm.md`` gave 0.19, the first arc's; MAJIxp5_R 0.25
       to 0.36.
     - Medium. The reported figure understated the cell's miss, and an arc beyond the bound would be unseen.
     - Fixed. Every arc is refined at every centre (Case 14), the cell-corner's figure is the worst over all
       arcs with its arc named in the record and the report, and the failure of A1 applies to it.
     - ``tests/test_nldm.py::test_other_arc_that_misses_more_is_the_cell_figure_in_both_orders``,
       ``tests/test_nldm_refine.py::test_second_arc_missing_where_the_first_does_not_is_refined_and_named``
       and ``::test_second_arc_beyond_the_bound_fails_naming_it``.
   * - A3 (fourth round)
     - A garbled arc record was written. An XOR2xp5 record with its two ``sdf_cond`` swapped and one arc
       repeated was read and written; the SDF round trip cannot see it, since one tool writes and reads the
       condition.
     - Medium. A wrong condition would time a path with the other side state's delay.
     - Fixed. ``liberty.read_nldm()`` takes each arc's pin, ``when`` and ``sdf_cond`` from the cell kind and
       refuses an arc that differs, is repeated, is missing or is not of the kind. Timing senses stay with
       signoff's ``liberty`` check.
     - ``tests/test_liberty_nldm.py`` (thirteen refusals, among them both ``sdf_cond`` swaps, a missing
       arc and a repeated one, each with its message).
   * - A5 (fourth round)
     - No test ran ``pincap.sp`` on INVx1 or the refusals of ``thresholds()``.
     - Low. A wrong pin charge or a garbled header would only show in the paths bench.
     - Fixed. ``thresholds()`` also refuses a missing or garbled threshold (with ``NldmError`` where it
       raised a bare ``KeyError`` or ``ValueError``) and a delay threshold outside 0 to 100 %.
     - ``tests/test_pincap_ngspice.py`` (INVx1_R pin A at tt 0.615 fF within 1 %; measured 0.6150),
       ``tests/test_nldm.py::test_pincap_charge_that_is_not_positive_fails`` and
       ``tests/test_thresholds.py`` (derate 0.999 and 1.001, each slew threshold just past and just inside
       its limit, every attribute missing and garbled).
   * - H2
     - The refinement had no cost cap. Round 1 with every arc is 1,200 runs in CI, and each added point costs
       84 to 108 runs on AOI22xp33.
     - Medium. CI's wall time would grow without a bound from a cell that bends.
     - Fixed with A1. At most two rounds and two added points an axis; beyond that the cell-corner fails.
       The other arcs are run at eight centres, not all of them.
     - As for A1, and CI's two-core time in run AC.
   * - H3
     - The cheaper step rule was measured with a tolerance that slows BUFx4: ``reltol=1e-3`` made a BUFx4
       Qcrit transient 10.3 s against 1.6 s at 1e-4.
     - Low. CI would lose more time than the rule saves.
     - Fixed. ``reltol=1e-4`` is kept. The step rule (the larger of the input slew and the previous load's
       faster output slew, over 40, clamped to 0.5 to 2 ps, the loads of one slew in order) was studied on
       every table entry of the six _R kinds at three corners (run Z) and taken for the five kinds whose
       every entry moved by at most max(0.2 %, 0.05 ps), time, or 0.2 % of its scale, energy. AOI22xp33
       keeps the input slew rule: one point of 20736 moved 0.15 ps, because the input slew rule doubled a
       borderline window there (272 ps in 2 runs against 136 ps in 1), and the second edge of a run depends
       on the length of the first window by that much. The first window sized from the previous load moved
       delays by up to 6.6 times the bound and energies by up to 27 times, and is not used.
     - ``tests/test_nldm.py::test_step_ceiling_takes_the_larger_of_input_and_previous_output_slew`` (each
       clamp, both orders), ``tests/test_nldm_ngspice.py::test_row_takes_its_step_from_the_previous_load_and_moves_no_entry``,
       ``tests/test_arcstudy.py``, and runs Z and AF (``reports/arc_step.md`` is run AF's).
   * - I2
     - CI on two cores took 52 min 44 s at ``57b2769`` against the specification's 60 minutes, and what was
       still to come (the distribution, more path designs, loads to fan-out one, a latch, sky130 and the
       surfaces' corners) would add about 20 minutes. The plan's budget is 45 minutes on two cores.
     - Medium. A project machine may have two cores, and a CI over its budget holds up every later issue.
     - Fixed for now. The qcrit and surface benches keep their ngspice results (each entry holding its key
       and length), fault builds remake only their part, pytest runs in as many processes as workers, the
       NLDM rows share one queue, the kit's subcircuit ports are read once a process, and ``.ci/run`` prints
       each step's wall time, transients and CPU. The work still to come must fit the 9 minutes left. Run AR
       at ``6de391f`` took 22 min 2 s for the same work as run AL plus three centre checks (36.7 ngspice
       CPU-minutes against 68.6), so the margin depends on the machine as much as on the work.
     - ``tests/test_spice.py`` (cache keys and refused entries), ``tests/test_ci_steps.py``,
       ``tests/test_nldm_refine.py::test_results_do_not_depend_on_the_number_of_workers``, and runs AC, AD
       and AE (52 min 54 s, 46 min 41 s and 35 min 56 s).
   * - C1
     - Qcrit surfaces missed at the corners of their range. INVx1_R's p-strike surface, a CI surface,
       predicted 2.1770 fC at (+1, −1, +1, +1, −1, −1) against 2.0132 fC simulated (+8.14 %, 1.63 times
       max(5 %, 0.02 fC)); NAND2xp5_L's +8.05 %. Searched at all 64 corners (run AH), 20 of 36 surfaces
       missed: every p-strike surface at that corner of weak devices, low supply and least load, optimistic by
       5.3 to 9.7 %, and the n-strike surfaces of AOI22xp33_R and MAJIxp5_R. The 30 fresh points of a hypercube
       seldom reach a corner of six inputs.
     - High. The surface promises more charge than the cell withstands where a soft-error engineer reads
       first, and every check passed it.
     - Fixed. A surface is accepted only when its 30 fresh points and all 64 corners are within the bound. The
       design adds the half fraction of the corners I = −ABCDEF (137 runs, the 100 hypercube runs kept), at
       nominal non-critical parameters; the other 32 corners are searched. Chosen by the study of run AH: the
       fit in ln Qcrit holds on 7 of 36 surfaces and was not taken; both half fractions and the full set of
       corners hold on all 36 at the same 199 searches a surface, and the half fraction that holds the weak
       corner leaves 32 corners judged by searches of their own. The surface bench judges all 64 corners in
       the library and the 16 of the face x5 = x6 = −1 in CI.
     - ``tests/test_experiment.py::test_searched_corner_at_the_bound`` (0.99 and 1.01 of the bound, the miss
       on either side), ``tests/test_doe.py``, ``tests/test_surfacestudy.py``,
       ``tests/test_bench_surface.py::test_corner_sets``, and runs AH and AJ (worst corner 1.936 before,
       0.735 after; ``reports/surface.md``).
   * - I1
     - A fitted corner judged by its residual is an in-sample check. In the adopted design a corner run's
       leverage is 0.41 to 0.54 (0.52 at the weak corner), so its fitted residual is about half its
       leave-one-out error: on INVx1_R's p-strike surface the weak corner's residual is 0.21 of the bound and
       its leave-one-out error 0.43 (run AJ).
     - High, with C1.
     - Fixed. A corner that is a design run is judged by e_i/(1 − h_ii) (thesis B.10). Design runs at the
       corners keep nominal non-critical parameters: drawn, they added their own spread to that error (run
       AI: 0.82, 0.52 and 0.87 of the bound on CI's surfaces against 0.43, 0.43 and 0.39 at nominal).
     - ``tests/test_experiment.py::test_fitted_corner_is_judged_by_its_leave_one_out_error`` (residual within
       the bound, leave-one-out 1.3 times it, checked against a fit without the run) and
       ``tests/test_surfacestudy.py::test_leave_one_out_equals_a_refit_without_the_corner``.
   * - H4
     - The path figure's sign was not stated. A Liberty shifted toward smaller loads makes OpenSTA fast, and
       a signed worst would pass it.
     - Low. The built bench already took the largest magnitude.
     - None needed in the code. ``worst_err_pct`` is the largest magnitude over every edge of every design,
       as the README says.
     - ``tests/test_paths.py::test_error_and_worst_over_paths_in_both_orders`` (negative errors in both
       orders).
   * - A4
     - A cut OpenSTA report passed the paths bench. With the ``cin`` case or the ``s[7]`` end cut from the
       report, four paths were parsed and no error was raised, because the expected ends came from the
       report itself.
     - Medium. A path that OpenSTA did not time would never be compared.
     - Fixed. Each design's cases are declared in its own Tcl (``sta/cases/``) and read by a separate
       OpenSTA run with no design (``sta/declare_cases.tcl``). Every declared case, end and edge must be in
       the timing report, and the report may hold no other.
     - ``tests/test_designs.py::test_report_with_a_case_an_end_or_an_edge_cut_fails`` (each design),
       ``::test_declared_case_that_opensta_does_not_report_fails`` and
       ``::test_report_beyond_the_declared_cases_fails``.
   * - G2
     - On sky130 the process inputs do not reach the cells' devices. ``.param sw_polycd = 30n`` and
       ``sw_activecd = 15n`` after ``.lib tt`` leave ``lint``, ``wint`` and Id unchanged, ``toxe`` is a
       constant, every PMOS of the six hd cells is ``pfet_01v8_hvt`` (so the ``pfet_01v8`` threshold switch
       moves nothing), and the n switch moves Vth by three times its value.
     - High. Surfaces would show no process sensitivity, and a bench using the same switches would agree.
     - Not built yet. x1 to x4 are set as ``lint``, ``wint``, ``toxe`` and ``vth0`` on every bound bin of
       ``nfet_01v8`` and ``pfet_01v8_hvt`` and read back on every bin and on one device of each type. The
       sky130 surface bench applies them with ``altermod`` and its own read-back.
     - None yet. A read-back test (each input at ±1 changes every bound bin of one cell, and the threshold
       of one nfet and one pfet moves by 50 ± 5 mV at x4 = ±1) and the sky130 surface bench, once the
       sky130 release is built.
   * - G3
     - A sequential cell would be left out at every corner. On DHLx1_R at tt, holding at CLK = 0 with 1
       stored, Q differs by VDD between the stored values and so was struck. An n-strike on Q at 38.5 fC
       (64 times the estimate) swings Q to −6.7 V and it recovers with the storage net unchanged, so the
       search fails and the whole cell is dropped. QN of DFFHQNx1 does the same.
     - Medium. The cell is listed, not written wrong, but no sequential cell would reach the library.
     - Not built yet. The struck nets are those of the enabled holding loop (a gate-to-drain cycle through
       the storage net, plus its stack nodes). Other nets that differ between the stored values are listed
       in the report as not struck, with the reason.
     - None yet. A loop-finder test on DHLx1_R and DFFHQNx1_R (master and slave holding) against nets read
       from the netlist, and the qcrit rows with DHLx1_R in CI, once the sequential cells are built.
   * - G4
     - The write sequence could not start. ``.tran`` solves an operating point at t = 0, and with CLK at the
       opaque level it fails on DHLx1_R and DFFHQNx1_R ("timestep too small", QN = NaN). At the
       transparent level it converges.
     - Medium. The cell is listed, not written wrong, but every sequential cell would be lost.
     - Not built yet. Each write starts at the transparent clock level and reaches the holding level by
       clock edges, with the optran ladder as the fallback for the t = 0 point.
     - None yet. A write-sequence test (each state of each cell settles with the stored node within 10 % of
       its rail and D at its value, at tt and ss), once the sequential cells are built.
   * - K1
     - Every surface was biased at nominal by the drawn non-critical parameters. Over the 105 runs of seed
       20263 the n-model means are +0.17 % ``nbody`` and −0.14 % ``u0``, over the five centre runs −0.70 %
       and −0.45 %. The fit took that weaker NMOS into its intercept, while the fresh points, the corners and
       the distribution's draws run at nominal. Built at ``8e02666`` (run AM), the 36 surfaces read between
       −0.276 and +0.065 % at the centre against a direct search to 0.1 % (mean −0.079 %), with BUFx4_L p at
       −0.276 %, MAJIxp5_R p at −0.242 % and XOR2xp5_R p at −0.202 %.
     - High for use case 3. Over the distribution's draws Qcrit spreads only 1.2 to 2.5 % of its mean, so a
       bias of 0.2 % moves a 25 % fraction by several of its 5 points, every draw on the same side.
     - Fixed for the surfaces. Each parameter's draws have their sample mean taken off over the 100 hypercube
       runs and, apart, over the 5 centre runs. Mirrored pairs would need an even number of centre runs;
       taking the mean off keeps every draw and the spread of the centre runs about their mean, so the pure
       error keeps its 4 degrees of freedom. The record gives the means before and after. Each surface also
       carries a centre check, a direct search at the centre to 0.1 % from the use-case-1 bracket with the
       strike deck's own step ceiling, whose bias is in the record, the Liberty group (``centre_bias_pct``)
       and ``reports/surface.md`` beside run AM's. After (run AQ) the bias lies between −0.113 and +0.124 %, mean +0.012 %, mean
       magnitude 0.052 % (before 0.086 %), and the p-strike surfaces' mean moved from −0.115 to +0.005 %. The distribution's draws at the
       surfaces' step ceiling, in NEQUA and in the bench, are carried by use case 3.
     - ``tests/test_params.py::test_centred_draws_have_zero_mean_in_each_group`` (to 1e-12, each group) and
       ``::test_centred_draws_before_centring_are_the_seeded_normal``,
       ``tests/test_experiment.py::test_plan_centres_the_non_critical_draws_in_each_group`` (the same draws on
       two calls), ``::test_record_gives_the_draw_means_and_the_centre_bias`` (bias by hand),
       ``::test_surface_load_slope_against_two_direct_searches`` (the centre check against the design runs'
       own search at the centre to 0.1 % on ngspice), ``tests/test_report_surface.py::test_centre_bias_by_hand``,
       and runs AM and AQ.
   * - K2
     - The surface bench judged a fitted corner by its fitted value. In CI's face set 8 of 16 corners are
       design runs, the weak corner (+1, −1, +1, +1, −1, −1) among them (leverage 0.516). With that corner 9 %
       below a smooth quadratic the bench gives 0.96 of the bound (a pass) and the leave-one-out error 1.98.
     - High. A fault in NEQUA's own corner judgement would pass sign-off at the corner where the misses were
       found.
     - Fixed. The bench reads the record's runs and refits them with its own least squares on the record's
       terms, and fails a record whose runs do not give its coefficients (within 1e-6 of the largest). A corner
       that is a design run with nominal non-critical parameters is compared with the runs refitted without
       it; a drawn run at the same point is no match. The bench prints ``corners_refitted`` and
       ``corners_against_surface`` with the worst ratio of each. CI's bench (run AP) judged 24 corners against
       refits (worst 0.508) and 24 against the surfaces (worst 0.332); the library's (run AQ) 1152 against refits (worst 0.763, XOR2xp5_L p) and 1152 against the
       surfaces (worst 0.404).
     - ``tests/test_bench_surface.py::test_fitted_corner_within_its_residual_fails_by_its_leave_one_out_error``
       (residual 0.63, leave-one-out 1.3 of the bound) and
       ``::test_fitted_corner_off_the_surface_within_its_leave_one_out_error_passes`` (the two the other way
       round), ``::test_leave_one_out_is_the_refit_without_the_run_and_b10_by_hand`` (to 1e-9 at all 32 fitted
       corners), ``::test_a_drawn_run_at_a_corner_is_not_its_design_run``,
       ``::test_coefficients_must_be_the_runs_fit_within_1e_6``,
       ``::test_corners_are_counted_by_what_they_were_judged_against``, and runs AP and AQ.
   * - K3
     - The planned distribution fault may not move ``mc_fraction``. With the x4 coefficient of INVx1_R n
       flipped, 93 of 200 draws change side of T, but the gap moves only −2.5 points with T kept and −4.0 with
       T recomputed (x5 terms do nothing, since x5 = 0 in every draw).
     - Medium. The mc bench's fault would pass and prove nothing.
     - Not built yet, carried by use case 3. The sign flip fails ``surface_unseen``; ``mc_fraction`` gets its
       own fault, the intercept of one distribution's surface raised 1 %.
     - None yet. The faults of use case 3, once its mc bench is built.
   * - K4
     - The sequential ``qcrit`` bench would count nets that NEQUA never strikes. On DHLx1_R, Q differs by VDD
       between the stored values but cannot upset the bit, so it has no entry, and 4 holding states give
       ``qcrit.unlisted`` ≥ 4 on a correct build.
     - Medium. A correct sequential cell would fail sign-off.
     - Not built yet, carried by the sequential cells. The bench finds the holding-loop nets by the same
       gate-to-drain rule and counts only those.
     - None yet. The qcrit rows with DHLx1_R in CI, once the sequential cells are built.
   * - K5
     - CI passes 45 minutes on two cores once the next release lands: 41.0 + 1.5 (distribution) + 4 (DHLx1_R
       at three corners) + 4 (sky130) ≈ 50.5 minutes.
     - Medium, with I2.
     - Carried by the issues that add to CI. DHLx1_R is to run at tt only in CI, and each issue measures CI on two cores
       at its end and pulls the next lever (the interpolating search, then NLDM at ss and ff narrowed to the
       adder's cells). This change, which adds no simulation to CI but the three centre checks, measured
       22 min 2 s on a clean clone
       (run AR).
     - Run AR, and the two-core runs of the issues to come.
   * - K6
     - sky130's length and width inputs would act in the opposite sense to ASAP7's: ``lint`` +4.5 nm gives
       ``nfet_01v8`` 5.3 % more current (a shorter channel), ``wint`` +15 nm 5 % less.
     - Medium. The two processes' main effects would be compared with opposite signs.
     - Not built yet, carried by the sky130 release: +x1 lowers ``lint`` and +x2 lowers ``wint``.
     - None yet. The sky130 read-back test, once that release is built.

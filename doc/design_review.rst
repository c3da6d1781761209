========================================
NEQUA — second review of the plan: cases
========================================

The cases from a second review of the plan that held, each with the shortest simulation that showed it, the
fix in NEQUA and the test or configuration row that keeps it; runs at commit ``42d8ebf``.

Case 1: a cell that fails at one corner goes unchecked at the corners where it is still written
===============================================================================================

Case
   In the plan a cell left out and listed, by name only, was taken out of the qcrit bench's list of cells
   altogether; a cell whose search failed at one corner was then struck at no corner, though its entries at
   the other corners are still written.

Held
   Yes.

Shortest simulation
   The fault ``listed_corner_judged`` under ``signoff run signoff/nequa.toml``: ``tests/faults/listed_corner_judged.sh``
   lists INVx1_ASAP7_75t_R as left out at ss and lowers its tt Qcrit of state s0 by 10 %. Report item:
   "caught by spec:qcrit_confirm: 3 states (at most 0) at tt; 3 values from 0 to 3, 1 outside". The bench
   log at tt gives "INVx1_ASAP7_75t_R s0 n 0.72 fF 2.29418 fC: 1.02 x does not flip", the same at 2.88 and
   11.52 fF; at ss the six INVx1 entries are still struck and confirmed.

Fix
   The qcrit bench confirms every ``nequa_qcrit`` entry found in each corner's libraries, whatever cell it
   belongs to. The cells that must carry Qcrit are keyed by corner as well as cell: a cell left out at one
   corner stands in ``signoff/pending`` as ``qcrit:CELL/CORNER`` with what was seen, and only that corner's
   completeness expectation drops it (``nequa/confirm/qcrit.py`` ``left_out()`` and ``judge()``). The
   pending-list check (``nequa/pending.py``) fails the build when a build failure has no ``qcrit:`` row, or a
   ``qcrit:`` row has no failure behind it.

Kept by
   The ``[[fault]]`` ``listed_corner_judged`` in ``signoff/nequa.toml`` (must fail ``spec:qcrit_confirm``);
   ``tests/test_bench.py::test_left_out_reads_only_qcrit_rows_of_this_corner``;
   ``tests/test_pending.py::test_build_failure_without_a_row_fails``, ``::test_stale_row_fails``,
   ``::test_build_failure_with_its_row_passes``.

Case 2: the charge search stops below the real Qcrit when a longer pulse is set
===============================================================================

Case
   The first estimate (Cload + 1 fF)·VDD/2 does not grow with τf, and six doublings of it stop short of the
   Qcrit of a long pulse, so the state is recorded as "no flip".

Held
   Yes.

Shortest simulation
   BUFx4_R at tt, state s1 (A = 1, Y high, n-strike), 0.72 fF, τr 2 ps, τf 200 ps. From the unscaled
   estimate (1.72 fF × 0.35 V = 0.602 fC) the search reports "no flip up to 38.53 fC" after 7 transients;
   from the scaled estimate (6.02 fC) it finds Qcrit 67.35 fC, confirmed at 0.98 x and 1.02 x, in 15
   transients. Measured with ``nequa.qcrit`` from a copy of commit ``42d8ebf``.

Fix
   The first estimate is (Cload + 1 fF)·VDD/2 scaled by max(1, τf / 20 ps) (``nequa/qcrit.py``
   ``first_estimate_fc()``); the bracket keeps its six doublings.

Kept by
   ``tests/test_ngspice_cases.py::test_long_pulse_bufx4_tt`` (passed at ``42d8ebf``:
   ``python3 -m pytest -q tests/test_ngspice_cases.py``, 3 passed, 43 s);
   ``tests/test_search.py::test_first_estimate_fc``.
   And a row of the project's configuration: the ``[[fault]]`` ``unscaled_first_estimate`` in
   ``signoff/nequa.toml`` plants ``tests/faults/unscaled_first_estimate.patch`` (the scaling dropped) in a
   copy and must see ``tests/test_ngspice_cases.py::test_long_pulse_bufx4_tt`` fail there.

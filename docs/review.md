# NEQUA — review table

The project's own table of the design review's findings R1–R8: for each, what NEQUA does about it now and
the test or signoff run item that shows the fix. "Fixed" stands only where that test or run shows the fix in
full; a finding whose part is not built yet names the part it waits for.

Runs that the "shown by" column refers to:

| command | commit | result |
|---|---|---|
| `env HOME=<empty> CI=true JOBS=2 bash .ci/run` on a clean clone (pytest, `make ci`, `signoff run signoff/nequa.toml`, pending check) | `754f595` | 178 passed; SIGNOFF OPEN nequa: lock, rebuilt, liberty, logic, arcs and faults (6 of 6 items) passed; spec rows qcrit_confirm and qcrit_complete passed, surface_unseen, mc_fraction and paths open (no bench yet, on the pending list) |
| `make library JOBS=8` (ends with `signoff run signoff/library.toml`) | `36defdc` | 324 states, 0 failures; SIGNOFF OPEN library: lock, liberty, logic, arcs passed, the two qcrit rows passed, the same three rows open |
| `python3 -m pytest -q tests/test_qcrit.py tests/test_search.py tests/test_pending.py tests/test_bench.py` | `42d8ebf` | 65 passed |
| `python3 -m pytest -q tests/test_ngspice_cases.py` | `42d8ebf` | 3 passed, 43 s |

The fault items quoted below are from the signoff run at `42d8ebf` (two cells); at `754f595` the same faults
are caught on the five-cell CI sample.

| id | finding | fix in NEQUA | shown by | status |
|---|---|---|---|---|
| R1 | The strike-swap fault could not fail: a swapped strike never flips, so nothing is written or confirmed, listed states are excused, and an ngspice error aborts the build. | `nequa/confirm/qcrit.py` `judge()` takes the cells from `--cells` (the configuration), enumerates every static state, finds the level by its own DC run and counts a missing or mislabelled entry in `unlisted`; `nequa/qcrit.py` `search()` stops after `MAX_DOUBLINGS = 6` with "no flip up to X fC"; `characterise_state()` returns a no-flip, an ngspice error or an unrecovered window as the state's `failure`, the build goes on and the cell is written without Qcrit at that corner; `[[fault]]` strike_swap_physics and strike_swap_record in `signoff/nequa.toml`. | `signoff run signoff/nequa.toml`, faults item strike_swap_physics ("caught by spec:qcrit_complete: 6 states (at most 0) at tt; 3 values from 6 to 6, 3 outside"; its build goes on: "NAND2xp5_ASAP7_75t_R/tt written without Qcrit: … no flip up to 38.53 fC") and item strike_swap_record ("caught by spec:qcrit_confirm: 18 states (at most 0) at tt; 3 values from 18 to 18, 3 outside"); `tests/test_search.py::test_no_flip_by_the_sixth_doubling_fails`, `::test_oracle_that_cannot_decide_becomes_search_failure`, `::test_characterise_state_records_a_search_failure`; `tests/test_bench.py::test_judge_entry_removed`, `::test_judge_swapped_strike_label` | fixed (the ngspice-error path is shown with a raised `SpiceError`; under the physics swap at `754f595` the fault build, XOR2xp5 included, went on and every one of the 34 states of the five-cell sample was counted unlisted at tt: "caught by spec:qcrit_complete: 34 states (at most 0) at tt") |
| R2 | Surface and MC rows would be judged at ss and ff against tt surfaces, and a model card included after signoff's header is silently ignored, so a bench sharing NEQUA's card rewriting would apply no shift. | `corners = ["tt"]` with its reason on surface_unseen and mc_fraction in the locked `signoff/nequa.limits.toml`. The benches `surface` and `mc` (`altermod` on the header's models, Qcrit printed at x4 = ±1) are not written. | `signoff run signoff/nequa.toml`: lock item files ("0 of 1 locked files are missing or changed"); spec notes "surface_unseen: surfaces are fitted on the typical model cards, with VDD and load as inputs" and "mc_fraction: the distributions are drawn on the typical-corner surfaces"; spec items surface_unseen and mc_fraction: "there is no [[bench]] named surface yet" / "… mc yet", open | corners: in the locked limits; benches: not built yet (issue: use case 2 surfaces / use case 3) |
| R3 | A fixed 400 ps strike window turns correct sub-critical runs into errors. | `nequa/qcrit.py` `window_ps()` = max(400 ps, 20·τf); `with_window()` doubles it up to `MAX_WINDOW_DOUBLINGS = 3` times while `decide()` finds the node not back within 10 % of VDD of its rail, then raises `Unrecovered`, which `characterise_state()` records as the state's failure. | `tests/test_qcrit.py::test_window_doubles_until_decided`, `::test_window_undecided_four_times_is_unrecovered`, `::test_first_window`; `tests/test_ngspice_cases.py::test_r3_window_extension_on_aoi22_ss` (AOI22xp33_R, ss, 11.52 fF, A1 = B1 = 1, τf 40 ps: 0.98 x Qcrit undecided at 400 ps, no flip at 800 ps; from max(400, 20·40) = 800 ps decided in one run); `tests/test_search.py::test_characterise_state_records_an_unrecovered_confirmation` ; the bench's own loop: `tests/test_bench.py::test_bench_window_doubles_until_the_node_recovers` | fixed |
| R4 | With noise only in the 5 centre runs, pure error is arbitrary and F2 follows the assumed 1 % alone. | None yet: no `nequa/doe.py` or `nequa/surface.py` (no N(0, 1 %) draws in the 105 runs, no F2). | no test or run | not built yet (issue: use case 2 surfaces) |
| R5 | A CI budget in wall minutes on 8 cores cannot hold on 2 cores. | `.options reltol=1e-4` in every strike, confirmation, pin-capacitance and operating-point deck (`nequa/decks/`) and `[spice] options` in both configurations; `nequa/spice.py` `run_text()` records each ngspice run's kind and CPU time to `$NEQUA_STATS`, and `.ci/run` prints the transient count and ngspice CPU-minutes (NEQUA's runs, the qcrit bench's runs and the fault builds; signoff's own logic and arcs simulations are not counted there). The CI sample is chosen by cost: five _R cells, BUFx4 left to the full library, no surface. | `bash .ci/run` on a clean clone with an empty HOME and `JOBS=2`: figure in `reports/performance.md` | fixed for use case 1 (the surface and MC parts of the budget wait for use cases 2 and 3) |
| R6 | The full library was never signed off. | `make library` characterises 6 cells x 3 flavours x 3 corners into `build/library/`, writes `reports/qcrit.md`, and ends with `signoff run signoff/library.toml` (the same locked limits, every cell in `[library] cells` and in the qcrit bench) and the pending-list check; a cell that misses at a corner is written without Qcrit there and must stand as `qcrit:CELL/CORNER`. | `make library` (run and commit in `reports/qcrit.md`): 324 states, 0 failures; `signoff run signoff/library.toml`: lock, liberty (174 items), logic (54), arcs (303) passed, spec rows qcrit_confirm and qcrit_complete passed at the three corners, SIGNOFF OPEN on the three unbuilt rows only | fixed |
| R7 | The 5 % surface gate can hide a bias larger than the process spread, the old default threshold left the fraction test blind, and 0.5 % bisection alone moves the fraction by up to 2 points. | None yet: no `nequa/montecarlo.py`, no bench `mc`. `nequa/qcrit.py` `search()` takes `rel_tol`, so the 0.1 % bisection needs no new search code. | no test or run | not built yet (issue: use case 3) |
| R8 | Four of six cells looked about twice off the kit median; the comparison was made at the header's loads, not at each cell's own index. | Not a fault of the plan (the design review); the fix kept is that each cell's grid will be the kit cell's own 7×7 index plus added points (the architecture, section 8). `nequa/nldm.py` holds pin capacitance only; no delay or slew tables. | no test or run | not built yet (issue: use case 4, NLDM) |

Not shown by any test: the `reltol` option of R5 is read in the templates, not tested.

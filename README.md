# NEQUA — Node-Event Qcrit Uncertainty Analysis

NEQUA characterises the soft-error critical charge (Qcrit) of ASAP7 standard cells from its own ngspice 45 runs
on the kit's BSIM-CMG cards (bsimcmg.osdi with 7nm_TT, 7nm_SS and 7nm_FF), and writes it into Liberty per cell,
static input state and strike, beside the NLDM delay, slew, internal power, pin capacitance and leakage of the
same cells. Nothing is copied from a shipped table: only the kit Liberty's header (units, thresholds, nominal
conditions) and each kit cell's table index are read.

This release builds use case 1 (Qcrit of a cell node) for INVx1, NAND2xp5, AOI22xp33, XOR2xp5, MAJIxp5 and
BUFx4 in flavours _R, _L and _SL at the kit's three corners (tt 0.70 V 25 C, ss 0.63 V 100 C, ff 0.77 V 0 C),
and maps three small designs of its own (an 8-bit ripple adder, an 8:1 multiplexer and a gated select) onto its
Liberty with Yosys. It also builds use case 2, the Qcrit surfaces that
tell how Qcrit moves with process, supply and load: both strikes of every cell at tt, 36 surfaces, written into
the tt libraries beside the Qcrit tables. Use case 4 is built for the whole library: NLDM tables of the 18 cells
at three corners, in the same libraries, the designs mapped by delay on the _R libraries, timed by OpenSTA with
their SDF written and read back, and their paths compared with ngspice of their transistor netlists. What is specified and not built yet stands in `signoff/pending`, each
row with its reason. Rows keyed `usecase:`, `next:`, `goal:` and `fault:` (a planted fault of the plan that waits for its part) are the project's own. The others are
signoff's, by configuration (`nequa:` the CI sample, `library:` the full library), or name a cell left out at
a corner (`qcrit:CELL/CORNER`).

## Set-up and main job

    make

installs the package, pytest and pytest-xdist when they are missing (a stamp file, `build/.installed`), characterises the CI
sample (INVx1, NAND2xp5, AOI22xp33, XOR2xp5 and MAJIxp5 in _R; BUFx4 is left to the library by cost) afresh
into `build/ci/` (`nequa qcrit`, `nequa nldm`, then `nequa liberty`), fits three surfaces at tt (INVx1_R n- and p-strike,
NAND2xp5_R n-strike, `nequa surface`) and writes the Liberty again with them, maps
the designs of `tests/cases/` onto each corner's Liberty (`nequa map`, `synth/map_design.tcl`: every cell a library
cell, and a SAT proof that each mapped netlist equals its RTL), links them in OpenSTA (`sta/link_design.tcl`),
times their paths and writes their SDF (`nequa time`, below), and runs `signoff run signoff/nequa.toml`, whose faults check plants the
patches and scripts of `tests/faults/` in a copy and must see each one caught.

The machine brings make, ngspice 45, OpenSTA (`sta`), Yosys, the ASAP7 kit in `$PDK_ROOT/asap7` and the flow's
ASAP7 platform in `$FLOW_HOME/platforms/asap7`. NEQUA also needs **`signoff`**, the machine's sign-off command:
`make` and `make test` end with `signoff run signoff/nequa.toml`, and only its last line decides. Only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

    make library

builds the full library (18 cells at three corners) into `build/library/`: Qcrit, the NLDM tables, both
surfaces of every cell at tt, the work-function main effect of INVx1_R's n-strike surface against two direct
searches (`nequa main-effect`, which fails beyond 10 %), the Liberty, `reports/qcrit.md`, `reports/surface.md`
with its figures, the designs mapped and timed on the _R libraries, then `signoff run signoff/library.toml`,
`reports/nldm.md` with `reports/nldm_delay.png` (`make nldm-report`, `nequa nldm-report`) and the pending check.
At ba64f8e it took 40 min 24 s on 8 cores (`JOBS=8`, alone on the machine), wrote all 36 surfaces with none
left out, and signed off the NLDM tables of all 18 cells at three corners (liberty, logic, arcs and reference
passed, no cell left out, paths within 3.77 % over the three designs), with SIGNOFF OPEN only on the
distribution rows, which are not built yet. The reports it writes name that commit with "+changes", which are
the reports it had itself just written.

    make cost

after `make library`, builds the INVx1_R n-strike surface again and measures in the same run what a
brute-force Monte Carlo of a 25 % fraction costs against it (`nequa cost`, `build/cost/cost.json`; the figures
are in `reports/performance.md`).

## Tests

    make test

installs what is missing as `make` does, runs pytest (including short ngspice runs at tt) in as many processes as
`JOBS` (pytest-xdist), then the main job, then the pending-list check (`python3 -m nequa.pending`). That check
fails on a row of signoff's `arcs` or `reference` check under any name, because a cell that misses there is
left out of the Liberty and listed by name instead, and on a `spec:` row whose bench is configured. `.ci/run`
installs make if it is missing, runs `make test`, prints `signoff/pending` and the ngspice transient count and
CPU time, and ends with a table of each step of `make test` (pytest, Qcrit, NLDM, Liberty, surfaces, mapping,
timing and signoff) with its wall time, transients, operating points and ngspice CPU (`.ci/step` records each
step, `python3 -m nequa.steps` prints the table).

The `qcrit`, `surface` and `paths` benches keep every ngspice result under `build/ci/`, keyed by the deck and the
contents of everything it includes; each cache entry holds its key and length, and one that is unreadable,
truncated or of another key fails the run. A planted fault's copy of the project therefore re-simulates only
the decks its bug changed, and each fault build remakes only the part its bug is in. On two cores (`taskset -c 0,1 env
HOME=<empty folder> CI=true JOBS=2 bash .ci/run` on a clean clone) CI took 22 min 35 s at a1655ba, within the
45 minutes a two-core machine is allowed; `reports/performance.md` gives each step. At b801571, in an earlier session, the same
work took 41 min 2 s with about twice the ngspice CPU for the same transients.

## Commands

    nequa qcrit --cells INVx1_ASAP7_75t_R,NAND2xp5_ASAP7_75t_R --corners tt,ss,ff \
                --tau-rise 2 --tau-fall 20 --loads 0.72,2.88,11.52 -j 8 --out build/ci
    nequa nldm --cells INVx1_ASAP7_75t_R,NAND2xp5_ASAP7_75t_R --corners tt,ss,ff -j 8 --out build/ci
    nequa liberty --out build/ci
    nequa nldm-report --out build/library --signoff build/signoff/library --write reports/nldm.md \
                      --png reports/nldm_delay.png --scope "the full library"
    nequa map --out build/ci --corners tt,ss,ff
    nequa time --out build/ci --corners tt,ss,ff
    nequa report --out build/library --write reports/qcrit.md --png reports/qcrit_load_tt.png

    nequa surface --cells INVx1_ASAP7_75t_R --strikes n,p --out build/ci -j 8
    nequa surface --names INVx1_ASAP7_75t_R:n,NAND2xp5_ASAP7_75t_R:n --out build/ci -j 8
    nequa predict build/ci/surface/INVx1_ASAP7_75t_R/s0_n.json --physical dl_nm=1,vdd_v=0.66,load_ff=2.0
    nequa main-effect build/library/surface/INVx1_ASAP7_75t_R/s0_n.json --input x4
    nequa surface-report --out build/library --write reports/surface.md --png reports/surface_errors.png \
                         --effects-png reports/surface_effects.png --before reports/centre_bias_before.json
    nequa centre-check --surfaces build/before/surface --write reports/centre_bias_before.json -j 8
    nequa cost --name INVx1_ASAP7_75t_R:n --qcrit build/library --out build/cost -j 8

`nequa qcrit --help` documents every option. A state whose search fails is recorded in
`build/ci/qcrit/failures.txt`; its cell is written at that corner without Qcrit groups and must stand in
`signoff/pending` twice: as `qcrit:CELL/CORNER` (the qcrit bench counts each of that cell's states in
`qcrit.left_out` at that corner), and by name, with each failed state and what was seen, in the reason of
`nequa:spec:qcrit_left_out` (or `library:spec:qcrit_left_out`), so that the verdict is SIGNOFF OPEN:

    qcrit:INVx1_ASAP7_75t_R/ss  no flip at 11.52 fF
    nequa:spec:qcrit_left_out  INVx1_ASAP7_75t_R/ss state s0 (!A): 11.52 fF: no flip up to 64 fC

`python3 -m nequa.pending` checks both rows against the build's failures.txt.

An arc run of `nequa nldm` that fails (an ngspice error, a failed measure, or an output that has not settled
after three doublings of its window) is recorded in `build/ci/nldm/failures.txt` and its cell's record, with
no value. `nequa liberty` then leaves that cell out of that corner's library and prints the row it needs,
`nequa:liberty:CELL/CORNER/present` with what was seen, which signoff's liberty check asks for.

A run of `nequa qcrit`, `nequa nldm` or `nequa surface` into a folder that already holds results replaces only
the cell-corners it runs (for surfaces, the cell and strike). The lines of failures.txt or left_out.txt for
everything else are kept, and run.json keeps one entry per run, with its command, commit, workers, wall time
and the figures of what it still covers. The figures at the head of run.json are taken over every kept run,
with their commands joined by `&&`, so the reports read a folder built in several runs as one. A run.json or
list that is garbled, that disagrees with the other, or that was written before runs were kept this way stops
the run before any simulation, and that folder must be removed and built again.

## Output

`build/ci/lib/CORNER/nequa_asap7sc7p5t_RVT_CORNER.lib` (and, from `make library`, the _LVT and _SLVT libraries
under `build/library/lib/CORNER/`), with the kit header's units and thresholds, area from
the kit LEF, pins with direction, function and measured capacitance, `leakage_power` per state, and

    nequa_qcrit (s01) { when : "!A & B"; pin : "Y"; strike : "n"; tau_rise_ps : 2; tau_fall_ps : 20;
                        load_ff : "0.72, 2.88, 11.52"; qcrit_fc : "1.97531, 3.08733, 6.74417"; }

`load_ff` is a linear capacitor on the output. A gate's Liberty pin capacitance overstates the charge that it
takes over the half swing that decides a flip, so Qcrit read at a fanout's summed pin capacitance is higher
than that node's.

An n-strike draws charge out of a high node, a p-strike drives it into a low one. In the tt libraries each
accepted surface of a cell follows as one group, so that a tool reading the library has the model and its
measured error together:

    nequa_qcrit_surface (s0_n) {
      when : "!A";
      pin : "Y";
      strike : "n";
      tau_rise_ps : 2.0;
      tau_fall_ps : 20.0;
      input_names : "x1, x2, x3, x4, x5, x6";
      input_parameters : "xl, tfin, eot toxp, phig, vdd, load_ff";
      input_units : "nm, %, %, mV, %, fF";
      input_low : "-2.0, -10.0, -5.0, -50.0, -10.0, 0.72";
      input_high : "2.0, 10.0, 5.0, 50.0, 10.0, 5.76";
      normalisation : "x = 2 * (value - input_low) / (input_high - input_low) - 1";
      terms : "1, x1, x2, x3, x4, x5, x6, x1^2, ..., x5*x6";
      coef_fc : "3.9323405943848155, -0.08286652000591678, ...";
      r2 : 0.9996757042443086;
      r2_press : 0.999478618750575;
      worst_unseen_ratio : 0.12142965163750247;
      fresh_points : 30;
      worst_corner_ratio : 0.352026783795018;
      corner_points : 64;
      centre_bias_pct : 0.015517992386946565;
    }

The group above is INVx1_R's n-strike surface in the committed sample `liberty/nequa_asap7sc7p5t_RVT_tt.lib`,
which `make ci` in CI on two cores at a1655ba built again byte for byte.

The output pin carries one `timing` group per input pin and sensitising side state, with `when` and
`sdf_cond` (`"!B"` and `"~B"`), the timing sense from the function and `cell_rise`, `cell_fall`,
`rise_transition` and `fall_transition` tables, then one `internal_power` group per such arc. A pin with more
than one conditional arc also has a default arc (no condition) whose every entry is the slowest of them,
`non_unate` where their senses differ (XOR2xp5). Tables name a `lu_table_template` or `power_lut_template`
after their size and a digest of their index (`delay_9x7_ab12cd`). No driver waveform is written, so the tables
are those of a straight ramp.

This is INVx1_ASAP7_75t_R in the committed sample `liberty/nequa_asap7sc7p5t_RVT_tt.lib`, shortened at the
dots. The coefficients are written in the shortest form that reads back to the same double. `liberty/` holds
the libraries of the CI sample as committed samples; signoff's `[[rebuilt]]` compares them with each fresh
build.

## Layout

`nequa/` the package (`kit`, `cells`, `decks/` SPICE templates, `spice`, `qcrit`, `nldm`, `liberty`,
`cli`, `pending`, `sta` (the mapped designs, their Yosys and OpenSTA runs and reports), the surface parts `params`, `doe`, `surface`, `experiment` and
`cost`, the report writers in `reports/` (`qcrit`, `surface`, `cost`, `nldm`), the one-off studies in `studies/` (`step_ceiling`,
`arc_step`, `surface_corners`, each run as `python3 -m nequa.studies.NAME`), and `confirm/qcrit.py`, `confirm/surface.py` and
`confirm/paths.py`, the benches that `signoff run` calls); `signoff/` the configurations (`nequa.toml` the CI
sample, `library.toml` the full library), the locked limits and the pending list; `synth/` and `sta/` the Yosys
and OpenSTA scripts, with each design's path cases in `sta/cases/`; `tests/` pytest, `tests/cases/` inputs NEQUA writes, `tests/fixtures/thesis/` the thesis's
Tables 3.2 to 3.7 with their generator, `tests/faults/` the deliberate test bugs; `reports/` short reports
(`qcrit.md`, `surface.md` with its PNGs, `nldm.md` with its PNG, `performance.md`, `step_ceiling.md`); `doc/design_review.rst` the project's review
table.

## How a Qcrit is found

For each static input state a DC operating point (`decks/level.sp`, searched by a counted ladder of ngspice
`optran` settings, since the kit's BSIM-CMG cards can send the direct Newton iteration to NaN on BUFx4) gives the
output level and every node voltage; each strike transient (`decks/strike.sp`) starts from that solution (`.ic`).
The charge is bracketed from (Cload + 1 fF)·VDD/2, scaled by max(1, τf/20 ps), doubled at most six times, then
bisected until the bracket is within 0.5 % of its upper end; Qcrit is the least charge seen to flip the node
(cross VDD/2). A run whose node has not come back within 10 % of its rail is run again with the window doubled,
at most three times. The transient runs one step past the window it measures, because ngspice can end a run a
rounding error short of its stop, where a measure at the window's end fails (one design run of BUFx4_R's
p-strike surface in `make library` at 6327b5c).
Each value is confirmed at 0.98 x (no flip) and 1.02 x (flip). The transient's step
ceiling is the larger of τr/2 and τf/50 (1 ps at the default pulse): in the step-ceiling study
(`reports/step_ceiling.md`, `python3 -m nequa.stepstudy` at 085f1b5) it kept the Qcrit of every studied state
within 0.2 % of its value at a 0.1 ps ceiling. The qcrit bench strikes with the finer ceiling τr/5.

## How NLDM tables are made

Each cell's grid is the slew and load index of its first timing table in the kit Liberty of its flavour and
corner (the cells do not share one index, and `asap7sc7p5t_SIMPLE_RVT_FF` has no x1 template), with 120 and
240 ps added to the slews. Loads are added below the kit's first by halving it until one lies at or below the
smallest pin capacitance of the library at that corner (read from the Qcrit run's pin records, so `nequa qcrit`
runs first), so that a cell driving a single pin is timed inside its table: INVx1 gains 0.36 and 0.18 fF, the
cells whose index starts at 0.36 fF gain 0.18 fF, and BUFx4 gains 1.44 down to 0.18 fF. The Liberty writer
refuses a table that starts above the library's smallest pin. Each arc is one run per point (`decks/arc.sp`): a straight ramp whose
10–90 % time is the slew rises, is held until the output is within 1 % of VDD of its rail, falls and is held
again, starting from the DC operating point of the side state. Delay is taken at 50 % and slew at 10–90 %, by
the kit header's thresholds, each at the output's last crossing in the edge's direction inside the edge's
window. The input couples into the output through the gate-drain capacitance and can pull it past a threshold
and back before the edge starts: on XOR2xp5_R at ss with A = 0, B falling in 5 ps into 0.18 fF pulls Y from
0.630 V down to 0.564 V, below the 90 % threshold, and back up, and the fall then takes 11.4 ps from its own
90 % crossing, where the dip's first crossing would give 30.5 ps. The loads of one slew are run in order, and the step ceiling is the larger of the
input slew and the faster output slew of the next smaller load, over 40, clamped to 0.5–2 ps, with
`reltol=1e-4` (AOI22xp33 keeps the input slew over 40). In the arc step study (`reports/arc_step.md`,
`python3 -m nequa.arcstudy --out build/arcstudy -j 8` at 614b041, every table entry of the six _R kinds at three corners) the rule kept every
delay, slew and energy within its bound (max(0.2 %, 0.05 ps) for a time) on the other five kinds, at 0.71 to 0.82
of their CPU; AOI22xp33 moved 0.15 ps at one point, where the input slew rule had doubled a borderline window. A first
window sized from the previous load moved delays by up to 6.6 times that bound and is not used. Each edge is
first held 50 ps, 2.5 ramps and 25 ps per fF of load (6 ps per fF for BUFx4, whose own index runs from 2.88 to
184.32 fF). A window that is too short (the output not settled, or an output crossing not found inside its
window) is doubled, at most three times. ngspice can come to a run's stop a rounding error short of it and
fail the last, tiny step with "timestep too small" (AOI22xp33_R at ss, 7.5 ps and 4.32 fF, after two
doublings), so a run that stops so past the end of its second window is run once more with the stop a quarter
step later.

Internal energy of an output edge is the supply energy over its window less the leakage of the state after the
edge over that window, and on a rising output less the charge the load took times VDD (C·VDD² once settled).
Pin capacitance is the charge the input source delivers over each edge divided by VDD (`decks/pincap.sp`, 20 ps
ramp, 0.72 fF load), taken in every static state of the cell's other inputs. A pin takes far more charge where
it moves the output than where the output is held (NAND2xp5_R pin B at tt: about 0.52 fF with A = 1, 0.28 fF
rising and 0.30 fF falling with A = 0), and OpenSTA adds one value to a net whatever state the loading cell is
in, so the Liberty holds the mean over the states, edge by edge. Each edge is held at least 1 ns and until the
output is within 1 % of VDD of its rail, the hold doubled at most three times. The charge of a held state
keeps creeping through floating stack nodes for nanoseconds (about 0.1 to 0.2 % of the pin's charge for each
doubling of the hold on XOR2xp5 A); a 1 ns hold comes within 0.1 % of a 1.2 ns one. Each pin's record keeps
every state, the switching and held means and the written value (`reports/nldm.md`). Leakage per state comes
from the Qcrit run's operating points.

Every output pin carries `max_capacitance`, the largest load of its tables, every input pin `max_transition`,
and the header `default_max_transition`, both the largest slew of the index, so that OpenSTA's
`report_check_types -max_slew -max_capacitance -violators` tells a net driven past the characterised range.

Every arc of each cell and corner is also run at the centre of every grid interval, and each pin's default arc
is judged there against the slowest of its arcs at that point. Where bilinear interpolation of the grid misses a
centre of any arc by more than half of max(5 %, 2 ps) in any of the four tables, four runs of every arc at the
middles of that interval's sides tell whether its slew or its load (or both) becomes a grid point of every
table of the cell, for at most two rounds and two added points an axis. A cell-corner whose worst centre is
still beyond the bound, or whose refinement would add a third slew or load, has failed: it is left out of that
corner's Liberty, and `nequa liberty` names it with its measured miss for the pending list. A default arc can
miss where each of its arcs holds, because the slowest of two arcs that cross inside an interval bends there:
XOR2xp5_R's B arcs cross in `cell_fall` between 2.88 and 5.76 fF at ss, and on the kit's grid the default
table misses the slowest of them by 1.12 of the bound at 7.5 ps and 4.32 fF.

On the CI sample, in `make ci` of CI on two cores at a1655ba, XOR2xp5_R gains 4.32 fF at ss and 2.16 and
4.32 fF at tt and ff for its default arcs, and no cell-corner failed. The
worst centre over every centre of every arc and default arc of the five cells at three corners is then 0.43 of
the bound (XOR2xp5_R at ss, A_default `cell_fall` at 280 ps and 1.08 fF). On the full library, in `make
library` at ba64f8e (`reports/nldm.md`), ten of the 54 cell-corners gain a point (nine of XOR2xp5 for its
default arcs, and MAJIxp5_L at ss the slew 60 ps), none failed, and the worst centre is 0.47 (XOR2xp5_SL at ff,
A_default `cell_fall` at 280 ps and 8.64 fF).

## Paths of the mapped designs

NEQUA maps three designs of its own, listed in `nequa/sta.py`, each with its RTL in `tests/cases/` and its path
cases in `sta/cases/`:

| design | what it is | cells on the CI sample |
|---|---|---|
| `adder8` | 8-bit ripple-carry adder | 8 MAJIxp5, 16 XOR2xp5, 8 INVx1 |
| `mux8` | 8:1 multiplexer, `y = d[s]` | 21 NAND2xp5, 3 INVx1 |
| `gatesel8` | `y = ~((a & e) \| (b & t))` with `e = s[0] & s[1]` | 8 AOI22xp33, 1 NAND2xp5, 1 INVx1 |

`nequa map` maps each design by delay onto each corner's _R Liberty (`synth/map_design.tcl`) and links it in
OpenSTA (`sta/link_design.tcl`). For `gatesel8` ABC also buffers to a fanout of 4 where the Liberty holds a
buffer cell. Mapped so onto the kit's own tt tables of the six cells, it gives NAND2xp5, INVx1 and two BUFx4
ahead of the eight AOI22xp33. On a library without a buffer the step makes ABC fail, so the CI sample maps
without it. Yosys's default `abc -liberty` script fails on a library with no buffer cell too, the CI sample
among them ("ABC failed with status B"), because its `&nf` mapper needs one. Map with an explicit script, as
`synth/map_design.tcl` does (`abc -liberty LIB -script +strash;dch,-f;map;topo`).

`sta/time_design.tcl` reads the corner's Liberty and one mapped netlist, gives every input a 20 ps transition
and every output 1.44 fF (`nequa/sta.py`), and reports each case of the design's case file with both edges. The
side inputs of a case are set by `set_case_analysis`, so the conditional arcs of the state are the ones timed:

| design | moving input | ends | side inputs |
|---|---|---|---|
| adder8 | a[0] | cout (8 MAJIxp5), s[7] | b[0] = 1, cin = 0, a[i] = 1 and b[i] = 0 for i = 1 to 7 |
| adder8 | cin | s[0] | every a[i] and b[i] = 0 |
| mux8 | s[0] | y | s[1] = s[2] = 0, d[0] = 1, every other d = 0 |
| mux8 | s[2] | y | s[0] = s[1] = 0, d[0] = 1, every other d = 0 |
| gatesel8 | s[0] | y[0] | s[1] = 1, t = 0, a[0] = 1, every other a and b = 0 |
| gatesel8 | t | y[7] | s[0] = s[1] = 0, b[7] = 1, every other a and b = 0 |

The s[0] case of mux8 drives the inverter of s[0], whose output goes to four NAND2xp5 gates, and three of them
are held by their data input at 0. In the s[0] case of gatesel8 seven of the eight AOI22xp33 gates on the enable
are held, and in the t case seven of the eight on t.

The cases a file declares are read by a separate OpenSTA run (`sta/declare_cases.tcl`) whose `path_case` only
prints them, with no design read. Every declared case, end and edge must then be in the timing report, and the
report must hold no other. Before any case is set, the script prints `report_check_types -max_slew
-max_capacitance -violators`, and also the same report without `-violators`, because OpenSTA 3.1.0 leaves a
capacitance violation of less than 1 fF out of its violator list. A violator row, a violated worst slack or a
line that is not read in that section fails.

`nequa time` runs each design with `write_sdf`, then again in a fresh OpenSTA with `read_sdf` of that file. Any
OpenSTA warning fails, and every path must agree with the first run within 0.1 ps. Netlists, SDF and logs are in
`OUT/map/CORNER/`.

Signoff's `paths` bench (`nequa/confirm/paths.py`, row `paths`) runs the same checks on the Liberty the build
wrote, for every design of its `--designs`, and writes the transistor netlist of each Yosys netlist from
`$SIGNOFF_NETLIST` (the kit's cells in their own port order, `assign` aliases resolved, every node named `n_`
and the net). The moving input gets a straight ramp of the same 10–90 % time, which rises, is held, falls and is
held. The side inputs are held at their levels and every output carries the same load (`decks/path.sp`). Each
path delay is taken from 50 % to 50 % in the window of its input edge, and its error is (OpenSTA − ngspice) /
ngspice. A path net that does not switch, or switches the other way than OpenSTA has it, fails the bench. The
step ceiling is slew/10 (2 ps), and a window is 100 ps, 2.5 ramps and 1.5 times the longest OpenSTA arrival of
the case, doubled at most three times while a path net has not settled within 1 % of VDD. The whole adder's DC
operating point from zero fails at ngspice's default iteration limit and took 3148 Newton iterations (20 s of
CPU) with `itl1=1000` in a probe run (review Case 10), so each instance is started from its own cell's operating
point in the state the input levels give it, as `.ic` on every node. A design that fails is logged and the
others are still judged, but the bench then fails. It prints `worst_err_pct`, the largest |error| over every
edge of every design, and writes each stage's delay and slew in both tools to `paths.json` in its run folder,
from which `reports/nldm.md` shows the adder's carry chain and the s[0] path of mux8 at tt stage by stage.

Before pin capacitance was taken by side state, the bench at 5668584 on the committed Liberty samples (review
run V) found mux8 s[0] → y 12.08 % slow at tt and 14.98 % at ff: its INVx1 drives four NAND2xp5 B pins, three
of them held, and OpenSTA loaded it with four switching pins. With the state mean, CI on two cores at 1cdf61b
(a clean clone, `bash .ci/run`, review run Y) gave these worst errors, and SDF read back within 0.0001 ps:

| corner | adder8 | mux8 | gatesel8 | worst |
|---|---|---|---|---|
| tt | 2.12 % | 1.99 % | 4.50 % | 4.50 % |
| ss | 2.82 % | 2.78 % | 2.92 % | 2.92 % |
| ff | 1.74 % | 3.42 % | 6.40 % | 6.40 % |

OpenSTA is now 0.8 to 2.8 % faster than ngspice on the adder's carry chain, and gatesel8's s[0] path, whose
INVx1 drives eight AOI22xp33 pins, is the slowest in OpenSTA. `make library` at ac31c3a (run X) gave 2.77 %,
2.82 % and 3.77 % over the same designs on the _R libraries, where gatesel8 maps with two BUFx4. The planted
fault that writes MAJIxp5's delay tables one load column to the right gave 41.1 % to 43.2 % in run Y.

## Qcrit surfaces

A surface is a quadratic in six inputs normalised to [−1, +1] (28 terms), fitted at tt for the state of least
Qcrit of one strike at 2.88 fF (from the use-case-1 results in the same folder), by the method of *Statistical
Design of MOS VLSI Circuits with Designed Experiments* (Chapter 3, Appendices A.5 and B). The process inputs
go into a copy of the kit card per run (every n and p model of the cell's flavour).

| x | input | range | applied |
|---|---|---|---|
| x1 | gate length | ΔL ±2 nm | card `xl` |
| x2 | fin thickness | ±10 % | card `tfin` |
| x3 | oxide thickness | ±5 % | card `eot` and `toxp` |
| x4 | gate work function | ±50 mV | card `phig`, n +Δ and p −Δ, so both \|Vt\| rise with x4 |
| x5 | supply | ±10 % of the corner's VDD | supply source |
| x6 | output load | 0.72 to 5.76 fF | load capacitor |

The design is a 100-run Latin hypercube (levels (2i − 1)/N − 1, seed 20261), 5 centre runs and the half
fraction of the 64 corners of the input cube with x1·x2·…·x6 = −1 (2^(6−1), I = −ABCDEF, resolution VI), which
holds the corner (+1, −1, +1, +1, −1, −1) of weak devices, low supply and least load where Qcrit is least. In the
105 runs of the hypercube and the centre the card's `hfin`, `nbody`, `u0` and `rdsw` are drawn with 1 % spread
(seed 20263), so that the centre runs estimate pure error for the lack-of-fit test. Each parameter's draws are
then centred: their sample mean is taken off over the 100 hypercube runs and, apart, over the 5 centre runs.
Every surface is used at nominal non-critical parameters, and raw draws of that seed average +0.17 % `nbody` and
−0.14 % `u0` on the n model over the 105 runs (−0.70 % and −0.45 % over the centre runs), which the fit would take
into its intercept. Taking the mean off keeps every draw and the spread of the centre runs about their own mean,
so the pure error keeps its 4 degrees of freedom. Mirrored pairs would need an even number of centre runs. The
record gives the means of the draws before and after centring (`noncritical`). The 32 corner runs keep them
nominal, as the fresh points and the searched corners do, so that a corner's leave-one-out error is its error at
nominal; with the draws in the corner runs too, the leave-one-out ratio of CI's surfaces rose from 0.43, 0.43
and 0.39 to 0.82, 0.52 and 0.87 of the bound (`make ci` on two cores at ef73577). Without the corners, 20 of the
36 surfaces of the library missed the bound at a corner, every p-strike surface at that weak corner. The study
behind the choice is kept in the review table (`doc/design_review.rst`, rows C1 and I1 with runs AG and AH).
Each run is a Qcrit search to 0.5 % whose value is the bracket's midpoint. The first centre run uses the use-case-1 bracket; the next 30 runs open a ±3 % bracket at the centre
value scaled by (Cload + 1 fF)·VDD, the rest at the quadratic of those 31 runs. A bracket widens at most four
times (to ±48 %, never below zero), then falls back on the use-case-1 bracket.

The record holds R², R²_PRESS (leave-one-out), the ANOVA with F1 against the noncentral F (λ = 4M) and F2
against the central F, and the case of Appendix B.1. Then 30 fresh points from a second hypercube (seed 20262,
non-critical parameters nominal) and the 64 corners of the input cube decide. A corner that is a design run is
judged by its leave-one-out error e_i/(1 − h_ii), never by its fitted residual; each of the other 32 is searched
with nominal non-critical parameters. The surface is written as `OUT/surface/CELL/STATE_STRIKE.json` only
when every fresh point and every corner is within max(5 % of simulated, 0.02 fC). Otherwise it is written as
`STATE_STRIKE.rejected.json`, which nothing reads, and is listed in `OUT/surface/left_out.txt`. A rejected
surface must stand in `signoff/pending` by name with its worst error under `nequa:spec:surface_left_out`, and
`python3 -m nequa.pending ... --surfaces build/ci/surface` checks that it does. A rebuild that leaves a surface
out, or fits it at another state, removes every earlier file of that cell and strike.

Each surface is also checked at its centre (every input 0, non-critical parameters nominal) against a direct
search there to 0.1 % from the use-case-1 bracket, with the strike deck's own step ceiling. The surface's bias
there, (surface − search)/search in %, is written in the record (`centre_check`), in the Liberty group
(`centre_bias_pct`) and in the surface report. It is a figure, not a gate. `nequa centre-check --surfaces
DIR/surface --write FILE` makes the same check for surfaces built before it was part of the record. Over the
36 surfaces of `make library` at 6de391f the bias lies between −0.113 and +0.124 % (mean +0.012 %). The same
check of the surfaces built at 8e02666, with the draws as seeded (`nequa centre-check` at bea75d5), gave −0.276 to +0.065 % (mean −0.079 %, the
p-strike surfaces −0.115 %); `reports/surface.md` gives both for every surface.

A state of the strike that failed in use case 1, or failed before its level was known, could have had the
least Qcrit. The surface is then fitted for the least of the other states, and the failed states are named as
passed over in the surface record (`passed_over`), on the `nequa surface` line and under "Choice of state" in
the surface report. While it runs, `nequa surface` prints on stderr a line for each surface every 10 finished
runs (of 200: 137 design runs, 30 fresh points, 32 corners and the centre check) and a batch line with the
surfaces and runs done.

The `surface` bench of `signoff/nequa.toml` (`nequa/confirm/surface.py`) judges every written surface on 30
points of its own and on a fixed set of corners (`--corners all`, the 64 of the cube, or `face`, the 16 with
x5 = x6 = −1); its `worst_unseen_ratio` is the worst over both, and `worst_corner_ratio` the worst corner. It applies x1, x3 and x4 with `altermod` on signoff's own models and x2 with `alter` on
every device's `tfin`, reads each value back, and finds Qcrit by its own bisection. A corner that is a design
run of the record (the same x, nominal non-critical parameters) is compared with the record's runs refitted by
the bench without that run, never with the written surface, whose value there is fitted. The other corners and
the drawn points are compared with the surface. The bench first refits all the record's runs and fails a record
whose runs do not give its coefficients. It prints `corners_refitted` and `corners_against_surface`, with the
worst ratio of each kind.

Where the DC operating point of a run fails, draws more than 10 µA from the supply (a static state draws leakage
only: each run records the current drawn at its start, and over the 36 surfaces of `make library` at 84484ed the
largest was 0.198 µA, BUFx4_SL p-strike, in the surface report's cost table) or puts the struck node on the wrong
rail, the run starts from node voltages settled by a 500 ps transient instead (`decks/settle.sp`). Its start is
solved with the cell's nodes held at the nominal operating point scaled to the run's VDD, every node must move by
less than 0.1 mV between 400 and 500 ps, and the supply current at 500 ps must stay within 10 µA. The BSIM-CMG
cards' thermal nodes float in DC, and on BUFx4 with A low the Newton iteration fails or lands on a false solution
that draws about 100 µA. The bench has its own settled start by the same rule.

`nequa main-effect` compares a surface's fitted main effect of one input (the change from x = −1 to +1 with
the others at 0, which is 2β_i) with two direct searches to 0.1 % at x_i = ±1 and nominal non-critical
parameters. `nequa surface-report` gives per surface the fit, the ANOVA, the fresh-point errors and the main
effect of each input in fC and %, with the largest interaction, and the histograms and bar chart in PNG.

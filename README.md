# NEQUA — Node-Event Qcrit Uncertainty Analysis

NEQUA characterises the soft-error critical charge (Qcrit) of ASAP7 standard cells from its own ngspice 45 runs
on the kit's BSIM-CMG cards (bsimcmg.osdi with 7nm_TT, 7nm_SS and 7nm_FF), and writes it into Liberty per cell,
static input state and strike, beside the pin capacitance and leakage of the same cells. Nothing is copied from
a shipped table: only the kit Liberty's header (units, thresholds, nominal conditions) is read.

This release builds use case 1 (Qcrit of a cell node) for INVx1 and NAND2xp5 in flavour _R at the kit's three
corners (tt 0.70 V 25 C, ss 0.63 V 100 C, ff 0.77 V 0 C). What the brief asks for and is not built yet stands in
`signoff/pending`, each row with its reason.

## Set-up (a fresh machine of this project's kind)

    apt-get update && apt-get install -y make
    python3 -m pip install -e '.[test]'

The machine brings ngspice 45, OpenSTA (`sta`), Yosys, the ASAP7 kit in `$PDK_ROOT/asap7` and the flow's
ASAP7 platform in `$FLOW_HOME/platforms/asap7`. NEQUA also needs **`signoff`**, the machine's sign-off command:
`make` and `make test` end with `signoff run signoff/nequa.toml`, and only its last line decides. Only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

## Main job

    make

characterises the CI sample afresh into `build/ci/` (`nequa qcrit`, then `nequa liberty`), checks that OpenSTA
and Yosys read each Liberty with no warning, and runs `signoff run signoff/nequa.toml`.

## Tests

    make test

runs pytest (including short ngspice runs at tt), then the main job, then the pending-list check
(`python3 -m nequa.pending`). `.ci/run` does the set-up, runs `make test`, prints `signoff/pending` and the
ngspice transient count and CPU time.

## Commands

    nequa qcrit --cells INVx1_ASAP7_75t_R,NAND2xp5_ASAP7_75t_R --corners tt,ss,ff \
                --tau-rise 2 --tau-fall 20 --loads 0.72,2.88,11.52 -j 8 --out build/ci
    nequa liberty --out build/ci

`nequa qcrit --help` documents every option. A state whose search fails is recorded in
`build/ci/qcrit/failures.txt`; its cell is written at that corner without Qcrit groups and must stand in
`signoff/pending` as `qcrit:CELL/CORNER` with what was seen.

## Output

`build/ci/lib/CORNER/nequa_asap7sc7p5t_RVT_CORNER.lib`, with the kit header's units and thresholds, area from
the kit LEF, pins with direction, function and measured capacitance, `leakage_power` per state, and

    nequa_qcrit (s01) { when : "!A & B"; pin : "Y"; strike : "n"; tau_rise_ps : 2; tau_fall_ps : 20;
                        load_ff : "0.72, 2.88, 11.52"; qcrit_fc : "1.97531, 3.08733, 6.74417"; }

An n-strike draws charge out of a high node, a p-strike drives it into a low one. `liberty/` holds the
libraries of the CI sample as committed samples; signoff's `[[rebuilt]]` compares them with each fresh build.

## Layout

`nequa/` the package (`kit`, `cells`, `decks/` SPICE templates, `spice`, `qcrit`, `nldm`, `liberty`, `cli`,
`pending`, and `confirm/qcrit.py`, the bench that `signoff run` calls); `signoff/` the configuration, the locked
limits and the pending list; `tests/` pytest; `docs/review.md` the project's review table.

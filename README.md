# lomprim

lomprim is a library of RF layout primitives for the IHP SG13G2 1.2 V CMOS devices
(sg13_lv_nmos and sg13_lv_pmos), and one compact inductorless differential LNA built
from them. The primitives are Magic Tcl generators in `layout/`, the schematics and
testbenches are xschem drawings in `xschem/`, and every layout is signed off with the
kit's KLayout DRC and LVS decks.

## Tools

The build needs Magic, xschem, KLayout, ngspice, Tcl and Python 3, and the kit
`ihp-sg13g2` under `$PDK_ROOT`. Sign-off needs `signoff`, the machine's sign-off
command (`signoff help` describes it). Its last line is the verdict, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

## Commands

Each command does its own set-up on a fresh machine (`scripts/setup.sh`).

| command | what it does |
|---|---|
| `make signoff` | builds every view into `build/` and runs `signoff run signoff/lna.toml` |
| `make test` | runs the project's own tests |

`make` alone builds the views, and `make lock-check` compares the copies of the locked
limits files in `signoff/` with the lock. `scripts/copy_lock.sh` copies them in. The RF
switch and the mixer have their limits files but no configuration yet. `make study`
runs the LNA on its extracted devices at the five corners, with its CN, RS and mirror
sweeps, outside CI, and writes `doc/reports/lna_study.txt`. `make devices` builds and
extracts the LNA's device cells, and `make floorplan` draws the floorplan of the blocks before routing.

Three targets run the extracted LNA outside CI and write generated reports to
`doc/reports/`. `make noise-margin` records the attempts at the noise figure's margin as
edits of the extracted netlist at every corner (`noise_margin.txt`), `make crossings`
runs every RF bench once at the crossings of `signoff/study.toml` (`crossings.txt`), and
`make signoff-table` tabulates the last `signoff run signoff/lna.toml` by corner
(`lna_signoff.txt`).

`make datasheet` runs the LNA's CACE datasheet `cace/lna.yaml` (CACE 2.13.0, installed by
`make setup` into `build/venv-cace`) on the schematic and on signoff's extracted netlist at
every corner of `signoff/lna.toml`, outside CI, and writes `doc/datasheets/lna.md` with its
plots. It holds the extracted figures at tt to the last `signoff run signoff/lna.toml`.
`make datasheet-check`, which CI runs after signoff, runs CACE on the extracted LNA at tt
without the mismatch and two-tone rows and compares its figures with signoff's.
`python3 cace/generate.py` writes the datasheet source, its corner library and templates from
the locked limits, `signoff/lna.toml` and the benches, and both targets stop where they are
stale.

## Using the LNA

| view | where | built by |
|---|---|---|
| xschem symbol and schematic | `xschem/lna.sym`, `xschem/lna.sch` | committed; `python3 -m scripts.lna_schematic` writes the schematic |
| layout | `build/gds/lna.gds` | `make build/gds/lna.gds` |
| LVS netlist | `build/netlist/lna.spice` | `make build/netlist/lna.spice` |
| extracted netlist (RC) | `build/extracted/lna.spice` | `signoff extract signoff/lna.toml lna` |
| datasheet | `doc/datasheets/lna.md` | `make datasheet` |

The project's own layout checks and analyses stand beside signoff, and CI runs each of
them. The checks are Python modules in `checks/` with the targets `make shield-check`,
`make slotcap-check`, `make branch-match`, `make ring-check`, `make gate-contacts`,
`make pair-pattern`, `make wiring-budget`, `make antenna-check` and `make wide-space`,
described in `doc/checks.rst`. The antenna check runs the kit's antenna rules, which
signoff does not run, on every layout. The wide-line space check measures the kit's rules
for the space beside a wide line on every layout, since the kit's deck and signoff's drc
pass two wide lines that are too close. CI also runs
`scripts/no_neutralisation.sh`, which prints the LNA's isolation and K_min without its
neutralisation pair beside the clean figures at every corner. The analyses are Python modules in
`analyses/` with the targets `make gate-analysis`, `make slotcap-analysis` and
`make noise-breakdown`, described in `doc/analyses.rst`. The noise breakdown writes
`doc/reports/noise_breakdown.txt`. Each runs from the repository root as `python3 -m checks.NAME` or
`python3 -m analyses.NAME`. The primitives themselves are described in
`doc/primitives.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | Magic Tcl generators, one primitive a file, the reference instances in `reference.tcl`, and `sizes.txt`, the LNA's sizes and the few numbers that Tcl and Python share |
| `xschem/` | schematics and symbols, netlisted for LVS with `lvs_netlist` set, and the testbenches |
| `checks/` | the project's own layout checks |
| `analyses/` | the gate and slotted-capacitor analyses, the LNA's noise breakdown and its schematic study |
| `lomprim/` | readers shared by the checks and analyses, for GDS nets and SPICE netlists |
| `scripts/` | build helpers for the set-up, the locked file and the LNA schematic |
| `cace/` | the LNA's CACE datasheet source, corner library and templates, their generator `generate.py`, the runner `datasheet.py` and the install `setup.sh` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's tests, their inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` and the planted faults in `tests/faults/` |
| `doc/` | the design documents and generated reports |

## Adding a primitive

A new cell touches these files. Its generator is `layout/lomprim_NAME.tcl`, and its
reference instance lomprim_REF is an entry in `layout/reference.tcl`, with its schematic
and symbol in `xschem/lomprim_REF.sch` and `xschem/lomprim_REF.sym`. The reference
instance joins `CELLS` in the `Makefile` and `cells` under `[library]` in
`signoff/lna.toml`. Its tests go in `tests/test_NAME.py` or the test file of its generator
family, and its section in `doc/primitives.rst`. A cell that comes with an own check also
gets a `[[fault]]` entry in `signoff/lna.toml`, with its patch in `tests/faults/`.

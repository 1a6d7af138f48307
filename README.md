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

`make` alone builds the views, and `make lock-check` compares `signoff/lna.limits.toml`
with the locked file. `scripts/copy_lock.sh` copies the locked file in. `make study`
runs the LNA's schematic corners, crossings and sweeps outside CI and writes
`doc/reports/schematic_study.txt`.

The project's own layout checks and analyses stand beside signoff, and CI runs each
of them: `make shield-check`, `make slotcap-check`, `make branch-match`,
`make slotcap-analysis` and `make gate-analysis`. They are described in
`doc/primitives.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | Magic Tcl generators, one primitive a file, and the reference instances |
| `xschem/` | schematics and symbols, netlisted for LVS with `lvs_netlist` set |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's tests, their cases and the planted faults |
| `doc/` | the design documents |

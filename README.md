# rosctank

rosctank sizes, lays out and signs off the core of an LC digitally controlled
oscillator on IHP SG13G2 with 1.2 V sg13_lv devices. The core is an NMOS cross
pair with an NMOS tail, a tank of two inductor2 spirals in series, and three
binary capacitor banks (MSB, LSB and fine). A MASH 1-1-1 dither drives the fine
bank. The tool is a Python 3.11 package that writes every netlist from Jinja2
templates and draws every layout with klayout.db.

The first cells are the bank units `msb_unit`, `lsb_unit` and `fine_unit`. The
rest of the core is not built yet, and every part that is missing has a row in
`signoff/pending`.

## Commands

Both commands do all of their own set-up on a fresh machine of the project's
kind, and run from the repository's root.

| command | what it does |
|---|---|
| `make` | installs the package, builds every netlist and layout from source into `build/`, runs `signoff run signoff/dco.toml` and then the unit benches |
| `make test` | installs the package with its test dependencies and runs the tests |
| `make units` | runs the unit characterisation benches at every corner on the extracted netlists |

`make lock` copies the locked specification into `signoff/`. CI runs
`.ci/run`, which installs what it uses, runs `make test`, builds, runs the
sign-off whole, runs the unit benches and prints `signoff/pending`.

## Sign-off

The project needs the machine's sign-off command, `signoff`, which runs the
kit's DRC and LVS, extracts parasitics, runs the benches at the corners of the
specification and holds each figure against the specification's limits. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, `signoff/pending`, which holds every row
of the specification not met yet and every part of the requirements not built
yet.

The specification is `spec.yaml`, which must equal the locked
`signoff/dco.limits.toml` in every row, limit and corner.

## Tools

| tool | use |
|---|---|
| ngspice 45 with the kit's PSP models | every simulation |
| KLayout 0.30 with the kit's PCells | layout |
| Magic and Netgen | extraction and LVS, through `signoff` |
| signoff | DRC, LVS, extraction, benches at the corners, faults |
| Python 3.11 with numpy, scipy, PyYAML, Jinja2, pymoo, optuna, matplotlib | the tool |

## Repository

| path | contents |
|---|---|
| `rosctank/` | the tool |
| `templates/` | Jinja2 templates of cells and benches |
| `design/` | design points with the hand calculation behind each value |
| `layout/` | klayout.db layout scripts |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `doc/` | design review and reports (`units_report.rst` for the bank units) |
| `tests/` | pytest, own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/`, planted faults in `tests/faults/` |

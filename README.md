# rosctank

rosctank sizes, lays out and signs off the core of an LC digitally controlled
oscillator on IHP SG13G2 with 1.2 V sg13_lv devices. The core is an NMOS cross
pair with an NMOS tail, a tank of two inductor2 spirals in series, and three
binary capacitor banks (MSB, LSB and fine). A MASH 1-1-1 dither drives the fine
bank. The tool is a Python 3.11 package that writes every netlist from Jinja2
templates and draws every layout with klayout.db.

The cells built so far are the bank units `msb_unit`, `lsb_unit` and
`fine_unit` and the tank of two inductor2 spirals, `tank`, with the project's
own inductor2 model, the clock buffer `clock_buffer` as a schematic and a layout
(`layout/clock_buffer.py`) with its bench on both, the
centre-tap regulator `tap_regulator` as a schematic and a layout
(`layout/tap_regulator.py`) with its bench on both, and the fine
bank `fine_bank`, 255 fine units and a dummy in a 16 by 16 array with a ring
of dummies and an inverter for each bit (`python3 -m rosctank.finebank`,
`layout/fine_bank.py`), on whose extraction signoff runs the fine bench's
30 mismatch samples for row 6, the MSB and LSB banks `msb_bank` and `lsb_bank`,
31 units and a dummy each with an inverter for each bit and the half rail, on the
tank's stacked rails (`python3 -m rosctank.bank`, `layout/bank.py`), and the gm cell `gm_cell`, the cross pair, the
tail, its mirror diode and the tail gate's filter (`python3 -m rosctank.gmcell`,
`layout/gm_cell.py`). The core's
hand equations and the gm/ID tables that they read are in place, and a
first schematic of the whole core, `dco_core`, is written from its template.
signoff runs the osc and tune benches on that schematic at the three corners,
since the core has no layout yet, and the clock buffer's bench on the buffer's
extraction at the same corners. The rest of the core is not built yet, and every
part that is missing has a row in `signoff/pending`.

## Commands

Both commands do all of their own set-up on a fresh machine of the project's
kind, and run from the repository's root.

| command | what it does |
|---|---|
| `make` | installs the package, builds every netlist and layout from source into `build/`, runs `signoff run signoff/dco.toml` and then the unit benches |
| `make test` | installs the package with its test dependencies, sweeps the gm/ID tables when they are missing or stale, and runs the tests |
| `make units` | runs the unit characterisation benches at every corner on the extracted netlists, and holds `design/unit_figures.yaml` equal to the figures they measured |
| `make rail` | prints the rail loop inductance of the tank and the frequency shift it implies |
| `make gmid` | sweeps sg13_lv_nmos and sg13_lv_pmos at every corner and crossing into the gm/ID tables `build/gmid/DEVICE_POINT.npz` (`make gmid-check` compares them with a direct .op) |
| `make buffer` | runs the clock buffer's bench on its schematic at the three corners and the four crossings |
| `make buffer-extracted` | extracts the clock buffer's layout with signoff extract, runs its bench on the schematic and the extracted netlist at typ, slow, fast and slow_cold, and writes doc/clock_buffer_extracted.rst |
| `make regulator` | runs the regulator's bench on its schematic at the three corners and the four crossings, and holds `design/joint_figures.yaml` equal to the joints it measured |
| `make regulator-extracted` | extracts the regulator's layout with signoff extract, runs its bench on the schematic and the extracted netlist at typ, slow and fast, and writes doc/tap_regulator_extracted.rst |
| `make regulator-report` | runs the regulator's bench at the corners, the crossings, every MOS and RES pairing at -40 C and 125 C and the trials of `design/trials/`, and writes `doc/tap_regulator_figures.rst` |
| `make osc` | runs the osc bench on the dco_core schematic at the three corners and the four crossings and the load bench at the corners, outside CI, and compares them with the hand equations on the schematic's basis |
| `make tune` | runs the tune bench on the dco_core schematic at the three corners and the four crossings, outside CI |
| `make tune-mid` | runs the tune bench's long form at typ, which sets a direct transient of MSB 16 against the calibrated frequency |
| `make fine` | runs the fine bench on the extracted fine bank at typ, outside CI: the short form, the settling study, the sweep of all 256 codes, the common mode moved by 40 mV each way and the sf and fs MOS corners, then the short form on the schematic |
| `make fine-samples` | runs the fine bench's 30 mismatch samples at typ on the extracted fine bank through signoff sim and prints each sample's steps |
| `make fine-attempt2` | runs the same 30 samples with the drive's common mode at VDD, attempt 2 of row 6 (`doc/fine_bank_report.rst`) |
| `make banks` | runs the bank bench on the MSB and LSB banks' schematics and extractions at the three corners and the four crossings, outside CI, with the extracted banks against their units, the wiring against its hand estimate and the rails' resistance (`doc/banks_report.rst`) |
| `make gm` | runs the gm cell's bench at typ on its schematic and its extracted netlist, outside CI, and compares gm, the tail current and the pair's capacitance with the hand equations |
| `make osc-mid` | runs the osc bench's long form, the mid code, at the three corners and sets it against the end codes of `make osc` |
| `make drawn` | extracts the bank units, the banks, the fine bank and the gm cell with signoff extract and holds `design/drawn_figures.yaml`, the drawn cells' wiring that the hand equations read, equal to what they give |
| `make study` | scans the floorplan, the MSB unit and the tank by the hand equations on the drawn basis and writes `doc/core_study.rst` |
| `make core` | prints the core's hand equations at every corner and crossing (balance point, tank, amplitude, stress, coverage) |

`make lock` copies the locked specification into `signoff/`.

Every KLayout run goes through `layout/draw`, which gives it a temporary
folder of its own. The kit's PCell library writes its preprocessed modules
under fixed names in the temporary folder and deletes them after the import,
so two KLayout processes that share that folder can break each other's
library load. signoff builds the faults side by side, which is where this
was seen.

## CI

CI runs `.ci/run`, which installs what it uses, runs `make test`, builds,
holds the drawn cells' figures equal to their extractions (`make drawn`),
runs the sign-off whole, runs the unit, clock buffer and regulator benches
and prints `signoff/pending`. The sign-off runs the osc and tune benches on
the dco_core schematic at the three corners, the clock buffer's bench on
its extraction at the same corners, the fine bench's 30 mismatch samples on
the extracted fine bank at typ, and the faults of the osc bench's rows and
of the fine bank.
It prints the time of each part. A fresh clone of main (120e459) under a
CPU affinity of two cores, with an empty HOME and CI=true, gave these times
on a machine whose Python packages were already installed and whose other
cores were mostly idle.

| part | time (s) |
|---|---|
| apt and pip install | 9 |
| gm/ID tables and pytest (1,210 tests) | 196 |
| build | 32 |
| drawn figures (`make drawn`) | 4 |
| `signoff run signoff/dco.toml` | 2,637 |
| unit benches (`make units`) | 9 |
| clock buffer bench (`make buffer`) | 110 |
| regulator bench (`make regulator`) | 93 |
| whole run | 3,090 |

Within the sign-off, drc, lvs and pex took 300, 507 and 482 s side by side,
the spec check, which runs the osc and tune benches and the buffer's bench
at the three corners and the fine bench's 30 samples, took 998 s, and the
faults took 1,638 s. The faults run the osc bench's rows on each of the
three patched copies of the core's design file, the fine bench's 30
samples on the copy with the fine bank's MSB short, and every row once more
on the unpatched copy. The plan's shares are 10 minutes for osc and tune,
6 minutes for the fine bench's samples and 15 minutes for all the faults,
so the faults run about 12 minutes over theirs, and the whole run leaves
about 8 minutes of the 60. The benches' long forms, the crossings and the
load bench run outside CI (`make osc`, `make osc-mid`, `make tune`,
`make tune-mid`, `make fine`, `make buffer-extracted`).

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
| `models/` | the inductor2 model, generated by `python3 -m rosctank.inductor model` |
| `layout/` | klayout.db layout scripts |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `doc/` | datasheet, design review and reports (`units_report.rst` for the bank units, `core.rst` for the core's hand equations and the window study, `gmid.rst` for the gm/ID tables, `tap_regulator.rst` and `clock_buffer.rst` for those cells, `clock_buffer_extracted.rst` for the buffer's extraction, `osc_bench.rst` and `tune_bench.rst` for the core's benches, `fine_bench.rst` for the fine bank's steps, `gm_cell.rst` for the gm cell, `banks_report.rst` for the MSB and LSB banks, `line.rst` for the rail line's model) |
| `tests/` | pytest, own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/`, planted faults in `tests/faults/` |

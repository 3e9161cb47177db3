# miramp

miramp is a Python library of SG13G2 1.2 V layout primitives and the
column-parallel multiple-ramp single-slope (MRSS) ADC front end built from
them: a two-level resistor ramp generator and a column comparator for a
10-bit camera readout. Layouts are drawn with klayout.db and the kit's
SG13_dev PCells, and every SPICE view is written by separate code from the
same sizes.

## 1 Quick start

On a fresh machine with the tools below, from the repository root:

    export PDK_ROOT=/opt/pdk      # the folder that holds ihp-sg13g2
    export PDK=ihp-sg13g2
    pip install -e ".[test]"
    make          # every GDS and SPICE view into build/
    make test     # pytest, then `signoff run` on every signoff/NAME.toml

Without PDK_ROOT the build stops with a message that names the variable.
`make test` takes about ten minutes (`bash .ci/run`, which installs what it
needs and then runs it, took 620 s on a fresh clone of commit 84d1b18 with
an empty HOME on the 8-core machine of 2026-12-22, of which pytest took
357 s and the comparator's sign-off about 190 s), and `signoff run` starts
eight ngspice runs at once there.

`make tables` rewrites the device tables of the sizing code from ngspice
sweeps of the kit (`make tables TABLES=triode,rppd PARALLEL=2` rewrites only
the named ones: the MOS and output tables took 56 s with four ngspice runs at
once on 2026-12-22, the triode and rppd tables 20 s with two), and `make
sizing` recomputes the comparator's decision ratio from them and prints the
model's predictions for every row. `make sizing-rampgen` recomputes the ramp
generator's unit, sub-ladder elements and tap switches and prints their
budget table (about five minutes on one core). `make scan` runs the comparator's noise and
supply benches on the schematic at every corner over a grid of tail current,
buffer floor and gain-stage load, and picks the least noise within the
current budget (about 6 minutes on six cores). `make cascode` sweeps the
comparator's VBC at every corner, level and steered state, prints the window
in which pair and cascodes are both saturated and the bias cell's margins to
its ends, and the hold's share of the diode current at balance (about 5 s).
All five run outside CI.
The tables are committed, and pytest compares a table entry, the tail solve
and the model's noise, current, delay and offset with separate ngspice runs.

`make test` fails when any sign-off verdict is SIGNOFF FAIL or SIGNOFF ERROR.
A verdict of SIGNOFF OPEN means that everything that failed is listed in
signoff/pending. Only a last line of SIGNOFF PASS is signed off.

## 2 Tools

The project needs the tools listed in the table below. CI checks for each
and stops with a message when one is missing.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: kit DRC and LVS, extraction, benches on extracted netlists at every corner |
| KLayout 0.30 and its Python module | drawing with the SG13_dev PCells |
| Magic, Netgen | extraction and LVS, called by signoff |
| ngspice 45 | benches |
| IHP SG13G2 kit under $PDK_ROOT | PCells, DRC deck, models |
| Python 3.11 or later, pytest | build and tests (`pip install -e ".[test]"`) |
| make, patch, git | the build, the planted faults that signoff applies, CI (Debian packages, which .ci/run installs when missing) |

The specification asks for xschem benches driven by CACE datasheets. The
benches are plain ngspice decks, which signoff runs at each corner and
which the scan runs with one .spiceinit in each run folder. CACE 2.13.0,
installed from PyPI into a virtual environment, ran the comparator's noise,
delay and offset benches at the three corners, with 40 mismatch seeds for
the offset sigma, on 2026-12-22. Its datasheet, the script that writes its
xschem templates from benches/*.sp and the commands are in cace/README.md.
CACE is not installed or run by CI, and the sign-off figures are those of
`signoff run`. The comparator has no xschem view yet, so its SPICE netlist
is its schematic.

## 3 Layout

| Path | Contents |
|---|---|
| miramp/pdk.py | kit loader, layers and the design rules the drawers use |
| miramp/layout.py, miramp/mosrow.py | drawing helpers, one row of MOS fingers in a guard ring |
| miramp/netlist.py | SPICE writer |
| miramp/primitives | diff_pair, current_mirror, guard_ring, ladder_segment, triode_subladder |
| miramp/blocks | comparator and its bias cell, as schematics written from the sizing |
| miramp/cells.py, miramp/build.py | the signed-off cells at their sizes (with the guard ring's test cell), and the build |
| miramp/sizing | device tables (sweep.py writes tables/*.csv), their lookup, the comparator sizing model and the ramp generator sizing (rampgen.py); it imports only the kit and its tables |
| miramp/scan.py | the comparator schematic over a grid of sizes (`make scan`) |
| miramp/cascode.py | the comparator's cascode window and hold share (`make cascode`) |
| benches/ | ngspice decks that signoff runs (pair, mirror, ladder, subladder, noise, supply, offset, delay, cin), tail.sp and cascode.sp for the datasheet, and benches/review with the design review cases |
| signoff/ | NAME.toml, the locked NAME.limits.toml copies, pending |
| tests/ | pytest; own test inputs in tests/cases (stand-in cells for the benches), planted faults in tests/faults (applied by signoff's fault check); files taken from elsewhere will go in tests/fixtures, which does not exist yet |
| cace/ | CACE datasheet of the comparator, its template writer and its README |
| doc/ | datasheets and the design review table |

## 4 Open items

Everything not yet met, built or run stands in signoff/pending, which CI
prints. No release is cut while it holds a row.

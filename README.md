# miramp

miramp is a Python library of SG13G2 1.2 V layout primitives and the
column-parallel multiple-ramp single-slope (MRSS) ADC front end built from
them: a two-level resistor ramp generator and a column comparator for a
10-bit camera readout. Layouts are drawn with klayout.db and the kit's
SG13_dev PCells, and every SPICE view is written by separate code from the
same sizes.

## 1 Quick start

On a fresh machine with the tools below, from the repository root:

    make          # every GDS and SPICE view into build/
    make test     # pytest, then `signoff run` on every signoff/NAME.toml

`make tables` rewrites the device tables of the sizing code from ngspice
sweeps of the kit (about 10 s), and `make sizing` recomputes the comparator
sizing from them and prints its predictions (a few minutes). Both run outside
CI. The tables are committed, and pytest compares one table entry and the
sizing's tail current with separate ngspice runs.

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

The specification asks for xschem benches driven by CACE datasheets. The
benches so far are plain ngspice decks run by signoff at each corner. CACE
has not been tried on this machine yet.

## 3 Layout

| Path | Contents |
|---|---|
| miramp/pdk.py | kit loader, layers and the design rules the drawers use |
| miramp/layout.py, miramp/mosrow.py | drawing helpers, one row of MOS fingers in a guard ring |
| miramp/netlist.py | SPICE writer |
| miramp/primitives | diff_pair, current_mirror, guard_ring |
| miramp/cells.py, miramp/build.py | the cells at their sizes, and the build |
| miramp/sizing | device tables (sweep.py writes tables/*.csv), their lookup, and the comparator sizing |
| benches/ | ngspice decks that signoff runs; benches/review holds plan cases |
| signoff/ | NAME.toml, the locked NAME.limits.toml copies, pending |
| tests/ | pytest; own test inputs will go in tests/cases, files taken from elsewhere in tests/fixtures and fault patches in tests/faults (none of the three exists yet) |
| doc/ | datasheets and the design review table |

## 4 Open items

Everything not yet met, built or run stands in signoff/pending, which CI
prints. No release is cut while it holds a row.

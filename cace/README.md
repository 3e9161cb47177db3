# CACE datasheet of the comparator

comparator.yaml is a CACE datasheet for the column comparator with the IHP SG13G2 kit. It runs the noise, delay and offset benches at the three locked corners tt, ss_cold and ff_hot. Each corner is its own parameter, because CACE runs every combination of its conditions and the corners are fixed sets of process, res, temp and vdd.

| parameter  | bench     | checks                                                                                 |
| :--------- | :-------- | :------------------------------------------------------------------------------------- |
| noise_*    | noise.sp  | vn_030, vn_055 and vn_080 at most 150 uV                                               |
| delay_*    | delay.sp  | tpd_rise_030 to tpd_fall_080 at most 80 ns                                             |
| offset_*   | offset.sp | vos_030, vos_055 and vos_080 of the nominal circuit within +/-0.5 mV                   |
| mismatch_* | offset.sp | offset sigma over seeds 1 to 40 at most 3 mV, hysteresis of every seed at most 0.25 mV |

CACE 2.13.0 substitutes conditions only in xschem templates and stops with an error on a SPICE template, whose substitution it has not implemented. Each bench is therefore a template whose single code block holds the bench with the corner lines written by CACE. templates.py writes templates/noise.sch, delay.sch and offset.sch from benches/*.sp, and `python3 cace/templates.py --check` exits with 1 when a template no longer matches its bench. Besides the corner lines, the script adds only lines that keep each figure in SI units and write them to the data file CACE reads. A figure that the bench does not print reaches CACE as 1e99 and fails its limit.

The DUT is the netlist that netlist.py writes from build/spice, with comparator_pair kept once. The datasheet names that folder as its verilog path so that CACE uses it without an xschem schematic of the comparator. The symbol xschem/comparator.sym is only there because CACE copies it next to every bench.

## Monte Carlo

CACE 2.13.0 has no Monte Carlo engine of its own, but it runs a condition over a range and can collate the runs of one condition for a user script. The mismatch parameters set process to tt_mismatch, ss_mismatch or ff_mismatch, which selects that section of cornerMOSlv.lib, and run the seed condition from 1 to 40 into `.option seed`. CACE collates the 40 runs of a corner on the seed. Its spec calculations are only minimum, maximum, median and average, so scripts/sigma.py returns the sample standard deviation of each offset as sigma_030, sigma_055, sigma_080 and sigma_spread. The hysteresis limit takes the maximum over the 40 seeds.

CACE passes the seeds as 1.0 to 40.0. A small deck with mos_tt_mismatch gave the same device voltages for seed=3 and seed=3.0, for two runs with the same seed, and before and after `alterparam` and `reset` within one run. The three levels of one offset run therefore see the same mismatch sample.

## Running it

CACE needs xschem and ngspice on the path. It was installed into a virtual environment outside the repository.

```
python3 -m venv /tmp/cace-venv
/tmp/cace-venv/bin/pip install cace
```

From the top of the repository:

```
make views
python3 cace/netlist.py
python3 cace/templates.py
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 /tmp/cace-venv/bin/cace cace/comparator.yaml -j 3 --no-progress-bar
```

The option -j 3 keeps at most three ngspice runs going at once. `-p mismatch_tt` and the like run single parameters. Each run leaves its decks, logs and summary.md under cace/runs/, and CACE exits with 2 when a limit fails.

## Figures of 2026-12-22

`make views` ran at 03:39 UTC, and the CACE run RUN_2026-12-22_03-42-42 started at 03:42 UTC on the netlist written then. That netlist is step 16 of the design attempts in doc/comparator.rst (section 8.2), before the loads and the buffer inputs went to 1/1, so its figures differ from the datasheet's, which were run on step 17. It used cace 2.13.0, ngspice-45 and XSCHEM V3.4.7 and took 3 min 31 s for all 12 parameters and 129 ngspice runs. CACE exited with 2 because every delay figure is above 80 ns. All other figures passed.

Input-referred noise from 1 Hz to 10 MHz in uV rms:

| corner  | vn_030  | vn_055  | vn_080  |
| :------ | ------: | ------: | ------: |
| tt      | 117.732 | 118.037 | 122.853 |
| ss_cold | 132.555 | 119.239 | 127.269 |
| ff_hot  | 135.843 | 135.436 | 138.901 |

These differ from the figures of the first CACE run at 02:39 UTC (122.940 uV to 145.614 uV). That run's template still had iref at 3.3 uA, and benches/noise.sp now sets 3.1 uA.

Delay in ns, limit 80 ns:

| corner  | rise_030 | rise_055 | rise_080 | fall_030 | fall_055 | fall_080 |
| :------ | -------: | -------: | -------: | -------: | -------: | -------: |
| tt      |  135.217 |  108.282 |   83.187 |  100.660 |   98.263 |   93.508 |
| ss_cold |  213.934 |   99.736 |   83.847 |  169.811 |   96.749 |   97.011 |
| ff_hot  |  141.185 |  128.927 |  102.078 |  100.612 |  104.541 |   98.655 |

Systematic offset of the nominal circuit in mV, limit +/-0.5 mV:

| corner  | vos_030 | vos_055 | vos_080 |
| :------ | ------: | ------: | ------: |
| tt      |   0.023 |   0.057 |   0.083 |
| ss_cold |   0.013 |   0.072 |   0.090 |
| ff_hot  |  -0.017 |  -0.007 |   0.003 |

Offset sigma over seeds 1 to 40 in mV, limit 3 mV. The largest hysteresis of the 40 seeds was 0.000 mV at every corner and level, so both sweeps crossed in the same 5 uV step. sigma_spread has no limit in this datasheet.

| corner  | sigma_030 | sigma_055 | sigma_080 | sigma_spread |
| :------ | --------: | --------: | --------: | -----------: |
| tt      |     1.628 |     1.792 |     1.915 |        0.497 |
| ss_cold |     1.669 |     2.294 |     2.482 |        1.248 |
| ff_hot  |     1.643 |     1.714 |     1.805 |        0.284 |

The noise, delay and offset decks at tt, assembled the way miramp/sizing/scan.py does it and run directly with ngspice, printed the same numbers as CACE. The sigmas computed again from the 120 data files agree with the table. The netlists CACE wrote hold the bench text line for line, apart from the lines the script adds.

## What did not work

The first run of offset_tt and mismatch_tt at 03:41 UTC (RUN_2026-12-22_03-41-44) lost three of the 40 tt runs, seeds 15 to 17, with "Subprocess exited with error code -15". They ended on a SIGTERM in the middle of the simulation, and the cause was not found. CACE then gave no figure for mismatch_tt and marked its six rows "Error". The full run one minute later had no such error.

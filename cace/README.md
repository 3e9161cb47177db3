# CACE datasheet of the comparator

comparator.yaml is a CACE datasheet for the column comparator with the IHP SG13G2 kit. It runs the noise, delay and offset benches at the three locked corners tt, ss_cold and ff_hot. Each corner is its own parameter, because CACE runs every combination of its conditions and the corners are fixed sets of process, res, temp and vdd.

| parameter  | bench     | checks                                                                                 |
| :--------- | :-------- | :------------------------------------------------------------------------------------- |
| noise_*    | noise.sp  | vn_030, vn_055 and vn_080 at most 150 uV                                               |
| delay_*    | delay.sp  | tpd_rise_030 to tpd_fall_080 at most 80 ns                                             |
| offset_*   | offset.sp | vos_030, vos_055 and vos_080 of the nominal circuit within +/-0.5 mV                   |
| mismatch_* | offset.sp | offset sigma over seeds 1 to 40 at most 3 mV, hysteresis of every seed at most 0.25 mV |

CACE 2.13.0 substitutes conditions only in xschem templates and stops with an error on a SPICE template, whose substitution it has not implemented. Each bench is therefore a template whose single code block holds the bench with the corner lines written by CACE. templates.py writes templates/noise.sch, delay.sch and offset.sch from benches/*.sp, and `python3 cace/templates.py --check` exits with 1 when a template no longer matches its bench. Besides the corner lines, the script adds only lines that keep each figure in SI units and write them to the data file CACE reads. A figure that the bench does not print reaches CACE as 1e99 and fails its limit.

The DUT is the netlist that netlist.py writes from build/spice/comparator.spice and comparator_bias.spice. It keeps the first copy of any subcircuit that both files define, and today none is defined twice, because the bias cell's replica pair is its own subcircuit comparator_bias_pair (the run of 04:47 UTC below was made while it was a second copy of comparator_pair, which netlist.py kept once). The datasheet names that folder as its verilog path so that CACE uses it without an xschem schematic of the comparator. The symbol xschem/comparator.sym is only there because CACE copies it next to every bench.

## Monte Carlo

CACE 2.13.0 has no Monte Carlo engine of its own, but it runs a condition over a range and can collate the runs of one condition for a user script. The mismatch parameters set process to tt_mismatch, ss_mismatch or ff_mismatch, which selects that section of cornerMOSlv.lib, and run the seed condition from 1 to 40 into `.option seed`. CACE collates the 40 runs of a corner on the seed. Its spec calculations are only minimum, maximum, median and average, so scripts/sigma.py returns the sample standard deviation of each offset, divided by N - 1 for N seeds as sign-off's sigma is, as sigma_030, sigma_055, sigma_080 and sigma_spread. The hysteresis limit takes the maximum over the 40 seeds.

The templates load no other mismatch section. Sign-off's header also loads the mismatch sections of cornerMOShv.lib, cornerRES.lib, cornerCAP.lib and cornerHBT.lib, so the same seed gives other draws for the comparator's devices there, although the comparator and bias cell hold only two devices of those libraries: the VBN filter, which carries no DC current, and the VBC shift rppd of the bias cell, which carries half the tail current, so that its mismatch moves VBC in sign-off's samples and not in CACE's. The Column comparator datasheet, section 5, gives the check and its figures.

CACE passes the seeds as 1.0 to 40.0. A small deck with mos_tt_mismatch gave the same device voltages for seed=3 and seed=3.0, for two runs with the same seed, and before and after `alterparam` and `reset` within one run. The three levels of one offset run therefore see the same mismatch sample. The scan's offset deck, which loads the same two libraries as the template, was run on 2026-12-22 with the integer seeds 1 to 40 by a working script, not kept, and gave the offset sigma of the table below to the printed digits at every corner, so the seeds 1.0 to 40.0 draw as 1 to 40 do.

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

`make views` and the two scripts ran at 04:47 UTC, and the CACE run RUN_2026-12-22_04-47-12 started at 04:47 UTC on the netlist written then, the circuit of the column comparator datasheet (step 17 of its section 8.2). It used cace 2.13.0, ngspice-45 and XSCHEM V3.4.7 with -j 6 and took 1 min 36 s. CACE exited with 2 because every delay figure is above 80 ns. All other figures passed. An earlier run of the same datasheet (RUN_2026-12-22_03-42-42) was made on the netlist of step 16.

The noise, delay and systematic offset figures are the same, to the printed digits, as those of `signoff sim` on that netlist in the column comparator datasheet. Input-referred noise from 1 Hz to 10 MHz in uV rms:

| corner  | vn_030  | vn_055  | vn_080  |
| :------ | ------: | ------: | ------: |
| tt      | 118.329 | 117.074 | 121.185 |
| ss_cold | 133.973 | 115.273 | 122.809 |
| ff_hot  | 136.794 | 135.730 | 138.590 |

Delay in ns, limit 80 ns:

| corner  | rise_030 | rise_055 | rise_080 | fall_030 | fall_055 | fall_080 |
| :------ | -------: | -------: | -------: | -------: | -------: | -------: |
| tt      |  163.625 |  131.962 |  103.982 |  124.566 |  118.274 |  111.833 |
| ss_cold |  264.658 |  121.165 |  101.282 |  209.472 |  116.150 |  115.342 |
| ff_hot  |  165.858 |  152.885 |  125.366 |  120.158 |  124.593 |  117.276 |

Systematic offset of the nominal circuit in mV, limit +/-0.5 mV:

| corner  | vos_030 | vos_055 | vos_080 |
| :------ | ------: | ------: | ------: |
| tt      |   0.027 |   0.060 |   0.088 |
| ss_cold |   0.012 |   0.068 |   0.087 |
| ff_hot  |  -0.007 |   0.003 |   0.013 |

Offset sigma over seeds 1 to 40 in mV, limit 3 mV. The largest hysteresis of the 40 seeds was 0.000 mV at every corner and level, so both sweeps crossed in the same 5 uV step. The sign-off samples of the same netlist give 2.03 mV to 2.65 mV, and the figures here are 17 % to 23 % below them. The two use the same seeds 1 to 40 but other draws, because sign-off's header also loads the mismatch sections of the HV MOS, resistor, capacitor and HBT libraries. Within each set a seed gives nearly the same offset at every corner, so one set's sampling error is the same at every corner and level. The ratio of the sigma of two sets of 40 samples spreads by about 16 %, and the gap is 1.1 to 1.5 times that. Both divide by N - 1. The Column comparator datasheet, section 5, gives the runs and figures.

| corner  | sigma_030 | sigma_055 | sigma_080 |
| :------ | --------: | --------: | --------: |
| tt      |     1.569 |     1.685 |     1.778 |
| ss_cold |     1.598 |     2.053 |     2.200 |
| ff_hot  |     1.577 |     1.628 |     1.694 |

# CI time

Made by `python3 -m records.citime --base a3125d0 --before build/benchtime_before_tt.txt build/benchtime_before_ss_hot.txt --after build/benchtime_after_tt.txt build/benchtime_after_ss_hot.txt --ci 'of 8543c2b, on a fresh clone with an empty HOME and pinned to two cores (taskset -c 0,1),' build/ci_pinned.log`.

Most of CI's time goes into ngspice, and most of that went into three things: parsing
the netlist and the kit's models once for every run, operating points, and transients
at a 5 ps step. A bench that searches the trim now keeps one ngspice process in pipe mode
for all its analyses (`danaif.spice.Session`, `danaif.filterbench.Filter`). The trim and
mode pins are driven through their 1 kohm from controlled sources of gain 0 or 1 on vdd,
which the session alters, and the narrow-mode AC run of the trimmed code that ends the
search also gives the bench's narrow figures. Each analysis still starts from its own
operating point. These sessions and the start-up deck use KLU, which halves the time of an
operating point and an AC sweep of the filter. The tone and step transients run at a
10 ps step, the step's edge comes 5 ns after the start (the run starts from the
operating point), the start-up transients run at 200 ps, the compression bench stops at
the first power compressed by 1 dB, and the common-mode fault is a compensation
capacitor at a tenth of its area aimed at the stability row, in place of swapped inputs
aimed at the start-up row. No row, corner, mismatch sample, code or figure was cut.

Each bench below ran through `signoff sim` at one corner, once on the benches before the
change (`python3 -m records.benchtime --repo CLONE --corner CORNER` on a clone of a3125d0)
and once after (`python3 -m records.benchtime --corner CORNER`), on the same machine, two
to four benches side by side beside other work. CPU time is user plus system time of that
command and every process that it started. It grows when the machine is busy: the same
ac bench at tt took 12.4 and 18.1 s in two runs after the change, so a ratio below is
good to a few tens of percent. The mismatch bench ran its 16 samples, and the rows of tt
alone (power, noise and compression) ran at tt only. The figures are those that each run
printed, drawn core extracted, other blocks schematic.

## tt

| Bench | CPU s before | CPU s after | After / before | Largest change of a printed figure |
|---|---:|---:|---:|---|
| ac | 28.5 | 18.1 | 0.64 | none |
| tone | 180.8 | 92.4 | 0.51 | gain_300_db: 1.3114 to 1.3119 (0.0381%) |
| step | 156.4 | 71.8 | 0.46 | decay_code31: 0.01056 to 0.01057 (0.0947%) |
| power | 32.5 | 18.9 | 0.58 | none |
| mismatch | 332.2 | 120.0 | 0.36 | none |
| noise | 26.0 | 11.2 | 0.43 | none |
| p1db | 747.9 | 148.4 | 0.20 | none |
| startup | 289.8 | 76.2 | 0.26 | cmy_mv: 9.57872 to 9.57881 (0.00094%) |
| cmfb | 37.9 | 19.2 | 0.51 | none |
| model | 50.7 | 43.8 | 0.86 | f0_error_wide_pct: 0.0642252 to 0.0642253 (0.000156%) |
| all | 1882.7 | 620.0 | 0.33 | |

| Bench | Row figure | Before | After |
|---|---|---|---|
| ac | f0_mhz | 403.959 | 403.959 |
| ac | bw_narrow_mhz | 27.5559 | 27.5559 |
| ac | bw_wide_mhz | 126.988 | 126.988 |
| ac | gain_narrow_db | 20.1007 | 20.1007 |
| ac | gain_wide_db | 7.0513 | 7.0513 |
| ac | push_mhz | 1.9959 | 1.9959 |
| tone | select_db | 18.5941 | 18.5942 |
| step | decay_trim | 0.0134 | 0.0134 |
| step | decay_code0 | 0.01316 | 0.01316 |
| step | decay_code31 | 0.01056 | 0.01057 |
| power | narrow_mw | 5.9878 | 5.9878 |
| mismatch | rejection_db | 34.4427 to 57.4696 | 34.4427 to 57.4696 |
| mismatch | bw_narrow_mhz | 26.2451 to 28.5117 | 26.2451 to 28.5117 |
| noise | input_nv | 14.303 | 14.303 |
| p1db | input_dbm | -46.8705 | -46.8705 |
| startup | error_mv | 11.0616 | 11.0616 |
| cmfb | pm_deg | 73.59 | 73.59 |
| model | f0_error_pct | 0.00831365 | 0.00831365 |

## ss_hot

| Bench | CPU s before | CPU s after | After / before | Largest change of a printed figure |
|---|---:|---:|---:|---|
| ac | 24.9 | 14.5 | 0.58 | none |
| tone | 182.3 | 97.8 | 0.54 | gain_300_db: 1.7481 to 1.7485 (0.0229%) |
| step | 156.5 | 71.0 | 0.45 | none |
| mismatch | 293.2 | 107.4 | 0.37 | none |
| startup | 284.1 | 62.6 | 0.22 | cmx_mv: 12.7582 to 12.7584 (0.00157%) |
| cmfb | 35.8 | 14.8 | 0.41 | pm_x_narrow_code0_deg: 75.84 to 75.83 (0.0132%) |
| model | 39.1 | 26.5 | 0.68 | f0_error_wide_pct: 0.0848888 to 0.0848889 (0.000118%) |
| all | 1015.9 | 394.6 | 0.39 | |

| Bench | Row figure | Before | After |
|---|---|---|---|
| ac | f0_mhz | 397.752 | 397.752 |
| ac | bw_narrow_mhz | 34.2411 | 34.2411 |
| ac | bw_wide_mhz | 131.81 | 131.81 |
| ac | gain_narrow_db | 18.0882 | 18.0882 |
| ac | gain_wide_db | 6.5788 | 6.5788 |
| ac | push_mhz | 3.5287 | 3.5287 |
| tone | select_db | 15.9877 | 15.985 |
| step | decay_trim | 0.00511 | 0.00511 |
| step | decay_code0 | 0.01678 | 0.01678 |
| step | decay_code31 | 0.00327 | 0.00327 |
| mismatch | rejection_db | 35.1893 to 52.9863 | 35.1893 to 52.9863 |
| mismatch | bw_narrow_mhz | 32.6857 to 36.0002 | 32.6857 to 36.0002 |
| startup | error_mv | 12.7582 | 12.7584 |
| cmfb | pm_deg | 75.72 | 75.72 |
| model | f0_error_pct | 0.010994 | 0.010994 |

## The whole of CI

The run of `.ci/run` of 8543c2b, on a fresh clone with an empty HOME and pinned to two cores (taskset -c 0,1), took 1393 s and 42.4 core-minutes of user and system time (the second line of `times`). Its tests ended 378 passed, and its sign-off runs ended `SIGNOFF PASS danaif_core` and `SIGNOFF PASS danaif`.


## Printed output

```
benchtime tt ac cpu_s=28.5 wall_s=28.2 runs=1
benchtime tt tone cpu_s=180.8 wall_s=180.4 runs=1
benchtime tt step cpu_s=156.4 wall_s=156.1 runs=1
benchtime tt power cpu_s=32.5 wall_s=32.1 runs=1
benchtime tt mismatch cpu_s=332.2 wall_s=349.1 runs=16
benchtime tt noise cpu_s=26.0 wall_s=25.5 runs=1
benchtime tt p1db cpu_s=747.9 wall_s=244.7 runs=1
benchtime tt startup cpu_s=289.8 wall_s=303.4 runs=1
benchtime tt cmfb cpu_s=37.9 wall_s=38.2 runs=1
benchtime tt model cpu_s=50.7 wall_s=50.2 runs=1
benchtime_total_cpu_s = 1882.6
benchtime ss_hot ac cpu_s=24.9 wall_s=24.9 runs=1
benchtime ss_hot tone cpu_s=182.3 wall_s=181.9 runs=1
benchtime ss_hot step cpu_s=156.5 wall_s=156.0 runs=1
benchtime ss_hot mismatch cpu_s=293.2 wall_s=292.6 runs=16
benchtime ss_hot startup cpu_s=284.1 wall_s=283.2 runs=1
benchtime ss_hot cmfb cpu_s=35.8 wall_s=35.5 runs=1
benchtime ss_hot model cpu_s=39.1 wall_s=38.7 runs=1
benchtime_total_cpu_s = 1016.1
benchtime tt ac cpu_s=18.1 wall_s=18.3 runs=1
benchtime tt tone cpu_s=92.4 wall_s=92.9 runs=1
benchtime tt step cpu_s=71.8 wall_s=71.7 runs=1
benchtime tt power cpu_s=18.9 wall_s=18.8 runs=1
benchtime tt mismatch cpu_s=120.0 wall_s=121.3 runs=16
benchtime tt noise cpu_s=11.2 wall_s=11.0 runs=1
benchtime tt p1db cpu_s=148.4 wall_s=148.3 runs=1
benchtime tt startup cpu_s=76.2 wall_s=75.9 runs=1
benchtime tt cmfb cpu_s=19.2 wall_s=19.1 runs=1
benchtime tt model cpu_s=43.8 wall_s=43.6 runs=1
benchtime_total_cpu_s = 620.0
benchtime ss_hot ac cpu_s=14.5 wall_s=14.7 runs=1
benchtime ss_hot tone cpu_s=97.8 wall_s=98.2 runs=1
benchtime ss_hot step cpu_s=71.0 wall_s=70.9 runs=1
benchtime ss_hot mismatch cpu_s=107.4 wall_s=109.3 runs=16
benchtime ss_hot startup cpu_s=62.6 wall_s=62.6 runs=1
benchtime ss_hot cmfb cpu_s=14.8 wall_s=14.7 runs=1
benchtime ss_hot model cpu_s=26.5 wall_s=26.4 runs=1
benchtime_total_cpu_s = 394.5
```

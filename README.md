# DANAIF

DANAIF is a fully differential band-pass filter IP for the 400 to 403 MHz band of a
small-satellite receiver, placed between the LNA and the mixer. It is built on SKY130
(sky130A) at 1.8 V. The filter is a second-order tank made of a gyrator-C active inductor and
MIM capacitors. A cross-coupled negative resistor, switched by the `narrow` pin, cancels most of
the tank loss for a narrow band of about 25 MHz, and a 5-bit trim centres it on 401.5 MHz at
every corner. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the
core (active inductor, negative resistor and tank capacitors) is drawn by a gdstk script and
simulated from its extraction.

```
            +--------+  xp,xn  +--------------------------------+  xp,xn  +--------+
inp,inn --->| gm_in  |-------->| danaif_core (drawn, extracted) |-------->| buf x2 |---> outp,outn
            +--------+         |   gyrator pairs A and B, C_x,   |         +--------+    0.5 pF each
                               |   C_y, loss element, common-    |
                               |   mode conductance, loads,      |
                               |   cross-coupled pair            |
                               +--------------------------------+
                                    ^ ctlx            ^ ctly
                                 cmfb (x)          cmfb (y)
   iref, trim4..trim0, narrow ---> bias ---> trimmed current, replica load gates, vcm_ref
```

## Results

Figures from one `signoff run signoff/danaif.toml` (the run of `make check` in `.ci/run` on a
fresh clone pinned to two cores) at the five corners of the specification. "Extracted core" means that the drawn core was simulated from its C-only
extraction, with the other blocks as schematics and their estimated wire loads; rows that the
specification judges on the schematic (pushing, psrr) are judged here on that stricter view.
"Met" means met at every corner of the row.

| Row | Figure | Limit | Worst (corner) | Range | View | Status |
|---|---|---|---|---|---|---|
| function_tt | tone.select_db | at least 14 dB | 18.59 dB (tt) |  | extracted core | met |
| function | tone.select_db | at least 14 dB | 15.99 dB (ss_hot) | 15.99 to 19.01 dB | extracted core | met |
| centre | ac.f0_mhz | 393.47 to 409.53 MHz | 397.8 MHz (ss_hot) | 397.8 to 406.7 MHz | extracted core | met |
| bw_narrow | ac.bw_narrow_mhz | 20 to 40 MHz | 25.27 MHz (ff_hot) | 25.27 to 34.24 MHz | extracted core | met |
| bw_wide | ac.bw_wide_mhz | at least 100 MHz | 122.6 MHz (ff_hot) | 122.6 to 133.3 MHz | extracted core | met |
| gain_narrow | ac.gain_narrow_db | at least 3 dB | 18.09 dB (ss_hot) | 18.09 to 20.79 dB | extracted core | met |
| gain_wide | ac.gain_wide_db | at least 3 dB | 6.578 dB (ss_cold) | 6.578 to 7.274 dB | extracted core | met |
| pushing | ac.push_mhz | at most 4 MHz | 3.529 MHz (ss_hot) | 1.694 to 3.529 MHz | extracted core | met |
| psrr | mismatch.rejection_db, 16 samples a corner | at least 20 dB | 32.95 dB (ff_hot, sample 13) | 32.95 to 57.47 dB | extracted core | met |
| bw_narrow_mismatch | mismatch.bw_narrow_mhz, 16 samples a corner | 20 to 40 MHz | 36.00 MHz (ss_hot, sample 3) | 24.24 to 36.00 MHz | extracted core | met |
| step_trim | step.decay_trim | at most 0.5 | 0.01854 (ff_hot) | 0.00511 to 0.01854 | extracted core | met |
| step_code0 | step.decay_code0 | at most 0.5 | 0.01678 (ss_hot) | 0.00743 to 0.01678 | extracted core | met |
| step_code31 | step.decay_code31 | at most 0.5 | 0.03034 (ff_cold) | 0.00279 to 0.03034 | extracted core | met |
| power | power.narrow_mw | at most 10 mW | 5.988 mW (tt) |  | extracted core | met |
| cm_stability | cmfb.pm_deg | at least 45 degrees | 69.46 deg (ff_hot) | 69.46 to 78.86 deg | extracted core | met |
| startup | startup.error_mv | at most 30 mV | 16.40 mV (ff_hot) | 6.379 to 16.40 mV | extracted core | met |
| model_f0 | model.f0_error_pct | at most 1.5% | 0.0110% (ss_hot) | 0.0062 to 0.0110% | model against extracted core | met |
| noise (stretch) | noise.input_nv | at most 8 nV/rtHz | 14.30 nV/rtHz (tt) | | extracted core | missed |
| p1db (stretch) | p1db.input_dbm | at least -30 dBm | -46.87 dBm (tt) | | extracted core | missed |

Only a `SIGNOFF PASS` verdict of `signoff` is a sign-off. Both configurations end `SIGNOFF
PASS`: `signoff/danaif.toml` with every binding row met and its two planted circuit faults
caught, and the drawn core's own configuration, `signoff/danaif_core.toml`, with KLayout and
Magic DRC, LVS, C extraction, its capacitance rows and the planted layout fault. The stretch
rows gate nothing. They are printed as missed and stay on `signoff/pending` with their reasons. The design
failures met on the way are in `doc/failures.md`, and the review table of the plan is
`doc/design_review.rst`.

![Trimmed response at tt](doc/response_tt.png)

The plot is the output of `make response` (tt, drawn core extracted, trim code 17).

## Getting started

The project needs the sky130A kit under `$PDK_ROOT`, ngspice 45, OpenVAF, Magic, Netgen,
KLayout and `signoff`, the project's sign-off tool, on the PATH. The Python packages, gdstk among
them, are listed in `requirements.txt`. Every make target that runs Python installs them first
with `python3 -m pip` and again whenever `requirements.txt` changes (the stamp is
`build/.requirements`), so a fresh machine needs only

```
make response
make check
```

`make response` draws and extracts the core, finds the trimmed code at tt on the whole
transistor-level filter, prints the centre, bandwidth and gain in both modes, and writes
`doc/response_tt.png`. `make check` is the test command, which CI runs through `.ci/run`. It
runs the unit tests of the measurement, trim and model-extraction code, draws the core
(`make layout`), compiles the Verilog-A model with OpenVAF (`make model`), then runs `signoff
run` on `signoff/danaif_core.toml` and on `signoff/danaif.toml`, and prints `signoff/pending`.
The datasheet, `doc/datasheet.md`, is the document for users of the IP.

CI may run on a machine of two cores within 120 minutes, so its cost is counted in CPU time.
`.ci/run` ends with bash's `times`, whose second line is the user and system time of everything
that it ran. On a fresh clone with an empty HOME, pinned to two cores (`taskset -c 0,1`), it
took 23.2 minutes of wall time and 42.4 core-minutes, against 163 core-minutes for the same
run before the benches kept one ngspice session a run (R4-1 in `doc/design_review.rst`).
`doc/ci_time.md` gives that run and each bench's CPU seconds before and after at tt and
ss_hot. Against the sign-off run before that change, the largest move of a row's figure is the
code-31 decay at ff_cold, 0.03007 to 0.03034, where code 31 rings near 735 MHz and the step
bench's 10 ps time step (5 ps before) tells most.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `inp`, `inn` | input | RF input, AC-coupled on chip, 100 ohm differential source |
| `outp`, `outn` | output | Filtered output to the mixer, 0.5 pF load each |
| `narrow` | input | High (vdd) turns the negative resistor on (narrow mode), low leaves it off (wide mode) |
| `trim4`..`trim0` | input | Frequency trim, binary code 0 to 31, a higher code raises the centre frequency |
| `iref` | input | 20 uA reference current sunk by the filter |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

The subcircuit `danaif` in `spice/danaif.spice` has the port order
`inp inn outp outn narrow trim4 trim3 trim2 trim1 trim0 iref vdd vss`.

## Blocks

| Subcircuit | File | Function |
|---|---|---|
| `danaif_gm_in` | `spice/danaif_gm_in.spice` | NMOS input pair on the trimmed current, inputs AC-coupled by MIM capacitors |
| `danaif_core` | `spice/danaif_core.spice` | The drawn cell: two identical NMOS pairs back to back, the loss element, the common-mode conductance, PMOS loads, MIM capacitors on x and y, and the cross-coupled negative resistor with its switched tail |
| `danaif_cmfb` | `spice/danaif_cmfb.spice` | Poly sense resistors, a folded NMOS-input error amplifier that is the loop's dominant pole, and a degenerated level shifter into the `ctl` diode of the steered loads. One instance holds x, a second holds y |
| `danaif_buf` | `spice/danaif_buf.spice` | NMOS source follower with a fixed current sink |
| `danaif_bias` | `spice/danaif_bias.spice` | Mirrors from `iref`, the multiplying trim, `vcm_ref` and `nbias` on their own PMOS diode, and the replica legs that make the gates of the fixed loads |
| `danaif` | `spice/danaif.spice` | Top level with the estimated wire loads between blocks |
| `danaif_bpf` | `model/danaif_bpf.va` | Verilog-A model of the whole filter for chip-level simulation: a second-order section a mode with its loading and supply terms, described in `doc/datasheet.md` |

### Common mode

Both node pairs sit at `vcm_ref`, which a replica makes from the trimmed current (a diode at the
gyrator pair's density over a triode foot). The fixed PMOS loads take their gate from replica
legs in which load units feed the node's own mix of sinks at the tank's voltages: on x the
gyrator pair, the input pair, the loss element at its own density and a unit of the negative
resistor switched by `narrow`, on y the gyrator pair, and on both a quarter of the common-mode
conductance. An LVT cascode holds each replica unit's drain at `vcm_ref`, where the tank's loads
sit. The fixed loads carry about 90% of the sinks' current, and the steered loads, driven by
each loop, add the rest.

On every tank node a diode sits beside an equal cross-coupled device. Together they give about
100 uS per side in common mode and none in differential mode. This keeps the gain around the
x-y-x ring through the tails at 0.044 or less, so no code can latch, and puts each node's
common-mode pole at 17.8 MHz or more, far above the loop's crossover. The error amplifier is then
the loop's dominant pole (3 pF at its output, unity gain 0.7 to 2.2 MHz). The start order has no circular wait: `vcm_ref` and `nbias` come from their
own diode on a copy of the unit current, the replica legs follow `nbias`, and the steered loads
wait for `nbias` through the units that cap each level shifter. `make cmbudget` measures all of
this at the five corners, with the ring gain, node poles, unity gains and margins
(`doc/cmbudget.md`), and `doc/startup_ss_cold.png` shows a start from
rest at ss_cold, code 31.

### Trim

The trim is multiplying: `trim3` and `trim4` switch two cascaded mirror ratios (1.4375 and
2.067), which make four geometric ranges. Each of `trim2` to `trim0` adds a leg of 1, 2 or 4
fingers to a base of 53 and switches as many fingers out of the 40-finger diode that the base
copies, so the fine steps are close to geometric and grow slightly towards the top of a range.
`make trimsweep` simulates all 32 codes at the five corners on the extracted core and gives the
span and the largest step of each corner (`doc/trimsweep.md`): the span is 2.347 (ss_hot) to
2.503 (ff_cold) and the largest step 3.40% (ff_cold and ff_hot, codes 6 to 7).

## Benches

| Bench | File | Figures |
|---|---|---|
| `ac` | `bench/ac.py` | Centre, narrow and wide bandwidth and gain, supply pushing, after its own trim search |
| `tone` | `bench/tone.py` | Two-tone selectivity (401.5 MHz at -60 dBm, 300 MHz at -40 dBm) |
| `step` | `bench/step.py` | Decay of the narrow-mode step response at the trimmed code and codes 0 and 31 |
| `power` | `bench/power.py` | Narrow-mode supply power at the trimmed code, from a transient |
| `mismatch` | `bench/mismatch.py` | Supply rejection and narrow bandwidth of each mismatch sample, trimmed on its own |
| `cmfb` | `bench/cmfb.py` | Phase margin and unity gain of both common-mode loops by Middlebrook's double injection, both modes, codes 0 and 31 |
| `startup` | `bench/startup.sp` | Common-mode and differential error after a supply ramp and a differential kick, codes 0 and 31 |
| `model` | `bench/model.py` | Centre, bandwidth and gain of the Verilog-A model, with its parameters from runs of the blocks alone, against the whole transistor filter at the trimmed code, both modes |
| `noise`, `p1db` | `bench/noise.py`, `bench/p1db.py` | Stretch rows at tt |
| `core_cap` | `bench/core_cap.py` | Node capacitance of the drawn core alone (configuration `signoff/danaif_core.toml`) |

Every bench that searches the trim keeps one ngspice process in pipe mode for all of its
analyses (`Filter` in `danaif/filterbench.py`, on `Session` in `danaif/spice.py`), so the
netlist and the kit's models are parsed once a run. The trim and mode pins are driven through
their 1 kohm from controlled sources on vdd that the session switches, and each analysis still
starts from its own operating point.

The Python code that finds the centre, bandwidth (with the rule that a rising phase through
the centre means an unstable tank), rejection, decay, tone gains, phase margin, loop crossover
and compression is in `danaif/measure.py`, the trim search in `danaif/trim.py`, and the fit of
the tank's admittance and the model's section in `danaif/section.py`. All have tests in `tests/`,
with inputs written here in `tests/cases/`. The planted faults are patches in `tests/faults/`,
applied to a copy by `signoff`: the error amplifier's compensation capacitor at a tenth of its
area, which moves the loops' crossover near the tank nodes' common-mode poles (caught by row
cm_stability), the input coupling capacitors drawn a tenth as wide, which drops the model's gain with the
filter's (caught by row gain_wide), and the negative resistor's quad wired as two diodes (caught
by LVS).

## Folders

| Folder | Contents |
|---|---|
| `spice/` | The blocks' subcircuits and the top level |
| `layout/` | The core's gdstk script and its plot |
| `bench/` | The benches that `signoff` runs, and the bias block's own bench |
| `danaif/` | The Python that the benches and records import (ngspice runner, bench set-up, measurement, trim search, section fit, model block runs), and the gm/ID tables and first sizing |
| `records/` | The generators of the records in `doc/`, one module a make target (`python3 -m records.cmbudget` for `make cmbudget` and so on) |
| `model/` | The Verilog-A model |
| `signoff/` | The sign-off configurations, the locked limits and `pending` |
| `tests/` | Unit tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | Design notes, records and the datasheet |
| `build/` | Everything the targets make, removed by `make clean` |

## Other commands

| Command | What it does |
|---|---|
| `make layout` | Draws the core (`layout/danaif_core.py`) into `build/gds/danaif_core.gds` |
| `make extract` | C-only extraction of the drawn core, `build/extracted/danaif_core.spice` |
| `make layout-plot` | `doc/layout_core.png`, with the klayout module of `$PYTHON_EXE` |
| `make cmbudget` | Common-mode budget at the five corners, codes 0, trimmed and 31, both modes (`doc/cmbudget.md`) |
| `make crossings` | The ac, step, cmfb and start-up benches and the bias block's bench at the four crossings of the specification's ranges, extracted core (`doc/crossings.md`) |
| `make gateres` | The ac and step benches at the five corners, codes 0, trimmed and 31, on the extracted core with none, once and twice the computed gate resistance of `doc/gate_resistance.md` at the gate of each device in that table (`doc/gate_resistance_runs.md`) |
| `make modechange` | The `narrow` pin toggled both ways at the five corners, codes 0 and 31, extracted core, with the common-mode excursion, the settling time to 3 mV and the decay of a kick after each change (`doc/modechange.md`) |
| `make oppoints` | A search of the whole filter for a second operating point at the five corners, extracted core: the supply swept up and down at every code, gmin against source stepping, ramps, forced loop nodes, a droop and code changes on the running filter, each against the normal point at the end of a 1 us ramp (`doc/oppoints.md`) |
| `make trimsweep` | Centre at all 32 trim codes and every corner on the extracted core, with the step between codes (`doc/trimsweep.md`). Without `--extracted` the module runs the schematic core (`python3 -m records.trimsweep --doc doc/trimsweep_schematic.md`) |
| `make model` | Compiles `model/danaif_bpf.va` into `build/model/danaif_bpf.osdi` |
| `make modeltrim` | Centre at all 32 codes and every corner through the model, each code from its own block runs, against the whole transistor filter at three codes (`doc/model_trim.md`) |
| `make modelresponse` | Narrow-mode response through the model against the transistors at the five corners, selectivity at 400 and 403 MHz, and the supply terms (`doc/model_response.md`, `doc/model_response.png`) |
| `make datasheet` | The datasheet's curves (`doc/ds_*.png`, the start-up and layout plots) and their figures (`doc/datasheet_runs.md`) |
| `make startplot` | Start-up from rest at ss_cold, code 31, extracted core (`doc/startup_ss_cold.png`) |
| `make qbudget` | Conductance budget of the tank at the trimmed code (tt, ss_hot, ff_cold), not run again since the common-mode rebuild |
| `make gmid`, `make sizing` | gm/ID tables of the kit's devices at the five corners, and the first sizing from them |
| `python3 bench/bias_law.py` | Trim law, replica load units, supply pushing and `vcm_ref` of the bias block alone |

## Open items

Every open item is listed in `signoff/pending`, which CI prints:

- the two stretch rows, noise (14.30 nV/rtHz at tt against 8) and compression (-46.87 dBm at tt
  against -30). They gate nothing, and `doc/failures.md` records an attempt at each with its
  analysis;
- `danaif4`, the fourth-order filter of two coupled tanks, not built;
- `replica_cascode_headroom`, the plan's rule of 50 mV over Vdsat missed by the replica cascodes
  XMRXC and XMRYC (`doc/cmbudget.md`, schematic core), with three tries in `doc/failures.md`;
- `bias_bench_limits`, three limits of the bias block's own bench (`bench/bias_law.py`) missed
  since `vcm_ref` was lifted for the loss tail's headroom;
- `oppoints_low_supply`: `make oppoints` finds one operating point inside 1.62 to 1.98 V from
  every start, but below 1.31 V the y common-mode loop holds two states at tt, ss_cold and
  ff_cold, and source stepping alone stops at 200 of its 480 points, so the record exits 1.

No locked row of the specification is missed.

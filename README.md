# DANAIF

DANAIF is a fully differential band-pass filter IP for the 400 to 403 MHz band of a
small-satellite receiver, placed between the LNA and the mixer. It is built on SKY130
(sky130A) at 1.8 V. The filter is a second-order tank made of a gyrator-C active inductor and
MIM capacitors. A cross-coupled negative resistor, switched by the `narrow` pin, cancels most of
the tank loss for a narrow band of about 30 MHz, and a 5-bit trim centres it on 401.5 MHz at
every corner. Every analog block is a hand-written SPICE subcircuit on the kit's devices.

```
            +--------+  xp,xn  +-------------------------------+  xp,xn  +--------+
inp,inn --->| gm_in  |-------->| danaif_core                   |-------->| buf x2 |---> outp,outn
            +--------+         |   ai: gyrator, C_x, C_y, loss  |         +--------+    0.5 pF each
                               |   nr: cross-coupled pair       |
                               +-------------------------------+
                                    ^ x loads        ^ y loads
                                 cmfb (x)         cmfb (y)
   iref, trim4..trim0, narrow ---> bias ---> trimmed current, load currents, vcm_ref
```

## Results

All figures are from the schematic (estimated wire loads, no extraction), made by
`signoff run signoff/danaif.toml` (the CI run) at the five corners of the specification. The
core is not drawn yet, so no figure is extracted. "Met" means met at every corner of the row.

| Row | Figure | Limit | Worst (corner) | Range over corners | Status |
|---|---|---|---|---|---|
| function_tt | tone.select_db | at least 14 dB | 18.17 dB (tt) | | met |
| function | tone.select_db | at least 14 dB | 16.74 dB (ff_cold) | 16.74 to 19.37 dB | met |
| centre | ac.f0_mhz | 393.47 to 409.53 MHz | 404.86 MHz (ss_cold) | 398.32 to 404.86 MHz | met |
| bw_narrow | ac.bw_narrow_mhz | 20 to 40 MHz | 24.80 MHz (ff_hot) | 24.80 to 29.60 MHz | met |
| bw_wide | ac.bw_wide_mhz | at least 100 MHz | 113.49 MHz (ff_hot) | 113.49 to 119.86 MHz | met |
| gain_narrow | ac.gain_narrow_db | at least 3 dB | 19.14 dB (ff_cold) | 19.14 to 21.00 dB | met |
| gain_wide | ac.gain_wide_db | at least 3 dB | 7.24 dB (ff_cold) | 7.24 to 8.01 dB | met |
| pushing | ac.push_mhz | at most 4 MHz | 4.65 MHz (ss_hot) | 1.55 to 4.65 MHz | open |
| psrr | mismatch.rejection_db, 16 samples a corner | at least 20 dB | 34.0 dB (ff_hot, sample 8) | 34.0 to 64.9 dB | met |
| bw_narrow_mismatch | mismatch.bw_narrow_mhz, 16 samples a corner | 20 to 40 MHz | 23.93 MHz (ff_hot, sample 8) | 23.93 to 31.52 MHz | met |
| step_trim | step.decay_trim | at most 0.5 | 0.0199 (ff_hot) | 0.0098 to 0.0199 | met |
| step_code0 | step.decay_code0 | at most 0.5 | 0.0247 (ss_hot) | 0.0094 to 0.0247 | met |
| step_code31 | step.decay_code31 | at most 0.5 | 0.0633 (ff_cold) | 0.0024 to 0.0633 | met |
| power | power.narrow_mw | at most 10 mW | 5.34 mW (tt) | | met |
| cm_stability | cmfb.pm_deg | at least 45 degrees | 28.2 degrees (ff_cold) | 28.2 to 68.8 degrees | open |
| startup | startup.error_mv | at most 30 mV | 893 mV (ff_cold) | 317 to 893 mV | open |
| model_f0 | model.f0_error_pct | at most 1.5% | not measured | | open, model not built |
| noise (stretch) | noise.input_nv | at most 8 nV/rtHz | 13.43 nV/rtHz (tt) | | missed |
| p1db (stretch) | p1db.input_dbm | at least -30 dBm | -47.96 dBm (tt) | | missed |

Only a `SIGNOFF PASS` verdict of `signoff` is a sign-off. The present verdict is
`SIGNOFF OPEN`: every failing item is on the pending list, `signoff/pending`, with its reason
and best figure. The design failures met so far, with the tries on each open row, are in
`doc/failures.md`, and the review table of the plan is `doc/design_review.rst`.

![Trimmed response at tt](doc/response_tt.png)

The plot is the output of `make response` (schematic, tt, trim code 15).

## Getting started

The project needs the sky130A kit under `$PDK_ROOT`, ngspice 45 and `signoff`, the project's
sign-off tool, on the PATH. Python packages are in `requirements.txt`.

```
python3 -m pip install -r requirements.txt
make response
```

`make response` finds the trimmed code at tt on the whole transistor-level filter, prints the
centre, bandwidth and gain in both modes, and writes `doc/response_tt.png`. The test command,
which CI runs through `.ci/run`, is

```
make check
```

It runs the unit tests of the measurement and trim code, then `signoff run` on
`signoff/danaif.toml`, and prints `signoff/pending`.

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
| `danaif_ai` | `spice/danaif_ai.spice` | Two identical NMOS pairs back to back, PMOS loads, MIM capacitors on x and y, and the loss element |
| `danaif_nr` | `spice/danaif_nr.spice` | Cross-coupled NMOS pair across x, its tail switched by `narrow` |
| `danaif_cmfb` | `spice/danaif_cmfb.spice` | Poly sense resistors, folded NMOS-input error amplifier and the `ctl` diode that steers part of the loads. One instance holds x, a second holds y |
| `danaif_buf` | `spice/danaif_buf.spice` | NMOS source follower with a fixed current sink |
| `danaif_bias` | `spice/danaif_bias.spice` | Mirrors from `iref`, the multiplying trim, load currents, the `narrow` switch of the NR load share, and the replica that makes `vcm_ref` |
| `danaif_core` | `spice/danaif_core.spice` | `danaif_ai` and `danaif_nr`, the level to be drawn |
| `danaif` | `spice/danaif.spice` | Top level with the estimated wire loads between blocks |

The trim is multiplying: `trim3` scales the current by 1.44, `trim4` by 2.08, and `trim2` to
`trim0` add binary steps of 1/19 (5.3%) of the range current. That makes current steps of 4.0%
to 5.9% and, on the schematic, frequency steps of 1.8% to 4.0% (`doc/trimsweep.md`, with the
fit in `doc/early_risks.md`). The loss element runs at 3.5 times the gyrator's current density. This keeps the
narrow bandwidth within a few MHz over corners, because its gm falls against the gyrator's
where the trimmed current is high, and cancels the output conductances that grow with it
(`doc/early_risks.md`).

## Benches

| Bench | File | Figures |
|---|---|---|
| `ac` | `bench/ac.py` | Centre, narrow and wide bandwidth and gain, supply pushing, after its own trim search |
| `tone` | `bench/tone.py` | Two-tone selectivity (401.5 MHz at -60 dBm, 300 MHz at -40 dBm) |
| `step` | `bench/step.py` | Decay of the narrow-mode step response at the trimmed code and codes 0 and 31 |
| `power` | `bench/power.py` | Narrow-mode supply power at the trimmed code, from a transient |
| `mismatch` | `bench/mismatch.py` | Supply rejection and narrow bandwidth of each mismatch sample, trimmed on its own |
| `cmfb` | `bench/cmfb.py` | Phase margin of both common-mode loops by Middlebrook's double injection |
| `startup` | `bench/startup.sp` | Common-mode and differential error after a supply ramp and a differential kick |
| `noise`, `p1db` | `bench/noise.py`, `bench/p1db.py` | Stretch rows at tt |

The Python code that finds the centre, bandwidth (with the rule that a rising phase through
the centre means an unstable tank), rejection, decay, tone gains, phase margin and
compression is in `danaif/measure.py`, the trim search in `danaif/trim.py`. Both have tests in
`tests/`, with inputs written here in `tests/cases/`.

## Other commands

| Command | What it does |
|---|---|
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 at the five corners, in `build/gmid/` |
| `make sizing` | Widths of the tank's devices from their budgets and the gm/ID tables, beside the netlist's widths (the netlist values were then set from whole-filter runs) |
| `make trimsweep` | Narrow-mode centre at all 32 trim codes and every corner, with the step between codes, in `doc/trimsweep.md` |
| `make qbudget` | Conductance budget of the tank at the trimmed code (tt, ss_hot, ff_cold) |
| `python3 bench/bias_law.py` | Trim law, load copies, supply pushing and `vcm_ref` of the bias block alone |
| `python3 -m bench.cmfb_block` | The common-mode loop block on a stand-in tank, as it was designed |

## Not built yet

The drawn core (gdstk script and extraction), the Verilog-A model and its bench, the planted
faults and the crossing runs are not built. They are listed in `signoff/pending`.

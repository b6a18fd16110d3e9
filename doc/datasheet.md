# DANAIF datasheet

DANAIF is a fully differential band-pass filter for the 400 to 403 MHz band of a small-satellite
receiver, placed between the LNA and the mixer. It is built on SKY130 (sky130A) and runs from
1.62 to 1.98 V at -40 to 85 C. The filter is one second-order tank: a gyrator-C active inductor
with MIM capacitors, whose loss a switched cross-coupled negative resistor cancels in narrow
mode. A 5-bit trim of the bias current centres the tank on 401.5 MHz at every corner, and
source followers drive the mixer. The IP needs one reference current and no clock or logic.

```
                 +-----------+     x      +-------------------------+     x     +-----------+
 inp, inn  o---->| input gm  |----------->|  gyrator-C tank (drawn) |---------->| followers |---->o  outp, outn
 100 ohm source  +-----------+            |  C_x, C_y, loss element |           +-----------+        0.5 pF each
                      ^                   |  negative resistor <----+-- narrow
                      |                   +-------------------------+
                      |                        ^ x loop     ^ y loop
 iref  o-----> bias and 5-bit trim ------------+------------+  trimmed current, load gates, vcm_ref
 trim4..trim0  o---^
```

## Pins

| Pin | Direction | Level | Limits | Default in every figure |
|---|---|---|---|---|
| `inp`, `inn` | input | AC-coupled on chip, DC set inside | 100 ohm differential source; 1 dB compression at -46.9 dBm (tt) | 50 ohm in each leg, -60 dBm wanted tone in the function row |
| `outp`, `outn` | output | DC 0.36 V at tt (source follower) | figures hold for 0.5 pF each to vss; 124 ohm output resistance at tt | 0.5 pF each |
| `narrow` | input | vss: wide mode, vdd: narrow mode | CMOS level | vdd through 1 kohm (narrow mode) unless the row says wide |
| `trim4`..`trim0` | input | binary code 0 to 31, `trim4` the MSB | CMOS level, static | the trimmed code of the corner, through 1 kohm |
| `iref` | input | 0.96 V at tt, 20 uA sunk by the filter | from a cascoded reference to vdd | 20 uA with 10 Mohm to vdd |
| `vdd` | supply | 1.62 to 1.98 V | 1.8 V typical | the corner's supply |
| `vss` | supply | ground | | |

The five corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V,
85 C, passives high), ff_cold (1.98 V, -40 C, passives low) and ff_hot (1.98 V, 85 C, passives
low). A higher code raises the centre frequency.

## Results

Every figure below comes from one `signoff run signoff/danaif.toml`, the run of `make check`,
at the five corners. The drawn core is simulated from its C-only extraction and the other blocks
as schematics with their estimated wire loads ("extracted core"). Pushing and supply rejection,
which the specification judges on the schematic, are judged on that stricter view. Unless a row
says otherwise, the filter is in narrow mode at the trimmed code of its corner, with the default
conditions of the pin table. The mismatch rows run 16 fixed-seed samples at each corner, each
trimmed on its own. The margin is the distance from the worst figure to the nearer limit.

| Row | Limit | Worst (corner) | Typical (tt) | Margin | View | Bench |
|---|---|---|---|---|---|---|
| Function, tt (function_tt) | at least 14 dB | 18.59 dB | 18.59 dB | 4.59 dB | extracted core | `tone` |
| Function (function) | at least 14 dB | 15.99 dB (ss_hot) | 18.59 dB | 1.99 dB | extracted core | `tone` |
| Centre frequency (centre) | 393.47 to 409.53 MHz | 397.75 MHz (ss_hot), 406.67 MHz (ff_cold) | 403.96 MHz | 2.86 MHz | extracted core | `ac` |
| Narrow bandwidth (bw_narrow) | 20 to 40 MHz | 25.27 MHz (ff_hot), 34.24 MHz (ss_hot) | 27.56 MHz | 5.27 MHz | extracted core | `ac` |
| Wide bandwidth (bw_wide) | at least 100 MHz | 122.59 MHz (ff_hot) | 126.99 MHz | 22.59 MHz | extracted core | `ac` |
| Narrow-mode gain (gain_narrow) | at least 3 dB | 18.09 dB (ss_hot) | 20.10 dB | 15.09 dB | extracted core | `ac` |
| Wide-mode gain (gain_wide) | at least 3 dB | 6.58 dB (ss_cold) | 7.05 dB | 3.58 dB | extracted core | `ac` |
| Pushing a 100 mV step (pushing) | at most 4 MHz | 3.53 MHz (ss_hot) | 2.00 MHz | 0.47 MHz | extracted core | `ac` |
| Supply rejection, 1 MHz to 1 GHz (psrr) | at least 20 dB | 32.95 dB (ff_hot, sample 13) | 34.44 dB (least of 16) | 12.95 dB | extracted core | `mismatch` |
| Narrow bandwidth under mismatch (bw_narrow_mismatch) | 20 to 40 MHz | 24.24 MHz (ff_hot, sample 12), 36.00 MHz (ss_hot, sample 3) | 26.25 to 28.51 MHz | 4.00 MHz | extracted core | `mismatch` |
| Step decay, trimmed code (step_trim) | at most 0.5 | 0.0185 (ff_hot) | 0.0134 | 0.481 | extracted core | `step` |
| Step decay, code 0 (step_code0) | at most 0.5 | 0.0168 (ss_hot) | 0.0132 | 0.483 | extracted core | `step` |
| Step decay, code 31 (step_code31) | at most 0.5 | 0.0303 (ff_cold) | 0.0106 | 0.470 | extracted core | `step` |
| Power, narrow mode (power) | at most 10 mW | 5.99 mW (tt only) | 5.99 mW | 4.01 mW | extracted core | `power` |
| Common-mode phase margin (cm_stability) | at least 45 degrees | 69.5 degrees (ff_hot) | 73.6 degrees | 24.5 degrees | extracted core | `cmfb` |
| Start-up error (startup) | at most 30 mV | 16.40 mV (ff_hot) | 11.06 mV | 13.60 mV | extracted core | `startup` |
| Model centre error (model_f0) | at most 1.5% | 0.0110% (ss_hot) | 0.0083% | 1.49% | model against extracted core | `model` |
| Input noise at the centre (noise, stretch) | at most 8 nV/rtHz | 14.30 nV/rtHz (tt only) | 14.30 nV/rtHz | missed by 6.30 nV/rtHz | extracted core | `noise` |
| Input 1 dB compression (p1db, stretch) | at least -30 dBm | -46.87 dBm (tt only) | -46.87 dBm | missed by 16.87 dB | extracted core | `p1db` |

Every binding row is met at every corner. The two stretch rows gate nothing and are missed. An
attempt at each, and why neither can be closed from the input stage alone, is in
`doc/failures.md`, made on the core before its short-finger redraw and not run again. In short,
the tank's own devices set the noise, and a larger input stage that would bring it under
8 nV/rtHz adds loss that widens the narrow band past 40 MHz at ss_hot. Compression comes from
the gyrator pairs and the negative resistor at only 41 mV of swing on x (that core), and about
seven times their current would be needed to reach -30 dBm.

The function row is the gain at 401.5 MHz over the gain at 300 MHz, from a two-tone transient
with the wanted tone at -60 dBm and the interferer at -40 dBm.

## Curves

The curves are made by `make datasheet` (`records/datasheet.py`, with its own record of the
figures in `doc/datasheet_runs.md`). Every one simulates the drawn core from its C-only
extraction, with the other blocks as schematics, and each corner or mismatch sample is trimmed
on its own.

![Both modes at the five corners](ds_response.png)

![Centre against trim code](ds_trim_law.png)

The steps are 2.01 to 3.40% of the centre (`doc/trimsweep.md`, extracted core), so one code always
lands within 1.70% of 401.5 MHz, inside the 2% that the centre row allows.

![Narrow-mode step response at tt](ds_step.png)

![Supply rejection under mismatch](ds_psrr.png)

Without device mismatch only the small asymmetry of the extracted wiring lets ripple reach the
differential output (0.014 V/V at the centre at tt, from the `model` bench's supply runs), so the
rejection is plotted for six fixed-seed mismatch samples at tt.

![Start-up from rest at ss_cold, code 31](startup_ss_cold.png)

![Drawn core](layout_core.png)

## How to use it

### Reference current

Feed 20 uA into `iref` from a cascoded current reference to vdd. The trim multiplies this
current, and every bias of the filter follows it, so the centre frequency moves with the
reference. A reference that moves with the supply adds to the pushing in the results table,
which already includes a 10 Mohm output resistance.

### Trim

The centre frequency at a fixed code varies by a factor of 1.5 over the corners (340 to
503 MHz at code 17), so every part must be trimmed. The trim range covers 203 to 735 MHz over the
corners and codes, with a span f0(31)/f0(0) of 2.35 (ss_hot) to 2.50 (ff_cold) and steps of 2.0 to
3.4% between codes (`doc/trimsweep.md`, extracted core). To find a part's code:

1. Set narrow mode and a mid code (16).
2. Sweep a small tone over the band and find the frequency of the output's peak.
3. Step the code up when the peak is low and down when it is high. The centre rises
   monotonically with the code, so a binary search over the 32 codes takes five steps, and one
   more comparison picks the nearer of the two codes around 401.5 MHz.
4. Keep the code whose peak lies closest to 401.5 MHz and hold it on `trim4`..`trim0`.

The trim law is close to geometric (each code adds about 3% to the centre), so a part whose
peak lies at f with code n will be close to the target at n + log(401.5 MHz / f) / log(1.03).
This is the search that every bench runs on the transistors (`danaif/trim.py`).

The centre at a fixed code moves strongly with temperature. At code 17 it is 443.3 MHz at
ss_cold and 340.0 MHz at ss_hot (`doc/trimsweep.md`), about -0.8 MHz per kelvin near 401.5 MHz.
The supply moves it too, by up to 3.53 MHz for a 100 mV step (the pushing row of the results
table). A trimmed code may already sit 1.70% from 401.5 MHz, only 1.2 MHz inside the 2% window,
so a change of about 1.5 K or of less than 100 mV of supply can take a part out of the window.
Find the code again whenever the temperature or the supply has moved: at each power-up and
periodically in operation.

### Modes

`narrow` switches the negative resistor's tail. In wide mode the tank loss sets a bandwidth of
120 MHz or more and a gain near 7 dB. In narrow mode the bandwidth is 25 to 35 MHz and the gain
18 to 21 dB. The centre in wide mode lies about 7 MHz above the narrow-mode centre at the same
code, and both modes use the code found in narrow mode.

The pin can be changed while the filter runs. Driven through 1 kohm with a 1 ns edge, a change
moves the common mode of the x nodes by up to 83 mV (ff_hot, code 31) and of the y nodes by up to
15 mV, and both are back within 3 mV of their final level 0.45 us after the change at worst
(ss_hot, code 31). A 1 mV kick after the change then decays as the step rows require, to at most
0.031 (ff_cold, code 31). These figures come from `make modechange` at the five corners and codes
0 and 31, in both directions, on the extracted core (`doc/modechange.md`). Allow 0.5 us after a
change before using the output.

### Common mode and start-up

The outputs are source followers with their DC at 0.36 V at tt, so the mixer must be
AC-coupled or accept that level. The filter starts from a supply ramp of 1 us with no enable or
reset, as the start-up row shows at codes 0 and 31.

## Behavioural model

`model/danaif_bpf.va` is a Verilog-A model of the filter for chip-level simulation. It holds
one second-order band-pass section for each mode, selected by the `narrow` pin:

H(s) = k (w0 / Q) s / (s^2 + (w0 / Q) s + w0^2)

with the pins' input capacitance, the followers' output resistance `r_out` into whatever load
the chip puts on them, the output common-mode level `vo_cm`, and a supply term. The supply
term moves the centre by `push` (a fraction a volt of supply deviation from `vdd_nom`) and adds
`supply_cm` and `supply_dm` of the deviation to the outputs' common and differential mode.
OpenVAF compiles it (`make model` writes `build/model/danaif_bpf.osdi`), and ngspice loads it
with `pre_osdi`.

The parameters of one code at one corner come from runs of the blocks alone, never from the
whole filter's response (`danaif/model.py`, the `model` bench):

| Run | Blocks | Gives |
|---|---|---|
| Admittance at x, both modes | the top level with the input quiet, a differential current into x | C, G, L and R of the tank by a fit, and the negative resistor's share |
| Transconductance | bias and `danaif_gm_in` from the 100 ohm source, x held at its DC level | short-circuit current into x, input capacitance |
| Buffer | bias and both followers into 0.5 pF, driven at the input, the output and the supply | gain, output resistance, output level, own supply transfer |
| Supply | the top level with the input quiet, ac on vdd | supply to x in common and differential mode |
| Pushing | the admittance at vdd +-100 mV | shift of the tank's resonance |

The transconductance over the tank's impedance times the buffer's gain gives the centre, Q and
peak gain of each mode. The `model` bench runs the model through the OSDI file at the code that
the trim search finds on the whole transistor filter and prints its centre, bandwidth and gain
next to the transistors'. Row model_f0 holds the centre within 1.5%.

The `model` bench of the same run prints, at each corner's trimmed code:

| Corner | Code | Narrow centre, transistors / model (MHz) | Narrow bandwidth (MHz) | Narrow gain (dB) | Wide centre (MHz) | Wide bandwidth (MHz) | Wide gain (dB) |
|---|---:|---|---|---|---|---|---|
| tt | 17 | 403.96 / 403.93 | 27.56 / 27.30 | 20.10 / 20.18 | 410.96 / 410.69 | 127.0 / 126.0 | 7.05 / 7.09 |
| ss_cold | 14 | 406.28 / 406.25 | 32.29 / 32.04 | 18.67 / 18.74 | 413.17 / 412.93 | 133.3 / 132.4 | 6.58 / 6.61 |
| ss_hot | 23 | 397.75 / 397.71 | 34.24 / 33.96 | 18.09 / 18.16 | 404.47 / 404.12 | 131.8 / 130.7 | 6.58 / 6.62 |
| ff_cold | 10 | 406.67 / 406.64 | 30.20 / 29.95 | 19.25 / 19.32 | 414.00 / 413.80 | 129.5 / 128.6 | 6.86 / 6.89 |
| ff_hot | 18 | 400.86 / 400.82 | 25.27 / 25.02 | 20.79 / 20.88 | 407.74 / 407.44 | 122.6 / 121.6 | 7.27 / 7.32 |

The model's centre is within 0.011% of the transistors' in narrow mode and 0.085% in wide mode,
its bandwidth about 1% narrower and its gain within 0.1 dB. At tt the bench sets
`f0_narrow=403.99 MHz`, `q_narrow=14.78`, `gain_narrow=10.35`, `f0_wide=410.94 MHz`,
`q_wide=3.25`, `gain_wide=2.29`, `push=0.0491 /V`, `supply_cm=0.367`, `supply_dm=-0.0141`,
`c_in=117 fF`, `vo_cm=0.363 V` and `r_out=124 ohm` (its card is `model_card.spice` in the run
folder). `make modeltrim` repeats the extraction at all 32 codes and every corner and agrees with
the whole transistor filter within 0.013% at codes 0, 31 and the trimmed code
(`doc/model_trim.md`). `make modelresponse` compares the narrow-mode response from 100 MHz to
1 GHz, the selectivity at 400 and 403 MHz and the centre at a supply 100 mV away
(`doc/model_response.md`). Both records and the plot below were made on the core before its
short-finger redraw and were not run again; the table above is from the redrawn core.

![Narrow mode, transistors and model](model_response.png)

The model covers the small-signal response in both modes around the centre, the input and
output loading, the centre's pushing by the supply and the supply's coupling to the outputs at
the centre. It leaves out the trim (its parameters belong to one code, and `make modeltrim`
makes them for all 32), noise, compression and every large-signal effect, the input's high-pass
corner near 5 MHz, the common-mode loops' dynamics and start-up, and device mismatch. Its
differential supply coupling is therefore that of the drawn core without mismatch, which is small
(the extracted wiring is not exactly symmetric), while a real part couples more (see the supply
rejection curve).

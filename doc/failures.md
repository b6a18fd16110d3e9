# Design failures

Each entry gives what failed, why, and what fixed it. Figures come from the schematic at the
named corner, from the tank exploration runs (ideal bias and an ideal common-mode loop around
the real core, input transconductor and buffers) unless a bench is named.

## Narrow mode unstable at the first sizing

The first core put the negative resistor on 8 units of tail at the gyrator's density. At tt and
a unit current of 12.4 uA the net narrow conductance came out at -59 uS per side, so the tank
had net gain and the phase of the response rose through the centre. The loss that the NR had to
cancel was smaller than planned, because the buffer input and the pairs' excess phase add about
-250 uS against only 150 uS of output conductance. We scaled the NR down to the measured
wide-mode loss instead of the planned ratio.

## Wide bandwidth under 100 MHz

With the NR centred, the wide-mode bandwidth was 87 to 100 MHz over the five corners (G_w 484 to
675 uS per side). The loss element carried 8 units. Raising it by 30% gave 117 to 131 MHz, and
the NR was raised with it to keep the narrow bandwidth centred.

## Narrow bandwidth spread over corners

With the loss element at the gyrator's density, the narrow bandwidth spread from 21.7 MHz
(ff_cold) to 37.8 MHz (ss_hot), which leaves almost nothing of the 20 to 40 MHz window for
mismatch. The loss element and the NR track w0 C to about 1.5%, so the spread came from the
terms that follow the trimmed current instead: the output conductances grow about twice as much
as w0 C from ff_cold to ss_hot (the trimmed unit current is 7.9 uA at ff_cold and 16.3 uA at
ss_hot).

Three things were tried:

| Attempt | ff_cold | ss_hot | Spread |
|---|---|---|---|
| Loss element at the gyrator's density (W=14.56, 10.4 units) | 21.7 MHz | 37.8 MHz | 16.1 MHz |
| Cascoded gyrator pairs, cascode gate at 1.35 V and 1.5 V | -36 MHz (unstable) | -0.4 MHz | 26 to 36 MHz |
| Loss element at 3.5 times the density (W=8, 15.5 units) | 32.5 MHz | 27.7 MHz | 6.0 MHz |

The cascodes made it worse, because the pole at each cascode source adds excess phase that
grows as the trimmed current falls, so ff_cold lost the most. The dense loss element works the
other way round. Its gm follows the square root of the current more closely than the gyrator's
does, so against w0 C it falls where the trimmed current is high. At W=8 this cancels the rise
of the output conductances, and the narrow bandwidth lies between 27.0 and 33.0 MHz over the
five corners. The remaining spread is a temperature term (both cold corners are high).

## Common-mode loops slower than the tank's common mode

The loop block was first designed against a stand-in node of 1 pF and about 200 uS. In the whole
filter the y node has only about 60 uS of common-mode conductance, so the loops crossed over at
8 to 16 MHz instead of 2 to 4 MHz. The y loop had 11.6 degrees at code 31 (tt). Trimming the
steered share (8 to 5 units on x, 4 to 1 on y) bought margin at tt but left the loops without
range: at ss_cold, code 31, the fixed PMOS loads alone carried more than the y sinks and the y
loop had no gain at all.

The fix separates range from gain. The `ctl` diode is twelve load units and nine trimmed units
from `nbias` carry most of its current, so the steered range follows the code while the
amplifier only trims the rest through a mirror ratio of 2/3 (x) or 1/3 (y). A 23 kohm zero
resistor keeps the loop gain up near 1 MHz.

## Common-mode coupling of x and y

At ff_cold, code 31, the whole filter broke into a 1.5 MHz common-mode oscillation after a
1 uA common-mode step on y. In common mode each gyrator pair couples its gate node to its
drain node through the tail's output conductance, which reaches 231 uS at code 31 when the
tail sits only 0.1 V above Vdsat. The pair from x to y and the pair from y to x then form a
positive loop. With the y loop opened the loop gain shows two right-half-plane poles near
1 MHz.

The loop changes above removed the oscillation (a 1 uA step settles at every corner and code).
The bandwidth of the y loop at ff_cold, code 31, stayed its weakest case in the first cut. In
the rebuilt core the common-mode conductance sets the ring gain, at most +0.044 (`doc/cmbudget.md`,
schematic core), and the least phase margin of row cm_stability is 68 degrees (bench cmfb,
extracted core). The table holds the tries on the reference's triode foot (XMVT), which sets the
tails' margin.

| XMVT width | ss_hot pushing | Cold corners, code 31 | Least margin (bench cmfb) |
|---|---|---|---|
| 1.4 um | 11.2 MHz | stable | loop without gain at ss_hot, code 31 |
| 1.6 um | 6.35 MHz | stable | not run |
| 1.8 um (kept) | 4.71 MHz | stable | 27.9 degrees (ff_cold, y, code 31) |
| 2.2 um | 3.48 MHz | 1.5 MHz oscillation at ff_cold and ss_cold | not run |

## Pushing at ss_hot

At ss_hot the centre moves 4.7 MHz for the step from 1.62 to 1.72 V (limit 4 MHz), while the
other corners stay between 1.5 and 2.4 MHz. The pair current changes by only 0.13% and the
common mode holds at both supplies. The fixed PMOS loads of x sit only 0.11 V above Vdsat at
1.62 V and carry about 3.6 pF of gate per side. Near the edge of saturation their gate-drain
capacitance follows Vsd, so the tank capacitance follows the supply. A lower `vcm_ref` cures it
(3.48 MHz with a 2.2 um foot) but brings back the common-mode oscillation at code 31 (table
above), so the row stayed open in the first cut. It was closed by the rebuilt common mode and a
narrower load unit (section "Pushing from the wider loads" below): 2.78 MHz or less at the five
corners, extracted core. On the core redrawn with short fingers it is 3.53 MHz at ss_hot and
1.69 to 2.00 MHz elsewhere (`signoff run signoff/danaif.toml`, extracted core).

## Start-up after the supply ramp

The start-up bench asks that both node pairs sit within 30 mV of `vcm_ref` from 2.9 to 3.0 us,
after a 1 us ramp. The whole filter misses this at every corner. The differential output is
quiet in every run (under 1e-9 mV), so the tank itself does not oscillate. The common mode is
slow to recover for three reasons, found one after the other:

1. The bias came up in series. `pbias` carries about 6.5 pF of load gates, `nbias` as much
   again, and `vcm_ref` charges the input coupling capacitors. At one unit current each, the
   tank bias was ready only at 2.5 us (tt). Running the pbias and nbias diodes and the
   `vcm_ref` replica at four times their current brought that to 1.75 us (0.4 mW more).
2. Each amplifier output starts at 0 V and settles near 0.9 V, but it slews its 11 pF at only
   0.1 V/us. Splitting the capacitor between vss and vdd leaves the output at vdd/2 after the
   ramp, close to where it settles.
3. The loads arrive before the sinks, so the tank starts near vdd. There the kick (which only
   acts while the tank is low) cannot help, and the loops pull down at 0.1 to 0.3 V/us. The
   kick also fired while the bias was still missing and left the loads fully on, so it now
   waits for `nbias`.

| Try | Largest error at 2.9 to 3.0 us, over five corners and codes 0 and 31 |
|---|---|
| Loop block as designed on its stand-in | 404 to 925 mV (bench startup) |
| Bias at four times the current | 405 to 890 mV (bench startup) |
| Split compensation, kick disabled | 4.9 to 977 mV (local runs of the start-up deck) |
| Split compensation, kick waiting for nbias (kept) | 20 to 911 mV (same local runs) |

The rebuilt common mode closed the row. The fixed loads now follow replica legs on `nbias` and the
kick is gone. The loops slew at 5.9 V/us or more (`doc/cmbudget.md`). The start-up error was 6.2
to 15.6 mV at the five corners (bench startup, extracted core), and is 6.4 to 16.4 mV on the core
redrawn with short fingers (`signoff run signoff/danaif.toml`).

## Latched common mode at ss_cold, code 31

At ss_cold, code 31, ngspice finds no DC operating point by gmin or source stepping. It then
starts from a transient and lands on x at 0.97 V and y at 1.39 V against a `vcm_ref` of
1.15 V. The start-up transient ends near the same state, so this is the circuit and not the
solver. With x low, pair A's tail drops into triode (0.12 V) and sinks less than the y loads
carry, even with the y loop at the bottom of its range, so y stays high and pair B holds x low.
Giving the loops more range (fixed ctl share of 6 or 5 units instead of 9) made other corners
fail as well. ss_cold trims at code 13, so the filter in use is not affected, but the case is
open with the start-up row.

Because of this case the trim search stopped running both end codes first. An end code that is
far from the trimmed one could latch like this, and the search then failed on a response with no
peak in the sweep (ss_cold, mismatch sample 16). The cost was that a lone wrong code in the trim
law was only caught when the bisection ran a code next to it, and three tests of that were kept
as expected failures.

The rebuilt common mode closed this case. Both end codes settle at every corner (bench startup),
and the largest x-y ring gain is +0.044 (`doc/cmbudget.md`). The search runs the end codes first
again and the three tests pass.

## Common mode rebuilt: what failed on the way

The rebuilt common mode (fixed loads from replica legs, a common-mode conductance in the core,
a folded amplifier that is the loop's dominant pole) was brought up on the schematic at the
five corners, codes 0 and 31. These tries failed first.

| Try | What was seen | Cause and fix |
|---|---|---|
| Replica legs with a plain PMOS diode as their load unit | ss_cold, code 31: x 115 mV under `vcm_ref`, steered loads asked for 19% of the sinks against 11% designed | The diode's drain sits at vdd - Vsg, 0.4 to 0.8 V below the tank's drains, so each replica unit carries up to 8% more than a tank load. An LVT cascode now holds the replica unit's drain at `vcm_ref` (XMRXC, XMRYC on `rcas`). |
| Five-transistor amplifier with a PMOS mirror | tt: x 40 mV above `vcm_ref` with `ctl` at its floor | The PMOS threshold near 1 V puts the mirror node 0.1 V above the input pair's sources, which then sit in triode. The pair now folds into an NMOS mirror. |
| Level shifter W=16 L=0.5 with 5 kohm of degeneration and a four-unit `ctl` diode | ss_cold, code 31: `ctl` at 0.37 V and the level shifter in triode; ss_hot and ff_hot, code 0: x 11 to 17 mV high with the amplifier at its floor | A two-unit `ctl` diode (ratio 4 and 6 to 12 and 6 steered units), 2 kohm, and a long level shifter (W=6 L=2) whose threshold keeps the floor under the smallest steered current. |
| Level shifter capped by three trimmed units (XMLG) with 8 steered units on x | The loop reached only 1.4 times the share it used at ss_cold and ss_hot, code 31 (`make cmbudget`) | Steered units raised to 12 on x and 6 on y, compensation to 3 pF. The loop now reaches 2.44 times the share it uses or more (`doc/cmbudget.md`). |

## Pushing from the wider loads

Rule 5 doubled the load unit to W=20 L=1 for headroom. The margin at ss_hot rose to 0.25 V,
but pushing at ss_hot grew from 4.65 to 6.3 MHz. The pair currents change by 0.13% for the
100 mV step, so the tank capacitance moves. One side's fixed load (W=820 L=1, 0.7 mA) loses
20 fF of drain capacitance at ss_hot for 0.1 V more Vsd (8.5 fF at tt). Most of it is the
bias-dependent gate-drain overlap, which scales with the width, not with the distance from
saturation. Runs of the ac figures at ss_hot, trimmed code, each changing only the fixed loads
and their replicas:

| Load unit | Pushing at ss_hot |
|---|---|
| W=20 L=1 | 6.3 MHz |
| W=30 L=1 | 6.5 MHz |
| W=40 L=1 | 6.8 MHz |
| W=30 L=1.5 | 8.7 MHz |
| W=10 L=0.5 (kept) | 3.5 MHz before the tank was re-tuned, 2.3 MHz after |

W=10 L=0.5 keeps the W/L, and so the Vdsat and the margin, of W=20 L=1 at half the width. Its
output conductance is about twice as high, which raised the narrow bandwidth by about 10 MHz at
every corner. The negative resistor was raised from W=10.14 to W=11.4 (8.2 tail units) to centre
it again.

## Common-mode offset under mismatch

The start-up row is judged on the nominal netlist. Four seeded mismatch samples at tt, ss_cold and
ff_hot (`make cmmismatch`, drawn core extracted) left x up to 36.9 mV from `vcm_ref` (ss_cold,
seed 1) against the 30 mV of the row. The amplifier's pair is degenerated to about 28 uS, so every
current mismatch at its output becomes offset: 0.36 uA of tail mismatch between the two W=8 L=1
tails alone gives about 13 mV. Longer, larger devices (tails W=20 L=4, pair W=16 L=2, folding
sources W=96 L=8, fold mirror W=4 L=8) at the same currents cut the offset. On the redrawn core the worst of twelve samples is
23.81 mV (ff_hot, seed 3) against 30 mV (`python3 -m records.cmmismatch --jobs 2`,
`doc/cm_mismatch.md`, drawn core extracted). The first try at W=32 L=4 tails carried 31 uA instead of 20,
more than the folding sources, and the amplifier collapsed at ss_cold, code 31.

## Trim steps over 3.5%

The first refit of the trim chain left the largest step near 4%, against the 3.5% we want, at a
span of 2.4 or more (doc/early_risks.md). Every try below is judged on the extracted core. The
rows marked "law" were not built: their f0 comes from a fit of ln f0 against ln I_u (a quartic
per corner, 56 points per corner from `python3 -m records.trimsweep --extracted` on the first
chain and on two copies of it with XMN4 at 28 and 19 fingers). The rows marked "bias bench"
take the currents from `bench/bias_law.py` through the same fit. The other rows are whole
sweeps with `python3 -m records.trimsweep --extracted`. All of them were run before the ngspice
behaviour fix below.

| Try | Source | Largest step (%), tt / ss_cold / ss_hot / ff_cold / ff_hot | Span, same order |
|---|---|---|---|
| First refit: legs of 1/19, r3 = 1.4375, r4 = 2.083 | sweep | 3.93 / 3.88 / 3.91 / 4.02 / 4.05 | 2.493 / 2.488 / 2.462 / 2.551 / 2.529 |
| Fine step scaled per range, s0 m3^trim3 m4^trim4 with binary legs (best m3 = 1.075, m4 = 1.15) | law | 3.57 / 3.55 / 3.55 / 3.64 / 3.64 | 2.436 / 2.434 / 2.400 / 2.493 / 2.470 |
| trim2 as a third multiplying range, two binary bits | law | 3.49 / 3.47 / 3.48 / 3.55 / 3.56 | 2.453 / 2.450 / 2.420 / 2.509 / 2.488 |
| Every bit a multiplying range (five stages) | law | 3.38 / 3.35 / 3.36 / 3.44 / 3.44 | 2.454 / 2.452 / 2.421 / 2.511 / 2.489 |
| Diode legs in p5 (base 51, diode 41), pull-ups and switches L=0.15 | bias bench | 3.36 / 3.41 / 3.39 / 3.39 / 3.73 | 2.448 / 2.444 / 2.412 / 2.506 / 2.478 |
| The same with long pull-ups and switches, and an always-on switch on the fixed diode fingers | sweep | 3.35 / 3.39 / 3.37 / 3.40 / 3.42 | 2.449 / 2.445 / 2.414 / 2.507 / 2.482 |
| Diode legs in p5 (base 53, diode 40), no switch on the fixed fingers (kept) | sweep | 3.34 / 3.39 / 3.35 / 3.42 / 3.43 | 2.455 / 2.449 / 2.420 / 2.512 / 2.488 |

Scaling the fine step per range was the first idea. It would have needed an extra leg beside
each fine leg, on only when its bit and trim4 are high, with two series NMOS and two parallel
PMOS switches in its gate path. Even with ideal ratios it stays near 3.6%, because it leaves the
steps shrinking inside each range. With free weights (1 : 2.06 : 4.24) it reaches 3.54%, and
four free per-range steps give 3.67% at a span of 2.42. A third multiplying range for trim2
halves that shrinkage but still misses. Five multiplying stages just meet the goal on the law,
at the cost of three more mirror stages and their diodes.

The diode legs reach the same point with six devices. At first the short pull-ups and diode
switches leaked a few nA into p5 at ff_hot, which shrank every fine bit and put the step from 7
to 8 at 3.73%. The always-on switch in series with the fixed diode fingers dropped 44 mV at
ss_cold, so the base ran 0.34% above the law and the bias bench's law error at ss_cold reached
2.33% (limit 2%). Both are fixed in the kept version. On the redrawn core (short fingers, the
negative resistor's switch on the drain side) its largest step is 3.40% (ff_cold and ff_hot,
codes 6 to 7) and its least span 2.347 (ss_hot), from `python3 -m records.trimsweep --extracted
--jobs 3` (`doc/trimsweep.md`). The span at ss_hot is below the 2.4 we aimed for (2.420 before the
redraw). Its steps fall from 2.6% to 2.0% over codes 24 to 31, more than at any other corner, so
the loss is at the top of the current range; its cause has not been isolated by a separate run.
The span is our own aim, not a row: the trimmed code at ss_hot is 23 (397.8 MHz), eight codes
short of the top, so the range still covers that corner.

## Bias block bench at the cold points

The bias block's own bench (`bench/bias_law.py`) holds the unit current to its intended law within
2% and `vcm_ref` between 1.0 and 1.3 V. Before the headroom fix below, it missed the law at the
two cold crossings, whose error reached 2.19%, and `vcm_ref` came within 5 mV of its lower bound
there (1.005 V at code 0). `vcm_ref` follows the NMOS threshold, which is lowest there, and the
mirror stages' ratios drift a little at -40 C. (The record before the ngspice behaviour fix below
had 2.6% and 0.986 V.)

## Bias bench after the headroom fix, and a second operating point

The 1.4 kohm under the `vcm_ref` diode (see "Headroom at code 31") lifts `vcm_ref` by up to
85 mV at code 31. The bias bench, run at the five corners and the four crossings
(`python3 -m bench.bias_law --corner ...`, schematic), then missed three of its own limits:

- law: 2.56% at ss_hot, code 31 (2.28% at ss_hot with low passives), against 2%. The probe unit
  keeps its drain at 0.3 V while the `nbias` diode's drain follows the lifted tail, 0.43 V there,
  so the probe reads low. The bench's own pair tail at its real drain voltage carries 3.07% more
  than the probe, so the tails themselves stay within 0.5% of the law.
- `vcm_ref`: 1.329 V at ss_hot, code 31 (1.309 V at ss_hot with low passives), against 1.3 V.
  At that corner's trimmed code before the gate redraw (24) it was 1.252 V; on the redrawn core the trimmed code is 23, not run through this bench. The loads' margins are given by `make cmbudget`.
- probes: the y load unit carries 10.48% (ff_hot, code 0) to 10.72% (ss_cold at 1.98 V) more
  than the unit current, against 10%. The quarter conductance share in the y replica grows with
  the lifted `vcm_ref`, most at code 0 where the unit current is least.

The bench's limits are kept, and these misses are listed in `signoff/pending`
(`bias_bench_limits`). The whole filter's rows are judged by signoff at the corners and by
`make crossings` at the crossings.

The same run showed supply pushing of 3620% at ff_hot, code 1: ngspice's operating point at 1.88 V
had `nbias` at 1.77 V and `vcm_ref` at 0.65 V. The sink under the LVT diode XMRF, which sets the
replica cascodes' gate, was a copy of `nbias`. With `nbias` high it pulled `vcm_ref` down through
XMRF, which starved the `nbias` diode's cascode (gate on `vcm_ref`) and held `nbias` high, a loop
that the plan's start order (`vcm_ref` first, then `nbias`) rules out. A transient from that state
(nbias 1.77 V, vcm_ref 0.65 V, 20 us at ff_hot, code 1, 1.88 V) stayed there. The sink now copies
`pv` through its own diode (XMPR, XMRFD), so `vcm_ref` no longer depends on `nbias`; the same
transient returns to `nbias` 0.639 V and `vcm_ref` 1.057 V, the normal point, and the pushing at
ff_hot is 0.119%. The normal operating point moved by under 1 mV.

## Model block runs short of the trim range

The model's block runs first swept 200 to 800 MHz, which covers every trimmed centre. The first
`make modeltrim` stopped at ss_hot, code 0, where the tank resonates near 195 MHz and the
section's grid (40% either side of the resonance) reached down to 140 MHz, outside the
transconductor's sweep. `danaif/section.py` refuses to extrapolate, so the run failed rather than
guess. The block runs now sweep 100 MHz to 1.2 GHz in 1 MHz steps, which covers 195 to 733 MHz
at every corner and code. The model bench's figures at tt were unchanged to the printed digit.

## Local runs without the kit's ngspice behaviour

The make targets that run ngspice outside signoff (`make trimsweep`, `make response`, the
datasheet and model records, and the budgets) started ngspice with no start-up file, while
signoff gives its runs one with `set ngbehavior=hsa` and `set ng_nomodcheck`, which the kit's
models expect. The same deck then gave different figures. At tt, code 17, on the extracted core,
plain ngspice put the narrow-mode peak at 397.37 MHz and 21.67 dB, and signoff's run of the same
deck at 397.48 MHz and 21.33 dB. At ff_hot the trim search picked code 18 in place of 19.

`danaif/spice.py` now writes the same three lines into each run folder and points ngspice at
them whenever signoff has not set its own, and a local run of that deck gives 397.48 MHz and
21.33 dB. `make datasheet`, `make modeltrim`, `make modelresponse`, `make trimsweep`,
`make response`, `make cmbudget`, `make crossings` and `make cmmismatch` were run again after the
fix and their records in `doc/` replaced. `doc/early_risks.md` and the `make qbudget`, `make gmid`
and `make sizing` tables from the first sizing were not run again.

## Error amplifier's junction perimeters

When the error amplifier's pair and tails went to several fingers for matching, their pd and ps
were left at the old values and no longer followed the file's rule, pd = ps = 2 (W/nf + 0.29)
ceil((nf + 1)/2). The pair (W=16 nf=2) carried 16.58 um against 33.16, the tails (W=20 nf=4)
18.87 against 31.74, and the level shifter's cap units (XMLG) 16.74 against 17.16, so the
junction capacitance at the amplifier's inner nodes was too small. Commit 40279d5 set them from
the rule and moved the planted fault's patch with them. The budget, the crossings, the mismatch
record and the start-up plot were then run again on the corrected amplifier.

## Gate resistance that no view saw

The kit's models have `rgatemod = 0` and the extraction is C only, so neither the schematic nor
the extracted core had any gate resistance. The first drawn core used long fingers (7.5 um on the
gyrator pairs) contacted at one end, which hid about 67 ohm at each gyrator device and 170 ohm at
each negative-resistor device, poly and contacts together. Placed at those gates on the schematic
core, they narrowed tt to 9.9 MHz (ac bench), and the poly alone (about 40 and 90 ohm) already
made the step at ff_cold, code 31 grow instead of decay (decay 2.3, step bench). Narrow mode nets
a small loss out of two large ones, so the excess phase of the gate RC counts several times in Q.

Every signal-path device now has short fingers with its gates contacted at both ends and the
finger ends joined by poly straps. `make layout` computes each device's gate resistance from the
drawn geometry, contacts included (`doc/gate_resistance.md`), and `make gateres` runs the ac and
step benches on the extracted core with that resistance added once and twice
(`doc/gate_resistance_runs.md`).

The first redraw (1.96 ohm at each gyrator device, two licon rows a bar, 0.8 um gate straps)
held every row at twice the value, but at ff_cold, code 31, where the tank runs near 730 MHz and
the net loss is the smallest, the computed value moved the narrow bandwidth by -6.4% (21.79 to
20.39 MHz), over the 5% we allow at every code. Adding it by groups at ff_cold, code 31 and twice
the value showed the cause: the gyrator pairs alone -15%, the loss and conductance devices +2.3%,
the negative resistor about 0. The lag of a gyrator gate, about 2 w^2 C_x R_g C_gs or 9 uS, is
negative conductance against a net loss of about 123 uS. Three tries, each one run of
`python3 -m records.gateres --corners ff_cold --codes 31 --scales 0 1 2 --jobs 3` on the extracted
core:

| Try | Gyrator gate (ohm) | Move at scale 1 | Decay at scale 2 |
|---|---:|---:|---:|
| 1. first redraw, as above | 1.96 | -6.42% | 0.057 |
| 2. four licon and three mcon rows a bar in rows of two or more gate nets | 1.55 | -5.24% | 0.046 |
| 3. as 2, with 1.2 um gate straps and 4 by 3 via2 to their trunks (kept) | 1.39 | -4.15% | 0.039 |

With try 3 the whole record (`python3 -m records.gateres --jobs 4`, `doc/gate_resistance_runs.md`,
run again on the core with net-symmetric straps) meets every rule: every row holds at twice the
value, the worst decay at code 31 is 0.041 (ff_cold), and the narrow bandwidth moves 4.3% at most
(ff_cold, code 31) and 1.1% at most at the trimmed codes. The taller straps added 0.025 to 0.035 pF to each tank node (`python3 -m bench.core_cap
--compare`) and about 19 um to the block's height, and the trim moved up by one code at every corner.

## Negative resistor's tail off its diode

The mode switch sat at the source of the negative resistor's tail, while the `nbias` diode that
the tail copies had none. The switch's drop took the tail's current 2.0% (ff_cold, code 0) to
9.1% (ss_hot, code 31) below its designed ratio to the gyrator tail, worse at high codes
(operating points of the schematic at five corners and codes 0, 16 and 31), which shifts the
narrow bandwidth with corner and code. A matched always-on switch in the diode leg would only
have moved the error onto the gyrator tails, whose sources are on `vss`. The switch now sits
between the pair and its tail, so the tail's source is on `vss` like the diode's and its drop
comes off the drain headroom, and the replica's unit follows the same order. The ratio stays
within -0.42 to +0.15% at five corners and codes 0, trimmed and 31 (`doc/cmbudget.md`,
schematic core).

## Headroom at code 31

At code 31 the loss tail kept only 21 to 30 mV over Vdsat (ss_cold 0.182 V against 0.161 V).
At ss_cold, code 31 the x load gate `pbias_x` fell to 0.354 V, and the x replica legs' sinks,
whose drains sat on that gate, went into triode (-9 to -86 mV), so the conductance replica
carried 8.8 uA in place of 11.4 (operating points of the schematic). The replica's sinks now
sit one level shift (8.4 kohm on one unit) above the load gate, a 1.4 kohm resistor under the
`vcm_ref` diode lifts `vcm_ref` by 67 to 85 mV at code 31 but only 12 to 16 mV at code 0, so
the loss tail keeps 69 mV or more, and the `pv` units went to two 10 um fingers so that XMPV
keeps its own margin at ss_hot under the higher `vcm_ref`. `doc/cmbudget.md` prints the least
margin of every current source at every corner and end code.

The replica cascodes XMRXC and XMRYC still miss the rule at ff_cold, codes 0 and 1 (+27 and +28 mV)
and at ff_hot (-224 to -173 mV). They hold the replica load's drain at `vcm_ref` while their
own drain sits at the diode node, `pbias_x` plus the level shift. At ff_hot the load gate
`pbias_x` sits at 1.07 V, above `vcm_ref` (1.05 V), so even with no level shift the cascode
would be about 0.12 V short, and the level shift that the sinks need at ss_cold, code 31 only
adds to that. No fixed shift serves both ends. The tries were the plain diode (triode at
ff_hot), the 8.4 kohm level shift (kept, -224 mV at ff_hot), and XMRF, XMRXC and XMRYC at twice
their width, which let the operating point latch at ff_hot, codes 3 and 7 (`nbias` at the
supply, `vcm_ref` at 0.6 V). That latch came from the sink under XMRF copying `nbias`, a loop
removed since ("Bias bench after the headroom fix"); the twice-width try has not been run again
on the new sink. The loops absorb the copy error that the cascode leaves (the
steered share stays at 5.6 to 15.1% against a reach of 2.43 times or more), but the rule is
not met. The fix is a small amplifier that holds the replica node at `vcm_ref` by driving
`pbias_x` in place of the diode, compensated against the load gates, with its start-up
checked. Until then the case is listed in `signoff/pending`.

## One via2 in the x loads' current path

In the first drawn core one minimum via2 carried each x load's current, 0.31 mA at tt and
0.53 mA at code 31, against the kit's 0.48 mA at 90 C. LVS and DRC cannot see current density.
`layout/danaif_core.py` now sizes every via array and strap in a current path for half the kit's
limit from the worst drain current over the five corners at code 31, and the worst via and wire
of each path are tabled in `doc/layout_currents.md`.

The first version of that check ran after the GDS was written, so a core over the allowance was
still written, and the `vdd` bus line between the halves kept one via2 at each trunk although
one half's 1.5 mA crosses it when the supply comes in on one side. The shares are now checked
before anything is written (a share over 0.5 exits 1 with no GDS, as `tests/test_layout.py`
checks), and the bus line carries a 3 by 3 via2 array at each trunk.

## Layout matching that nothing checked

The first layout script was a general netlist reader and trunk router. It interdigitated the
gyrator pairs and the loss element AABB (centroids 1.58 um apart) and did not mirror the halves'
wiring (the `yp` trunk 8.1 um longer than `yn`). LVS checks connectivity only, so a quad drawn AB
over AB passed it, and a finger of W/nf = 0.418 passed the script's size check. The script now
places the devices from an explicit floorplan with common-centroid pairs and quad and mirrored
halves. `tests/test_layout.py` reads the written GDS for centroids and mirror symmetry, must
catch `tests/faults/layout_ab_over_ab.patch`, and checks that the script refuses a finger under
the kit's minimum and an unknown layer.

## Straps that mirrored in geometry but not in nets

After the short-finger redraw the supply rejection fell from 37.9 dB or more to about 24 dB:
`python3 -m records.datasheet` gave 23.98 to 27.10 dB at tt over six mismatch samples, and the
mismatch bench of a `signoff run signoff/danaif.toml` (stopped before its end when the layout
changed) 22.37 dB at its worst (ff_hot, sample 1), against 20 dB. A one-off run of the mismatch
bench's supply transfer without mismatch (tt, code 17, extracted core) still gave 0.053 V/V at the
centre, so the extracted wiring itself was unbalanced: vss to xn 71.5 fF against 58.6 fF to xp,
vss to yp 76.3 fF against 58.5 fF to yn, and the tails 1 to 5 fF apart to the two sides. Averaging
each mirrored pair of wire capacitances in a copy of the netlist brought the transfer to 1.5e-12.

Every gate strap level kept one net at both ends of a row, so xn's straps lay next to the guard
ring at both ends and xp's next to the fingers, and the source and drain straps stacked in their
order of first use (yp, yn, ta). The mirror test compared geometry only, and a centred row's
geometry mirrors while its nets do not. The gate straps now stack in reverse order at the far end
and the tank node and its partner take the outer source and drain levels, so a centred row turned
half round maps p onto n (`doc/layout_core.md`). The largest mirrored wire-capacitance difference
is now 1.3 fF (vss to xp and xn), and the same one-off run without mismatch gives 0.0127 V/V.
`python3 -m records.datasheet` on the redrawn core gives 34.44 to 57.47 dB at tt over the same six
mismatch samples (`doc/datasheet_runs.md`), and the mismatch bench of a `signoff run
signoff/danaif.toml` 32.95 dB at its worst (ff_hot, sample 13) over 16 samples at five corners. `tests/test_layout.py` now compares the tank nodes'
via2 heights row by row and must catch `tests/faults/layout_one_strap_order.patch`.

## Input noise over 8 nV/rtHz

The noise stretch row asks for at most 8 nV/rtHz at the input at the centre, narrow mode,
trimmed code, with the source resistors noiseless. The filter gave 13.76 nV/rtHz at tt on the
core before the short-finger redraw (`signoff sim signoff/danaif.toml noise --corner tt`, drawn
core extracted, other blocks schematic). On the redrawn core with net-symmetric straps a
`signoff run signoff/danaif.toml` gives 14.30 nV/rtHz on the same view. The breakdown and the
attempt below were made on the earlier core and were not run again. The per-device print of the same deck (`print all` in the noise1 plot) shows that
the tank's own devices set the figure, and the input pair comes only fourth:

| Devices | Share of the noise power | Input-referred |
|---|---|---|
| x fixed loads | 21.6% | 6.40 nV/rtHz |
| Gyrator pair B (y to x) | 19.7% | 6.11 nV/rtHz |
| Gyrator pair A (x to y) | 17.6% | 5.77 nV/rtHz |
| Input pair | 17.0% | 5.67 nV/rtHz |
| y fixed loads | 8.0% | 3.89 nV/rtHz |
| Loss element | 6.3% | 3.45 nV/rtHz |
| Negative resistor pair | 4.8% | 3.01 nV/rtHz |
| Steered loads and common-mode conductance | 4.9% | 3.03 nV/rtHz |
| Buffers, bias, loops and coupling resistors | 0.1% | |

The tank's noise is a current on x, so referred to the input it falls as 1/gm_in, while the
input pair's own noise falls only as the square root. We scaled the input transconductor by
65/29 at the same density (pair W=90.78 nf=13, tail 65 units) and raised the pair-density leg of
the x load replica from 8 to 13 units (XMRXA W=36.56, XMRXAT W=52), so that the fixed loads
still carry about 0.9 of the larger x sinks. The same command and view then gave 7.40 nV/rtHz,
which meets the row. The other figures at tt, each from `signoff sim signoff/danaif.toml BENCH
--corner tt` on both netlists:

| Figure | Filter as drawn | Input transconductor x 2.24 |
|---|---|---|
| noise.input_nv | 13.76 nV/rtHz | 7.40 nV/rtHz |
| p1db.input_dbm | -48.74 dBm | -49.00 dBm |
| ac.f0_mhz (trim code) | 397.48 MHz (17) | 402.10 MHz (18) |
| ac.bw_narrow_mhz | 24.30 MHz | 37.97 MHz |
| ac.bw_wide_mhz | 127.8 MHz | 141.0 MHz |
| ac.gain_narrow_db | 21.33 dB | 23.77 dB |
| ac.gain_wide_db | 7.14 dB | 12.59 dB |
| ac.push_mhz | 1.94 MHz | 1.91 MHz |
| step.decay_trim, decay_code0, decay_code31 | 0.022, 0.023, 0.023 | 0.0028, 0.0061, 0.0016 |
| tone.select_db | 18.23 dB | 14.97 dB |
| power.narrow_mw | 5.88 mW | 6.97 mW |

Every limit held at tt, but the narrow bandwidth nearly reached its 40 MHz edge there, and at
ss_hot it went past it, to 47.71 MHz against 29.09 MHz before (`signoff sim signoff/danaif.toml
ac --corner ss_hot`). The change was therefore not kept. The larger pair and the load units that
feed it add their output conductance to x, close to 90 uS per side at tt judging by the narrow
bandwidth, and the negative resistor in the drawn core is sized for the old loss. The lower
selectivity at tt has the same cause.

The row is within reach, but not from the schematic blocks alone. The negative resistor must grow
by about the added conductance to bring the narrow bandwidth back into its window at every
corner, which means a new drawn core, its extraction and the mismatch rows again. The price is
power, about 1.1 mW at tt here. The tank's noise follows the gyrator's gm, which w0 C fixes, so
gm_in is the only lever short of quieter loads (the fixed loads of x and y are 30% of the noise
power, and longer loads with less gm for their current would also be a change in the core).

## Compression under -30 dBm

The p1db stretch row asks for an input 1 dB compression point of -30 dBm or more in narrow mode
at the centre, trimmed code. The filter gave -48.74 dBm at tt on the core before the
short-finger redraw (`signoff sim signoff/danaif.toml p1db --corner tt`, drawn core extracted,
other blocks schematic). On the redrawn core with net-symmetric straps a `signoff run
signoff/danaif.toml` gives -46.87 dBm on the same view, 16.9 dB short, which still needs about
seven times the swing by the analysis below. The local runs and the attempt below were made on
the earlier core and were not run again. We had
expected about -44 dBm from detuning alone, because a 2% loss of the gyrator's gm moves f0 by
8 MHz.

Local runs of the p1db deck at -60 and -48.7 dBm, at the centre and 8 MHz either side, with the
tank nodes saved, show where it compresses. At -48.7 dBm the differential swing is only 41 mV
peak on x and 38 mV on y. A resonance fitted to the three gains has its centre 3.9 MHz lower
(about 1% of gyrator gm) and its peak 0.7 dB lower, so roughly a quarter of the 1 dB is
detuning and the rest is lost Q. In narrow mode the net conductance on x is the small difference
between the tank's loss and the negative resistor (the bandwidth shrinks 5.3 times from wide
mode), so a 1% compression of the cross-coupled pair and of the gyrator's excess-phase gain shows
up as several percent more net loss.

The swing at compression is fixed by the core, so the only lever in the schematic blocks is the
gain into the tank. We scaled the input transconductor by 19/29 at the same density (pair
W=26.53 nf=4, tail 19 units) and lowered the pair-density leg of the x load replica from 8 to 7
units (XMRXA W=19.69, XMRXAT W=28). The same command and view gave -47.19 dBm, 1.55 dB better
and still 17.2 dB short. The other figures at tt, from `signoff sim signoff/danaif.toml ac
--corner tt` and the noise bench:

| Figure | Filter as drawn | Input transconductor x 0.66 |
|---|---|---|
| p1db.input_dbm | -48.74 dBm | -47.19 dBm |
| noise.input_nv | 13.76 nV/rtHz | 19.67 nV/rtHz |
| ac.f0_mhz (trim code) | 397.48 MHz (17) | 399.18 MHz (17) |
| ac.bw_narrow_mhz | 24.30 MHz | 21.39 MHz |
| ac.bw_wide_mhz | 127.8 MHz | 125.8 MHz |
| ac.gain_narrow_db | 21.33 dB | 19.04 dB |
| ac.gain_wide_db | 7.14 dB | 3.87 dB |
| ac.push_mhz | 1.94 MHz | 1.86 MHz |

The 3.7 dB less gm_in bought only 1.55 dB. The input pair's output conductance and its load
units are part of the narrow-mode loss, so removing them narrows the band (24.3 to 21.4 MHz) and
the narrow gain falls only 2.3 dB. The narrower band then turns the same loss of Q and the same
detuning into more dB. The change was not kept, and this lever is used up anyway. The wide gain
is 0.87 dB above its 3 dB limit, and a local run of the ac figures at ff_hot put the narrow
bandwidth at 20.36 MHz, at the edge of its window.

The rest would have to come from the tank's linearity. The remaining 17 dB needs about seven
times the swing at the same gain, near 300 mV differential on x. The pairs' linear range follows
their Veff (0.17 V at gm/ID 12), so the gyrator pairs and the negative resistor would need a
degeneration factor of about seven. At the same effective gm, which f0 and the cancellation of
the loss depend on, that is seven times their current and width. The pairs and the negative
resistor carry 0.83 mA at tt, so the core alone would add about 9 mW and take the filter from
5.88 mW to about 15 mW, over the 10 mW of row power. The wider devices would also add their
capacitance to the 1 pF on each node, and 150 mV per side takes most of the 0.25 V margin of the
x loads at ss_hot.

Noise and compression pull gm_in in opposite directions, and each attempt moved the other row
the wrong way. The noise attempt took p1db to -49.00 dBm, and this one took the noise to
19.67 nV/rtHz. The noise attempt lost only 0.26 dB of compression, because its wider band
tolerates more loss of Q. Both rows together ask for about 23 dB more range between the noise
floor and the compression point (4.7 dB of noise and 18.7 dB of compression), and that range is
set by the tank's current, not by the input stage.

## Two common-mode states below the supply range

`make oppoints` (`doc/oppoints.md`, extracted core) sweeps the supply from 0 to 1.98 V and back
at every code and corner. Inside the supply range the two sweeps agree to 0.00 mV, every start,
forced node, droop and code change ends within 0.01 mV of the normal point, and gmin stepping
agrees with the sweep to 0.01 mV. Below 1.62 V the sweeps part at tt (25 codes, 0.88 to 1.18 V of
supply), ss_cold (every code, 0.61 to 1.31 V) and ff_cold (every code, 1.03 to 1.30 V), by up to
826 mV on the y error amplifier's output. The hot corners show none.

The loop is the y common-mode loop, with x pulled along through the x-y ring. At ss_cold, code
31, 1.2 V the up sweep has the y amplifier's output at 0.010 V, `ctly` at 0.615 V and the y common
mode at 1.113 V, and the down sweep 0.822 V, 0.075 V and 0.641 V, with the x common mode at 0.719
and 1.011 V. The amplifier's output sits at the bottom of its swing on one branch and high on
the other, so the loop holds the end that it came from. Both branches
merge by 1.31 V, 0.31 V under the lowest supply, and the droop to 1.2 V at ss_cold and ff_hot,
which passes through the band, comes back to the normal point. A 30 us run at ss_cold, code 0,
held at 1.227 V did not settle (the y common mode still moved by 370 mV), so inside the band the
y loop is not stable either.

The same band stops source stepping alone, which raises the supply and `iref` together and
cannot pass the fold: 41 of 96 points at tt, 73 at ss_cold and 86 at ff_cold, some of them at the
supply where the up sweep jumps (ss_cold, code 31, 1.312 V) and some near 0.04 V, which the fold
does not explain. Where it converged it agrees with gmin stepping to 0.03 mV. Higher iteration
limits took ff_cold from 10 to 17 points of 33 in a side run. So the record exits 1 with these
points listed as failed. The filter is not specified below 1.62 V and no row is missed, but the
case is listed in `signoff/pending` until the y loop is given a defined state at low supply (for
example a clamp that holds `ctly` while the amplifier has no headroom) and source stepping
completes.

## Common-mode fault without a figure to fail

The planted common-mode fault swapped the error amplifier's inputs and was aimed at the start-up
row, which ran that bench again at all five corners. Aimed at the stability row instead, which is
a quarter of the cost, it was not caught: with the wrong sign both loops latch at a rail, the
double injection then sees a loop gain of 0.001 to 0.002 at 10 Hz, and the bench stops with no
crossover to judge at every corner (`signoff run`, two cores). signoff counts a row that gives no
value as an error, not as a row that went from pass to fail. A loop gain that never reaches 1
gives no phase margin to quote, so the bench keeps refusing it. The fault aimed at the stability
row is now a slip that leaves the loop working: the compensation capacitor at a tenth of its
area (`tests/faults/cmfb_compensation_small.patch`), which takes the least phase margin to 13.6
degrees at tt, 6.5 at ff_hot and 34.8 at ss_cold (`signoff sim signoff/danaif.toml cmfb` on the
patched copy). A swapped loop is still what the start-up row would show, as it did before.

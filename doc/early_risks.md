# Trim span and narrow bandwidth: the first measurements

The two main risks of the design are the span of the frequency trim and the narrow-mode
bandwidth over corners. Both were measured on the whole filter at transistor level
(schematic, with estimated wire loads), before any block was polished.

## Trim span

The first `make trimsweep` ran the narrow-mode response at codes 0, 16 and 31 at every corner
and printed the peak frequency. The table is its output for the netlists of that time.

| Corner | f0 at code 0 (MHz) | code 16 | code 31 | span |
|---|---|---|---|---|
| tt | 245.4 | 408.0 | 609.1 | 2.48 |
| ss_cold | 264.5 | 437.3 | 651.3 | 2.46 |
| ss_hot | 201.0 | 332.0 | 481.6 | 2.40 |
| ff_cold | 312.2 | 525.1 | 797.2 | 2.55 |
| ff_hot | 239.3 | 402.7 | 604.2 | 2.52 |

Every corner spans at least 2.4 to 1, and 401.5 MHz lies well inside each range. The trimmed
codes from the ac bench are 15 (tt), 13 (ss_cold), 23 (ss_hot), 7 (ff_cold) and 16 (ff_hot),
so tt sits within one code of 16 and the two extreme corners are 7 or more codes from either
end. The steps are 3.7% to 5.6% of current (bench/bias_law.py). From code 0 to 31 at tt the
centre rises 2.48 times for 4.15 times the current, about as the 0.64th power, so we estimate
steps of 2.4% to 3.6% in frequency (measured code by code in the next section). Note that
code 31 at ss_cold is not a DC solution of the filter (doc/failures.md), so its figure above
comes from ngspice's transient start.

The measured spread at one code (ss_hot to ff_cold, 1.65 to 1 at code 16) is smaller than the
2.1 to 1 that the plan estimated, so the span has margin at both ends. We kept the span, since
extraction will lower every corner by a few percent.

## Trim steps

`make trimsweep` now runs all 32 codes at every corner and writes `doc/trimsweep.md`. On the
chain above (binary legs of 1/18 of the range current, ranges of 1.444 and 2.08) the steps
came out at 1.8% to 4.2%, not 2.4% to 3.6%. The largest was always the first step of the lowest
range (0 to 1), and the steps at the range boundaries were among the smallest.

The reason is that the centre does not follow one power of the current. Its exponent
d ln f0 / d ln I_u falls from about 0.75 at code 0 to 0.53 at code 31, and to 0.44 at ss_hot,
where the top codes compress. The same current step is therefore worth half again as much in
frequency at code 0 as at code 31. The fine legs add the same fraction of the range current in
every range, so this cannot be trimmed away inside a range, only balanced against the boundaries.

We fitted the finger counts to the measured law, one cubic of ln f0 against ln I_u per
corner, with the current law of the bias block itself (`bench/bias_law.py`) under it. The
fitted fine weights are 1 : 2.06 : 4.24 against a base of 20 LSBs, which is nearly binary.
Integer fingers get closer than binary legs only from a base of about 99 fingers (5, 10 and 21
legs), and that saves under 0.1% of step. The p5 node then carries five times the gate area,
and the bias block alone settles 1 us later after the supply ramp (to 1% at 2.8 us instead of
1.8 us, ss_cold, code 0). The legs stay binary on a base of 19, and the ranges and the
level were searched over integer counts.

The span and the largest step trade against each other. These are the best integer designs
found from the law, for a least span over the five corners:

| Least span | Largest step |
|---|---|
| 2.0 | 3.0% |
| 2.2 | 3.5% |
| 2.3 | 3.8% |
| 2.41 | 4.0% |

We held the span at 2.4, since the plan sets it for the corner spread and extraction, and took
the smallest step at that span. A largest step of 3.5% needs the least span cut to about 2.2.
The chosen counts are in the header of `spice/danaif_bias.spice` (I0 = 5.22 uA, ranges of
1.4375 and 2.083, legs of 1/19). The sweep of the committed netlists gives:

| Corner | Span | Largest step | Trimmed code | Span before | Largest step before |
|---|---|---|---|---|---|
| tt | 2.49 | 3.93% (0 to 1) | 17 | 2.48 | 4.10% (0 to 1) |
| ss_cold | 2.47 | 3.91% (15 to 16) | 15 | 2.46 | 4.02% (0 to 1) |
| ss_hot | 2.42 | 3.90% (0 to 1) | 24 | 2.40 | 4.05% (0 to 1) |
| ff_cold | 2.56 | 4.02% (0 to 1) | 9 | 2.55 | 4.20% (0 to 1) |
| ff_hot | 2.54 | 4.04% (15 to 16) | 17 | 2.52 | 4.14% (0 to 1) |

The worst step is now 4.04% instead of 4.20%, and the three range boundaries (7 to 8, 15 to 16,
23 to 24) lie between 2.8% and 4.04%. The trim picks the code closest to 401.5 MHz, so a centre
that falls in the middle of a 4% step is left 2% off, at the edge of the centre row. The step
still has to come down before sign-off. More fine bits
or a flatter f0 law in the core would do it. The trimmed codes leave ss_hot three codes and
ff_cold six codes inside the 3 to 27 window that extraction needs.

In the sweep, ss_cold lands on the latched common mode of `doc/failures.md` at code 27 (x at
0.94 V, y at 1.40 V), which shows as a fall of 4.6% and a rise of 10.2%. With the tank nodes
preset to `vcm_ref`, the same code gives 569.8 MHz, on the law, and steps of 2.60% and 2.49%.
The ss_cold row above is taken with that point.

## Conductance budget

`make qbudget` finds the trimmed code at tt, ss_hot and ff_cold, then lists the small-signal
conductance of every device at x and y (per side, with its sign) from the operating point. The
total comes from the admittance at x of the whole filter at resonance, so the remainder holds
the terms with no device of their own: the sense resistors (about +8 uS), the buffers' input
and the excess phase of the pairs.

| Term (uS per side) | Node | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| pair B drain gds | x | +24 | +30 | +20 |
| input pair gds | x | +21 | +27 | +18 |
| fixed load gds | x | +14 | +37 | +8 |
| steered load gds | x | +4 | +14 | +2 |
| NR load share gds (narrow) | x | +2 | +4 | +1 |
| NR pair gds (narrow) | x | +5 | +6 | +5 |
| loss element gm | x | +827 | +857 | +812 |
| loss element gds | x | +9 | +12 | +8 |
| negative resistor -gm (narrow) | x | -580 | -641 | -534 |
| pair A drain gds | y | +24 | +30 | +20 |
| fixed load gds | y | +5 | +14 | +3 |
| steered load gds | y | +2 | +8 | +1 |
| Untracked loss, listed devices | | +95 | +159 | +73 |
| Remainder, wide | | -185 | -191 | -184 |
| Remainder, narrow | | -182 | -186 | -180 |
| Total G_w, wide mode | | +745 | +837 | +709 |
| G_nr | | 580 | 641 | 534 |
| Net, narrow mode | | +176 | +211 | +184 |
| Trimmed code | | 15 | 23 | 7 |
| Tank capacitance (pF) | | 1.012 | 1.124 | 0.920 |
| Q_w | | 3.44 | 3.43 | 3.29 |
| Narrow bandwidth from G (MHz) | | 27.8 | 29.9 | 31.8 |
| Wide bandwidth from G (MHz) | | 117.3 | 118.5 | 122.6 |
| G_nr / G_w | | 0.777 | 0.767 | 0.753 |

Three things stand out. First, the untracked loss is 95 uS at tt, twice the plan's 40 uS, and it
more than doubles from ff_cold to ss_hot. Second, the negative remainder (about -185 uS) is
larger than the untracked loss, and it is nearly constant in uS, so in bandwidth terms it
follows 1/C. Third, the loss element's gm is not a fixed fraction of w0 C. It runs at 3.5 times
the gyrator's density, so against w0 C it falls where the trimmed current is high (ss_hot), and
that is what holds the net narrow conductance between 176 and 211 uS over the three corners.
For the plan this means that the replica of the output conductance is not needed at the
schematic level. The narrow bandwidth rests instead on the density of the loss element, which
the drawn core must keep.

## Crossings

The first crossing run covered only the ac figures of the first cut, all within their rows. Every
bench now runs at the four crossings on the drawn core, and `doc/crossings.md` holds that
record.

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

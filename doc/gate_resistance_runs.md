# Gate resistance runs

Made by `python3 -m records.gateres --jobs 3` on `build/extracted/danaif_core.spice`, with the gate resistance of `build/gds/danaif_core_gateres.json`.

The kit's MOS models carry no gate resistance and the extraction is C only, so the signed-off runs see ideal gates. Here we copy the extracted core and move the gate of every extracted finger of each listed device to a node of its own, fed from the gate net through one resistor of the scale times the device's computed value (scale 0 adds none). Each corner is trimmed again on its own netlist, and the ac and step benches run in narrow mode at codes 0, trimmed, 31, scales 0, 1, 2 and corners tt, ss_cold, ss_hot, ff_cold, ff_hot.

## Gate resistance

| Device | Gate | Drain, source | L (um) | Computed (ohm) |
|---|---|---|---:|---:|
| XMA1 | xp | yp, ta | 0.5 | 1.39 |
| XMA2 | xn | yn, ta | 0.5 | 1.37 |
| XMB1 | yp | xn, tb | 0.5 | 1.41 |
| XMB2 | yn | xp, tb | 0.5 | 1.4 |
| XML1 | xp | xp, tl | 0.5 | 7 |
| XML2 | xn | xn, tl | 0.5 | 6.91 |
| XMN1 | xn | xp, tn | 0.5 | 2.9 |
| XMN2 | xp | xn, tn | 0.5 | 2.9 |
| XMGX1 | xp | xp, vss | 4 | 4.12 |
| XMGX2 | xn | xp, vss | 4 | 4.25 |
| XMGX3 | xn | xn, vss | 4 | 4.12 |
| XMGX4 | xp | xn, vss | 4 | 4.25 |
| XMGY1 | yp | yp, vss | 4 | 4.16 |
| XMGY2 | yn | yp, vss | 4 | 4.31 |
| XMGY3 | yn | yn, vss | 4 | 4.16 |
| XMGY4 | yp | yn, vss | 4 | 4.31 |

## Narrow bandwidth and decay

| Corner | Scale | Code | bw_narrow (MHz) | Step decay |
|---|---:|---:|---:|---:|
| tt | 0 | 0 | 26.689 | 0.0132 |
| tt | 0 | 17 | 27.556 | 0.0134 |
| tt | 0 | 31 | 29.106 | 0.0106 |
| tt | 1 | 0 | 26.590 | 0.0134 |
| tt | 1 | 17 | 27.262 | 0.0140 |
| tt | 1 | 31 | 28.477 | 0.0116 |
| tt | 2 | 0 | 26.491 | 0.0136 |
| tt | 2 | 17 | 26.968 | 0.0146 |
| tt | 2 | 31 | 27.853 | 0.0127 |
| ss_cold | 0 | 0 | 30.201 | 0.0074 |
| ss_cold | 0 | 14 | 32.294 | 0.0069 |
| ss_cold | 0 | 31 | 39.929 | 0.0028 |
| ss_cold | 1 | 0 | 30.074 | 0.0076 |
| ss_cold | 1 | 14 | 31.985 | 0.0072 |
| ss_cold | 1 | 31 | 39.158 | 0.0030 |
| ss_cold | 2 | 0 | 29.947 | 0.0077 |
| ss_cold | 2 | 14 | 31.677 | 0.0075 |
| ss_cold | 2 | 31 | 38.384 | 0.0032 |
| ss_hot | 0 | 0 | 25.854 | 0.0168 |
| ss_hot | 0 | 23 | 34.241 | 0.0051 |
| ss_hot | 0 | 31 | 63.033 | 0.0033 |
| ss_hot | 1 | 0 | 25.783 | 0.0170 |
| ss_hot | 1 | 23 | 33.953 | 0.0053 |
| ss_hot | 1 | 31 | 62.612 | 0.0032 |
| ss_hot | 2 | 0 | 25.712 | 0.0172 |
| ss_hot | 2 | 23 | 33.666 | 0.0055 |
| ss_hot | 2 | 31 | 62.191 | 0.0032 |
| ff_cold | 0 | 0 | 29.965 | 0.0088 |
| ff_cold | 0 | 10 | 30.198 | 0.0091 |
| ff_cold | 0 | 31 | 22.582 | 0.0303 |
| ff_cold | 1 | 0 | 29.812 | 0.0091 |
| ff_cold | 1 | 10 | 29.899 | 0.0095 |
| ff_cold | 1 | 31 | 21.606 | 0.0355 |
| ff_cold | 2 | 0 | 29.659 | 0.0093 |
| ff_cold | 2 | 10 | 29.599 | 0.0099 |
| ff_cold | 2 | 31 | 20.586 | 0.0416 |
| ff_hot | 0 | 0 | 25.892 | 0.0149 |
| ff_hot | 0 | 18 | 25.274 | 0.0185 |
| ff_hot | 0 | 31 | 22.940 | 0.0256 |
| ff_hot | 1 | 0 | 25.805 | 0.0151 |
| ff_hot | 1 | 18 | 24.998 | 0.0194 |
| ff_hot | 1 | 31 | 22.364 | 0.0279 |
| ff_hot | 2 | 0 | 25.718 | 0.0153 |
| ff_hot | 2 | 18 | 24.722 | 0.0202 |
| ff_hot | 2 | 31 | 21.793 | 0.0305 |

## At the trimmed code

| Corner | Scale | Code | f0 (MHz) | bw_wide (MHz) | Gain narrow (dB) | Gain wide (dB) | Pushing (MHz) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 0 | 17 | 403.959 | 126.988 | 20.101 | 7.051 | 1.996 |
| tt | 1 | 17 | 403.941 | 126.684 | 20.194 | 7.072 | 1.994 |
| tt | 2 | 17 | 403.923 | 126.382 | 20.288 | 7.093 | 1.992 |
| ss_cold | 0 | 14 | 406.281 | 133.321 | 18.668 | 6.578 | 2.279 |
| ss_cold | 1 | 14 | 406.265 | 133.002 | 18.751 | 6.599 | 2.277 |
| ss_cold | 2 | 14 | 406.250 | 132.684 | 18.835 | 6.620 | 2.276 |
| ss_hot | 0 | 23 | 397.752 | 131.810 | 18.088 | 6.579 | 3.529 |
| ss_hot | 1 | 23 | 397.736 | 131.514 | 18.161 | 6.598 | 3.528 |
| ss_hot | 2 | 23 | 397.720 | 131.219 | 18.235 | 6.618 | 3.528 |
| ff_cold | 0 | 10 | 406.669 | 129.497 | 19.251 | 6.858 | 1.694 |
| ff_cold | 1 | 10 | 406.652 | 129.189 | 19.337 | 6.879 | 1.696 |
| ff_cold | 2 | 10 | 406.635 | 128.881 | 19.423 | 6.900 | 1.699 |
| ff_hot | 0 | 18 | 400.856 | 122.587 | 20.785 | 7.274 | 1.836 |
| ff_hot | 1 | 18 | 400.837 | 122.299 | 20.881 | 7.295 | 1.836 |
| ff_hot | 2 | 18 | 400.818 | 122.010 | 20.979 | 7.316 | 1.836 |

## Rules

Every row of the specification must hold with twice the computed gate resistance, the net loss at code 31 must keep its margin there, and the computed value itself must move the filter only a little. A missed rule is kept here with its figures.

| Rule | Verdict | Figures |
|---|---|---|
| f0_mhz at the trimmed code, scale 2: 393.47 to 409.53 MHz | met | 397.7 to 406.6 MHz |
| bw_narrow_mhz at the trimmed code, scale 2: 20 to 40 MHz | met | 24.72 to 33.67 MHz |
| bw_wide_mhz at the trimmed code, scale 2: at least 100 MHz | met | 122 to 132.7 MHz |
| gain_narrow_db at the trimmed code, scale 2: at least 3 dB | met | 18.23 to 20.98 dB |
| gain_wide_db at the trimmed code, scale 2: at least 3 dB | met | 6.618 to 7.316 dB |
| push_mhz at the trimmed code, scale 2: at most 4 MHz | met | 1.699 to 3.528 MHz |
| step decay at codes 0, trimmed and 31, scale 2: at most 0.5 | met | 0.003228 to 0.04161 |
| step decay at code 31, scale 2: at most 0.25 | met | 0.003228 to 0.04161 |
| narrow bandwidth at scale 1 against scale 0, at each code: moved at most 5% | met | -4.321 to -0.2744% |
| step decay at code 31 at scale 1 against scale 0: moved at most 0.05 | met | -1.992e-05 to 0.005194 |

The worst decay at code 31 with twice the computed value is 0.0416 (ff_cold).

## Printed output

```
gateres tt 0 0 bw_narrow_mhz=26.689 decay=0.0132
gateres tt 17 0 bw_narrow_mhz=27.556 decay=0.0134
gateres tt 17 0 f0_mhz=403.959 bw_wide_mhz=126.988 gain_narrow_db=20.101 gain_wide_db=7.051 push_mhz=1.996
gateres tt 31 0 bw_narrow_mhz=29.106 decay=0.0106
gateres tt 0 1 bw_narrow_mhz=26.590 decay=0.0134
gateres tt 17 1 bw_narrow_mhz=27.262 decay=0.0140
gateres tt 17 1 f0_mhz=403.941 bw_wide_mhz=126.684 gain_narrow_db=20.194 gain_wide_db=7.072 push_mhz=1.994
gateres tt 31 1 bw_narrow_mhz=28.477 decay=0.0116
gateres tt 0 2 bw_narrow_mhz=26.491 decay=0.0136
gateres tt 17 2 bw_narrow_mhz=26.968 decay=0.0146
gateres tt 17 2 f0_mhz=403.923 bw_wide_mhz=126.382 gain_narrow_db=20.288 gain_wide_db=7.093 push_mhz=1.992
gateres tt 31 2 bw_narrow_mhz=27.853 decay=0.0127
gateres ss_cold 0 0 bw_narrow_mhz=30.201 decay=0.0074
gateres ss_cold 14 0 bw_narrow_mhz=32.294 decay=0.0069
gateres ss_cold 14 0 f0_mhz=406.281 bw_wide_mhz=133.321 gain_narrow_db=18.668 gain_wide_db=6.578 push_mhz=2.279
gateres ss_cold 31 0 bw_narrow_mhz=39.929 decay=0.0028
gateres ss_cold 0 1 bw_narrow_mhz=30.074 decay=0.0076
gateres ss_cold 14 1 bw_narrow_mhz=31.985 decay=0.0072
gateres ss_cold 14 1 f0_mhz=406.265 bw_wide_mhz=133.002 gain_narrow_db=18.751 gain_wide_db=6.599 push_mhz=2.277
gateres ss_cold 31 1 bw_narrow_mhz=39.158 decay=0.0030
gateres ss_cold 0 2 bw_narrow_mhz=29.947 decay=0.0077
gateres ss_cold 14 2 bw_narrow_mhz=31.677 decay=0.0075
gateres ss_cold 14 2 f0_mhz=406.250 bw_wide_mhz=132.684 gain_narrow_db=18.835 gain_wide_db=6.620 push_mhz=2.276
gateres ss_cold 31 2 bw_narrow_mhz=38.384 decay=0.0032
gateres ss_hot 0 0 bw_narrow_mhz=25.854 decay=0.0168
gateres ss_hot 23 0 bw_narrow_mhz=34.241 decay=0.0051
gateres ss_hot 23 0 f0_mhz=397.752 bw_wide_mhz=131.810 gain_narrow_db=18.088 gain_wide_db=6.579 push_mhz=3.529
gateres ss_hot 31 0 bw_narrow_mhz=63.033 decay=0.0033
gateres ss_hot 0 1 bw_narrow_mhz=25.783 decay=0.0170
gateres ss_hot 23 1 bw_narrow_mhz=33.953 decay=0.0053
gateres ss_hot 23 1 f0_mhz=397.736 bw_wide_mhz=131.514 gain_narrow_db=18.161 gain_wide_db=6.598 push_mhz=3.528
gateres ss_hot 31 1 bw_narrow_mhz=62.612 decay=0.0032
gateres ss_hot 0 2 bw_narrow_mhz=25.712 decay=0.0172
gateres ss_hot 23 2 bw_narrow_mhz=33.666 decay=0.0055
gateres ss_hot 23 2 f0_mhz=397.720 bw_wide_mhz=131.219 gain_narrow_db=18.235 gain_wide_db=6.618 push_mhz=3.528
gateres ss_hot 31 2 bw_narrow_mhz=62.191 decay=0.0032
gateres ff_cold 0 0 bw_narrow_mhz=29.965 decay=0.0088
gateres ff_cold 10 0 bw_narrow_mhz=30.198 decay=0.0091
gateres ff_cold 10 0 f0_mhz=406.669 bw_wide_mhz=129.497 gain_narrow_db=19.251 gain_wide_db=6.858 push_mhz=1.694
gateres ff_cold 31 0 bw_narrow_mhz=22.582 decay=0.0303
gateres ff_cold 0 1 bw_narrow_mhz=29.812 decay=0.0091
gateres ff_cold 10 1 bw_narrow_mhz=29.899 decay=0.0095
gateres ff_cold 10 1 f0_mhz=406.652 bw_wide_mhz=129.189 gain_narrow_db=19.337 gain_wide_db=6.879 push_mhz=1.696
gateres ff_cold 31 1 bw_narrow_mhz=21.606 decay=0.0355
gateres ff_cold 0 2 bw_narrow_mhz=29.659 decay=0.0093
gateres ff_cold 10 2 bw_narrow_mhz=29.599 decay=0.0099
gateres ff_cold 10 2 f0_mhz=406.635 bw_wide_mhz=128.881 gain_narrow_db=19.423 gain_wide_db=6.900 push_mhz=1.699
gateres ff_cold 31 2 bw_narrow_mhz=20.586 decay=0.0416
gateres ff_hot 0 0 bw_narrow_mhz=25.892 decay=0.0149
gateres ff_hot 18 0 bw_narrow_mhz=25.274 decay=0.0185
gateres ff_hot 18 0 f0_mhz=400.856 bw_wide_mhz=122.587 gain_narrow_db=20.785 gain_wide_db=7.274 push_mhz=1.836
gateres ff_hot 31 0 bw_narrow_mhz=22.940 decay=0.0256
gateres ff_hot 0 1 bw_narrow_mhz=25.805 decay=0.0151
gateres ff_hot 18 1 bw_narrow_mhz=24.998 decay=0.0194
gateres ff_hot 18 1 f0_mhz=400.837 bw_wide_mhz=122.299 gain_narrow_db=20.881 gain_wide_db=7.295 push_mhz=1.836
gateres ff_hot 31 1 bw_narrow_mhz=22.364 decay=0.0279
gateres ff_hot 0 2 bw_narrow_mhz=25.718 decay=0.0153
gateres ff_hot 18 2 bw_narrow_mhz=24.722 decay=0.0202
gateres ff_hot 18 2 f0_mhz=400.818 bw_wide_mhz=122.010 gain_narrow_db=20.979 gain_wide_db=7.316 push_mhz=1.836
gateres ff_hot 31 2 bw_narrow_mhz=21.793 decay=0.0305
gateres rule f0_mhz at the trimmed code, scale 2: 393.47 to 409.53 MHz: met (397.7 to 406.6 MHz)
gateres rule bw_narrow_mhz at the trimmed code, scale 2: 20 to 40 MHz: met (24.72 to 33.67 MHz)
gateres rule bw_wide_mhz at the trimmed code, scale 2: at least 100 MHz: met (122 to 132.7 MHz)
gateres rule gain_narrow_db at the trimmed code, scale 2: at least 3 dB: met (18.23 to 20.98 dB)
gateres rule gain_wide_db at the trimmed code, scale 2: at least 3 dB: met (6.618 to 7.316 dB)
gateres rule push_mhz at the trimmed code, scale 2: at most 4 MHz: met (1.699 to 3.528 MHz)
gateres rule step decay at codes 0, trimmed and 31, scale 2: at most 0.5: met (0.003228 to 0.04161)
gateres rule step decay at code 31, scale 2: at most 0.25: met (0.003228 to 0.04161)
gateres rule narrow bandwidth at scale 1 against scale 0, at each code: moved at most 5%: met (-4.321 to -0.2744%)
gateres rule step decay at code 31 at scale 1 against scale 0: moved at most 0.05: met (-1.992e-05 to 0.005194)
gateres worst decay_code31 scale 2 = 0.0416 (ff_cold)
```

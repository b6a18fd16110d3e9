# Common mode under mismatch

Made by `python3 -m danaif.cmmismatch` on the drawn core extracted, outside CI. Each sample is a seeded
mismatch draw of the whole filter, judged against the start-up row (30 mV) and
the stability row (45 degrees).

| Corner | Seed | Start-up error (mV) | Least phase margin (deg) | Unity gain (MHz) |
|---|---|---|---|---|
| tt | 1 | 10.65 | 70.4 | 1.24 to 2.05 |
| tt | 2 | 6.15 | 72.0 | 1.33 to 1.90 |
| tt | 3 | 9.79 | 70.7 | 1.38 to 1.96 |
| tt | 4 | 11.49 | 71.2 | 1.29 to 1.84 |
| ss_cold | 1 | 15.41 | 75.8 | 1.02 to 1.75 |
| ss_cold | 2 | 7.97 | 77.2 | 0.98 to 1.60 |
| ss_cold | 3 | 5.72 | 75.9 | 1.05 to 1.69 |
| ss_cold | 4 | 8.36 | 76.2 | 1.02 to 1.59 |
| ff_hot | 1 | 16.28 | 66.0 | 1.39 to 2.27 |
| ff_hot | 2 | 12.18 | 68.1 | 1.73 to 2.25 |
| ff_hot | 3 | 14.50 | 66.9 | 1.55 to 2.16 |
| ff_hot | 4 | 16.13 | 67.9 | 1.50 to 2.10 |

# Common mode under mismatch

Made by `python3 -m danaif.cmmismatch` on the drawn core extracted, outside CI. Each sample is a seeded
mismatch draw of the whole filter, judged against the start-up row (30 mV) and
the stability row (45 degrees).

| Corner | Seed | Start-up error (mV) | Least phase margin (deg) | Unity gain (MHz) |
|---|---|---|---|---|
| tt | 1 | 16.53 | 71.5 | 1.34 to 2.02 |
| tt | 2 | 12.34 | 70.7 | 1.17 to 2.08 |
| tt | 3 | 11.86 | 72.3 | 1.20 to 1.85 |
| tt | 4 | 17.22 | 70.2 | 1.28 to 2.14 |
| ss_cold | 1 | 13.13 | 76.9 | 0.99 to 1.68 |
| ss_cold | 2 | 7.28 | 76.4 | 1.00 to 1.73 |
| ss_cold | 3 | 11.02 | 77.5 | 0.89 to 1.56 |
| ss_cold | 4 | 13.90 | 76.0 | 1.01 to 1.79 |
| ff_hot | 1 | 19.50 | 66.7 | 1.65 to 2.30 |
| ff_hot | 2 | 17.80 | 65.6 | 1.29 to 2.38 |
| ff_hot | 3 | 17.39 | 68.3 | 1.59 to 2.14 |
| ff_hot | 4 | 20.94 | 65.1 | 1.45 to 2.46 |

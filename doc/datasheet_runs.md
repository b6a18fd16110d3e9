# Datasheet runs

The datasheet plots in `doc/` are made by `make datasheet`, which runs `python3 -m danaif.datasheet` after `make startplot` (`doc/startup_ss_cold.png`) and `make layout-plot` (`doc/layout_core.png`). Every run simulates the drawn core from its C-only extraction (`make extract`), with the other blocks as schematics. Each corner and each mismatch sample is trimmed on its own to the code whose narrow-mode centre lies closest to 401.5 MHz.

## Frequency response (`ds_response.png`)

| Corner | Code | Mode | Centre (MHz) | Bandwidth (MHz) | Peak gain (dB) |
|---|---:|---|---:|---:|---:|
| tt | 17 | narrow | 397.4 | 24.0 | 21.67 |
| tt | 17 | wide | 404.1 | 127.4 | 7.41 |
| ss_cold | 14 | narrow | 395.8 | 27.9 | 20.32 |
| ss_cold | 14 | wide | 402.4 | 132.1 | 7.01 |
| ss_hot | 24 | narrow | 398.6 | 28.2 | 20.28 |
| ss_hot | 24 | wide | 405.2 | 130.4 | 7.18 |
| ff_cold | 10 | narrow | 404.8 | 26.6 | 20.86 |
| ff_cold | 10 | wide | 412.4 | 133.4 | 7.09 |
| ff_hot | 18 | narrow | 395.9 | 23.3 | 22.10 |
| ff_hot | 18 | wide | 402.8 | 124.9 | 7.72 |

## Trim law (`ds_trim_law.png`)

| Corner | Code 0 (MHz) | Code 31 (MHz) | Largest step (%) | Nearest code | Centre there (MHz) |
|---|---:|---:|---:|---:|---:|
| tt | 233.5 | 573.1 | 3.34 | 17 | 397.4 |
| ss_cold | 254.9 | 624.2 | 3.39 | 14 | 395.8 |
| ss_hot | 194.6 | 470.9 | 3.35 | 24 | 398.6 |
| ff_cold | 291.7 | 732.6 | 3.42 | 10 | 404.8 |
| ff_hot | 223.8 | 557.0 | 3.43 | 18 | 395.9 |

## Step response (`ds_step.png`)

| Corner | Code | Peak output (mV) | Decay ratio |
|---|---:|---:|---:|
| tt | 17 | 14.10 | 0.0232 |

## Supply rejection under mismatch (`ds_psrr.png`)

| Seed | Code | Centre (MHz) | Narrow bandwidth (MHz) | Least rejection (dB) | At sweep point (MHz) |
|---:|---:|---:|---:|---:|---:|
| 1 | 18 | 407.0 | 23.0 | 44.70 | 398.1 |
| 2 | 17 | 397.2 | 24.2 | 47.54 | 398.1 |
| 3 | 16 | 396.4 | 23.9 | 41.95 | 398.1 |
| 4 | 18 | 399.7 | 24.2 | 38.78 | 398.1 |
| 5 | 19 | 403.9 | 23.4 | 43.75 | 398.1 |
| 6 | 18 | 403.7 | 22.5 | 36.55 | 398.1 |

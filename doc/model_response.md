# Narrow-mode response through the model

Made by `python3 -m danaif.modelrecord response --extracted --doc doc/model_response.md --plot doc/model_response.png`. Block runs on the drawn core from `make extract`, the other blocks from `spice/`, set the model's parameters at each point, and the model runs in ngspice through build/model/danaif_bpf.osdi.

## Narrow-mode response, 100 MHz to 1 GHz

| Corner | Code | f0 transistors (MHz) | f0 model (MHz) | bw transistors (MHz) | bw model (MHz) | gain transistors (dB) | gain model (dB) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 17 | 397.37 | 397.34 | 24.03 | 23.80 | 21.67 | 21.76 |
| ss_cold | 14 | 395.84 | 395.81 | 27.88 | 27.65 | 20.32 | 20.39 |
| ss_hot | 24 | 398.64 | 398.61 | 28.22 | 27.96 | 20.28 | 20.36 |
| ff_cold | 10 | 404.80 | 404.77 | 26.58 | 26.37 | 20.86 | 20.93 |
| ff_hot | 18 | 395.87 | 395.83 | 23.33 | 23.09 | 22.10 | 22.20 |

## Selectivity at the band edges

Gain at 400 and 403 MHz against the peak.

| Corner | 400 MHz transistors (dB) | 400 MHz model (dB) | 403 MHz transistors (dB) | 403 MHz model (dB) |
|---|---:|---:|---:|---:|
| tt | -0.33 | -0.34 | -0.87 | -0.89 |
| ss_cold | -0.44 | -0.45 | -1.00 | -1.02 |
| ss_hot | -0.14 | -0.15 | -0.40 | -0.41 |
| ff_cold | -0.62 | -0.63 | -0.10 | -0.10 |
| ff_hot | -0.60 | -0.61 | -1.36 | -1.39 |

## Supply

The supply is stepped by 100 mV inside 1.62 to 1.98 V, and the centre moves through the model's pushing term. The ripple columns are the model's transfer from an ac source on vdd to the outputs at the centre.

| Corner | vdd (V) | f0 transistors (MHz) | f0 model (MHz) | ripple to output, differential (V/V) | ripple to output, common mode (V/V) |
|---|---:|---:|---:|---:|---:|
| tt | 1.70 | 395.45 | 395.49 | 0.00246 | 0.306 |
| tt | 1.90 | 398.95 | 399.01 | 0.00246 | 0.306 |
| ss_cold | 1.72 | 397.89 | 397.87 | 0.00185 | 0.284 |
| ss_hot | 1.72 | 401.23 | 401.22 | 0.00202 | 0.316 |
| ff_cold | 1.88 | 403.21 | 403.18 | 0.00249 | 0.289 |
| ff_hot | 1.88 | 394.18 | 394.13 | 0.00287 | 0.314 |

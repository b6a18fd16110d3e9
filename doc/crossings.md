# Crossings

Made by `python3 -m danaif.crossings --extracted` on the drawn core extracted, outside CI. Each bench runs once at each crossing
with the limits of its rows. Points: ss_cold_1v98 (ss, 1.98 V, -40 C, passives high), ff_hot_1v62 (ff, 1.62 V, 85 C, passives low), ss_hot_passives_low (ss, 1.62 V, 85 C, passives low), ff_cold_passives_high (ff, 1.98 V, -40 C, passives high).

## ac

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | trim_code 14, f0_mhz 402.271, bw_narrow_mhz 24.7137, bw_wide_mhz 132.203, gain_narrow_db 21.6291, gain_wide_db 7.2941, push_mhz 1.5715 |
| ff_hot_1v62 | trim_code 19, f0_mhz 400.339, bw_narrow_mhz 27.8909, bw_wide_mhz 129.128, gain_narrow_db 20.3605, gain_wide_db 7.2533, push_mhz 2.1847 |
| ss_hot_passives_low | trim_code 20, f0_mhz 400.993, bw_narrow_mhz 25.9615, bw_wide_mhz 125.587, gain_narrow_db 20.5966, gain_wide_db 7.1037, push_mhz 2.5073 |
| ff_cold_passives_high | trim_code 13, f0_mhz 395.566, bw_narrow_mhz 27.2303, bw_wide_mhz 135.141, gain_narrow_db 21.2647, gain_wide_db 7.719, push_mhz 1.4889 |

## step

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | trim_code 14, decay_trim 0.0197, decay_code0 0.01617, decay_code31 0.05536 |
| ff_hot_1v62 | trim_code 19, decay_trim 0.01237, decay_code0 0.01723, decay_code31 0.00704 |
| ss_hot_passives_low | trim_code 20, decay_trim 0.01671, decay_code0 0.02232, decay_code31 0.00615 |
| ff_cold_passives_high | trim_code 13, decay_trim 0.01342, decay_code0 0.01314, decay_code31 0.04428 |

## cmfb

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | pm_deg 75.46, unity gain 1.19 to 1.80 MHz |
| ff_hot_1v62 | pm_deg 67.42, unity gain 1.50 to 2.25 MHz |
| ss_hot_passives_low | pm_deg 64.75, unity gain 1.55 to 2.54 MHz |
| ff_cold_passives_high | pm_deg 77.08, unity gain 1.04 to 1.60 MHz |

## startup

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | error_mv 6.66498 |
| ff_hot_1v62 | error_mv 11.8704 |
| ss_hot_passives_low | error_mv 9.81771 |
| ff_cold_passives_high | error_mv 8.24454 |

## bias

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | span 4.05, step_max_pct 4.919, law_err_max_pct 2.34, x_load_err_max_pct 7.729, push_max_pct 0.116, vcm_ref_min 1.034, vcm_ref_max 1.16, tail_margin_min 0.1095, out of the block bench's own limits in law |
| ff_hot_1v62 | span 4.046, step_max_pct 4.791, law_err_max_pct 0.4176, x_load_err_max_pct 4.856, push_max_pct 0.134, vcm_ref_min 1.019, vcm_ref_max 1.163, tail_margin_min 0.1082 |
| ss_hot_passives_low | span 4.027, step_max_pct 4.884, law_err_max_pct 0.9429, x_load_err_max_pct 7.097, push_max_pct 0.1316, vcm_ref_min 1.072, vcm_ref_max 1.224, tail_margin_min 0.1228 |
| ff_cold_passives_high | span 4.083, step_max_pct 4.815, law_err_max_pct 2.62, x_load_err_max_pct 5.245, push_max_pct 0.1351, vcm_ref_min 0.9861, vcm_ref_max 1.096, tail_margin_min 0.08831, out of the block bench's own limits in law, vcm_ref |

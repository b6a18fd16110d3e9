# Crossings

Made by `python3 -m records.crossings --extracted --jobs 3` on the drawn core extracted, outside CI. Each bench runs once at each crossing
with the limits of its rows. Points: ss_cold_1v98 (ss, 1.98 V, -40 C, passives high), ff_hot_1v62 (ff, 1.62 V, 85 C, passives low), ss_hot_passives_low (ss, 1.62 V, 85 C, passives low), ff_cold_passives_high (ff, 1.98 V, -40 C, passives high).

## ac

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | trim_code 13, f0_mhz 401.539, bw_narrow_mhz 29.1916, bw_wide_mhz 129.964, gain_narrow_db 19.5938, gain_wide_db 6.8572, push_mhz 1.8483 |
| ff_hot_1v62 | trim_code 19, f0_mhz 404.62, bw_narrow_mhz 30.7113, bw_wide_mhz 127.914, gain_narrow_db 18.9867, gain_wide_db 6.8041, push_mhz 2.5246 |
| ss_hot_passives_low | trim_code 20, f0_mhz 398.406, bw_narrow_mhz 30.0463, bw_wide_mhz 124.115, gain_narrow_db 18.7333, gain_wide_db 6.6188, push_mhz 3.185 |
| ff_cold_passives_high | trim_code 12, f0_mhz 398.88, bw_narrow_mhz 31.7136, bw_wide_mhz 133.348, gain_narrow_db 19.1959, gain_wide_db 6.9633, push_mhz 1.5015 |

## step

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | trim_code 13, decay_trim 0.0099, decay_code0 0.00899, decay_code31 0.01844 |
| ff_hot_1v62 | trim_code 19, decay_trim 0.00859, decay_code0 0.01358, decay_code31 0.00259 |
| ss_hot_passives_low | trim_code 20, decay_trim 0.00877, decay_code0 0.01546, decay_code31 0.00251 |
| ff_cold_passives_high | trim_code 12, decay_trim 0.00664, decay_code0 0.00798, decay_code31 0.01364 |

## cmfb

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | pm_deg 78.05, unity gain 1.06 to 1.53 MHz |
| ff_hot_1v62 | pm_deg 70.31, unity gain 1.40 to 1.97 MHz |
| ss_hot_passives_low | pm_deg 67.63, unity gain 1.32 to 2.26 MHz |
| ff_cold_passives_high | pm_deg 79.8, unity gain 0.93 to 1.30 MHz |

## startup

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | error_mv 8.74301 |
| ff_hot_1v62 | error_mv 13.3839 |
| ss_hot_passives_low | error_mv 11.1131 |
| ff_cold_passives_high | error_mv 10.744 |

## bias

| Crossing | Figures |
|---|---|
| ss_cold_1v98 | span 3.995, step_max_pct 4.88, law_err_max_pct 1.772, x_load_err_max_pct 9.502, push_max_pct 0.1434, vcm_ref_min 1.067, vcm_ref_max 1.261, tail_margin_min 0.1716, out of the block bench's own limits in probes |
| ff_hot_1v62 | span 3.999, step_max_pct 4.769, law_err_max_pct 1.93, x_load_err_max_pct 6.167, push_max_pct 0.1321, vcm_ref_min 1.052, vcm_ref_max 1.255, tail_margin_min 0.1834 |
| ss_hot_passives_low | span 3.99, step_max_pct 4.849, law_err_max_pct 2.28, x_load_err_max_pct 8.138, push_max_pct 0.1313, vcm_ref_min 1.103, vcm_ref_max 1.309, tail_margin_min 0.1944, out of the block bench's own limits in law, vcm_ref |
| ff_cold_passives_high | span 4.001, step_max_pct 4.771, law_err_max_pct 1.791, x_load_err_max_pct 7.512, push_max_pct 0.1343, vcm_ref_min 1.02, vcm_ref_max 1.214, tail_margin_min 0.1623, out of the block bench's own limits in probes |

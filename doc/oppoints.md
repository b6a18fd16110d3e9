# Operating points

Made by `python3 -m records.oppoints` on the drawn core extracted (`build/extracted/danaif_core.spice`), the other blocks from `spice/`.

The bias of `danaif` holds several loops, so we search the whole filter for a second operating point, first at DC over the whole supply and then in time, from many starts, at the ends of the supply range (1.62 and 1.98 V). Every run is in narrow mode. Wide mode, mismatch and starts with `iref` open are not covered.

dev_mv is the largest distance of `nbias`, `vcm_ref`, `pbias_x`, `pbias_y` and the x and y common modes from the normal point, and idd_pct the supply current's distance from it in percent. The normal point of a corner, supply and code is where a 1 us supply ramp from rest ends once settled, not an `.op`, which can itself be the second state. On the DC lines the distance is taken over every traced node (the forced nodes, `xdut.nbias`, `xdut.vcm_ref`, `xdut.pbias_x`, `xdut.pbias_y`, `xdut.ctlx`, `xdut.ctly`, `xdut.xbias.ref_gate`, `xdut.xbias.pcas`, `xdut.xbias.p3`, `xdut.xbias.n4`, `xdut.xbias.p5`, `xdut.xbias.ncas`, `xdut.xbias.nu`, `xdut.xbias.pv`, `xdut.xbias.rcas`, `xdut.xcmx.amp`, `xdut.xcmy.amp`, and both common modes). A figure over 10 mV is a second state.

## DC

At every corner and trim code the supply is swept from 0 to 1.98 V and back, and the two sweeps are compared at equal supply. ngspice's `dc` command cannot do this, because under the kit's hsa behaviour it solves every point from a fresh operating point, as HSPICE does. The sweep is therefore a transient in which each half lasts 1000 s, in steps of about 1 s (2 mV of supply) with backward Euler and the truncation-error control turned off. The capacitors then carry no current to speak of, and every point is the DC solution continued from the one before it. A sweep's line is given at its top, 1.98 V. Its dev_mv is the largest difference of the two sweeps, counted only where it exceeds what a shift of one supply step along the other sweep explains, so that a steep edge common to both is not taken for two states, and its idd_pct is taken over the current at the top.

At 1.62, 1.8 and 1.98 V the operating point is found once by gmin stepping alone (`optran 0 1 0 0 1u 0`) and once by source stepping alone (`optran 0 0 1 0 1u 0`). The first three fields of `optran` turn off the initial iteration and the other method, and the zero step turns off the transient operating point that ngspice 45 would otherwise fall back on. The log of each point must show that its own method converged and that no other was tried. Each point is compared with the up sweep at its supply (lines gmin and source) and with the other method (gmin_source).

| Corner | Codes | Sweep (mV) | Sweep from 1.62 V (mV) | gmin against sweep (mV) | source against sweep (mV) | gmin against source (mV) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 32 | 656.30 | 0.00 | 0.00 | 0.01 (41 failed) | 0.03 (41 failed) |
| ss_cold | 32 | 825.84 | 0.00 | 0.00 | 0.01 (73 failed) | 0.02 (73 failed) |
| ss_hot | 32 | 1.23 | 0.00 | 0.00 | 0.01 | 0.03 |
| ff_cold | 32 | 726.66 | 0.00 | 0.00 | 0.00 (86 failed) | 0.00 (86 failed) |
| ff_hot | 32 | 0.49 | 0.00 | 0.00 | 0.01 | 0.03 |

Below 1.62 V the up and down sweeps differ at these corners and codes. The band is the supply over which the node that differs most sits apart, over all the codes listed.

| Corner | Codes | Band of supply (V) | Nodes over 10 mV | Largest (mV) |
|---|---:|---|---|---:|
| tt | 25 | 0.877 to 1.184 | cm_x, cm_y, ctlx, ctly, amp_y | 656 (amp_y) |
| ss_cold | 32 | 0.608 to 1.312 | cm_x, cm_y, ctlx, ctly, amp_y | 826 (amp_y) |
| ff_cold | 32 | 1.027 to 1.297 | cm_x, cm_y, ctlx, ctly, nu, amp_y | 727 (amp_y) |

Source stepping alone did not converge at these points. ngspice steps every source together, the supply and `iref` alike, and the supply at which it stopped is given (the source factor times the supply).

| Corner | Points | Stopped at (V) |
|---|---:|---|
| tt | 41 of 96 | 0.049 to 1.188 |
| ss_cold | 73 of 96 | 0.369 to 1.312 |
| ff_cold | 86 of 96 | 0.038 to 1.292 |

## Starts

At 1.62 and 1.98 V and codes 0 and 31, every start must end at the normal point. The starts are supply ramps from rest of 10 ns, 1 us and 100 us, and starts at full supply with one forced node, or all of them, held by `.ic` (without `uic`) at 0 V or at the supply. A forced node more than 1 mV from its value at t = 0 fails the run, because ngspice only warns about an `.ic` on a node that it cannot find. At ss_cold and ff_hot the supply also droops to 1.2 V for 1 us, with 10 ns edges, once the filter has settled. Every transient runs 6 us past its last event under ngspice's truncation-error control (Gear, maximum step 20 ns), and its last 1 us must hold the six figure nodes within 1 mV and the supply current within 0.1%.

| Corner | Supply (V) | Code | Ramps (mV) | Forced (mV) | Worst forced start | Droop (mV) |
|---|---:|---:|---:|---:|---|---:|
| tt | 1.62 | 0 | 0.00 | 0.01 | force_pcas_low |  |
| tt | 1.62 | 31 | 0.00 | 0.00 | force_nbias_low |  |
| tt | 1.98 | 0 | 0.00 | 0.01 | force_pcas_low |  |
| tt | 1.98 | 31 | 0.00 | 0.00 | force_nbias_low |  |
| ss_cold | 1.62 | 0 | 0.00 | 0.00 | force_p3_high | 0.00 |
| ss_cold | 1.62 | 31 | 0.00 | 0.00 | force_nbias_low | 0.00 |
| ss_cold | 1.98 | 0 | 0.00 | 0.00 | force_pcas_low | 0.00 |
| ss_cold | 1.98 | 31 | 0.00 | 0.00 | force_vcm_ref_high | 0.00 |
| ss_hot | 1.62 | 0 | 0.00 | 0.01 | force_pcas_low |  |
| ss_hot | 1.62 | 31 | 0.00 | 0.00 | force_nbias_low |  |
| ss_hot | 1.98 | 0 | 0.01 | 0.01 | force_pcas_low |  |
| ss_hot | 1.98 | 31 | 0.00 | 0.00 | force_nbias_low |  |
| ff_cold | 1.62 | 0 | 0.00 | 0.00 | force_pcas_low |  |
| ff_cold | 1.62 | 31 | 0.00 | 0.00 | force_nbias_low |  |
| ff_cold | 1.98 | 0 | 0.00 | 0.00 | force_pcas_low |  |
| ff_cold | 1.98 | 31 | 0.00 | 0.00 | force_nbias_low |  |
| ff_hot | 1.62 | 0 | 0.00 | 0.01 | force_pcas_low | 0.00 |
| ff_hot | 1.62 | 31 | 0.00 | 0.00 | force_nbias_low | 0.00 |
| ff_hot | 1.98 | 0 | 0.00 | 0.01 | force_pcas_low | 0.00 |
| ff_hot | 1.98 | 31 | 0.00 | 0.00 | force_nbias_low | 0.00 |

## Code changes

The code is changed on the running filter at 5 us, each pin driven through its 1 kohm with the bits 50 ns apart, MSB first or LSB first for 0 to 31 and back, and for 15 to 16 either through 31 (trim4 first) or through 0 (trim4 last). The end is compared with the normal point of the new code.

| Corner | Supply (V) | 0 to 31, msb first (mV) | 0 to 31, lsb first (mV) | 31 to 0, msb first (mV) | 31 to 0, lsb first (mV) | 15 to 16, via31 (mV) | 15 to 16, via0 (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 1.62 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| tt | 1.98 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ss_cold | 1.62 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ss_cold | 1.98 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ss_hot | 1.62 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ss_hot | 1.98 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ff_cold | 1.62 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ff_cold | 1.98 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ff_hot | 1.62 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ff_hot | 1.98 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

## Second states

Inside the supply range of 1.62 to 1.98 V no run ends more than 10 mV from the point it is compared with.

400 runs failed, so the last printed line quotes no worst figure. Of the runs that completed, the worst is 825.84 mV (`oppoints ss_cold 1.98 31 sweep dev_mv=825.84 idd_pct=14.607`), and from 1.62 V up it is 0.03 mV (`oppoints ff_hot 1.62 1 gmin_source dev_mv=0.03 idd_pct=0.000`).

## Run time

The record took 24.1 min of wall time on 4 workers and 96.2 min of CPU time, 95.9 min of it in ngspice. The DC run of a corner took 333 to 687 s. A transient took 2.3 to 18.5 s.

## Failed runs

- oppoints tt 1.98 0 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 0 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 1 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 1 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 2 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 2 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 3 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 3 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 4 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 4 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 5 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 5 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 6 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 6 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 7 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 7 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 8 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 8 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 9 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 9 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 10 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 10 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 11 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 11 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 12 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 12 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.8 13 source failed: source stepping did not converge, stopped at 1.139 V of supply
- oppoints tt 1.8 13 gmin_source failed: source stepping did not converge, stopped at 1.139 V of supply
- oppoints tt 1.98 13 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 13 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 14 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 14 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 15 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 15 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 16 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 16 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.62 17 source failed: source stepping did not converge, stopped at 1.158 V of supply
- oppoints tt 1.62 17 gmin_source failed: source stepping did not converge, stopped at 1.158 V of supply
- oppoints tt 1.98 17 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 17 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.62 18 source failed: source stepping did not converge, stopped at 1.161 V of supply
- oppoints tt 1.62 18 gmin_source failed: source stepping did not converge, stopped at 1.161 V of supply
- oppoints tt 1.98 18 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 18 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 19 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 19 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 20 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 20 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.62 21 source failed: source stepping did not converge, stopped at 1.170 V of supply
- oppoints tt 1.62 21 gmin_source failed: source stepping did not converge, stopped at 1.170 V of supply
- oppoints tt 1.98 21 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 21 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.62 22 source failed: source stepping did not converge, stopped at 1.173 V of supply
- oppoints tt 1.62 22 gmin_source failed: source stepping did not converge, stopped at 1.173 V of supply
- oppoints tt 1.8 22 source failed: source stepping did not converge, stopped at 1.174 V of supply
- oppoints tt 1.8 22 gmin_source failed: source stepping did not converge, stopped at 1.174 V of supply
- oppoints tt 1.98 22 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 22 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 23 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 23 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 24 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 24 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.62 25 source failed: source stepping did not converge, stopped at 1.182 V of supply
- oppoints tt 1.62 25 gmin_source failed: source stepping did not converge, stopped at 1.182 V of supply
- oppoints tt 1.98 25 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 25 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.62 26 source failed: source stepping did not converge, stopped at 1.184 V of supply
- oppoints tt 1.62 26 gmin_source failed: source stepping did not converge, stopped at 1.184 V of supply
- oppoints tt 1.98 26 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 26 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 27 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 27 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.62 28 source failed: source stepping did not converge, stopped at 1.188 V of supply
- oppoints tt 1.62 28 gmin_source failed: source stepping did not converge, stopped at 1.188 V of supply
- oppoints tt 1.98 28 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 28 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 29 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 29 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 30 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 30 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 31 source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints tt 1.98 31 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
- oppoints ss_cold 1.8 0 source failed: source stepping did not converge, stopped at 1.208 V of supply
- oppoints ss_cold 1.8 0 gmin_source failed: source stepping did not converge, stopped at 1.208 V of supply
- oppoints ss_cold 1.8 2 source failed: source stepping did not converge, stopped at 1.215 V of supply
- oppoints ss_cold 1.8 2 gmin_source failed: source stepping did not converge, stopped at 1.215 V of supply
- oppoints ss_cold 1.8 3 source failed: source stepping did not converge, stopped at 1.218 V of supply
- oppoints ss_cold 1.8 3 gmin_source failed: source stepping did not converge, stopped at 1.218 V of supply
- oppoints ss_cold 1.98 3 source failed: source stepping did not converge, stopped at 1.213 V of supply
- oppoints ss_cold 1.98 3 gmin_source failed: source stepping did not converge, stopped at 1.213 V of supply
- oppoints ss_cold 1.8 4 source failed: source stepping did not converge, stopped at 1.222 V of supply
- oppoints ss_cold 1.8 4 gmin_source failed: source stepping did not converge, stopped at 1.222 V of supply
- oppoints ss_cold 1.98 5 source failed: source stepping did not converge, stopped at 1.221 V of supply
- oppoints ss_cold 1.98 5 gmin_source failed: source stepping did not converge, stopped at 1.221 V of supply
- oppoints ss_cold 1.62 6 source failed: source stepping did not converge, stopped at 1.235 V of supply
- oppoints ss_cold 1.62 6 gmin_source failed: source stepping did not converge, stopped at 1.235 V of supply
- oppoints ss_cold 1.8 7 source failed: source stepping did not converge, stopped at 1.233 V of supply
- oppoints ss_cold 1.8 7 gmin_source failed: source stepping did not converge, stopped at 1.233 V of supply
- oppoints ss_cold 1.62 8 source failed: source stepping did not converge, stopped at 1.242 V of supply
- oppoints ss_cold 1.62 8 gmin_source failed: source stepping did not converge, stopped at 1.242 V of supply
- oppoints ss_cold 1.8 8 source failed: source stepping did not converge, stopped at 1.237 V of supply
- oppoints ss_cold 1.8 8 gmin_source failed: source stepping did not converge, stopped at 1.237 V of supply
- oppoints ss_cold 1.98 8 source failed: source stepping did not converge, stopped at 1.232 V of supply
- oppoints ss_cold 1.98 8 gmin_source failed: source stepping did not converge, stopped at 1.232 V of supply
- oppoints ss_cold 1.62 9 source failed: source stepping did not converge, stopped at 1.246 V of supply
- oppoints ss_cold 1.62 9 gmin_source failed: source stepping did not converge, stopped at 1.246 V of supply
- oppoints ss_cold 1.8 11 source failed: source stepping did not converge, stopped at 1.248 V of supply
- oppoints ss_cold 1.8 11 gmin_source failed: source stepping did not converge, stopped at 1.248 V of supply
- oppoints ss_cold 1.98 11 source failed: source stepping did not converge, stopped at 1.243 V of supply
- oppoints ss_cold 1.98 11 gmin_source failed: source stepping did not converge, stopped at 1.243 V of supply
- oppoints ss_cold 1.62 12 source failed: source stepping did not converge, stopped at 1.256 V of supply
- oppoints ss_cold 1.62 12 gmin_source failed: source stepping did not converge, stopped at 1.256 V of supply
- oppoints ss_cold 1.8 12 source failed: source stepping did not converge, stopped at 1.251 V of supply
- oppoints ss_cold 1.8 12 gmin_source failed: source stepping did not converge, stopped at 1.251 V of supply
- oppoints ss_cold 1.98 12 source failed: source stepping did not converge, stopped at 1.246 V of supply
- oppoints ss_cold 1.98 12 gmin_source failed: source stepping did not converge, stopped at 1.246 V of supply
- oppoints ss_cold 1.8 13 source failed: source stepping did not converge, stopped at 1.255 V of supply
- oppoints ss_cold 1.8 13 gmin_source failed: source stepping did not converge, stopped at 1.255 V of supply
- oppoints ss_cold 1.98 13 source failed: source stepping did not converge, stopped at 1.250 V of supply
- oppoints ss_cold 1.98 13 gmin_source failed: source stepping did not converge, stopped at 1.250 V of supply
- oppoints ss_cold 1.62 14 source failed: source stepping did not converge, stopped at 1.263 V of supply
- oppoints ss_cold 1.62 14 gmin_source failed: source stepping did not converge, stopped at 1.263 V of supply
- oppoints ss_cold 1.8 14 source failed: source stepping did not converge, stopped at 1.258 V of supply
- oppoints ss_cold 1.8 14 gmin_source failed: source stepping did not converge, stopped at 1.258 V of supply
- oppoints ss_cold 1.98 14 source failed: source stepping did not converge, stopped at 1.254 V of supply
- oppoints ss_cold 1.98 14 gmin_source failed: source stepping did not converge, stopped at 1.254 V of supply
- oppoints ss_cold 1.62 15 source failed: source stepping did not converge, stopped at 1.266 V of supply
- oppoints ss_cold 1.62 15 gmin_source failed: source stepping did not converge, stopped at 1.266 V of supply
- oppoints ss_cold 1.8 15 source failed: source stepping did not converge, stopped at 1.262 V of supply
- oppoints ss_cold 1.8 15 gmin_source failed: source stepping did not converge, stopped at 1.262 V of supply
- oppoints ss_cold 1.98 15 source failed: source stepping did not converge, stopped at 1.257 V of supply
- oppoints ss_cold 1.98 15 gmin_source failed: source stepping did not converge, stopped at 1.257 V of supply
- oppoints ss_cold 1.62 16 source failed: source stepping did not converge, stopped at 1.270 V of supply
- oppoints ss_cold 1.62 16 gmin_source failed: source stepping did not converge, stopped at 1.270 V of supply
- oppoints ss_cold 1.8 16 source failed: source stepping did not converge, stopped at 1.265 V of supply
- oppoints ss_cold 1.8 16 gmin_source failed: source stepping did not converge, stopped at 1.265 V of supply
- oppoints ss_cold 1.98 16 source failed: source stepping did not converge, stopped at 1.261 V of supply
- oppoints ss_cold 1.98 16 gmin_source failed: source stepping did not converge, stopped at 1.261 V of supply
- oppoints ss_cold 1.62 17 source failed: source stepping did not converge, stopped at 1.273 V of supply
- oppoints ss_cold 1.62 17 gmin_source failed: source stepping did not converge, stopped at 1.273 V of supply
- oppoints ss_cold 1.8 17 source failed: source stepping did not converge, stopped at 0.369 V of supply
- oppoints ss_cold 1.8 17 gmin_source failed: source stepping did not converge, stopped at 0.369 V of supply
- oppoints ss_cold 1.98 17 source failed: source stepping did not converge, stopped at 1.264 V of supply
- oppoints ss_cold 1.98 17 gmin_source failed: source stepping did not converge, stopped at 1.264 V of supply
- oppoints ss_cold 1.62 18 source failed: source stepping did not converge, stopped at 1.276 V of supply
- oppoints ss_cold 1.62 18 gmin_source failed: source stepping did not converge, stopped at 1.276 V of supply
- oppoints ss_cold 1.8 18 source failed: source stepping did not converge, stopped at 1.272 V of supply
- oppoints ss_cold 1.8 18 gmin_source failed: source stepping did not converge, stopped at 1.272 V of supply
- oppoints ss_cold 1.98 18 source failed: source stepping did not converge, stopped at 1.268 V of supply
- oppoints ss_cold 1.98 18 gmin_source failed: source stepping did not converge, stopped at 1.268 V of supply
- oppoints ss_cold 1.62 19 source failed: source stepping did not converge, stopped at 1.279 V of supply
- oppoints ss_cold 1.62 19 gmin_source failed: source stepping did not converge, stopped at 1.279 V of supply
- oppoints ss_cold 1.8 19 source failed: source stepping did not converge, stopped at 1.275 V of supply
- oppoints ss_cold 1.8 19 gmin_source failed: source stepping did not converge, stopped at 1.275 V of supply
- oppoints ss_cold 1.98 19 source failed: source stepping did not converge, stopped at 1.271 V of supply
- oppoints ss_cold 1.98 19 gmin_source failed: source stepping did not converge, stopped at 1.271 V of supply
- oppoints ss_cold 1.62 20 source failed: source stepping did not converge, stopped at 1.283 V of supply
- oppoints ss_cold 1.62 20 gmin_source failed: source stepping did not converge, stopped at 1.283 V of supply
- oppoints ss_cold 1.8 20 source failed: source stepping did not converge, stopped at 1.279 V of supply
- oppoints ss_cold 1.8 20 gmin_source failed: source stepping did not converge, stopped at 1.279 V of supply
- oppoints ss_cold 1.98 20 source failed: source stepping did not converge, stopped at 1.275 V of supply
- oppoints ss_cold 1.98 20 gmin_source failed: source stepping did not converge, stopped at 1.275 V of supply
- oppoints ss_cold 1.62 21 source failed: source stepping did not converge, stopped at 1.286 V of supply
- oppoints ss_cold 1.62 21 gmin_source failed: source stepping did not converge, stopped at 1.286 V of supply
- oppoints ss_cold 1.8 21 source failed: source stepping did not converge, stopped at 1.282 V of supply
- oppoints ss_cold 1.8 21 gmin_source failed: source stepping did not converge, stopped at 1.282 V of supply
- oppoints ss_cold 1.98 21 source failed: source stepping did not converge, stopped at 1.278 V of supply
- oppoints ss_cold 1.98 21 gmin_source failed: source stepping did not converge, stopped at 1.278 V of supply
- oppoints ss_cold 1.62 22 source failed: source stepping did not converge, stopped at 1.289 V of supply
- oppoints ss_cold 1.62 22 gmin_source failed: source stepping did not converge, stopped at 1.289 V of supply
- oppoints ss_cold 1.8 22 source failed: source stepping did not converge, stopped at 1.285 V of supply
- oppoints ss_cold 1.8 22 gmin_source failed: source stepping did not converge, stopped at 1.285 V of supply
- oppoints ss_cold 1.98 22 source failed: source stepping did not converge, stopped at 1.281 V of supply
- oppoints ss_cold 1.98 22 gmin_source failed: source stepping did not converge, stopped at 1.281 V of supply
- oppoints ss_cold 1.62 23 source failed: source stepping did not converge, stopped at 1.292 V of supply
- oppoints ss_cold 1.62 23 gmin_source failed: source stepping did not converge, stopped at 1.292 V of supply
- oppoints ss_cold 1.8 23 source failed: source stepping did not converge, stopped at 1.288 V of supply
- oppoints ss_cold 1.8 23 gmin_source failed: source stepping did not converge, stopped at 1.288 V of supply
- oppoints ss_cold 1.98 23 source failed: source stepping did not converge, stopped at 1.285 V of supply
- oppoints ss_cold 1.98 23 gmin_source failed: source stepping did not converge, stopped at 1.285 V of supply
- oppoints ss_cold 1.62 24 source failed: source stepping did not converge, stopped at 1.295 V of supply
- oppoints ss_cold 1.62 24 gmin_source failed: source stepping did not converge, stopped at 1.295 V of supply
- oppoints ss_cold 1.8 24 source failed: source stepping did not converge, stopped at 1.292 V of supply
- oppoints ss_cold 1.8 24 gmin_source failed: source stepping did not converge, stopped at 1.292 V of supply
- oppoints ss_cold 1.98 24 source failed: source stepping did not converge, stopped at 1.288 V of supply
- oppoints ss_cold 1.98 24 gmin_source failed: source stepping did not converge, stopped at 1.288 V of supply
- oppoints ss_cold 1.62 25 source failed: source stepping did not converge, stopped at 1.298 V of supply
- oppoints ss_cold 1.62 25 gmin_source failed: source stepping did not converge, stopped at 1.298 V of supply
- oppoints ss_cold 1.8 25 source failed: source stepping did not converge, stopped at 1.295 V of supply
- oppoints ss_cold 1.8 25 gmin_source failed: source stepping did not converge, stopped at 1.295 V of supply
- oppoints ss_cold 1.98 25 source failed: source stepping did not converge, stopped at 1.291 V of supply
- oppoints ss_cold 1.98 25 gmin_source failed: source stepping did not converge, stopped at 1.291 V of supply
- oppoints ss_cold 1.62 26 source failed: source stepping did not converge, stopped at 1.300 V of supply
- oppoints ss_cold 1.62 26 gmin_source failed: source stepping did not converge, stopped at 1.300 V of supply
- oppoints ss_cold 1.8 26 source failed: source stepping did not converge, stopped at 1.297 V of supply
- oppoints ss_cold 1.8 26 gmin_source failed: source stepping did not converge, stopped at 1.297 V of supply
- oppoints ss_cold 1.98 26 source failed: source stepping did not converge, stopped at 1.294 V of supply
- oppoints ss_cold 1.98 26 gmin_source failed: source stepping did not converge, stopped at 1.294 V of supply
- oppoints ss_cold 1.62 27 source failed: source stepping did not converge, stopped at 1.303 V of supply
- oppoints ss_cold 1.62 27 gmin_source failed: source stepping did not converge, stopped at 1.303 V of supply
- oppoints ss_cold 1.8 27 source failed: source stepping did not converge, stopped at 1.300 V of supply
- oppoints ss_cold 1.8 27 gmin_source failed: source stepping did not converge, stopped at 1.300 V of supply
- oppoints ss_cold 1.98 27 source failed: source stepping did not converge, stopped at 1.297 V of supply
- oppoints ss_cold 1.98 27 gmin_source failed: source stepping did not converge, stopped at 1.297 V of supply
- oppoints ss_cold 1.62 28 source failed: source stepping did not converge, stopped at 1.305 V of supply
- oppoints ss_cold 1.62 28 gmin_source failed: source stepping did not converge, stopped at 1.305 V of supply
- oppoints ss_cold 1.8 28 source failed: source stepping did not converge, stopped at 1.303 V of supply
- oppoints ss_cold 1.8 28 gmin_source failed: source stepping did not converge, stopped at 1.303 V of supply
- oppoints ss_cold 1.98 28 source failed: source stepping did not converge, stopped at 1.300 V of supply
- oppoints ss_cold 1.98 28 gmin_source failed: source stepping did not converge, stopped at 1.300 V of supply
- oppoints ss_cold 1.62 29 source failed: source stepping did not converge, stopped at 1.308 V of supply
- oppoints ss_cold 1.62 29 gmin_source failed: source stepping did not converge, stopped at 1.308 V of supply
- oppoints ss_cold 1.8 29 source failed: source stepping did not converge, stopped at 1.306 V of supply
- oppoints ss_cold 1.8 29 gmin_source failed: source stepping did not converge, stopped at 1.306 V of supply
- oppoints ss_cold 1.98 29 source failed: source stepping did not converge, stopped at 1.303 V of supply
- oppoints ss_cold 1.98 29 gmin_source failed: source stepping did not converge, stopped at 1.303 V of supply
- oppoints ss_cold 1.62 30 source failed: source stepping did not converge, stopped at 1.310 V of supply
- oppoints ss_cold 1.62 30 gmin_source failed: source stepping did not converge, stopped at 1.310 V of supply
- oppoints ss_cold 1.8 30 source failed: source stepping did not converge, stopped at 1.308 V of supply
- oppoints ss_cold 1.8 30 gmin_source failed: source stepping did not converge, stopped at 1.308 V of supply
- oppoints ss_cold 1.98 30 source failed: source stepping did not converge, stopped at 1.306 V of supply
- oppoints ss_cold 1.98 30 gmin_source failed: source stepping did not converge, stopped at 1.306 V of supply
- oppoints ss_cold 1.62 31 source failed: source stepping did not converge, stopped at 1.312 V of supply
- oppoints ss_cold 1.62 31 gmin_source failed: source stepping did not converge, stopped at 1.312 V of supply
- oppoints ss_cold 1.8 31 source failed: source stepping did not converge, stopped at 1.311 V of supply
- oppoints ss_cold 1.8 31 gmin_source failed: source stepping did not converge, stopped at 1.311 V of supply
- oppoints ss_cold 1.98 31 source failed: source stepping did not converge, stopped at 1.308 V of supply
- oppoints ss_cold 1.98 31 gmin_source failed: source stepping did not converge, stopped at 1.308 V of supply
- oppoints ff_cold 1.62 0 source failed: source stepping did not converge, stopped at 1.171 V of supply
- oppoints ff_cold 1.62 0 gmin_source failed: source stepping did not converge, stopped at 1.171 V of supply
- oppoints ff_cold 1.8 0 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 0 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 0 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 0 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 1 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 1 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 1 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 1 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 2 source failed: source stepping did not converge, stopped at 1.177 V of supply
- oppoints ff_cold 1.62 2 gmin_source failed: source stepping did not converge, stopped at 1.177 V of supply
- oppoints ff_cold 1.8 2 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 2 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 2 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 2 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 3 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 3 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 3 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 3 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 4 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 4 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 4 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 4 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 5 source failed: source stepping did not converge, stopped at 1.189 V of supply
- oppoints ff_cold 1.62 5 gmin_source failed: source stepping did not converge, stopped at 1.189 V of supply
- oppoints ff_cold 1.8 5 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 5 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 5 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 5 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 6 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 6 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 6 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 6 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 7 source failed: source stepping did not converge, stopped at 1.198 V of supply
- oppoints ff_cold 1.62 7 gmin_source failed: source stepping did not converge, stopped at 1.198 V of supply
- oppoints ff_cold 1.8 7 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 7 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 7 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 7 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 8 source failed: source stepping did not converge, stopped at 1.202 V of supply
- oppoints ff_cold 1.62 8 gmin_source failed: source stepping did not converge, stopped at 1.202 V of supply
- oppoints ff_cold 1.8 8 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 8 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 8 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 8 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 9 source failed: source stepping did not converge, stopped at 1.206 V of supply
- oppoints ff_cold 1.62 9 gmin_source failed: source stepping did not converge, stopped at 1.206 V of supply
- oppoints ff_cold 1.8 9 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 9 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 9 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 9 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 10 source failed: source stepping did not converge, stopped at 1.211 V of supply
- oppoints ff_cold 1.62 10 gmin_source failed: source stepping did not converge, stopped at 1.211 V of supply
- oppoints ff_cold 1.8 10 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 10 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 10 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 10 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 11 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 11 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 11 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 11 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 12 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 12 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 12 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 12 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 13 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 13 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 13 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 13 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 14 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 14 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 14 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 14 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 15 source failed: source stepping did not converge, stopped at 1.232 V of supply
- oppoints ff_cold 1.62 15 gmin_source failed: source stepping did not converge, stopped at 1.232 V of supply
- oppoints ff_cold 1.8 15 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 15 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 15 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 15 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 16 source failed: source stepping did not converge, stopped at 1.236 V of supply
- oppoints ff_cold 1.62 16 gmin_source failed: source stepping did not converge, stopped at 1.236 V of supply
- oppoints ff_cold 1.8 16 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 16 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 16 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 16 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 17 source failed: source stepping did not converge, stopped at 1.240 V of supply
- oppoints ff_cold 1.62 17 gmin_source failed: source stepping did not converge, stopped at 1.240 V of supply
- oppoints ff_cold 1.8 17 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 17 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 17 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 17 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 18 source failed: source stepping did not converge, stopped at 1.244 V of supply
- oppoints ff_cold 1.62 18 gmin_source failed: source stepping did not converge, stopped at 1.244 V of supply
- oppoints ff_cold 1.8 18 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 18 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 18 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 18 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 19 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 19 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 19 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 19 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 20 source failed: source stepping did not converge, stopped at 1.252 V of supply
- oppoints ff_cold 1.62 20 gmin_source failed: source stepping did not converge, stopped at 1.252 V of supply
- oppoints ff_cold 1.8 20 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 20 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 20 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 20 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 21 source failed: source stepping did not converge, stopped at 1.256 V of supply
- oppoints ff_cold 1.62 21 gmin_source failed: source stepping did not converge, stopped at 1.256 V of supply
- oppoints ff_cold 1.8 21 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 21 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 21 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 21 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 22 source failed: source stepping did not converge, stopped at 1.260 V of supply
- oppoints ff_cold 1.62 22 gmin_source failed: source stepping did not converge, stopped at 1.260 V of supply
- oppoints ff_cold 1.8 22 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 22 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 22 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 22 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 23 source failed: source stepping did not converge, stopped at 1.264 V of supply
- oppoints ff_cold 1.62 23 gmin_source failed: source stepping did not converge, stopped at 1.264 V of supply
- oppoints ff_cold 1.8 23 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 23 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 23 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 23 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 24 source failed: source stepping did not converge, stopped at 1.268 V of supply
- oppoints ff_cold 1.62 24 gmin_source failed: source stepping did not converge, stopped at 1.268 V of supply
- oppoints ff_cold 1.8 24 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 24 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 24 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 24 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 25 source failed: source stepping did not converge, stopped at 1.271 V of supply
- oppoints ff_cold 1.62 25 gmin_source failed: source stepping did not converge, stopped at 1.271 V of supply
- oppoints ff_cold 1.8 25 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 25 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 25 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 25 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.8 26 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 26 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 26 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 26 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 27 source failed: source stepping did not converge, stopped at 1.279 V of supply
- oppoints ff_cold 1.62 27 gmin_source failed: source stepping did not converge, stopped at 1.279 V of supply
- oppoints ff_cold 1.8 27 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 27 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 27 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 27 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 28 source failed: source stepping did not converge, stopped at 1.282 V of supply
- oppoints ff_cold 1.62 28 gmin_source failed: source stepping did not converge, stopped at 1.282 V of supply
- oppoints ff_cold 1.8 28 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 28 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 28 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 28 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 29 source failed: source stepping did not converge, stopped at 1.285 V of supply
- oppoints ff_cold 1.62 29 gmin_source failed: source stepping did not converge, stopped at 1.285 V of supply
- oppoints ff_cold 1.8 29 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 29 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 29 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 29 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 30 source failed: source stepping did not converge, stopped at 1.289 V of supply
- oppoints ff_cold 1.62 30 gmin_source failed: source stepping did not converge, stopped at 1.289 V of supply
- oppoints ff_cold 1.8 30 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 30 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 30 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 30 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.62 31 source failed: source stepping did not converge, stopped at 1.292 V of supply
- oppoints ff_cold 1.62 31 gmin_source failed: source stepping did not converge, stopped at 1.292 V of supply
- oppoints ff_cold 1.8 31 source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.8 31 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
- oppoints ff_cold 1.98 31 source failed: source stepping did not converge, stopped at 0.204 V of supply
- oppoints ff_cold 1.98 31 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply

## Printed output

```
oppoints tt 1.98 0 sweep dev_mv=0.74 idd_pct=0.000
oppoints tt 1.62 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 0 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 0 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 0 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 0 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 0 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 0 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 1 sweep dev_mv=0.40 idd_pct=0.000
oppoints tt 1.62 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 1 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 1 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 1 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 1 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 2 sweep dev_mv=0.36 idd_pct=0.000
oppoints tt 1.62 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 2 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 2 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 2 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 2 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 2 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 2 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 3 sweep dev_mv=0.35 idd_pct=0.000
oppoints tt 1.62 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 3 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 3 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 3 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 3 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 3 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 3 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 4 sweep dev_mv=0.35 idd_pct=0.000
oppoints tt 1.62 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 4 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 4 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 4 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 4 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 5 sweep dev_mv=0.35 idd_pct=0.000
oppoints tt 1.62 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 5 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 5 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 5 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 5 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 6 sweep dev_mv=0.35 idd_pct=0.000
oppoints tt 1.62 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 6 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 6 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 6 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 6 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 6 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 6 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 7 sweep dev_mv=563.37 idd_pct=23.642
oppoints tt 1.62 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 7 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 7 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 7 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 7 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 8 sweep dev_mv=570.15 idd_pct=23.167
oppoints tt 1.62 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 8 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 8 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 8 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 8 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 8 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 8 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 9 sweep dev_mv=575.24 idd_pct=22.749
oppoints tt 1.62 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 9 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 9 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 9 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 9 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 9 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 9 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 10 sweep dev_mv=580.08 idd_pct=22.320
oppoints tt 1.62 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 10 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 10 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 10 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 10 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 11 sweep dev_mv=584.78 idd_pct=21.882
oppoints tt 1.62 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 11 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 11 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 11 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 11 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 11 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 11 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 12 sweep dev_mv=589.23 idd_pct=21.433
oppoints tt 1.62 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 12 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 12 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 12 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 12 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 12 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 12 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 13 sweep dev_mv=593.65 idd_pct=20.979
oppoints tt 1.62 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 13 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 13 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 13 source failed: source stepping did not converge, stopped at 1.139 V of supply
oppoints tt 1.8 13 gmin_source failed: source stepping did not converge, stopped at 1.139 V of supply
oppoints tt 1.98 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 13 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 13 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 14 sweep dev_mv=597.91 idd_pct=20.514
oppoints tt 1.62 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 14 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 14 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 14 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 14 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 14 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 14 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 15 sweep dev_mv=602.12 idd_pct=20.043
oppoints tt 1.62 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 15 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 15 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 15 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 15 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 15 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 15 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 16 sweep dev_mv=606.76 idd_pct=19.589
oppoints tt 1.62 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 16 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 16 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 16 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 16 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 16 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 16 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 17 sweep dev_mv=610.48 idd_pct=19.142
oppoints tt 1.62 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 17 source failed: source stepping did not converge, stopped at 1.158 V of supply
oppoints tt 1.62 17 gmin_source failed: source stepping did not converge, stopped at 1.158 V of supply
oppoints tt 1.8 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 17 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 17 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 17 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 17 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 18 sweep dev_mv=264.90 idd_pct=0.989
oppoints tt 1.62 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 18 source failed: source stepping did not converge, stopped at 1.161 V of supply
oppoints tt 1.62 18 gmin_source failed: source stepping did not converge, stopped at 1.161 V of supply
oppoints tt 1.8 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 18 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 18 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 18 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 18 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 19 sweep dev_mv=273.36 idd_pct=0.579
oppoints tt 1.62 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 19 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 19 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 19 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 19 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 19 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 19 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 20 sweep dev_mv=621.09 idd_pct=17.779
oppoints tt 1.62 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 20 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 20 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 20 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 20 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 20 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 20 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 21 sweep dev_mv=624.56 idd_pct=17.321
oppoints tt 1.62 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 21 source failed: source stepping did not converge, stopped at 1.170 V of supply
oppoints tt 1.62 21 gmin_source failed: source stepping did not converge, stopped at 1.170 V of supply
oppoints tt 1.8 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 21 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 21 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 21 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 21 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 22 sweep dev_mv=276.59 idd_pct=0.000
oppoints tt 1.62 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 22 source failed: source stepping did not converge, stopped at 1.173 V of supply
oppoints tt 1.62 22 gmin_source failed: source stepping did not converge, stopped at 1.173 V of supply
oppoints tt 1.8 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 22 source failed: source stepping did not converge, stopped at 1.174 V of supply
oppoints tt 1.8 22 gmin_source failed: source stepping did not converge, stopped at 1.174 V of supply
oppoints tt 1.98 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 22 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 22 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 23 sweep dev_mv=631.35 idd_pct=16.397
oppoints tt 1.62 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 23 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 23 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 23 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 23 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 23 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 23 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 24 sweep dev_mv=268.49 idd_pct=2.697
oppoints tt 1.62 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 24 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 24 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 24 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 24 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 24 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 24 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 25 sweep dev_mv=306.29 idd_pct=0.369
oppoints tt 1.62 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 25 source failed: source stepping did not converge, stopped at 1.182 V of supply
oppoints tt 1.62 25 gmin_source failed: source stepping did not converge, stopped at 1.182 V of supply
oppoints tt 1.8 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 25 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 25 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 25 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 25 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 26 sweep dev_mv=641.46 idd_pct=15.058
oppoints tt 1.62 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 26 source failed: source stepping did not converge, stopped at 1.184 V of supply
oppoints tt 1.62 26 gmin_source failed: source stepping did not converge, stopped at 1.184 V of supply
oppoints tt 1.8 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 26 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 26 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 26 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 26 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 27 sweep dev_mv=644.48 idd_pct=14.636
oppoints tt 1.62 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 27 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 27 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 27 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 27 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 27 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 27 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 28 sweep dev_mv=647.37 idd_pct=14.210
oppoints tt 1.62 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 28 source failed: source stepping did not converge, stopped at 1.188 V of supply
oppoints tt 1.62 28 gmin_source failed: source stepping did not converge, stopped at 1.188 V of supply
oppoints tt 1.8 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 28 source dev_mv=0.01 idd_pct=0.000
oppoints tt 1.8 28 gmin_source dev_mv=0.03 idd_pct=0.000
oppoints tt 1.98 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 28 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 28 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 29 sweep dev_mv=650.36 idd_pct=13.790
oppoints tt 1.62 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 29 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 29 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 29 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 29 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 29 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 29 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 30 sweep dev_mv=653.30 idd_pct=13.371
oppoints tt 1.62 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 30 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 30 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 30 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 30 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 30 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 30 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 31 sweep dev_mv=656.30 idd_pct=12.955
oppoints tt 1.62 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 31 source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.8 31 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints tt 1.98 31 gmin_source failed: source stepping did not converge, stopped at 0.049 V of supply
oppoints ss_cold 1.98 0 sweep dev_mv=657.65 idd_pct=28.883
oppoints ss_cold 1.62 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 0 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 0 gmin_source dev_mv=0.02 idd_pct=0.001
oppoints ss_cold 1.8 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 0 source failed: source stepping did not converge, stopped at 1.208 V of supply
oppoints ss_cold 1.8 0 gmin_source failed: source stepping did not converge, stopped at 1.208 V of supply
oppoints ss_cold 1.98 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 0 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 0 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 1 sweep dev_mv=662.45 idd_pct=28.534
oppoints ss_cold 1.62 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 1 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 1 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 1 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 2 sweep dev_mv=667.15 idd_pct=28.162
oppoints ss_cold 1.62 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 2 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 2 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 2 source failed: source stepping did not converge, stopped at 1.215 V of supply
oppoints ss_cold 1.8 2 gmin_source failed: source stepping did not converge, stopped at 1.215 V of supply
oppoints ss_cold 1.98 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 2 source dev_mv=0.01 idd_pct=0.000
oppoints ss_cold 1.98 2 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ss_cold 1.98 3 sweep dev_mv=671.82 idd_pct=27.778
oppoints ss_cold 1.62 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 3 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 3 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 3 source failed: source stepping did not converge, stopped at 1.218 V of supply
oppoints ss_cold 1.8 3 gmin_source failed: source stepping did not converge, stopped at 1.218 V of supply
oppoints ss_cold 1.98 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 3 source failed: source stepping did not converge, stopped at 1.213 V of supply
oppoints ss_cold 1.98 3 gmin_source failed: source stepping did not converge, stopped at 1.213 V of supply
oppoints ss_cold 1.98 4 sweep dev_mv=676.39 idd_pct=27.363
oppoints ss_cold 1.62 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 4 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 4 source failed: source stepping did not converge, stopped at 1.222 V of supply
oppoints ss_cold 1.8 4 gmin_source failed: source stepping did not converge, stopped at 1.222 V of supply
oppoints ss_cold 1.98 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 4 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 5 sweep dev_mv=681.00 idd_pct=26.944
oppoints ss_cold 1.62 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 5 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 5 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 5 source failed: source stepping did not converge, stopped at 1.221 V of supply
oppoints ss_cold 1.98 5 gmin_source failed: source stepping did not converge, stopped at 1.221 V of supply
oppoints ss_cold 1.98 6 sweep dev_mv=685.60 idd_pct=26.502
oppoints ss_cold 1.62 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 6 source failed: source stepping did not converge, stopped at 1.235 V of supply
oppoints ss_cold 1.62 6 gmin_source failed: source stepping did not converge, stopped at 1.235 V of supply
oppoints ss_cold 1.8 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 6 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 6 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 6 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 6 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 7 sweep dev_mv=690.23 idd_pct=26.046
oppoints ss_cold 1.62 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 7 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 7 source failed: source stepping did not converge, stopped at 1.233 V of supply
oppoints ss_cold 1.8 7 gmin_source failed: source stepping did not converge, stopped at 1.233 V of supply
oppoints ss_cold 1.98 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 7 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 8 sweep dev_mv=695.74 idd_pct=25.535
oppoints ss_cold 1.62 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 8 source failed: source stepping did not converge, stopped at 1.242 V of supply
oppoints ss_cold 1.62 8 gmin_source failed: source stepping did not converge, stopped at 1.242 V of supply
oppoints ss_cold 1.8 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 8 source failed: source stepping did not converge, stopped at 1.237 V of supply
oppoints ss_cold 1.8 8 gmin_source failed: source stepping did not converge, stopped at 1.237 V of supply
oppoints ss_cold 1.98 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 8 source failed: source stepping did not converge, stopped at 1.232 V of supply
oppoints ss_cold 1.98 8 gmin_source failed: source stepping did not converge, stopped at 1.232 V of supply
oppoints ss_cold 1.98 9 sweep dev_mv=700.08 idd_pct=25.094
oppoints ss_cold 1.62 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 9 source failed: source stepping did not converge, stopped at 1.246 V of supply
oppoints ss_cold 1.62 9 gmin_source failed: source stepping did not converge, stopped at 1.246 V of supply
oppoints ss_cold 1.8 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 9 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 9 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 9 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 9 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 10 sweep dev_mv=704.44 idd_pct=24.636
oppoints ss_cold 1.62 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 10 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 10 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 10 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 11 sweep dev_mv=708.86 idd_pct=24.172
oppoints ss_cold 1.62 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 11 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 11 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 11 source failed: source stepping did not converge, stopped at 1.248 V of supply
oppoints ss_cold 1.8 11 gmin_source failed: source stepping did not converge, stopped at 1.248 V of supply
oppoints ss_cold 1.98 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 11 source failed: source stepping did not converge, stopped at 1.243 V of supply
oppoints ss_cold 1.98 11 gmin_source failed: source stepping did not converge, stopped at 1.243 V of supply
oppoints ss_cold 1.98 12 sweep dev_mv=713.29 idd_pct=23.688
oppoints ss_cold 1.62 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 12 source failed: source stepping did not converge, stopped at 1.256 V of supply
oppoints ss_cold 1.62 12 gmin_source failed: source stepping did not converge, stopped at 1.256 V of supply
oppoints ss_cold 1.8 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 12 source failed: source stepping did not converge, stopped at 1.251 V of supply
oppoints ss_cold 1.8 12 gmin_source failed: source stepping did not converge, stopped at 1.251 V of supply
oppoints ss_cold 1.98 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 12 source failed: source stepping did not converge, stopped at 1.246 V of supply
oppoints ss_cold 1.98 12 gmin_source failed: source stepping did not converge, stopped at 1.246 V of supply
oppoints ss_cold 1.98 13 sweep dev_mv=717.86 idd_pct=23.208
oppoints ss_cold 1.62 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 13 source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 13 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 13 source failed: source stepping did not converge, stopped at 1.255 V of supply
oppoints ss_cold 1.8 13 gmin_source failed: source stepping did not converge, stopped at 1.255 V of supply
oppoints ss_cold 1.98 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 13 source failed: source stepping did not converge, stopped at 1.250 V of supply
oppoints ss_cold 1.98 13 gmin_source failed: source stepping did not converge, stopped at 1.250 V of supply
oppoints ss_cold 1.98 14 sweep dev_mv=722.51 idd_pct=22.711
oppoints ss_cold 1.62 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 14 source failed: source stepping did not converge, stopped at 1.263 V of supply
oppoints ss_cold 1.62 14 gmin_source failed: source stepping did not converge, stopped at 1.263 V of supply
oppoints ss_cold 1.8 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 14 source failed: source stepping did not converge, stopped at 1.258 V of supply
oppoints ss_cold 1.8 14 gmin_source failed: source stepping did not converge, stopped at 1.258 V of supply
oppoints ss_cold 1.98 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 14 source failed: source stepping did not converge, stopped at 1.254 V of supply
oppoints ss_cold 1.98 14 gmin_source failed: source stepping did not converge, stopped at 1.254 V of supply
oppoints ss_cold 1.98 15 sweep dev_mv=727.29 idd_pct=22.213
oppoints ss_cold 1.62 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 15 source failed: source stepping did not converge, stopped at 1.266 V of supply
oppoints ss_cold 1.62 15 gmin_source failed: source stepping did not converge, stopped at 1.266 V of supply
oppoints ss_cold 1.8 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 15 source failed: source stepping did not converge, stopped at 1.262 V of supply
oppoints ss_cold 1.8 15 gmin_source failed: source stepping did not converge, stopped at 1.262 V of supply
oppoints ss_cold 1.98 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 15 source failed: source stepping did not converge, stopped at 1.257 V of supply
oppoints ss_cold 1.98 15 gmin_source failed: source stepping did not converge, stopped at 1.257 V of supply
oppoints ss_cold 1.98 16 sweep dev_mv=732.73 idd_pct=21.712
oppoints ss_cold 1.62 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 16 source failed: source stepping did not converge, stopped at 1.270 V of supply
oppoints ss_cold 1.62 16 gmin_source failed: source stepping did not converge, stopped at 1.270 V of supply
oppoints ss_cold 1.8 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 16 source failed: source stepping did not converge, stopped at 1.265 V of supply
oppoints ss_cold 1.8 16 gmin_source failed: source stepping did not converge, stopped at 1.265 V of supply
oppoints ss_cold 1.98 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 16 source failed: source stepping did not converge, stopped at 1.261 V of supply
oppoints ss_cold 1.98 16 gmin_source failed: source stepping did not converge, stopped at 1.261 V of supply
oppoints ss_cold 1.98 17 sweep dev_mv=737.45 idd_pct=21.237
oppoints ss_cold 1.62 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 17 source failed: source stepping did not converge, stopped at 1.273 V of supply
oppoints ss_cold 1.62 17 gmin_source failed: source stepping did not converge, stopped at 1.273 V of supply
oppoints ss_cold 1.8 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 17 source failed: source stepping did not converge, stopped at 0.369 V of supply
oppoints ss_cold 1.8 17 gmin_source failed: source stepping did not converge, stopped at 0.369 V of supply
oppoints ss_cold 1.98 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 17 source failed: source stepping did not converge, stopped at 1.264 V of supply
oppoints ss_cold 1.98 17 gmin_source failed: source stepping did not converge, stopped at 1.264 V of supply
oppoints ss_cold 1.98 18 sweep dev_mv=742.32 idd_pct=20.757
oppoints ss_cold 1.62 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 18 source failed: source stepping did not converge, stopped at 1.276 V of supply
oppoints ss_cold 1.62 18 gmin_source failed: source stepping did not converge, stopped at 1.276 V of supply
oppoints ss_cold 1.8 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 18 source failed: source stepping did not converge, stopped at 1.272 V of supply
oppoints ss_cold 1.8 18 gmin_source failed: source stepping did not converge, stopped at 1.272 V of supply
oppoints ss_cold 1.98 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 18 source failed: source stepping did not converge, stopped at 1.268 V of supply
oppoints ss_cold 1.98 18 gmin_source failed: source stepping did not converge, stopped at 1.268 V of supply
oppoints ss_cold 1.98 19 sweep dev_mv=747.34 idd_pct=20.276
oppoints ss_cold 1.62 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 19 source failed: source stepping did not converge, stopped at 1.279 V of supply
oppoints ss_cold 1.62 19 gmin_source failed: source stepping did not converge, stopped at 1.279 V of supply
oppoints ss_cold 1.8 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 19 source failed: source stepping did not converge, stopped at 1.275 V of supply
oppoints ss_cold 1.8 19 gmin_source failed: source stepping did not converge, stopped at 1.275 V of supply
oppoints ss_cold 1.98 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 19 source failed: source stepping did not converge, stopped at 1.271 V of supply
oppoints ss_cold 1.98 19 gmin_source failed: source stepping did not converge, stopped at 1.271 V of supply
oppoints ss_cold 1.98 20 sweep dev_mv=752.45 idd_pct=19.780
oppoints ss_cold 1.62 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 20 source failed: source stepping did not converge, stopped at 1.283 V of supply
oppoints ss_cold 1.62 20 gmin_source failed: source stepping did not converge, stopped at 1.283 V of supply
oppoints ss_cold 1.8 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 20 source failed: source stepping did not converge, stopped at 1.279 V of supply
oppoints ss_cold 1.8 20 gmin_source failed: source stepping did not converge, stopped at 1.279 V of supply
oppoints ss_cold 1.98 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 20 source failed: source stepping did not converge, stopped at 1.275 V of supply
oppoints ss_cold 1.98 20 gmin_source failed: source stepping did not converge, stopped at 1.275 V of supply
oppoints ss_cold 1.98 21 sweep dev_mv=757.84 idd_pct=19.293
oppoints ss_cold 1.62 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 21 source failed: source stepping did not converge, stopped at 1.286 V of supply
oppoints ss_cold 1.62 21 gmin_source failed: source stepping did not converge, stopped at 1.286 V of supply
oppoints ss_cold 1.8 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 21 source failed: source stepping did not converge, stopped at 1.282 V of supply
oppoints ss_cold 1.8 21 gmin_source failed: source stepping did not converge, stopped at 1.282 V of supply
oppoints ss_cold 1.98 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 21 source failed: source stepping did not converge, stopped at 1.278 V of supply
oppoints ss_cold 1.98 21 gmin_source failed: source stepping did not converge, stopped at 1.278 V of supply
oppoints ss_cold 1.98 22 sweep dev_mv=763.46 idd_pct=18.798
oppoints ss_cold 1.62 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 22 source failed: source stepping did not converge, stopped at 1.289 V of supply
oppoints ss_cold 1.62 22 gmin_source failed: source stepping did not converge, stopped at 1.289 V of supply
oppoints ss_cold 1.8 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 22 source failed: source stepping did not converge, stopped at 1.285 V of supply
oppoints ss_cold 1.8 22 gmin_source failed: source stepping did not converge, stopped at 1.285 V of supply
oppoints ss_cold 1.98 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 22 source failed: source stepping did not converge, stopped at 1.281 V of supply
oppoints ss_cold 1.98 22 gmin_source failed: source stepping did not converge, stopped at 1.281 V of supply
oppoints ss_cold 1.98 23 sweep dev_mv=769.34 idd_pct=18.304
oppoints ss_cold 1.62 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 23 source failed: source stepping did not converge, stopped at 1.292 V of supply
oppoints ss_cold 1.62 23 gmin_source failed: source stepping did not converge, stopped at 1.292 V of supply
oppoints ss_cold 1.8 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 23 source failed: source stepping did not converge, stopped at 1.288 V of supply
oppoints ss_cold 1.8 23 gmin_source failed: source stepping did not converge, stopped at 1.288 V of supply
oppoints ss_cold 1.98 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 23 source failed: source stepping did not converge, stopped at 1.285 V of supply
oppoints ss_cold 1.98 23 gmin_source failed: source stepping did not converge, stopped at 1.285 V of supply
oppoints ss_cold 1.98 24 sweep dev_mv=777.02 idd_pct=17.782
oppoints ss_cold 1.62 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 24 source failed: source stepping did not converge, stopped at 1.295 V of supply
oppoints ss_cold 1.62 24 gmin_source failed: source stepping did not converge, stopped at 1.295 V of supply
oppoints ss_cold 1.8 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 24 source failed: source stepping did not converge, stopped at 1.292 V of supply
oppoints ss_cold 1.8 24 gmin_source failed: source stepping did not converge, stopped at 1.292 V of supply
oppoints ss_cold 1.98 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 24 source failed: source stepping did not converge, stopped at 1.288 V of supply
oppoints ss_cold 1.98 24 gmin_source failed: source stepping did not converge, stopped at 1.288 V of supply
oppoints ss_cold 1.98 25 sweep dev_mv=783.08 idd_pct=17.328
oppoints ss_cold 1.62 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 25 source failed: source stepping did not converge, stopped at 1.298 V of supply
oppoints ss_cold 1.62 25 gmin_source failed: source stepping did not converge, stopped at 1.298 V of supply
oppoints ss_cold 1.8 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 25 source failed: source stepping did not converge, stopped at 1.295 V of supply
oppoints ss_cold 1.8 25 gmin_source failed: source stepping did not converge, stopped at 1.295 V of supply
oppoints ss_cold 1.98 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 25 source failed: source stepping did not converge, stopped at 1.291 V of supply
oppoints ss_cold 1.98 25 gmin_source failed: source stepping did not converge, stopped at 1.291 V of supply
oppoints ss_cold 1.98 26 sweep dev_mv=789.36 idd_pct=16.870
oppoints ss_cold 1.62 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 26 source failed: source stepping did not converge, stopped at 1.300 V of supply
oppoints ss_cold 1.62 26 gmin_source failed: source stepping did not converge, stopped at 1.300 V of supply
oppoints ss_cold 1.8 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 26 source failed: source stepping did not converge, stopped at 1.297 V of supply
oppoints ss_cold 1.8 26 gmin_source failed: source stepping did not converge, stopped at 1.297 V of supply
oppoints ss_cold 1.98 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 26 source failed: source stepping did not converge, stopped at 1.294 V of supply
oppoints ss_cold 1.98 26 gmin_source failed: source stepping did not converge, stopped at 1.294 V of supply
oppoints ss_cold 1.98 27 sweep dev_mv=796.01 idd_pct=16.418
oppoints ss_cold 1.62 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 27 source failed: source stepping did not converge, stopped at 1.303 V of supply
oppoints ss_cold 1.62 27 gmin_source failed: source stepping did not converge, stopped at 1.303 V of supply
oppoints ss_cold 1.8 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 27 source failed: source stepping did not converge, stopped at 1.300 V of supply
oppoints ss_cold 1.8 27 gmin_source failed: source stepping did not converge, stopped at 1.300 V of supply
oppoints ss_cold 1.98 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 27 source failed: source stepping did not converge, stopped at 1.297 V of supply
oppoints ss_cold 1.98 27 gmin_source failed: source stepping did not converge, stopped at 1.297 V of supply
oppoints ss_cold 1.98 28 sweep dev_mv=802.69 idd_pct=15.954
oppoints ss_cold 1.62 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 28 source failed: source stepping did not converge, stopped at 1.305 V of supply
oppoints ss_cold 1.62 28 gmin_source failed: source stepping did not converge, stopped at 1.305 V of supply
oppoints ss_cold 1.8 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 28 source failed: source stepping did not converge, stopped at 1.303 V of supply
oppoints ss_cold 1.8 28 gmin_source failed: source stepping did not converge, stopped at 1.303 V of supply
oppoints ss_cold 1.98 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 28 source failed: source stepping did not converge, stopped at 1.300 V of supply
oppoints ss_cold 1.98 28 gmin_source failed: source stepping did not converge, stopped at 1.300 V of supply
oppoints ss_cold 1.98 29 sweep dev_mv=810.02 idd_pct=15.506
oppoints ss_cold 1.62 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 29 source failed: source stepping did not converge, stopped at 1.308 V of supply
oppoints ss_cold 1.62 29 gmin_source failed: source stepping did not converge, stopped at 1.308 V of supply
oppoints ss_cold 1.8 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 29 source failed: source stepping did not converge, stopped at 1.306 V of supply
oppoints ss_cold 1.8 29 gmin_source failed: source stepping did not converge, stopped at 1.306 V of supply
oppoints ss_cold 1.98 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 29 source failed: source stepping did not converge, stopped at 1.303 V of supply
oppoints ss_cold 1.98 29 gmin_source failed: source stepping did not converge, stopped at 1.303 V of supply
oppoints ss_cold 1.98 30 sweep dev_mv=817.68 idd_pct=15.052
oppoints ss_cold 1.62 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 30 source failed: source stepping did not converge, stopped at 1.310 V of supply
oppoints ss_cold 1.62 30 gmin_source failed: source stepping did not converge, stopped at 1.310 V of supply
oppoints ss_cold 1.8 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 30 source failed: source stepping did not converge, stopped at 1.308 V of supply
oppoints ss_cold 1.8 30 gmin_source failed: source stepping did not converge, stopped at 1.308 V of supply
oppoints ss_cold 1.98 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 30 source failed: source stepping did not converge, stopped at 1.306 V of supply
oppoints ss_cold 1.98 30 gmin_source failed: source stepping did not converge, stopped at 1.306 V of supply
oppoints ss_cold 1.98 31 sweep dev_mv=825.84 idd_pct=14.607
oppoints ss_cold 1.62 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 source failed: source stepping did not converge, stopped at 1.312 V of supply
oppoints ss_cold 1.62 31 gmin_source failed: source stepping did not converge, stopped at 1.312 V of supply
oppoints ss_cold 1.8 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.8 31 source failed: source stepping did not converge, stopped at 1.311 V of supply
oppoints ss_cold 1.8 31 gmin_source failed: source stepping did not converge, stopped at 1.311 V of supply
oppoints ss_cold 1.98 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 source failed: source stepping did not converge, stopped at 1.308 V of supply
oppoints ss_cold 1.98 31 gmin_source failed: source stepping did not converge, stopped at 1.308 V of supply
oppoints ss_hot 1.98 0 sweep dev_mv=0.12 idd_pct=0.000
oppoints ss_hot 1.62 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 0 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 0 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 0 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 0 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 0 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 0 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 1 sweep dev_mv=0.27 idd_pct=0.000
oppoints ss_hot 1.62 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 1 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 1 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 1 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 2 sweep dev_mv=0.30 idd_pct=0.000
oppoints ss_hot 1.62 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 2 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 2 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 2 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 2 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 2 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 2 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 3 sweep dev_mv=0.23 idd_pct=0.000
oppoints ss_hot 1.62 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 3 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 3 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 3 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 3 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 3 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 3 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 4 sweep dev_mv=0.11 idd_pct=0.000
oppoints ss_hot 1.62 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 4 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 4 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 4 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 5 sweep dev_mv=0.12 idd_pct=0.000
oppoints ss_hot 1.62 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 5 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 5 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 5 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 6 sweep dev_mv=0.26 idd_pct=0.000
oppoints ss_hot 1.62 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 6 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 6 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 6 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 6 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 6 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 6 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 7 sweep dev_mv=0.26 idd_pct=0.000
oppoints ss_hot 1.62 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 7 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 7 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 7 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 8 sweep dev_mv=0.27 idd_pct=0.001
oppoints ss_hot 1.62 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 8 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 8 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 8 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 8 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 8 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 8 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 9 sweep dev_mv=0.79 idd_pct=0.000
oppoints ss_hot 1.62 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 9 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 9 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 9 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 9 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 9 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 9 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 10 sweep dev_mv=1.00 idd_pct=0.001
oppoints ss_hot 1.62 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 10 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 10 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 10 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 11 sweep dev_mv=0.49 idd_pct=0.000
oppoints ss_hot 1.62 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 11 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 11 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 11 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 11 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 11 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 11 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 12 sweep dev_mv=1.23 idd_pct=0.002
oppoints ss_hot 1.62 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 12 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 12 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 12 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 12 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 12 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 12 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 13 sweep dev_mv=0.77 idd_pct=0.001
oppoints ss_hot 1.62 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 13 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 13 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 13 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 13 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 13 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 13 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 14 sweep dev_mv=0.66 idd_pct=0.000
oppoints ss_hot 1.62 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 14 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 14 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 14 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 14 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 14 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 14 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 15 sweep dev_mv=0.61 idd_pct=0.000
oppoints ss_hot 1.62 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 15 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 15 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 15 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 15 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 15 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 15 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 16 sweep dev_mv=0.15 idd_pct=0.000
oppoints ss_hot 1.62 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 16 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 16 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 16 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 16 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 16 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 16 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 17 sweep dev_mv=0.21 idd_pct=0.000
oppoints ss_hot 1.62 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 17 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 17 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 17 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 17 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 17 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 17 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 18 sweep dev_mv=0.10 idd_pct=0.000
oppoints ss_hot 1.62 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 18 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 18 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 18 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 18 gmin_source dev_mv=0.02 idd_pct=0.000
oppoints ss_hot 1.98 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 18 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 18 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 19 sweep dev_mv=0.09 idd_pct=0.000
oppoints ss_hot 1.62 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 19 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 19 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 19 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 19 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 19 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 19 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 20 sweep dev_mv=0.05 idd_pct=0.000
oppoints ss_hot 1.62 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 20 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 20 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 20 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 20 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 20 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 20 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 21 sweep dev_mv=0.09 idd_pct=0.000
oppoints ss_hot 1.62 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 21 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 21 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 21 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 21 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 21 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 21 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 22 sweep dev_mv=0.07 idd_pct=0.000
oppoints ss_hot 1.62 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 22 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 22 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 22 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 22 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 22 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 22 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 23 sweep dev_mv=0.08 idd_pct=0.000
oppoints ss_hot 1.62 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 23 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 23 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 23 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 23 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 23 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 23 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 24 sweep dev_mv=0.07 idd_pct=0.000
oppoints ss_hot 1.62 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 24 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 24 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 24 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 24 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 24 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 24 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 25 sweep dev_mv=0.10 idd_pct=0.000
oppoints ss_hot 1.62 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 25 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 25 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 25 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 25 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 25 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 25 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 26 sweep dev_mv=0.09 idd_pct=0.000
oppoints ss_hot 1.62 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 26 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 26 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 26 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 26 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 26 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 26 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 27 sweep dev_mv=0.09 idd_pct=0.000
oppoints ss_hot 1.62 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 27 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 27 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 27 source dev_mv=0.01 idd_pct=0.000
oppoints ss_hot 1.8 27 gmin_source dev_mv=0.03 idd_pct=0.000
oppoints ss_hot 1.98 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 27 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 27 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 28 sweep dev_mv=0.10 idd_pct=0.000
oppoints ss_hot 1.62 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 28 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 28 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 28 source dev_mv=0.01 idd_pct=0.000
oppoints ss_hot 1.8 28 gmin_source dev_mv=0.03 idd_pct=0.000
oppoints ss_hot 1.98 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 28 source dev_mv=0.01 idd_pct=0.000
oppoints ss_hot 1.98 28 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ss_hot 1.98 29 sweep dev_mv=0.10 idd_pct=0.000
oppoints ss_hot 1.62 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 29 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 29 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 29 source dev_mv=0.01 idd_pct=0.000
oppoints ss_hot 1.8 29 gmin_source dev_mv=0.03 idd_pct=0.000
oppoints ss_hot 1.98 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 29 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 29 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 30 sweep dev_mv=0.04 idd_pct=0.000
oppoints ss_hot 1.62 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 30 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 30 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 30 source dev_mv=0.01 idd_pct=0.000
oppoints ss_hot 1.8 30 gmin_source dev_mv=0.03 idd_pct=0.000
oppoints ss_hot 1.98 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 30 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 30 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 sweep dev_mv=0.06 idd_pct=0.000
oppoints ss_hot 1.62 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.8 31 source dev_mv=0.01 idd_pct=0.000
oppoints ss_hot 1.8 31 gmin_source dev_mv=0.03 idd_pct=0.000
oppoints ss_hot 1.98 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 source dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 0 sweep dev_mv=577.17 idd_pct=25.991
oppoints ff_cold 1.62 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 0 source failed: source stepping did not converge, stopped at 1.171 V of supply
oppoints ff_cold 1.62 0 gmin_source failed: source stepping did not converge, stopped at 1.171 V of supply
oppoints ff_cold 1.8 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 0 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 0 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 0 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 0 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 1 sweep dev_mv=585.18 idd_pct=25.711
oppoints ff_cold 1.62 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 1 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 1 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 1 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 1 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 1 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 2 sweep dev_mv=592.37 idd_pct=25.408
oppoints ff_cold 1.62 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 2 source failed: source stepping did not converge, stopped at 1.177 V of supply
oppoints ff_cold 1.62 2 gmin_source failed: source stepping did not converge, stopped at 1.177 V of supply
oppoints ff_cold 1.8 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 2 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 2 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 2 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 2 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 3 sweep dev_mv=599.09 idd_pct=25.085
oppoints ff_cold 1.62 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 3 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 3 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 3 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 3 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 3 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 3 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 4 sweep dev_mv=605.20 idd_pct=24.738
oppoints ff_cold 1.62 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 4 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 4 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 4 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 4 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 4 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 5 sweep dev_mv=611.20 idd_pct=24.372
oppoints ff_cold 1.62 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 5 source failed: source stepping did not converge, stopped at 1.189 V of supply
oppoints ff_cold 1.62 5 gmin_source failed: source stepping did not converge, stopped at 1.189 V of supply
oppoints ff_cold 1.8 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 5 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 5 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 5 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 5 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 6 sweep dev_mv=616.86 idd_pct=23.988
oppoints ff_cold 1.62 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 6 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 6 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 6 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 6 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 6 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 6 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 7 sweep dev_mv=622.41 idd_pct=23.586
oppoints ff_cold 1.62 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 7 source failed: source stepping did not converge, stopped at 1.198 V of supply
oppoints ff_cold 1.62 7 gmin_source failed: source stepping did not converge, stopped at 1.198 V of supply
oppoints ff_cold 1.8 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 7 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 7 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 7 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 7 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 8 sweep dev_mv=628.55 idd_pct=23.147
oppoints ff_cold 1.62 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 8 source failed: source stepping did not converge, stopped at 1.202 V of supply
oppoints ff_cold 1.62 8 gmin_source failed: source stepping did not converge, stopped at 1.202 V of supply
oppoints ff_cold 1.8 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 8 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 8 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 8 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 8 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 9 sweep dev_mv=633.37 idd_pct=22.745
oppoints ff_cold 1.62 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 9 source failed: source stepping did not converge, stopped at 1.206 V of supply
oppoints ff_cold 1.62 9 gmin_source failed: source stepping did not converge, stopped at 1.206 V of supply
oppoints ff_cold 1.8 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 9 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 9 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 9 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 9 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 10 sweep dev_mv=638.03 idd_pct=22.334
oppoints ff_cold 1.62 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 10 source failed: source stepping did not converge, stopped at 1.211 V of supply
oppoints ff_cold 1.62 10 gmin_source failed: source stepping did not converge, stopped at 1.211 V of supply
oppoints ff_cold 1.8 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 10 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 10 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 10 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 10 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 11 sweep dev_mv=642.66 idd_pct=21.911
oppoints ff_cold 1.62 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 11 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 11 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 11 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 11 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 11 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 11 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 12 sweep dev_mv=647.06 idd_pct=21.478
oppoints ff_cold 1.62 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 12 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 12 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 12 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 12 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 12 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 12 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 13 sweep dev_mv=651.57 idd_pct=21.032
oppoints ff_cold 1.62 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 13 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 13 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 13 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 13 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 13 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 13 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 14 sweep dev_mv=655.97 idd_pct=20.580
oppoints ff_cold 1.62 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 14 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 14 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 14 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 14 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 14 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 14 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 15 sweep dev_mv=660.41 idd_pct=20.118
oppoints ff_cold 1.62 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 15 source failed: source stepping did not converge, stopped at 1.232 V of supply
oppoints ff_cold 1.62 15 gmin_source failed: source stepping did not converge, stopped at 1.232 V of supply
oppoints ff_cold 1.8 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 15 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 15 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 15 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 15 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 16 sweep dev_mv=665.02 idd_pct=19.683
oppoints ff_cold 1.62 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 16 source failed: source stepping did not converge, stopped at 1.236 V of supply
oppoints ff_cold 1.62 16 gmin_source failed: source stepping did not converge, stopped at 1.236 V of supply
oppoints ff_cold 1.8 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 16 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 16 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 16 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 16 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 17 sweep dev_mv=669.11 idd_pct=19.240
oppoints ff_cold 1.62 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 17 source failed: source stepping did not converge, stopped at 1.240 V of supply
oppoints ff_cold 1.62 17 gmin_source failed: source stepping did not converge, stopped at 1.240 V of supply
oppoints ff_cold 1.8 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 17 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 17 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 17 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 17 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 18 sweep dev_mv=673.11 idd_pct=18.796
oppoints ff_cold 1.62 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 18 source failed: source stepping did not converge, stopped at 1.244 V of supply
oppoints ff_cold 1.62 18 gmin_source failed: source stepping did not converge, stopped at 1.244 V of supply
oppoints ff_cold 1.8 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 18 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 18 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 18 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 18 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 19 sweep dev_mv=677.17 idd_pct=18.347
oppoints ff_cold 1.62 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 19 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 19 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 19 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 19 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 19 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 19 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 20 sweep dev_mv=681.06 idd_pct=17.895
oppoints ff_cold 1.62 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 20 source failed: source stepping did not converge, stopped at 1.252 V of supply
oppoints ff_cold 1.62 20 gmin_source failed: source stepping did not converge, stopped at 1.252 V of supply
oppoints ff_cold 1.8 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 20 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 20 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 20 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 20 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 21 sweep dev_mv=685.14 idd_pct=17.437
oppoints ff_cold 1.62 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 21 source failed: source stepping did not converge, stopped at 1.256 V of supply
oppoints ff_cold 1.62 21 gmin_source failed: source stepping did not converge, stopped at 1.256 V of supply
oppoints ff_cold 1.8 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 21 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 21 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 21 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 21 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 22 sweep dev_mv=689.18 idd_pct=16.979
oppoints ff_cold 1.62 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 22 source failed: source stepping did not converge, stopped at 1.260 V of supply
oppoints ff_cold 1.62 22 gmin_source failed: source stepping did not converge, stopped at 1.260 V of supply
oppoints ff_cold 1.8 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 22 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 22 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 22 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 22 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 23 sweep dev_mv=693.33 idd_pct=16.517
oppoints ff_cold 1.62 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 23 source failed: source stepping did not converge, stopped at 1.264 V of supply
oppoints ff_cold 1.62 23 gmin_source failed: source stepping did not converge, stopped at 1.264 V of supply
oppoints ff_cold 1.8 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 23 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 23 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 23 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 23 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 24 sweep dev_mv=698.20 idd_pct=16.042
oppoints ff_cold 1.62 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 24 source failed: source stepping did not converge, stopped at 1.268 V of supply
oppoints ff_cold 1.62 24 gmin_source failed: source stepping did not converge, stopped at 1.268 V of supply
oppoints ff_cold 1.8 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 24 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 24 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 24 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 24 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 25 sweep dev_mv=702.13 idd_pct=15.613
oppoints ff_cold 1.62 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 25 source failed: source stepping did not converge, stopped at 1.271 V of supply
oppoints ff_cold 1.62 25 gmin_source failed: source stepping did not converge, stopped at 1.271 V of supply
oppoints ff_cold 1.8 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 25 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 25 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 25 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 25 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 26 sweep dev_mv=706.05 idd_pct=15.187
oppoints ff_cold 1.62 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 26 source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 26 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 26 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 26 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 26 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 26 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 27 sweep dev_mv=710.07 idd_pct=14.762
oppoints ff_cold 1.62 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 27 source failed: source stepping did not converge, stopped at 1.279 V of supply
oppoints ff_cold 1.62 27 gmin_source failed: source stepping did not converge, stopped at 1.279 V of supply
oppoints ff_cold 1.8 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 27 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 27 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 27 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 27 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 28 sweep dev_mv=713.97 idd_pct=14.337
oppoints ff_cold 1.62 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 28 source failed: source stepping did not converge, stopped at 1.282 V of supply
oppoints ff_cold 1.62 28 gmin_source failed: source stepping did not converge, stopped at 1.282 V of supply
oppoints ff_cold 1.8 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 28 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 28 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 28 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 28 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 29 sweep dev_mv=718.14 idd_pct=13.913
oppoints ff_cold 1.62 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 29 source failed: source stepping did not converge, stopped at 1.285 V of supply
oppoints ff_cold 1.62 29 gmin_source failed: source stepping did not converge, stopped at 1.285 V of supply
oppoints ff_cold 1.8 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 29 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 29 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 29 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 29 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 30 sweep dev_mv=722.30 idd_pct=13.490
oppoints ff_cold 1.62 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 30 source failed: source stepping did not converge, stopped at 1.289 V of supply
oppoints ff_cold 1.62 30 gmin_source failed: source stepping did not converge, stopped at 1.289 V of supply
oppoints ff_cold 1.8 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 30 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 30 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 30 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 30 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 31 sweep dev_mv=726.66 idd_pct=13.070
oppoints ff_cold 1.62 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 source failed: source stepping did not converge, stopped at 1.292 V of supply
oppoints ff_cold 1.62 31 gmin_source failed: source stepping did not converge, stopped at 1.292 V of supply
oppoints ff_cold 1.8 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.8 31 source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.8 31 gmin_source failed: source stepping did not converge, stopped at 0.038 V of supply
oppoints ff_cold 1.98 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_cold 1.98 31 gmin_source failed: source stepping did not converge, stopped at 0.204 V of supply
oppoints ff_hot 1.98 0 sweep dev_mv=0.10 idd_pct=0.000
oppoints ff_hot 1.62 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 0 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 0 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 0 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 0 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 0 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 0 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 0 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 1 sweep dev_mv=0.21 idd_pct=0.000
oppoints ff_hot 1.62 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 1 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 1 gmin_source dev_mv=0.03 idd_pct=0.000
oppoints ff_hot 1.8 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 1 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 1 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 1 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 1 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 2 sweep dev_mv=0.30 idd_pct=0.000
oppoints ff_hot 1.62 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 2 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 2 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 2 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 2 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 2 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 2 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 2 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 3 sweep dev_mv=0.32 idd_pct=0.000
oppoints ff_hot 1.62 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 3 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 3 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 3 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 3 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 3 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 3 source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 3 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 4 sweep dev_mv=0.24 idd_pct=0.000
oppoints ff_hot 1.62 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 4 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 4 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 4 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 4 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 4 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 5 sweep dev_mv=0.14 idd_pct=0.000
oppoints ff_hot 1.62 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 5 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 5 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 5 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 5 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 5 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 6 sweep dev_mv=0.09 idd_pct=0.000
oppoints ff_hot 1.62 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 6 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 6 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 6 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 6 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 6 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 6 source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 6 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 7 sweep dev_mv=0.25 idd_pct=0.000
oppoints ff_hot 1.62 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 7 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 7 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 7 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 7 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 7 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 8 sweep dev_mv=0.26 idd_pct=0.000
oppoints ff_hot 1.62 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 8 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 8 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 8 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 8 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 8 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 8 source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 8 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 9 sweep dev_mv=0.12 idd_pct=0.000
oppoints ff_hot 1.62 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 9 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 9 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 9 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 9 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 9 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 9 source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 9 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 10 sweep dev_mv=0.10 idd_pct=0.000
oppoints ff_hot 1.62 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 10 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 10 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 10 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 10 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 10 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 11 sweep dev_mv=0.25 idd_pct=0.000
oppoints ff_hot 1.62 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 11 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 11 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 11 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 11 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 11 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 11 source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 11 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 12 sweep dev_mv=0.09 idd_pct=0.000
oppoints ff_hot 1.62 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 12 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 12 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 12 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 12 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 12 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 12 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 12 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 13 sweep dev_mv=0.14 idd_pct=0.000
oppoints ff_hot 1.62 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 13 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 13 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 13 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 13 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 13 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 13 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 13 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 14 sweep dev_mv=0.25 idd_pct=0.000
oppoints ff_hot 1.62 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 14 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 14 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 14 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 14 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 14 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 14 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 14 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 15 sweep dev_mv=0.08 idd_pct=0.000
oppoints ff_hot 1.62 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 15 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 15 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 15 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 15 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 15 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 15 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 15 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 16 sweep dev_mv=0.49 idd_pct=0.000
oppoints ff_hot 1.62 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 16 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 16 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 16 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 16 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 16 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 16 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 16 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 17 sweep dev_mv=0.15 idd_pct=0.000
oppoints ff_hot 1.62 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 17 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 17 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 17 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 17 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 17 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 17 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 17 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 18 sweep dev_mv=0.36 idd_pct=0.000
oppoints ff_hot 1.62 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 18 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 18 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 18 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 18 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 18 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 18 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 18 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 19 sweep dev_mv=0.20 idd_pct=0.000
oppoints ff_hot 1.62 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 19 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 19 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 19 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 19 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 19 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 19 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 19 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 20 sweep dev_mv=0.14 idd_pct=0.000
oppoints ff_hot 1.62 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 20 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 20 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 20 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 20 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 20 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 20 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 20 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 21 sweep dev_mv=0.12 idd_pct=0.000
oppoints ff_hot 1.62 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 21 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 21 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 21 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 21 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 21 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 21 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 21 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 22 sweep dev_mv=0.11 idd_pct=0.000
oppoints ff_hot 1.62 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 22 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 22 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 22 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 22 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 22 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 22 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 22 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 23 sweep dev_mv=0.14 idd_pct=0.000
oppoints ff_hot 1.62 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 23 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 23 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 23 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 23 gmin_source dev_mv=0.02 idd_pct=0.000
oppoints ff_hot 1.98 23 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 23 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 23 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 24 sweep dev_mv=0.09 idd_pct=0.000
oppoints ff_hot 1.62 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 24 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 24 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 24 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 24 gmin_source dev_mv=0.02 idd_pct=0.000
oppoints ff_hot 1.98 24 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 24 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 24 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 25 sweep dev_mv=0.11 idd_pct=0.000
oppoints ff_hot 1.62 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 25 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 25 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 25 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 25 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 25 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 25 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 25 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 26 sweep dev_mv=0.13 idd_pct=0.000
oppoints ff_hot 1.62 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 26 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 26 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.8 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 26 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 26 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 26 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 26 source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 26 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 27 sweep dev_mv=0.04 idd_pct=0.000
oppoints ff_hot 1.62 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 27 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 27 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 27 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 27 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 27 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 27 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 27 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 28 sweep dev_mv=0.09 idd_pct=0.000
oppoints ff_hot 1.62 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 28 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 28 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 28 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 28 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 28 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 28 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 28 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 29 sweep dev_mv=0.12 idd_pct=0.000
oppoints ff_hot 1.62 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 29 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 29 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 29 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 29 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 29 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 29 source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 29 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 30 sweep dev_mv=0.12 idd_pct=0.000
oppoints ff_hot 1.62 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 30 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 30 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 30 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 30 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 30 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 30 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 30 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 sweep dev_mv=0.10 idd_pct=0.000
oppoints ff_hot 1.62 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 gmin_source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 31 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.8 31 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints ff_hot 1.98 31 gmin dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 source dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 gmin_source dev_mv=0.01 idd_pct=0.000
oppoints tt 1.62 0 ramp_10ns dev_mv=0.00 idd_pct=0.001
oppoints tt 1.62 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 0 ramp_100us dev_mv=0.00 idd_pct=0.002
oppoints tt 1.62 0 force_nbias_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_nbias_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_vcm_ref_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_vcm_ref_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_pbias_x_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_pbias_x_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_pbias_y_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_pbias_y_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_ctlx_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_ctlx_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_ctly_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_ctly_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.001
oppoints tt 1.62 0 force_ref_gate_high dev_mv=0.00 idd_pct=0.003
oppoints tt 1.62 0 force_pcas_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints tt 1.62 0 force_p3_low dev_mv=0.00 idd_pct=0.002
oppoints tt 1.62 0 force_p3_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_n4_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_n4_high dev_mv=0.00 idd_pct=0.002
oppoints tt 1.62 0 force_p5_low dev_mv=0.00 idd_pct=0.002
oppoints tt 1.62 0 force_p5_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_ncas_low dev_mv=0.00 idd_pct=0.001
oppoints tt 1.62 0 force_ncas_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_nu_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_nu_high dev_mv=0.00 idd_pct=0.002
oppoints tt 1.62 0 force_pv_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_pv_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_rcas_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_rcas_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_amp_x_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_amp_x_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_amp_y_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_amp_y_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.62 0 force_all_low dev_mv=0.00 idd_pct=0.002
oppoints tt 1.62 0 force_all_high dev_mv=0.00 idd_pct=0.001
oppoints tt 1.62 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints tt 1.62 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 0 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 0 ramp_100us dev_mv=0.00 idd_pct=0.002
oppoints tt 1.98 0 force_nbias_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_nbias_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_vcm_ref_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_vcm_ref_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_pbias_x_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_pbias_x_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_pbias_y_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_pbias_y_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_ctlx_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_ctlx_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_ctly_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_ctly_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.001
oppoints tt 1.98 0 force_ref_gate_high dev_mv=0.00 idd_pct=0.003
oppoints tt 1.98 0 force_pcas_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints tt 1.98 0 force_p3_low dev_mv=0.00 idd_pct=0.002
oppoints tt 1.98 0 force_p3_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_n4_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_n4_high dev_mv=0.00 idd_pct=0.002
oppoints tt 1.98 0 force_p5_low dev_mv=0.00 idd_pct=0.002
oppoints tt 1.98 0 force_p5_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_ncas_low dev_mv=0.00 idd_pct=0.001
oppoints tt 1.98 0 force_ncas_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_nu_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_nu_high dev_mv=0.00 idd_pct=0.002
oppoints tt 1.98 0 force_pv_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_pv_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_rcas_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_rcas_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_amp_x_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_amp_x_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_amp_y_low dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_amp_y_high dev_mv=0.01 idd_pct=0.003
oppoints tt 1.98 0 force_all_low dev_mv=0.00 idd_pct=0.002
oppoints tt 1.98 0 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints tt 1.98 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 0 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 0 ramp_100us dev_mv=0.00 idd_pct=0.001
oppoints ss_cold 1.62 0 force_nbias_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_nbias_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_vcm_ref_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_vcm_ref_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_pbias_x_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_pbias_x_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_pbias_y_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_pbias_y_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_ctlx_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_ctlx_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_ctly_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_ctly_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 0 force_ref_gate_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_pcas_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.62 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints ss_cold 1.62 0 force_p3_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_p3_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.62 0 force_n4_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.62 0 force_n4_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_p5_low dev_mv=0.00 idd_pct=0.001
oppoints ss_cold 1.62 0 force_p5_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.62 0 force_ncas_low dev_mv=0.00 idd_pct=0.001
oppoints ss_cold 1.62 0 force_ncas_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_nu_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_nu_high dev_mv=0.00 idd_pct=0.001
oppoints ss_cold 1.62 0 force_pv_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_pv_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_rcas_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_rcas_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_amp_x_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_amp_x_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_amp_y_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_amp_y_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_all_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.62 0 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 0 droop dev_mv=0.00 idd_pct=0.001
oppoints ss_cold 1.62 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 droop dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.62 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 0 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 0 ramp_100us dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.98 0 force_nbias_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_nbias_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_vcm_ref_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_vcm_ref_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_pbias_x_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_pbias_x_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_pbias_y_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_pbias_y_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_ctlx_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_ctlx_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_ctly_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_ctly_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 0 force_ref_gate_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.98 0 force_pcas_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints ss_cold 1.98 0 force_p3_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.98 0 force_p3_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_n4_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_n4_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.98 0 force_p5_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.98 0 force_p5_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_ncas_low dev_mv=0.00 idd_pct=0.001
oppoints ss_cold 1.98 0 force_ncas_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_nu_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_nu_high dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.98 0 force_pv_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_pv_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_rcas_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_rcas_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_amp_x_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_amp_x_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_amp_y_low dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_amp_y_high dev_mv=0.00 idd_pct=0.003
oppoints ss_cold 1.98 0 force_all_low dev_mv=0.00 idd_pct=0.002
oppoints ss_cold 1.98 0 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 0 droop dev_mv=0.00 idd_pct=0.001
oppoints ss_cold 1.98 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 droop dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints ss_cold 1.98 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 0 ramp_10ns dev_mv=0.00 idd_pct=0.001
oppoints ss_hot 1.62 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 0 ramp_100us dev_mv=0.00 idd_pct=0.003
oppoints ss_hot 1.62 0 force_nbias_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_nbias_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_vcm_ref_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_vcm_ref_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_pbias_x_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_pbias_x_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_pbias_y_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_pbias_y_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_ctlx_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_ctlx_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_ctly_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_ctly_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.001
oppoints ss_hot 1.62 0 force_ref_gate_high dev_mv=0.01 idd_pct=0.003
oppoints ss_hot 1.62 0 force_pcas_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints ss_hot 1.62 0 force_p3_low dev_mv=0.00 idd_pct=0.002
oppoints ss_hot 1.62 0 force_p3_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_n4_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_n4_high dev_mv=0.00 idd_pct=0.002
oppoints ss_hot 1.62 0 force_p5_low dev_mv=0.01 idd_pct=0.003
oppoints ss_hot 1.62 0 force_p5_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_ncas_low dev_mv=0.00 idd_pct=0.002
oppoints ss_hot 1.62 0 force_ncas_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_nu_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_nu_high dev_mv=0.00 idd_pct=0.002
oppoints ss_hot 1.62 0 force_pv_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_pv_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_rcas_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_rcas_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_amp_x_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_amp_x_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_amp_y_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_amp_y_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.62 0 force_all_low dev_mv=0.00 idd_pct=0.003
oppoints ss_hot 1.62 0 force_all_high dev_mv=0.00 idd_pct=0.001
oppoints ss_hot 1.62 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.62 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 0 ramp_10ns dev_mv=0.00 idd_pct=0.001
oppoints ss_hot 1.98 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 0 ramp_100us dev_mv=0.01 idd_pct=0.003
oppoints ss_hot 1.98 0 force_nbias_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_nbias_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_vcm_ref_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_vcm_ref_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_pbias_x_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_pbias_x_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_pbias_y_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_pbias_y_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_ctlx_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_ctlx_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_ctly_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_ctly_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.001
oppoints ss_hot 1.98 0 force_ref_gate_high dev_mv=0.01 idd_pct=0.003
oppoints ss_hot 1.98 0 force_pcas_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints ss_hot 1.98 0 force_p3_low dev_mv=0.01 idd_pct=0.003
oppoints ss_hot 1.98 0 force_p3_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_n4_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_n4_high dev_mv=0.01 idd_pct=0.003
oppoints ss_hot 1.98 0 force_p5_low dev_mv=0.01 idd_pct=0.003
oppoints ss_hot 1.98 0 force_p5_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_ncas_low dev_mv=0.00 idd_pct=0.002
oppoints ss_hot 1.98 0 force_ncas_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_nu_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_nu_high dev_mv=0.00 idd_pct=0.002
oppoints ss_hot 1.98 0 force_pv_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_pv_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_rcas_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_rcas_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_amp_x_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_amp_x_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_amp_y_low dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_amp_y_high dev_mv=0.01 idd_pct=0.004
oppoints ss_hot 1.98 0 force_all_low dev_mv=0.01 idd_pct=0.003
oppoints ss_hot 1.98 0 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints ss_hot 1.98 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 0 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 0 ramp_100us dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_nbias_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_nbias_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_vcm_ref_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_vcm_ref_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_pbias_x_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_pbias_x_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_pbias_y_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_pbias_y_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_ctlx_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_ctlx_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_ctly_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_ctly_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 0 force_ref_gate_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_pcas_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.62 0 force_p3_low dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.62 0 force_p3_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_n4_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_n4_high dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.62 0 force_p5_low dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.62 0 force_p5_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_ncas_low dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.62 0 force_ncas_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_nu_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_nu_high dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.62 0 force_pv_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_pv_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_rcas_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_rcas_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_amp_x_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_amp_x_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_amp_y_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_amp_y_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.62 0 force_all_low dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.62 0 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.62 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 0 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 0 ramp_100us dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_nbias_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_nbias_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_vcm_ref_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_vcm_ref_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_pbias_x_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_pbias_x_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_pbias_y_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_pbias_y_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_ctlx_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_ctlx_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_ctly_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_ctly_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 0 force_ref_gate_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_pcas_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.98 0 force_p3_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_p3_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_n4_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_n4_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_p5_low dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.98 0 force_p5_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_ncas_low dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.98 0 force_ncas_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_nu_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_nu_high dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.98 0 force_pv_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_pv_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_rcas_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_rcas_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_amp_x_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_amp_x_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_amp_y_low dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_amp_y_high dev_mv=0.00 idd_pct=0.002
oppoints ff_cold 1.98 0 force_all_low dev_mv=0.00 idd_pct=0.001
oppoints ff_cold 1.98 0 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints ff_cold 1.98 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 0 ramp_10ns dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.62 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 0 ramp_100us dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.62 0 force_nbias_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_nbias_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_vcm_ref_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_vcm_ref_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_pbias_x_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_pbias_x_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_pbias_y_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_pbias_y_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_ctlx_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_ctlx_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_ctly_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_ctly_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.62 0 force_ref_gate_high dev_mv=0.00 idd_pct=0.003
oppoints ff_hot 1.62 0 force_pcas_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.62 0 force_p3_low dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.62 0 force_p3_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_n4_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_n4_high dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.62 0 force_p5_low dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.62 0 force_p5_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_ncas_low dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.62 0 force_ncas_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_nu_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_nu_high dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.62 0 force_pv_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_pv_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_rcas_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_rcas_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_amp_x_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_amp_x_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_amp_y_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_amp_y_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.62 0 force_all_low dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.62 0 force_all_high dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.62 0 droop dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.62 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 droop dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.62 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 0 ramp_10ns dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.98 0 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 0 ramp_100us dev_mv=0.00 idd_pct=0.003
oppoints ff_hot 1.98 0 force_nbias_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_nbias_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_vcm_ref_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_vcm_ref_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_pbias_x_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_pbias_x_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_pbias_y_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_pbias_y_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_ctlx_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_ctlx_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_ctly_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_ctly_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_ref_gate_low dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.98 0 force_ref_gate_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_pcas_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_pcas_high dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.98 0 force_p3_low dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.98 0 force_p3_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_n4_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_n4_high dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.98 0 force_p5_low dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.98 0 force_p5_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_ncas_low dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.98 0 force_ncas_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_nu_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_nu_high dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.98 0 force_pv_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_pv_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_rcas_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_rcas_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_amp_x_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_amp_x_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_amp_y_low dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_amp_y_high dev_mv=0.01 idd_pct=0.003
oppoints ff_hot 1.98 0 force_all_low dev_mv=0.00 idd_pct=0.002
oppoints ff_hot 1.98 0 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 0 droop dev_mv=0.00 idd_pct=0.001
oppoints ff_hot 1.98 31 ramp_10ns dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 ramp_100us dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_nbias_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_nbias_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_vcm_ref_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_vcm_ref_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_pbias_x_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_pbias_x_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_pbias_y_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_pbias_y_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_ctlx_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_ctlx_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_ctly_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_ctly_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_ref_gate_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_ref_gate_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_pcas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_pcas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_p3_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_p3_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_n4_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_n4_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_p5_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_p5_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_ncas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_ncas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_nu_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_nu_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_pv_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_pv_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_rcas_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_rcas_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_amp_x_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_amp_x_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_amp_y_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_amp_y_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_all_low dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 force_all_high dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 droop dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 16 ramp_1us dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 from0_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 31 from0_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 0 from31_msb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 0 from31_lsb_first dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 16 from15_via31 dev_mv=0.00 idd_pct=0.000
oppoints ff_hot 1.98 16 from15_via0 dev_mv=0.00 idd_pct=0.000
oppoints_worst_dev_mv = failed
```

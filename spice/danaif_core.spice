* danaif_core: active inductor and negative resistor, the drawn level

.subckt danaif_core xp xn yp yn nbias pbias pnr ctlx ctly narrow vdd vss
Xai xp xn yp yn nbias pbias pnr ctlx ctly vdd vss danaif_ai
Xnr xp xn nbias narrow vss danaif_nr
.ends danaif_core

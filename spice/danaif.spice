* danaif: 401.5 MHz active-inductor band-pass filter, top level

.subckt danaif inp inn outp outn narrow trim4 trim3 trim2 trim1 trim0 iref vdd vss
Xbias iref trim4 trim3 trim2 trim1 trim0 narrow nbias nfix pbias_x pbias_y vcm_ref vdd vss danaif_bias
Xgm inp inn xp xn nbias vcm_ref vss danaif_gm_in
Xcore xp xn yp yn nbias pbias_x pbias_y ctlx ctly narrow vdd vss danaif_core
Xcmx xp xn vcm_ref ctlx nfix nbias vdd vss danaif_cmfb
Xcmy yp yn vcm_ref ctly nfix nbias vdd vss danaif_cmfb
Xbp xp outp nfix vdd vss danaif_buf
Xbn xn outn nfix vdd vss danaif_buf

* wire loads between blocks, estimated
CWNB nbias vss 60f
CWPX pbias_x vss 30f
CWPY pbias_y vss 20f
CWNF nfix vss 30f
CWVR vcm_ref vss 20f
CWXP xp vss 15f
CWXN xn vss 15f
CWOP outp vss 15f
CWON outn vss 15f
.ends danaif

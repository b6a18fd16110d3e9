* danaif_nr: switched cross-coupled negative resistor across x
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W/nf + 0.29) ceil((nf + 1)/2)

.subckt danaif_nr xp xn nbias narrow vss

* cross-coupled pair
* same density as the gyrator pairs, so that its gm tracks w0 C after trim
* W=10.14 sets G_nr about 0.76 G_w (narrow bandwidth 28 MHz at tt)
XMN1 xp xn tn vss sky130_fd_pr__nfet_01v8 W=10.14 L=0.5 nf=2 ad=2.941 as=2.941 pd=21.44 ps=21.44
XMN2 xn xp tn vss sky130_fd_pr__nfet_01v8 W=10.14 L=0.5 nf=2 ad=2.941 as=2.941 pd=21.44 ps=21.44

* tail
* 7.3 units, in the same ratio to the gyrator tail as the pair widths
XMTN tn nbias sw vss sky130_fd_pr__nfet_01v8 W=29.1 L=1 nf=4 ad=8.439 as=8.439 pd=45.39 ps=45.39
* mode switch at the tail's source, 20 mV drop at 85 uA
XMSW sw narrow vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* wire load, estimated
CWTN tn vss 5f
.ends danaif_nr

* danaif_core: active inductor and negative resistor, drawn as one cell
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W/nf + 0.29) ceil((nf + 1)/2). A unit is one
* nbias copy (nfet W=4 L=1) or one pbias copy (pfet W=10 L=1), 11.5 uA at tt when trimmed.

.subckt danaif_core xp xn yp yn nbias pbias pnr ctlx ctly narrow vdd vss

* x to y transconductor
* W=45 L=0.5: 2.5 mS at gm/ID 12, ft 4 GHz, gm/gds 78
XMA1 yp xp ta vss sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=6 ad=13.05 as=13.05 pd=62.32 ps=62.32
XMA2 yn xn ta vss sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=6 ad=13.05 as=13.05 pd=62.32 ps=62.32
* 32 units, 0.37 mA at tt, Vdsat 0.15 V
XMTA ta nbias vss vss sky130_fd_pr__nfet_01v8 W=128 L=1 nf=16 ad=37.12 as=37.12 pd=149.22 ps=149.22

* y to x transconductor, crossed back
* identical to the x to y pair, so that the Cgd couplings cancel
XMB1 xn yp tb vss sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=6 ad=13.05 as=13.05 pd=62.32 ps=62.32
XMB2 xp yn tb vss sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=6 ad=13.05 as=13.05 pd=62.32 ps=62.32
XMTB tb nbias vss vss sky130_fd_pr__nfet_01v8 W=128 L=1 nf=16 ad=37.12 as=37.12 pd=149.22 ps=149.22

* loss element
* The diode pair runs at 3.5 times the gyrator's density. Its gm then falls against the
* gyrator's where the trimmed current is high (ss_hot), which cancels the output
* conductances that rise with the current. W=8 flattens the narrow bandwidth over corners.
XML1 xp xp tl vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XML2 xn xn tl vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 15.5 units, with the pair about 0.78 mS per side (Q_w 3.4)
XMTL tl nbias vss vss sky130_fd_pr__nfet_01v8 W=62 L=1 nf=4 ad=17.98 as=17.98 pd=94.74 ps=94.74

* x loads
* 31 of the 38.25 units that pair B, the loss element and gm_in sink on each side
XMPX1 xp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=310.0 L=1 nf=31 ad=89.9 as=89.9 pd=329.28 ps=329.28
XMPX2 xn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=310.0 L=1 nf=31 ad=89.9 as=89.9 pd=329.28 ps=329.28
* negative resistor share, 3.64 units, off in wide mode
XMPR1 xp pnr vdd vdd sky130_fd_pr__pfet_01v8 W=36.4 L=1 nf=4 ad=10.556 as=10.556 pd=56.34 ps=56.34
XMPR2 xn pnr vdd vdd sky130_fd_pr__pfet_01v8 W=36.4 L=1 nf=4 ad=10.556 as=10.556 pd=56.34 ps=56.34
* steered by the x loop, 8 units carrying about 7
XMSX1 xp ctlx vdd vdd sky130_fd_pr__pfet_01v8 W=80.0 L=1 nf=8 ad=23.2 as=23.2 pd=102.9 ps=102.9
XMSX2 xn ctlx vdd vdd sky130_fd_pr__pfet_01v8 W=80.0 L=1 nf=8 ad=23.2 as=23.2 pd=102.9 ps=102.9

* y loads
* 12 fixed and 4 steered units for the 16 that pair A sinks
XMPY1 yp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=120.0 L=1 nf=12 ad=34.8 as=34.8 pd=144.06 ps=144.06
XMPY2 yn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=120.0 L=1 nf=12 ad=34.8 as=34.8 pd=144.06 ps=144.06
XMSY1 yp ctly vdd vdd sky130_fd_pr__pfet_01v8 W=40.0 L=1 nf=4 ad=11.6 as=11.6 pd=61.74 ps=61.74
XMSY2 yn ctly vdd vdd sky130_fd_pr__pfet_01v8 W=40.0 L=1 nf=4 ad=11.6 as=11.6 pd=61.74 ps=61.74

* tank capacitors, bottom plate on vss
* 0.51 pF on x and 0.8 pF on y, so that both nodes carry about 1 pF with their devices
XCX1 xp vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCX2 xn vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCY1 yp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCY2 yn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* wire loads, estimated
CWXP xp vss 20f
CWXN xn vss 20f
CWYP yp vss 15f
CWYN yn vss 15f

* negative resistor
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
.ends danaif_core

* danaif_ai: gyrator-C active inductor with its loads and loss element
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W/nf + 0.29) ceil((nf + 1)/2). A unit is one
* nbias copy (nfet W=4 L=1) or one pbias copy (pfet W=10 L=1), 11.5 uA at tt when trimmed.

.subckt danaif_ai xp xn yp yn nbias pbias pnr ctlx ctly vdd vss

* x to y transconductor
* W=45 L=0.5: 2.5 mS at gm/ID 12, ft 4 GHz, gm/gds 78
XMA1 yp xp ta vss sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=6 ad=13.05 as=13.05 pd=31.16 ps=31.16
XMA2 yn xn ta vss sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=6 ad=13.05 as=13.05 pd=31.16 ps=31.16
* 32 units, 0.37 mA at tt, Vdsat 0.15 V
XMTA ta nbias vss vss sky130_fd_pr__nfet_01v8 W=128 L=1 nf=16 ad=37.12 as=37.12 pd=153.22 ps=153.22

* y to x transconductor, crossed back
* identical to the x to y pair, so that the Cgd couplings cancel
XMB1 xn yp tb vss sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=6 ad=13.05 as=13.05 pd=31.16 ps=31.16
XMB2 xp yn tb vss sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=6 ad=13.05 as=13.05 pd=31.16 ps=31.16
XMTB tb nbias vss vss sky130_fd_pr__nfet_01v8 W=128 L=1 nf=16 ad=37.12 as=37.12 pd=153.22 ps=153.22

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
XMPX1 xp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=340.0 L=1 nf=34 ad=98.6 as=98.6 pd=370.44 ps=370.44
XMPX2 xn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=340.0 L=1 nf=34 ad=98.6 as=98.6 pd=370.44 ps=370.44
* negative resistor share, 3.64 units, off in wide mode
XMPR1 xp pnr vdd vdd sky130_fd_pr__pfet_01v8 W=36.4 L=1 nf=4 ad=10.56 as=10.56 pd=56.34 ps=56.34
XMPR2 xn pnr vdd vdd sky130_fd_pr__pfet_01v8 W=36.4 L=1 nf=4 ad=10.56 as=10.56 pd=56.34 ps=56.34
* steered by the x loop, about 7 units of 8 at balance
XMSX1 xp ctlx vdd vdd sky130_fd_pr__pfet_01v8 W=50.0 L=1 nf=5 ad=14.5 as=14.5 pd=61.74 ps=61.74
XMSX2 xn ctlx vdd vdd sky130_fd_pr__pfet_01v8 W=50.0 L=1 nf=5 ad=14.5 as=14.5 pd=61.74 ps=61.74

* y loads
* 14 fixed and 2 steered units for the 16 that pair A sinks
XMPY1 yp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=150.0 L=1 nf=15 ad=43.5 as=43.5 pd=164.64 ps=164.64
XMPY2 yn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=150.0 L=1 nf=15 ad=43.5 as=43.5 pd=164.64 ps=164.64
XMSY1 yp ctly vdd vdd sky130_fd_pr__pfet_01v8 W=10.0 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSY2 yn ctly vdd vdd sky130_fd_pr__pfet_01v8 W=10.0 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
.ends danaif_ai

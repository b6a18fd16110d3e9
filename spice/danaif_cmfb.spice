* danaif_cmfb: common-mode loop of one node pair
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W/nf + 0.29) ceil((nf + 1)/2). An nfix copy is
* nfet W=4 L=1, 10 uA. A load unit is pfet W=10 L=0.5. Tails, pair, sources and mirror are
* long for matching, because the degenerated pair turns every current mismatch into offset.

.subckt danaif_cmfb p n vref ctl nfix nbias vdd vss

* sense
* 260 kohm each at tt, 222 kohm at the low resistor corner
XRS1 p sense vss sky130_fd_pr__res_high_po W=0.35 L=260
XRS2 n sense vss sky130_fd_pr__res_high_po W=0.35 L=260

* input pair
* A tail on each side and 70 kohm between the sources set gm near 28 uS with no DC drop,
* so that 20 uA a side slews the 3 pF output at 6.5 V/us while the loop stays near 2 MHz.
XMI1 fold vref source1 vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMI2 amp sense source2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XRD source1 source2 vss sky130_fd_pr__res_high_po W=0.35 L=70
XMT1 source1 nfix vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=4 ad=5.8 as=5.8 pd=31.74 ps=31.74
XMT2 source2 nfix vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=4 ad=5.8 as=5.8 pd=31.74 ps=31.74

* folding sources, 30 uA a side
* The PMOS threshold near 1 V leaves no room for a PMOS mirror above the 1.1 V inputs, so
* the pair folds into an NMOS mirror.
XMBN pload nfix vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB pload pload vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=8 nf=4 ad=9.28 as=9.28 pd=49.74 ps=49.74
XMS1 fold pload vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=8 nf=12 ad=27.84 as=27.84 pd=116.06 ps=116.06
XMS2 amp pload vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=8 nf=12 ad=27.84 as=27.84 pd=116.06 ps=116.06

* fold mirror
* long diode, holds fold near 1 V so that the input pair stays saturated
XMD fold fold vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO amp fold vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* The amplifier output is the dominant pole. The node's own pole sits above the loop
* because of the common-mode conductance in the core.
XCC amp vss sky130_fd_pr__cap_mim_m3_1 W=39 L=39

* level shift onto ctl
* 2 kohm of degeneration keeps the loop gain from following the operating point. The
* stability bench breaks the loop at this gate (amp) for double injection.
XMLS ctl amp ls vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRLS ls limit vss sky130_fd_pr__res_high_po W=0.35 L=2
* Three trimmed units cap the level shifter at three times what balance needs, so that the
* steered range follows the sinks, and hold the steered loads off until nbias is up.
XMLG limit nbias vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=3 ad=3.48 as=3.48 pd=17.16 ps=17.16
* two steered units against 12 a side on x and 6 on y, so that 0.1 V stays across XMLS
* and its resistor at ss_cold, code 31
XMCD ctl ctl vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* wire loads, estimated
CWSE sense vss 5f
CWAM amp vss 10f
CWCT ctl vss 30f
.ends danaif_cmfb

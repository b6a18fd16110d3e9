* danaif_cmfb: common-mode loop of one node pair
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W/nf + 0.29) ceil((nf + 1)/2). A PMOS unit is
* pfet W=16 L=4 (one finger) at 1 uA. An nfix copy is nfet W=1 L=1, 2 uA at 0.3 V.

.subckt danaif_cmfb p n vref ctl nfix nbias vdd vss

* sense
* 260 kohm each at tt, 222 kohm at the low resistor corner
XRS1 p sense vss sky130_fd_pr__res_high_po W=0.35 L=260
XRS2 n sense vss sky130_fd_pr__res_high_po W=0.35 L=260

* input pair and tail
* 2 uA each at gm/ID 10, L=4 for matching; the sense side drains into a dummy
XMI1 dummy sense tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 fold vref tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two separate nfix copies, 4.1 uA; one W=2 nf=2 device does not match XMB3 at the hot corners
XMT1 tail nfix vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tail nfix vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding
* three units, so that 1 uA is left for the diode at balance
XMF1 fold pload vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=4 nf=3 ad=13.92 as=13.92 pd=65.16 ps=65.16
* long diode at 1 uA holds fold at 0.8 to 0.9 V, 0.5 V above the tail
XMD1 fold fold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* four units take the whole tail when the common mode is high; the diode at the
* density of XMD1 gives XMI1 the drain voltage of XMI2
XMF2 dummy pload vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=4 nf=4 ad=18.56 as=18.56 pd=97.74 ps=97.74
XMD2 dummy dummy vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output
* mirror of XMD1 against one unit, 1 uA: 43 to 46 dB, 1 uA up and 2 uA down
XMO1 amp fold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO2 amp pload vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* unit current replica
* two units carry one nfix copy, half the tail
XMB1 pload pload vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
* copy of XMI2 at its balance current, so that XMB3 sits at the tail voltage
XMB2 pload vref replica vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 replica nfix vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
* 11 pF in series with 23 kohm, zero near 0.6 MHz. The zero keeps the loop gain up
* around 1 MHz, where x and y couple through the gyrator tails (doc/failures.md).
XRZ amp zero vss sky130_fd_pr__res_high_po W=0.35 L=23
* half of it to vdd, so that the supply ramp leaves amp near vdd/2, close to where it
* settles, instead of at 0 V (a slew of 0.9 V at 0.1 V/us)
XCC1 zero vss sky130_fd_pr__cap_mim_m3_1 W=52 L=52
XCC2 zero vdd sky130_fd_pr__cap_mim_m3_1 W=52 L=52

* level shift onto ctl
* twelve load units against 8 steered units a side on x and 4 on y, so that the
* amplifier sees a gain of 2/3 and 1/3 from ctl to the tank whatever the steered range
XMCD ctl ctl vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=1 nf=12 ad=34.8 as=34.8 pd=144.06 ps=144.06
* nine trimmed units carry most of the diode current, so the steered range follows
* the code while the loop gain does not
XMFS ctl nbias vss vss sky130_fd_pr__nfet_01v8 W=36 L=1 nf=9 ad=10.44 as=10.44 pd=42.9 ps=42.9
* short and dense: 15 to 185 uA over codes and corners, saturated with ctl at 0.22 V.
* The stability bench breaks the loop at this gate (amp) for double injection.
XMLS ctl amp vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
* 0.5 pF to vdd; more would pull the ctl pole toward the unity gain
XCB ctl vdd sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* start-up kick
* While sense is below about 0.7 V (tank common mode far below vref), a 12 to 34 uA
* source charges the compensation capacitor, which the amplifier alone slews at 0.1 V/us.
* The kick gates sit on vss because pload settles late in a supply ramp.
* weak pull-up, 1.6 to 5 uA, against a detector that trips at sense 0.64 to 0.73 V
XMK1 cmlow vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK2 cmlow sense vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter, no current while the kick is off
XMK3 kickn vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK4 kickn cmlow kick_en vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The kick waits for nbias. Without the tails the tank sits low for the first 1.5 us of a
* ramp, and a kick then would leave the loads fully on once the tails arrive.
XMK7 kick_en nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kick source and its switch, 10 fA when off
XMK5 kick vss vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK6 zero kickn kick vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
CWSE sense vss 5f
CWCT ctl vss 30f
.ends danaif_cmfb

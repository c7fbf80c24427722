* ---------------------------------------------------------------------------
* carlumo_comp.spice -- nested Miller capacitors and feedforward PMOS
* ---------------------------------------------------------------------------

.subckt carlumo_comp VIN VSS V1 VG VOUT VBN ENI HOLD HOLDB VF

* Miller capacitors, bottom plates on VOUT
XCM1  V1   VOUT sky130_fd_pr__cap_mim_m3_1 w=58 l=58  $ outer, 6.7 pF: crossover 330 to 570 kHz, 60 deg at the crossings of passives and process
XCM2  VG   VOUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ inner, 5 pF: gm2/Cm2 kept, and Mf's zero within twice the pole pair

* ---------------------------------------------------------------------------
* Feedforward
* ---------------------------------------------------------------------------
* The gate of Mf is coupled to V1 through a MIM and biased from its own diode, because with its
* gate on V1 it would run in strong inversion at hundreds of microamps at ff and 1.98 V. The diode
* runs at a low current density, so Mf gets twice the gm per microampere of a VBP copy.

XCC   VF   V1   sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, about five times the gate of Mf
XCX   VF   VIN  sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF: VF follows a supply ramp, where RB alone left it 0.1 V behind VD
XRB   VD   VF   VSS sky130_fd_pr__res_high_po w=0.35 l=1300  $ 1.2 MOhm: corner near 60 kHz, so VIN no longer reaches V1 through Cc at 100 kHz

XMFS  VD   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=2   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58    $ one bias unit
XMFD  VD   VD   VIN  VIN  sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06  as=4.06  pd=28.58  ps=28.58   $ gm/ID 16, L 0.5: one unit at a low density
XMF   VOUT VF   VIN  VIN  sky130_fd_pr__pfet_01v8 w=84 l=0.5 nf=6 ad=12.18 as=16.24 pd=85.74  ps=114.32  $ six diodes, 27 uA and gmf 430 uS at tt

* ---------------------------------------------------------------------------
* Bleeder
* ---------------------------------------------------------------------------
* While VOUT stands above its target with the pass device off, as after a supply ramp with little
* load, V1 sits at its upper rail, and as it comes back down Cc drags VF below its diode, so that
* Mf keeps charging VOUT. XMB sinks from VOUT with its gate on V1: at the operating point it is a
* small part of the minimum load, and with V1 raised it outweighs Mf and brings VOUT down.

XMB   VOUT V1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ about five times XMI: a few bias units at the operating point, Mf's current at V1 0.2 V higher

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* Mf is turned off at its diode node, because 0.1 uA into VF through RB would
* already move its current.

XMED  VD   ENI  VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds VD, and through RB VF, at VIN

* ---------------------------------------------------------------------------
* Hold of VF
* ---------------------------------------------------------------------------
* After an EN low pulse V1 climbs back from VSS, and through Cc it would leave VF far
* below VD, which RB alone restores only over microseconds. HOLD ties VF to VD from
* EN falling until V1 is back, through a pair because VD sits near 0.5 V at ss_cold,
* where a PMOS alone would be off.

XMHN  VF   HOLD  VD  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few kOhm against RB, and little capacitance on VF
XMHP  VF   HOLDB VD  VIN  sky130_fd_pr__pfet_01v8 w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries VF to VIN with VD while EN is low

.ends carlumo_comp

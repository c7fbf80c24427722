* ---------------------------------------------------------------------------
* carlumo_gm2.spice -- second stage, NMOS folded through PMOS mirror
* ---------------------------------------------------------------------------

.subckt carlumo_gm2 VIN VSS V1 VG VBN VBP ENB ENI

* input, gate on V1
XMI   ND   V1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ gm/ID 15, L 2: half the W/L of the first-stage mirror device at half its current, gm2 near 43 uS

* PMOS mirror
XMD   ND   ND   VIN  VIN  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 12, L 0.5: low ro
XMO   VG   ND   VIN  VIN  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to XMD, short L: VG follows VIN

* sink
XMS   VG   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.25 l=4 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ L 4 for its ro. Nine sixteenths of a unit: it alone slews VG down on the load step, and more lifts the power-up peak

* ---------------------------------------------------------------------------
* V1 clamp
* ---------------------------------------------------------------------------
* Holds V1 a little below its operating point while the first stage is driven to its
* low rail, as on start-up and enable, so that V1 need not climb back 0.4 V before the pass
* device turns off. XMCS has the W/L of the first-stage mirror device and outweighs XMCB two to
* one at the operating point, so CLAMP sits at VSS and XMCL is off in regulation.

XMCS  CLAMP V1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=6 l=2   nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the W/L of the first-stage mirror device
XMCB  CLAMP VBP   VIN  VIN  sky130_fd_pr__pfet_01v8 w=4 l=2   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ half a bias unit: the clamp closer to the operating point holds the enable peak
XMCL  VIN   CLAMP V1   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ follower, sources up to the whole tail current

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* V1 and CLAMP float once the bias stops, so both are held at VSS, which keeps XMI,
* XMCL and the bleeder off. The pass gate is pulled to VIN.

XMEV  V1    ENB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds V1 at VSS
XMEC  CLAMP ENB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds CLAMP at VSS
XMEG  VG    ENI   VIN  VIN  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ low threshold: holds the pass device off from early in a supply ramp

.ends carlumo_gm2

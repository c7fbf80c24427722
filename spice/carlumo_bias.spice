* ---------------------------------------------------------------------------
* carlumo_bias.spice -- beta multiplier bias with start-up
* ---------------------------------------------------------------------------

.subckt carlumo_bias VIN VSS VBP VBN ENB ENI

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* The resistor degenerates the PMOS side, so the PMOS diode branch needs only
* one VSG and one NMOS saturation voltage, which still fits at ss, -20 C, 1.6 V.

XMN1  VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ gm/ID 10, L 2: the unit of every sink, 4.7 uA at tt
XMN2  VBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ equal to XMN1, 1:1 branches

XMP3  VBP  VBP  VIN  VIN  sky130_fd_pr__pfet_01v8 w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ gm/ID 10, L 2: low VSG leaves XMN2 0.35 V at ss_cold
* K = 4 units of XMP3, bulk on source against body effect
XMP4A VBN  VBP  SRC  SRC  sky130_fd_pr__pfet_01v8 w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ gm/ID 15 at a quarter of the unit
XMP4B VBN  VBP  SRC  SRC  sky130_fd_pr__pfet_01v8 w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58
XMP4C VBN  VBP  SRC  SRC  sky130_fd_pr__pfet_01v8 w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58
XMP4D VBN  VBP  SRC  SRC  sky130_fd_pr__pfet_01v8 w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58

XR1   VIN  SRC  VSS       sky130_fd_pr__res_high_po w=1.41 l=100.5  $ 23.4 kOhm at tt sets the unit current

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* KICK is high while VBN is low, and XMS1 then pulls VBP down into VBN. The
* inverter must switch below the VBN that the kick alone holds (0.59 V at ss_cold),
* or a draw of mismatch leaves the core held there with KICK high. It switches well
* below the 0.75 to 0.77 V of a running core, so XMS1 ends with its gate some 0.7 V
* below its source.

XMS2  KICK VBN  KSRC VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, L 20: 19 nA once the core runs
XMS3  KICK VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ L 4: KICK falls below the VBN that the kick alone can hold
XMS1  VBP  KICK VBN  VSS  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 1 to 5 uA of kick through XMP3

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* With ENB high the core is held in its zero-current state and the start-up is
* cut from VIN and held low, because a live start-up would join VBP to VBN
* through XMS1 and draw from VIN through the two holding devices.

XMEN  VBN  ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds VBN at VSS
XMEP  VBP  ENI  VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds VBP at VIN
XMES  KSRC ENB  VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ in series with XMS2, a small part of its L 20
XMEK  KICK ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds XMS1 off

.ends carlumo_bias

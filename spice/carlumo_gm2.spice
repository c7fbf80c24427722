* ---------------------------------------------------------------------------
* carlumo_gm2.spice -- second stage, NMOS folded through PMOS mirror
* ---------------------------------------------------------------------------

.subckt carlumo_gm2 VIN VSS V1 VG VBN

* input, gate on V1
XMI   ND   V1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of the first-stage mirror: 5 uA at balance, gm2 near 65 uS

* PMOS mirror
XMD   ND   ND   VIN  VIN  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO   VG   ND   VIN  VIN  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short L: VG follows VIN

* sink
XMS   VG   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L of one unit, long L: ro ten times the mirror's

.ends carlumo_gm2

* ---------------------------------------------------------------------------
* carlumo_ea.spice -- error amplifier, PMOS pair with NMOS mirror
* ---------------------------------------------------------------------------

.subckt carlumo_ea VIN VSS VREF VFB V1 VBP

* tail, two bias units
XMT1  TAIL VBP VIN  VIN  sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 10, L 2: one bias unit, VSD 0.4 V left at ss_cold
XMT2  TAIL VBP VIN  VIN  sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ second unit

* input pair, well on the tail
XM1   V1   VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt, gm/ID 11, L 2: VSG 0.78 V at ss_cold leaves the tail 0.3 V
XM2   N1   VFB  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ WL 32 um2: offset within budget

* mirror load
XM3   N1   N1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gm/ID 16, L 2: low VGS keeps the pair out of triode at ff_hot
XM4   V1   N1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends carlumo_ea

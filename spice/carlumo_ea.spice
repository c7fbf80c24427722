* ---------------------------------------------------------------------------
* carlumo_ea.spice -- error amplifier, PMOS pair with NMOS mirror
* ---------------------------------------------------------------------------

.subckt carlumo_ea VIN VSS VREF VFB V1 VBP

* tail, two bias units
XMT1  TAIL VBP VIN  VIN  sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 10, L 2: one bias unit, VSD 0.4 V left at ss_cold
XMT2  TAIL VBP VIN  VIN  sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ second unit

* input pair, well on the tail
XM1   V1   VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ lvt, L 2: a low VSG leaves the tail its headroom at ss_cold
XM2   N1   VFB  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ WL 96 um2: 3 sigma offset within 18 mV at VOUT

* mirror load
XM3   N1   N1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ W/L 3, gm/ID 16: low VGS keeps the pair out of triode at ff_hot; WL 48 um2 for offset
XM4   V1   N1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ equal to XM3

.ends carlumo_ea

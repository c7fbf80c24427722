* ---------------------------------------------------------------------------
* carlumo_pass.spice -- pass device
* ---------------------------------------------------------------------------

.subckt carlumo_pass VIN VG VOUT

XMP   VOUT VG   VIN  VIN  sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=60.9 as=60.9 pd=861.8 ps=861.8  $ gm/ID 7 at 5 mA, L 0.15: 5 mA at 75 mV drop, ss 95 C, VG at 0.05 V

.ends carlumo_pass

* ---------------------------------------------------------------------------
* carlumo_comp.spice -- nested Miller capacitors and feedforward PMOS
* ---------------------------------------------------------------------------

.subckt carlumo_comp VIN VSS V1 VG VOUT VBP

* Miller capacitors, bottom plates on VOUT
XCM1  V1   VOUT sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ outer, 8 pF
XCM2  VG   VOUT sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ inner, 10 pF

* feedforward
* The gate of Mf is coupled to V1 through a MIM and biased from VBP, because with its gate on V1
* it would run in strong inversion at hundreds of microamps at ff and 1.98 V.
XCC   VF   V1   sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ 3 pF, about six times the gate of Mf
XRB   VBP  VF   VSS sky130_fd_pr__res_high_po w=0.35 l=650  $ 600 kOhm: high-pass corner near 70 kHz, below the crossover
XMF   VOUT VF   VIN  VIN  sky130_fd_pr__pfet_01v8 w=48 l=2 nf=6 ad=6.96 as=8.12 pd=55.7 ps=64.96  $ gm/ID 10, L 2: six bias units, 28 uA, gmf about three times gm2

.ends carlumo_comp

* ---------------------------------------------------------------------------
* carlumo_div.spice -- two-tap feedback divider, minimum-load sink, discharge
* ---------------------------------------------------------------------------

.subckt carlumo_div VOUT VFB VSS VBN ENB RNGB RNGI

* ---------------------------------------------------------------------------
* String
* ---------------------------------------------------------------------------
* TAPA is 5/13 of VOUT (range A, 1.3 V) and TAPB 5/14 (range B, 1.4 V). The string
* keeps the 13 units of one range, so the resistance at the taps is what the
* feedforward capacitor was sized for. One lower unit is split 5 to 9 at TAPB, each
* part two segments in series, so that both of its ends lie at the top of the row.
* Their lengths come from the kit's head and body resistances.

* upper string, eight units
XRU1  VOUT N1   VSS sky130_fd_pr__res_high_po w=1.41 l=85  $ 19.85 kOhm unit at tt, 1.41 um wide: a width the kit draws
XRU2  N1   N2   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU3  N2   N3   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU4  N3   N4   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU5  N4   N5   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU6  N5   N6   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU7  N6   N7   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU8  N7   TAPA VSS sky130_fd_pr__res_high_po w=1.41 l=85

* split unit, 5/14 between the taps and 9/14 below TAPB
XRMA  TAPA NM   VSS sky130_fd_pr__res_high_po w=1.41 l=14.19  $ with XRMB, 5/14 of a unit within 0.2% at every corner
XRMB  NM   TAPB VSS sky130_fd_pr__res_high_po w=1.41 l=14.19
XRLA  TAPB NL   VSS sky130_fd_pr__res_high_po w=1.41 l=26.5   $ with XRLB, 9/14 of a unit within 0.1%
XRLB  NL   N8   VSS sky130_fd_pr__res_high_po w=1.41 l=26.5

* lower string, four units
XRL1  N8   N9   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRL2  N9   N10  VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRL3  N10  N11  VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRL4  N11  VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=85

* ---------------------------------------------------------------------------
* Tap switches
* ---------------------------------------------------------------------------
* VFB feeds only the gate of the pair device, so the selected switch carries no
* DC current and adds only a pole with that gate, far above the crossover.

XMSA  TAPA RNGB VFB  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1.1 V of drive at ss_cold: a few kOhm against 61 kOhm of tap
XMSB  TAPB RNGI VFB  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal to XMSA

* feedforward capacitor: its zero cancels the pole that the pair's gates make at VFB
XCF   VFB  VOUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.45 pF, bottom plate on VOUT: zero at 1/(2 pi Rupper Cf), 2.2 MHz at tt

* minimum-load sink
XMK   VOUT VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ gm/ID 10, L 2: eight units, 44 uA, raises gmp at light load

* discharge, on with the regulator off
XMDS  VOUT ENB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold, W 4: holds VOUT near VSS against the pass device's leakage and during a supply ramp

.ends carlumo_div

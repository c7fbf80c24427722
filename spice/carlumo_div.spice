* ---------------------------------------------------------------------------
* carlumo_div.spice -- feedback divider and minimum-load sink
* ---------------------------------------------------------------------------

.subckt carlumo_div VOUT VFB VSS VBN

* upper string, eight units
XRU1  VOUT N1   VSS sky130_fd_pr__res_high_po w=1.41 l=85  $ 19.85 kOhm unit at tt, 1.41 um wide: a width the kit draws
XRU2  N1   N2   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU3  N2   N3   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU4  N3   N4   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU5  N4   N5   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU6  N5   N6   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU7  N6   N7   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU8  N7   VFB  VSS sky130_fd_pr__res_high_po w=1.41 l=85

* lower string, five units
XRL1  VFB  N8   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRL2  N8   N9   VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRL3  N9   N10  VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRL4  N10  N11  VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRL5  N11  VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=85

* feedforward capacitor: its zero cancels the pole that the pair's gates make at VFB
XCF   VFB  VOUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.45 pF, bottom plate on VOUT: zero at 1/(2 pi Rupper Cf), 2.2 MHz at tt

* minimum-load sink
XMK   VOUT VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ gm/ID 10, L 2: eight units, 44 uA, raises gmp at light load

.ends carlumo_div

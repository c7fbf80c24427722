* The cells of bench curves
* carlumo_core, extracted by Magic
.subckt carlumo_core VIN VOUT VREF VSS VFBO VFBI
X1 VOUT vg VIN VIN sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X4 VOUT net_1 VSS sky130_fd_pr__res_high_po_1p41 l=85
X7 net_1 VFBO VSS sky130_fd_pr__res_high_po_1p41 l=85
X8 VFBO VSS VSS sky130_fd_pr__res_high_po_1p41 l=85
X9 VIN xbias_src VSS sky130_fd_pr__res_high_po_1p41 l=25.13
X12 xcomp_vd xcomp_vf VSS sky130_fd_pr__res_high_po_0p35 l=50
C0 VOUT VSS 1.2f
.ends carlumo_core

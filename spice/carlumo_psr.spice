* ---------------------------------------------------------------------------
* carlumo_psr.spice -- supply ripple injection into the pass gate
* ---------------------------------------------------------------------------

.subckt carlumo_psr VIN VSS VG VF VBN

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The block's sinks take VBN through a low-pass, because every copy of VBN's
* noise here reaches VG through the output. Above 80 kHz VBNF holds still.

XRF   VBN  VBNF VSS sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 MOhm
XCF   VBNF VSS  sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF

XMBN  BR   VBNF VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ a sixteenth of a unit: BR is only a gate bias
XMBR  BR   BR   VIN  VIN  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ lvt in strong inversion: its VSG tracks XMF's and exceeds it by 0.3 to 0.5 V
XCBR  BR   VIN  sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.3 pF: BR follows VIN at AC, and its own noise is filtered

* ---------------------------------------------------------------------------
* Sense
* ---------------------------------------------------------------------------
* X is held at BR plus XMF's VSG by a flipped voltage follower, whose shunt device
* XMS is mirrored from XMD, so X follows VIN beyond 20 MHz and XMS carries XCS's
* current C dVIN/dt on top of its DC. XMD's small share of XMB's current sets the
* loop gain, near XMS over XMD. Because X carries the whole ripple, the block's
* noise acts as supply ripple of the follower's input noise plus its sinks' current
* noise over omega XCS, which is why the sinks are filtered and degenerated.

XMF   Y    BR   X    X    sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ follower, well on X
XMB   Y    VBNF SB   VSS  sky130_fd_pr__nfet_01v8     w=12   l=2    nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ degenerated, wide enough for the follower's speed at ss
XRSB  SB   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ 10 kOhm: degeneration cuts the sink's noise current
XMD   Y    Y    VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ a fiftieth of XMB's current
XMS   X    Y    VIN  VIN  sky130_fd_pr__pfet_01v8     w=20   l=0.35 nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 48 times XMD
XCS   X    VSS  sky130_fd_pr__cap_mim_m3_1 w=57 l=57  $ 6.5 pF: Cm2 and the pass device's gate-drain capacitance

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* XMO copies XMS's current 1:1 into Z, which reaches VG through XCY only, so the
* block's DC current into VG is zero at any VG. Z has no resistor: XMN is sized to
* XMO's DC, and their output conductances set Z 0.4 to 1.1 V below VIN over the
* corners and mismatch. A resistor to VIN, there before, let XCY load VG through
* it on the load step and lifted the undershoot by 55 to 110 mV.

XMO   Z    Y    VIN  VIN  sky130_fd_pr__pfet_01v8     w=20   l=0.35 nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ equal to XMS
XMN   Z    VBNF SN   VSS  sky130_fd_pr__nfet_01v8     w=12.15 l=2   nf=1 ad=3.524  as=3.524  pd=24.88  ps=24.88  $ XMB's width and a little more, to hold Z clear of VIN
XRSN  SN   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ as RSB
XCY   VG   Z    sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pF

* ---------------------------------------------------------------------------
* Feedforward gate
* ---------------------------------------------------------------------------
* Ripple on Mf's VSG sets the light-load line step, so a second copy of XMS drives
* VF the same way through XCZ2. A capacitor from VIN to VF did as much only at
* 3 pF, which cost the loop 3 degrees of phase margin.

XMO2  Z2   Y    VIN  VIN  sky130_fd_pr__pfet_01v8     w=4.5  l=0.35 nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ 0.22 of XMS: 1.5 pF of injection, 1 pF left the 50 uA line step at 21%
XMN2  Z2   VBNF SN2  VSS  sky130_fd_pr__nfet_01v8     w=4.5  l=2    nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ over XMO2's DC, as XMN over XMO
XRSN2 SN2  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=27  $ 27 kOhm, XRSN scaled to the width
XRZ2  VIN  Z2   VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ 500 kOhm: holds Z2 below VIN, VF being no load on the step
XCZ2  VF   Z2   sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, large against VF's own capacitance

.ends carlumo_psr

* ---------------------------------------------------------------------------
* carlumo_ctl.spice -- enable and range inputs, pull-downs and inverters
* ---------------------------------------------------------------------------

.subckt carlumo_ctl VIN VSS EN RANGE ENB ENI RNGB RNGI VBP HOLD HOLDB

* ---------------------------------------------------------------------------
* Pull-downs
* ---------------------------------------------------------------------------
* An undriven EN keeps the regulator off and an undriven RANGE selects range A.
* Both draw from the pin's driver only, so they add nothing to the VIN current.
* A pull-down need only hold an undriven pin against leakage. No device is drawn
* at L 20, because at that length the slow corners lose the operating point of a
* run that starts from VIN at 0 V.

XMPE1  EN    VIN  PE1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ twelve of L 19 in series, a fraction of a uA at any level
XMPE2  PE1   VIN  PE2  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE3  PE2   VIN  PE3  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE4  PE3   VIN  PE4  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE5  PE4   VIN  PE5  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE6  PE5   VIN  PE6  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE7  PE6   VIN  PE7  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE8  PE7   VIN  PE8  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE9  PE8   VIN  PE9  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE10 PE9   VIN  PE10 VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE11 PE10  VIN  PE11 VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE12 PE11  VIN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR1  RANGE VIN  PR1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equal to the EN stack
XMPR2  PR1   VIN  PR2  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR3  PR2   VIN  PR3  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR4  PR3   VIN  PR4  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR5  PR4   VIN  PR5  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR6  PR5   VIN  PR6  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR7  PR6   VIN  PR7  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR8  PR7   VIN  PR8  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR9  PR8   VIN  PR9  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR10 PR9   VIN  PR10 VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR11 PR10  VIN  PR11 VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR12 PR11  VIN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=19  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Inverters
* ---------------------------------------------------------------------------
* Two in series for each pin, so that every switch and pull-up gate swings from
* rail to rail at any legal pin level. The PMOS is three times the NMOS, so that
* the first inverter switches near VIN/2, clear of both 0.3 VIN and 0.7 VIN.
* A first inverter's device whose gate sits at a legal level must stay off, so
* those are regular-threshold devices. The EN chain keeps low-threshold devices
* where a supply ramp with EN low needs them: the first PMOS and the second
* inverter, so that the pull-ups and the discharge act before the pass device
* can conduct.

XIE1N ENB   EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ regular threshold: off at 0.3 VIN
XIE1P ENB   EN   VIN  VIN  sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1   nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ three times the NMOS
XIE2N ENI   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold: holds ENI low early in a ramp
XIE2P ENI   ENB  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1   nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* Early in a supply ramp the gates of the PMOS pull-ups would carry ENI up with VIN, before the
* second inverter can hold it, so ENI is held near VSS by a capacitor until it does.
XCEI  ENI   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, large against the gates on ENI

XIR1N RNGB  RANGE VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ regular threshold: off at 0.3 VIN
XIR1P RNGB  RANGE VIN VIN  sky130_fd_pr__pfet_01v8     w=1.26 l=1   nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ regular threshold: off at 0.7 VIN
XIR2N RNGI  RNGB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR2P RNGI  RNGB VIN  VIN  sky130_fd_pr__pfet_01v8     w=1.26 l=1   nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* ---------------------------------------------------------------------------
* Hold of the feedforward gate
* ---------------------------------------------------------------------------
* Every EN low pulse empties the timer at once, and it refills from a sliver of the bias only
* once the bias core has restarted. HOLD stays high until it is full, which keeps VF tied to VD
* while V1 climbs back from VSS.

XMTR  TMR   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ empties the timer within a few ns
XMTS  TMR   VBP  TSRC VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=19   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ with XMTT, L 38: tens of nA
XMTT  TSRC  VBP  VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=19   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT   TMR   VSS  sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.72 pF: 12 to 25 us, 1.5 times V1's return at ss_cold
XIT1N HOLD  TMR  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1P HOLD  TMR  VIN  VIN  sky130_fd_pr__pfet_01v8 w=1.26 l=1    nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XIT2N HOLDB HOLD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2P HOLDB HOLD VIN  VIN  sky130_fd_pr__pfet_01v8 w=1.26 l=1    nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMTF  TMR   HOLD VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=19   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ snaps the timer full once HOLD falls. L 19: a short one rang with XCT on the solver

.ends carlumo_ctl

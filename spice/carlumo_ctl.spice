* ---------------------------------------------------------------------------
* carlumo_ctl.spice -- enable and range inputs, pull-downs and inverters
* ---------------------------------------------------------------------------

.subckt carlumo_ctl VIN VSS EN RANGE ENB ENI RNGB RNGI

* ---------------------------------------------------------------------------
* Pull-downs
* ---------------------------------------------------------------------------
* An undriven EN keeps the regulator off and an undriven RANGE selects range A.
* Both draw from the pin's driver only, so they add nothing to the VIN current.

XMPE  EN    VIN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=15  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 15: a few uA from a driven pin
XMPR  RANGE VIN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=15  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equal to XMPE

* ---------------------------------------------------------------------------
* Inverters
* ---------------------------------------------------------------------------
* Two in series for each pin, so that every switch and pull-up gate swings from
* rail to rail at any legal pin level. The PMOS is three times the NMOS, so that
* the first inverter switches near VIN/2, clear of both 0.3 VIN and 0.7 VIN. They
* are low-threshold devices, so that during a supply ramp with EN low the pull-ups
* and the discharge act before the pass device can conduct.

XIE1N ENB   EN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 1: little crowbar current at 0.7 VIN
XIE1P ENB   EN   VIN  VIN  sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1   nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ three times the NMOS
XIE2N ENI   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the first inverter
XIE2P ENI   ENB  VIN  VIN  sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1   nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* Early in a supply ramp the gates of the PMOS pull-ups would carry ENI up with VIN, before the
* second inverter can hold it, so ENI is held near VSS by a capacitor until it does.
XCEI  ENI   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, large against the gates on ENI

XIR1N RNGB  RANGE VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the enable inverters
XIR1P RNGB  RANGE VIN VIN  sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1   nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XIR2N RNGI  RNGB VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR2P RNGI  RNGB VIN  VIN  sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1   nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

.ends carlumo_ctl

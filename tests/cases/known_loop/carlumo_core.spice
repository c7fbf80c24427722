* ---------------------------------------------------------------------------
* carlumo_core.spice -- linear loop with known gain, for the loop bench
* ---------------------------------------------------------------------------

* Ideal elements stand in for the regulator, so that the loop bench's injections and
* their combination can be checked against a loop gain known in closed form:
* T = 1000 / ((1 + s/p1)(1 + s/p2)) * RIN / (RIN + RO + s RIN RO CIN),
* with p1 at 1 kHz and p2 at 2 MHz, and VG = 0.8 VIN with the loop open.
.subckt carlumo_core VIN VOUT VREF VSS VFBO VFBI EN RANGE

* output held in the regulation window
VHOLD VOUT VSS  1.3

* amplifier input
RIN   VFBI VSS  1meg
CIN   VFBI VSS  2p

* inverting gain with two poles
BAMP  N1   VSS  v = -1000 * v(VFBI, VSS)
R1    N1   N2   1k
C1    N2   VSS  159.15494n
EBUF  N3   VSS  N2   VSS  1
R2    N3   N4   1k
C2    N4   VSS  79.577472p

* pass gate with its supply feedthrough, and the divider side
BG    VG   VSS  v = v(N4, VSS) + 0.8 * v(VIN, VSS)
RO    VG   VFBO 100k

.ends carlumo_core

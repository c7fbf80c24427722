* ---------------------------------------------------------------------------
* carlumo_core.spice -- regulator with the feedback node split
* ---------------------------------------------------------------------------

* VFBO is the selected divider tap and VFBI the amplifier input, so that the loop bench
* can open the loop there with its DC kept. carlumo_ldo ties them.
.subckt carlumo_core VIN VOUT VREF VSS VFBO VFBI EN RANGE

xctl  VIN  VSS  EN   RANGE ENB ENI RNGB RNGI VBP HOLD HOLDB  carlumo_ctl
xbias VIN  VSS  VBP  VBN  ENB  ENI             carlumo_bias
xea   VIN  VSS  VREF VFBI V1   VBP             carlumo_ea
xgm2  VIN  VSS  V1   VG   VBN  VBP  ENB  ENI   carlumo_gm2
xpass VIN  VG   VOUT                           carlumo_pass
xcomp VIN  VSS  V1   VG   VOUT VBN  ENI  HOLD HOLDB VF  carlumo_comp
xpsr  VIN  VSS  VG   VF   VBN                  carlumo_psr
xdiv  VOUT VFBO VSS  VBN  ENB  RNGB RNGI       carlumo_div

.ends carlumo_core

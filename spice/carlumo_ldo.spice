* ---------------------------------------------------------------------------
* carlumo_ldo.spice -- Carlumo regulator, top level
* ---------------------------------------------------------------------------

.subckt carlumo_ldo VIN VOUT VREF VSS

xcore VIN VOUT VREF VSS VFB VFB carlumo_core

.ends carlumo_ldo

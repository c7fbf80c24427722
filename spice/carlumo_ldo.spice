* ---------------------------------------------------------------------------
* carlumo_ldo.spice -- Carlumo regulator, top level
* ---------------------------------------------------------------------------

.subckt carlumo_ldo VIN VOUT VREF VSS EN RANGE

xcore VIN VOUT VREF VSS VFB VFB EN RANGE carlumo_core

.ends carlumo_ldo

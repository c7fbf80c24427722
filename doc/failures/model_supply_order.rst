.. ---------------------------------------------------------------------------
.. model_supply_order.rst -- model bench ran its transistors at 1.8 V
.. ---------------------------------------------------------------------------

Model bench ran its transistors at 1.8 V
========================================

1. Failure
----------

In the first runs of the model bench (``signoff sim signoff/carlumo.toml model`` on commit
d74fb3d before this fix), every card carried vin0 = 1.7994 V, at ss_cold and ff_hot as well as at
tt. The transistor side of every corner had run at the typical supply, while the model ran at the
corner's own supply. The agreement rows were met all the same, which hid the error.

2. Cause and fix
----------------

The command writes its own decks, and model_regulator.sp included the testbench defaults of
ldo_env.inc after signoff's header. The later ``.param vdd=1.8`` then replaced the corner's
supply. The deck now includes the defaults first and the header after them, as signoff itself
appends a row's values last. The same change gives the model deck the row's CL through
corner.inc. After the fix, vin0 is 1.5994 V at the slow corners and 1.9794 V at the fast ones,
and the transistors' PSRR at 10 kHz, 5 mA, agrees with the psrr bench at each corner.

# ---------------------------------------------------------------------------
# test_noise.py -- device noise and poly resistor groups
# ---------------------------------------------------------------------------

import pytest

from carlumo import noise
from carlumo.measure import MeasureError

# ---- Schematic hierarchy ----
# The divider and the bias resistor sit in their own cells, and RB in a third.
HIERARCHY = """
.subckt carlumo_core VIN VOUT VREF VSS VFBO VFBI
xbias VIN VSS VBP VBN carlumo_bias
xdiv  VOUT VFBO VSS VBN carlumo_div
XRB   VD VF VSS sky130_fd_pr__res_high_po w=0.35 l=1300  $ RB
.ends carlumo_core

.subckt carlumo_bias VIN VSS VBP VBN
XR1 VIN SRC VSS sky130_fd_pr__res_high_po w=1.41
+ l=100.5
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends carlumo_bias

.subckt carlumo_div VOUT VFB VSS VBN
XRU1 VOUT N1 VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRU2 N1 VFB VSS sky130_fd_pr__res_high_po w=1.41 l=85
XRL1 VFB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=85
.ends carlumo_div
"""

GROUPS = {"divider": "VOUT", "bias": "VIN"}


def test_leaf_instances_are_flattened_with_their_nets():
    leaves = noise.leaf_instances(noise.read_subcircuits(HIERARCHY), "carlumo_core")
    assert ("xbias.xr1", ["vin", "xbias.src", "vss"], "sky130_fd_pr__res_high_po") in leaves
    assert ("xdiv.xru2", ["xdiv.n1", "vfbo", "vss"], "sky130_fd_pr__res_high_po") in leaves
    assert ("xrb", ["vd", "vf", "vss"], "sky130_fd_pr__res_high_po") in leaves
    assert len(leaves) == 6


def test_poly_groups_of_schematic():
    assert noise.poly_groups(HIERARCHY, "carlumo_core", GROUPS) == {
        "xbias.xr1": "bias",
        "xdiv.xru1": "divider",
        "xdiv.xru2": "divider",
        "xdiv.xrl1": "divider",
        "xrb": "other",
    }


def test_poly_string_on_both_nets_fails():
    shorted = HIERARCHY.replace("XRB   VD VF", "XRB   VIN VOUT")
    with pytest.raises(MeasureError, match="touches both"):
        noise.poly_groups(shorted, "carlumo_core", GROUPS)


def test_netlist_without_poly_fails():
    with pytest.raises(MeasureError, match="no sky130_fd_pr__res_high_po"):
        noise.poly_groups(".subckt carlumo_core VIN VOUT\nX1 VIN VOUT d\n.ends\n",
                          "carlumo_core", GROUPS)


def test_netlist_without_top_or_with_wrong_ports_fails():
    with pytest.raises(MeasureError, match="no subcircuit carlumo_top"):
        noise.poly_groups(HIERARCHY, "carlumo_top", GROUPS)
    with pytest.raises(MeasureError, match="has 4 ports"):
        noise.leaf_instances(noise.read_subcircuits(HIERARCHY.replace(
            "xbias VIN VSS VBP VBN", "xbias VIN VSS VBP")), "carlumo_core")


# ---------------------------------------------------------------------------
# Integrated noise of each device
# ---------------------------------------------------------------------------

TOTALS = """inoise_total = 1.0e-3
onoise_total = 5.0000000000e-06
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8 = 4.0000000000e-06
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8.1overf = 3.9000000000e-06
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8.id = 1.0000000000e-06
onoise_total_r.xdut.xcore.x4.x0.rbody = 3.0000000000e-06
onoise_total_r.xdut.xcore.x4.x0.rbody_1overf = 0.0000000000e+00
onoise_total_r.xdut.xcore.x4.x0.rbody_thermal = 3.0000000000e-06
"""


def test_device_noise_keeps_devices_and_drops_their_parts():
    total, devices = noise.device_noise(noise.read_totals_text(TOTALS))
    assert total == 5e-6
    assert devices == {"m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": 4e-6,
                       "r.xdut.xcore.x4.x0.rbody": 3e-6}
    assert noise.instance_path("r.xdut.xcore.x4.x0.rbody") == "xdut.xcore.x4.x0.rbody"
    assert noise.instance_path("rref") == "rref"


def test_devices_that_do_not_add_up_fail():
    short = TOTALS.replace("onoise_total = 5.0", "onoise_total = 6.0")
    with pytest.raises(MeasureError, match="add up"):
        noise.device_noise(noise.read_totals_text(short))


def test_totals_without_devices_fail():
    with pytest.raises(MeasureError, match="without a device summary"):
        noise.device_noise(noise.read_totals_text("onoise_total = 1e-6\n"))


@pytest.mark.parametrize("text, message", [
    ("", "no onoise_total"),
    ("onoise_total = 1e-6\nError: no such vector\n", "line 2 is not"),
    ("onoise_total = abc\n", "not numeric"),
    ("onoise_total = nan\n", "holds nan"),
    ("onoise_total = -1e-6\n", "holds -1e-6"),
])
def test_garbled_totals_fail(tmp_path, text, message):
    path = tmp_path / "totals.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        noise.read_totals(path)


def test_missing_totals_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        noise.read_totals(tmp_path / "absent.txt")


def test_total_of_zero_fails():
    with pytest.raises(MeasureError, match="onoise_total is 0"):
        noise.device_noise({"onoise_total": 0.0})


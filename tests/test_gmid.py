# ---------------------------------------------------------------------------
# test_gmid.py -- gm/ID table builder and look-up
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from carlumo import gmid

# ---- Square-law device ----
K_PRIME   = 300e-6    # A/V^2
VT0       = 0.45      # V
DIBL      = 0.04      # V/V
LAMBDA_L  = 0.08      # um/V, lambda = LAMBDA_L / L
KNEE      = 0.05      # V of overdrive, exponential below
COX       = 8e-15     # F/um^2
OVERLAP   = 0.25e-15  # F/um, each side

LENGTHS   = (0.5, 1.0, 2.0)
VGS_STEP  = 0.01
VDS_STEP  = 0.3


def threshold(vds):
    return VT0 - DIBL * vds


def square_law(length, vds, vgs):
    """ID, gm, gds and cgg of the square-law device at W = gmid.WIDTH."""
    beta = K_PRIME * gmid.WIDTH / length
    slope = LAMBDA_L / length
    overdrive = np.maximum(vgs - threshold(vds), -1.0)
    knee = 0.5 * beta * KNEE**2 * (1 + slope * vds)
    current = np.where(overdrive >= KNEE, 0.5 * beta * overdrive**2 * (1 + slope * vds),
                       knee * np.exp(2 * (overdrive - KNEE) / KNEE))
    gm = np.where(overdrive >= KNEE, beta * overdrive * (1 + slope * vds), current * 2 / KNEE)
    gds = current * slope / (1 + slope * vds)
    cgg = 2 / 3 * COX * gmid.WIDTH * length * np.ones_like(vgs)
    return current, gm, gds, cgg


def expected(length, vds, target):
    overdrive = 2 / target
    slope = LAMBDA_L / length
    gm_per_um = K_PRIME / length * overdrive * (1 + slope * vds)
    cgg_per_um = 2 / 3 * COX * length + 2 * OVERLAP
    return {"vgs_v":     threshold(vds) + overdrive,
            "id_w_a_um": 0.5 * K_PRIME / length * overdrive**2 * (1 + slope * vds),
            "gm_gds":    2 * (1 + slope * vds) / (slope * overdrive),
            "ft_hz":     gm_per_um / (2 * math.pi * cgg_per_um)}


def synthetic_wrdata(device, lengths=LENGTHS, vgs_step=VGS_STEP, vds_step=VDS_STEP,
                     gate_outer=False):
    """Sweep data in the layout that wrdata gives, from the square-law device."""
    sign = gmid.POLARITY[device]
    vgs = gmid.sweep_grid(vgs_step, 0)
    vds = gmid.sweep_grid(vds_step, 1)
    if gate_outer:
        gate, drain = np.meshgrid(vgs, vds, indexing="ij")
    else:
        drain, gate = np.meshgrid(vds, vgs, indexing="ij")
    gate, drain = gate.ravel(), drain.ravel()

    columns = {"v-sweep": sign * gate, "v(g)": sign * gate, "v(d)": sign * drain}
    for index, length in enumerate(lengths):
        current, gm, gds, cgg = square_law(length, drain, gate)
        path = gmid.instance(device, index)
        columns[f"@{path}[id]"] = sign * current
        columns[f"@{path}[gm]"] = gm
        columns[f"@{path}[gds]"] = gds
        columns[f"@{path}[cgg]"] = cgg
        columns[f"@{path}[cgso]"] = OVERLAP * gmid.WIDTH * np.ones_like(gate)
        columns[f"@{path}[cgdo]"] = OVERLAP * gmid.WIDTH * np.ones_like(gate)
        columns[f"@{path}[vth]"] = sign * threshold(drain)

    lines = [" ".join(columns)]
    values = np.column_stack(list(columns.values()))
    lines += [" ".join(f"{value:.10e}" for value in row) for row in values]
    return "\n".join(lines) + "\n"


def synthetic_table(device="nfet"):
    columns = gmid.parse_wrdata(synthetic_wrdata(device))
    return gmid.Table.from_sweep(device, LENGTHS, VGS_STEP, VDS_STEP, columns)


# ---- Known answers ----
@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("length, vds", [(0.5, 1.5), (2.0, 0.3), (1.0, 0.9)])
@pytest.mark.parametrize("target", [8.0, 12.0, 16.0, 20.0])
def test_square_law_lookup(device, length, vds, target):
    point = synthetic_table(device).lookup(length, vds, target)
    answer = expected(length, vds, target)

    assert point["vgs_v"] == pytest.approx(answer["vgs_v"], abs=1e-4)
    assert point["id_w_a_um"] == pytest.approx(answer["id_w_a_um"], rel=1e-3)
    assert point["gm_gds"] == pytest.approx(answer["gm_gds"], rel=1e-3)
    assert point["ft_hz"] == pytest.approx(answer["ft_hz"], rel=1e-3)
    assert point["vth_v"] == pytest.approx(threshold(vds), abs=1e-6)


def test_gmid_at_looked_up_vgs():
    table = synthetic_table()
    curves = table.curves(1.0, 0.6)
    for target in (8.0, 15.0):
        vgs = table.lookup(1.0, 0.6, target)["vgs_v"]
        assert np.interp(vgs, table.vgs, curves["gmid"]) == pytest.approx(target, rel=2e-3)
        assert 2 / (vgs - threshold(0.6)) == pytest.approx(target, rel=2e-3)


def test_between_grid_points():
    table = synthetic_table()
    length = math.sqrt(0.5 * 1.0)
    point = table.lookup(length, 0.75, 12.0)
    answer = expected(length, 0.75, 12.0)
    assert point["vgs_v"] == pytest.approx(answer["vgs_v"], abs=1e-3)
    assert point["id_w_a_um"] == pytest.approx(answer["id_w_a_um"], rel=1e-2)


def test_width_for_current():
    table = synthetic_table()
    answer = expected(1.0, 0.6, 10.0)
    width = table.width_for(1.0, 0.6, 10.0, 20e-6)
    assert width == pytest.approx(20e-6 / answer["id_w_a_um"], rel=1e-2)
    with pytest.raises(gmid.GmidError):
        table.width_for(1.0, 0.6, 10.0, 0.0)


def test_save_and_load(tmp_path):
    table = synthetic_table("pfet")
    path = tmp_path / gmid.table_name("pfet")
    table.save(path)
    loaded = gmid.Table.load(path)
    assert loaded.device == "pfet"
    assert loaded.lookup(2.0, 0.3, 12.0) == table.lookup(2.0, 0.3, 12.0)


def test_query_prints_figures(tmp_path, capsys):
    synthetic_table().save(tmp_path / gmid.table_name("nfet"))
    code = gmid.main(["query", "--device", "nfet", "--l", "1", "--vds", "0.6", "--gmid", "10",
                      "--id", "20e-6", "--tables", str(tmp_path)])
    assert code == 0

    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    answer = expected(1.0, 0.6, 10.0)
    assert printed["vgs_v"] == pytest.approx(answer["vgs_v"], abs=1e-3)
    assert printed["id_w_a_um"] == pytest.approx(answer["id_w_a_um"], rel=1e-2)
    assert printed["w_um"] == pytest.approx(20e-6 / answer["id_w_a_um"], rel=1e-2)


# ---- Crossing choice ----
@pytest.mark.parametrize("curve, index", [([10, 20, 15, 18, 12, 8], 3),
                                          ([10, 18, 12, 20, 15, 8], 3),
                                          ([30, 12, 17, 17, 9, 5], 3),
                                          ([30, 17, 17, 9, 12, 5], 2)])
def test_highest_crossing(curve, index):
    assert gmid.crossing_index(np.array(curve, dtype=float), 16.0) == index


def test_gmid_out_of_range():
    table = synthetic_table()
    assert gmid.crossing_index(np.array([5.0, 4.0, 3.0]), 16.0) is None
    with pytest.raises(gmid.GmidError):
        table.lookup(1.0, 0.6, 60.0)
    with pytest.raises(gmid.GmidError):
        table.lookup(8.0, 0.6, 12.0)
    with pytest.raises(gmid.GmidError):
        table.lookup(1.0, 0.1, 12.0)


# ---- Garbled or missing input ----
def test_garbled_wrdata():
    text = synthetic_wrdata("nfet", lengths=(1.0,), vgs_step=0.1, vds_step=0.9)
    lines = text.splitlines()
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata("")
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(lines[0] + "\n")
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata("\n".join(lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]))
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata("\n".join(lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:]))
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata("\n".join(lines[:3] + [lines[3].replace(lines[3].split()[4], "nan")]
                                    + lines[4:]))


def test_sweep_that_does_not_fit():
    text = synthetic_wrdata("nfet", lengths=(1.0,), vgs_step=0.1, vds_step=0.9)
    columns = gmid.parse_wrdata(text)
    with pytest.raises(gmid.GmidError):
        gmid.Table.from_sweep("nfet", (1.0, 2.0), 0.1, 0.9, columns)
    with pytest.raises(gmid.GmidError):
        gmid.Table.from_sweep("nfet", (1.0,), 0.05, 0.9, columns)
    with pytest.raises(gmid.GmidError):
        gmid.Table.from_sweep("pfet", (1.0,), 0.1, 0.9, columns)

    short = gmid.parse_wrdata("\n".join(text.splitlines()[:-1]))
    with pytest.raises(gmid.GmidError):
        gmid.Table.from_sweep("nfet", (1.0,), 0.1, 0.9, short)

    swapped = gmid.parse_wrdata(synthetic_wrdata("nfet", (1.0,), 0.1, 0.9, gate_outer=True))
    with pytest.raises(gmid.GmidError):
        gmid.Table.from_sweep("nfet", (1.0,), 0.1, 0.9, swapped)


def test_empty_table():
    with pytest.raises(gmid.GmidError):
        gmid.Table("nfet", [], [0.5], [0.0, 0.1], *[np.zeros((0, 1, 2))] * 5)


def test_missing_or_garbled_table(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.Table.load(tmp_path / "nfet_01v8.npz")

    garbage = tmp_path / "garbage.npz"
    garbage.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(gmid.GmidError):
        gmid.Table.load(garbage)

    table = synthetic_table()
    lacking = tmp_path / "lacking.npz"
    np.savez(lacking, device="nfet", length=table.length, vds=table.vds, vgs=table.vgs)
    with pytest.raises(gmid.GmidError):
        gmid.Table.load(lacking)

    misshapen = tmp_path / "misshapen.npz"
    table.save(misshapen)
    stored = dict(np.load(misshapen))
    stored["gm"] = stored["gm"][:, :, :-1]
    np.savez(misshapen, **stored)
    with pytest.raises(gmid.GmidError):
        gmid.Table.load(misshapen)

    assert gmid.main(["query", "--device", "nfet", "--l", "1", "--vds", "0.6", "--gmid", "10",
                      "--tables", str(tmp_path / "none")]) == 1


# ---- Runs that fail ----
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    library = tmp_path / "kit" / gmid.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return tmp_path


def fake_ngspice(folder, monkeypatch, script):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder))


def test_missing_ngspice(fake_kit, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_kit))
    with pytest.raises(gmid.GmidError, match="ngspice"):
        gmid.build(fake_kit / "out", lengths=(1.0,), vgs_step=0.1, vds_step=0.9)
    assert gmid.main(["build", "--out", str(fake_kit / "out"), "--lengths", "1"]) == 1
    assert not list((fake_kit / "out").glob("*.npz"))


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "echo 'Error: no such vector'\n",
    "echo 'v(g) v(d)' > \"${2%.sp}.txt\"\necho '0.0 0.1 x' >> \"${2%.sp}.txt\"\n",
    ": > \"${2%.sp}.txt\"\n",
])
def test_failed_run(fake_kit, monkeypatch, script):
    fake_ngspice(fake_kit, monkeypatch, script)
    with pytest.raises(gmid.GmidError):
        gmid.build(fake_kit / "out", lengths=(1.0,), vgs_step=0.1, vds_step=0.9)
    assert not list((fake_kit / "out").glob("*.npz"))
    assert not (fake_kit / "out" / "summary.csv").exists()


def test_out_folder_in_repository():
    with pytest.raises(gmid.GmidError):
        gmid.check_out_folder(gmid.REPOSITORY / "tests" / "cases" / "gmid")
    gmid.check_out_folder(gmid.REPOSITORY / "build" / "gmid")


# ---- Real sweep ----
def test_real_sweep(tmp_path):
    tables = gmid.build(tmp_path, lengths=(1.0,), vgs_step=0.05, vds_step=0.3)
    assert [table.device for table in tables] == ["nfet", "pfet", "pfet_lvt"]
    assert (tmp_path / "summary.csv").is_file()

    nfet = gmid.Table.load(tmp_path / gmid.table_name("nfet")).lookup(1.0, 0.6, 12.0)
    pfet = gmid.Table.load(tmp_path / gmid.table_name("pfet")).lookup(1.0, 0.6, 12.0)
    assert 0.65 < nfet["vgs_v"] < 0.80
    assert 2e-6 < nfet["id_w_a_um"] < 4e-6
    assert 0.5 < nfet["vth_v"] < 0.7
    assert 80 < nfet["gm_gds"] < 200
    assert 1.0 < pfet["vgs_v"] < 1.25
    assert 4e-7 < pfet["id_w_a_um"] < 1e-6
    assert nfet["ft_hz"] > pfet["ft_hz"]
    lvt = gmid.Table.load(tmp_path / gmid.table_name("pfet_lvt")).lookup(1.0, 0.6, 12.0)
    assert lvt["vgs_v"] < pfet["vgs_v"] - 0.2

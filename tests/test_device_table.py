import re
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from udalshift.device import table
from udalshift.device.table import DeviceTable
from udalshift.errors import KitError

CASES = Path(__file__).parent / "cases"
METHOD = "gm and gds written from bilinear functions of vgs and vds for the table tests"
RUN = "written out for the table tests, from no simulator run"

# non-uniform grids
VGS = [0.0, 0.02, 0.05, 0.12, 0.3, 0.45, 0.7]
VDS = [0.0, 0.01, 0.04, 0.2, 0.5, 0.7]

# a + b*vgs + c*vds + d*vgs*vds, with unequal coefficients and unlike each other
COEFFICIENTS = {"id": (2e-7, 3e-5, 5e-6, 7e-5),
                "gm": (1e-6, 4e-5, 6e-6, 2e-5),
                "gds": (3e-6, 1e-6, 8e-5, 5e-5)}


def bilinear(quantity, vgs, vds):
    a, b, c, d = COEFFICIENTS[quantity]
    return a + b * vgs + c * vds + d * vgs * vds


def make(vgs=VGS, vds=VDS, temp=25.0, nfin=2, model="nmos_lvt", **arrays) -> DeviceTable:
    gate, drain = np.meshgrid(vgs, vds, indexing="ij")
    values = {q: bilinear(q, gate, drain) for q in table.QUANTITIES}
    values.update(arrays)
    return DeviceTable(model, nfin, temp, vgs, vds, values["id"], values["gm"], values["gds"],
                       METHOD, RUN)


# INTERPOLATION

def test_corners_all_differ():
    made = make()
    for quantity in table.QUANTITIES:
        values = getattr(made, quantity)
        corners = {values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]}
        assert len(corners) == 4


@pytest.mark.parametrize("vgs, vds", [
    (0.055, 0.013),      # off the grid in both axes
    (0.61, 0.66),        # last interval of both axes
    (0.01, 0.6),         # first interval of vgs, last of vds
    (0.69, 0.005),       # last interval of vgs, first of vds
    (0.12, 0.333),       # on a vgs grid line, off the vds grid
    (0.4, 0.04),         # on a vds grid line, off the vgs grid
    (0.7, 0.7),          # far corner
])
def test_bilinear_exact_off_the_grid(vgs, vds):
    made = make()
    for quantity in table.QUANTITIES:
        got = float(made.at(quantity, vgs, vds))
        assert got == pytest.approx(bilinear(quantity, vgs, vds), rel=1e-12), quantity


def test_each_quantity_reads_its_own_array():
    made = make()
    gate = np.array([0.055, 0.61, 0.2])
    drain = np.array([0.013, 0.66, 0.45])
    together = made.at_all(gate, drain)
    for quantity in table.QUANTITIES:
        want = bilinear(quantity, gate, drain)
        np.testing.assert_allclose(made.at(quantity, gate, drain), want, rtol=1e-12)
        np.testing.assert_allclose(together[quantity], want, rtol=1e-12)
        others = [q for q in table.QUANTITIES if q != quantity]
        for other in others:
            assert not np.allclose(bilinear(other, gate, drain), want, rtol=1e-3)


def test_shape_of_points_is_kept():
    made = make()
    gate, drain = np.meshgrid([0.1, 0.2, 0.3], [0.05, 0.6], indexing="ij")
    got = made.at("id", gate, drain)
    assert got.shape == (3, 2)
    np.testing.assert_allclose(got, bilinear("id", gate, drain), rtol=1e-12)
    assert made.at("gm", [], []).shape == (0,)


def test_curved_function_beats_linear_at_cell_centres():
    grid = [round(0.02 * k, 9) for k in range(36)]
    gate, drain = np.meshgrid(grid, grid, indexing="ij")

    def curve(vgs, vds):
        return 1e-12 * (np.exp(vgs / 0.06) * (1 - np.exp(-vds / 0.026)) + 1 + 2 * vgs + 3 * vds)

    made = make(grid, grid, id=curve(gate, drain))
    assert len({made.id[0, 0], made.id[0, -1], made.id[-1, 0], made.id[-1, -1]}) == 4
    centres = [(a + b) / 2 for a, b in zip(grid, grid[1:])]
    centre_gate, centre_drain = (x.ravel() for x in np.meshgrid(centres, centres, indexing="ij"))
    exact = curve(centre_gate, centre_drain)

    pchip = made.at("id", centre_gate, centre_drain)
    linear = RegularGridInterpolator((grid, grid), curve(gate, drain), method="linear")(
        np.stack([centre_gate, centre_drain], axis=-1))
    worst_pchip = np.max(np.abs(pchip - exact) / exact)
    worst_linear = np.max(np.abs(linear - exact) / exact)
    assert worst_pchip < worst_linear


@pytest.mark.parametrize("vgs, vds", [
    (0.7 + 1e-9, 0.3), (-1e-9, 0.3), (0.3, 0.7 + 1e-9), (0.3, -1e-9), (float("nan"), 0.3),
])
def test_point_outside_the_grid_fails(vgs, vds):
    made = make()
    with pytest.raises(KitError, match="outside the grid"):
        made.at("id", vgs, vds)
    with pytest.raises(KitError, match="outside the grid"):
        made.at("gds", [0.3, vgs], [0.3, vds])


def test_grid_edges_are_inside():
    made = make()
    for vgs, vds in [(0.0, 0.0), (0.7, 0.0), (0.0, 0.7), (0.7, 0.7)]:
        assert float(made.at("id", vgs, vds)) == pytest.approx(bilinear("id", vgs, vds), rel=1e-12)


def test_unknown_quantity_fails():
    with pytest.raises(KitError, match="'vth'"):
        make().at("vth", 0.3, 0.3)


# CONSTRUCTION

def test_values_are_kept():
    made = make()
    assert (made.model, made.nfin, made.temp, made.method, made.run) == (
        "nmos_lvt", 2, 25.0, METHOD, RUN)
    assert made.vgs == VGS and made.vds == VDS
    with pytest.raises(ValueError):
        made.id[0, 0] = 1.0                   # the interpolator would no longer match


@pytest.mark.parametrize("change, words", [
    ({"id": np.zeros((len(VDS), len(VGS)))}, "id has shape"),
    ({"gm": np.zeros((len(VGS), len(VDS) - 1))}, "gm has shape"),
    ({"gds": np.zeros(len(VGS) * len(VDS))}, "gds has shape"),
    ({"vgs": [0.0, 0.02, 0.05, 0.12, 0.45, 0.3, 0.7]}, "vgs grid does not rise"),
    ({"vds": [0.0, 0.01, 0.04, 0.04, 0.5, 0.7]}, "vds grid does not rise"),
    ({"vgs": [-1e-9, 0.02, 0.05, 0.12, 0.3, 0.45, 0.7]}, "magnitudes"),
    ({"vds": [0.0, 0.35, 0.7]}, "3 points"),
    ({"nfin": 0}, "fin count"),
    ({"nfin": 1.5}, "fin count"),
    ({"model": "nmos lvt"}, "model name"),
    ({"temp": float("inf")}, "not finite"),
])
def test_bad_table_fails_at_construction(change, words):
    arrays = {k: v for k, v in change.items() if k in table.QUANTITIES}
    others = {k: v for k, v in change.items() if k not in table.QUANTITIES}
    with pytest.raises(KitError, match=words):
        make(**others, **arrays)


@pytest.mark.parametrize("quantity", table.QUANTITIES)
def test_non_finite_value_fails_at_construction(quantity):
    values = np.ones((len(VGS), len(VDS)))
    values[2, 3] = np.nan
    with pytest.raises(KitError, match=f"{quantity} has 1 values that are not finite"):
        make(**{quantity: values})


@pytest.mark.parametrize("field", ["method", "run"])
def test_note_on_two_lines_fails(field):
    arguments = dict(model="nmos_lvt", nfin=1, temp=25.0, vgs=VGS, vds=VDS,
                     id=np.ones((7, 6)), gm=np.ones((7, 6)), gds=np.ones((7, 6)),
                     method=METHOD, run=RUN)
    arguments[field] = "first line\nsecond line"
    with pytest.raises(KitError, match=f"{field} must be one line"):
        DeviceTable(**arguments)


def test_least_grid_and_fin_count_pass():
    made = make(vgs=[0.0, 0.1, 0.2, 0.7], vds=[0.0, 0.3, 0.5, 0.7], nfin=1)
    assert float(made.at("id", 0.65, 0.6)) == pytest.approx(bilinear("id", 0.65, 0.6), rel=1e-12)


# TEMPERATURE AND FILE NAMES

@pytest.mark.parametrize("temp, extrapolated", [
    (-40.0, False), (-40.01, True), (25.0, False), (125.0, False), (125.01, True), (150.0, True),
])
def test_extrapolated_outside_characterised_range(temp, extrapolated):
    assert make(temp=temp).extrapolated is extrapolated


@pytest.mark.parametrize("temp, name", [
    (-40.0, "pmos_slvt_nfin3_m40.csv"), (25.0, "pmos_slvt_nfin3_25.csv"),
    (125.0, "pmos_slvt_nfin3_125.csv"), (0.0, "pmos_slvt_nfin3_0.csv"),
])
def test_file_name(temp, name):
    made = make(model="pmos_slvt", nfin=3, temp=temp)
    assert table.file_name(made.model, made.nfin, made.temp) == name
    assert table.path_of(made.model, made.nfin, made.temp) == table.ROOT / "build" / "device" / name


def test_fractional_temperature_has_no_file_name():
    with pytest.raises(KitError, match="whole number of degrees"):
        table.file_name("nmos_lvt", 1, 27.5)


# CSV

def assert_same(got: DeviceTable, want: DeviceTable):
    assert (got.model, got.nfin, got.temp, got.method, got.run) == (
        want.model, want.nfin, want.temp, want.method, want.run)
    np.testing.assert_allclose(got.vgs, want.vgs, rtol=1e-9, atol=0)
    np.testing.assert_allclose(got.vds, want.vds, rtol=1e-9, atol=0)
    for quantity in table.QUANTITIES:
        np.testing.assert_allclose(getattr(got, quantity), getattr(want, quantity), rtol=1e-9, atol=0)


@pytest.mark.parametrize("temp", [-40.0, 25.0, 125.0, 150.0])
def test_round_trip(tmp_path, temp):
    rng = np.random.default_rng(7)
    shape = (len(VGS), len(VDS))
    made = make(temp=temp, id=rng.uniform(1e-12, 1e-4, shape), gm=rng.uniform(1e-9, 1e-4, shape),
                gds=rng.uniform(1e-9, 1e-4, shape))
    path = tmp_path / table.file_name(made.model, made.nfin, made.temp)
    table.write(made, path)
    back = table.read(path)
    assert_same(back, made)
    assert back.extrapolated is made.extrapolated
    np.testing.assert_allclose(back.at("id", 0.61, 0.66), made.at("id", 0.61, 0.66), rtol=1e-9)


def test_header_marks_extrapolation(tmp_path):
    hot, rated = make(temp=150.0), make(temp=125.0)
    table.write(hot, tmp_path / "hot.csv")
    table.write(rated, tmp_path / "rated.csv")
    hot_lines = (tmp_path / "hot.csv").read_text().splitlines()
    assert hot_lines[:4] == ["# model nmos_lvt", "# nfin 2", "# temperature 150.0 C",
                             "# EXTRAPOLATED above 125 C"]
    assert "EXTRAPOLATED" not in (tmp_path / "rated.csv").read_text()


def test_written_layout(tmp_path):
    table.write(make(), tmp_path / "t.csv")
    lines = (tmp_path / "t.csv").read_text().splitlines()
    assert lines[3:7] == [f"# run {RUN}", f"# method {METHOD}", f"# units {table.UNITS}",
                          "vgs_v,vds_v,id_a,gm_s,gds_s"]
    rows = [[float(x) for x in line.split(",")] for line in lines[7:]]
    assert len(rows) == len(VGS) * len(VDS)
    assert [r[:2] for r in rows[:len(VDS) + 1]] == [[0.0, v] for v in VDS] + [[0.02, 0.0]]


def test_stored_case_reads():
    got = table.read(CASES / "device_table_nmos_lvt_nfin2_25.csv")
    assert (got.model, got.nfin, got.temp, got.extrapolated) == ("nmos_lvt", 2, 25.0, False)
    assert got.vgs == [0.0, 0.1, 0.3, 0.7] and got.vds == [0.0, 0.05, 0.2, 0.45, 0.7]
    gate, drain = np.meshgrid(got.vgs, got.vds, indexing="ij")
    for quantity in table.QUANTITIES:
        np.testing.assert_allclose(getattr(got, quantity), bilinear(quantity, gate, drain),
                                   rtol=1e-12)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "nmos_lvt_nfin1_25.csv"
    with pytest.raises(KitError, match=re.escape(f"device table {path} is missing")):
        table.read(path)


@pytest.mark.parametrize("name, line, words", [
    ("garbled_header", 2, "fin count 'two'"),
    ("missing_run", 4, "'# run ...' is due"),
    ("column_line", 7, "column line 'vgs,vds,id,gm,gds'"),
    ("garbled_row", 12, "is not a number"),
    ("short_row", 15, "4 fields, not 5"),
    ("not_finite", 18, "'nan' is not finite"),
    ("incomplete_grid", 14, "vds 0.2 where vds 0.05 is due"),
    ("truncated", 26, "ends after 4 of the 5 vds points of vgs 0.7"),
    ("out_of_order", 19, "vds 0.2 where vds 0.05 is due"),
    ("falling_vgs", 18, "vgs 0.1 does not rise from 0.3"),
    ("no_extrapolated_line", 4, "'# EXTRAPOLATED above 125 C' is due at 150 C"),
    ("extrapolated_at_25", 4, "inside -40 to 125 C"),
    ("no_rows", 8, "no rows follow"),
    ("not_text", 1, "the line is not UTF-8"),
])
def test_bad_file_fails(name, line, words):
    path = CASES / f"device_table_{name}.csv"
    with pytest.raises(KitError) as caught:
        table.read(path)
    message = str(caught.value)
    assert f"device table {path} line {line}: " in message
    assert words in message



@pytest.mark.parametrize("seed", [1, 2])
def test_column_pchip_is_scipy_pchip(seed):
    from scipy.interpolate import PchipInterpolator

    generator = np.random.default_rng(seed)
    x = np.sort(generator.uniform(0.0, 0.7, 9))
    y = generator.normal(size=(9, 40)).cumsum(axis=0)          # rising, falling and flat stretches
    at = generator.uniform(x[0], x[-1], 40)
    want = [float(PchipInterpolator(x, y[:, column])(at[column])) for column in range(40)]
    assert table.along(x, y, at) == pytest.approx(want, rel=1e-12, abs=1e-12)

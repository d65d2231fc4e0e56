import copy
import math
import struct

import numpy as np
import pytest

from udalshift.errors import CheckError
from udalshift.report import sigma

GENERATOR = "make check (python -m udalshift report sigma)"
CELL, CORNER = "DFFHQNx2_ASAP7_75t_L", "eol_125c"
CFG = {"characterise": {"growth_rounds": 3, "sigma": {"constraint_slews_ps": [5.0, 40.0, 320.0]}},
       "checks": {"sigma": {"step_ps": 3.0}}}
SAMPLES = 100
LIB_RUNS = [
    {"date": "2026-12-19", "commit": "0000001", "decks": 1, "analyses": 1, "cached": 0, "minutes": 0.1, "jobs": 1},
    {"date": "2026-12-20", "commit": "abc1234", "decks": 9, "analyses": 9, "cached": 0, "minutes": 1.5, "jobs": 2},
]


def transistor(name, model, nfin, gate, channel, sigma_mv, mean_mv, traps) -> dict:
    return {"name": name, "netlist_name": f"X1.{name}", "model": model, "nfin": nfin, "gate": gate,
            "channel": channel, "sigma_mv": sigma_mv, "mean_mv": mean_mv, "traps": traps,
            "skew": 3.0 / math.sqrt(2.0 * traps), "excess_kurtosis": 6.0 / traps}


# skews 1, 0.75 and 1.5
TRANSISTORS = [
    transistor("M1", "nmos_lvt", 2, "CLK", ["VSS", "5"], 10.5, 28.2, 4.5),
    transistor("M19", "pmos_lvt", 3, "8", ["VDD", "9"], 7.7, 56.4, 8.0),
    transistor("M7", "nmos_lvt", 1, "D", ["VSS", "12"], 14.9, 28.2, 2.0),
]

# slope and curvature patterns whose entries all differ, each table scaled by its own factor
SLOPE_3 = np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 9.0], [6.0, 7.0, 8.0]]) / 9.0
CURVE_3 = np.array([[0.9, 0.3, 0.6], [0.2, 0.8, 0.4], [0.7, 0.1, 0.5]])
SLOPE_2 = np.array([[1.0, 3.0], [4.0, 2.0]]) / 4.0
CURVE_2 = np.array([[0.4, 0.9], [0.7, 0.2]])
# a_i and c_i of M1, M19, M7 where the slope pattern is 1
DELAY_A, DELAY_C = (0.5, -0.3, 0.1), (0.05, 0.02, -0.04)
CONSTRAINT_A, CONSTRAINT_C = (0.3, -0.4, 0.35), (-0.03, 0.06, 0.01)
SCALE = {"cell_rise": 1.0, "cell_fall": 1.1, "rise_transition": 1.2, "fall_transition": 1.3,
         "setup_rising rise_constraint": 1.0, "setup_rising fall_constraint": 0.9,
         "hold_rising rise_constraint": 0.8, "hold_rising fall_constraint": 0.7}
# D slew and CLK slew, unequal in three tables
CONSTRAINT_INDEX = {"setup_rising rise_constraint": [[10.0, 160.0], [10.0, 40.0, 160.0]],
                    "setup_rising fall_constraint": [[20.0, 80.0], [20.0, 80.0]],
                    "hold_rising rise_constraint": [[10.0, 40.0, 160.0], [10.0, 40.0, 160.0]],
                    "hold_rising fall_constraint": [[5.0, 40.0, 160.0], [5.0, 160.0]]}
LEFT_OUT = ["ocv_sigma_cell_fall", "setup_rising ocv_sigma_rise_constraint"]


def refined(round_: int, at: list, interpolated: float, direct: float) -> dict:
    threshold = direct / math.sqrt(2 * (SAMPLES - 1)) / 3
    return {"round": round_, "at": at, "interpolated": interpolated, "direct": direct, "threshold": threshold,
            "within": abs(interpolated - direct) <= threshold}


# setup rise still misses after three rounds, setup fall grows once, the hold tables pass at once
GROWTH = {
    "setup_rising rise_constraint": {
        "rounds": 3, "missed": [[[40.0, 20.0], 0.1]],
        "refinement": [refined(0, [40.0, 40.0], 1.3, 1.2), refined(1, [40.0, 20.0], 1.15, 1.0),
                       refined(2, [40.0, 20.0], 1.12, 1.0), refined(3, [40.0, 20.0], 1.1, 1.0),
                       refined(3, [40.0, 80.0], 1.205, 1.2)]},
    "setup_rising fall_constraint": {
        "rounds": 1, "missed": [],
        "refinement": [refined(0, [40.0, 40.0], 1.0, 0.9), refined(1, [28.28, 28.28], 0.81, 0.8),
                       refined(1, [56.57, 56.57], 0.95, 0.96)]},
    "hold_rising rise_constraint": {
        "rounds": 0, "missed": [],
        "refinement": [refined(0, [20.0, 20.0], 0.7, 0.71), refined(0, [80.0, 80.0], 0.9, 0.9)]},
    "hold_rising fall_constraint": {
        "rounds": 0, "missed": [], "refinement": [refined(0, [14.14, 28.28], 0.5, 0.505)]},
}
# setup rise as it would stand had its last round passed
WHOLE = {"rounds": 3, "missed": [], "refinement": GROWTH["setup_rising rise_constraint"]["refinement"][:3]
         + [refined(3, [40.0, 20.0], 1.01, 1.0), refined(3, [40.0, 80.0], 1.205, 1.2)]}
PASSES = [{"what": "sensitivity", "round": 0, "points": 36, "decks": 61, "analyses": 245, "cached": 3},
          {"what": "sigma refinement", "round": 0, "points": 7, "decks": 57, "analyses": 113, "cached": 0},
          {"what": "sigma grid", "round": 1, "points": 4, "decks": 53, "analyses": 98, "cached": 1}]


def second_order(slopes, curvatures, transistors) -> list:
    """The variance of sum a_i x_i + c_i x_i^2, term by term."""
    rows, columns = len(slopes[0]), len(slopes[0][0])
    out = [[0.0] * columns for _ in range(rows)]
    for r in range(rows):
        for c in range(columns):
            total = 0.0
            for i, t in enumerate(transistors):
                a, k = slopes[i][r][c], curvatures[i][r][c]
                total += a * a + 2 * a * k * t["skew"] + k * k * (t["excess_kurtosis"] + 2)
            out[r][c] = math.sqrt(total)
    return out


def figure(name: str, base_name: str) -> dict:
    delay = name in sigma.DELAY
    rows, columns = (3, 3) if delay else (len(axis) for axis in CONSTRAINT_INDEX[name])
    slope, curve = (SLOPE_2, CURVE_2) if (rows, columns) == (2, 2) else (SLOPE_3[:rows, :columns],
                                                                         CURVE_3[:rows, :columns])
    a, c = (DELAY_A, DELAY_C) if delay else (CONSTRAINT_A, CONSTRAINT_C)
    slopes = SCALE[name] * np.array(a)[:, None, None] * slope[None]
    curvatures = SCALE[name] * np.array(c)[:, None, None] * curve[None]
    return {"up": (curvatures + slopes).tolist(), "down": (curvatures - slopes).tolist(),
            "slopes": slopes.tolist(), "curvatures": curvatures.tolist(),
            "sigma": second_order(slopes.tolist(), curvatures.tolist(), TRANSISTORS),
            "first_order": np.sqrt(np.sum(slopes ** 2, axis=0)).tolist(),
            "mean_shift": np.sum(curvatures, axis=0).tolist(),
            base_name: (50.0 + 10.0 * slope + SCALE[name]).tolist()}


def searched(name: str) -> list:
    rows, columns = CONSTRAINT_INDEX[name]
    return [[r, c] for r in rows for c in columns] + [p["at"] for p in GROWTH[name]["refinement"]]


def record(left_out=LEFT_OUT) -> dict:
    """The sensitivity record. Setup rise's refinement misses while it is left out."""
    growth = GROWTH | ({} if "setup_rising ocv_sigma_rise_constraint" in left_out
                       else {"setup_rising rise_constraint": WHOLE})
    return {"cell": CELL, "corner": CORNER, "left_out": list(left_out),
            "grid": {"slews_ps": [5.0, 40.0, 320.0], "loads_ff": [1.44, 11.52, 92.16],
                     "constraint_index_ps": copy.deepcopy(CONSTRAINT_INDEX)},
            "transistors": copy.deepcopy(TRANSISTORS),
            "delay": {f: figure(f, "base") for f in sigma.DELAY},
            "constraints": {k: figure(k, "boundary") | copy.deepcopy(growth[k]) | {"searched": searched(k)}
                            for k in sigma.CONSTRAINTS},
            "passes": copy.deepcopy(PASSES)}


FIGURE_KEYS = set(sigma.FIGURE_FIELDS + sigma.GRID_FIELDS + ("base", "boundary"))


def flipped(found: dict) -> dict:
    """The same record with every axis in falling order."""
    out = copy.deepcopy(found)
    grid = out["grid"]
    axes = [grid["slews_ps"], grid["loads_ff"]] + [axis for index in grid["constraint_index_ps"].values()
                                                   for axis in index]
    for axis in axes:
        axis.reverse()
    for group in ("delay", "constraints"):
        for tables in out[group].values():
            for key in FIGURE_KEYS & set(tables):
                tables[key] = np.flip(np.array(tables[key]), axis=(-2, -1)).tolist()
    return out


def table_name(lvf: str) -> str:
    return f"{'D' if 'constraint' in lvf else 'QN'} {lvf}"


def judged(written: float, spread: float, samples: int, own: float = 0.0) -> bool:
    error = written - spread
    allowed = min(2.0, 3.0 * min(written, spread) / math.sqrt(2 * (samples - 1)))
    return abs(error) <= allowed and 3.0 * own <= allowed


def missing(written: float, spread: float, samples: int, own: float) -> float:
    """The chance that a right table misses, by hand: P(|N(0, own)| > the tighter bound)."""
    allowed = min(2.0, 3.0 * min(written, spread) / math.sqrt(2 * (samples - 1)))
    return 0.0 if own == 0 else math.erfc(allowed / own / math.sqrt(2))


def point(lvf: str, written: float, measured: float, samples: int = 201, left_out=None, failing=None,
          own: float = 0.0, **changes) -> dict:
    """A check point whose derived figures follow from written, measured (the estimate), samples and
    own (the estimate's own standard error). A constraint point's failing ends give an estimate of
    failing, or as the passing ends do, with no error of its own. The control's closed-form sigma is
    0.05 ps below the estimate, and the samples spread 0.05 ps more than the control on the draws."""
    standard_error = min(written, measured) / math.sqrt(2 * (samples - 1))
    error = written - measured
    constraint = "constraint" in lvf
    failing = (measured if failing is None else failing) if constraint else None
    chance = max([missing(written, measured, samples, own)]
                 + ([] if failing is None else [missing(written, failing, samples, 0.0)]))
    out = {"cell": CELL, "corner": CORNER, "table": table_name(lvf),
           "at": [40.0, 80.0] if constraint else [20.0, 5.76],
           "written": written, "first_order": written - 0.07, "sigma": measured, "standard_error": standard_error,
           "own_error": own, "monte_carlo": measured + 0.3, "model_sigma": measured - 0.05,
           "model_spread": measured + 0.25, "error": error, "ratio": written / measured,
           "projection": written - 0.11, "base": 40.0, "mean_shift": 0.12, "mean_standard_error": 0.04,
           "closed_form_mean_shift": 0.09, "samples": samples, "sigma_failing": failing,
           "own_error_failing": 0.0 if constraint else None,
           "monte_carlo_failing": failing + 0.05 if constraint else None, "chance": chance,
           "left_out": lvf in LEFT_OUT if left_out is None else left_out,
           "within": judged(written, measured, samples, own) and (failing is None or judged(written, failing, samples))}
    out.update(changes)
    return out


# the largest error is not the worst: 1.5 / min(2, 3 * 1.5) is 0.75, and 1.0 / min(2, 3 * 0.3) is 1.11
def points(left_out=LEFT_OUT) -> list:
    special = {"ocv_sigma_cell_rise": (4.5, 3.0, 3, 0.4), "ocv_sigma_rise_transition": (4.0, 3.0, 51, 0.1)}
    out = []
    for n, lvf in enumerate(sigma.FIGURES):
        written, measured, samples, own = special.get(lvf, (2.0 + 0.01 * n, 2.0, 201, 0.02))
        out.append(point(lvf, written, measured, samples, left_out=lvf in left_out, own=own))
    return out


def check(found=None) -> dict:
    return {"bound_ps": 2.0, "standard_errors": 3.0, "samples": {"delay": 200, "constraint": 100},
            "seed_root": 20261219, "lib_run": LIB_RUNS[-1], "points": points() if found is None else found,
            "runs": {"decks": 300, "analyses": 420, "cached": 0, "minutes": 12.5, "jobs": 2, "date": "2026-12-21",
                     "commit": "def5678"}}


def text(folder, records=None, found=None) -> str:
    return sigma.report(records or [record()], found or check(), LIB_RUNS, GENERATOR, folder, CFG)


@pytest.fixture(scope="module")
def plain(tmp_path_factory) -> tuple:
    folder = tmp_path_factory.mktemp("sigma")
    return folder, text(folder)


# an eight-panel plot takes about 2 s to draw, so only the plain report draws one
@pytest.fixture
def unplotted(monkeypatch):
    monkeypatch.setattr(sigma, "plot", lambda *args: None)


# SECTIONS

def test_every_section_and_the_runs(plain):
    folder, found = plain
    for heading in ("# LVF sigma", "## Method", f"## {CELL} at {CORNER}", "### Sigma grids", "### Refinement points",
                    "### Passes of the sensitivity decks", "### Sigma tables",
                    "### Edges with no variation in STA", "### Sensitivities", "## Against Monte Carlo",
                    f"### {CELL} at {CORNER}"):
        assert heading + "\n" in found
    assert found.startswith(f"# LVF sigma\n\nGenerated by {GENERATOR} from the sensitivities of the lib run of "
                            f"2026-12-20 at commit abc1234 and the sigma check of 2026-12-21 at commit def5678 "
                            f"(420 ngspice analyses, 12.5 min).")
    for words in ("seed root 20261219", "N = 200 delay samples", "N = 100 constraint searches",
                  "at most 2 ps and at most 3 plain standard errors", "skew is 3/sqrt(2 NT)",
                  "excess kurtosis is 6/NT"):
        assert words in found
    assert all(f"#### {name}\n" in found for name in sigma.DELAY + sigma.CONSTRAINTS)
    assert str(folder) not in found


def test_rules_of_the_grids_and_the_check_are_stated(plain):
    _, found = plain
    found = " ".join(found.split())
    for words in ("starts on 5, 40, 320 ps for both D slew and CLK slew and grows by interval",
                  "the logarithmic midpoints of the first, the most curved and the last interval of each axis",
                  "sigma/sqrt(2(N - 1))/3 (2.4% of sigma at N = 100)", "the upper of two equally near",
                  "at most 3 rounds", "off every index and off every point `make lib` searched",
                  "two fifths of the first and of the most curved interval and three fifths of the last",
                  "three fifths of the last interval of both axes",
                  "starts from the mean-shift value and steps out to one side by 3 ps, doubling each step",
                  "for the estimate of the samples' passing ends and for that of their failing ends",
                  "3 of the estimate's own standard errors lie within the same bound",
                  "plus the samples' standard deviation less the control's over the same draws"):
        assert words in found
    assert "on the same values" not in found


def test_the_configuration_is_read_unless_given(tmp_path, unplotted, monkeypatch):
    given = copy.deepcopy(CFG)
    given["checks"]["sigma"]["step_ps"] = 2.5
    given["characterise"]["sigma"]["constraint_slews_ps"] = [5.0, 80.0, 320.0]
    monkeypatch.setattr(sigma.config, "load_config", lambda: given)
    found = " ".join(sigma.report([record()], check(), LIB_RUNS, GENERATOR, tmp_path).split())
    assert "steps out to one side by 2.5 ps" in found and "starts on 5, 80, 320 ps" in found


def test_grids_are_listed(tmp_path, unplotted):
    found = text(tmp_path)
    assert ("| cell_rise, cell_fall, rise_transition, fall_transition | clock slew 5, 40, 320 ps | "
            "load 1.44, 11.52, 92.16 fF | - | - |") in found
    assert "| setup_rising rise_constraint | D slew 10, 160 ps | CLK slew 10, 40, 160 ps | 3 | 5 |" in found
    assert "| setup_rising fall_constraint | D slew 20, 80 ps | CLK slew 20, 80 ps | 1 | 3 |" in found
    assert "| hold_rising rise_constraint | D slew 10, 40, 160 ps | CLK slew 10, 40, 160 ps | 0 | 2 |" in found
    assert "| hold_rising fall_constraint | D slew 5, 40, 160 ps | CLK slew 5, 160 ps | 0 | 1 |" in found


def test_refinement_points_are_listed(tmp_path, unplotted):
    found = text(tmp_path)
    # 0.9 / sqrt(198) / 3 and 1.0 / sqrt(198) / 3
    assert "| setup_rising fall_constraint | 0 | 40, 40 | 1.0000 | 0.9000 | +0.1000 | 0.0213 | no |" in found
    assert "| setup_rising fall_constraint | 1 | 28.28, 28.28 | 0.8100 | 0.8000 | +0.0100 | 0.0190 | yes |" in found
    assert "| setup_rising rise_constraint | 3 | 40, 20 | 1.1000 | 1.0000 | +0.1000 | 0.0237 | no |" in found
    assert "| hold_rising rise_constraint | 0 | 20, 20 | 0.7000 | 0.7100 | -0.0100 | 0.0168 | yes |" in found


def test_every_pass_is_counted(tmp_path, unplotted):
    found = text(tmp_path)
    assert "| sigma refinement | 0 | 7 | 57 | 113 | 0 |" in found
    assert "| sigma grid | 1 | 4 | 53 | 98 | 1 |" in found
    assert "| all | | 47 | 171 | 456 | 4 |" in found


def test_a_table_the_library_left_out_of_its_nldm_is_absent(tmp_path, unplotted):
    found = record()
    del found["constraints"]["hold_rising rise_constraint"]
    del found["grid"]["constraint_index_ps"]["hold_rising rise_constraint"]
    checked = [p for p in points() if p["table"] != "D hold_rising ocv_sigma_rise_constraint"]
    report = text(tmp_path, [found], check(checked))
    assert ("`make lib` left hold_rising rise_constraint of DFFHQNx2_ASAP7_75t_L at eol_125c out of the NLDM "
            "tables, so the library carries no sigma for it either.") in report
    assert "#### hold_rising rise_constraint" not in report and "| hold_rising rise_constraint |" not in report
    assert "| hold_rising ocv_sigma_fall_constraint | 1 | 1 |" in report


def expected_range(name: str) -> str:
    table = record()["delay" if name in sigma.DELAY else "constraints"][name]
    values, first, shift = (np.array(table[key]) for key in ("sigma", "first_order", "mean_shift"))
    largest_shift = shift.flat[int(np.argmax(np.abs(shift)))]
    return (f"| {sigma.lvf_name(name)} | {values.min():.3f} | {values.max():.3f} | {first.max():.3f} | "
            f"{largest_shift:+.3f} |")


@pytest.mark.parametrize("name, written", [("cell_rise", "written"), ("cell_fall", "left out"),
                                           ("setup_rising rise_constraint", "left out"),
                                           ("hold_rising rise_constraint", "written")])
def test_range_in_both_orders(tmp_path, unplotted, name, written):
    row = f"{expected_range(name)} {written} |"
    assert row in text(tmp_path) and row in text(tmp_path, [flipped(record())])


def test_left_out_tables_are_named(plain):
    _, found = plain
    assert ("The library leaves out ocv_sigma_cell_fall and setup_rising ocv_sigma_rise_constraint. An STA tool "
            "reads a missing LVF table as no variation") in found


def test_every_edge_carries_sigma(tmp_path, unplotted):
    found = text(tmp_path, [record([])], check(points([])))
    assert f"The library writes all 8 LVF tables of {CELL} at {CORNER}, so every edge carries sigma." in found
    assert "leaves out" not in found and "(left out)" not in found


def test_plot_is_written(plain):
    folder, found = plain
    name = f"sensitivity_{CELL}_{CORNER}.png"
    assert f"]({name})" in found
    data = (folder / name).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and struct.unpack(">II", data[16:24]) == (1600, 800)
    assert b"udalshift report sigma" in data and b"abc1234" in data


# SENSITIVITIES

@pytest.mark.parametrize("reverse", [False, True])
def test_largest_point_in_both_orders(tmp_path, unplotted, reverse):
    cell_rise = np.array(record()["delay"]["cell_rise"]["sigma"])
    setup = np.array(record()["constraints"]["setup_rising rise_constraint"]["sigma"])
    assert sigma.largest(cell_rise) == (1, 2) and sigma.largest(setup) == (1, 2)
    found = text(tmp_path, [flipped(record()) if reverse else record()])
    assert (f"Sigma is largest at clock slew 40 ps and load 92.16 fF, where the second-order sigma is "
            f"{cell_rise[1, 2]:.3f} ps and the first-order sigma {math.sqrt(0.35):.3f} ps") in found
    assert "Sigma is largest at D slew 160 ps and CLK slew 160 ps, where" in found


def test_sensitivity_row(plain):
    _, found = plain
    # M19 in cell_rise at the largest point: a = -0.3, c = 0.02 * 0.4, share 0.09 / 0.35
    assert "| M19 | 8 | VDD, 9 | pmos_lvt | 3 | 7.70 | 8 | -0.300 | +0.008 | 25.7% |" in found


def expected_dominant(a: tuple) -> list[str]:
    names = [t["name"] for t in TRANSISTORS]
    order = sorted(range(len(a)), key=lambda i: -abs(a[i]))
    total, taken = sum(x * x for x in a), 0.0
    for n, i in enumerate(order):
        taken += a[i] ** 2
        if taken >= total / 2:
            return [names[i] for i in order[:n + 1]]


def test_dominate_sentence(plain):
    _, found = plain
    assert expected_dominant(DELAY_A) == ["M1"]
    assert expected_dominant(CONSTRAINT_A) == ["M19", "M7"]
    assert "M1 dominates, with 71% of sum a_i^2 at this point." in found
    assert "M19 and M7 dominate, with 76% of sum a_i^2 between them at this point." in found


@pytest.mark.parametrize("a, count", [((2.0, 1.0, 1.0, 1.0, 1.0), 1), ((2.0, 1.0, 1.0, 1.0, 1.01), 2),
                                      ((1.0, 1.0, 1.0, 1.0, 2.0), 1), ((0.0, 0.0), 0)])
def test_half_of_the_sum_is_enough(a, count):
    found = sigma.dominant(np.array(a))
    assert len(found) == count and (not found or found[0] == int(np.argmax(np.abs(a))))


# CHECK POINTS

def test_point_row(plain):
    _, found = plain
    assert ("| QN ocv_sigma_cell_rise | 20, 5.76 | 4.500 | 4.430 | 3.000 +- 0.400 | 3.300 | 2.950 (3.250) | - | "
            "1.500 | 4.390 | +0.120 +- 0.040 | +0.090 | yes |") in found
    assert ("| QN ocv_sigma_rise_transition | 20, 5.76 | 4.000 | 3.930 | 3.000 +- 0.100 | 3.300 | 2.950 (3.250) | - | "
            "1.333 | 3.890 | +0.120 +- 0.040 | +0.090 | no |") in found
    assert ("| D hold_rising ocv_sigma_fall_constraint | 40, 80 | 2.070 | 2.000 | 2.000 +- 0.020 | 2.300 | "
            "1.950 (2.250) | 2.000 +- 0.000 (2.050) | 1.035 | 1.960 | +0.120 +- 0.040 | +0.090 | yes |") in found
    assert "| D setup_rising ocv_sigma_rise_constraint (left out) | 40, 80 |" in found


def test_verdict_by_table(plain):
    _, found = plain
    # the chance that a right table misses, by hand: erfc(0.9 / 0.1 / sqrt(2)) = 2.3e-19 and
    # erfc(2 / 0.4 / sqrt(2)) = 5.7e-7, erfc(0.3 / 0.02 / sqrt(2)) = 7.3e-51
    assert ("| ocv_sigma_rise_transition | 1 | 0 | 20, 5.76 | 1.333 | +1.000 | 0.900 | 0.100 | 1.11 | 2.3e-19 | "
            "fail |") in found
    assert "| ocv_sigma_cell_rise | 1 | 1 | 20, 5.76 | 1.500 | +1.500 | 2.000 | 0.400 | 0.75 | 5.7e-07 | pass |" \
        in found
    assert ("| ocv_sigma_cell_fall | 1 | 1 | 20, 5.76 | 1.005 | +0.010 | 0.300 | 0.020 | 0.20 | 7.3e-51 | "
            "left out, not judged |") in found
    assert ("| hold_rising ocv_sigma_fall_constraint | 1 | 1 | 40, 80 | 1.035 | +0.070 | 0.300 | 0.020 | 0.23 | "
            "7.3e-51 | pass |") in found


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_in_both_orders(tmp_path, unplotted, reverse):
    found = points()
    found = text(tmp_path, found=check(found[::-1] if reverse else found))
    assert (f"The worst point of a written table is QN ocv_sigma_rise_transition of {CELL} at {CORNER}, at "
            f"20, 5.76, with w/s 1.333 and an error of +1.000 ps, 1.11 of the tighter of its two bounds.") in found
    assert "5 of 6 points of written tables are within both bounds (2 ps and 3 standard errors) and decided, so " \
           "the check fails." in found


def passing(lvf: str, written: float, measured: float, samples: int) -> list:
    found = [point(name, 2.05, 2.0) for name in sigma.FIGURES if name != lvf]
    return found + [point(lvf, written, measured, samples)]


# 3 standard errors of 4/sqrt(2 * 288) is exactly 0.5 ps
@pytest.mark.parametrize("written, measured, samples, passed", [
    (5.0, 3.0, 2, True), (5.001, 3.0, 2, False), (4.5, 4.0, 289, True), (4.501, 4.0, 289, False)])
def test_bound_edges(tmp_path, unplotted, written, measured, samples, passed):
    found = text(tmp_path, found=check(passing("ocv_sigma_cell_rise", written, measured, samples)))
    assert ("Every point of a written table is within both bounds" in found) is passed
    assert ("| ocv_sigma_cell_rise | 1 | 1 |" in found) is passed


# the failing ends' sigma on either side of the written 2 ps and 3 standard-error bounds
@pytest.mark.parametrize("written, measured, failing, samples, passed", [
    (5.0, 5.0, 3.0, 2, True), (5.0, 5.0, 2.999, 2, False), (4.5, 4.49, 4.0, 289, True),
    (4.5, 4.49, 3.999, 289, False), (4.0, 4.01, 4.5, 289, True), (4.0, 4.01, 4.501, 289, False)])
def test_failing_ends_within_both_bounds(tmp_path, unplotted, written, measured, failing, samples, passed):
    lvf = "hold_rising ocv_sigma_fall_constraint"
    found = [point(name, 2.05, 2.0) for name in sigma.FIGURES if name != lvf]
    found.append(point(lvf, written, measured, samples, failing=failing))
    assert judged(written, measured, samples) and found[-1]["within"] is passed
    report = text(tmp_path, found=check(found))
    assert ("Every point of a written table is within both bounds" in report) is passed
    assert (f"| {lvf} | 1 | 1 |" in report) is passed
    found[-1]["within"] = not passed
    with pytest.raises(CheckError, match=f"point 7 .* says within is {not passed}, but .* the failing ends' estimate"):
        text(tmp_path, found=check(found))


def test_a_left_out_table_is_marked_and_not_judged(tmp_path, unplotted):
    found = passing("ocv_sigma_cell_fall", 4.0, 3.0, 51)
    found = text(tmp_path, found=check(found))
    assert "| QN ocv_sigma_cell_fall (left out) | 20, 5.76 | 4.000 |" in found
    assert ("| ocv_sigma_cell_fall | 1 | 0 | 20, 5.76 | 1.333 | +1.000 | 0.900 | 0.000 | 1.11 | 0 | "
            "left out, not judged |") in found
    assert "Every point of a written table is within both bounds" in found


# GARBLED INPUT

def without(found: dict, *path) -> dict:
    out = copy.deepcopy(found)
    place = out
    for key in path[:-1]:
        place = place[key]
    del place[path[-1]]
    return out


def replaced(found: dict, value, *path) -> dict:
    out = copy.deepcopy(found)
    place = out
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    return out


@pytest.mark.parametrize("records, found, message", [
    ([without(record(), "delay", "cell_fall", "sigma")], None, "delay cell_fall lacks sigma"),
    ([without(record(), "delay", "rise_transition", "down")], None, "rise_transition lacks down"),
    ([without(record(), "constraints", "hold_rising fall_constraint")], None,
     r"constraint_index_ps has \['hold_rising fall_constraint'\], of no constraint table of the record"),
    ([without(record(), "constraints", "setup_rising fall_constraint", "curvatures")], None,
     "setup_rising fall_constraint lacks curvatures"),
    ([without(record(), "grid", "constraint_index_ps", "hold_rising rise_constraint")], None,
     "constraint_index_ps lacks hold_rising rise_constraint"),
    ([without(record(), "grid", "constraint_index_ps")], None, "grid lacks constraint_index_ps"),
    ([without(record(), "constraints", "setup_rising fall_constraint", "rounds")], None,
     "setup_rising fall_constraint lacks rounds"),
    ([without(record(), "constraints", "hold_rising rise_constraint", "refinement")], None,
     "hold_rising rise_constraint lacks refinement"),
    ([without(record(), "constraints", "setup_rising rise_constraint", "missed")], None,
     "setup_rising rise_constraint lacks missed"),
    ([without(record(), "constraints", "hold_rising fall_constraint", "searched")], None,
     "hold_rising fall_constraint lacks searched"),
    ([without(record(), "constraints", "setup_rising fall_constraint", "refinement", 1, "direct")], None,
     "setup_rising fall_constraint refinement point 1 lacks direct"),
    ([without(record(), "constraints", "setup_rising fall_constraint", "refinement", 2, "threshold")], None,
     "setup_rising fall_constraint refinement point 2 lacks threshold"),
    ([without(record(), "passes")], None, "lacks passes"),
    ([without(record(), "passes", 1, "analyses")], None, "pass 1 lacks analyses"),
    ([without(record(), "transistors", 1, "gate")], None, "transistor 1 lacks gate"),
    ([without(record(), "transistors", 2, "traps")], None, "transistor 2 lacks traps"),
    ([without(record(), "left_out")], None, "lacks left_out"),
    (None, without(check(), "runs", "commit"), "runs lacks commit"),
    (None, without(check(), "samples", "constraint"), "samples lacks constraint"),
    (None, without(check(), "points", 0, "mean_shift"), "point 0 lacks mean_shift"),
    (None, without(check(), "points", 3, "projection"), "point 3 lacks projection"),
    (None, without(check(), "points", 2, "within"), "point 2 lacks within"),
    (None, without(check(), "points", 6, "sigma_failing"), "point 6 lacks sigma_failing"),
    (None, without(check(), "points", 0, "sigma_failing"), "point 0 lacks sigma_failing"),
])
def test_missing_key_fails(tmp_path, unplotted, records, found, message):
    with pytest.raises(CheckError, match=message):
        text(tmp_path, records, found)


@pytest.mark.parametrize("records, found, message", [
    ([replaced(record(), "1.5", "delay", "cell_rise", "up", 0, 0, 0)], None, "cell_rise up"),
    ([replaced(record(), [[1.0, 2.0, 3.0]] * 2, "delay", "rise_transition", "base")], None, "rise_transition base"),
    ([replaced(record(), float("nan"), "constraints", "setup_rising rise_constraint", "sigma", 0, 0)], None,
     "setup_rising rise_constraint sigma"),
    ([replaced(record(), [[0.1, 0.2], [0.3, 0.4]], "constraints", "hold_rising rise_constraint", "mean_shift")],
     None, "hold_rising rise_constraint mean_shift is not a 3 x 3 table"),
    ([replaced(record(), "two", "transistors", 0, "nfin")], None, "transistor 0 nfin"),
    ([replaced(record(), 0.0, "transistors", 1, "traps")], None, "transistor 1 traps is not above zero"),
    ([replaced(record(), 1.0, "transistors", 1, "skew")], None, r"transistor 1 skew 1.0 is not 3/sqrt\(2 NT\)"),
    ([replaced(record(), 0.8, "transistors", 2, "excess_kurtosis")], None, "transistor 2 excess_kurtosis"),
    ([replaced(record(), [40.0, "x"], "grid", "constraint_index_ps", "setup_rising fall_constraint", 1)], None,
     "constraint_index_ps setup_rising fall_constraint CLK slew"),
    ([replaced(record(), [[20.0, 80.0]], "grid", "constraint_index_ps", "setup_rising fall_constraint")], None,
     "constraint_index_ps setup_rising fall_constraint is not two axes"),
    ([replaced(record(), [20.0, 80.0, 160.0], "grid", "constraint_index_ps", "setup_rising fall_constraint", 0)],
     None, "setup_rising fall_constraint up is not a 3 x 3 x 2 table"),
    ([replaced(record(), {"setup_rising rise_constraint": {}, "hold_rising sideways": {}}, "constraints")], None,
     r"constraints names no constraint table: \['hold_rising sideways'\]"),
    ([replaced(record(), "1", "constraints", "hold_rising rise_constraint", "rounds")], None,
     "hold_rising rise_constraint rounds is not a whole number"),
    ([replaced(record(), [], "constraints", "hold_rising rise_constraint", "refinement")], None,
     "hold_rising rise_constraint refinement is not a list of at least one point"),
    ([replaced(record(), 2, "constraints", "setup_rising fall_constraint", "refinement", 1, "round")], None,
     "setup_rising fall_constraint refinement point 1 round 2 is past the table's 1 rounds"),
    ([replaced(record(), 1, "constraints", "setup_rising fall_constraint", "refinement", 0, "round")], None,
     "setup_rising fall_constraint refinement points do not cover rounds 0 to 1"),
    ([replaced(record(), [28.28], "constraints", "setup_rising fall_constraint", "refinement", 1, "at")], None,
     "setup_rising fall_constraint refinement point 1 at is not a 2 table"),
    ([replaced(record(), "no", "constraints", "hold_rising fall_constraint", "refinement", 0, "within")], None,
     "hold_rising fall_constraint refinement point 0 within is not true or false"),
    ([replaced(record(), float("inf"), "constraints", "hold_rising rise_constraint", "refinement", 1,
               "interpolated")], None, "hold_rising rise_constraint refinement point 1 interpolated is not a finite"),
    ([replaced(record(), [[40.0, 20.0]], "constraints", "setup_rising rise_constraint", "missed")], None,
     "setup_rising rise_constraint missed 0 point is not a 2 table"),
    ([replaced(record(), [[[40.0, 20.0], None]], "constraints", "setup_rising rise_constraint", "missed")], None,
     "setup_rising rise_constraint missed is not a list of points with their differences"),
    ([replaced(record(), [[40.0]], "constraints", "hold_rising fall_constraint", "searched")], None,
     "hold_rising fall_constraint searched point 0 is not a 2 table"),
    ([replaced(record(), [], "passes")], None, "passes is not a list of at least one pass"),
    ([replaced(record(), -1, "passes", 2, "decks")], None, "pass 2 decks is not a whole number of at least 0"),
    ([replaced(record(), "", "passes", 0, "what")], None, "pass 0 what is not a name"),
    ([replaced(record(), ["ocv_sigma_cell_fall", "ocv_sigma_hold"], "left_out")], None, "names no LVF table"),
    (None, replaced(check(), "n/a", "points", 1, "error"), "point 1 error"),
    (None, replaced(check(), float("nan"), "points", 4, "projection"), "point 4 projection"),
    (None, replaced(check(), [20.0], "points", 0, "at"), "point 0 at"),
    (None, replaced(check(), "yes", "points", 0, "within"), "point 0 within is not true or false"),
    (None, replaced(check(), 1, "points", 5, "left_out"), "point 5 left_out is not true or false"),
    (None, replaced(check(), "QN ocv_sigma_cell_sideways", "points", 0, "table"), "names no LVF table"),
    (None, replaced(check(), 200, "samples"), "samples lacks delay"),
    (None, replaced(check(), None, "points", 5, "sigma_failing"), "point 5 sigma_failing is not a finite number at a "
                                                                  "constraint point"),
    (None, replaced(check(), "2.0", "points", 7, "sigma_failing"), "point 7 sigma_failing is not a finite number"),
    (None, replaced(check(), 0.5, "points", 3, "sigma_failing"), "point 3 sigma_failing is not null at a delay point"),
])
def test_garbled_value_fails(tmp_path, unplotted, records, found, message):
    with pytest.raises(CheckError, match=message):
        text(tmp_path, records, found)


@pytest.mark.parametrize("group, name, key, index", [
    ("delay", "cell_fall", "slopes", (1, 2, 1)), ("delay", "cell_fall", "curvatures", (0, 0, 2)),
    ("delay", "fall_transition", "sigma", (2, 1)), ("delay", "cell_rise", "first_order", (0, 1)),
    ("constraints", "hold_rising rise_constraint", "mean_shift", (2, 0)),
    ("constraints", "hold_rising fall_constraint", "sigma", (1, 1))])
@pytest.mark.parametrize("gap, fails", [(0.5e-6, False), (2e-6, True)])
def test_derived_tables_against_their_formulas(tmp_path, unplotted, group, name, key, index, gap, fails):
    found = record()
    place = found[group][name][key]
    for n in index[:-1]:
        place = place[n]
    place[index[-1]] += gap
    if fails:
        with pytest.raises(CheckError, match=f"{name} {key} departs"):
            text(tmp_path, [found])
    else:
        text(tmp_path, [found])


def test_a_first_order_sigma_is_not_written(tmp_path, unplotted):
    found = record()
    found["delay"]["cell_rise"]["sigma"] = found["delay"]["cell_rise"]["first_order"]
    with pytest.raises(CheckError, match="cell_rise sigma departs from the second-order sigma"):
        text(tmp_path, [found])


@pytest.mark.parametrize("key, value, message", [
    ("error", 1.6, r"error departs from written - sigma"),
    ("ratio", 1.4, r"ratio 1.4 is not written/sigma"),
    ("standard_error", 1.0, r"standard_error departs from min\(written, sigma\)"),
])
def test_point_figures_against_their_formulas(tmp_path, unplotted, key, value, message):
    with pytest.raises(CheckError, match=f"point 0 {message}"):
        text(tmp_path, found=replaced(check(), value, "points", 0, key))


@pytest.mark.parametrize("index", [0, 1, 2])
def test_within_must_follow_the_rule(tmp_path, unplotted, index):
    found = check()
    found["points"][index]["within"] = not found["points"][index]["within"]
    with pytest.raises(CheckError, match=f"point {index} .* says within is"):
        text(tmp_path, found=found)


def test_points_must_match_the_records(tmp_path, unplotted):
    with pytest.raises(CheckError, match="DFFHQNx1_ASAP7_75t_L at eol_125c, which has no sensitivity record"):
        text(tmp_path, found=check(points() + [point("ocv_sigma_cell_rise", 2.05, 2.0, cell="DFFHQNx1_ASAP7_75t_L")]))
    with pytest.raises(CheckError, match="ocv_sigma_cell_fall of .* is marked written"):
        text(tmp_path, found=replaced(check(), False, "points", 1, "left_out"))
    missing = [p for p in points() if p["table"] != "D hold_rising ocv_sigma_fall_constraint"]
    with pytest.raises(CheckError, match="no point of hold_rising ocv_sigma_fall_constraint .* which the library "
                                         "writes"):
        text(tmp_path, found=check(missing))


def test_a_left_out_table_needs_no_point(tmp_path, unplotted):
    found = text(tmp_path, found=check([p for p in points() if p["table"] != "QN ocv_sigma_cell_fall"]))
    assert "| ocv_sigma_cell_fall | 0 | - | - | - | - | - | - | - | - | left out, no check point |" in found


# REFINEMENT OF THE CONSTRAINT GRIDS

def with_refinement(table: str, n: int, **changes) -> dict:
    found = record()
    found["constraints"][table]["refinement"][n].update(changes)
    return found


@pytest.mark.parametrize("past, within", [(0.0, True), (1e-6, False)], ids=["at", "just-past"])
def test_refinement_threshold_at_and_just_past(tmp_path, unplotted, past, within):
    entry = GROWTH["hold_rising rise_constraint"]["refinement"][1]
    interpolated = entry["direct"] + entry["threshold"] + past
    # the threshold taken as the difference itself, so that "at" is exact in floats
    threshold = entry["threshold"] if past else interpolated - entry["direct"]
    found = with_refinement("hold_rising rise_constraint", 1, interpolated=interpolated, threshold=threshold,
                            within=within)
    if within:
        assert f"| hold_rising rise_constraint | 0 | 80, 80 | {interpolated:.4f} | 0.9000 |" in text(tmp_path, [found])
    else:
        # one miss in the last round with no miss recorded is garbled
        with pytest.raises(CheckError, match="missed is empty, but its refinement points of round 0 do not all lie"):
            text(tmp_path, [found])
    found["constraints"]["hold_rising rise_constraint"]["refinement"][1]["within"] = not within
    with pytest.raises(CheckError, match=f"refinement point 1 says within is {not within}"):
        text(tmp_path, [found])


def test_threshold_is_a_third_of_a_standard_error(tmp_path, unplotted):
    entry = GROWTH["setup_rising fall_constraint"]["refinement"][1]
    found = with_refinement("setup_rising fall_constraint", 1, threshold=3 * entry["threshold"])
    with pytest.raises(CheckError, match="refinement point 1 threshold .* is not a third of a standard error of 100"):
        text(tmp_path, [found])


def test_a_table_whose_refinement_missed_is_left_out(tmp_path, unplotted):
    with pytest.raises(CheckError, match=r"left_out lacks \['setup_rising ocv_sigma_rise_constraint'\], whose "
                                         r"refinement still missed"):
        text(tmp_path, [replaced(record(), ["ocv_sigma_cell_fall"], "left_out")])


def test_missed_follows_the_last_round(tmp_path, unplotted):
    found = replaced(record(), [], "constraints", "setup_rising rise_constraint", "missed")
    with pytest.raises(CheckError, match="setup_rising rise_constraint missed is empty, but its refinement points of "
                                         "round 3 do not all lie within"):
        text(tmp_path, [found])
    found = replaced(record(), [[[40.0, 40.0], 0.1]], "constraints", "hold_rising fall_constraint", "missed")
    with pytest.raises(CheckError, match="hold_rising fall_constraint missed names a point, but its refinement points "
                                         "of round 0 all lie within"):
        text(tmp_path, [found])

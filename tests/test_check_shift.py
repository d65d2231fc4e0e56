import copy
import json
from pathlib import Path

import numpy as np
import pytest

from udalshift import cli, config, pending
from udalshift.check import shift as check
from udalshift.commands import record
from udalshift.errors import CheckError
from udalshift.shift import defect

WORKED = Path(__file__).resolve().parent / "cases" / "shift_numbers.csv"
TEXT = WORKED.read_text()
ONE_FIN_NMOS = "nmos,1,1,7.05,4,28.2,15.02"
ONE_FIN_NMOS_LVT = {f"M{n}" for n in range(4, 11)}


@pytest.fixture(scope="module")
def model_text(models):
    return models.read_text()


def written(tmp_path, text) -> Path:
    path = tmp_path / "shift_numbers.csv"
    path.write_text(text)
    return path


def edited(old: str, new: str) -> str:
    assert TEXT.count(old) == 1
    return TEXT.replace(old, new)


def with_value(cfg, keys, value) -> dict:
    changed = copy.deepcopy(cfg)
    table = changed
    for key in keys[:-1]:
        table = table[key]
    table[keys[-1]] = value
    return changed


# TRANSISTOR FIGURES

@pytest.mark.parametrize("traps, ok", [
    ("7.0507", True),        # 0.993e-4 below the worked figure
    ("7.05071", False),      # 1.007e-4
    ("7.0493", True),
    ("7.04929", False),
])
def test_figure_either_side_of_the_bound(tmp_path, cfg, cell, model_text, traps, ok):
    path = written(tmp_path, edited(ONE_FIN_NMOS, f"nmos,1,1,{traps},4,28.2,15.02"))
    found = check.numbers(cfg, path, cell, model_text)
    assert found["pass"] is ok
    assert len(found["rows"]) == 2 * len(cell.transistors)
    failed = {(r["transistor"], r["area_power"]) for r in found["rows"] if not r["passed"]}
    assert failed == (set() if ok else {(name, 1.0) for name in ONE_FIN_NMOS_LVT})


@pytest.mark.parametrize("old, new, name", [
    ("hfin    = 3.2e-008", "hfin    = 3.3e-008", "hfin_nm"),
    ("tfin    = 6.5e-009", "tfin    = 6.6e-009", "tfin_nm"),
])
def test_model_card_that_differs_is_named(cfg, cell, model_text, old, new, name):
    assert old in model_text
    with pytest.raises(CheckError, match=rf"{name} \(nmos_lvt\) is"):
        check.numbers(cfg, WORKED, cell, model_text.replace(old, new))


def test_missing_row_fails(tmp_path, cfg, cell, model_text):
    path = written(tmp_path, edited("pmos,6,0.5,67.68,2.04124,138.151,23.7487\n", ""))
    with pytest.raises(CheckError, match=r"no row for pmos 6 fins at p = 0.5 \(M24\)"):
        check.numbers(cfg, path, cell, model_text)


@pytest.mark.parametrize("old, new", [
    (TEXT, ""),
    ("# inputs", "# stated"),
    (" ref_l_nm=20", ""),
    ("hfin_nm=32", "hfin_nm=32nm"),
    ("hfin_nm=32", "hfin_nm=32 hfin_nm=32"),
    ("hfin_nm=32", "hfin_nm=32 lfin_nm=5"),
    ("polarity,nfin,area_power", "polarity,fins,area_power"),
    (ONE_FIN_NMOS, "nmos,1,1,7.05,4,28.2"),
    (ONE_FIN_NMOS, "nmos,1,1,7.05,four,28.2,15.02"),
    (ONE_FIN_NMOS, "nmos,1,1,7.05,nan,28.2,15.02"),
    (ONE_FIN_NMOS, "nmos,1,1,7.05,-4,28.2,15.02"),
    (ONE_FIN_NMOS, "nokit,1,1,7.05,4,28.2,15.02"),
    (ONE_FIN_NMOS, "nmos,1.5,1,7.05,4,28.2,15.02"),
    (ONE_FIN_NMOS, ONE_FIN_NMOS + "\n" + ONE_FIN_NMOS),
    ("ref_nfin=1", "ref_nfin=1.5"),
    ("ref_nfin=1", "ref_nfin=0"),
])
def test_garbled_worked_numbers_fail(tmp_path, cfg, cell, model_text, old, new):
    path = written(tmp_path, edited(old, new))
    with pytest.raises(CheckError):
        check.numbers(cfg, path, cell, model_text)


def test_missing_or_binary_file_fails(tmp_path, cfg, cell, model_text):
    with pytest.raises(CheckError, match="missing"):
        check.numbers(cfg, tmp_path / "nokit.csv", cell, model_text)
    binary = tmp_path / "binary.csv"
    binary.write_bytes(b"\xff\xfe\x00polarity")
    with pytest.raises(CheckError, match="not text"):
        check.numbers(cfg, binary, cell, model_text)


def test_law_that_grows_with_area_fails_past_one_fin(monkeypatch, cfg, cell, model_text):
    # p = -1. The one-fin transistors keep eta_ref, as their area is the reference area.
    monkeypatch.setattr(defect, "eta", lambda area, inputs: inputs.eta_ref_v * area / inputs.area_ref_m2)
    found = check.numbers(cfg, WORKED, cell, model_text)
    assert found["pass"] is False
    failed = {r["nfin"] for r in found["rows"] if not r["passed"]}
    passed = {r["nfin"] for r in found["rows"] if r["passed"]}
    assert failed == {2, 3, 6} and passed == {1}
    assert {r["area_power"] for r in found["rows"] if not r["passed"]} == {1.0, 0.5}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_row_in_both_orders(reverse):
    rows = [{"transistor": "M0", "error": 2e-5}, {"transistor": "M1", "error": 9e-5}]
    found = check.numbers_verdict(rows[::-1] if reverse else rows)
    assert found["worst"]["transistor"] == "M1" and found["pass"] is True

    rows.append({"transistor": "M2", "error": 1.01e-4})
    found = check.numbers_verdict(rows[::-1] if reverse else rows)
    assert found["worst"]["transistor"] == "M2" and found["pass"] is False


# CONFIGURED AGAINST COMMITTED INPUTS

COMMITTED = {"shift.nmos.not_per_cm2": 5e11, "shift.nmos.eta_ref_mv": 4.0, "shift.pmos.not_per_cm2": 8e11,
             "shift.pmos.eta_ref_mv": 5.0, "shift.ref_nfin": 1, "shift.ref_l_nm": 20.0,
             "shift.area_power": [1.0, 0.5]}
CHANGED = [
    (("shift", "nmos", "not_per_cm2"), 6.0e11),
    (("shift", "nmos", "eta_ref_mv"), 4.0 * (1 + 2e-9)),     # just past the rounding allowance
    (("shift", "nmos", "eta_ref_mv"), 4.5),
    (("shift", "pmos", "not_per_cm2"), 9.0e11),
    (("shift", "pmos", "eta_ref_mv"), 6.0),
    (("shift", "ref_nfin"), 2),
    (("shift", "ref_l_nm"), 21.0),
    (("shift", "area_power"), 0.7),
    (("shift", "area_power"), 0.0),
]


@pytest.fixture(scope="module")
def committed_numbers(cfg, cell, model_text):
    return check.numbers(cfg, WORKED, cell, model_text)


def test_committed_configuration_differs_nowhere(cfg, committed_numbers):
    assert check.differing(cfg) == [] and committed_numbers["differ"] == []


@pytest.mark.parametrize("keys, value", [
    (("shift", "nmos", "eta_ref_mv"), 4.0 * (1 + 0.5e-9)),
    (("shift", "area_power"), 0.5),
])
def test_input_within_rounding_or_a_worked_law_differs_nowhere(cfg, keys, value):
    assert check.differing(with_value(cfg, keys, value)) == []


@pytest.mark.parametrize("keys, value", CHANGED)
def test_numbers_keep_to_the_committed_inputs(cfg, cell, model_text, committed_numbers, keys, value):
    key = ".".join(keys)
    found = check.numbers(with_value(cfg, keys, value), WORKED, cell, model_text)
    assert found["differ"] == [{"key": key, "configured": value, "committed": COMMITTED[key]}]
    assert found["pass"] is True
    assert [r["computed"] for r in found["rows"]] == [r["computed"] for r in committed_numbers["rows"]]

    worked = COMMITTED[key]
    worked = " or ".join(f"{v:g}" for v in worked) if isinstance(worked, list) else f"{worked:g}"
    shown = "4.000000008" if value == 4.0 * (1 + 2e-9) else f"{value:g}"
    assert f"({key} {shown} configured and {worked} committed)" in check.describe(found["differ"])


def test_every_key_that_differs_is_named(cfg):
    changed = with_value(cfg, ("shift", "nmos", "not_per_cm2"), 6.0e11)
    changed = with_value(changed, ("shift", "ref_l_nm"), 21.0)
    line = check.describe(check.differing(changed))
    assert ("(shift.nmos.not_per_cm2 6e+11 configured and 5e+11 committed, shift.ref_l_nm 21 configured "
            "and 20 committed)") in line


@pytest.mark.parametrize("keys, value", [
    (("shift", "nmos", "not_per_cm2"), "5e11"),
    (("shift", "nmos", "not_per_cm2"), float("nan")),
    (("shift", "nmos", "not_per_cm2"), -1.0),
    (("shift", "pmos", "eta_ref_mv"), True),
    (("shift", "pmos", "eta_ref_mv"), None),
    (("shift", "ref_nfin"), 1.5),
    (("shift", "ref_nfin"), 0),
    (("shift", "ref_l_nm"), 0.0),
    (("shift", "area_power"), -0.01),
    (("shift", "nmos"), 5e11),
])
def test_garbled_configured_input_fails(cfg, cell, model_text, keys, value):
    changed = with_value(cfg, keys, value)
    with pytest.raises(CheckError, match=rf"config shift\.{keys[1]}"):
        check.numbers(changed, WORKED, cell, model_text)
    with pytest.raises(CheckError):
        check.differing(changed)


@pytest.mark.parametrize("keys", [("shift", "pmos", "eta_ref_mv"), ("shift", "area_power"), ("shift",)])
def test_missing_configured_input_fails(cfg, cell, model_text, keys):
    changed = copy.deepcopy(cfg)
    table = changed
    for key in keys[:-1]:
        table = table[key]
    del table[keys[-1]]
    with pytest.raises(CheckError, match="missing"):
        check.numbers(changed, WORKED, cell, model_text)


def test_sampler_draws_from_the_configured_trap_density(cfg, cell, model_text):
    found = check.sampler(with_value(cfg, ("shift", "nmos", "not_per_cm2"), 6.0e11), cell, model_text)
    assert [c["not_per_cm2"] for c in found["cases"]] == [6.0e11, 8.0e11, 6.0e11, 8.0e11, 1.0e11]
    assert [c["traps"] for c in found["cases"]] == pytest.approx([8.46, 67.68, 50.76, 11.28, 1.41], rel=1e-9)
    assert found["pass"] is True


def test_sampler_draws_from_the_configured_eta_ref(cfg, cell, model_text):
    found = check.sampler(with_value(cfg, ("shift", "pmos", "eta_ref_mv"), 6.0), cell, model_text)
    assert [c["eta_ref_mv"] for c in found["cases"]] == pytest.approx([4.0, 6.0, 4.0, 6.0, 4.0], rel=1e-12)
    assert [c["eta_v"] * 1e3 for c in found["cases"]] == pytest.approx([4.0, 1.0, 6 ** -0.5 * 4.0, 6.0, 4.0],
                                                                       rel=1e-9)


def test_sampler_takes_the_area_power_of_each_configured_case(cfg, cell, model_text):
    changed = with_value(cfg, ("checks", "shift", "cases", 2, "area_power"), 0.7)
    found = check.sampler(changed, cell, model_text)
    assert found["cases"][2]["area_power"] == 0.7
    assert found["cases"][2]["eta_v"] == pytest.approx(4e-3 * 6 ** -0.7, rel=1e-9)
    assert check.differing(changed) == []


@pytest.mark.parametrize("keys, value, committed", [
    (("shift", "nmos", "not_per_cm2"), 6.0e11, [False, True, False, True, True]),
    (("shift", "pmos", "eta_ref_mv"), 6.0, [True, False, True, False, True]),
    (("shift", "area_power"), 0.7, [True] * 5),
])
def test_case_is_on_the_committed_inputs_unless_it_read_one_that_differs(cfg, cell, model_text, keys, value,
                                                                         committed):
    changed = with_value(cfg, keys, value)
    cases = check.sampler(changed, cell, model_text)["cases"]
    assert [check.on_committed(c, check.differing(changed)) for c in cases] == committed


# CHECK SHIFT, WHOLE

@pytest.fixture
def run_check(monkeypatch, tmp_path, capsys):
    def run(cfg) -> tuple[int, list[str]]:
        monkeypatch.setattr(config, "load_config", lambda *args: copy.deepcopy(cfg))
        monkeypatch.setattr(pending, "read", lambda path: [("brief:m2:check-shift:seed-1", "listed miss")])
        monkeypatch.setattr(record, "shift_folder", lambda: tmp_path / "shift")
        code = cli.main(["check", "shift"])
        captured = capsys.readouterr()
        return code, captured.out.splitlines() + captured.err.splitlines()
    return run


def test_committed_configuration_prints_no_line_of_committed_inputs(cfg, run_check):
    code, lines = run_check(cfg)
    assert code == 0 and "check shift: PASS" in lines
    assert not [line for line in lines if "committed" in line]
    assert any(line.startswith("check shift sampler seed 1 ") and ": FAIL, listed on signoff/pending:" in line
               for line in lines)


def test_other_trap_density_runs_the_sampler_on_it(cfg, run_check, tmp_path):
    code, lines = run_check(with_value(cfg, ("shift", "nmos", "not_per_cm2"), 6.0e11))
    named = [line for line in lines if "committed inputs, not of config" in line]
    assert named == ["check shift numbers: the worked numbers are of the committed inputs, not of config "
                     "[shift] (shift.nmos.not_per_cm2 6e+11 configured and 5e+11 committed), so the "
                     "configured inputs are judged by the sampler cases alone"]
    assert any(line.startswith("check shift numbers DFFHQNx2_ASAP7_75t_L: PASS:") for line in lines)

    # seed 1 was listed as a miss of the committed density, and passes on this one
    assert any(line.startswith("check shift sampler seed 1 nmos 1 fins p = 1, NT 8.46: PASS, listed on "
                               "signoff/pending for the committed inputs only:") for line in lines)
    assert code == 0 and "check shift: PASS" in lines
    written = json.loads((tmp_path / "shift" / "check.json").read_text())
    assert [c["not_per_cm2"] for c in written["sampler"]["cases"]] == [6.0e11, 8.0e11, 6.0e11, 8.0e11, 1.0e11]
    assert written["numbers"]["differ"][0]["key"] == "shift.nmos.not_per_cm2"


def test_other_pmos_input_keeps_the_nmos_listing(cfg, run_check):
    code, lines = run_check(with_value(cfg, ("shift", "pmos", "eta_ref_mv"), 6.0))
    assert sum("shift.pmos.eta_ref_mv 6 configured and 5 committed" in line for line in lines) == 1
    assert any(line.startswith("check shift sampler seed 1 ") and ": FAIL, listed on signoff/pending:" in line
               for line in lines)
    assert code == 0


@pytest.mark.parametrize("keys, value", [(("shift", "nmos", "not_per_cm2"), "5e11"),
                                         (("shift", "area_power"), float("inf"))])
def test_garbled_input_fails_the_check(cfg, run_check, keys, value):
    code, lines = run_check(with_value(cfg, keys, value))
    assert code == 1 and "check shift: PASS" not in lines
    assert any(line.startswith("udalshift: config shift.") for line in lines)


# SAMPLER

@pytest.mark.parametrize("times_se, ok", [(2.999, True), (3.001, False), (-2.999, True), (-3.001, False)])
def test_mean_either_side_of_three_standard_errors(times_se, ok):
    traps, eta, samples = 7.05, 4e-3, 2000
    standard_error = eta * np.sqrt(2 * traps / samples)
    error = check.mean_error(eta * traps + times_se * standard_error, traps, eta, samples)
    assert error == pytest.approx(times_se, rel=1e-9)
    assert check.case_passes(0.5, 0.5, error, 0.01, 3.0) == {"ks_pass": True, "zero_pass": True,
                                                              "mean_pass": ok}


@pytest.mark.parametrize("p_value, ok", [(0.0101, True), (0.0099, False)])
def test_p_values_either_side_of_p_min(p_value, ok):
    assert check.case_passes(p_value, 0.5, 0.0, 0.01, 3.0)["ks_pass"] is ok
    assert check.case_passes(0.5, p_value, 0.0, 0.01, 3.0)["zero_pass"] is ok


def test_eta_20_percent_off_fails_ks(monkeypatch, cfg, cell, model_text):
    draw = defect.draw
    monkeypatch.setattr(defect, "draw", lambda traps, eta, count, seed: draw(traps, 1.2 * eta, count, seed))
    found = check.sampler(cfg, cell, model_text)
    assert [c["traps"] for c in found["cases"]] == pytest.approx([7.05, 67.68, 42.3, 11.28, 1.41], rel=1e-9)
    assert [c["ks_pass"] for c in found["cases"]] == [False] * 5
    assert found["pass"] is False and found["least_ks"]["ks_p"] < 0.01


def test_zero_count_fails_without_the_atom(monkeypatch, cfg, cell, model_text):
    draw = defect.draw
    generator = np.random.default_rng(11)

    def without_atom(traps, eta, count, seed):
        shifts = draw(traps, eta, count, seed)
        zero = shifts == 0
        shifts[zero] = generator.choice(shifts[~zero], int(zero.sum()))
        return shifts
    monkeypatch.setattr(defect, "draw", without_atom)
    found = check.sampler(cfg, cell, model_text)
    small = found["cases"][4]
    assert small["traps"] == pytest.approx(1.41, rel=1e-9) and small["zeros"] == 0
    assert small["zero_pass"] is False and small["passed"] is False
    assert found["least_zero"] is small and found["pass"] is False


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_case_in_both_orders(reverse):
    first = {"seed": 1, "ks_p": 0.5, "zero_p": 0.02, "mean_error_se": 2.0}
    second = {"seed": 2, "ks_p": 0.03, "zero_p": 0.9, "mean_error_se": -2.5}
    third = {"seed": 3, "ks_p": 0.2, "zero_p": 0.4, "mean_error_se": 0.5}
    cases = [first, second, third]
    found = check.sampler_verdict(cases[::-1] if reverse else cases, 0.01, 3.0)
    assert found["least_ks"] is second and found["least_zero"] is first
    assert found["largest_mean_error"] is second and found["pass"] is True

    third["ks_p"] = 0.005
    found = check.sampler_verdict(cases[::-1] if reverse else cases, 0.01, 3.0)
    assert found["least_ks"] is third and found["pass"] is False


@pytest.mark.parametrize("keys, value", [
    (("checks", "shift", "cases", 0, "polarity"), "nokit"),
    (("checks", "shift", "cases", 0, "nfin"), 0),
    (("checks", "shift", "cases", 0, "seed"), "1"),
    (("checks", "shift", "cases", 0, "area_power"), float("nan")),
    (("checks", "shift", "cases", 4, "not_per_cm2"), -1.0e11),
    (("checks", "shift", "cases", 0, "eta_mv"), 4.0),
    (("checks", "shift", "cases"), []),
    (("checks", "shift", "samples"), 1),
    (("checks", "shift", "p_min"), 1.5),
    (("checks", "shift", "mean_se"), 0.0),
])
def test_garbled_sampler_settings_fail(cfg, cell, model_text, keys, value):
    with pytest.raises(CheckError):
        check.sampler(with_value(cfg, keys, value), cell, model_text)


@pytest.mark.parametrize("key", ["seed", "polarity"])
def test_missing_case_key_fails(cfg, cell, model_text, key):
    changed = copy.deepcopy(cfg)
    del changed["checks"]["shift"]["cases"][0][key]
    with pytest.raises(CheckError, match=f"missing {key}"):
        check.sampler(changed, cell, model_text)


def test_missing_sampler_section_fails(cell, model_text, cfg):
    changed = copy.deepcopy(cfg)
    del changed["checks"]["shift"]
    with pytest.raises(CheckError, match="shift"):
        check.sampler(changed, cell, model_text)


@pytest.mark.parametrize("answer", [
    lambda count: np.zeros(count - 1),
    lambda count: np.r_[np.full(count - 1, 0.01), np.nan],
    lambda count: np.r_[np.full(count - 1, 0.01), -1e-3],
    lambda count: np.zeros(count),
])
def test_garbled_draws_fail(monkeypatch, cfg, cell, model_text, answer):
    monkeypatch.setattr(defect, "draw", lambda traps, eta, count, seed: answer(count))
    with pytest.raises(CheckError):
        check.sampler(cfg, cell, model_text)

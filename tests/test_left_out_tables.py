import itertools
import json
import math


from udalshift import cli, config, kit, pending, spice
from udalshift.cell import boundary, constraint, delay, growth, leakage, pincap, pulse
from udalshift.check import constraints as check_constraints
from udalshift.check import sigma as check_sigma
from udalshift.liberty import tables

from fakes import none_left_out

CELL = "DFFHQNx2_ASAP7_75t_L"
SETUP_RISE = next(k for k in constraint.KINDS if k.table == "setup_rising rise_constraint")
LISTED = f"brief:m3:constraint:{CELL}/tt_25c/hold_rising_fall_constraint"
DELAY_SIGMA = ["ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition",
               "ocv_sigma_fall_transition"]

# made-up boundary of each table (ps)
OFFSET_PS = {what.table: 4.0 + 3.0 * n for n, what in enumerate(constraint.KINDS + pulse.PULSES)}


def boundary_at(table: str, *slews: float) -> float:
    return OFFSET_PS[table] + 2.0 * math.log(slews[-1]) + 0.05 * slews[0]


def moved_by(c, scale: float) -> float:
    """How far a netlist moves a figure, read from its file name: a transistor one sigma up or
    down by its own weight times scale, Monte Carlo sample k by 0.1 k ps, the mean-shift netlist
    not at all."""
    name = c.netlist.stem.removeprefix(CELL).removeprefix("_")
    if not name:
        return 0.0
    if name.startswith("sample"):
        return 0.1 * int(name.removeprefix("sample"))
    transistor, direction = name.rsplit("_", 1)
    weight = 0.01 * (1 + [s.transistor for s in c.shifts].index(transistor))
    return weight * scale if direction == "up" else -weight * scale


def answer(x: float, runs: int = 4) -> boundary.Found:
    return boundary.Found(x, runs, (), x - 0.05)


# FAKE MEASUREMENTS

class Bench:
    """Every ngspice measurement of make lib and check sigma answered from smooth made-up figures;
    asked keeps (corner, table, point, what) of every table fill, refinement search and
    mean-shift search."""

    def __init__(self, monkeypatch, misses=()):
        self.asked = []
        self.misses = set(misses)       # (corner, table) whose first refinement search misses
        monkeypatch.setattr(spice, "run", self.refuse)
        monkeypatch.setattr(kit, "tool", lambda name: name)
        monkeypatch.setattr(delay, "row", self.row)
        monkeypatch.setattr(delay, "points", self.points)
        monkeypatch.setattr(pincap, "pin", self.pin)
        monkeypatch.setattr(leakage, "states", self.states)
        monkeypatch.setattr(constraint, "table", self.constraint_table)
        monkeypatch.setattr(pulse, "table", self.pulse_table)
        monkeypatch.setattr(constraint, "point", self.constraint_point)
        monkeypatch.setattr(constraint, "clock_to_out", self.clock_to_out)
        monkeypatch.setattr(check_constraints, "searches", self.searches)

    @staticmethod
    def refuse(*args, **kwargs):
        raise AssertionError("a deck reached ngspice")

    # delay, pin capacitance and leakage
    def figures(self, c, slew: float, loads: list) -> dict:
        out = {}
        for n, figure in enumerate(delay.FIGURES):
            out[figure] = [10.0 * (n + 2) + 0.3 * slew + 1.5 * load + moved_by(c, 1 + 0.01 * slew + 0.05 * load)
                           for load in loads]
        return out

    def row(self, c, cfg, slew, loads):
        return self.figures(c, slew, loads) | {
            "supply_fall_fj": [3.0 + 0.1 * load for load in loads],
            "supply_rise_fj": [3.0 + 0.6 * load for load in loads],
            "window_fall_ps": [300.0] * len(loads), "window_rise_ps": [300.0] * len(loads)}

    def points(self, c, cfg, slews, loads):
        return [self.figures(c, slew, loads) for slew in slews]

    def pin(self, c, cfg, name, slew, load):
        # (edge, state before, state after, energy): the clock's rising edges with D held, and its
        # falling edges with D held and moved while the clock was high
        if name == "CLK":
            edges = [("rise", (0, d, d), (1, d, d), 1.2) for d in (0, 1)]
            edges += [("fall", (1, d, q), (0, d, q), 1.0 + 0.4 * (d != q)) for d in (0, 1) for q in (0, 1)]
        else:
            edges = [("rise", (0, 0, 0), (0, 1, 0), 1.2), ("fall", (0, 1, 0), (0, 0, 0), 1.0)]
        return {"rise_capacitance": 0.6, "fall_capacitance": 0.55,
                "energy": [{"edge": edge, "fj": fj, "window_ps": 400.0, "before": before, "after": after}
                           for edge, before, after, fj in edges]}

    def states(self, c, cfg):
        return [{"clk": s // 4, "d": (s // 2) % 2, "q": s % 2, "power_pw": 1000.0 + 10.0 * s} for s in range(8)]

    # table fills
    def constraint_table(self, c, cfg, kind, d_slews, clk_slews, load, known=None):
        found = dict(known or {})
        for at in itertools.product(d_slews, clk_slews):
            if at not in found:
                self.asked.append((c.name, kind.table, at, "fill"))
                found[at] = answer(boundary_at(kind.table, *at))
        return found

    def pulse_table(self, c, cfg, what, slews, load, known=None):
        found = dict(known or {})
        for slew in slews:
            if (slew,) not in found:
                self.asked.append((c.name, what.table, (slew,), "fill"))
                found[(slew,)] = answer(boundary_at(what.table, slew))
        return found

    # Refinement searches land 0.3 ps off the written value. A table named in misses lands 3 ps
    # off at its first point, once.
    def searches(self, key, table):
        name = check_constraints.record_name(key)

        def search(c, cfg, at, start, step, load):
            self.asked.append((c.name, name, tuple(at), "refinement"))
            if (c.name, name) in self.misses:
                self.misses.remove((c.name, name))
                return answer(start + 3.0, 6)
            return answer(start + 0.3, 5)
        return search

    # The sigma work's mean-shift searches and push-out curves, t = 40 + 30 exp(-(x - b) / 2) ps.
    # A move is linear in the slews, so that its sigma interpolates exactly and the constraint
    # sigma grid stays on 5, 40 and 320 ps.
    def boundary_on(self, c, kind, d_slew, clk_slew) -> float:
        return boundary_at(kind.table, d_slew, clk_slew) + moved_by(c, 1 + 0.002 * (d_slew + clk_slew))

    def constraint_point(self, c, cfg, kind, d_slew, clk_slew, start, step, load, curve=()):
        if c.netlist.stem == CELL:
            self.asked.append((c.name, kind.table, (d_slew, clk_slew), "point"))
        return answer(self.boundary_on(c, kind, d_slew, clk_slew), 9)

    def clock_to_out(self, c, cfg, offsets, load, may_stay=False):
        return [40.0 + 30.0 * math.exp(-(o.x_ps - self.boundary_on(c, o.kind, o.d_slew, o.clk_slew)) / 2)
                for o in offsets]


def make_lib(monkeypatch, tmp_path, rows=()) -> int:
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    monkeypatch.setattr(pending, "read", lambda path: list(rows))
    load = config.load_config
    monkeypatch.setattr(config, "load_config", lambda path: none_left_out(load(path)))
    # one job, so that a table's one miss falls on its first point asked
    monkeypatch.setenv("UDALSHIFT_JOBS", "1")
    return cli.main(["lib", "--scope", "sample"])


def library(root, corner: str):
    path = root / "build" / "sample" / "lib" / f"udalshift_asap7_seq_{corner}.lib"
    return tables.parse(path), str(path)


def record(root, folder: str, corner: str) -> dict:
    return json.loads((root / "build" / "sample" / folder / corner / f"{CELL}.json").read_text())


def written_constraints(root, corner: str) -> set:
    parsed, source = library(root, corner)
    return {(key[2], key[3]) for key in tables.constraints(parsed, CELL, source)}


def written_sigma(root, corner: str) -> set:
    parsed, source = library(root, corner)
    return {(key[2], key[3]) for key in tables.sigma(parsed, CELL, source)}


def few_samples(cfg):
    cfg = none_left_out(cfg)
    return {**cfg, "checks": {**cfg["checks"], "sigma": {**cfg["checks"]["sigma"], "delay_samples": 6,
                                                         "constraint_samples": 4}}}


# A TABLE LEFT OUT BY GROWTH

def leave_out_setup_rise(monkeypatch):
    """growth.run filling and judging every table once on its first index; setup_rising
    rise_constraint at eol_125c comes back missed."""
    def run(indices, kit_indices, fill, check, max_rounds):
        fill(indices)
        found = check(indices)
        out = {}
        for t, index in indices.items():
            missed = [(found[t][0][0], 2.4, False)] if t == ("eol_125c", SETUP_RISE) else []
            out[t] = growth.Grown(tuple(tuple(float(v) for v in axis) for axis in index), 0, missed)
        return out
    monkeypatch.setattr(growth, "run", run)


def test_a_setup_table_left_out_at_end_of_life_leaves_make_lib_and_check_sigma_whole(cfg, monkeypatch,
                                                                                     tmp_path):
    Bench(monkeypatch)
    leave_out_setup_rise(monkeypatch)
    assert make_lib(monkeypatch, tmp_path) == 0

    # the Liberty: the other three setup and hold tables with their sigma, and the delay sigma
    others = {("setup_rising", "fall_constraint"), ("hold_rising", "rise_constraint"),
              ("hold_rising", "fall_constraint")}
    nldm = written_constraints(tmp_path, "eol_125c")
    assert ("setup_rising", "rise_constraint") not in nldm
    assert others <= nldm
    sigma = written_sigma(tmp_path, "eol_125c")
    assert ("setup_rising", "ocv_sigma_rise_constraint") not in sigma
    assert {(t, f"ocv_sigma_{which}") for t, which in others} <= sigma
    assert {("rising_edge", name) for name in DELAY_SIGMA} <= sigma
    assert ("setup_rising", "rise_constraint") in written_constraints(tmp_path, "tt_25c")

    # the records
    sensitivity = record(tmp_path, "sensitivity", "eol_125c")
    assert "setup_rising rise_constraint" not in sensitivity["constraints"]
    assert "setup_rising rise_constraint" not in sensitivity["grid"]["constraint_index_ps"]
    assert set(sensitivity["constraints"]) == {" ".join(t) for t in others}
    searches = record(tmp_path, "searches", "eol_125c")
    assert searches["setup_rising rise_constraint"]["missed"]
    assert not any(entry["missed"] for table, entry in searches.items() if table != "setup_rising rise_constraint")

    # check sigma judges what is written
    points = check_sigma.corner(few_samples(cfg), "sample", "eol_125c", CELL)
    judged = {p.table for p in points}
    assert "D setup_rising ocv_sigma_rise_constraint" not in judged
    assert {f"D {t} ocv_sigma_{which}" for t, which in others} <= judged
    assert {f"QN {name}" for name in DELAY_SIGMA} <= judged
    assert not any(p.left_out for p in points)


# GROWTH NEVER ASKS FOR A GATE POINT

def near(a: tuple, b: tuple) -> bool:
    """Two points within 1 fs on every axis, looser than the Liberty's four decimals."""
    return len(a) == len(b) and all(abs(x - y) <= 1e-3 for x, y in zip(a, b))


def test_growth_never_asks_for_a_gate_point(monkeypatch, tmp_path):
    bench = Bench(monkeypatch, misses={("tt_25c", "hold_rising fall_constraint")})
    assert make_lib(monkeypatch, tmp_path) == 0

    # the table whose first search missed grew a round
    grown = record(tmp_path, "searches", "tt_25c")["hold_rising fall_constraint"]
    assert grown["rounds"] == 1
    assert [r["within"] for r in grown["refinement"]].count(False) == 1
    assert any(len(axis) > 4 for axis in grown["index"])
    assert {r["round"] for r in grown["refinement"]} == {0, 1}

    for corner in ("tt_25c", "eol_125c"):
        parsed, source = library(tmp_path, corner)
        found = tables.constraints(parsed, CELL, source)
        searches = record(tmp_path, "searches", corner)
        asked = [(table, at, what) for name, table, at, what in bench.asked if name == corner]
        assert found and asked

        # no gate point of a written table was filled, searched or run
        for key, table in found.items():
            name = check_constraints.record_name(key)
            gate = check_constraints.points(table)
            assert len(gate) >= 3
            for at in gate:
                assert not any(table_asked == name and near(at, point) for table_asked, point, _ in asked), \
                    (corner, name, at)

        # every point asked stands in the record of searches
        for table, at, what in asked:
            searched = [tuple(point) for point in searches[table]["searched"]]
            assert any(near(at, point) for point in searched), (corner, table, at, what)


# A TABLE LISTED ON signoff/pending

def test_a_listed_table_is_characterised_and_recorded_but_not_written(monkeypatch, tmp_path):
    bench = Bench(monkeypatch)
    assert make_lib(monkeypatch, tmp_path, [(LISTED, "missed its gate")]) == 0

    assert ("hold_rising", "fall_constraint") not in written_constraints(tmp_path, "tt_25c")
    assert ("hold_rising", "rise_constraint") in written_constraints(tmp_path, "tt_25c")
    assert ("hold_rising", "fall_constraint") in written_constraints(tmp_path, "eol_125c")
    assert ("hold_rising", "ocv_sigma_fall_constraint") in written_sigma(tmp_path, "eol_125c")

    # characterised and recorded at tt_25c
    entry = record(tmp_path, "searches", "tt_25c")["hold_rising fall_constraint"]
    assert len(entry["values"]) == 4 and len(entry["values"][0]) == 4
    assert entry["refinement"] and not entry["missed"]
    fills = [at for name, table, at, what in bench.asked
             if (name, table, what) == ("tt_25c", "hold_rising fall_constraint", "fill")]
    assert len(fills) == 16

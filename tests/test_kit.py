import re
import time
from collections import Counter
from pathlib import Path

import pytest

from udalshift import cdl_match, kit, kit_cell
from udalshift.errors import KitError

CELL = "DFFHQNx2_ASAP7_75t_L"
CASES = Path(__file__).parent / "cases"
LEF = "asap7sc7p5t_28_L_1x_220121a.lef"


@pytest.fixture(scope="module")
def sp_text(cfg) -> str:
    return kit.netlist_path(cfg, CELL, "sp").read_text()


@pytest.fixture(scope="module")
def cdl_text(cfg) -> str:
    return kit.netlist_path(cfg, CELL, "cdl").read_text()


@pytest.fixture(scope="module")
def raw(sp_text) -> str:
    """The cell's subcircuits as the kit's .sp writes them."""
    return kit_cell.cell_subckts(sp_text, CELL)


def cdl_fins(cdl_text) -> Counter:
    """(model, nfin) of every transistor of the cell in the kit's .cdl, read here on its own."""
    body = re.search(rf"^\.SUBCKT {CELL} .*?^\.ENDS", cdl_text, re.M | re.S).group(0)
    return Counter((m.group(1), int(m.group(2)))
                   for m in re.finditer(r"^MM\S+ (?:\S+ ){4}(\w+) .*\bnfin=(\d+)", body, re.M))


def qn_drivers(transistors) -> dict:
    return {t.polarity: t for t in transistors if "QN" in t.channel}


def inverter_ring(nets: list[str], prefix: str) -> list[kit_cell.Transistor]:
    ring = []
    for k, net in enumerate(nets):
        out = nets[(k + 1) % len(nets)]
        ring.append(kit_cell.Transistor(f"{prefix}N{k}", "nmos_lvt", net, tuple(sorted((out, "VSS"))),
                                   1, 2e-8, bulk="VSS"))
        ring.append(kit_cell.Transistor(f"{prefix}P{k}", "pmos_lvt", net, tuple(sorted((out, "VDD"))),
                                   1, 2e-8, bulk="VDD"))
    return ring


# GROUPING

def test_grouping_gives_the_cdl_transistors(cell, cdl_text):
    assert len(cell.transistors) == 24
    assert Counter((t.model, t.nfin) for t in cell.transistors) == cdl_fins(cdl_text)


def test_qn_driver_is_two_3_fin_fingers_of_each_polarity(cell, raw):
    fins = {d.name: d.nfin for d in kit_cell.devices(raw, CELL)}
    drivers = qn_drivers(cell.transistors)
    assert set(drivers) == {"nmos", "pmos"}
    for t in drivers.values():
        assert t.nfin == 6
        assert [fins[f] for f in t.fingers] == [3, 3]


def test_finger_gate_on_another_net_fails_the_cdl_check(cdl_text, raw):
    by_name = {d.name: d for d in kit_cell.devices(raw, CELL)}
    finger = by_name[qn_drivers(kit_cell.group_transistors(list(by_name.values())))["nmos"].fingers[1]]
    other = next(d for d in by_name.values() if d.g == "D")
    garbled, n = re.subn(rf"^({finger.name} \S+ ){finger.nodes[1]} ", rf"\g<1>{other.nodes[1]} ",
                         raw, flags=re.M)
    assert n == 1
    with pytest.raises(KitError, match="grouping gives 25 transistors"):
        kit_cell.cell_from_netlists(garbled, cdl_text, CELL)


# CONNECTIVITY

def test_sample_cell_matches_the_cdl(sp_text, cdl_text):
    cell = kit_cell.cell_from_netlists(sp_text, cdl_text, CELL)
    assert len(cell.transistors) == 24
    assert cell.ports == ["VSS", "VDD", "CLK", "D", "QN"]


def swap_gates(raw: str, first: kit_cell.Device, second: kit_cell.Device) -> str:
    for device, node in ((first, second.nodes[1]), (second, first.nodes[1])):
        raw, n = re.subn(rf"^({device.name} \S+ ){device.nodes[1]} ", rf"\g<1>{node} ", raw,
                         flags=re.M)
        assert n == 1
    return raw


def single_fin_nmos(raw) -> list[kit_cell.Device]:
    return [d for d in kit_cell.devices(raw, CELL)
            if d.model == "nmos_lvt" and d.nfin == 1 and not d.g.isalpha()]


def test_single_finger_gates_swapped_fail_on_connectivity(cdl_text, raw):
    """Two one-fin NMOS on different gate nets and no common channel net exchange gate nodes."""
    singles = single_fin_nmos(raw)
    first = singles[0]
    second = next(d for d in singles if d.g != first.g and not {d.d, d.s} & {first.d, first.s})
    garbled = swap_gates(raw, first, second)

    transistors = kit_cell.group_transistors(kit_cell.devices(garbled, CELL))
    assert Counter((t.model, t.nfin) for t in transistors) == cdl_fins(cdl_text)
    with pytest.raises(KitError, match=rf"connectivity differs from the \.cdl: .*transistor "
                                           rf"({first.name}|{second.name})\b"):
        kit_cell.cell_from_netlists(garbled, cdl_text, CELL)


def test_gates_swapped_along_a_series_stack_match(cdl_text, raw):
    """Two one-fin NMOS joined by a net that reaches nothing else exchange gate nodes."""
    singles = single_fin_nmos(raw)
    first = singles[0]
    second = next(d for d in singles if d.g != first.g and {d.d, d.s} & {first.d, first.s})
    middle = ({second.d, second.s} & {first.d, first.s}).pop()
    assert sum((d.d, d.g, d.s, d.b).count(middle) for d in kit_cell.devices(raw, CELL)) == 2

    kit_cell.cell_from_netlists(swap_gates(raw, first, second), cdl_text, CELL)


def test_floating_gate_case_fails_naming_the_net(cdl_text, raw):
    case = (CASES / "kit_floating_gate.sp").read_text()
    changed = set(kit_cell.cell_subckts(case, CELL).splitlines()) ^ set(raw.splitlines())
    assert {line.split()[0] for line in changed} == {"M6"}
    with pytest.raises(KitError, match="net N_M6_floating reaches only the gate of M6 "
                                           "and is not a port"):
        kit_cell.cell_from_netlists(case, cdl_text, CELL)


def test_match_is_by_structure_not_by_name(cdl_text, raw):
    """The .sp's internal nets renamed to the .cdl's internal names, rotated by one, still match."""
    port_names = set(kit_cell.ports(raw, CELL))
    sp_nets = sorted({m.group(1) for m in re.finditer(rf"PM_{CELL}%(\S+)", raw)} - port_names)
    cdl_nets = sorted({net for t in kit_cell.cdl_transistors(cdl_text, CELL)
                       for net in (t.gate, *t.channel)} - port_names)
    assert len(sp_nets) == len(cdl_nets) == 12
    renamed = dict(zip(sp_nets, cdl_nets[1:] + cdl_nets[:1]))
    text = re.sub(rf"PM_{CELL}%(\S+)(?=\s|$)",
                  lambda m: f"PM_{CELL}%{renamed.get(m.group(1), m.group(1))}", raw)

    cell = kit_cell.cell_from_netlists(text, cdl_text, CELL)
    sp_gate = qn_drivers(cell.transistors)["nmos"].gate
    cdl_gate = qn_drivers(kit_cell.cdl_transistors(cdl_text, CELL))["nmos"].gate
    assert sp_gate in cdl_nets and sp_gate != cdl_gate


def test_cdl_ports_that_differ_fail(sp_text, cdl_text):
    garbled, n = re.subn(rf"^(\.SUBCKT {CELL} .*)\bQN\b", r"\g<1>Q", cdl_text, flags=re.M)
    assert n == 1
    with pytest.raises(KitError, match="ports VSS VDD CLK D QN of the .sp differ"):
        kit_cell.cell_from_netlists(sp_text, garbled, CELL)


def test_cdl_transistor_on_another_port_fails(sp_text, cdl_text):
    block = re.search(rf"^\.SUBCKT {CELL} .*?^\.ENDS", cdl_text, re.M | re.S).group(0)
    garbled, n = re.subn(r"^MM5 pd1 D VSS ", "MM5 pd1 CLK VSS ", block, flags=re.M)
    assert n == 1
    with pytest.raises(KitError, match=r"connectivity differs .*transistor MM5\b"):
        kit_cell.cell_from_netlists(sp_text, garbled, CELL)


@pytest.mark.parametrize("order", ["six_against_two_threes", "two_threes_against_six"])
def test_rings_alike_in_every_neighbourhood_fail(order):
    six = inverter_ring(list("abcdef"), "S")
    threes = inverter_ring(list("abc"), "A") + inverter_ring(list("def"), "B")
    sp, cdl = (six, threes) if order == "six_against_two_threes" else (threes, six)
    with pytest.raises(KitError, match="no pairing of the tied"):
        cdl_match.check_against_cdl(sp, cdl, ["VDD", "VSS"])


@pytest.mark.parametrize("bound, decided", [(1, False), (2, True)])
def test_tie_search_stops_at_its_bound(monkeypatch, bound, decided):
    """A ring of three needs one tie broken, so two refinements decide it and one does not."""
    monkeypatch.setattr(cdl_match, "MATCH_BOUND", bound)
    sp, cdl = inverter_ring(list("abc"), "S"), inverter_ring(["x", "y", "z"], "C")
    if decided:
        cdl_match.check_against_cdl(sp, cdl, ["VDD", "VSS"])
    else:
        with pytest.raises(KitError, match="undecided after 1 refinements"):
            cdl_match.check_against_cdl(sp, cdl, ["VDD", "VSS"])


def test_scan_flop_with_its_series_stack_reordered_matches(cfg):
    """The layout of SDFLx1_ASAP7_75t_R puts SE next to VSS where the .cdl puts SI."""
    scan = kit_cell.read_cell(cfg, "SDFLx1_ASAP7_75t_R")
    assert len(scan.transistors) == 32
    assert scan.ports == ["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"]


def test_sample_cell_reads_within_a_second(cfg):
    start = time.perf_counter()
    kit_cell.read_cell(cfg, CELL)
    assert time.perf_counter() - start < 1.0


# SERIES STACKS

STACK_PORTS = ["Y", "Z", "A", "B", "C", "A1", "A2", "B1", "B2", "X", "VDD", "VSS"]


def nmos(name: str, drain: str, gate: str, source: str, nfin: int = 1, model: str = "nmos_lvt",
         length: float = 2e-8, bulk: str = "VSS") -> kit_cell.Transistor:
    return kit_cell.Transistor(name, model, gate, tuple(sorted((drain, source))), nfin, length,
                          bulk=bulk)


def pmos(name: str, drain: str, gate: str, source: str) -> kit_cell.Transistor:
    return kit_cell.Transistor(name, "pmos_lvt", gate, tuple(sorted((drain, source))), 1, 2e-8,
                          bulk="VDD")


def chain(gates: list[str], top: str = "Y", prefix: str = "M", **sizes) -> list[kit_cell.Transistor]:
    """NMOS in series from top to VSS, the first gate next to top."""
    nets = [top] + [f"{prefix.lower()}{top.lower()}{k}" for k in range(1, len(gates))] + ["VSS"]
    return [nmos(f"{prefix}{top}{k}", nets[k], gate, nets[k + 1], **sizes.get(gate, {}))
            for k, gate in enumerate(gates)]


def series_pair(order: str, tap: str) -> list[kit_cell.Transistor]:
    """Gates A and B in series from Y to VSS through one middle net, which also reaches the tap."""
    middle = "X" if tap == "port" else "mid"
    kinds = {"A": nmos, "B": pmos if tap == "polarity" else nmos}
    upper, lower = order
    pair = [kinds[upper]("M1", "Y", upper, middle), kinds[lower]("M2", middle, lower, "VSS")]
    extra = {"gate": nmos("M3", "Z", middle, "VSS"),
             "bulk": nmos("M3", "Z", "C", "VSS", bulk=middle),
             "channel": nmos("M3", middle, "C", "VSS")}
    return pair + ([extra[tap]] if tap in extra else [])


def both_orders(sp: list, cdl: list, order: str) -> tuple[list, list]:
    return (sp, cdl) if order == "sp_against_cdl" else (cdl, sp)


ORDERS = ["sp_against_cdl", "cdl_against_sp"]


@pytest.mark.parametrize("order", ORDERS)
def test_two_series_nmos_with_gates_in_the_other_order_match(order):
    cdl_match.check_against_cdl(*both_orders(series_pair("BA", "none"), series_pair("AB", "none"),
                                       order), STACK_PORTS)


@pytest.mark.parametrize("order", ORDERS)
def test_three_series_nmos_in_any_order_match(order):
    sp, cdl = both_orders(chain(["C", "A", "B"], prefix="S"), chain(["A", "B", "C"]), order)
    cdl_match.check_against_cdl(sp, cdl, STACK_PORTS)


@pytest.mark.parametrize("tap", ["gate", "bulk", "channel", "port", "polarity"])
def test_pair_whose_middle_net_is_not_a_series_node_matches_in_its_own_order(tap):
    cdl_match.check_against_cdl(series_pair("AB", tap), series_pair("AB", tap), STACK_PORTS)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("tap", ["gate", "bulk", "channel", "port", "polarity"])
def test_pair_whose_middle_net_is_not_a_series_node_fails_in_the_other_order(tap, order):
    sp, cdl = both_orders(series_pair("BA", tap), series_pair("AB", tap), order)
    with pytest.raises(KitError, match="connectivity differs from the .cdl"):
        cdl_match.check_against_cdl(sp, cdl, STACK_PORTS)


@pytest.mark.parametrize("order", ORDERS)
def test_gate_exchanged_between_two_stacks_fails(order):
    schematic = chain(["A1", "A2"]) + chain(["B1", "B2"], prefix="N")
    layout = chain(["A1", "B2"]) + chain(["B1", "A2"], prefix="N")
    with pytest.raises(KitError, match=r"connectivity differs .*stack "):
        cdl_match.check_against_cdl(*both_orders(layout, schematic, order), STACK_PORTS)


@pytest.mark.parametrize("order", ORDERS)
def test_stack_of_two_against_a_stack_of_three_fails(order):
    two = chain(["A", "B"]) + [nmos("MC", "Y", "C", "VSS")]
    three = chain(["A", "B", "C"])
    with pytest.raises(KitError, match="connectivity differs from the .cdl"):
        cdl_match.check_against_cdl(*both_orders(two, three, order), STACK_PORTS)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("size, other", [("nfin", 2), ("model", "nmos_slvt"), ("length", 3e-8)])
def test_member_size_moves_with_its_gate(size, other, order):
    """Gate A has the other size, which must follow A along the stack and not stay in its place."""
    schematic = chain(["A", "B"], A={size: other})
    moved = chain(["B", "A"], prefix="S", A={size: other})
    cdl_match.check_against_cdl(*both_orders(moved, schematic, order), STACK_PORTS)

    left = chain(["B", "A"], prefix="S", B={size: other})
    with pytest.raises(KitError, match="connectivity differs from the .cdl"):
        cdl_match.check_against_cdl(*both_orders(left, schematic, order), STACK_PORTS)


def test_ports_read_across_continuation_lines():
    assert kit_cell.ports(".subckt X A B\n+ C D\n.ends\n", "X") == ["A", "B", "C", "D"]


# DEVICE LINES

@pytest.mark.parametrize("edit, message", [
    ((r" nfin=1 ", " "), "without nfin or L"),
    ((r" L=2e-08 ", " "), "without nfin or L"),
    ((r" nfin=1 ", " nfin=0 "), "nfin not a whole number of at least 1"),
    ((r" L=2e-08 ", " L=2e-08x "), "with L not a number"),
    ((r" L=2e-08 ", " L=0 "), "with L not above zero"),
])
@pytest.mark.parametrize("reader", ["osdi_subckts", "devices"])
def test_garbled_device_line_fails_naming_it(raw, edit, message, reader):
    garbled, n = re.subn(rf"^(M6 .*?){edit[0]}", rf"\g<1>{edit[1]}", raw, flags=re.M)
    assert n == 1
    with pytest.raises(KitError, match=rf"{message}.*: M6 N_M6_d "):
        if reader == "osdi_subckts":
            kit_cell.osdi_subckts(garbled)
        else:
            kit_cell.devices(garbled, CELL)


# KIT FILES

def lef_config(cfg, tmp_path, text: str) -> dict:
    (tmp_path / LEF).write_text(text)
    return dict(cfg, kit=dict(cfg["kit"], lef_dir=str(tmp_path)))


def macro(name: str, size: str) -> str:
    return f"MACRO {name}\n  CLASS CORE ;\n{size}  SITE asap7sc7p5t ;\nEND {name}\n"


def test_cell_area_from_the_macro_size(cfg, tmp_path):
    local = lef_config(cfg, tmp_path, macro(CELL, "  SIZE 1.134 BY 0.27 ;\n"))
    assert kit.cell_area(local, CELL) == pytest.approx(0.30618, rel=1e-12)


def test_macro_without_size_fails_even_with_a_sized_macro_after_it(cfg, tmp_path):
    text = macro(CELL, "") + macro("DFFHQNx3_ASAP7_75t_L", "  SIZE 1.0 BY 0.27 ;\n")
    local = lef_config(cfg, tmp_path, text)
    with pytest.raises(KitError, match=f"cell {CELL} has no MACRO with SIZE"):
        kit.cell_area(local, CELL)


def test_macro_of_zero_width_fails(cfg, tmp_path):
    local = lef_config(cfg, tmp_path, macro(CELL, "  SIZE 0 BY 0.27 ;\n"))
    with pytest.raises(KitError, match=f"cell {CELL} has a SIZE of zero area"):
        kit.cell_area(local, CELL)


def test_missing_cell_fails(cfg):
    with pytest.raises(KitError, match="no subcircuit"):
        kit_cell.read_cell(cfg, "NOCELLx1_ASAP7_75t_L")


def test_missing_kit_variable_is_named(monkeypatch, cfg):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match=r"\$PDK_ROOT is not set"):
        kit.kit_file(cfg["kit"]["models"])


def test_missing_kit_file_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="nokit.pm is missing"):
        kit.kit_file("$PDK_ROOT/nokit.pm")


def test_wrong_kit_cell_name_fails():
    with pytest.raises(KitError, match="does not end in"):
        kit.flavour("nokit_inv")


def test_each_transistor_has_its_schematic_name(cfg):
    cell = kit_cell.read_cell(cfg, "DFFHQNx2_ASAP7_75t_L")
    assert {name: t.name for name, t in cell.schematic.items()} == {
        "M0": "MM20", "M1": "MM23", "M2": "MM5", "M3": "MM4", "M4": "MM9", "M5": "MM8", "M6": "MM6",
        "M7": "MM12", "M8": "MM17", "M9": "MM16", "M10": "MM14", "M11": "MM24", "M13": "MM21",
        "M14": "MM22", "M15": "MM3", "M16": "MM1", "M17": "MM10", "M18": "MM11", "M19": "MM7",
        "M20": "MM13", "M21": "MM18", "M22": "MM19", "M23": "MM15", "M24": "MM25"}
    # the master's feedback PMOS, on the .cdl's own nets
    assert (cell.schematic["M19"].gate, set(cell.schematic["M19"].channel)) == ("net15", {"VDD", "net29"})

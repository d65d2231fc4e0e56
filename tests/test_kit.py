"""Fingers of the kit's extracted .sp grouped back into the .cdl's transistors."""

import re
from collections import Counter

import pytest

from udalshift import kit

CELL = "DFFHQNx2_ASAP7_75t_L"


@pytest.fixture(scope="module")
def raw(cfg) -> str:
    """The cell's subcircuits as the kit's .sp writes them."""
    return kit.cell_subckts(kit.netlist_path(cfg, CELL, "sp").read_text(), CELL)


def cdl_fins(cfg) -> Counter:
    """(model, nfin) of every transistor of the cell in the kit's .cdl, read here on its own."""
    text = kit.netlist_path(cfg, CELL, "cdl").read_text()
    body = re.search(rf"^\.SUBCKT {CELL} .*?^\.ENDS", text, re.M | re.S).group(0)
    return Counter((m.group(1), int(m.group(2)))
                   for m in re.finditer(r"^MM\S+ (?:\S+ ){4}(\w+) .*\bnfin=(\d+)", body, re.M))


def qn_drivers(transistors) -> dict:
    return {t.polarity: t for t in transistors if "QN" in t.channel}


def test_grouping_gives_the_cdl_transistors(cfg, cell):
    assert len(cell.transistors) == 24
    assert Counter((t.model, t.nfin) for t in cell.transistors) == cdl_fins(cfg)


def test_qn_driver_is_two_3_fin_fingers_of_each_polarity(cell, raw):
    fins = {d.name: d.nfin for d in kit.devices(raw, CELL)}
    drivers = qn_drivers(cell.transistors)
    assert set(drivers) == {"nmos", "pmos"}
    for t in drivers.values():
        assert t.nfin == 6
        assert [fins[f] for f in t.fingers] == [3, 3]


def test_finger_gate_on_another_net_fails_the_cdl_check(cfg, raw):
    devs = {d.name: d for d in kit.devices(raw, CELL)}
    finger = devs[qn_drivers(kit.group_transistors(list(devs.values())))["nmos"].fingers[1]]
    other = next(d for d in devs.values() if d.g == "D")
    garbled, n = re.subn(rf"^({finger.name} \S+ ){finger.nodes[1]} ", rf"\g<1>{other.nodes[1]} ",
                         raw, flags=re.M)
    assert n == 1
    trs = kit.group_transistors(kit.devices(garbled, CELL))
    cdl = kit.cdl_transistors(kit.netlist_path(cfg, CELL, "cdl").read_text(), CELL)
    with pytest.raises(kit.KitError):
        kit.check_against_cdl(trs, cdl, kit.ports(garbled, CELL))


def test_missing_cell_fails(cfg):
    with pytest.raises(kit.KitError, match="no subcircuit"):
        kit.read_cell(cfg, "NOCELLx1_ASAP7_75t_L")


def test_missing_kit_variable_is_named(monkeypatch, cfg):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match=r"\$PDK_ROOT is not set"):
        kit.kit_file(cfg["kit"]["models"])


def test_missing_kit_file_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="nokit.pm is missing"):
        kit.kit_file("$PDK_ROOT/nokit.pm")


def test_wrong_kit_cell_name_fails():
    with pytest.raises(kit.KitError, match="does not end in"):
        kit.flavour("nokit_inv")

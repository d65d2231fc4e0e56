import dataclasses

import pytest

from udalshift.cell import netlist
from udalshift.errors import KitError

CELL = "DFFHQNx2_ASAP7_75t_L"


def test_start_state_sets_both_nodes_of_the_output_latch(cell):
    # M11 drives QN from net 10 (.cdl net32), and M10 inverts net 10 onto net 9 (.cdl net37)
    found = netlist.start_state(cell, 0.7)
    assert ".nodeset v(xdut.N_M10_g)=0 v(xdut.N_M9_g)=0.7" in found
    assert cell.schematic["M11"].gate == "net32" and cell.schematic["M9"].gate == "net37"


def test_a_cell_without_one_output_driver_fails(cell):
    doubled = dataclasses.replace(cell, transistors=cell.transistors + [
        dataclasses.replace(next(t for t in cell.transistors if t.name == "M11"), name="M99")])
    with pytest.raises(KitError, match="NMOS drive QN"):
        netlist.start_state(doubled, 0.7)


def test_variant_carries_its_shifts_and_start(cfg, tmp_path):
    c = netlist.prepare(cfg, CELL, "eol_125c", tmp_path)
    shifts = {s.transistor: s.mean_v for s in c.shifts} | {"M19": 0.1}
    moved = netlist.variant(c, shifts, "test", "a test")
    text = moved.netlist.read_text()
    assert moved.netlist.name == f"{CELL}_test.sp" and moved.netlist.parent.name == "variants"
    assert "Vsh_NM19 N_M19_g N_M19_g_sh_NM19 DC -1.000000e-01" in text     # PMOS: the gate is lifted
    assert text.rstrip().endswith(".nodeset v(xdut.N_M10_g)=0 v(xdut.N_M9_g)=0.7")


def test_a_kit_corner_has_no_variant(cfg, tmp_path):
    c = netlist.prepare(cfg, CELL, "tt_25c", tmp_path)
    with pytest.raises(KitError):
        netlist.variant(c, {}, "test", "a test")

"""One clock-to-QN point of delay.row against a second simulation: the deck written for the test in
tests/cases/clk_to_qn_point.sp."""

from pathlib import Path

import pytest

from udalshift import spice
from udalshift.cell import delay, netlist

CELL = "DFFHQNx2_ASAP7_75t_L"
DECK = (Path(__file__).resolve().parent / "cases" / "clk_to_qn_point.sp").read_text()


def test_clock_to_qn_matches_hand_deck(cfg, tmp_path, local_build):
    c = netlist.prepare(cfg, CELL, "tt_25c", tmp_path)
    assert c.cell.ports == ["VSS", "VDD", "CLK", "D", "QN"]      # as the hand deck connects them
    deck = spice.fill(DECK, {"models": c.models, "netlist": c.netlist})
    hand = spice.run(deck, c.files, c.osdi, expect=["qn_before_fall", "qn_before_rise",
                                                    "clk_to_qn_fall", "clk_to_qn_rise"])["values"]
    assert hand["qn_before_fall"] > 0.9 * 0.7 and hand["qn_before_rise"] < 0.1 * 0.7
    row = delay.row(c, cfg, 20.0, [5.76])
    assert row["cell_fall"][0] == pytest.approx(hand["clk_to_qn_fall"] * 1e12, rel=0.01)
    assert row["cell_rise"][0] == pytest.approx(hand["clk_to_qn_rise"] * 1e12, rel=0.01)

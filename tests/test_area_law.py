"""The brief's law for the mean shift per trap (Milestone 2): eta scales as 1/sqrt(W*L). Every
transistor of the sample flop, as the end-of-life netlist writer shifts it from the committed
configuration, is held to eta_ref*sqrt(A_ref/A) worked here from its fins and length."""
import math

import pytest

from udalshift import finfet
from udalshift.cell import netlist

HFIN, TFIN = 32e-9, 6.5e-9        # 7nm_TT.pm, as tests/test_shift.py reads them
ETA_REF_V = {"nmos": 4e-3, "pmos": 5e-3}
A_REF_M2 = (2 * HFIN + TFIN) * 20e-9


@pytest.fixture(scope="module")
def shifts(cfg, cell, models):
    polarity = {t.name: t.polarity for t in cell.transistors}
    lengths = {t.name: t.l for t in cell.transistors}
    return [(s, polarity[s.transistor], lengths[s.transistor])
            for s in netlist.transistor_shifts(cfg, cell, models)]


def brief_eta(polarity: str, nfin: int, length_m: float) -> float:
    return ETA_REF_V[polarity] * math.sqrt(A_REF_M2 / ((2 * HFIN + TFIN) * nfin * length_m))


def test_the_sample_flop_holds_every_fin_count(shifts):
    assert {s.nfin for s, _, _ in shifts} == {1, 2, 3, 6}


@pytest.mark.parametrize("nfin", [1, 2, 3, 6])
def test_every_transistor_takes_the_briefs_area_law(shifts, nfin):
    found = [(s.transistor, s.eta_v, brief_eta(polarity, s.nfin, length))
             for s, polarity, length in shifts if s.nfin == nfin]
    assert found
    off = [(name, eta, want) for name, eta, want in found if not math.isclose(eta, want, rel_tol=1e-9)]
    assert off == []


def test_six_fins_by_hand(shifts):
    # NMOS, 6 fins at L = 20 nm: eta = 4 mV/sqrt(6) = 1.633 mV; NT = 6*7.05 = 42.3;
    # mean = 1.633 mV*42.3 = 69.08 mV (tests/cases/shift_numbers.csv, p = 0.5)
    six = [s for s, polarity, _ in shifts if s.nfin == 6 and polarity == "nmos"]
    assert six and all(s.mean_v == pytest.approx(69.08e-3, abs=0.01e-3) for s in six)


def test_fin_geometry_is_the_kits(models):
    assert finfet.fin_geometry(models.read_text(), "nmos_lvt") == (HFIN, TFIN)

"""Shared fixtures: the project's configuration, the kit files it names, the sample cell, and
spice.run kept inside the test's own folder."""

from __future__ import annotations

import functools
from pathlib import Path

import pytest

from udalshift import config, kit, kit_cell, spice

CELL = "DFFHQNx2_ASAP7_75t_L"


@pytest.fixture(scope="session")
def cfg() -> dict:
    return config.load_config()


@pytest.fixture(scope="session")
def osdi(cfg) -> Path:
    return kit.kit_file(cfg["kit"]["osdi"])


@pytest.fixture(scope="session")
def models(cfg) -> Path:
    return kit.kit_file(cfg["kit"]["models"])


@pytest.fixture(scope="session")
def cell(cfg) -> kit_cell.Cell:
    return kit_cell.read_cell(cfg, CELL)


@pytest.fixture
def local_build(tmp_path, monkeypatch) -> Path:
    """Code that calls spice.run without a build folder gets tmp_path, not the project's build/."""
    monkeypatch.setattr(spice, "run", functools.partial(spice.run, build=tmp_path))
    return tmp_path

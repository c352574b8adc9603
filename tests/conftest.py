import pytest

from hoaser import deck

ROOT = deck.ROOT


@pytest.fixture
def corner(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.param vdd_lv=1.2\n")
    return deck.Corner("tt", 2.5, 1.2, 27.0, header, cells, tmp_path / "run")

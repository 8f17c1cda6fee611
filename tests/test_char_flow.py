"""The characterisation flow's choice of indices, with the simulations stood in for."""
from pathlib import Path

import numpy as np
import pytest

from belowrail.char import delay, flow
from belowrail.char.tables import Table


class _Pool:
    runs = 0

    def map(self, runs, title=""):
        vdd = 1.2
        return [{"swing_rise": vdd, "swing_fall": 0.0, "charge_rise": 5e-15 * vdd, "charge_fall": -5e-15 * vdd}
                for _ in runs]


def _netlist(cell):
    path = Path(f"build/extracted/{cell}.spice").resolve()
    assert path.is_file(), "the extracted netlist is missing: `make test` extracts it first"
    return path


@pytest.mark.parametrize("cell, last", [("sg13g2_buf_1", 0.3e-12), ("sg13g2_buf_16", 4.8e-12)])
def test_each_cell_is_characterised_over_its_own_load_index(monkeypatch, tmp_path, cell, last):
    seen = {}

    def characterise_group(bench, group, transitions, loads):
        seen["transitions"], seen["loads"] = transitions, loads
        values = np.ones((len(transitions), len(loads))) * 1e-10
        tables = {arc: {name: Table(transitions, loads, values) for name in names}
                  for arc, names in group.arcs.items()}
        return delay.GroupResult(group.name, transitions, loads, tables)

    monkeypatch.setattr(delay, "characterise_group", characterise_group)
    result = flow.characterise(cell, "typ_1p20V_25C", _netlist(cell), tmp_path, _Pool(), factor=1.0)
    assert seen["loads"][-1] == pytest.approx(last)
    assert len(seen["loads"]) == 7 and seen["loads"][0] == pytest.approx(1e-15, rel=1e-6, abs=0)
    # transitions stay the template's
    assert seen["transitions"][-1] == pytest.approx(2.5074e-9, rel=1e-6, abs=0)
    assert result.capacitance["A"]["rise_capacitance"] == pytest.approx(5e-15, rel=1e-6, abs=0)

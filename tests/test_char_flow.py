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


@pytest.mark.parametrize("ratios", [{"sg13g2_buf_1": 14.0612, "sg13g2_dfrbp_1": 13.2},
                                    {"sg13g2_dfrbp_1": 13.2, "sg13g2_buf_1": 14.0612}])
def test_corner_factor_is_the_largest_ratio_over_the_fixed_cells(monkeypatch, ratios):
    # the scale is the corner's, over the cells named for it, in whatever order they come
    monkeypatch.setattr(flow, "transition_factor", lambda cell, *arguments: ratios[cell])
    target = flow.corner_by_name("tt_0p60V_m40C")
    netlists = {cell: Path(f"{cell}.spice") for cell in ratios}
    factor, found = flow.corner_factor(target, netlists, "build", None, cells=tuple(ratios))
    assert factor == 14.1
    assert found == ratios


def test_corner_factor_does_not_depend_on_the_cells_built(monkeypatch):
    # flow.run takes the scale over the corner file's cells even when one cell alone is built
    asked = []
    monkeypatch.setattr(flow, "transition_factor", lambda cell, *arguments: asked.append(cell) or 2.0)
    class Stop(Exception):
        pass

    def characterise(*arguments):
        raise Stop

    monkeypatch.setattr(flow, "characterise", characterise)
    netlists = {cell: Path(f"{cell}.spice") for cell in flow.factor_cells()}
    with pytest.raises(Stop):
        flow.run(["sg13g2_buf_1"], ["tt_0p60V_m40C"], netlists, "out", "build", jobs=1)
    assert asked == list(flow.factor_cells())


def test_values_written_counts_table_entries_and_capacitances():
    from belowrail.char.liberty import CellModel, TimingModel
    table = Table([1e-10, 2e-10], [1e-15, 2e-15, 3e-15], np.ones((2, 3)))
    timing = [TimingModel("Q", "CLK", "rising_edge", {"cell_rise": table, "cell_fall": table})]
    model = CellModel("sg13g2_dfrbp_1", {"CLK": {"rise_capacitance": 1e-15, "fall_capacitance": 1e-15}}, timing)
    assert flow.values_written(model) == 2 * 6 + 2


def test_report_gives_the_step_study_and_the_cost_per_value():
    from belowrail.char import report
    study = {"group": "clock", "transition": 6.25e-9, "load": 1e-15, "edge_rule_step": 7.56e-10, "chosen": 2e-10,
             "runs": [{"cap": 1e-9, "seconds": 2.8, "worst_difference": 11.6e-12, "agrees": False},
                      {"cap": 2e-10, "seconds": 7.8, "worst_difference": 0.3e-12, "agrees": True},
                      {"cap": 5e-11, "seconds": 40.1, "worst_difference": 0.0, "agrees": True}]}
    text = "\n".join(report._step_lines(study))
    assert "Chosen cap: 0.2 ns" in text and "| 1 | 11.600 | no | 2.8 |" in text
    skipped = "\n".join(report._step_lines({**study, "runs": [], "edge_rule_step": 9e-13}))
    assert "no study was run" in skipped
    cost = {"runs": 10, "dut_transients": 30, "core_seconds": 12.0, "values": 20,
            "factor": {"runs": 2, "dut_transients": 4, "core_seconds": 1.0}}
    assert "| 10 | 30 | 12 | 20 | 1.50 |" in "\n".join(report._cost_lines(cost))


@pytest.mark.parametrize("corner_name, studied", [("tt_0p60V_m40C", False), ("tt_0p44V_m40C", True),
                                                  ("tt_0p30V_125C", True), ("typ_1p20V_25C", False)])
def test_step_study_runs_at_the_threshold_corners_only(monkeypatch, tmp_path, corner_name, studied):
    seen = {}

    def characterise_group(bench, group, transitions, loads):
        seen["study"] = bench.step_study
        values = np.ones((len(transitions), len(loads))) * 1e-10
        tables = {arc: {name: Table(transitions, loads, values) for name in names}
                  for arc, names in group.arcs.items()}
        return delay.GroupResult(group.name, transitions, loads, tables)

    monkeypatch.setattr(delay, "characterise_group", characterise_group)
    # the stand-in pool swings 1.2 V; the pin capacitance is not what this test is about
    monkeypatch.setattr(delay, "capacitance_values", lambda *arguments: {"rise_capacitance": 1e-15,
                                                                         "fall_capacitance": 1e-15})
    flow.characterise("sg13g2_buf_1", corner_name, _netlist("sg13g2_buf_1"), tmp_path, _Pool(), factor=1.0)
    assert (seen["study"] is None) == studied


TWO_VARIABLES = """library (x) {
  lu_table_template (delay_t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.002, 0.02");
  }
  lu_table_template (one_t) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1");
  }
  lu_table_template (garbled_t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
  }
}
"""


def test_template_indices_are_the_two_axes_in_variable_order(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(TWO_VARIABLES)
    transitions, loads = flow.template_indices(path, "delay_t")
    assert transitions.tolist() == [0.01, 0.1, 1.0] and loads.tolist() == [0.002, 0.02]


@pytest.mark.parametrize("name, message", [("one_t", "1 variables, not two"), ("garbled_t", "without the other"),
                                           ("absent_t", "no lu_table_template absent_t")])
def test_template_indices_refuse_other_shapes_and_missing_templates(tmp_path, name, message):
    path = tmp_path / "x.lib"
    path.write_text(TWO_VARIABLES)
    with pytest.raises(ValueError, match=message):
        flow.template_indices(path, name)

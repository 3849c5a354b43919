"""Datasheet plot tests"""
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
RUN = CASES / "run"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


# wrdata tables

def test_good_table_is_read():
    table = plots.read_curve(CASES / "psrr_good.txt", 2)
    assert table.shape == (3, 2)
    assert table[2, 0] == 1e4
    assert table[2, 1] == pytest.approx(-43.3571)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_curve(tmp_path / "psrr.txt", 2)


def test_garbled_number_fails():
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_curve(CASES / "psrr_garbled.txt", 2)


def test_short_row_fails():
    with pytest.raises(plots.PlotError, match="1 columns where 2"):
        plots.read_curve(CASES / "psrr_short_row.txt", 2)


def test_wrong_column_count_fails():
    with pytest.raises(plots.PlotError, match="2 columns where 3"):
        plots.read_curve(CASES / "psrr_good.txt", 3)


def test_falling_frequency_fails(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text("1e3 -43\n1e2 -43\n")
    with pytest.raises(plots.PlotError, match="does not increase"):
        plots.read_curve(path, 2)


def test_infinite_value_fails(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text("1e2 -43\n1e3 inf\n")
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.read_curve(path, 2)


def test_signals_on_two_time_axes_fail(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("0 0 0 1e-6\n1e-9 0.1 2e-9 1e-6\n")
    with pytest.raises(plots.PlotError, match="one time axis"):
        plots.read_signals(path, 2)


# values.csv

def test_values_are_read():
    values = plots.read_values(RUN / "spec" / "values.csv")
    assert len(values) == 6
    assert plots.value_at(values, "noise", "fast_hot") == 71.1


def test_garbled_value_fails():
    with pytest.raises(plots.PlotError, match="'not run' is not a number"):
        plots.read_values(CASES / "values_garbled.csv")


def test_wrong_header_fails():
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_values(CASES / "values_header.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(tmp_path / "values.csv")


def test_absent_row_fails():
    values = plots.read_values(RUN / "spec" / "values.csv")
    with pytest.raises(plots.PlotError, match="no value of row 'noise' at 'tt sample 1'"):
        plots.value_at(values, "noise", "tt sample 1")


@pytest.mark.parametrize("order", [[1, 2, 3], [3, 2, 1]])
def test_worst_sample_in_either_order(order):
    ripple = {1: 5.2, 2: 6.1, 3: 4.8}
    values = [{"row": "ripple", "where": f"tt sample {number}", "value": ripple[number]} for number in order]
    assert plots.worst_sample(values, "ripple", "tt") == (2, 6.1)


def test_worst_sample_ignores_other_corners():
    values = [{"row": "ripple", "where": "tt sample 1", "value": 5.0},
              {"row": "ripple", "where": "slow_cold sample 2", "value": 9.0}]
    assert plots.worst_sample(values, "ripple", "tt") == (1, 5.0)


# netlist of a run

def test_extracted_buffer_is_seen():
    assert plots.netlist_of(RUN / "spec" / "noise" / "tt") == "extracted"


def test_schematic_is_seen(tmp_path):
    shutil.copy(CASES / "cells_schematic.spice", tmp_path / "cells.spice")
    assert plots.netlist_of(tmp_path) == "schematic"


def test_missing_cells_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="netlist of the run is unknown"):
        plots.netlist_of(tmp_path)


def test_mixed_run_fails(tmp_path):
    shutil.copy(CASES / "cells_schematic.spice", tmp_path / "cells.spice")
    with pytest.raises(plots.PlotError, match="mixes"):
        plots.run_label([RUN / "spec" / "noise" / "tt", tmp_path])


# pair levels over one rotation

def rotation(levels, start=8.5e-6, step=5e-9):
    """VOUT that rings for 0.4 us after each edge and then sits at its slot level."""
    time = np.arange(0, 13e-6 + step / 2, step)
    vout = np.full(time.shape, levels[-1])
    for index, level in enumerate(levels):
        edge = start + index * 1e-6
        inside = (time >= edge) & (time < edge + 1e-6)
        ringing = np.where(time[inside] - edge < 0.4e-6, 5e-3 * np.sin(2e7 * (time[inside] - edge)), 0)
        vout[inside] = level + ringing
    return time, vout


def test_slot_levels_of_known_rotation():
    levels = [0.600, 0.601, 0.597, 0.602]
    time, vout = rotation(levels)
    assert plots.slot_levels(time, vout, 8.5e-6) == pytest.approx(levels, abs=1e-9)


@pytest.mark.parametrize("levels, expected", [
    ([0.600, 0.601, 0.597, 0.602], -0.003),
    ([0.602, 0.597, 0.601, 0.600], -0.003),
    ([0.600, 0.599, 0.603, 0.598], 0.003),
    ([0.598, 0.603, 0.599, 0.600], 0.003),
])
def test_largest_deviation_keeps_its_sign(levels, expected):
    assert plots.largest_deviation(levels) == pytest.approx(expected, abs=1e-12)


def test_slot_outside_the_run_fails():
    time, vout = rotation([0.6] * 4)
    with pytest.raises(plots.PlotError, match="not the slot"):
        plots.slot_levels(time, vout, 10.5e-6)


# plots from a small run

def test_noise_plot_is_drawn(tmp_path):
    values = plots.read_values(RUN / "spec" / "values.csv")
    size = plots.plot_noise(RUN, values, tmp_path)
    assert (tmp_path / "noise.png").stat().st_size == size
    assert 1000 < size < plots.LARGEST_PNG


def test_noise_model_plot_fails_without_the_model(tmp_path):
    values = plots.read_values(RUN / "spec" / "values.csv")
    with pytest.raises(plots.PlotError, match="model bench has not run"):
        plots.plot_noise_model(RUN, values, tmp_path)
    assert not (tmp_path / "noise_model.png").exists()


def test_noise_model_plot_fails_on_a_missing_density(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    values = plots.read_values(run / "spec" / "values.csv")
    with pytest.raises(plots.PlotError, match="model_density.txt: missing"):
        plots.plot_noise_model(run, values, tmp_path)


def test_noise_model_plot_is_drawn_with_the_model(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    model = run / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    model.joinpath("model_density.txt").write_text("10 4.7e-6 2.4e-6\n1e3 6e-7 4e-7\n1e5 1.5e-7 1.5e-7\n")
    values = plots.read_values(run / "spec" / "values.csv")
    assert plots.plot_noise_model(run, values, tmp_path) > 1000

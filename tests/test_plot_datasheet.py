# ==============================================================================
# test_plot_datasheet.py : datasheet curve readers on known inputs
# ==============================================================================

import pytest

from huiret import plot_datasheet


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"] + [",".join(row) + ",mV,schematic" for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def every_corner(before, after):
    rows = []
    for corner in plot_datasheet.CORNERS:
        for sample in (2, 1):
            rows.append(("offset_untrimmed", f"{corner} sample {sample}", str(before[sample])))
            rows.append(("offset", f"{corner} sample {sample}", str(after[sample])))
    return rows


def test_offsets_pair_samples_in_order(tmp_path):
    found = plot_datasheet.offsets(values(tmp_path, every_corner({1: 12.5, 2: 3.0}, {1: 0.4, 2: 1.1})))
    assert found["sf"] == ([12.5, 3.0], [0.4, 1.1])


def test_offsets_ignore_other_rows(tmp_path):
    rows = every_corner({1: 2.0, 2: 4.0}, {1: 0.5, 2: 0.25})
    rows.append(("offset_typical", "tt sample 1", "9.0"))
    found = plot_datasheet.offsets(values(tmp_path, rows))
    assert found["tt"] == ([2.0, 4.0], [0.5, 0.25])


def test_offsets_missing_corner_fails(tmp_path):
    rows = [row for row in every_corner({1: 2.0, 2: 4.0}, {1: 0.5, 2: 0.25}) if not row[1].startswith("fs")]
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.offsets(values(tmp_path, rows))


def test_offsets_unpaired_sample_fails(tmp_path):
    rows = every_corner({1: 2.0, 2: 4.0}, {1: 0.5, 2: 0.25})
    rows.remove(("offset", "ss sample 2", "0.25"))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.offsets(values(tmp_path, rows))


def test_leakage_point_reads_run(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.temp 85\n.param vdd=1.32\n")
    (tmp_path / "run.log").write_text("per_bit_na = 4.25\n")
    assert plot_datasheet.leakage_point(tmp_path) == (85.0, 1.32, 4.25)


def test_leakage_point_without_figure_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.temp 85\n.param vdd=1.32\n")
    (tmp_path / "run.log").write_text("Error: simulation interrupted\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.leakage_point(tmp_path)


def test_strike_times_in_ns(tmp_path):
    deck = tmp_path / "strike.sp"
    deck.write_text("ib1 0 x1.b exp(0 5.5e-05 1.0000e-09 2.000e-11 1.0000e-09 2.000e-10)\n"
                    "ia1 x1_a 0 exp(0 5.5e-05 6.0000e-09 2.000e-11 6.0000e-09 2.000e-10)\n")
    assert plot_datasheet.strike_times(deck) == pytest.approx({"b": 1.0, "a": 6.0})


def test_strike_times_missing_source_fails(tmp_path):
    deck = tmp_path / "strike.sp"
    deck.write_text("ib1 0 x1.b exp(0 5.5e-05 1.0000e-09 2.000e-11 1.0000e-09 2.000e-10)\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.strike_times(deck)


def test_hold_lobes_garbled_line_fails(tmp_path):
    (tmp_path / "hold_lobes.txt").write_text("ab 484.8 475.8\nbc 484.9\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.hold_lobes(tmp_path)

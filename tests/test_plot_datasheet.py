# ==============================================================================
# test_plot_datasheet.py : datasheet curve readers on known inputs
# ==============================================================================

import pytest

from huiret import plot_datasheet


def run_folder(tmp_path, name, offsets, extra=""):
    folder = tmp_path / name
    folder.mkdir()
    lines = ["errors = 0"] + [f"offset{index}_mv = {value}" for index, value in offsets.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def test_amplifier_offsets_in_slice_order(tmp_path):
    offsets = {index: value for index, value in zip((3, 0, 1, 2, 7, 4, 5, 6), (0.5, -1.25, 2, 3, 4, -5, 6, 7))}
    folder = run_folder(tmp_path, "ff", offsets, "offset_mv = 7\n")
    assert plot_datasheet.amplifier_offsets(folder) == [-1.25, 2, 3, 0.5, -5, 6, 7, 4]


def test_amplifier_offsets_missing_slice_or_file_fails(tmp_path):
    folder = run_folder(tmp_path, "tt_sample_2", {index: 1.0 for index in range(7)})
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.amplifier_offsets(folder)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.amplifier_offsets(tmp_path / "absent")


def test_run_label_corner_and_sample(tmp_path):
    assert plot_datasheet.run_label(tmp_path / "tt_sample_3") == ("tt", 3)
    assert plot_datasheet.run_label(tmp_path / "fs") == ("fs", 0)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.run_label(tmp_path / "post")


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

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plot_datasheet  # noqa: E402


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_codes_in_order(tmp_path):
    lines = [f"sweep_amp_ua {code} {600 - 3 * code}" for code in reversed(range(64))]
    amplitudes = plot_datasheet.read_codes(write(tmp_path / "run.log", ["noise line"] + lines))
    assert amplitudes[0] == 600 and amplitudes[63] == 600 - 189


def test_missing_code_fails(tmp_path):
    lines = [f"sweep_amp_ua {code} 500" for code in range(63)]
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_codes(write(tmp_path / "run.log", lines))


def test_garbled_code_line_fails(tmp_path):
    lines = [f"sweep_amp_ua {code} 500" for code in range(64)] + ["sweep_amp_ua 7 nan uA"]
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_codes(write(tmp_path / "run.log", lines))


def test_short_data_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_columns(write(tmp_path / "z.dat", ["1 2", "3 4"]))


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_columns(str(tmp_path / "absent.dat"))

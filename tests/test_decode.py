# ----------------------------------------------------------------------------
# test_decode.py  Manchester chip decoder
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ookwake import decode

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
ARGS = ["--vdd", "1.8", "--start-us", "100", "--chip-us", "25", "--bits", "1001"]
PREAMBLE = "100110011001"
DATA = "10010110"


def run(path, capsys, args=ARGS):
    code = decode.main([str(path), *args])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return code, {name: float(value) for name, value in values.items()}


def write_stream(tmp_path, chips, delay_us, chip_us=25.0, rise_us=0.2):
    rows, level = [(0.0, 0.0)], 0
    for index, value in enumerate(chips):
        moment = 100 + delay_us + index * chip_us
        if int(value) != level:
            rows += [(moment, 1.8 * level), (moment + rise_us, 1.8 * int(value))]
            level = int(value)
    end = 100 + delay_us + len(chips) * chip_us
    rows += [(end, 1.8 * level), (end + rise_us, 0.0), (end + 200, 0.0)]
    path = tmp_path / "chip.txt"
    path.write_text("".join(f"{time * 1e-6:.9e} {volts:.5e}\n" for time, volts in rows))
    return path


# known streams

def test_known_stream_decodes_clean(capsys):
    code, values = run(CASES / "chips_good.txt", capsys)
    assert code == 0
    assert values["bit_errors"] == 0
    assert values["preamble_ok"] == 1
    assert values["latency_us"] == pytest.approx(7.5, abs=0.3)
    assert values["glitches"] == 0


def test_garbled_bit_counts_once(capsys):
    code, values = run(CASES / "chips_garbled_bit.txt", capsys)
    assert code == 0 and values["bit_errors"] == 1


def test_swapped_polarity_fails_every_bit(capsys):
    code, values = run(CASES / "chips_inverted.txt", capsys)
    assert code == 0
    assert values["preamble_ok"] == 0
    assert values["bit_errors"] == 4


def test_wrong_data_bits_are_errors(capsys):
    args = ARGS[:-1] + ["0110"]
    code, values = run(CASES / "chips_good.txt", capsys, args)
    assert values["bit_errors"] == 4


@pytest.mark.parametrize("delay_us", [0.0, 5.0, 12.0, 20.0])
def test_latency_is_recovered(tmp_path, capsys, delay_us):
    path = write_stream(tmp_path, PREAMBLE + DATA, delay_us)
    code, values = run(path, capsys)
    assert values["bit_errors"] == 0
    assert values["latency_us"] == pytest.approx(delay_us, abs=0.3)
    assert values["glitches"] == 0


def test_twice_the_chip_rate_fails(tmp_path, capsys):
    path = write_stream(tmp_path, PREAMBLE + DATA, 3.0, chip_us=12.5)
    code, values = run(path, capsys)
    assert values["bit_errors"] == 4


def test_stream_at_half_the_chip_rate_fails(tmp_path, capsys):
    path = write_stream(tmp_path, PREAMBLE + DATA, 3.0, chip_us=50.0)
    code, values = run(path, capsys)
    assert values["bit_errors"] > 0


def test_record_cut_short_counts_missing_bits(tmp_path, capsys):
    path = write_stream(tmp_path, PREAMBLE + DATA[:4], 3.0)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-2]) + "\n")
    code, values = run(path, capsys)
    assert code == 0 and values["bit_errors"] == 2


def test_stuck_low_output_fails(tmp_path, capsys):
    path = tmp_path / "chip.txt"
    path.write_text("0 0\n1e-3 0\n")
    code, values = run(path, capsys)
    assert values["bit_errors"] == 4 and values["preamble_ok"] == 0


# glitches

def test_pulse_inside_a_data_chip_is_one_glitch(capsys):
    code, values = run(CASES / "chips_glitch_data.txt", capsys)
    assert code == 0
    assert values["bit_errors"] == 0
    assert values["glitches"] == 1


def test_pulse_inside_the_preamble_is_counted(capsys):
    code, values = run(CASES / "chips_glitch_preamble.txt", capsys)
    assert values["preamble_ok"] == 1
    assert values["glitches"] == 1


def test_pulse_at_a_chip_boundary_is_counted(capsys):
    code, values = run(CASES / "chips_glitch_boundary.txt", capsys)
    assert values["bit_errors"] == 0
    assert values["glitches"] == 1


# end of the first preamble mark

def test_first_mark_on_time_reads_zero(capsys):
    code, values = run(CASES / "chips_good.txt", capsys)
    assert code == 0
    assert values["first_mark_chips"] == pytest.approx(0.0, abs=0.02)


def test_late_first_mark_is_measured(capsys):
    code, values = run(CASES / "chips_first_mark_late.txt", capsys)
    assert code == 0
    assert values["first_mark_chips"] == pytest.approx(0.4, abs=0.02)
    assert values["bit_errors"] == 0
    assert values["preamble_ok"] == 1
    assert values["latency_us"] == pytest.approx(7.5, abs=0.3)
    assert values["glitches"] == 1


@pytest.mark.parametrize("delay_us", [0.0, 12.0, 20.0])
def test_first_mark_follows_the_latency(tmp_path, capsys, delay_us):
    path = write_stream(tmp_path, PREAMBLE + DATA, delay_us)
    code, values = run(path, capsys)
    assert values["first_mark_chips"] == pytest.approx(0.0, abs=0.02)


def test_first_mark_ending_early_is_negative(tmp_path, capsys):
    path = write_stream(tmp_path, PREAMBLE + DATA, 3.0)
    rows = [line.split() for line in path.read_text().splitlines()]
    first_fall = next(index for index in range(1, len(rows))
                      if float(rows[index][1]) < float(rows[index - 1][1]))
    for index in (first_fall - 1, first_fall):
        rows[index][0] = f"{float(rows[index][0]) - 5e-6:.9e}"
    path.write_text("".join(f"{time} {volts}\n" for time, volts in rows))
    code, values = run(path, capsys)
    assert values["first_mark_chips"] == pytest.approx(-0.2, abs=0.02)


def test_no_falling_edge_leaves_the_figure_out(tmp_path, capsys):
    path = tmp_path / "chip.txt"
    path.write_text("0 0\n1e-3 0\n")
    code, values = run(path, capsys)
    assert code == 0
    assert "first_mark_chips" not in values
    assert values["bit_errors"] == 4


# warm-up edges

def test_quiet_warm_up_has_no_edges(capsys):
    code, values = run(CASES / "chips_good.txt", capsys)
    assert values["warmup_edges"] == 0


def test_pulse_in_the_warm_up_gives_two_edges(tmp_path, capsys):
    path = write_stream(tmp_path, PREAMBLE + DATA, 7.5)
    rows = path.read_text().splitlines()
    pulse = ["1.0e-05 0", "1.02e-05 1.8", "5.0e-05 1.8", "5.02e-05 0"]
    path.write_text("\n".join(rows[:1] + pulse + rows[1:]) + "\n")
    code, values = run(path, capsys)
    assert code == 0
    assert values["warmup_edges"] == 2
    assert values["bit_errors"] == 0


def test_inverted_stream_reads_far_from_zero(capsys):
    code, values = run(CASES / "chips_inverted.txt", capsys)
    assert abs(values["first_mark_chips"]) > 0.25


# broken inputs

def refused(capsys, argv):
    """The exit code and the one line on stderr of a refused run, which prints nothing on stdout."""
    code = decode.main(argv)
    printed = capsys.readouterr()
    assert code != 0
    assert printed.out == ""
    lines = printed.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("Error: ")
    return code, lines[0]


def with_option(name, value):
    args = list(ARGS)
    args[args.index(name) + 1] = value
    return args


@pytest.mark.parametrize("value", ["0", "-25", "nan"])
def test_chip_time_not_above_zero_is_refused(capsys, value):
    code, line = refused(capsys, [str(CASES / "chips_good.txt"), *with_option("--chip-us", value)])
    assert code == 2 and "--chip-us" in line


@pytest.mark.parametrize("value", ["0", "-1.8", "nan"])
def test_supply_not_above_zero_is_refused(capsys, value):
    code, line = refused(capsys, [str(CASES / "chips_good.txt"), *with_option("--vdd", value)])
    assert code == 2 and "--vdd" in line


def test_missing_file_fails(tmp_path, capsys):
    code, line = refused(capsys, [str(tmp_path / "absent.txt"), *ARGS])
    assert code == 2 and "absent.txt" in line


@pytest.mark.parametrize("text", ["", "0 0\n", "time v(chip)\n0 0\n1 1\n", "0 0\n1e-4 nan\n", "0 0 0\n1 1\n", "1e-3 0\n0 0\n"])
def test_garbled_file_fails(tmp_path, capsys, text):
    path = tmp_path / "chip.txt"
    path.write_text(text)
    code, line = refused(capsys, [str(path), *ARGS])
    assert code == 2 and "chip.txt" in line


def run_module(cwd, *argv):
    """python3 -m ookwake.decode from another folder, the package on the path as an install puts it."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ookwake.decode", *argv], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def test_module_runs_from_another_folder(tmp_path):
    result = run_module(tmp_path, str(CASES / "chips_good.txt"), *ARGS)
    assert result.returncode == 0
    assert "bit_errors = 0" in result.stdout.splitlines()


def test_module_refuses_a_zero_supply_from_another_folder(tmp_path):
    result = run_module(tmp_path, str(CASES / "chips_good.txt"), *with_option("--vdd", "0"))
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "--vdd" in result.stderr


def test_record_starting_after_preamble_fails(tmp_path, capsys):
    path = tmp_path / "chip.txt"
    path.write_text("2e-4 0\n1e-3 0\n")
    assert decode.main([str(path), *ARGS]) == 2

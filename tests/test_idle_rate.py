# ----------------------------------------------------------------------------
# test_idle_rate.py  idle CHIP rate against the channel model
# ----------------------------------------------------------------------------

import csv

import numpy as np
import pytest

from ookwake import idle_rate, model

START_MS = 5.0
WINDOW_MS = 20.0


def rate_range(offset=0.0):
    return model.Range(13.0, (4e4, 2e5), 1e-4, offset, 4.2e-3, 1.2e-3, 5e-6, (1.8e3, 1.6e4, 1.6e4), 1.2e-6)


def channel_file(path, this):
    side = model.Taylor(id0=1e-6, gm=1e-5, gds=1e-8, g_m2=2e-4, g_ds2=0.0, x11=0.0)
    model.Channel(side, 7e5, 0.0, 1.0, {"fast": this}).save(path)
    return path


def write_run(folder, edges, rest_mv, noise_mv, name="tt_fast_1.0_shift_0.0005", extra="", decision=None):
    run = folder / "spec" / "idle_rate" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(
        "vin_avg             =  4.99e-04 from=  5.02e-03 to=  2.50e-02\n"
        f"edges = {edges}\ncount_start_ms = {START_MS}\nwindow_ms = {WINDOW_MS}\nbench_pa = 131.5\n"
        f"rest_mv = {rest_mv}\nnoise_rms_mv = {noise_mv}\ntran_rms_mv = {noise_mv}\n{extra}")
    time = np.arange(0, 26e-3, 1e-6)
    if decision is None:
        decision = rest_mv * 1e-3 + 0.1e-3 * np.sin(2 * np.pi * 1e4 * time)
    rows = "".join(f" {when:.9e} {value:.9e}\n" for when, value in zip(time, decision(time) if callable(decision)
                                                                         else decision))
    (run / "decision.txt").write_text(" time vin\n" + rows)
    return run / "run.log"


@pytest.fixture
def sigma():
    return rate_range().decision_noise()[0]


# ----------------------------------------------------------------------------
# expectation and interval
# ----------------------------------------------------------------------------

def test_expected_count_is_the_rate_at_the_lowered_trip(tmp_path, sigma):
    this = rate_range()
    write_run(tmp_path, 20, 0.6, sigma * 1e3)
    row = idle_rate.compare(this, idle_rate.run_figures(tmp_path))
    _, bandwidth = this.decision_noise()
    expected = bandwidth * np.exp(-(3.6e-3 / sigma) ** 2 / 2) * WINDOW_MS * 1e-3
    assert float(row["expected"]) == pytest.approx(expected, rel=1e-3)
    assert float(row["trip_mv"]) == pytest.approx(3.6, rel=1e-3)
    assert float(row["shift_mv"]) == pytest.approx(0.6, rel=1e-3)
    assert (row["low"], row["high"]) == idle_rate.count_range(expected)
    assert float(row["designed_rate_hz"]) == pytest.approx(this.idle_rate(), rel=1e-3)


def test_rest_above_the_mean_lowers_the_trip(tmp_path, sigma):
    low_run, high_run = tmp_path / "low", tmp_path / "high"
    write_run(low_run, 5, 0.2, sigma * 1e3)
    write_run(high_run, 5, 0.8, sigma * 1e3)
    low = idle_rate.compare(rate_range(), idle_rate.run_figures(low_run))
    high = idle_rate.compare(rate_range(), idle_rate.run_figures(high_run))
    assert float(high["expected"]) > 3 * float(low["expected"])
    # the averager offset raises the designed trip above trip_up
    assert float(idle_rate.compare(rate_range(0.3e-3), idle_rate.run_figures(low_run))["shift_mv"]) \
        == pytest.approx(0.5, rel=1e-3)


def test_verdict_follows_the_poisson_range(tmp_path, sigma):
    this = rate_range()
    expected = this.idle_rate(3.6e-3) * WINDOW_MS * 1e-3
    low, high = idle_rate.count_range(expected)
    for edges, verdict in ((low, "inside"), (high, "inside"), (low - 1, "outside"), (high + 1, "outside")):
        folder = tmp_path / f"edges_{edges}"
        write_run(folder, edges, 0.6, sigma * 1e3)
        assert idle_rate.compare(this, idle_rate.run_figures(folder))["verdict"] == verdict


def test_slicer_pole_lowers_the_expectation(tmp_path, sigma):
    write_run(tmp_path, 20, 0.6, sigma * 1e3)
    row = idle_rate.compare(rate_range(), idle_rate.run_figures(tmp_path))
    assert float(row["expected_slicer"]) < float(row["expected"])


def test_shift_brings_the_model_to_the_target_rate():
    this = rate_range()
    shift = idle_rate.shift_for(this, 1e3)
    assert this.idle_rate(this.idle_trip - shift) == pytest.approx(1e3, rel=1e-9)
    with pytest.raises(idle_rate.RateError, match="crossed"):
        idle_rate.shift_for(this, 1e9)


def test_crossings_of_the_decision_count_rises_inside_the_window(tmp_path, sigma):
    # a 1 kHz sine of 5 mV about 0.6 mV crosses the 4.2 mV trip once a period,
    # and a burst before the window is left out
    def decision(time):
        wave = 0.6e-3 + 5e-3 * np.sin(2 * np.pi * 1e3 * time)
        return np.where(time < START_MS * 1e-3, 0.6e-3 + 5e-3 * np.sin(2 * np.pi * 1e4 * time), wave)

    write_run(tmp_path, 20, 0.6, sigma * 1e3, decision=decision)
    row = idle_rate.compare(rate_range(), idle_rate.run_figures(tmp_path))
    assert row["crossings"] == 20
    # a wave that never falls under trip_down rises once
    assert idle_rate.hysteresis_rises(np.r_[0.0, np.tile([5e-3, 2e-3], 10)], 4.2e-3, 1.2e-3) == 1
    assert idle_rate.hysteresis_rises(np.r_[0.0, np.tile([5e-3, 1e-3], 10)], 4.2e-3, 1.2e-3) == 10


def test_rms_bandwidth_of_a_sine_is_its_frequency():
    time = np.sort(np.random.default_rng(3).uniform(0, 20e-3, 40001))
    wave = 1e-3 * np.sin(2 * np.pi * 5e3 * time) + 0.4e-3
    assert idle_rate.rms_bandwidth(time, wave) == pytest.approx(5e3, rel=2e-3)
    with pytest.raises(idle_rate.RateError, match="does not move"):
        idle_rate.rms_bandwidth(time, np.full(time.shape, 0.4e-3))


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    with pytest.raises(idle_rate.RateError, match="found 0"):
        idle_rate.run_figures(tmp_path)


def test_missing_or_repeated_figure_fails(tmp_path, sigma):
    path = write_run(tmp_path / "a", 20, 0.6, sigma * 1e3)
    path.write_text(path.read_text().replace("edges = 20\n", ""))
    with pytest.raises(idle_rate.RateError, match="'edges = number', found 0"):
        idle_rate.run_figures(path)
    path = write_run(tmp_path / "b", 20, 0.6, sigma * 1e3, extra="rest_mv = 0.7\n")
    with pytest.raises(idle_rate.RateError, match="'rest_mv = number', found 2"):
        idle_rate.run_figures(path)
    path = write_run(tmp_path / "c", 2.5, 0.6, sigma * 1e3)
    with pytest.raises(idle_rate.RateError, match="not a count"):
        idle_rate.run_figures(path)


def test_missing_or_short_decision_fails(tmp_path, sigma):
    path = write_run(tmp_path / "a", 20, 0.6, sigma * 1e3)
    (path.parent / "decision.txt").unlink()
    with pytest.raises(idle_rate.RateError, match="not written"):
        idle_rate.run_figures(path)
    path = write_run(tmp_path / "b", 20, 0.6, sigma * 1e3)
    lines = (path.parent / "decision.txt").read_text().splitlines()
    (path.parent / "decision.txt").write_text("\n".join(lines[:20000]) + "\n")
    with pytest.raises(idle_rate.RateError, match="does not cover"):
        idle_rate.run_figures(path)


def test_run_of_another_circuit_fails(tmp_path, sigma):
    write_run(tmp_path, 20, 0.6, sigma * 1.1e3)
    with pytest.raises(idle_rate.RateError, match="different circuits"):
        idle_rate.compare(rate_range(), idle_rate.run_figures(tmp_path))


def test_command_writes_the_row_and_fails_on_a_missing_channel(tmp_path, sigma, capsys):
    channel = channel_file(tmp_path / "channel.json", rate_range())
    write_run(tmp_path / "run", 20, 0.6, sigma * 1e3)
    out = tmp_path / "fast_tt.csv"
    assert idle_rate.main(["compare", str(channel), "--range", "fast", "--run", str(tmp_path / "run"),
                           "--corner", "tt", "--out", str(out)]) == 0
    with out.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["corner"], row["range"], row["edges"]) for row in rows] == [("tt", "fast", "20")]

    assert idle_rate.main(["compare", str(tmp_path / "missing.json"), "--range", "fast",
                           "--run", str(tmp_path / "run")]) == 2
    assert "cannot be read" in capsys.readouterr().err
    assert idle_rate.main(["compare", str(channel), "--range", "sens", "--run", str(tmp_path / "run")]) == 2
    assert "no sens range" in capsys.readouterr().err

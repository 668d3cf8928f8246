# ----------------------------------------------------------------------------
# test_noisy.py  noisy packets against the channel model
# ----------------------------------------------------------------------------

import csv

import pytest

from ookwake import model, noisy


def noisy_channel(noise=2e-5, gain=13.0):
    side = model.Taylor(id0=1e-6, gm=1e-5, gds=1e-8, g_m2=2e-4, g_ds2=0.0, x11=0.0)
    this = model.Range(gain, (60e3, 2e5), 100e-6, 0.0, 3e-3, -1e-3, noise)
    return model.Channel(side, 7e5, 0.0, 1.0, {"fast": this})


@pytest.fixture
def channel_file(tmp_path):
    path = tmp_path / "channel.json"
    noisy_channel().save(path)
    return path


# ----------------------------------------------------------------------------
# Poisson intervals
# ----------------------------------------------------------------------------

def test_interval_of_zero_and_ten():
    assert noisy.poisson_interval(0) == pytest.approx((0.0, 3.688879), abs=1e-6)
    assert noisy.poisson_interval(10) == pytest.approx((4.795389, 18.390356), abs=1e-6)


def test_count_range_inverts_the_interval():
    assert noisy.count_range(10) == (4, 17)
    for count in range(40):
        low, high = noisy.poisson_interval(count)
        assert (low <= 10 <= high) == (4 <= count <= 17)


def test_expected_zero_admits_only_zero():
    assert noisy.count_range(0) == (0, 0)


def test_negative_count_fails():
    with pytest.raises(ValueError, match="0 or more"):
        noisy.poisson_interval(-1)
    with pytest.raises(ValueError, match="0 or more"):
        noisy.count_range(float("nan"))


# ----------------------------------------------------------------------------
# model runs
# ----------------------------------------------------------------------------

def test_clean_channel_expects_no_error():
    row = noisy.compare(noisy_channel(0.0), "fast", 0.02, 200, 0)
    assert (row["model_errors"], row["low"], row["high"], row["verdict"]) == (0, 0, 0, "inside")
    assert row["model_bits"] >= noisy.MODEL_BITS_PER_BIT * 200
    assert noisy.compare(noisy_channel(0.0), "fast", 0.02, 200, 1)["verdict"] == "outside"


def test_impossible_count_fails():
    with pytest.raises(noisy.NoisyError, match="not a bit count"):
        noisy.compare(noisy_channel(), "fast", 0.01, 200, 201)


def test_chosen_amplitudes_bracket_the_targets():
    channel = noisy_channel()
    high_rate = noisy.choose(channel, "fast", 0.08)
    low_rate = noisy.choose(channel, "fast", 0.03)
    assert high_rate[0] < low_rate[0]
    for amplitude, rate in (high_rate, low_rate):
        assert noisy.RATE_WINDOW[0] <= rate <= noisy.RATE_WINDOW[1]
    assert noisy.choose(channel, "fast", 0.03) == low_rate


def test_unreachable_target_fails():
    with pytest.raises(noisy.NoisyError, match="does not cross"):
        noisy.choose(noisy_channel(gain=-13.0), "fast", 0.03)


def test_rate_outside_the_window_fails(monkeypatch):
    monkeypatch.setattr(noisy, "RATE_WINDOW", (0.5, 0.6))
    with pytest.raises(noisy.NoisyError, match="outside 50% to 60%"):
        noisy.choose(noisy_channel(), "fast", 0.03)


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

def test_compare_writes_its_row(channel_file, tmp_path, capsys):
    out = tmp_path / "row.csv"
    code = noisy.main(["compare", str(channel_file), "--range", "fast", "--amplitude", "0.02",
                       "--errors", "0", "--bits", "200", "--corner", "tt", "--out", str(out)])
    assert code == 0
    with out.open() as handle:
        rows = list(csv.DictReader(handle))
    assert rows[0]["corner"] == "tt" and rows[0]["verdict"] == "inside"
    assert "inside" in capsys.readouterr().out


def test_decoded_logs_are_summed(channel_file, tmp_path, capsys):
    logs = []
    for index, errors in enumerate((2, 3)):
        logs.append(tmp_path / f"post_{index}.log")
        logs[-1].write_text(f"bit_errors = {errors}\npreamble_ok = 1\n")
    sent = tmp_path / "packet.bits"
    sent.write_text("01" * 25 + "\n")
    code = noisy.main(["compare", str(channel_file), "--range", "fast", "--amplitude", "0.005",
                       "--decoded", *map(str, logs), "--sent", str(sent), "--corner", "tt"])
    assert code == 0
    line = capsys.readouterr().out.splitlines()[1].split()
    assert line[3:5] == ["100", "5"]


def test_missing_channel_fails(tmp_path, capsys):
    code = noisy.main(["compare", str(tmp_path / "none.json"), "--range", "fast", "--amplitude", "0.01",
                       "--errors", "0", "--bits", "200"])
    assert code == 2
    assert "cannot be read" in capsys.readouterr().err


def test_garbled_channel_fails(tmp_path, capsys):
    path = tmp_path / "channel.json"
    path.write_text('{"side": {"id0": 1')
    assert noisy.main(["choose", str(path), "--range", "fast"]) == 2
    assert "not a channel parameter file" in capsys.readouterr().err


def test_missing_range_fails(channel_file, capsys):
    assert noisy.main(["choose", str(channel_file), "--range", "sens"]) == 2
    assert "no sens range" in capsys.readouterr().err


def test_garbled_decoder_log_fails(channel_file, tmp_path, capsys):
    log = tmp_path / "post.log"
    log.write_text("bit_errors = none\n")
    sent = tmp_path / "packet.bits"
    sent.write_text("0110\n")
    code = noisy.main(["compare", str(channel_file), "--range", "fast", "--amplitude", "0.01",
                       "--decoded", str(log), "--sent", str(sent)])
    assert code == 2
    assert "bit_errors = N" in capsys.readouterr().err


def test_decoded_logs_need_the_sent_bits(channel_file, tmp_path, capsys):
    log = tmp_path / "post.log"
    log.write_text("bit_errors = 0\n")
    code = noisy.main(["compare", str(channel_file), "--range", "fast", "--amplitude", "0.01",
                       "--decoded", str(log)])
    assert code == 2
    assert "--sent" in capsys.readouterr().err

# ----------------------------------------------------------------------------
# test_model.py  channel model and its coefficient extractor
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.special import i0

from ookwake import model, model_bench

N_UT = 0.035
UNIT_CURRENT = 60e-9


def polynomial_grid(centre=(0.33, 0.17)):
    vgs = centre[0] + np.linspace(-0.02, 0.02, 9)
    vds = centre[1] + np.linspace(-0.04, 0.04, 5)
    x, y = np.meshgrid(vgs - centre[0], vds - centre[1])
    current = (60e-9 + 1.7e-6 * x + 24e-6 * x**2 + 110e-6 * x**3 - 900e-6 * x**4
               + 0.3e-9 * y - 0.056e-6 * y**2 + 0.9e-6 * x * y + 5e-6 * x**2 * y - 2e-6 * x * y**2)
    return vgs, vds, current


def exponential_grid(centre=(0.33, 0.17)):
    vgs = centre[0] + np.linspace(-0.02, 0.02, 9)
    vds = centre[1] + np.linspace(-0.04, 0.04, 5)
    x, y = np.meshgrid(vgs - centre[0], vds - centre[1])
    return vgs, vds, UNIT_CURRENT * np.exp(x / N_UT) * (1 + 0.02 * y)


def channel_of(side, load, ranges=None, coupling=1.0, drain_gain=0.0):
    return model.Channel(side, load, drain_gain, coupling, ranges or {})


# ----------------------------------------------------------------------------
# coefficient extractor
# ----------------------------------------------------------------------------

def test_known_polynomial_returns_its_terms():
    vgs, vds, current = polynomial_grid()
    taylor = model.taylor_coefficients(vgs, vds, current, centre=(0.33, 0.17))
    assert taylor.g_m2 == pytest.approx(24e-6, rel=1e-6)
    assert taylor.g_ds2 == pytest.approx(-0.056e-6, rel=1e-4)
    assert taylor.x11 == pytest.approx(0.9e-6, rel=1e-6)
    assert taylor.gm == pytest.approx(1.7e-6, rel=1e-6)
    assert taylor.id0 == pytest.approx(60e-9, rel=1e-9)


def test_descending_axes_give_the_same_terms():
    vgs, vds, current = polynomial_grid()
    taylor = model.taylor_coefficients(vgs[::-1], vds[::-1], current[::-1, ::-1], centre=(0.33, 0.17))
    assert taylor.g_m2 == pytest.approx(24e-6, rel=1e-6)
    assert taylor.x11 == pytest.approx(0.9e-6, rel=1e-6)


def test_swapped_axes_are_not_mistaken():
    vgs, vds, current = polynomial_grid()
    with pytest.raises(ValueError, match="current grid"):
        model.taylor_coefficients(vds, vgs, current)


def test_exponential_device_gives_weak_inversion_curvature():
    vgs, vds, current = exponential_grid()
    taylor = model.taylor_coefficients(vgs, vds, current)
    # the fit of order four leaves about 2e-4 of the sixth-order term
    assert taylor.g_m2 == pytest.approx(UNIT_CURRENT / (2 * N_UT**2), rel=1e-3)
    assert taylor.x11 == pytest.approx(0.02 * UNIT_CURRENT / N_UT, rel=1e-3)


@pytest.mark.parametrize("row, column", [(0, 0), (2, 4), (4, 8)])
def test_nan_in_the_sweep_fails(row, column):
    vgs, vds, current = polynomial_grid()
    current[row, column] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        model.taylor_coefficients(vgs, vds, current)


def test_non_monotonic_gate_axis_fails():
    vgs, vds, current = polynomial_grid()
    vgs[[3, 4]] = vgs[[4, 3]]
    with pytest.raises(ValueError, match="VGS axis is not strictly monotonic"):
        model.taylor_coefficients(vgs, vds, current)


def test_repeated_drain_level_fails():
    vgs, vds, current = polynomial_grid()
    vds[2] = vds[1]
    with pytest.raises(ValueError, match="VDS axis is not strictly monotonic"):
        model.taylor_coefficients(vgs, vds, current)


def test_too_few_points_fail():
    vgs, vds, current = polynomial_grid()
    with pytest.raises(ValueError, match="at least 5"):
        model.taylor_coefficients(vgs[:4], vds, current[:, :4])
    with pytest.raises(ValueError, match="at least 3"):
        model.taylor_coefficients(vgs, vds[:2], current[:2])


# ----------------------------------------------------------------------------
# detector equations
# ----------------------------------------------------------------------------

def test_pair_in_antiphase_matches_bessel_shift():
    # exponential pair, 10 mV on each gate: delta I = 2 ID (I0(x) - 1)
    vgs, vds, current = exponential_grid()
    side = model.taylor_coefficients(vgs, vds, current)
    amplitude = 0.02
    exact = 2 * UNIT_CURRENT * (i0(amplitude / 2 / N_UT) - 1)
    assert channel_of(side, 1e6).current_shift(amplitude) == pytest.approx(exact, rel=0.01)


def test_conversion_gain_matches_hand_formula():
    # Gc = V_RL v / (16 (nUT)^2), with RL carrying both sides
    vgs, vds, current = exponential_grid()
    units = 8
    side = model.taylor_coefficients(vgs, vds, current).scaled(units)
    v_rl = 0.645
    load = v_rl / (2 * units * UNIT_CURRENT)
    hand = v_rl * 0.02 / (16 * N_UT**2)
    assert channel_of(side, load).conversion_gain(0.02) == pytest.approx(hand, rel=1e-3)
    assert channel_of(side, load).conversion_gain(0.04) == pytest.approx(2 * hand, rel=1e-3)


def test_drain_terms_enter_with_their_signs():
    side = model.Taylor(id0=1e-6, gm=1e-5, gds=1e-8, g_m2=2e-5, g_ds2=-4e-6, x11=3e-6)
    plain = channel_of(side, 1e6).current_shift(0.02)
    loaded = channel_of(side, 1e6, drain_gain=0.1).current_shift(0.02)
    assert loaded / plain == pytest.approx((2e-5 - 4e-6 * 0.01 + 3e-6 * 0.1) / 2e-5, rel=1e-12)


def test_step_at_bbp_is_half_the_differential_output():
    side = model.Taylor(id0=1e-6, gm=1e-5, gds=1e-8, g_m2=2e-5, g_ds2=0.0, x11=0.0)
    this = model.Range(13.0, (5e3, 2e5), 1e-3, 0.0, 3e-3, -3e-3, 0.0)
    channel = channel_of(side, 7e5, {"sens": this}, coupling=0.95)
    gc = 7e5 / 4 * 2e-5 * (0.95 * 0.02) ** 2 / 0.02
    assert channel.conversion_gain(0.02) == pytest.approx(gc, rel=1e-12)
    assert channel.step_bbp(0.02, "sens") == pytest.approx(6.5 * gc * 0.02, rel=1e-12)


# ----------------------------------------------------------------------------
# baseband and noise
# ----------------------------------------------------------------------------

def test_pole_fit_recovers_two_poles():
    frequency = np.logspace(0, 7, 141)
    this = model.Range(1.0, (5e3, 1.8e5), 1e-3, 0, 0, 0, 0)
    response = this.baseband(frequency)
    f3db = this.f3db_hz
    assert model.fit_poles(frequency, response, f3db) == pytest.approx((5e3, 1.8e5), rel=1e-3)


def test_equivalent_density_of_a_shaped_white_source():
    frequency = np.logspace(0, 7, 281)
    this = model.Range(1.0, (5e3, 1.8e5), 1e-3, 0, 0, 0, 0)
    shape = this.noise_shape(frequency)
    density, rms = model.equivalent_density(frequency, 3e-6 * np.abs(shape), shape)
    assert density == pytest.approx(3e-6, rel=1e-9)
    assert rms == pytest.approx(3e-6 * np.sqrt(np.trapezoid(np.abs(shape) ** 2, frequency)), rel=1e-9)


def test_garbled_noise_spectrum_fails():
    frequency = np.logspace(0, 7, 11)
    with pytest.raises(ValueError, match="NaN"):
        model.equivalent_density(frequency, np.full(11, np.nan), np.ones(11))
    with pytest.raises(ValueError, match="increasing"):
        model.equivalent_density(frequency[::-1], np.ones(11), np.ones(11))


def test_averager_fit_recovers_three_poles_and_their_phase():
    frequency = np.logspace(0, 6, 121)
    this = model.Range(1.0, (5e3, 1.8e5), 1e-3, 0, 0, 0, 0, (1.8e3, 9e3, 2.5e4))
    poles = model.fit_averager(frequency, this.averager(frequency), 5e4)
    assert poles == pytest.approx((1.8e3, 9e3, 2.5e4), rel=1e-2)
    # the single time constant leaves the higher poles out
    single = model.Range(1.0, (5e3, 1.8e5), 1 / (2 * np.pi * 1.8e3), 0, 0, 0, 0)
    assert np.angle(this.averager(1.2e4)) < np.angle(single.averager(1.2e4)) - 0.9


def test_garbled_averager_response_fails():
    frequency = np.logspace(0, 6, 121)
    response = 1 / (1 + 1j * frequency / 1e3)
    with pytest.raises(ValueError, match="NaN"):
        model.fit_averager(frequency, np.where(frequency > 1e3, np.nan, response), 5e4)
    with pytest.raises(ValueError, match="too few points"):
        model.fit_averager(frequency, response, 1.5)
    with pytest.raises(ValueError, match="not increasing"):
        model.fit_averager(frequency[::-1], response, 5e4)


def test_noise_shape_uses_the_fitted_averager():
    frequency = np.array([1.0, 1e3, 1e4])
    this = model.Range(1.0, (1e9, 1e10), 1e-3, 0, 0, 0, 0, (2e3,))
    assert this.noise_shape(frequency) == pytest.approx(1 - 1 / (1 + 1j * frequency / 2e3), rel=1e-4)


# ----------------------------------------------------------------------------
# slicer and packets
# ----------------------------------------------------------------------------

def test_slicer_time_constant_from_two_steps():
    tau, delay = 2e-6, 0.5e-6
    spans, overdrives = np.array([10.0, 13.0]), np.array([1.0, 4.0])
    delays = delay + tau * np.log(spans / overdrives)
    assert model.slicer_time_constant(delays, spans, overdrives) == pytest.approx((tau, delay), rel=1e-9)
    # swapped delays would mean a faster answer to a smaller overdrive
    with pytest.raises(ValueError, match="no positive"):
        model.slicer_time_constant(delays[::-1], spans, overdrives)
    with pytest.raises(ValueError, match="past the trip"):
        model.slicer_time_constant(delays, [10.0, 3.0], overdrives)
    with pytest.raises(ValueError, match="two steps"):
        model.slicer_time_constant(delays[:1], spans[:1], overdrives[:1])


def test_slicer_pole_delays_the_switching_by_its_law():
    step = 0.1e-6
    tau = 2e-6
    this = model.Range(1.0, (1e9, 1e10), 1.0, 0, 3e-3, -3e-3, 0, (), tau)
    difference = np.concatenate([np.full(100, -7e-3), np.full(400, 4e-3)])[None, :]
    filtered = model._low_pass(difference, 1 / (2 * np.pi * tau), step)
    output = model._hysteresis(filtered, this.trip_up, this.trip_down)[0]
    crossing = (np.argmax(output > 0.5) - 100) * step
    assert crossing == pytest.approx(tau * np.log(11 / 1), abs=2 * step)

def test_hysteresis_holds_between_trip_points():
    difference = np.array([[0.0, 2.0, 4.0, 2.0, -1.0, -3.0, -1.0, 2.0, 4.0]])
    assert model._hysteresis(difference, 3.0, -2.0)[0].tolist() == [0, 0, 1, 1, 1, 0, 0, 0, 1]
    assert model._hysteresis(-difference, 2.5, -1.5)[0].tolist() == [0, 0, 0, 0, 0, 1, 1, 0, 0]


def packet_channel(noise, trip_up=3e-3, trip_down=-1e-3, gain=13.0):
    side = model.Taylor(id0=1e-6, gm=1e-5, gds=1e-8, g_m2=2e-4, g_ds2=0.0, x11=0.0)
    this = model.Range(gain, (60e3, 2e5), 100e-6, 0.0, trip_up, trip_down, noise)
    return model.Channel(side, 7e5, 0.0, 1.0, {"fast": this})


def test_clean_packets_decode_without_error():
    channel = packet_channel(0.0)
    record = model.PacketRun(channel, "fast", data_bits=50).run(0.02, 20)
    assert (record.bits, record.errors, record.lost_packets) == (1000, 0, 0)


def test_inverted_step_loses_every_bit():
    channel = packet_channel(0.0, gain=-13.0)
    record = model.PacketRun(channel, "fast", data_bits=50).run(0.02, 20)
    assert record.errors == record.bits == 1000


def test_step_under_the_trip_point_loses_every_bit():
    # 20 mV gives a 91 mV step, so the mark settles near 45.5 mV above thr
    channel = packet_channel(0.0, trip_up=60e-3, trip_down=-60e-3)
    record = model.PacketRun(channel, "fast", data_bits=50).run(0.02, 20)
    assert record.errors == record.bits


def test_noise_raises_the_error_rate_and_repeats():
    channel = packet_channel(2e-5)
    run = model.PacketRun(channel, "fast", data_bits=100, seed=7)
    weak, strong = run.run(0.004, 50), run.run(0.02, 50)
    assert weak.rate > 1e-2 and strong.errors == 0
    assert run.run(0.004, 50).errors == weak.errors


def test_sensitivity_interpolates_on_log_scales():
    rates = [(0.008, 1e-4), (0.004, 1e-2), (0.016, 0.0)]
    assert model.sensitivity(rates, 10000) == pytest.approx(np.sqrt(0.004 * 0.008), rel=1e-9)
    with pytest.raises(ValueError, match="does not cross"):
        model.sensitivity([(0.004, 1e-4), (0.008, 0.0)], 10000)


# ----------------------------------------------------------------------------
# idle chip rate
# ----------------------------------------------------------------------------

def test_band_limited_white_noise_has_bandwidth_over_root_three():
    frequency = np.linspace(0.0, 2e4, 20001)
    sigma, bandwidth = model.noise_moments(frequency, np.full(frequency.shape, 4e-12))
    assert sigma == pytest.approx(np.sqrt(4e-12 * 2e4), rel=1e-9)
    assert bandwidth == pytest.approx(2e4 / np.sqrt(3), rel=1e-6)


def test_two_coincident_poles_have_their_pole_as_bandwidth():
    # integral of S is pi fc / 4 and of f^2 S is pi fc^3 / 4
    corner = 3e3
    frequency = np.geomspace(1e-3, 1e4 * corner, 20001)
    sigma, bandwidth = model.noise_moments(frequency, 1 / (1 + (frequency / corner) ** 2) ** 2)
    assert sigma == pytest.approx(np.sqrt(np.pi * corner / 4), rel=1e-3)
    assert bandwidth == pytest.approx(corner, rel=1e-3)


def test_rate_at_the_mean_is_the_bandwidth():
    assert model.rice_rate(0.0, 1e-3, 5e4) == pytest.approx(5e4, rel=1e-12)
    assert model.rice_rate(2e-3, 1e-3, 5e4) == pytest.approx(5e4 * np.exp(-2), rel=1e-12)
    assert model.rice_rate(-2e-3, 1e-3, 5e4) == model.rice_rate(2e-3, 1e-3, 5e4)
    assert model.rice_trip(5e4 * np.exp(-2), 1e-3, 5e4) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(ValueError, match="crossed"):
        model.rice_trip(6e4, 1e-3, 5e4)


def test_garbled_decision_spectrum_fails():
    frequency = np.logspace(0, 7, 11)
    with pytest.raises(ValueError, match="NaN"):
        model.noise_moments(frequency, np.where(frequency > 1e3, np.nan, 1.0))
    with pytest.raises(ValueError, match="increasing"):
        model.noise_moments(frequency[::-1], np.ones(11))
    with pytest.raises(ValueError, match="no power"):
        model.noise_moments(frequency, np.zeros(11))


def test_idle_rate_uses_the_model_noise_and_the_trip_above_the_rest():
    this = model.Range(1.0, (4e4, 2e5), 1e-4, 0.2e-3, 4e-3, 1e-3, 5e-6, (1.8e3, 1.6e4, 1.6e4), 1.2e-6)
    frequency = model.noise_sweep()
    assert (frequency[0], frequency[-1], len(frequency)) == (1.0, pytest.approx(1e7), 141)
    density, rms = model.equivalent_density(frequency, 5e-6 * np.abs(this.noise_shape(frequency)),
                                            this.noise_shape(frequency))
    sigma, bandwidth = this.decision_noise()
    assert sigma == pytest.approx(rms, rel=1e-9)
    # the rest of bbp - thr is minus the offset, so the offset adds to the trip
    assert this.idle_trip == pytest.approx(4.2e-3, rel=1e-12)
    assert this.idle_rate() == pytest.approx(bandwidth * np.exp(-(4.2e-3 / sigma) ** 2 / 2), rel=1e-9)
    assert this.idle_rate(3e-3) > this.idle_rate()
    slow, _ = this.decision_noise(slicer=True)
    assert slow < sigma and this.decision_noise(slicer=True)[1] < bandwidth


# ----------------------------------------------------------------------------
# bench readers
# ----------------------------------------------------------------------------

DETECTOR = """
.subckt sq_det VDD VSS IFP IFN DP DN IDET VCAS
xc0 ga IFP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1 gb IFN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xa0 ns ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1
xa1 ns ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1
xb0 ns gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32
+ l=1
xb1 {drain} gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1
xr0 nr IDET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1
xd0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1
.ends sq_det
"""


def test_detector_devices_are_found():
    found = model_bench.detector_devices(DETECTOR.format(drain="ns"))
    assert (found["gate_a"], found["gate_b"], found["drain"], found["units"]) == ("ga", "gb", "ns", 2)
    assert found["device"] == "sky130_fd_pr__nfet_01v8_lvt w=32 l=1"


def test_untied_detector_drains_fail():
    with pytest.raises(model_bench.BenchError, match="not tied"):
        model_bench.detector_devices(DETECTOR.format(drain="nx"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "baseband_1"
    path.write_text(" frequency v(a) v(a)\n 1.0 2.0 nan\n")
    with pytest.raises(model_bench.BenchError, match="NaN"):
        model_bench.read_table(path, 1)
    path.write_text(" frequency v(a) v(a)\n 1.0 2.0\n")
    with pytest.raises(model_bench.BenchError, match="wrong width"):
        model_bench.read_table(path, 1)
    with pytest.raises(model_bench.BenchError, match="not written"):
        model_bench.read_table(tmp_path / "missing", 1)

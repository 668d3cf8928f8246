# ----------------------------------------------------------------------------
# model_bench.py  command bench feeding the channel model
# ----------------------------------------------------------------------------
"""Read the model parameters from block simulations at one corner.

signoff runs this once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. Every deck is a template under bench/ and runs in ngspice
one at a time. The figures are printed as "name = number".
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model

IF_AMPLITUDE = 0.02
GATE_HALF_SPAN = 0.02
GATE_STEP = 0.005
DRAIN_HALF_SPAN = 0.04
DRAIN_STEP = 0.02
SENSITIVITY_TARGET = 1e-3
# the averager's poles are fitted up to this multiple of its -3 dB frequency
AVERAGER_FIT_SPAN = 30
# overdrives of the slicer's step responses, as in model_slicer.sp
SLICER_OVERDRIVES_MV = (1, 4)
NGSPICE_TIMEOUT = 900


class BenchError(Exception):
    """A simulation failed or its output could not be read."""


# ----------------------------------------------------------------------------
# detector netlist
# ----------------------------------------------------------------------------

def _subckt_lines(text, name):
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
        if inside and words[:1] == [".ends"]:
            return lines
    raise BenchError(f"no subcircuit {name} in the netlist")


def detector_devices(text):
    """Gate and drain nets of M1a and M1b, their unit and the unit counts.

    The gates are the nets that share a capacitor with IFP and IFN. M1 is
    every transistor whose gate is one of them.
    """
    lines = _subckt_lines(text, "sq_det")
    ports = lines[0].split()[2:]
    upper = [port.upper() for port in ports]
    if "IFP" not in upper or "IFN" not in upper:
        raise BenchError("the sq_det subcircuit has no IFP or IFN port")
    ifp, ifn = ports[upper.index("IFP")], ports[upper.index("IFN")]

    capacitors, transistors = [], []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        models = [index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
        if not models:
            continue
        position = models[0]
        if "cap" in words[position].lower() and position == 3:
            capacitors.append(words[1:3])
        elif "fet" in words[position].lower() and position == 5:
            transistors.append(words)

    def gate_of(port):
        nets = {net for pair in capacitors if port in pair for net in pair if net != port}
        if len(nets) != 1:
            raise BenchError(f"expected one gate net coupled to {port}, found {sorted(nets)}")
        return nets.pop()

    gate_a, gate_b = gate_of(ifp), gate_of(ifn)
    side_a = [words for words in transistors if words[2] == gate_a]
    side_b = [words for words in transistors if words[2] == gate_b]
    if not side_a or len(side_a) != len(side_b):
        raise BenchError(f"M1a has {len(side_a)} units and M1b {len(side_b)}")
    drains = {words[1] for words in side_a + side_b}
    if len(drains) != 1:
        raise BenchError(f"the M1 drains are not tied: {sorted(drains)}")

    unit = side_a[0]
    return {
        "gate_a": gate_a,
        "gate_b": gate_b,
        "drain": drains.pop(),
        "units": len(side_a),
        "device": " ".join(unit[5:]),
    }


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------

def fill(template, fields):
    text = template.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([a-z_]+)@", text)))
    if left:
        raise BenchError(f"{template.name}: fields left unfilled: {', '.join(left)}")
    return text


def simulate(name, text, folder):
    """Run one deck in batch mode and return its printed figures."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT} s") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode} (see {log})")
    for line in (done.stdout + done.stderr).splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"{name}: {match.group(1)} printed as {match.group(2)!r}") from error
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not np.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck}: no figure printed for {', '.join(missing)}")
    return [figures[name] for name in names]


def read_table(path, complex_columns):
    """Scale and complex columns of a wrdata file written with a single scale."""
    if not path.is_file():
        raise BenchError(f"{path.name}: not written")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError as error:
            raise BenchError(f"{path.name}: unreadable line {line!r}") from error
    width = 1 + 2 * complex_columns if complex_columns else None
    if not rows or (width and any(len(row) != width for row in rows)):
        raise BenchError(f"{path.name}: empty or of the wrong width")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: holds a NaN")
    if not complex_columns:
        return table
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


def corner_frequency(frequency, response):
    """First frequency at which |response| falls 3 dB below its first point."""
    level = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    below = np.nonzero(level <= -3.0103)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("no -3 dB point inside the AC sweep")
    high = below[0]
    fraction = (-3.0103 - level[high - 1]) / (level[high] - level[high - 1])
    return float(np.exp(np.log(frequency[high - 1]) + fraction * np.log(frequency[high] / frequency[high - 1])))


# ----------------------------------------------------------------------------
# parameters of one corner
# ----------------------------------------------------------------------------

def measure(root, folder, header, netlist, printed):
    templates = root / "bench"
    paths = {"header": header, "netlist": netlist, "root": root}
    detector = detector_devices(Path(netlist).read_text())

    # operating point, baseband and noise
    figures = simulate("model_ac", fill(templates / "model_ac.sp", {**paths, **detector}), folder)
    names = ("vdd", "dp", "dn", "bbp", "thr", "gate", "drain")
    op = {tag: dict(zip(names, need(figures, [f"op_{name}_{flag}" for name in names], "model_ac")))
          for tag, flag in (("fast", 1), ("sens", 0))}

    baseband = {}
    for tag, flag in (("fast", 1), ("sens", 0)):
        frequency, columns = read_table(folder / f"baseband_{flag}", 5)
        dp, dn, bbp, bbn, thr = columns.T
        detector_out = dp - dn
        gain = (bbp - bbn) / detector_out
        f3db = corner_frequency(frequency, bbp)
        averager_corner = corner_frequency(frequency, thr / bbp)
        baseband[tag] = {
            "load": float(detector_out[0].real),
            "bb_amp_gain": float(-gain[0].real),
            "poles_hz": model.fit_poles(frequency, bbp, f3db),
            "f3db_hz": f3db,
            "averager_tau": 1 / (2 * np.pi * averager_corner),
            "averager_poles_hz": model.fit_averager(frequency, thr / bbp, AVERAGER_FIT_SPAN * averager_corner),
            "averager_offset": op[tag]["thr"] - op[tag]["bbp"],
        }
        spectrum = read_table(folder / f"noise_{flag}", 0)
        if spectrum.shape[1] != 2:
            raise BenchError(f"noise_{flag}: expected frequency and density")
        baseband[tag]["noise"] = spectrum

    _, drive = read_table(folder / "input.txt", 5)
    source_p, source_n, gate_a, gate_b, drain = drive[0]
    coupling = abs(gate_a - gate_b) / abs(source_p - source_n)
    drain_gain = float((drain / gate_a).real)

    # M1 unit about the channel's gate and drain levels
    gate_level, drain_level = op["fast"]["gate"], op["fast"]["drain"]
    sweep = {
        "vgs": f"{gate_level:.6f}", "vds": f"{drain_level:.6f}", "device": detector["device"],
        "vgs_low": f"{gate_level - GATE_HALF_SPAN:.6f}", "vgs_high": f"{gate_level + GATE_HALF_SPAN + GATE_STEP / 10:.6f}",
        "vgs_step": GATE_STEP,
        "vds_low": f"{drain_level - DRAIN_HALF_SPAN:.6f}", "vds_high": f"{drain_level + DRAIN_HALF_SPAN + DRAIN_STEP / 10:.6f}",
        "vds_step": DRAIN_STEP,
        "header": header,
    }
    simulate("model_taylor", fill(templates / "model_taylor.sp", sweep), folder)
    grid = read_table(folder / "taylor.txt", 0)
    gate_points = int(round(2 * GATE_HALF_SPAN / GATE_STEP)) + 1
    drain_points = int(round(2 * DRAIN_HALF_SPAN / DRAIN_STEP)) + 1
    if grid.shape != (gate_points * drain_points, 3):
        raise BenchError(f"taylor.txt: {grid.shape[0]} rows, expected {gate_points * drain_points}")
    current = grid[:, 1].reshape(drain_points, gate_points)
    gate_axis = grid[:gate_points, 0]
    drain_axis = grid[::gate_points, 2]
    unit = model.taylor_coefficients(gate_axis, drain_axis, current, centre=(gate_level, drain_level))

    # slicer trip points at the rest level of thr
    rest = op["fast"]["vdd"] - op["fast"]["thr"]
    figures = simulate("model_slicer", fill(templates / "model_slicer.sp", {**paths, "rest": f"{rest:.6f}"}), folder)
    trips = {tag: need(figures, [f"trip_up_mv_{flag}", f"trip_down_mv_{flag}"], "model_slicer")
             for tag, flag in (("fast", 1), ("sens", 0))}
    slicer = {}
    for tag, flag in (("fast", 1), ("sens", 0)):
        delays = need(figures, [f"step_delay_{over}_us_{flag}" for over in SLICER_OVERDRIVES_MV], "model_slicer")
        spans = need(figures, [f"step_span_{over}_mv_{flag}" for over in SLICER_OVERDRIVES_MV], "model_slicer")
        slicer[tag] = model.slicer_time_constant(np.array(delays) * 1e-6, spans, SLICER_OVERDRIVES_MV)

    # transistor conversion gain at 20 mV
    figures = simulate("model_tran", fill(templates / "model_tran.sp", {**paths, "amplitude": IF_AMPLITUDE}), folder)
    det_step, bbp_step, drift = need(figures, ["det_step", "bbp_step", "bbp_drift"], "model_tran")

    # ---------------------------------------------------------------- channel
    side = unit.scaled(detector["units"])
    ranges = {}
    for tag in model.RANGES:
        this = baseband[tag]
        up, down = (value * 1e-3 for value in trips[tag])
        shape = model.Range(this["bb_amp_gain"], this["poles_hz"], this["averager_tau"],
                            this["averager_offset"], up, down, 1.0, this["averager_poles_hz"], slicer[tag][0])
        frequency, density = this["noise"][:, 0], this["noise"][:, 1]
        white, rms = model.equivalent_density(frequency, density, shape.noise_shape(frequency))
        this["noise_rms"] = rms
        ranges[tag] = model.Range(this["bb_amp_gain"], this["poles_hz"], this["averager_tau"],
                                  this["averager_offset"], up, down, white, this["averager_poles_hz"],
                                  slicer[tag][0])
    channel = model.Channel(side, baseband["fast"]["load"], drain_gain, coupling, ranges)

    # ---------------------------------------------------------------- figures
    v_rl = op["fast"]["vdd"] - op["fast"]["dp"]
    printed["m1_units_side"] = detector["units"]
    printed["vgs"] = gate_level
    printed["vds"] = drain_level
    printed["id_na"] = unit.id0 * 1e9
    printed["gm_id"] = unit.gm / unit.id0
    printed["g_m2_ua_v2"] = unit.g_m2 * 1e6
    printed["g_ds2_ua_v2"] = unit.g_ds2 * 1e6
    printed["x11_ua_v2"] = unit.x11 * 1e6
    printed["n_ut_mv"] = 1e3 * np.sqrt(unit.id0 / (2 * unit.g_m2))
    printed["c1"] = drain_gain
    printed["input_coupling"] = coupling
    printed["v_rl"] = v_rl
    printed["rl_mohm"] = channel.load_resistance * 1e-6
    printed["rl_dc_mohm"] = v_rl / (2 * side.id0) * 1e-6
    for tag in model.RANGES:
        this = channel.ranges[tag]
        printed[f"gain_{tag}"] = this.bb_amp_gain
        printed[f"pole_low_{tag}_khz"] = this.poles_hz[0] * 1e-3
        printed[f"pole_high_{tag}_khz"] = this.poles_hz[1] * 1e-3
        printed[f"f3db_{tag}_khz"] = baseband[tag]["f3db_hz"] * 1e-3
        printed[f"f3db_model_{tag}_khz"] = this.f3db_hz * 1e-3
        printed[f"tau_{tag}_us"] = this.averager_tau * 1e6
        for index, pole in enumerate(this.averager_poles_hz, 1):
            printed[f"avg_pole{index}_{tag}_khz"] = pole * 1e-3
        printed[f"slicer_tau_{tag}_us"] = this.slicer_tau * 1e6
        printed[f"slicer_delay0_{tag}_us"] = slicer[tag][1] * 1e6
        printed[f"avg_offset_{tag}_mv"] = this.averager_offset * 1e3
        printed[f"trip_up_{tag}_mv"] = this.trip_up * 1e3
        printed[f"trip_down_{tag}_mv"] = this.trip_down * 1e3
        printed[f"hyst_{tag}_mv"] = this.hysteresis * 1e3
        printed[f"offset_{tag}_mv"] = this.slicer_offset * 1e3
        printed[f"noise_density_{tag}_nv"] = this.noise_density * 1e9
        printed[f"noise_rms_{tag}_uv"] = baseband[tag]["noise_rms"] * 1e6
        printed[f"hyst_over_step_{tag}"] = this.hysteresis / channel.step_bbp(IF_AMPLITUDE, tag)
        # the rest level of bbp - thr is minus the averager offset
        printed[f"trip_sigma_{tag}"] = (this.trip_up + this.averager_offset) / baseband[tag]["noise_rms"]
        printed[f"noise_bw_{tag}_khz"] = this.decision_noise()[1] * 1e-3
        printed[f"idle_rate_{tag}_hz"] = this.idle_rate()
        printed[f"idle_rate_slicer_{tag}_hz"] = this.idle_rate(slicer=True)
        # The .noise table itself has a floor above 1 MHz, which carries about
        # 1 % of the power but sets its rms bandwidth, so it is printed apart.
        table = baseband[tag]["noise"]
        printed[f"noise_bw_table_{tag}_khz"] = model.noise_moments(table[:, 0], table[:, 1] ** 2)[1] * 1e-3

    gc_model = channel.conversion_gain(IF_AMPLITUDE)
    step_model = channel.step_bbp(IF_AMPLITUDE, "fast")
    printed["gc_hand"] = v_rl * IF_AMPLITUDE / (16 * (printed["n_ut_mv"] * 1e-3) ** 2)
    printed["gc_model"] = gc_model
    printed["gc_20mv"] = det_step / IF_AMPLITUDE
    printed["step_bbp_model_mv"] = step_model * 1e3
    printed["step_bbp_mv"] = bbp_step * 1e3
    printed["bbp_drift_mv"] = drift * 1e3
    if step_model <= 0 or bbp_step <= 0 or det_step <= 0:
        raise BenchError(f"the bbp step has the wrong sign: model {step_model:.4g} V, transistors {bbp_step:.4g} V")
    printed["gc_error_db"] = 20 * np.log10(gc_model * IF_AMPLITUDE / det_step)
    printed["gain_error_db"] = 20 * np.log10(step_model / bbp_step)
    return channel


# ----------------------------------------------------------------------------
# sensitivity
# ----------------------------------------------------------------------------

def amplitude_grid(low=1e-3, high=40e-3, per_octave=4):
    count = int(np.ceil(per_octave * np.log2(high / low))) + 1
    return low * 2.0 ** (np.arange(count) / per_octave)


def bit_error_rates(channel, range_name, amplitudes, packets, data_bits=200, seed=1):
    run = model.PacketRun(channel, range_name, data_bits=data_bits, seed=seed)
    return [run.run(amplitude, packets) for amplitude in amplitudes]


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel model against the transistors at one corner")
    parser.add_argument("--packets", type=int, default=100, help="packets of 200 data bits a point")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 2

    printed = {}
    try:
        channel = measure(Path.cwd().resolve(), folder, header, netlist, printed)
        channel.save(folder / "channel.json")
        # A channel that never reaches the target inside the grid has no
        # sensitivity figure, which is reported rather than failed, because
        # no row reads it and model_gain must still be judged.
        for tag in model.RANGES:
            grid = amplitude_grid()
            records = bit_error_rates(channel, tag, grid, args.packets)
            points = [(record.amplitude, record.rate) for record in records]
            try:
                printed[f"sens_{tag}_mv"] = 1e3 * model.sensitivity(points, records[0].bits, SENSITIVITY_TARGET)
            except ValueError:
                print(f"model_bench: {tag} range: bit-error rate not below {SENSITIVITY_TARGET:g} "
                      f"from {grid[0] * 1e3:g} to {grid[-1] * 1e3:g} mV, no sensitivity figure", file=sys.stderr)
    except (BenchError, ValueError) as error:
        for name, value in printed.items():
            print(f"{name} = {value:.6g}")
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

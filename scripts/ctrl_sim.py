#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_sim.py  Icarus runs of ook_ctrl, RTL and kit cells
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import ctrl_model    # noqa: E402
import ctrl_netlist  # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl/ook_ctrl_tb.sv"
RTL       = ROOT / "rtl/ook_ctrl.sv"
SPICE     = ROOT / "ip/ook_ctrl.spice"
CELLS     = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURES   = ("checks", "failures", "unknown_outputs")


def run(command, log):
    with open(log, "w") as handle:
        done = subprocess.run([str(word) for word in command], stdout=handle, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        tail = Path(log).read_text().strip().splitlines()[-3:]
        raise SystemExit(f"{Path(command[0]).name} stopped with exit code {done.returncode}; see {log}\n"
                         + "\n".join("  " + line for line in tail))
    return Path(log).read_text()


def simulate(view, sources, defines, folder, vectors):
    image = folder / f"{view}.vvp"
    run(["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", image, *sources, TESTBENCH],
        folder / f"{view}_compile.log")
    text = run(["vvp", "-n", image, f"+vectors={vectors}"], folder / f"{view}.log")

    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(found) != 1:
            raise SystemExit(f"the {view} run printed {len(found)} lines '{name} = N'; see {folder / view}.log")
        figures[name] = int(found[0])
    for line in text.splitlines():
        if line.startswith(("mismatch", "unknown output")):
            print(f"{view}: {line}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/ctrl_sim")))
    folder = Path(parser.parse_args().out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"missing tool: {tool}")
    if not (CELLS / "sky130_fd_sc_hd.v").is_file():
        raise SystemExit(f"no cell models under {CELLS}")

    # vectors and gate netlist
    vectors = folder / "vectors.txt"
    count, changes = ctrl_model.write(vectors)
    gates = folder / "ook_ctrl_gates.v"
    gates.write_text(ctrl_netlist.netlist(SPICE, "ook_ctrl"))

    # The cell models need USE_POWER_PINS, so a supply pin on the wrong net shows as an unknown output.
    views = {
        "rtl":   ([RTL], []),
        "gates": ([CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", gates],
                  ["FUNCTIONAL", "USE_POWER_PINS", "UNIT_DELAY=#1"]),
    }
    totals = dict.fromkeys(FIGURES, 0)
    for view, (sources, defines) in views.items():
        figures = simulate(view, sources, defines, folder, vectors)
        if figures["checks"] != count:
            raise SystemExit(f"the {view} run checked {figures['checks']} of {count} vectors")
        print(f"{view}: {figures['checks']} vectors, {figures['failures']} failed, "
              f"{figures['unknown_outputs']} unknown outputs in reset")
        for name in FIGURES:
            totals[name] += figures[name]

    print(f"vectors: {count} a view, {changes} kinds of EN and RANGE change")
    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")


if __name__ == "__main__":
    main()

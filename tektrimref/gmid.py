import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "gmid"
PLOT = ROOT / "doc" / "plots" / "gmid.png"

WIDTH_UM = 1.0
VDS = 0.3
VGS_MAX = 1.2
VGS_STEP = 0.005
POINTS = round(VGS_MAX / VGS_STEP) + 1

LENGTHS_UM = {
    "nmos": [0.5, 1, 2, 4, 14],
    "pmos": [0.5, 1, 2, 6, 10],
}
CORNERS = {
    "typ": ("mos_tt", 27),
    "slow": ("mos_ss", -40),
    "fast": ("mos_ff", 125),
}
CORNER_LENGTH_UM = 1
TARGETS = [20, 12, 8]

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ERROR = re.compile(r"^\s*(error|fatal)|\berror\b|can't find|could not find|unknown (model|subckt)", re.I | re.M)


def kit():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("gmid: PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        sys.exit(f"gmid: no ngspice setup at {path}")
    return path


def write_spiceinit(ngspice):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        model = ngspice / "osdi" / name
        if not model.is_file():
            sys.exit(f"gmid: missing {model}")
        lines.append(f"osdi {model}")
    (BUILD / ".spiceinit").write_text("\n".join(lines) + "\n")


def table_name(device, length, corner):
    return f"{device}_l{length:g}um_{corner}"


def sweep(ngspice, device, length, corner):
    library, temperature = CORNERS[corner]
    name = table_name(device, length, corner)
    raw = BUILD / f"{name}.txt"
    raw.unlink(missing_ok=True)

    # PMOS is swept with negative gate and drain voltages, source and bulk grounded.
    # The default abstol of 1 pA leaves steps in gm/ID in weak inversion, so it is tightened.
    sign = -1 if device == "pmos" else 1
    deck = f"""gm/ID sweep {name}
.lib {ngspice}/models/cornerMOSlv.lib {library}
.temp {temperature}
.options abstol=1e-15
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 sg13_lv_{device} w={WIDTH_UM:g}u l={length:g}u
.control
set wr_singlescale
set wr_vecnames
dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}
wrdata {raw.name} i(vd)
.endc
.end
"""
    (BUILD / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=BUILD,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (BUILD / f"{name}.log").write_text(log)
    if result.returncode or ERROR.search(log):
        sys.exit(f"gmid: ngspice failed on {name}, see {BUILD / (name + '.log')}")
    if not raw.is_file():
        sys.exit(f"gmid: ngspice wrote no {raw}")

    data = np.loadtxt(raw, skiprows=1, ndmin=2)
    if data.shape != (POINTS, 2):
        sys.exit(f"gmid: {raw} holds {data.shape[0]} points, expected {POINTS}")

    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    # Junction and gate-induced leakage can make the current fall at first
    if not np.all(np.diff(current[np.argmin(current):]) > 0):
        sys.exit(f"gmid: {name} drain current does not rise steadily with VGS")
    gm = np.gradient(current, vgs)
    table = np.column_stack([vgs, current * length / WIDTH_UM, gm / current])

    np.savetxt(BUILD / f"{name}.csv", table, delimiter=",", fmt="%.6e",
               header="vgs,id_per_square_a,gm_over_id", comments="")
    return table


def operating_point(table, target):
    vgs, current, gm_over_id = table.T

    # Take the strong-inversion side of the gm/ID peak
    start = int(np.argmax(gm_over_id))
    for i in range(start, len(vgs) - 1):
        if gm_over_id[i] >= target > gm_over_id[i + 1]:
            weight = (gm_over_id[i] - target) / (gm_over_id[i] - gm_over_id[i + 1])
            log_current = np.log(current[i]) + weight * np.log(current[i + 1] / current[i])
            return np.exp(log_current), vgs[i] + weight * (vgs[i + 1] - vgs[i])
    return None


def plot(tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for axis, device in zip(axes, LENGTHS_UM):
        # The first point of each table has a one-sided derivative and is left out
        for index, length in enumerate(LENGTHS_UM[device]):
            color = f"C{index}"
            typ = tables[device, length, "typ"][1:]
            axis.semilogx(typ[:, 1], typ[:, 2], color=color, label=f"L = {length:g} um")
            if length == CORNER_LENGTH_UM:
                for corner, style in (("slow", "--"), ("fast", ":")):
                    table = tables[device, length, corner][1:]
                    axis.semilogx(table[:, 1], table[:, 2], style, color=color,
                                  label=f"L = {length:g} um, {corner}")
        axis.set_title(f"sg13_lv_{device}, |VDS| = {VDS:g} V")
        axis.set_xlabel("ID / (W/L) (A)")
        axis.set_xlim(1e-12, 1e-3)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].set_ylim(0, 45)
    figure.tight_layout()

    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=100)
    plt.close(figure)


def main():
    ngspice = kit()
    BUILD.mkdir(parents=True, exist_ok=True)
    write_spiceinit(ngspice)

    tables = {}
    for device, lengths in LENGTHS_UM.items():
        for length in lengths:
            for corner in CORNERS:
                tables[device, length, corner] = sweep(ngspice, device, length, corner)

    plot(tables)

    # TYPICAL OPERATING POINTS
    print("device  L (um)  " + "  ".join(f"gm/ID={t}: ID/sq (A), VGS (V)" for t in TARGETS))
    for device, lengths in LENGTHS_UM.items():
        for length in lengths:
            cells = []
            for target in TARGETS:
                point = operating_point(tables[device, length, "typ"], target)
                if point is None:
                    sys.exit(f"gmid: {device} L = {length:g} um never reaches gm/ID = {target}")
                cells.append(f"{point[0]:.3e}, {point[1]:.3f}")
            print(f"{device}  {length:>5g}  " + "    ".join(cells))


if __name__ == "__main__":
    main()

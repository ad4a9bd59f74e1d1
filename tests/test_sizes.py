import re
from collections import namedtuple
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"u": 1e-6, "n": 1e-9, "": 1.0}

# validity range stated in the header of the kit's cornerMOSlv.lib, in um
LENGTH = (0.13, 10.0)
FINGER_WIDTH = (0.15, 10.0)

Device = namedtuple("Device", "name model w l ng m")


def number(text):
    match = re.fullmatch(r"([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?([un]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r} as a size")
    return float(match[1] + (match[2] or "")) * SCALE[match[3]]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with no line above it")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def mos_instances(text):
    devices = []
    for line in logical_lines(text):
        if line[0] not in "xX":
            continue
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        first = next((n for n, token in enumerate(tokens) if "=" in token), len(tokens))
        if tokens[first - 1].lower() not in MODELS:
            continue
        if any("=" not in token for token in tokens[first:]):
            raise ValueError(f"cannot read the parameters of {line!r}")

        parameters = dict(token.lower().split("=", 1) for token in tokens[first:])
        for key in ("w", "l"):
            if key not in parameters:
                raise ValueError(f"{tokens[0]} gives no {key}")
        devices.append(Device(tokens[0], tokens[first - 1].lower(), number(parameters["w"]), number(parameters["l"]),
                              number(parameters.get("ng", "1")), number(parameters.get("m", "1"))))
    return devices


def out_of_range(text):
    problems = []
    for device in mos_instances(text):
        length = device.l * 1e6
        finger = device.w / device.ng * 1e6
        if not LENGTH[0] - 1e-9 <= length <= LENGTH[1] + 1e-9:
            problems.append(f"{device.name}: L = {length:g} um")
        if not FINGER_WIDTH[0] - 1e-9 <= finger <= FINGER_WIDTH[1] + 1e-9:
            problems.append(f"{device.name}: W per finger = {finger:g} um")
    return problems


SAMPLE = """\
.subckt sample d g s b vdd vss
* UNITS
xunit d g s b sg13_lv_nmos w=0.6u l=14u     ; 0.6/14, too long
xwide d g s b sg13_lv_pmos
+ w=20u l=500n ng=2 m=4
xflat d g s b sg13_lv_nmos w = 20u l=1u
xcell a y vdd vss sg13g2_inv_1
.ends sample
"""


def test_parser_known_answers():
    devices = {device.name: device for device in mos_instances(SAMPLE)}
    assert sorted(devices) == ["xflat", "xunit", "xwide"]
    assert devices["xwide"] == Device("xwide", "sg13_lv_pmos", pytest.approx(20e-6), pytest.approx(0.5e-6), 2, 4)
    assert out_of_range(SAMPLE) == ["xunit: L = 14 um", "xflat: W per finger = 20 um"]


def test_unreadable_size_fails():
    with pytest.raises(ValueError, match="wunit"):
        mos_instances("xm d g s b sg13_lv_nmos w={wunit} l=1u\n")


def test_ip_devices_within_model_range():
    count = 0
    problems = []
    for path in sorted((ROOT / "ip").glob("*.sp")):
        text = path.read_text()
        count += len(mos_instances(text))
        problems += [f"{path.name} {problem}" for problem in out_of_range(text)]
    assert count, "no kit MOS instance found in ip/"
    assert not problems, "outside the lv models' range:\n" + "\n".join(problems)

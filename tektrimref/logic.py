import re
import shutil
import sys
from pathlib import Path

from .figures import BenchError, setting
from .tools import run, tool, yosys

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tb" / "trim_decoder_tb.sv"
TOP = "trim_decoder_tb"
MAPPING = ("rtl/trim_decoder.sv", "rtl/trim_decoder.tcl")
NETLIST = "build/decoder/trim_decoder_mapped.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

COUNTS = ("vectors", "failures", "reset_unknowns")
FIGURES = ("failures", "reset_unknowns")
MESSAGES = ("mismatch: ", "reset not zero: ")
END = "end of trim_decoder_tb"

# Every b, t and c with reset released and held, all inputs unknown, and each of the 14 bits unknown
# alone with every value of the other 13
VECTORS = 2 * 2 ** 14 + 1 + 14 * 2 ** 13


def parse(text):
    counts = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(MESSAGES):
            continue
        if ended:
            raise BenchError(f"output after the end of the testbench: {line!r}")
        if line == END:
            ended = True
            continue

        name, separator, value = line.partition(" = ")
        if not separator or name not in COUNTS:
            raise BenchError(f"unexpected line from the testbench: {line!r}")
        if name in counts:
            raise BenchError(f"{name} came back twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} {value!r} is not a count")
        counts[name] = int(value)

    if not ended:
        raise BenchError("the testbench did not reach its end")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError(f"the testbench gave no {', '.join(missing)}")
    if counts["vectors"] != VECTORS:
        raise BenchError(f"the testbench applied {counts['vectors']} vectors, not {VECTORS}")
    return counts


def combine(runs):
    if not runs:
        raise BenchError("no testbench runs to sum")
    return {name: sum(counts[name] for counts in runs.values()) for name in FIGURES}


def simulate(name, sources, folder):
    """Compiles the testbench with the given decoder sources and returns its counts."""
    folder = Path(folder).resolve()
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(program), str(TESTBENCH)]
    run(command + [str(Path(source).resolve()) for source in sources], f"iverilog ({name})", folder,
        folder / f"{name}_compile.log")
    text = run([tool("vvp"), "-n", str(program)], f"vvp ({name})", folder, folder / f"{name}.log")
    try:
        return parse(text)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def map_decoder(folder):
    # The mapping script reads and writes paths relative to its working folder, so it runs on
    # copies of the project's files inside the run folder and never sees the project's build/.
    work = folder / "map"
    shutil.rmtree(work, ignore_errors=True)
    for path in MAPPING:
        (work / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, work / path)
    (work / NETLIST).parent.mkdir(parents=True)

    yosys(["-q", "-l", "yosys.log", "-c", MAPPING[1]], work, work / "yosys_output.log")
    netlist = work / NETLIST
    if not netlist.is_file() or "sg13g2_" not in netlist.read_text():
        raise BenchError(f"yosys left no cell netlist at {netlist}")
    return netlist


def main():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder")
    cells = Path(setting("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [cells / name for name in CELL_MODELS]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no cell model at {model}")

    runs = {}
    runs["rtl"] = simulate("rtl", [ROOT / MAPPING[0]], folder)
    runs["netlist"] = simulate("netlist", [map_decoder(folder)] + models, folder)

    for name, counts in runs.items():
        for figure in FIGURES:
            print(f"{name}_{figure} = {counts[figure]}")
    for figure, value in combine(runs).items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")

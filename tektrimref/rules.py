import subprocess
import sys
from pathlib import Path

from .figures import BenchError, finite, setting

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("lu_b_um", "wide_space_errors")
BLOCKS = ("tektrim_array", "tektrim_bias", "tektrim_ctat", "tektrim_tc", "tektrim_tree")


def run(command, name):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def parse(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator or name not in FIGURES:
            raise BenchError(f"unexpected line from layout/rules.py: {line!r}")
        if name in values:
            raise BenchError(f"{name} came back twice")
        values[name] = finite(value, name)

    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"layout/rules.py gave no {', '.join(missing)}")
    if not values["wide_space_errors"].is_integer():
        raise BenchError(f"wide_space_errors {values['wide_space_errors']} is not a count")
    return values


def worse(measured):
    """The larger of each figure over the blocks' measurements."""
    measured = list(measured)
    if not measured:
        raise BenchError("no block was measured")
    return {name: max(values[name] for values in measured) for name in FIGURES}


def measure(folder, python, block):
    """Draw one block afresh into the run folder and measure its GDS."""
    # drawn here on every run, so a stale GDS cannot stand in for the script's own output
    gds = folder.resolve() / f"{block}.gds"
    gds.unlink(missing_ok=True)
    script = f"layout/{block}.py"
    run([sys.executable, script, str(gds)], script)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise BenchError(f"{script} left no GDS at {gds}")
    return parse(run([python, "layout/rules.py", str(gds)], f"layout/rules.py on {block}"))


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    python = setting("PYTHON_EXE")
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder")

    measured = {block: measure(folder, python, block) for block in BLOCKS}
    for block, values in measured.items():
        print(f"{block}: LU.b {values['lu_b_um']:.3f} um, {int(values['wide_space_errors'])} wide-metal errors")
    values = worse(measured.values())
    print(f"lu_b_um = {values['lu_b_um']:.3f}")
    print(f"wide_space_errors = {int(values['wide_space_errors'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"rules: {error}")

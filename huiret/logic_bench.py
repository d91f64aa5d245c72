# ==============================================================================
# logic_bench.py : Icarus logic and reset benches around the model
# ==============================================================================

import os
import pathlib
import re
import sys
import tempfile

from huiret import model_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl/trim_ctrl.sv", ROOT / "model/huiret.sv"]

# bench name: testbench and the figures it must print
BENCHES = {
    "logic": ("logic_tb", ("errors", "trim_cycles")),
    "reset": ("reset_tb", ("unknown_outputs",)),
}


class BenchError(RuntimeError):
    pass


def parse(text, names):
    """The named integer figures; a repeated or garbled one fails."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in figures or not re.fullmatch(r"\d+", match.group(2)):
            raise BenchError(f"garbled line '{line}'")
        figures[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("no " + " or ".join(missing) + " in the output")
    return figures


def simulate(bench, folder, root=ROOT):
    """Compiles the bench with the sequencer and the model under root, runs it
    in folder and returns its figures. The bench's own error lines stay in
    its run log, because signoff voids a run that prints one."""
    module, names = BENCHES[bench]
    sources = [root / path.relative_to(ROOT) for path in RTL] + [root / f"model/{module}.sv"]
    image = folder / f"{module}.vvp"
    try:
        model_run.execute(["iverilog", "-g2012", "-Wall", "-s", module, "-o", str(image)]
                          + [str(path) for path in sources], folder, f"{module}_compile")
        output = model_run.execute(["vvp", "-n", str(image)], folder, f"{module}_run")
    except model_run.ModelError as error:
        raise BenchError(f"{module}: {error}") from None
    return parse(output, names), output


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise BenchError("usage: python3 -m huiret.logic_bench logic|reset")
    if "SIGNOFF_DIR" in os.environ:
        figures, output = simulate(argv[0], pathlib.Path(os.environ["SIGNOFF_DIR"]))
    else:
        with tempfile.TemporaryDirectory() as folder:
            figures, output = simulate(argv[0], pathlib.Path(folder))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)

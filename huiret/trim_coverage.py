# ==============================================================================
# trim_coverage.py : residual offset of drawn amplifiers trimmed on the model
# ==============================================================================

import csv
import pathlib
import re
import sys

import numpy as np

from huiret import model_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/trim_ctrl.sv", ROOT / "model/huiret.sv", ROOT / "model/coverage_tb.sv"]
CORNERS = ROOT / "model/trim_coverage_corners.csv"

AMPLIFIERS = 10_000
SLICES = 8
SEED = 1
LIMIT_MV = 5.0
TIMEOUT_S = 600


class CoverageError(RuntimeError):
    pass


def corners():
    lines = [line for line in CORNERS.read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def trim(folder, corner, offsets):
    """Runs the coverage testbench on these offsets; returns the reach ends
    and each amplifier's code and residual."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "coverage_params.svh").write_text(
        f"localparam real DAC_STEP_MV  = {float(corner['dac_step_mv'])!r};\n"
        f"localparam real DAC_REACH_MV = {float(corner['dac_reach_mv'])!r};\n")
    np.savetxt(folder / "offsets.txt", offsets.reshape(-1, SLICES), fmt="%.6f")
    image = folder / "coverage_tb.vvp"
    try:
        model_run.execute(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "coverage_tb", "-o", str(image)]
                          + [str(path) for path in SOURCES], folder, "compile")
        text = model_run.execute(["vvp", "-n", str(image)], folder, "run", TIMEOUT_S)
    except model_run.ModelError as error:
        raise CoverageError(f"{folder.name}: {error}") from None
    if "error:" in text or not re.search(r"^done$", text, re.M):
        raise CoverageError(f"{folder.name}: the testbench did not finish cleanly, see run.log")

    ends = dict(re.findall(r"^(reach_low_mv|reach_high_mv) = (\S+)$", text, re.M))
    rows = re.findall(r"^amplifier (\S+) (\d+|x)(?: (\S+))?$", text, re.M)
    if len(ends) != 2 or len(rows) != len(offsets):
        raise CoverageError(f"{folder.name}: {len(rows)} amplifiers trimmed of {len(offsets)}")
    if any(code == "x" for _, code, _ in rows):
        raise CoverageError(f"{folder.name}: an unknown code")
    codes = np.array([int(code) for _, code, _ in rows])
    residuals = np.array([float(residual) for _, _, residual in rows])
    return float(ends["reach_low_mv"]), float(ends["reach_high_mv"]), codes, residuals


def main(argv):
    folder = pathlib.Path(argv[0] if argv else "build/trim_coverage").resolve()
    print(f"{'corner':<7}{'mean':>7}{'sigma':>7}{'step':>7}{'reach':>8}{'reach':>7}{'largest':>9}"
          f"{'residual':>10}{'largest':>9}{'over':>6}{'outside':>9}{'pinned':>8}")
    print(f"{'':<7}{'mV':>7}{'mV':>7}{'mV':>7}{'mV':>8}{'sigma':>7}{'offset':>9}{'sigma':>10}"
          f"{'resid.':>9}{'5 mV':>6}{'reach':>9}{'code':>8}")
    for index, corner in enumerate(corners()):
        generator = np.random.default_rng(SEED + index)
        offsets = generator.normal(float(corner["offset_mean_mv"]), float(corner["offset_sigma_mv"]), AMPLIFIERS)
        low, high, codes, residuals = trim(folder / corner["corner"], corner, offsets)

        # An offset outside the reach cannot be cancelled by any code.
        outside = (offsets + low > 0) | (offsets + high < 0)
        mean, sigma = float(corner["offset_mean_mv"]), float(corner["offset_sigma_mv"])
        margin = (min(high, -low) - abs(mean)) / sigma
        print(f"{corner['corner']:<7}{mean:>7.2f}{sigma:>7.2f}{float(corner['dac_step_mv']):>7.2f}{high:>8.2f}"
              f"{margin:>7.2f}{np.abs(offsets).max():>9.2f}"
              f"{residuals.std():>10.3f}{np.abs(residuals).max():>9.3f}"
              f"{int((np.abs(residuals) > LIMIT_MV).sum()):>6}{int(outside.sum()):>9}"
              f"{int(((codes == 0) | (codes == 31)).sum()):>8}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CoverageError, OSError) as error:
        print(f"trim_coverage: {error}", file=sys.stderr)
        sys.exit(1)

# ==============================================================================
# trim_bench.py : sense slice offset before and after the trim search
# ==============================================================================

import pathlib
import re
import sys

from . import offset, spice

# ------------------------------------------------------------------------------
# Bisection brackets (V)
# ------------------------------------------------------------------------------

SPAN     = 0.08         # untrimmed and trimmed offset
END_SPAN = 0.20         # offset at the end code, up to 16 steps away
MID      = 16

CODE = re.compile(r"^\s*(?:const\.)?code\s*=\s*(\S+)\s*$", re.M)


class TrimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(vdd):
    """Lines of a successive-approximation search on the slice, as in trim mode.

    Precharge and equalize are on, column 0 is selected and the half step is
    on. Each trial bit is set, the slice fired once, and the bit cleared when
    q = 1 at VDD / 2, MSB first from the mid code. The code is left in
    const.code.
    """
    lines = [
        "* trim search",
        "setplot const",
        "let dv = 0",
    ] + offset.set_dv(vdd) + [
        "alter vpre_n dc = 0",
        f"alter vhalf dc = {vdd}",
    ] + offset.set_code(vdd, MID, 1) + ["let code = 0"]
    for bit in range(4, -1, -1):
        lines += [f"alter vt{bit} dc = {vdd}"] + offset.firing(vdd, strict=False) + [
            "if decision gt 0.5",
            f"  alter vt{bit} dc = 0",
            "else",
            f"  let code = code + {1 << bit}",
            "end",
        ]
    return lines + [
        "print code",
        "alter vhalf dc = 0",
        f"alter vpre_n dc = {vdd}",
    ]


def control(vdd):
    lines = ["save q xsl.qb xsl.lp xsl.ln"]

    # offset at the mid code, half step off
    lines += offset.set_code(vdd, MID, 0) + offset.bisection("untrimmed", vdd, -SPAN, SPAN)

    # search, then offset at its code with the half step off
    lines += search(vdd) + offset.bisection("final", vdd, -SPAN, SPAN)

    # offset at the end code on the side that the untrimmed offset needs
    lines += ["setplot const", "if untrimmed_mv gt 0"]
    lines += ["  " + line for line in offset.set_code(vdd, 31, 0)]
    lines += ["else"]
    lines += ["  " + line for line in offset.set_code(vdd, 0, 0)]
    lines += ["end"] + offset.bisection("end", vdd, -END_SPAN, END_SPAN)
    return lines


def deck(vdd):
    drive = offset.root() / "benches/lib/drive.sp"
    return ("* sense slice trim: offset, search, trimmed offset and reach\n"
            + spice.header() + f".include {drive}\n" + offset.netlist(vdd)
            + "\n.control\n" + "\n".join(control(vdd)) + "\n.endc\n.end\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(text):
    """Figures from the log of one trim run, in mV, and the final code."""
    found = offset.read(text, ["untrimmed", "final", "end"])
    codes = CODE.findall(text)
    if not codes:
        raise TrimError("no code printed by the search")
    try:
        code = float(codes[-1])
    except ValueError:
        raise TrimError(f"garbled code: {codes[-1]!r}") from None
    if code != int(code) or not 0 <= code <= 31:
        raise TrimError(f"code {code} is not a 5-bit code")

    untrimmed = found["untrimmed"]
    reach = abs(untrimmed - found["end"])
    return {
        "untrimmed_mv":    abs(untrimmed),
        "offset_mv":       abs(found["final"]),
        "range_margin_mv": reach - abs(untrimmed),
        "code":            int(code),
    }


def main():
    corner = spice.corner()
    try:
        spice.run(deck(corner["vdd"]), "trim", expect=["untrimmed_mv", "final_mv", "end_mv"])
        text = (pathlib.Path(corner["dir"]) / "trim.log").read_text()
        values = figures(text)
    except (spice.SimulationError, offset.OffsetError, TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()

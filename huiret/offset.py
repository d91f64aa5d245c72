# ==============================================================================
# offset.py : input offset of one sense slice by bisection
# ==============================================================================

import pathlib
import re

from . import spice

# ------------------------------------------------------------------------------
# Firing timing (ns)
# ------------------------------------------------------------------------------

# The firing source (vfire) reaches sae through the bench driver. Every source
# is at DC before its edge, so a firing starts from its operating point with
# no settling time. The fire source falls at LONG_FALL, and a strict firing
# is read at STOP, 1.4 ns after its edge.
FIRE_RISE  = 0.05       # start of the 100 ps edge at the driver's input
STOP       = 1.45       # q of a strict firing is read here
WINDOW     = 0.03       # storage nodes are checked here, before sae rises
LONG_FALL  = 2.85       # end of a firing that need not be decided at STOP
RESOLUTION = 1e-4       # bisection ends when the bracket is this narrow (V)

# Near the balance point both detect inverters of the SR latch fire while lp
# and ln sag together, and q leaves mid-rail only after up to 1.5 ns at tt.

# A 20 ps step moved the decision point by several mV from run to run, so the
# step is held to 10 ps, where 5 ps and 2 ps give the same offset to 0.1 mV.
STEP = 10

# Nodes of the slice instance xsl that must sit at a rail when the window opens.
STORAGE = ["q", "xsl.qb", "xsl.lp", "xsl.ln"]

# A firing ends early once this pair has resolved and q has followed.
LATCH = ("xsl.lp", "xsl.ln")

DIGITAL = ["pre_n", "sel0_n", "sel1_n", "t0", "t1", "t2", "t3", "t4", "half"]

FIGURE = re.compile(r"^\s*(?:const\.)?(\w+)\s*=\s*(\S+)\s*$")

# ngspice goes on after these, with a stale or missing vector
SILENT = re.compile(r"(?i)(^\s*error|not available|no such vector|failed|invalid)")


class OffsetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bench netlist
# ------------------------------------------------------------------------------

def power(vdd):
    return [
        "* A fully off PMOS with all four terminals at VDD leaves its noise node",
        "* without a path in some samples, and ngspice stops on the singular",
        "* matrix, so every node gets 1 Tohm to ground. The direct Newton attempt",
        "* at each firing's operating point fails in every firing and can meet a",
        "* singular matrix on its way, so the solver goes to gmin stepping at once.",
        ".option rshunt=1e12 noopiter",
        "",
        "* supplies",
        f"vdd      vdd      0 {vdd}",
        "vss      vss      0 0",
    ]


def bitlines(vdd):
    """Bitline sources, about 100 ohm of rsil on each bitline."""
    return [
        "* bitlines through about 100 ohm of rsil each",
        f"vbl      bl_src   0 dc {vdd}",
        f"vblb     blb_src  0 dc {vdd}",
        f"vidle    idle_src 0 dc {vdd}",
        "xrbl0    bl_src   bl0  vss rsil w=0.5u l=7u",
        "xrblb0   blb_src  blb0 vss rsil w=0.5u l=7u",
        "xrbl1    idle_src bl1  vss rsil w=0.5u l=7u",
        "xrblb1   idle_src blb1 vss rsil w=0.5u l=7u",
    ]


def driven(name, level, node=None):
    """A DC source through the bench driver onto NODE (default: NAME)."""
    return [f"v{name:<8} {name}_src 0 dc {level}",
            f"xd{name:<7} {name}_src {node or name} vdd vss drive"]


def output_load(vdd):
    """q loaded with 5 fF and a buffer that drives another, q starting at 0."""
    return [
        "xcq      q vss cap_cmim w=1.8u l=1.8u",
        "xdq      q q_buf vdd vss drive",
        "xdq2     q_buf q_load vdd vss drive",
        f".ic v(q)=0 v(xsl.qb)={vdd}",
    ]


def netlist(vdd, code=16, half=0):
    """One slice with its bitlines driven through the kit's resistors.

    Column 0 is selected. The decision is q; every digital input comes from a
    source through the bench driver, so a control script can alter the source.
    """
    level = {"pre_n": vdd, "sel0_n": 0, "sel1_n": vdd, "half": vdd * half}
    for bit in range(5):
        level[f"t{bit}"] = vdd * ((code >> bit) & 1)

    lines = power(vdd) + [""] + bitlines(vdd) + ["", "* static inputs through the bench driver"]
    for name in DIGITAL:
        lines += driven(name, level[name])
    lines += [
        "",
        "* sense enable",
        f"vfire    fire_src 0 pwl({pulse(vdd, LONG_FALL)})",
        "xdfire   fire_src sae vdd vss drive",
        "",
        "* slice",
        "xsl      bl0 blb0 bl1 blb1 pre_n sel0_n sel1_n sae t0 t1 t2 t3 t4 half q vdd vss sense_slice",
    ] + output_load(vdd)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Control script pieces
# ------------------------------------------------------------------------------

def firing(vdd, storage=STORAGE, strict=True):
    """Lines that run one firing and leave const.decision at 1 for q = 1.

    A strict firing reads q at STOP and fails the run if q is between 10%
    and 90% of VDD. Else the firing goes on to LONG_FALL, because the
    controller holds the sense enable longer, and a q still undecided then
    leaves const.undecided at 1 and the decision taken at VDD / 2, as the
    controller's input bridge takes it. Where STORAGE holds the latch pair,
    the transient stops as soon as the pair has resolved to the rails and q
    has followed, because q can no longer change before the read.
    """
    end = STOP if strict else LONG_FALL
    lines = resolved(vdd, storage, end) + [f"tran {STEP}p {end}n", "delete all"] \
        + check(vdd, storage) + read_q(vdd)
    if not strict:
        return lines
    return lines + [
        "if undecided gt 0.5",
        "  echo error: q between 10% and 90% of VDD when read",
        "  quit",
        "end",
    ]


def resolved(vdd, storage, end):
    """Stops of a firing's transient, ending at END ns, once the latch pair
    has resolved.

    A stop met on the transient's last point stays pending in ngspice and
    pauses the next transient at its start, so no stop is armed there.
    """
    if not all(node in storage for node in LATCH):
        return []
    low, high = f"{0.1 * vdd:.4g}", f"{0.9 * vdd:.4g}"
    first, second = LATCH
    before = f"when time < {end - 0.001:.3f}n"
    return [
        f"stop when v({first}) < {low} when v({second}) > {high} when v(q) > {high} {before}",
        f"stop when v({second}) < {low} when v({first}) > {high} when v(q) < {low} {before}",
    ]


def pulse(vdd, fall):
    """Points of the firing source, rising at FIRE_RISE, falling at FALL."""
    return f"0 0 {FIRE_RISE}n 0 {FIRE_RISE + 0.1:.2f}n {vdd} {fall}n {vdd} {fall + 0.1:.2f}n 0"


def check(vdd, storage):
    """Lines that fail the run where a storage node is mid-rail at the window."""
    low, high = 0.1 * vdd, 0.9 * vdd
    lines = []
    for node in storage:
        name = "w_" + re.sub(r"\W", "_", node)
        lines += [
            f"meas tran {name} find v({node}) at={WINDOW}n",
            f"if {name} gt {low}",
            f"  if {name} lt {high}",
            f"    echo error: {node} between 10% and 90% of VDD when the window opens",
            "    quit",
            "  end",
            "end",
        ]
    return lines


def read_q(vdd):
    """Lines that read q at the end of the firing into const.decision."""
    low, high = 0.1 * vdd, 0.9 * vdd
    return [
        "let qend = v(q)[length(v(q)) - 1]",
        "set qend = \"$&qend\"",
        "destroy $curplot",
        "setplot const",
        f"let decision = $qend gt {vdd / 2}",
        f"let undecided = ($qend gt {low}) and ($qend lt {high})",
    ]


def set_dv(vdd):
    """Lines that lower one bitline source by |dv|: blb for dv > 0, bl otherwise."""
    return [
        "if dv gt 0",
        f"  alter vbl dc = {vdd}",
        f"  let level = {vdd} - dv",
        "  alter vblb dc = level",
        "else",
        f"  let level = {vdd} + dv",
        "  alter vbl dc = level",
        f"  alter vblb dc = {vdd}",
        "end",
    ]


def bisection(label, vdd, low, high, resolution=RESOLUTION, fire=firing, ends=True, first=None):
    """Lines that bisect dv between low and high (V) and print LABEL_mv.

    With ends, the decision must be q = 0 at low and q = 1 at high, else the
    run fails, so a dead or inverted latch never converges to a bracket end;
    without, the caller rejects a result at a bracket end. A firing that
    leaves q undecided is at the balance point itself, so the bisection ends
    there. With FIRST, a (low, high) pair inside the bracket, the bisection
    starts there and goes on over the whole bracket only if it ends within
    one resolution of FIRST's ends.
    """
    lines = [f"* bisection {label}", "setplot const"]
    for end, want in ((low, 0), (high, 1)) if ends else ():
        lines += [f"let dv = {end}"] + set_dv(vdd) + fire(vdd) + [
            f"if decision ne {want}",
            f"  echo error: {label} decision at dv = {end} V is not q = {want}",
            "  quit",
            "end",
        ]

    # a bracket is done once no wider than the resolution, to a part in 1e6,
    # so that a power-of-two bracket needs no extra firing for rounding
    halve = [f"while hi - lo gt {resolution * (1 + 1e-6):.9g}", "  let dv = (lo + hi) / 2"]
    halve += ["  " + line for line in set_dv(vdd) + fire(vdd, strict=False)]
    halve += [
        "  if undecided gt 0.5",
        "    let lo = dv",
        "    let hi = dv",
        "  else",
        "    if decision gt 0.5",
        "      let hi = dv",
        "    else",
        "      let lo = dv",
        "    end",
        "  end",
        "end",
    ]
    if first is None:
        lines += [f"let lo = {low}", f"let hi = {high}"] + halve
    else:
        near_low, near_high = first
        lines += [f"let lo = {near_low}", f"let hi = {near_high}"] + halve + [
            "let middle = (lo + hi) / 2",
            f"if (middle lt {near_low + resolution:.9g}) or (middle gt {near_high - resolution:.9g})",
            f"  let lo = {low}",
            f"  let hi = {high}",
        ] + ["  " + line for line in halve] + ["end"]
    lines += [
        f"let {label}_mv = 500 * (lo + hi)",
        f"print {label}_mv",
    ]
    return lines


def set_code(vdd, code, half):
    """Lines that set the trim code and the half-step input sources."""
    lines = [f"alter vt{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    return lines + [f"alter vhalf dc = {vdd * half}"]


# ------------------------------------------------------------------------------
# Reading the log
# ------------------------------------------------------------------------------

def read(text, labels):
    """Return {label: mV} from an ngspice log; a missing or garbled value raises."""
    if not text or not text.strip():
        raise OffsetError("empty ngspice output")
    for line in text.splitlines():
        if SILENT.search(line):
            raise OffsetError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).endswith("_mv"):
            found[match.group(1)[:-3]] = match.group(2)
    values = {}
    for label in labels:
        if label not in found:
            raise OffsetError(f"no offset printed for {label}")
        try:
            values[label] = float(found[label])
        except ValueError:
            raise OffsetError(f"garbled offset for {label}: {found[label]!r}") from None
        if values[label] != values[label]:
            raise OffsetError(f"offset for {label} is not a number")
    return values


# ------------------------------------------------------------------------------
# Offset at one code
# ------------------------------------------------------------------------------

def root():
    return pathlib.Path(__file__).resolve().parent.parent


def deck(vdd, code=16, half=0, span=0.1):
    drive = root() / "benches/lib/drive.sp"
    control = ["save q xsl.qb xsl.lp xsl.ln"] + set_code(vdd, code, half) \
        + bisection("offset", vdd, -span, span)
    return ("* sense slice offset by bisection\n" + spice.header() + f".include {drive}\n"
            + netlist(vdd, code, half) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def main():
    found = spice.corner()
    spice.run(deck(found["vdd"]), "offset", expect=["offset_mv"])
    log = (pathlib.Path(found["dir"]) / "offset.log").read_text()
    print(f"offset_mv = {read(log, ['offset'])['offset']:.2f}")


if __name__ == "__main__":
    main()

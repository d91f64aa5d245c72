# ==============================================================================
# test_trim_ctrl.py : trim sequencer against comparator stand-ins in Icarus
# ==============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

from huiret import rw_post

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl/trim_ctrl.sv"
WRAPPER = ROOT / "rtl/trim_ctrl_cosim.sv"

SLICES = 8
BITS = 5
MID = 1 << (BITS - 1)
DONE_LIMIT = 42
HOLD_CYCLES = 100


# ------------------------------------------------------------------------------
# Reference search
# ------------------------------------------------------------------------------

def expected_code(offset, flips=()):
    """Successive approximation with a majority of three decisions; q is 1
    when offset + code - 16 (in DAC steps) is above zero, and each firing
    numbered in flips gives the opposite decision."""
    code, firing = MID, 0
    for k in reversed(range(BITS)):
        votes = 0
        for _ in range(3):
            firing += 1
            votes += (offset + code - MID > 0) != (firing in flips)
        if votes >= 2:
            code &= ~(1 << k)
        if k:
            code |= 1 << (k - 1)
    return code


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# Clock and trim store of both benches: a row follows td while its write line
# is high.
STORE = """  always #5 clk = ~clk;

  logic [4:0] code [8];

  always @(tw or td)
    for (int k = 0; k < 5; k++)
      if (tw[k] === 1'b1)
        for (int s = 0; s < 8; s++)
          code[s][k] = td[s];
"""

BENCH = """
`timescale 1ns/1ps

module bench;

  localparam int RUNS = {runs};

  real         offset [RUNS][8] = '{{{offsets}}};
  int          start_code [8]   = '{{{start}}};
  logic [15:0] flip [8]         = '{{{flips}}};
  logic [7:0]  blind            = 8'h{blind:02x};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] q = 'x;
  wire  [4:0] tw;
  wire  [7:0] td;
  wire        fire, done;

  trim_ctrl dut (.*);

{store}
  // Comparators, answering shortly after the clock falls with fire high,
  // as the amplifier evaluates in the low half of each firing cycle.
  int run = 0;
  int firing = 0;
  bit settled = 0;

  always @(negedge clk) if (fire === 1'b1) begin
    firing++;
    #0.3;
    for (int s = 0; s < 8; s++)
      if ($isunknown(code[s]) || blind[s])
        q[s] = 1'bx;
      else
        q[s] = ((offset[run][s] + code[s] - 16.0) > 0.0) ^ (run == 0 && firing < 16 && flip[s][firing]);
  end

  // checks on the values of each cycle, taken mid-cycle from the first reset
  int errors = 0;
  int cycles = 0;
  int gated_edges = 0;
  bit checking = 0;
  logic [4:0] tw_last;
  logic [7:0] td_last;
  logic       fire_last;
  logic [15:0] held;

  always @(posedge dut.gated_clk)
    if (settled) gated_edges++;

  always @(posedge clk)
    if (rst_n && !done) cycles++;

  // Icarus's $isunknown misreads a concatenation, so the reduction is used.
  always @(negedge clk) begin
    if (checking) begin
      if ((^{{tw, td, fire, done}}) === 1'bx) begin
        $display("error: unknown output at %0t", $time);
        errors++;
      end
      // Reset sets td and raises tw[4] at once. That write lasts past the
      // release, so the cycles under reset are exempt.
      if (rst_n && td !== td_last && (tw_last !== 5'b0 || tw !== 5'b0)) begin
        $display("error: td changed beside a write at %0t", $time);
        errors++;
      end
      if ((fire === 1'b1 || fire_last === 1'b1) && tw !== 5'b0) begin
        $display("error: write during a firing at %0t", $time);
        errors++;
      end
      if (settled && {{tw, td, fire, done}} !== held) begin
        $display("error: output changed after done at %0t", $time);
        errors++;
      end
    end
    checking  = checking || !rst_n;
    tw_last   = tw;
    td_last   = td;
    fire_last = fire;
  end

  initial begin
    for (int s = 0; s < 8; s++)
      code[s] = (start_code[s] < 0) ? 5'bx : start_code[s][4:0];
    for (run = 0; run < RUNS; run++) begin
      #2 rst_n = 1'b0;
      settled = 0;
      cycles = 0;
      repeat (3) @(posedge clk);
      #7 rst_n = 1'b1;
      fork
        @(posedge done);
        repeat (200) @(posedge clk);
      join_any
      disable fork;
      #1;
      if (done !== 1'b1) begin
        $display("error: no done");
        errors++;
      end
      $display("cycles = %0d", cycles);
      @(negedge clk);
      held = {{tw, td, fire, done}};
      settled = 1;
      repeat ({hold}) begin
        @(negedge clk) q = $urandom;
        #2 q = $urandom;
      end
      for (int s = 0; s < 8; s++)
        if ($isunknown(code[s]))
          $display("code %0d = x", s);
        else
          $display("code %0d = %0d", s, code[s]);
    end
    $display("gated_edges = %0d", gated_edges);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
"""


class BenchError(RuntimeError):
    pass


def parse(text, runs):
    """Cycle counts and codes of each run, the clock edges seen after done,
    and the error count, from the bench's output."""
    lines = [line for line in text.splitlines() if " = " in line]
    result = {"cycles": [], "codes": [], "gated_edges": None, "errors": None}
    for line in lines:
        match = re.fullmatch(r"(cycles|gated_edges|errors) = (\d+)|code (\d) = (\d+|x)", line.strip())
        if not match:
            raise BenchError(f"garbled line '{line}'")
        if match.group(1) == "cycles":
            result["cycles"].append(int(match.group(2)))
            result["codes"].append({})
        elif match.group(1):
            result[match.group(1)] = int(match.group(2))
        elif not result["codes"]:
            raise BenchError(f"code before any cycle count: '{line}'")
        else:
            value = match.group(4)
            result["codes"][-1][int(match.group(3))] = None if value == "x" else int(value)
    if result["errors"] is None or result["gated_edges"] is None:
        raise BenchError("no error count or gated-edge count")
    if len(result["cycles"]) != runs or any(sorted(codes) != list(range(SLICES)) for codes in result["codes"]):
        raise BenchError(f"expected {runs} runs of {SLICES} codes")
    return result


def simulate(folder, offsets, start=None, flips=None, blind=0):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    start = start if start is not None else [-1] * SLICES
    flips = flips or {}
    masks = [sum(1 << firing for firing in flips.get(s, ())) for s in range(SLICES)]
    text = BENCH.format(
        runs=len(offsets),
        offsets=", ".join("'{" + ", ".join(f"{value:.3f}" for value in run) + "}" for run in offsets),
        start=", ".join(str(value) for value in start),
        flips=", ".join(f"16'h{mask:04x}" for mask in masks),
        blind=blind,
        hold=HOLD_CYCLES,
        store=STORE)
    source = folder / "bench.sv"
    source.write_text(text)
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CONTROLLER), str(source)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=60)
    return parse(run.stdout, len(offsets)), run.stdout


def assert_clean(result, output):
    assert result["errors"] == 0, output
    assert result["gated_edges"] == 0
    assert all(cycles <= DONE_LIMIT for cycles in result["cycles"]), result["cycles"]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

SPREAD = [-15.3, -7.2, -0.2, 0.3, 4.7, 9.9, 12.6, 15.4]
ENDS = [-40.0, -15.0, -14.5, 15.9, 16.0, 40.0, -16.0, 15.0]
TIES = [0.0, 1.0, -1.0, 8.0, -8.0, 3.0, -12.0, 7.0]


@pytest.mark.parametrize("offsets", [SPREAD, ENDS, TIES], ids=["spread", "ends", "ties"])
def test_codes_from_unknown_store(tmp_path, offsets):
    result, output = simulate(tmp_path, [offsets])
    assert_clean(result, output)
    assert result["codes"][0] == {s: expected_code(o) for s, o in enumerate(offsets)}


def test_ends_of_range_pin():
    assert [expected_code(o) for o in ENDS[:6]] == [31, 31, 30, 0, 0, 0]


def test_store_starting_at_01111(tmp_path):
    result, output = simulate(tmp_path, [SPREAD], start=[0b01111] * SLICES)
    assert_clean(result, output)
    assert result["codes"][0] == {s: expected_code(o) for s, o in enumerate(SPREAD)}


def test_second_trim_from_previous_code(tmp_path):
    second = list(reversed(SPREAD))
    result, output = simulate(tmp_path, [SPREAD, second])
    assert_clean(result, output)
    assert result["codes"][1] == {s: expected_code(o) for s, o in enumerate(second)}
    assert result["cycles"][0] == result["cycles"][1]


def test_majority_of_three(tmp_path):
    # one wrong decision of three is outvoted, two are not
    offsets = [-5.5] * SLICES
    flips = {0: (1,), 1: (2,), 2: (3,), 3: (1, 2), 4: (2, 3), 5: (1, 3), 6: (7, 9), 7: (13,)}
    result, output = simulate(tmp_path, [offsets], flips=flips)
    assert_clean(result, output)
    wanted = {s: expected_code(o, flips[s]) for s, o in enumerate(offsets)}
    assert result["codes"][0] == wanted
    assert [wanted[s] for s in range(3)] == [21] * 3
    assert [wanted[s] for s in range(3, 6)] == [15] * 3


def test_cycle_count(tmp_path):
    result, output = simulate(tmp_path, [SPREAD])
    assert result["cycles"] == [DONE_LIMIT]


# ------------------------------------------------------------------------------
# Faults that the bench must see
# ------------------------------------------------------------------------------

def test_unknown_decision_is_caught(tmp_path):
    result, _ = simulate(tmp_path, [SPREAD], blind=0b00001000)
    assert result["errors"] > 0
    assert result["codes"][0][3] is None


@pytest.mark.parametrize("text", [
    "",
    "cycles = 52\ncode 0 = 16\n",
    "cycles = 52\n" + "".join(f"code {s} = 16\n" for s in range(8)) + "gated_edges = 0\nerrors = 1O\n",
    "cycles = 52\n" + "".join(f"code {s} = 16\n" for s in range(8)) + "errors = 0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(BenchError):
        parse(text, 1)


# ------------------------------------------------------------------------------
# Cosimulation wrapper
# ------------------------------------------------------------------------------

WRAPPED = """
`timescale 1ns/1ps

module wrapped;

  real offset [8] = '{{{offsets}}};
  logic [7:0] blind = 8'h{blind:02x};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] q = '0;
  wire [14:0] out;

  trim_ctrl_cosim dut (.in({{q, rst_n, clk}}), .out(out));

  wire [4:0] tw   = out[4:0];
  wire [7:0] td   = out[12:5];
  wire       fire = out[13];
  wire       done = out[14];

{store}
  always @(negedge clk) if (fire === 1'b1) begin
    #0.3;
    for (int s = 0; s < 8; s++)
      q[s] = blind[s] ? 1'bx : ((offset[s] + code[s] - 16.0) > 0.0);
  end

  initial begin
    #2 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (80) @(posedge clk);
    $finish;
  end

endmodule
"""


def cosimulate(folder, offsets, blind=0):
    source = folder / "wrapped.sv"
    source.write_text(WRAPPED.format(offsets=", ".join(f"{value:.3f}" for value in offsets), blind=blind, store=STORE))
    image = folder / "wrapped.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CONTROLLER), str(WRAPPER), str(source)],
                   check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, cwd=folder, timeout=60)
    log = folder / "trim_codes.txt"
    cycle = re.search(r"^done_cycle (\d+)$", log.read_text(), re.M)
    return rw_post.meant_codes(log), int(cycle.group(1)) if cycle else None


def test_wrapper_logs_meant_codes(tmp_path):
    codes, cycle = cosimulate(tmp_path, SPREAD)
    assert codes == [expected_code(o) for o in SPREAD]
    assert cycle == DONE_LIMIT


def test_wrapper_logs_unknown_code(tmp_path):
    codes, _ = cosimulate(tmp_path, SPREAD, blind=0b10000000)
    assert codes[7] is None
    assert codes[:7] == [expected_code(o) for o in SPREAD[:7]]

// ==============================================================================
// huiret.sv : real-number model of the huiret macro
// ==============================================================================

`timescale 1ns/1fs

// Icarus Verilog 13 does not take an unpacked real array as a parameter, so
// the eight untrimmed offsets are scalars OFFSET0_MV to OFFSET7_MV. The
// defaults are round values near the typical corner, not measurements.
module huiret #(
  parameter real VDD_V        = 1.20,
  parameter real I_CELL_UA    = 25.0,
  parameter real C_BL_FF      = 70.0,
  parameter real T_WL_NS      = 0.55,
  parameter real T_SAE_NS     = 1.05,
  parameter real T_0_NS       = 0.12,
  parameter real TAU_NS       = 0.03,
  parameter real T_OUT_NS     = 0.20,
  parameter real DAC_STEP_MV  = 3.5,
  parameter real DAC_REACH_MV = 50.0,
  parameter real OFFSET0_MV   = 0.0,
  parameter real OFFSET1_MV   = 0.0,
  parameter real OFFSET2_MV   = 0.0,
  parameter real OFFSET3_MV   = 0.0,
  parameter real OFFSET4_MV   = 0.0,
  parameter real OFFSET5_MV   = 0.0,
  parameter real OFFSET6_MV   = 0.0,
  parameter real OFFSET7_MV   = 0.0
) (
  input  logic       clk, rst_n, en, we,
  input  logic [4:0] addr,
  input  logic [7:0] din,
  output logic [7:0] dout,
  output logic       ready
);

  // Every sense delay is computed, so Verilator cannot prove it non-zero.
  /* verilator lint_off ZERODLY */

  // ----------------------------------------------------------------------------
  // Read equations
  // ----------------------------------------------------------------------------

  // The split is zero if the sense enable comes before the word line.
  localparam real SPLIT_MV = (T_SAE_NS > T_WL_NS) ? 1000.0 * I_CELL_UA * (T_SAE_NS - T_WL_NS) / C_BL_FF : 0.0;

  // An input under 1 uV resolves as 1 uV, so a tie ends after about
  // 13 tau instead of never. Its decision is 0, as for any input that is not
  // above zero.
  localparam real FLOOR_V = 1.0e-6;

  function automatic real resolve_ns(input real input_mv);
    real magnitude_v;
    magnitude_v = ((input_mv < 0.0) ? -input_mv : input_mv) / 1000.0;
    if (magnitude_v < FLOOR_V)
      magnitude_v = FLOOR_V;
    return T_0_NS + TAU_NS * $ln(VDD_V / 2.0 / magnitude_v);
  endfunction

  // ----------------------------------------------------------------------------
  // Trim DAC
  // ----------------------------------------------------------------------------

  // Bits 3 to 0 weigh 1, 2, 4 and 8 units, bit 4 weighs the mid-code step
  // plus 15 units, and the shift is centred between codes 15 and 16. The half
  // step (half a unit) is on while the ready latch is clear and lowers the
  // shift, so that the search decides at the middle of each code.
  localparam real UNIT_MV   = 2.0 * DAC_REACH_MV / 31.0;
  localparam real CENTRE_MV = 15.0 * UNIT_MV + DAC_STEP_MV / 2.0;

  function automatic real shift_mv(input logic [4:0] code, input logic half);
    return UNIT_MV * real'(code[3:0])
           + (code[4] ? DAC_STEP_MV + 15.0 * UNIT_MV : 0.0)
           - CENTRE_MV
           - (half ? UNIT_MV / 2.0 : 0.0);
  endfunction

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  logic [7:0] q;
  logic [4:0] tw;
  logic [7:0] td;
  logic       fire;
  logic       done;

  trim_ctrl controller (
    .clk   (clk),
    .rst_n (rst_n),
    .q     (q),
    .tw    (tw),
    .td    (td),
    .fire  (fire),
    .done  (done)
  );

  // ----------------------------------------------------------------------------
  // Ready latch and its gates
  // ----------------------------------------------------------------------------

  // The latch is a DICE cell with no power-up state. Its data is done gated
  // by the reset, and only the reset clears it.
  logic ready_latch;
  logic ready_sampled;
  logic trim_mode;
  logic [4:0] tw_gated;
  logic fire_gated;

  initial
    ready_latch = 1'bx;

  always_latch
    if (rst_n === 1'b0)
      ready_latch = 1'b0;
    else if (rst_n === 1'b1 && done === 1'b1)
      ready_latch = 1'b1;

  assign trim_mode  = !ready_latch;
  assign tw_gated   = tw & {5{trim_mode}};
  assign fire_gated = fire & trim_mode;

  // ready sampled on the falling edge
  always @(negedge clk or negedge rst_n)
    if (!rst_n)
      ready_sampled <= 1'b0;
    else
      ready_sampled <= ready_latch;

  assign ready = ready_sampled;

  // ----------------------------------------------------------------------------
  // Trim store
  // ----------------------------------------------------------------------------

  // Five DICE latches a slice, starting unknown. Row k follows td while its
  // gated write line is high, and an unknown write line leaves the row
  // unknown.
  logic [4:0] code [8];

  initial
    for (int slice = 0; slice < 8; slice++)
      code[slice] = 'x;

  always_latch
    for (int k = 0; k < 5; k++)
      if (tw_gated[k] !== 1'b0)
        for (int slice = 0; slice < 8; slice++)
          code[slice][k] = (tw_gated[k] === 1'b1) ? td[slice] : 1'bx;

  // ----------------------------------------------------------------------------
  // Array and access
  // ----------------------------------------------------------------------------

  logic [7:0] word [32];
  logic       access;

  initial
    for (int index = 0; index < 32; index++)
      word[index] = 'x;

  // The register clock runs once ready has been sampled, so an access before
  // ready is ignored.
  assign access = (ready_sampled === 1'b1) && (en === 1'b1);

  always @(posedge clk)
    if (access && we === 1'b1)
      word[addr] <= din;

  // ----------------------------------------------------------------------------
  // Sense amplifiers and output buffers
  // ----------------------------------------------------------------------------

  // Hierarchical writes to offset_mv change an amplifier between trims.
  real offset_mv [8] = '{OFFSET0_MV, OFFSET1_MV, OFFSET2_MV, OFFSET3_MV,
                         OFFSET4_MV, OFFSET5_MV, OFFSET6_MV, OFFSET7_MV};

  initial begin
    q    = 'x;
    dout = 'x;
  end

  // In trim mode the inputs are shorted and the amplifier fires in the low
  // half of the clock, so it decides on its offset and shift alone. In a read
  // the stored bit adds or removes the split at the sense enable.
  for (genvar slice = 0; slice < 8; slice++) begin : sense
    always @(negedge clk)
      if (fire_gated === 1'b1) begin : firing
        real  input_mv, delay_ns;
        logic decision;

        input_mv = offset_mv[slice] + shift_mv(code[slice], trim_mode);
        decision = $isunknown(code[slice]) ? 1'bx : (input_mv > 0.0);
        delay_ns = resolve_ns(input_mv);
        q[slice]    <= #(delay_ns) decision;
        dout[slice] <= #(delay_ns + T_OUT_NS) decision;
      end

    always @(posedge clk)
      if (access && we === 1'b0) begin : reading
        real  input_mv, delay_ns;
        logic decision, stored;

        stored   = word[addr][slice];
        input_mv = offset_mv[slice] + shift_mv(code[slice], trim_mode) + (stored ? SPLIT_MV : -SPLIT_MV);
        decision = ($isunknown(code[slice]) || $isunknown(stored)) ? 1'bx : (input_mv > 0.0);
        delay_ns = T_SAE_NS + resolve_ns(input_mv);
        q[slice]    <= #(delay_ns) decision;
        dout[slice] <= #(delay_ns + T_OUT_NS) decision;
      end
  end

endmodule

// ==============================================================================
// trim_ctrl.sv : power-up offset trim sequencer
// ==============================================================================

`timescale 1ns/1ps

module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] q,
  output logic [4:0] tw,
  output logic [7:0] td,
  output logic       fire,
  output logic       done
);

  // ----------------------------------------------------------------------------
  // Clock gate
  // ----------------------------------------------------------------------------

  logic gated_clk;

  trim_clock_gate clock_gate (
    .clk       (clk),
    .enable    (!done),
    .gated_clk (gated_clk)
  );

  // ----------------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------------

  // A trim bit takes seven steps and eight cycles. Step 2 waits one cycle
  // with fire low, then fire stays high through steps 2 to 4, one firing a
  // cycle, and the timing block lets the amplifier evaluate in each cycle's
  // low half. Step 5 writes the decision into row k, step 0 sets the trial
  // data and step 1 writes the trial row k-1, which ends as fire rises. Bit
  // count 0 is the start, which writes the mid code, and counts 1 to 5 are
  // bits 4 to 0.
  localparam logic [2:0] TRIAL_DATA  = 3'd0;
  localparam logic [2:0] TRIAL_WRITE = 3'd1;
  localparam logic [2:0] FIRST       = 3'd2;
  localparam logic [2:0] SECOND      = 3'd3;
  localparam logic [2:0] THIRD       = 3'd4;
  localparam logic [2:0] WRITE       = 3'd5;
  localparam logic [2:0] WRITE_END   = 3'd6;

  logic       armed;
  logic [2:0] step;
  logic [2:0] bit_count;
  logic [7:0] vote;

  logic       start, waiting, last;
  logic       clear, collect, judge, refill, opening;
  logic [4:0] row, trial_row;

  assign start     = (bit_count == 3'd0);
  assign last      = (bit_count == 3'd5);
  assign waiting   = start && tw[4];
  assign row       = 5'(6'b100000 >> bit_count);
  assign trial_row = start ? 5'b01111 : (row >> 1);

  assign clear     = fire && (step == FIRST);
  assign collect   = fire && (step == FIRST || step == SECOND);
  assign judge     = fire && (step == SECOND || step == THIRD);
  assign refill    = (fire && step == FIRST) || (step == TRIAL_DATA && !start);
  assign opening   = start && !tw[4];

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  // Reset writes row 4 with ones. Its write line is the second stage of the
  // reset synchroniser, so the sequence starts on the edge after it falls.
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      armed     <= 1'b0;
      step      <= TRIAL_DATA;
      bit_count <= 3'd0;
      vote      <= '0;
      tw        <= 5'b10000;
      td        <= '1;
      fire      <= 1'b0;
      done      <= 1'b0;
    end else begin
      armed <= 1'b1;

      // step and bit
      if (step == FIRST && !fire)
        fire <= 1'b1;
      else begin
        fire <= (step == FIRST) || (step == SECOND);
        if (!waiting)
          step <= (step == WRITE_END) ? TRIAL_DATA : step + 3'd1;
        if (step == TRIAL_WRITE)
          bit_count <= bit_count + 3'd1;
      end

      // Majority of three decisions, built up in vote and td: after the
      // second firing vote holds a | b and td holds ~(a & b), after the
      // third td holds the inverted majority.
      vote <= (vote & ~{8{clear}}) | (q & {8{collect}});
      td   <= {8{refill}} | (td & ~(q & vote & {8{judge}}) & ~{8{opening}});

      // write lines
      case (step)
        TRIAL_DATA:  tw <= start ? {!armed, 4'b0000} : '0;
        TRIAL_WRITE: tw <= trial_row;
        WRITE:       tw <= row;
        default:     tw <= '0;
      endcase

      if (step == WRITE_END && last)
        done <= 1'b1;
    end

endmodule

// ==============================================================================
// Clock gate cell
// ==============================================================================

// Synthesis takes the kit's latch-based gate, so that timing sees its
// clock-gating check. Simulation keeps the same latch and AND.
module trim_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 kit_cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic latched;

  always_latch
    if (!clk) latched = enable;

  assign gated_clk = clk & latched;
`endif

endmodule

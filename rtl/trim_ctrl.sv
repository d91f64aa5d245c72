// ==============================================================================
// trim_ctrl.sv : power-up offset trim sequencer with voted trim registers
// ==============================================================================

`timescale 1ns/1ps

module trim_ctrl #(
  parameter int AMPS = 8,
  parameter int BITS = 5
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [AMPS-1:0]      q,
  output logic [AMPS*BITS-1:0] trim,
  output logic                 half,
  output logic                 fire,
  output logic                 ready
);

  localparam int CODE = AMPS * BITS;
  localparam logic [BITS-1:0] MID = 1'b1 << (BITS - 1);

  // ----------------------------------------------------------------------------
  // Voted registers
  // ----------------------------------------------------------------------------

  // The trim codes, half and ready are what the macro keeps after the search,
  // so they are held three times and voted. The sequencer below is frozen once
  // ready is set and is not triplicated.
  typedef struct packed {
    logic [CODE-1:0] code;
    logic            half;
    logic            ready;
  } kept_t;

  localparam int KEPT = $bits(kept_t);
  localparam logic [KEPT-1:0] KEPT_RESET = {{AMPS{MID}}, 1'b1, 1'b0};

  (* keep *) logic [KEPT-1:0] copy_0;
  (* keep *) logic [KEPT-1:0] copy_1;
  (* keep *) logic [KEPT-1:0] copy_2;
  kept_t now, next;

  assign now = kept_t'((copy_0 & copy_1) | (copy_1 & copy_2) | (copy_0 & copy_2));

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  logic [1:0]      arm;      // reset release synchroniser
  logic [2:0]      phase;
  logic [2:0]      bit_idx;  // trial bit of the search
  logic [AMPS-1:0] vote_a, vote_b;
  logic            fire_reg;

  logic            running;
  logic [AMPS-1:0] too_high;
  logic [2:0]      lower_idx;
  logic [CODE-1:0] code_next;

  assign running   = arm[1] && !now.ready;
  assign too_high  = (vote_a & vote_b) | (vote_b & q) | (vote_a & q);
  assign lower_idx = bit_idx - 3'd1;

  // decision of the trial bit, then the next trial bit
  always_comb begin
    code_next = now.code;
    for (int amp = 0; amp < AMPS; amp++) begin
      if (too_high[amp])
        code_next[amp*BITS + bit_idx] = 1'b0;
      if (bit_idx != 3'd0)
        code_next[amp*BITS + lower_idx] = 1'b1;
    end
  end

  always_comb begin
    next = now;
    if (running && phase == 3'd5) begin
      next.code = code_next;
      if (bit_idx == 3'd0) begin
        next.half  = 1'b0;
        next.ready = 1'b1;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Clock gate and scrub
  // ----------------------------------------------------------------------------

  // After ready the registers are clocked one cycle in sixteen, which rewrites
  // every copy from the vote, so upsets cannot pile up under the gated clock.
  logic [3:0] scrub_count;
  logic       gate_open, gate_latch, gated_clk;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) scrub_count <= '0;
    else        scrub_count <= scrub_count + 4'd1;

  assign gate_open = !now.ready || (scrub_count == 4'd0);

  always_latch
    if (!clk) gate_latch = gate_open;

  assign gated_clk = clk & gate_latch;

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      copy_0 <= KEPT_RESET;
      copy_1 <= KEPT_RESET;
      copy_2 <= KEPT_RESET;
    end else begin
      copy_0 <= next;
      copy_1 <= next;
      copy_2 <= next;
    end

  // phase 0 settles the first trial code; 1, 3 and 5 evaluate, 2, 4 and 6
  // reset the latches, and the third vote is taken straight from q
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      arm      <= '0;
      phase    <= '0;
      bit_idx  <= 3'(BITS - 1);
      vote_a   <= '0;
      vote_b   <= '0;
      fire_reg <= 1'b0;
    end else begin
      arm <= {arm[0], 1'b1};
      if (running) begin
        phase    <= (phase == 3'd6) ? 3'd1 : phase + 3'd1;
        fire_reg <= !phase[0];
        if (phase == 3'd1) vote_a <= q;
        if (phase == 3'd3) vote_b <= q;
        if (phase == 3'd5 && bit_idx != 3'd0) bit_idx <= lower_idx;
      end else begin
        fire_reg <= 1'b0;
      end
    end

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  assign trim  = now.code;
  assign half  = now.half;
  assign fire  = fire_reg;
  assign ready = now.ready;

endmodule

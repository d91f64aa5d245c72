// ==============================================================================
// access_tb.sv : read access of the model on the critical word
// ==============================================================================

`timescale 1ns/1fs

module access_tb;

  `include "model_params.svh"

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       en    = 1'b0;
  logic       we    = 1'b0;
  logic [4:0] addr  = 5'd0;
  logic [7:0] din   = 8'h00;
  wire  [7:0] dout;
  wire        ready;

  huiret #(
    .VDD_V        (VDD_V),
    .I_CELL_UA    (I_CELL_UA),
    .C_BL_FF      (C_BL_FF),
    .T_WL_NS      (T_WL_NS),
    .T_SAE_NS     (T_SAE_NS),
    .T_0_NS       (T_0_NS),
    .TAU_NS       (TAU_NS),
    .T_OUT_NS     (T_OUT_NS),
    .DAC_STEP_MV  (DAC_STEP_MV),
    .DAC_REACH_MV (DAC_REACH_MV),
    .OFFSET0_MV   (OFFSET0_MV),
    .OFFSET1_MV   (OFFSET1_MV),
    .OFFSET2_MV   (OFFSET2_MV),
    .OFFSET3_MV   (OFFSET3_MV),
    .OFFSET4_MV   (OFFSET4_MV),
    .OFFSET5_MV   (OFFSET5_MV),
    .OFFSET6_MV   (OFFSET6_MV),
    .OFFSET7_MV   (OFFSET7_MV)
  ) dut (.*);

  // 100 MHz
  always #5 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Access time
  // ----------------------------------------------------------------------------

  // Every change of dout after ready belongs to a read, because the firings
  // of the trim end before ready is set.
  realtime rise;
  real     access_ns = 0.0;
  int      changes   = 0;
  bit      measuring = 0;

  always @(posedge clk)
    rise = $realtime;

  always @(dout)
    if (measuring) begin
      changes++;
      if ($realtime - rise > access_ns)
        access_ns = $realtime - rise;
    end

  // ----------------------------------------------------------------------------
  // Writes and reads of word 31
  // ----------------------------------------------------------------------------

  int         errors = 0;
  logic [7:0] data;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    fork
      wait (ready === 1'b1);
      repeat (200) @(negedge clk);
    join_any
    disable fork;
    if (ready !== 1'b1) begin
      $display("error: no ready");
      $finish;
    end
    @(negedge clk);
    measuring = 1;

    for (int index = 0; index < 4; index++) begin
      data = index[0] ? 8'hAA : 8'h55;
      en   = 1'b1;
      we   = 1'b1;
      addr = 5'd31;
      din  = data;
      @(negedge clk);
      we = 1'b0;
      @(negedge clk);
      en = 1'b0;
      @(negedge clk);
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (dout[bit_index] !== data[bit_index])
          errors++;
    end

    if (changes == 0) begin
      $display("error: dout never changed");
      $finish;
    end
    $display("access_ns = %.6f", access_ns);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule

// ==============================================================================
// coverage_tb.sv : trims of the model over drawn offsets
// ==============================================================================

`timescale 1ns/1fs

module coverage_tb;

  `include "coverage_params.svh"

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  wire  [7:0] dout;
  wire        ready;

  huiret #(
    .DAC_STEP_MV  (DAC_STEP_MV),
    .DAC_REACH_MV (DAC_REACH_MV)
  ) dut (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (1'b0),
    .we    (1'b0),
    .addr  (5'd0),
    .din   (8'h00),
    .dout  (dout),
    .ready (ready)
  );

  always #5 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Trims
  // ----------------------------------------------------------------------------

  // Each line of offsets.txt holds the offsets of the eight amplifiers of one
  // trim. Every trim starts from the codes that the one before left.
  int  file, count;
  real offset_mv [8];

  initial begin
    file = $fopen("offsets.txt", "r");
    if (file == 0) begin
      $display("error: no offsets.txt");
      $finish;
    end

    $display("reach_low_mv = %.6f", dut.shift_mv(5'd0, 1'b0));
    $display("reach_high_mv = %.6f", dut.shift_mv(5'd31, 1'b0));

    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f %f %f %f %f %f %f\n", offset_mv[0], offset_mv[1], offset_mv[2],
                      offset_mv[3], offset_mv[4], offset_mv[5], offset_mv[6], offset_mv[7]);
      if (count <= 0)
        break;
      if (count != 8) begin
        $display("error: a line of offsets.txt holds %0d values", count);
        $finish;
      end

      @(negedge clk);
      for (int slice = 0; slice < 8; slice++)
        dut.offset_mv[slice] = offset_mv[slice];
      rst_n = 1'b0;
      repeat (2) @(negedge clk);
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

      for (int slice = 0; slice < 8; slice++)
        if ($isunknown(dut.code[slice]))
          $display("amplifier %.6f x", offset_mv[slice]);
        else
          $display("amplifier %.6f %0d %.6f", offset_mv[slice], dut.code[slice],
                   offset_mv[slice] + dut.shift_mv(dut.code[slice], 1'b0));
    end

    $fclose(file);
    $display("done");
    $finish;
  end

endmodule

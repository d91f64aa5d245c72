// ==============================================================================
// reset_tb.sv : unknown outputs of the model after reset
// ==============================================================================

`timescale 1ns/1fs

module reset_tb;

  logic       clk   = 1'b0;
  logic       rst_n;
  logic       en    = 1'b0;
  logic       we    = 1'b0;
  logic [4:0] addr  = 5'd0;
  logic [7:0] din   = 8'h00;
  wire  [7:0] dout;
  wire        ready;

  huiret #(
    .OFFSET0_MV (-17.0),
    .OFFSET1_MV (  9.5),
    .OFFSET2_MV ( -3.2),
    .OFFSET3_MV (  0.0),
    .OFFSET4_MV ( 22.4),
    .OFFSET5_MV (-41.0),
    .OFFSET6_MV (  4.1),
    .OFFSET7_MV ( -8.8)
  ) dut (.*);

  always #5 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  // The sequencer's outputs and ready are checked from the first assertion
  // of the reset on. dout is checked from the first firing on, because the
  // output latch of the transistor circuit also powers up in an unknown state
  // and only a firing or a read sets it.
  int unknown_outputs = 0;
  bit asserted        = 0;
  bit fired           = 0;

  task automatic count(input string name, input logic [7:0] value, input int width);
    for (int index = 0; index < width; index++)
      if ($isunknown(value[index])) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("error: %s[%0d] unknown at %0t", name, index, $time);
      end
  endtask

  task automatic check;
    if (asserted) begin
      count("tw", 8'(dut.tw), 5);
      count("td", dut.td, 8);
      count("fire", 8'(dut.fire), 1);
      count("done", 8'(dut.done), 1);
      count("ready", 8'(ready), 1);
    end
    if (fired)
      count("dout", dout, 8);
  endtask

  always @(negedge rst_n)
    asserted = 1;

  // The first firing's decision reaches dout before the next rising edge.
  always @(negedge clk)
    if (dut.fire_gated === 1'b1)
      @(posedge clk) fired = 1;

  always @(clk)
    check();

  // an asynchronous assertion is checked before the next edge
  always @(negedge rst_n)
    #1 check();

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  task automatic access(input bit write, input int index, input logic [7:0] data);
    @(negedge clk);
    en   = 1'b1;
    we   = write;
    addr = 5'(index);
    din  = data;
  endtask

  task automatic wait_ready;
    fork
      wait (ready === 1'b1);
      repeat (200) @(negedge clk);
    join_any
    disable fork;
    if (ready !== 1'b1) begin
      $display("error: no ready");
      unknown_outputs++;
    end
  endtask

  initial begin
    // Power-up under reset, as the reset hold of ctl_power gives it, with the
    // sequencer's registers unknown until the reset acts.
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #3 rst_n = 1'b1;
    wait_ready();

    for (int index = 0; index < 4; index++) begin
      access(1, 31 - index, 8'h55 << index);
      access(0, 31 - index, 8'h00);
    end

    // a reset after ready, asserted in the clock's high half
    @(posedge clk);
    #3 rst_n = 1'b0;
    @(negedge clk);
    en = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // a reset in the middle of the search
    repeat (20) @(negedge clk);
    #7 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_ready();

    for (int index = 0; index < 4; index++)
      access(0, 31 - index, 8'h00);
    @(negedge clk);
    en = 1'b0;
    repeat (4) @(negedge clk);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

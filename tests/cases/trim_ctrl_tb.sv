// ==============================================================================
// trim_ctrl_tb.sv : trim search and upset check of the trim controller
// ==============================================================================

`timescale 1ns/1ps

module trim_ctrl_tb;

  localparam int AMPS = 8;
  localparam int BITS = 5;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b0;
  logic [AMPS-1:0]      q;
  logic [AMPS*BITS-1:0] trim;
  logic                 half, fire, ready;

  trim_ctrl dut (.*);

  always #5 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Comparator stand-ins
  // ----------------------------------------------------------------------------

  // Offsets in DAC steps; q is 1 when the trimmed input is above zero.
  real offset [AMPS] = '{-15.3, -7.2, -0.2, 0.0, 0.3, 4.7, 9.9, 20.0};
  logic [AMPS-1:0] decision;

  real trial;

  always @(posedge fire)
    for (int amp = 0; amp < AMPS; amp++) begin
      trial = trim[amp*BITS +: BITS];
      decision[amp] = (offset[amp] + trial - 16.0 - (half ? 0.5 : 0.0)) > 0.0;
    end

  assign q = decision;

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int errors = 0;
  int cycles = 0;
  logic [AMPS*BITS-1:0] held;

  function automatic int expected(real off);
    int code;
    code = $floor(16.5 - off);
    if (code < 0)  code = 0;
    if (code > 31) code = 31;
    return code;
  endfunction

  initial begin
    decision = '0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    while (!ready && cycles < 64) begin
      @(posedge clk);
      cycles++;
    end
    $display("trim_cycles = %0d", cycles);
    if (!ready) errors++;

    for (int amp = 0; amp < AMPS; amp++)
      if (trim[amp*BITS +: BITS] !== expected(offset[amp])) begin
        $display("amp %0d: code %0d, expected %0d", amp, trim[amp*BITS +: BITS], expected(offset[amp]));
        errors++;
      end
    if (half !== 1'b0 || fire !== 1'b0) errors++;

    // one upset in each bit of each copy, outvoted and then scrubbed
    held = trim;
    for (int copy = 0; copy < 3; copy++)
      for (int bit_index = 0; bit_index < $bits(dut.copy_0); bit_index++) begin
        @(negedge clk);
        case (copy)
          0: dut.copy_0[bit_index] = ~dut.copy_0[bit_index];
          1: dut.copy_1[bit_index] = ~dut.copy_1[bit_index];
          default: dut.copy_2[bit_index] = ~dut.copy_2[bit_index];
        endcase
        repeat (17) begin
          @(negedge clk);
          if (trim !== held || ready !== 1'b1 || half !== 1'b0 || fire !== 1'b0) errors++;
        end
        if (dut.copy_0 !== dut.copy_1 || dut.copy_1 !== dut.copy_2) begin
          $display("copy %0d bit %0d not scrubbed", copy, bit_index);
          errors++;
        end
      end

    $display("errors = %0d", errors);
    $finish;
  end

endmodule

// ==============================================================================
// trim_ctrl_cosim.sv : trim controller with one input and one output vector
// ==============================================================================

`timescale 1ns/1ps

// ngspice's d_cosim joins the ports in order and lists each MSB first, so the
// instance in spice/trim_ctrl_cosim.sp names q7 first and clk last. No port is
// wider than 32 bits, because Icarus passed no output of a wider one to ngspice
// (see the note on the cosimulated controller).
module trim_ctrl_cosim (
  input  wire [9:0]  in,
  output wire [31:0] out_trim,
  output wire [10:0] out_low
);

  logic [39:0] trim;
  logic        half, fire, ready;

  trim_ctrl controller (
    .clk   (in[0]),
    .rst_n (in[1]),
    .q     (in[9:2]),
    .trim  (trim),
    .half  (half),
    .fire  (fire),
    .ready (ready)
  );

  assign out_trim = trim[39:8];
  assign out_low  = {ready, fire, half, trim[7:0]};

endmodule

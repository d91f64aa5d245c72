// ==============================================================================
// trim_ctrl_cosim.sv : trim controller in vectors, with a trim store log
// ==============================================================================

`timescale 1ns/1ps

// ngspice's d_cosim joins the ports in order and lists each MSB first, so the
// instance in spice/trim_ctrl_cosim.sp names q7 first and clk last. The log
// stays inside this module because a second root module leaves d_cosim with
// no ports (see the note on the cosimulated controller).
module trim_ctrl_cosim (
  input  wire [9:0]  in,
  output wire [14:0] out
);

  wire       clk   = in[0];
  wire       rst_n = in[1];
  wire [7:0] q     = in[9:2];

  logic [4:0] tw;
  logic [7:0] td;
  logic       fire, done;

  trim_ctrl controller (
    .clk   (clk),
    .rst_n (rst_n),
    .q     (q),
    .tw    (tw),
    .td    (td),
    .fire  (fire),
    .done  (done)
  );

  assign out = {done, fire, td, tw};

  // ----------------------------------------------------------------------------
  // Trim store as the controller writes it
  // ----------------------------------------------------------------------------

  // The store samples on the raw clock, so it sees the outputs from before
  // the edge, which are the values that a row holds when its write line falls.
  // The log runs after the edge's updates, which all land before done rises.
  logic [4:0] code [8];
  int         cycles;

  initial
    for (int slice = 0; slice < 8; slice++)
      code[slice] = 'x;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      cycles <= 0;
    else begin
      if (!done)
        cycles <= cycles + 1;
      for (int k = 0; k < 5; k++)
        if (tw[k])
          for (int slice = 0; slice < 8; slice++)
            code[slice][k] <= td[slice];
    end

  // ----------------------------------------------------------------------------
  // Log
  // ----------------------------------------------------------------------------

  always @(posedge done) begin : log
    int file;
    file = $fopen("trim_codes.txt", "w");
    for (int slice = 0; slice < 8; slice++)
      if ($isunknown(code[slice]))
        $fdisplay(file, "slice %0d code x", slice);
      else
        $fdisplay(file, "slice %0d code %0d", slice, code[slice]);
    $fdisplay(file, "done_cycle %0d", cycles);
    $fclose(file);
  end

endmodule

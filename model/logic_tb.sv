// ==============================================================================
// logic_tb.sv : sequencer and access logic of the model, self-checking
// ==============================================================================

`timescale 1ns/1fs

module logic_tb;

  // ----------------------------------------------------------------------------
  // Amplifiers
  // ----------------------------------------------------------------------------

  // A unit of 3 mV and a mid-code step of 3.25 mV are exact in binary, so
  // the ties below are exact. The search sees the shift 3 c[3:0] + 48.25 c[4]
  // - 48.125 mV, so its trial codes 16, 20, 8, 15, 31 and 1 tie with the
  // offsets -0.125, -12.125, 24.125, 3.125, -45.125 and 45.125 mV.
  localparam real STEP_MV  = 3.25;
  localparam real REACH_MV = 46.5;
  localparam int  RUNS     = 3;

  // Icarus evaluates no array pattern in a constant function, so the table
  // is a case.
  function automatic real offset_of(input int run, input int slice);
    case (run * 8 + slice)
      // ends of the reach and beyond
      0 : return  -60.000;
      1 : return  -48.000;
      2 : return  -46.000;
      3 : return  -45.125;
      4 : return   45.125;
      5 : return   46.000;
      6 : return   47.500;
      7 : return   60.000;
      // ties, mid code and the half step
      8 : return   -0.125;
      9 : return    0.000;
      10: return    0.125;
      11: return  -12.125;
      12: return   24.125;
      13: return    3.125;
      14: return   -1.500;
      15: return    1.500;
      // between
      16: return  -33.700;
      17: return  -21.200;
      18: return   -8.900;
      19: return   -2.600;
      20: return    5.400;
      21: return   13.300;
      22: return   27.800;
      23: return   39.100;
      default: return 0.0;
    endcase
  endfunction

  // DAC of the model, half step on, as the search sees it
  localparam real UNIT_MV = 2.0 * REACH_MV / 31.0;

  function automatic real search_shift_mv(input int code);
    return UNIT_MV * (code % 16) + ((code >= 16) ? STEP_MV + 15.0 * UNIT_MV : 0.0)
           - 15.0 * UNIT_MV - STEP_MV / 2.0 - UNIT_MV / 2.0;
  endfunction

  // Reference search: majority of three alike firings a bit, MSB first, the
  // trial bit cleared where the amplifier decides 1
  function automatic int expected_code(input real offset_mv);
    int code = 16;
    for (int k = 4; k >= 0; k--) begin
      if (offset_mv + search_shift_mv(code) > 0.0)
        code &= ~(1 << k);
      if (k > 0)
        code |= 1 << (k - 1);
    end
    return code;
  endfunction

  // ----------------------------------------------------------------------------
  // Macros
  // ----------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       en    = 1'b0;
  logic       we    = 1'b0;
  logic [4:0] addr  = 5'd0;
  logic [7:0] din   = 8'h00;
  wire  [7:0] dout  [RUNS];
  wire  [RUNS-1:0] ready;

  always #5 clk = ~clk;

  int  errors = 0;
  int  trim_cycles = 0;
  bit  trimming = 0;
  int  flip_index;

  event preload, check_trim, check_array, flip;

  function automatic logic [7:0] preload_data(input int index);
    return 8'(index * 37 + 11);
  endfunction

  task automatic fail(input string message);
    errors++;
    if (errors <= 20)
      $display("error: %s at %0t", message, $time);
  endtask

  for (genvar run = 0; run < RUNS; run++) begin : macro
    huiret #(
      .DAC_STEP_MV  (STEP_MV),
      .DAC_REACH_MV (REACH_MV),
      .OFFSET0_MV   (offset_of(run, 0)),
      .OFFSET1_MV   (offset_of(run, 1)),
      .OFFSET2_MV   (offset_of(run, 2)),
      .OFFSET3_MV   (offset_of(run, 3)),
      .OFFSET4_MV   (offset_of(run, 4)),
      .OFFSET5_MV   (offset_of(run, 5)),
      .OFFSET6_MV   (offset_of(run, 6)),
      .OFFSET7_MV   (offset_of(run, 7))
    ) dut (
      .clk   (clk),
      .rst_n (rst_n),
      .en    (en),
      .we    (we),
      .addr  (addr),
      .din   (din),
      .dout  (dout[run]),
      .ready (ready[run])
    );

    // codes held after the trim
    logic [4:0] kept [8];

    always @(preload)
      for (int index = 0; index < 32; index++)
        dut.word[index] = preload_data(index);

    // Before ready dout may change only as a firing resolves, within the
    // low half of the clock in which the amplifier fired.
    realtime fired = -100.0;
    int      cycles;

    always @(negedge clk)
      if (dut.fire_gated === 1'b1)
        fired = $realtime;

    always @(dout[run])
      if (ready[run] !== 1'b1 && $realtime - fired >= 5.0)
        fail($sformatf("dout of macro %0d changed before ready outside a firing", run));

    always @(posedge clk)
      if (!rst_n)
        cycles = 0;
      else if (ready[run] !== 1'b1)
        cycles++;

    always @(check_trim) begin
      if (ready[run] !== 1'b1)
        fail($sformatf("macro %0d not ready", run));
      if (cycles != trim_cycles)
        fail($sformatf("macro %0d ready after %0d cycles, macro 0 after %0d", run, cycles, trim_cycles));
      for (int slice = 0; slice < 8; slice++) begin
        kept[slice] = dut.code[slice];
        if ($isunknown(dut.code[slice]) || dut.code[slice] != expected_code(dut.offset_mv[slice]))
          fail($sformatf("macro %0d slice %0d offset %.3f mV code %b, expected %0d", run, slice,
                         dut.offset_mv[slice], dut.code[slice], expected_code(dut.offset_mv[slice])));
      end
    end

    always @(check_array)
      for (int index = 0; index < 32; index++)
        if (dut.word[index] !== preload_data(index))
          fail($sformatf("macro %0d word %0d changed before ready", run, index));

    // After ready every code and ready must hold whatever the sequencer does.
    always @(negedge clk)
      if (!trimming && rst_n) begin
        if (ready[run] !== 1'b1)
          fail($sformatf("macro %0d lost ready", run));
        for (int slice = 0; slice < 8; slice++)
          if (dut.code[slice] !== kept[slice])
            fail($sformatf("macro %0d slice %0d code changed after ready", run, slice));
      end

    // one sequencer register bit inverted
    always @(flip)
      if (flip_index == 0)
        dut.controller.armed = !dut.controller.armed;
      else if (flip_index < 4)
        dut.controller.step[flip_index - 1] = !dut.controller.step[flip_index - 1];
      else if (flip_index < 7)
        dut.controller.bit_count[flip_index - 4] = !dut.controller.bit_count[flip_index - 4];
      else if (flip_index < 15)
        dut.controller.vote[flip_index - 7] = !dut.controller.vote[flip_index - 7];
      else if (flip_index < 20)
        dut.controller.tw[flip_index - 15] = !dut.controller.tw[flip_index - 15];
      else if (flip_index < 28)
        dut.controller.td[flip_index - 20] = !dut.controller.td[flip_index - 20];
      else if (flip_index == 28)
        dut.controller.fire = !dut.controller.fire;
      else if (flip_index == 29)
        dut.controller.clock_gate.latched = !dut.controller.clock_gate.latched;
      else
        dut.controller.done = !dut.controller.done;
  end

  // The bits are those of armed, step, bit_count, vote, tw, td, fire, the
  // clock gate's enable latch and done. done comes last, because the
  // sequencer runs on once it is cleared.
  localparam int REGISTER_BITS = 1 + 3 + 3 + 8 + 5 + 8 + 1 + 1 + 1;

  // ----------------------------------------------------------------------------
  // Accesses
  // ----------------------------------------------------------------------------

  task automatic write_word(input int index, input logic [7:0] data);
    @(negedge clk);
    en   = 1'b1;
    we   = 1'b1;
    addr = 5'(index);
    din  = data;
  endtask

  // The read is taken on the next rising edge and checked just before the
  // edge after it.
  task automatic read_word(input int index, input logic [7:0] data);
    @(negedge clk);
    en   = 1'b1;
    we   = 1'b0;
    addr = 5'(index);
    @(posedge clk);
    #9.9;
    for (int run = 0; run < RUNS; run++)
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (dout[run][bit_index] !== data[bit_index])
          fail($sformatf("macro %0d word %0d bit %0d read %b", run, index, bit_index, dout[run][bit_index]));
  endtask

  function automatic logic [7:0] checkerboard(input int index, input bit inverse);
    return (index[0] ^ inverse) ? 8'hAA : 8'h55;
  endfunction

  // Accesses attempted before ready: a write of the preload's complement to
  // every word in turn and a read of the next one, each cycle.
  bit attempting = 0;
  int attempt    = 0;

  always @(negedge clk)
    if (attempting) begin
      en   = 1'b1;
      we   = !attempt[0];
      addr = 5'(attempt / 2);
      din  = ~preload_data(attempt / 2);
      attempt = (attempt + 1) % 64;
    end

  // ----------------------------------------------------------------------------
  // Trim
  // ----------------------------------------------------------------------------

  task automatic trim;
    @(negedge clk);
    trimming   = 1;
    attempting = 1;
    rst_n      = 1'b0;
    repeat (3) @(negedge clk);
    #2 rst_n = 1'b1;

    fork
      wait (ready[0] === 1'b1);
      repeat (200) @(negedge clk);
    join_any
    disable fork;
    @(negedge clk);
    attempting = 0;
    en         = 1'b0;

    trim_cycles = macro[0].cycles;
    -> check_trim;
    -> check_array;
    #1 trimming = 0;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    int second_cycles;

    // trim from an unknown store, then again from the codes of another run
    #1 -> preload;
    trim();
    second_cycles = trim_cycles;
    for (int slice = 0; slice < 8; slice++) begin
      macro[0].dut.offset_mv[slice] = offset_of(1, slice);
      macro[1].dut.offset_mv[slice] = offset_of(2, slice);
      macro[2].dut.offset_mv[slice] = offset_of(0, slice);
    end
    -> preload;
    trim();
    if (trim_cycles != second_cycles)
      fail($sformatf("second trim took %0d cycles, the first %0d", trim_cycles, second_cycles));

    // checkerboard and its inverse in every word
    for (int inverse = 0; inverse < 2; inverse++) begin
      for (int index = 0; index < 32; index++)
        write_word(index, checkerboard(index, inverse[0]));
      for (int index = 0; index < 32; index++)
        read_word(index, checkerboard(index, inverse[0]));
    end

    // each sequencer register bit inverted in turn, then reads of both kinds
    for (flip_index = 0; flip_index < REGISTER_BITS; flip_index++) begin
      @(negedge clk);
      -> flip;
      for (int index = 0; index < 4; index++)
        read_word((flip_index + 9 * index) % 32, checkerboard((flip_index + 9 * index) % 32, 1'b1));
    end

    @(negedge clk);
    en = 1'b0;
    repeat (4) @(negedge clk);
    $display("trim_cycles = %0d", trim_cycles);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule

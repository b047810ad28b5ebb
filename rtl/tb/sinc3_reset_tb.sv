// ============================================================================
// sinc3_reset_tb.sv : unknown output bits of the decimator around reset
// ============================================================================

`timescale 1ns / 1ps

module sinc3_reset_tb;

  localparam int  WIDTH       = 26;
  localparam time HALF_PERIOD = 500ns;
  localparam int  HOLD_CLOCKS = 4;
  localparam int  RUN_CLOCKS  = 1024;
  localparam int  SAMPLES     = 2 * (HOLD_CLOCKS + RUN_CLOCKS) + 1;

  logic                    clk = 1'b0;
  logic                    rst_n;
  logic                    bit_in;
  logic                    chop_en;
  logic signed [WIDTH-1:0] word;
  logic                    valid;
  logic                    chop;

  sinc3_decimator dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .bit_in  (bit_in),
    .chop_en (chop_en),
    .word    (word),
    .valid   (valid),
    .chop    (chop)
  );

  always #HALF_PERIOD clk = ~clk;

  // --------------------------------------------------------------------------
  // Unknown bit count
  // --------------------------------------------------------------------------

  int unknowns = 0;
  int samples  = 0;

  task automatic sample_outputs();
    samples++;
    for (int i = 0; i < WIDTH; i++)
      if ($isunknown(word[i])) unknowns++;
    if ($isunknown(valid)) unknowns++;
    if ($isunknown(chop)) unknowns++;
  endtask

  // --------------------------------------------------------------------------
  // Bit pattern
  // --------------------------------------------------------------------------

  // x^16 + x^14 + x^13 + x^11 + 1, fixed seed
  logic [15:0] lfsr = 16'hACE1;

  task automatic next_bit();
    bit_in = lfsr[0];
    lfsr   = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
  endtask

  // Outputs are read and the next bit is driven at each falling edge.
  task automatic hold_reset();
    repeat (HOLD_CLOCKS) begin
      @(negedge clk);
      sample_outputs();
    end
  endtask

  task automatic release_and_run();
    rst_n = 1'b1;
    next_bit();
    repeat (RUN_CLOCKS) begin
      @(negedge clk);
      sample_outputs();
      next_bit();
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  // chop runs through both resets
  initial begin
    rst_n   = 1'b0;
    bit_in  = 1'bx;
    chop_en = 1'b1;
    @(posedge clk);
    hold_reset();
    release_and_run();

    // The second assertion falls a quarter clock after a rising edge and is
    // read 1 ns later, before any edge, so only the asynchronous path clears.
    @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n  = 1'b0;
    bit_in = 1'bx;
    #1ns;
    sample_outputs();
    hold_reset();
    release_and_run();

    $display("reset test: %0d of %0d samples, %0d unknown output bits",
             samples, SAMPLES, unknowns);
    $finish;
  end

endmodule

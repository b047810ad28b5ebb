// ============================================================================
// sinc3_decimator.sv : sinc3 decimator by 256 of the Dapwatt bitstream
// ============================================================================

module sinc3_decimator #(
  parameter int RATIO_LOG2 = 8,
  // a bit of +-1 grows by RATIO_LOG2 in each of the three stages
  parameter int WIDTH      = 3 * RATIO_LOG2 + 2
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    bit_in,
  input  logic                    chop_en,
  output logic signed [WIDTH-1:0] word,
  output logic                    valid,
  output logic                    chop
);

  // input register and +-1 sample
  logic                    bit_q;
  logic                    primed;
  logic signed [WIDTH-1:0] sample;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bit_q  <= 1'b0;
      primed <= 1'b0;
    end else begin
      bit_q  <= bit_in;
      primed <= 1'b1;
    end

  // Take a zero sample at the first edge after reset, while bit_q still
  // holds its reset value and no sampled bit.
  assign sample = !primed ? '0 : bit_q ? WIDTH'(1) : -WIDTH'(1);

  // integrators, which wrap by design
  logic signed [WIDTH-1:0] integ1, integ2, integ3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + sample;
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end

  // decimation count
  logic [RATIO_LOG2-1:0] count;
  logic                  strobe;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= count + 1'b1;

  assign strobe = &count;

  // chop, one period a frame
  logic halfway;

  assign halfway = !count[RATIO_LOG2-1] && &count[RATIO_LOG2-2:0];

  // chop_en is taken only at the edge that registers a word, so a frame is
  // chopped whole or not at all. chop rises on that edge and falls 128 edges
  // later.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       chop <= 1'b0;
    else if (strobe)  chop <= chop_en;
    else if (halfway) chop <= 1'b0;

  // combs at the output rate
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;

  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= strobe;
      if (strobe) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
      end
    end

endmodule

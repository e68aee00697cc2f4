`timescale 1ps/1fs

module rx_deserializer (
    input  logic        clk4,
    input  logic        rst4_n,
    input  logic [31:0] bus,
    input  logic        word_clk,
    input  logic        word_rst_n,
    input  logic [5:0]  slip,
    output logic [63:0] word,
    output logic [63:0] pair
);

  logic [31:0]  newer;
  logic [31:0]  older;
  logic [127:0] stream;

  // bus capture on the falling edge
  always_ff @(negedge clk4 or negedge rst4_n) begin
    if (!rst4_n) begin
      newer <= '0;
      older <= '0;
    end else begin
      newer <= bus;
      older <= newer;
    end
  end

  // 1:2 with bit slip, earlier bits in the lower positions
  assign stream = {newer, older, pair};

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      pair <= '0;
      word <= '0;
    end else begin
      pair <= {newer, older};
      word <= stream[{1'b0, slip} +: 64];
    end
  end

endmodule

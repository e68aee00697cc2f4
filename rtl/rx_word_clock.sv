`timescale 1ps/1fs

module rx_word_clock (
    input  logic clk4,
    input  logic rst4_n,
    input  logic enable,
    output logic word_clk,
    output logic closed
);

  logic enable_sync;

  rx_sync enable_sync_flops (.clk(clk4), .rst_n(rst4_n), .in(enable), .out(enable_sync));

  // divide by two in a flop with no gate in the clock path. A high phase always
  // completes and the next starts only while enabled, which leaves no runt.
  always_ff @(posedge clk4 or negedge rst4_n) begin
    if (!rst4_n) begin
      word_clk <= 1'b0;
      closed   <= 1'b0;
    end else begin
      word_clk <= !word_clk && enable_sync;
      closed   <= !enable_sync && !word_clk;
    end
  end

endmodule

`timescale 1ps/1fs

module rx_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic out_n
);

  logic meta_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta_n <= 1'b0;
      out_n  <= 1'b0;
    end else begin
      meta_n <= 1'b1;
      out_n  <= meta_n;
    end
  end

endmodule

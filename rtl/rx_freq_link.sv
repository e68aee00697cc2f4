`timescale 1ps/1fs

module rx_freq_link (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  start_command,
    input  logic        start_long_window,
    input  logic [7:0]  start_pulse_length,
    input  logic        start_pulse_up,
    output logic        done,
    output logic [11:0] count,
    output logic        busy,
    // toward ref_clk, fields held while request and acknowledge differ
    output logic        request,
    output logic [1:0]  command,
    output logic        long_window,
    output logic [7:0]  pulse_length,
    output logic        pulse_up,
    input  logic        acknowledge,
    input  logic [11:0] ref_count
);

  logic acknowledge_sync;
  logic busy_last;

  rx_sync acknowledge_flops (.clk(clk), .rst_n(rst_n), .in(acknowledge), .out(acknowledge_sync));

  assign busy = request != acknowledge_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request      <= 1'b0;
      command      <= '0;
      long_window  <= 1'b0;
      pulse_length <= '0;
      pulse_up     <= 1'b0;
      busy_last    <= 1'b0;
      done         <= 1'b0;
      count        <= '0;
    end else begin
      busy_last <= busy;
      done      <= busy_last && !busy;

      // the ref_clk count was written before the acknowledge toggled, so it is stable here
      if (busy_last && !busy) count <= ref_count;

      if (start && !busy) begin
        request      <= !request;
        command      <= start_command;
        long_window  <= start_long_window;
        pulse_length <= start_pulse_length;
        pulse_up     <= start_pulse_up;
      end
    end
  end

endmodule

`timescale 1ps/1fs

module rx_rate_counter (
    input  logic        clk4,
    input  logic        rst4_n,
    input  logic [1:0]  gray,
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    output logic [11:0] cycles
);

  logic [9:0] rise_count;
  logic [9:0] rise_gray;
  logic [9:0] fall_gray;
  logic [9:0] rise_sync;
  logic [9:0] fall_sync;
  logic [1:0] state_sync;
  logic [9:0] rise_binary;
  logic [9:0] fall_binary;
  logic [1:0] state;

  function automatic logic [9:0] gray_to_binary(logic [9:0] value);
    logic [9:0] binary;
    binary[9] = value[9];
    for (int i = 8; i >= 0; i--) binary[i] = binary[i+1] ^ value[i];
    return binary;
  endfunction

  // clk4 rises as the divider wraps from state 3 to 0 and falls entering state 2, so
  // the falling-edge copy is stable whenever the rising count may move
  always_ff @(posedge clk4 or negedge rst4_n) begin
    if (!rst4_n) begin
      rise_count <= '0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_count + 10'd1;
      rise_gray  <= (rise_count + 10'd1) ^ ((rise_count + 10'd1) >> 1);
    end
  end

  always_ff @(negedge clk4 or negedge rst4_n) begin
    if (!rst4_n) fall_gray <= '0;
    else         fall_gray <= rise_gray;
  end

  // one ref_clk edge takes both counts and the state together
  rx_sync #(.WIDTH(22)) capture (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .in({gray, fall_gray, rise_gray}),
    .out({state_sync, fall_sync, rise_sync})
  );

  assign rise_binary = gray_to_binary(rise_sync);
  assign fall_binary = gray_to_binary(fall_sync);
  assign state = {state_sync[1], state_sync[1] ^ state_sync[0]};

  // in states 1 and 2 the rising count settled a ring/8 period ago or more
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) cycles <= '0;
    else begin
      case (state)
        2'd1, 2'd2: cycles <= {rise_binary, 2'b00} + {10'd0, state};
        2'd3:       cycles <= {fall_binary, 2'b00} + 12'd3;
        default:    cycles <= {fall_binary, 2'b00} + 12'd4;
      endcase
    end
  end

endmodule

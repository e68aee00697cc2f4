`timescale 1ps/1fs

module rx_freq_pull #(
    // pump cycles for one count of 128 ref_clk cycles, 4 fractional bits
    parameter int unsigned PULL_GAIN = 16,
    parameter int unsigned MAX_PULSES = 8,
    parameter int unsigned LONG_ERROR = 8,
    parameter int unsigned TARGET = 1024
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               abort,
    input  logic [11:0]        first_count,
    output logic               command_request,
    output logic [1:0]         command,
    output logic               long_window,
    output logic [7:0]         pulse_length,
    output logic               pulse_up,
    input  logic               command_done,
    input  logic [11:0]        count,
    output logic signed [15:0] net_pump,
    output logic [11:0]        last_count,
    output logic               done,
    output logic               good
);

  typedef enum logic [3:0] {
    PULL_IDLE, PULL_CLEAR, PULL_DECIDE, PULL_PULSE, PULL_COUNT, PULL_WAIT, PULL_SCALE,
    PULL_DIVIDE
  } pull_state_t;

  pull_state_t        pull_state;
  logic signed [13:0] error;
  logic signed [13:0] first_error;
  logic [12:0]        magnitude;
  logic [12:0]        first_magnitude;
  logic [11:0]        gain;
  logic [3:0]         pulses;
  /* verilator lint_off UNUSEDSIGNAL */
  // rounding bits of the pulse length
  logic [21:0]        scaled;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0]         length;
  logic [12:0]        response;
  logic [11:0]        dividend;
  logic [10:0]        quotient;
  logic [12:0]        remainder;
  logic [3:0]         divide_step;
  logic [13:0]        trial;

  // error in counts of the long window
  assign magnitude       = error[13] ? 13'(-error) : 13'(error);
  assign first_magnitude = first_error[13] ? 13'(-first_error) : 13'(first_error);
  assign scaled    = {9'd0, magnitude} * {10'd0, gain} + 22'd8;
  assign length    = (scaled[21:4] > 18'd255) ? 8'd255
                   : (scaled[21:4] == '0) ? 8'd1 : scaled[11:4];
  assign trial     = {remainder[12:0], dividend[11]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pull_state      <= PULL_IDLE;
      command_request <= 1'b0;
      command         <= '0;
      long_window     <= 1'b0;
      pulse_length    <= '0;
      pulse_up        <= 1'b0;
      net_pump        <= '0;
      last_count      <= '0;
      done            <= 1'b0;
      good            <= 1'b0;
      error           <= '0;
      first_error     <= '0;
      gain            <= '0;
      pulses          <= '0;
      response        <= '0;
      dividend        <= '0;
      quotient        <= '0;
      remainder       <= '0;
      divide_step     <= '0;
    end else begin
      done            <= 1'b0;
      command_request <= 1'b0;
      if (abort) begin
        pull_state <= PULL_IDLE;
      end else begin
        case (pull_state)
          PULL_IDLE: if (start) begin
            pull_state      <= PULL_CLEAR;
            good            <= 1'b0;
            gain            <= 12'(PULL_GAIN);
            pulses          <= '0;
            net_pump        <= '0;
            long_window     <= 1'b0;
            error           <= $signed({1'b0, first_count, 1'b0}) - 14'(TARGET);
            command         <= 2'd2;
            command_request <= 1'b1;
          end

          PULL_CLEAR: if (command_done) pull_state <= PULL_DECIDE;

          // only a long-window count within one of its target ends the pull, and a
          // short-window count on its target is confirmed over the long window
          PULL_DECIDE: begin
            if (long_window && magnitude <= 13'd1) begin
              pull_state <= PULL_IDLE;
              done       <= 1'b1;
              good       <= 1'b1;
            end else if (!long_window && magnitude == '0) begin
              pull_state      <= PULL_WAIT;
              long_window     <= 1'b1;
              command         <= 2'd0;
              command_request <= 1'b1;
            end else if (pulses == 4'(MAX_PULSES)) begin
              pull_state <= PULL_IDLE;
              done       <= 1'b1;
            end else begin
              pull_state      <= PULL_PULSE;
              command         <= 2'd1;
              pulse_length    <= length;
              pulse_up        <= error[13];
              first_error     <= error;
              command_request <= 1'b1;
              pulses          <= pulses + 4'd1;
              net_pump        <= error[13] ? net_pump + {8'd0, length} : net_pump - {8'd0, length};
            end
          end

          // a small error is counted over the long window at once, which saves a
          // short count that could not end the pull
          PULL_PULSE: if (command_done) begin
            pull_state      <= PULL_WAIT;
            long_window     <= first_magnitude <= 13'(LONG_ERROR);
            command         <= 2'd0;
            command_request <= 1'b1;
          end

          PULL_WAIT: if (command_done) begin
            last_count <= count;
            error      <= long_window ? $signed({2'b0, count}) - 14'(TARGET)
                                      : $signed({1'b0, count, 1'b0}) - 14'(TARGET);
            if (pulses == 4'd1) pull_state <= PULL_SCALE;
            else pull_state <= PULL_DECIDE;
          end

          // gain from the first pulse's response, in cycles per count moved
          PULL_SCALE: begin
            response <= 13'(pulse_up ? error - first_error : first_error - error);
            if ((pulse_up ? error - first_error : first_error - error) <= 14'sd0) begin
              gain       <= (gain > 12'd2047) ? 12'd4095 : gain << 1;
              pull_state <= PULL_DECIDE;
            end else begin
              dividend    <= {pulse_length, 4'd0};
              quotient    <= '0;
              remainder   <= '0;
              divide_step <= '0;
              pull_state  <= PULL_DIVIDE;
            end
          end

          PULL_DIVIDE: begin
            dividend <= dividend << 1;
            if (trial >= {1'b0, response}) begin
              remainder <= 13'(trial - {1'b0, response});
              quotient  <= {quotient[9:0], 1'b1};
            end else begin
              remainder <= trial[12:0];
              quotient  <= {quotient[9:0], 1'b0};
            end
            divide_step <= divide_step + 4'd1;
            if (divide_step == 4'd11) begin
              pull_state <= PULL_DECIDE;
              gain       <= (trial >= {1'b0, response}) ? {quotient[10:0], 1'b1} : {quotient[10:0], 1'b0};
              if (quotient[10:0] == '0 && trial < {1'b0, response}) gain <= 12'd1;
            end
          end

          default: pull_state <= PULL_IDLE;
        endcase
      end
    end
  end

endmodule

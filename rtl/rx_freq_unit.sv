`timescale 1ps/1fs

module rx_freq_unit #(
    parameter int unsigned SHORT_WINDOW = 64,
    parameter int unsigned LONG_WINDOW = 128,
    parameter int unsigned SETTLE_CYCLES = 4
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic [11:0]        cycles,
    // command from the word_clk domain, held while request and acknowledge differ
    input  logic               request,
    input  logic [1:0]         command,
    input  logic               long_window,
    input  logic [7:0]         pulse_length,
    input  logic               pulse_up,
    output logic               acknowledge,
    output logic [11:0]        count,
    // pump replay and abort from the idle controller
    input  logic               abort,
    input  logic               replay,
    output logic               replay_busy,
    output logic               pump_up,
    output logic               pump_down
);

  localparam logic [1:0] COMMAND_COUNT = 2'd0;
  localparam logic [1:0] COMMAND_PUMP  = 2'd1;
  localparam logic [1:0] COMMAND_CLEAR = 2'd2;

  typedef enum logic [2:0] {
    UNIT_IDLE, UNIT_SETTLE, UNIT_COUNT, UNIT_PUMP, UNIT_REPLAY
  } unit_state_t;

  unit_state_t unit_state;
  logic        request_sync;
  logic [11:0] start_cycles;
  logic [15:0] remaining;
  logic signed [15:0] net_pump;

  rx_sync request_flops (.clk(ref_clk), .rst_n(rst_n), .in(request), .out(request_sync));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      unit_state   <= UNIT_IDLE;
      acknowledge  <= 1'b0;
      count        <= '0;
      start_cycles <= '0;
      remaining    <= '0;
      net_pump     <= '0;
      pump_up      <= 1'b0;
      pump_down    <= 1'b0;
      replay_busy  <= 1'b0;
    end else begin
      case (unit_state)
        UNIT_IDLE: begin
          pump_up   <= 1'b0;
          pump_down <= 1'b0;
          if (replay && net_pump != 0) begin
            unit_state  <= UNIT_REPLAY;
            replay_busy <= 1'b1;
            remaining   <= net_pump[15] ? 16'(-net_pump) : 16'(net_pump);
            pump_up     <= !net_pump[15];
            pump_down   <= net_pump[15];
          end else if (request_sync != acknowledge) begin
            if (abort) begin
              acknowledge <= request_sync;
            end else begin
              case (command)
                COMMAND_COUNT: begin
                  unit_state <= UNIT_SETTLE;
                  remaining  <= 16'(SETTLE_CYCLES);
                end
                COMMAND_PUMP: if (pulse_length == '0) begin
                  acknowledge <= request_sync;
                end else begin
                  unit_state <= UNIT_PUMP;
                  remaining  <= {8'd0, pulse_length};
                  pump_up    <= pulse_up;
                  pump_down  <= !pulse_up;
                  net_pump   <= pulse_up ? net_pump + {8'd0, pulse_length}
                                         : net_pump - {8'd0, pulse_length};
                end
                COMMAND_CLEAR: begin
                  net_pump    <= '0;
                  acknowledge <= request_sync;
                end
                default: begin
                  acknowledge <= request_sync;
                end
              endcase
            end
          end
        end

        // the ring settles after a band switch or a pulse before the window opens
        UNIT_SETTLE: begin
          if (abort) begin
            unit_state  <= UNIT_IDLE;
            acknowledge <= request_sync;
          end else if (remaining <= 16'd1) begin
            unit_state   <= UNIT_COUNT;
            start_cycles <= cycles;
            remaining    <= long_window ? 16'(LONG_WINDOW) : 16'(SHORT_WINDOW);
          end else begin
            remaining <= remaining - 16'd1;
          end
        end

        UNIT_COUNT: begin
          if (abort) begin
            unit_state  <= UNIT_IDLE;
            acknowledge <= request_sync;
          end else if (remaining == 16'd1) begin
            unit_state  <= UNIT_IDLE;
            count       <= cycles - start_cycles;
            acknowledge <= request_sync;
          end else begin
            remaining <= remaining - 16'd1;
          end
        end

        // the pulse lasts exactly pulse_length ref_clk cycles
        UNIT_PUMP: begin
          if (abort || remaining == 16'd1) begin
            unit_state  <= UNIT_IDLE;
            pump_up     <= 1'b0;
            pump_down   <= 1'b0;
            acknowledge <= request_sync;
          end else begin
            remaining <= remaining - 16'd1;
          end
        end

        UNIT_REPLAY: begin
          if (abort || remaining == 16'd1) begin
            unit_state  <= UNIT_IDLE;
            pump_up     <= 1'b0;
            pump_down   <= 1'b0;
            replay_busy <= 1'b0;
          end else begin
            remaining <= remaining - 16'd1;
          end
        end

        default: unit_state <= UNIT_IDLE;
      endcase
    end
  end

endmodule

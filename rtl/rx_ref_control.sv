`timescale 1ps/1fs

module rx_ref_control #(
    parameter int unsigned WATCHDOG_CYCLES    = 32,
    parameter int unsigned OVERALL_CYCLES     = 3125,
    parameter int unsigned FILTER_HOLD_CYCLES = 15625,
    parameter int unsigned BIAS_CYCLES        = 8,
    parameter int unsigned RING_CYCLES        = 2,
    parameter int unsigned PRESET_CYCLES      = 2,
    parameter int unsigned GATE_HOLD_CYCLES   = 4,
    parameter int unsigned HANDSHAKE_CYCLES   = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       idle,
    // from the word_clk and clk4 domains
    input  logic       idle_acknowledge,
    input  logic       word_toggle,
    input  logic       gate_closed,
    input  logic       sequencer_trained,
    input  logic       sequencer_locked,
    input  logic       sequencer_failed,
    input  logic [3:0] sequencer_cause,
    input  logic       replay_busy,
    // idle sequence
    output logic       idle_request,
    output logic       gate_enable,
    output logic       pd,
    output logic       preset,
    output logic       vi_hold,
    output logic       replay,
    output logic       halt,
    // status
    output logic       locked,
    output logic       trained,
    output logic       train_fail,
    output logic [3:0] fail_cause
);

  import rx_pkg::*;

  typedef enum logic [3:0] {
    IDLE_RUN, IDLE_STOP_VI, IDLE_GATE, IDLE_ASLEEP, IDLE_WAKE_BIAS, IDLE_WAKE_RING,
    IDLE_WAKE_PRESET, IDLE_WAKE_REPLAY, IDLE_WAKE_GATE
  } idle_state_t;

  idle_state_t idle_state;
  logic        idle_sync;
  logic        acknowledge_sync;
  logic        toggle_sync;
  logic        toggle_last;
  logic        closed_sync;
  logic        trained_sync;
  logic        locked_sync;
  logic        failed_sync;
  logic        stale;
  logic [15:0] timer;
  logic [17:0] idle_time;
  logic [15:0] watchdog;
  logic [15:0] overall;
  logic        replay_started;

  rx_sync #(.WIDTH(7)) flops (
    .clk(ref_clk), .rst_n(rst_n),
    .in({idle, idle_acknowledge, word_toggle, gate_closed, sequencer_trained,
         sequencer_locked, sequencer_failed}),
    .out({idle_sync, acknowledge_sync, toggle_sync, closed_sync, trained_sync,
          locked_sync, failed_sync})
  );

  // idle entry and wake
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      idle_state     <= IDLE_RUN;
      idle_request   <= 1'b0;
      gate_enable    <= 1'b1;
      pd             <= 1'b0;
      preset         <= 1'b0;
      vi_hold        <= 1'b0;
      replay         <= 1'b0;
      replay_started <= 1'b0;
      timer          <= '0;
      idle_time      <= '0;
      stale          <= 1'b0;
    end else begin
      replay <= 1'b0;
      timer  <= timer + 16'd1;
      if (idle_state == IDLE_RUN && !trained_sync) stale <= 1'b0;

      case (idle_state)
        IDLE_RUN: if (idle_sync) begin
          idle_state   <= IDLE_STOP_VI;
          idle_request <= 1'b1;
          vi_hold      <= 1'b1;
          stale        <= 1'b1;
          timer        <= '0;
        end

        // a dead word clock never acknowledges, so each handshake has a time-out
        IDLE_STOP_VI: if (acknowledge_sync || timer == 16'(HANDSHAKE_CYCLES)) begin
          idle_state  <= IDLE_GATE;
          gate_enable <= 1'b0;
          timer       <= '0;
        end

        IDLE_GATE: if (closed_sync || timer == 16'(HANDSHAKE_CYCLES)) begin
          idle_state <= IDLE_ASLEEP;
          pd         <= 1'b1;
          idle_time  <= '0;
        end

        IDLE_ASLEEP: begin
          if (idle_time != '1) idle_time <= idle_time + 18'd1;
          if (!idle_sync) begin
            idle_state <= IDLE_WAKE_BIAS;
            pd         <= 1'b0;
            timer      <= 16'd1;
          end
        end

        IDLE_WAKE_BIAS: if (timer == 16'(BIAS_CYCLES)) begin
          idle_state <= IDLE_WAKE_RING;
          timer      <= 16'd1;
        end

        IDLE_WAKE_RING: if (timer == 16'(RING_CYCLES)) begin
          timer <= 16'd1;
          if (idle_time > 18'(FILTER_HOLD_CYCLES)) begin
            idle_state <= IDLE_WAKE_PRESET;
            preset     <= 1'b1;
          end else begin
            idle_state <= IDLE_WAKE_GATE;
          end
        end

        IDLE_WAKE_PRESET: if (timer == 16'(PRESET_CYCLES)) begin
          idle_state     <= IDLE_WAKE_REPLAY;
          preset         <= 1'b0;
          replay         <= 1'b1;
          replay_started <= 1'b0;
        end

        IDLE_WAKE_REPLAY: begin
          replay_started <= 1'b1;
          if (replay_started && !replay_busy) begin
            idle_state <= IDLE_WAKE_GATE;
            timer      <= 16'd1;
          end
        end

        IDLE_WAKE_GATE: if (timer == 16'(GATE_HOLD_CYCLES)) begin
          idle_state   <= IDLE_RUN;
          gate_enable  <= 1'b1;
          idle_request <= 1'b0;
          vi_hold      <= 1'b0;
        end

        default: idle_state <= IDLE_RUN;
      endcase
    end
  end

  assign halt = idle_state == IDLE_STOP_VI || idle_state == IDLE_GATE
                || idle_state == IDLE_ASLEEP || train_fail;

  // watchdog, overall time-out and the first failure
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_last <= 1'b0;
      watchdog    <= '0;
      overall     <= '0;
      train_fail  <= 1'b0;
      fail_cause  <= CAUSE_NONE;
      locked      <= 1'b0;
      trained     <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;

      if (idle_state != IDLE_RUN || toggle_sync != toggle_last) watchdog <= '0;
      else if (watchdog != '1) watchdog <= watchdog + 16'd1;

      if (idle_state != IDLE_RUN || trained_sync) overall <= '0;
      else if (overall != '1) overall <= overall + 16'd1;

      if (!train_fail) begin
        if (failed_sync) begin
          train_fail <= 1'b1;
          fail_cause <= sequencer_cause;
        end else if (watchdog >= 16'(WATCHDOG_CYCLES)) begin
          train_fail <= 1'b1;
          fail_cause <= CAUSE_NO_CLOCK;
        end else if (overall >= 16'(OVERALL_CYCLES)) begin
          train_fail <= 1'b1;
          fail_cause <= CAUSE_TIMEOUT;
        end
      end

      locked  <= locked_sync && idle_state == IDLE_RUN && !stale && !train_fail;
      trained <= trained_sync && idle_state == IDLE_RUN && !stale && !train_fail;
    end
  end

endmodule

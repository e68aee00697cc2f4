`timescale 1ps/1fs

package rx_pkg;

  // failure causes
  localparam logic [3:0] CAUSE_NONE     = 4'd0;
  localparam logic [3:0] CAUSE_TRIM_A   = 4'd1;
  localparam logic [3:0] CAUSE_TRIM_B   = 4'd2;
  localparam logic [3:0] CAUSE_BAND     = 4'd3;
  localparam logic [3:0] CAUSE_PULL     = 4'd4;
  localparam logic [3:0] CAUSE_SETTLE   = 4'd5;
  localparam logic [3:0] CAUSE_ALIGN    = 4'd6;
  localparam logic [3:0] CAUSE_SCAN     = 4'd7;
  localparam logic [3:0] CAUSE_CLEAN    = 4'd8;
  localparam logic [3:0] CAUSE_NO_CLOCK = 4'd9;
  localparam logic [3:0] CAUSE_TIMEOUT  = 4'd10;

  // sequencer states
  typedef enum logic [3:0] {
    SEQ_START      = 4'd0,
    SEQ_OFFSET_A   = 4'd1,
    SEQ_OFFSET_B   = 4'd2,
    SEQ_BAND       = 4'd3,
    SEQ_PULL       = 4'd4,
    SEQ_SETTLE     = 4'd5,
    SEQ_ALIGN      = 4'd6,
    SEQ_SCAN_DELAY = 4'd7,
    SEQ_SCAN_H1    = 4'd8,
    SEQ_CLEAN      = 4'd9,
    SEQ_TRAINED    = 4'd10,
    SEQ_IDLE       = 4'd11,
    SEQ_WAKE       = 4'd12,
    SEQ_FAIL       = 4'd13
  } seq_state_t;

  function automatic string seq_state_name(logic [3:0] state);
    case (state)
      4'd0:    return "start";
      4'd1:    return "offset_a";
      4'd2:    return "offset_b";
      4'd3:    return "band";
      4'd4:    return "pull";
      4'd5:    return "settle";
      4'd6:    return "align";
      4'd7:    return "scan_delay";
      4'd8:    return "scan_h1";
      4'd9:    return "clean";
      4'd10:   return "trained";
      4'd11:   return "idle";
      4'd12:   return "wake";
      4'd13:   return "fail";
      default: return "unknown";
    endcase
  endfunction

  // register addresses
  localparam logic [5:0] REG_STATUS     = 6'h00;
  localparam logic [5:0] REG_TRIM       = 6'h01;
  localparam logic [5:0] REG_H1         = 6'h02;
  localparam logic [5:0] REG_BAND       = 6'h03;
  localparam logic [5:0] REG_PHASE      = 6'h04;
  localparam logic [5:0] REG_SLIP       = 6'h05;
  localparam logic [5:0] REG_ERRORS7    = 6'h06;
  localparam logic [5:0] REG_ERRORS31   = 6'h07;
  localparam logic [5:0] REG_SPANS      = 6'h08;
  localparam logic [5:0] REG_PUMP       = 6'h09;
  localparam logic [5:0] REG_BAND_COUNT = 6'h0a;
  localparam logic [5:0] REG_PULL_COUNT = 6'h0b;

  // ring/8 counts at 10 GHz over 64 and 128 ref_clk cycles
  localparam int unsigned BAND_TARGET  = 512;
  localparam int unsigned BAND_BOUND   = 573;
  localparam int unsigned PULL_TARGET  = 1024;

endpackage

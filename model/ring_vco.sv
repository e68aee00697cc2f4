`timescale 1ps/1fs

module ring_vco (
    input  logic [6:0] band,
    input  logic       pd,
    input  real        filter_v,
    output logic       tick,
    output logic       running,
    output real        edge_ps,
    output real        period_ps,
    output real        ring_hz
);
  import lane_params::*;

  real frequency;
  int  pd_rises = 0;
  int  rises_before;

  initial begin
    tick = 0;
    running = 0;
    edge_ps = 0.0;
    period_ps = 100.0;
    ring_hz = 0.0;
  end

  always @(posedge pd) pd_rises++;

  function automatic bit stopped();
    return ring_dead != 0 || (ring_stop_ps > 0 && $realtime >= ring_stop_ps);
  endfunction

  initial begin
    wait (loaded);
    forever begin
      wait (pd === 1'b0);

      // start delay, restarted by any pulse of pd inside it
      rises_before = pd_rises;
      #(ring_start_ps);
      if (pd === 1'b0 && pd_rises == rises_before && !stopped()) begin
        running = 1;
        while (pd === 1'b0 && !stopped()) begin
          frequency = band_hz[band] + vco_gain_hz_per_v * filter_v;
          if (frequency < 1e9) frequency = 1e9;
          ring_hz <= frequency;
          edge_ps <= $realtime;
          period_ps <= 1e12 / frequency;
          tick = ~tick;
          #(1e12 / frequency);
        end
        running = 0;
        ring_hz <= 0.0;
      end

      // a dead or stopped ring waits for nothing but pd
      if (stopped()) @(pd);
    end
  end

endmodule

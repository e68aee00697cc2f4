`timescale 1ps/1fs

module phase_detector #(parameter int HISTORY = 32) (
    input  logic                    tick,
    input  real                     edge_ps,
    input  real                     period_ps,
    input  logic [HISTORY-1:0]      bits,
    input  logic [HISTORY*64-1:0]   edges,
    input  longint                  newest,
    output real                     pd_v,
    output real                     density
);
  import lane_params::*;

  localparam real DENSITY_BITS = 64.0;

  longint last_bit = -1;

  function automatic int slot(longint n);
    return int'(((n % HISTORY) + HISTORY) % HISTORY);
  endfunction

  function automatic real edge_of(longint n);
    return $bitstoreal(edges[slot(n)*64 +: 64]);
  endfunction

  function automatic bit transition(longint n);
    return bits[slot(n)] != bits[slot(n - 1)];
  endfunction

  // linear in density through the figures at 0.25 and 0.5
  function automatic real at_density(real at_025, real at_050, real rho);
    return at_025 + (at_050 - at_025) * (rho - 0.25) / 0.25;
  endfunction

  initial begin
    pd_v = 0.0;
    density = 0.5;
  end

  always @(tick) begin : evaluate
    real    rho;
    real    lock_ps;
    real    gain;
    real    reference_ps;
    real    error_ui;
    real    charge;
    real    decay;
    longint n;

    if (newest < 0) disable evaluate;
    rho = density < 0.05 ? 0.05 : density;
    lock_ps = at_density(pd_lock_025_ps, pd_lock_050_ps, rho);
    gain = at_density(pd_kpd_025, pd_kpd_050, rho);
    if (gain < 0) gain = 0;

    // data edge at the switch gates nearest the I phase at the pair, less the lock point
    reference_ps = edge_ps + level_shift_ps - d_pd_ps - lock_ps;
    n = newest - 1;
    while (n > newest - HISTORY + 1 && edge_of(n) > reference_ps) n--;
    if (n <= newest - HISTORY + 1)
      $fatal(1, "phase_detector: the transmitter's history does not reach %0.1f ps", reference_ps);
    if (reference_ps - edge_of(n) > edge_of(n + 1) - reference_ps) n++;

    // each edge once, and the density over the bits that passed
    charge = 0.0;
    if (n > last_bit) begin
      for (longint m = (last_bit < n - HISTORY + 2 ? n - HISTORY + 2 : last_bit + 1); m <= n; m++)
        rho += ((transition(m) ? 1.0 : 0.0) - rho) / DENSITY_BITS;
      if (transition(n)) begin
        error_ui = (reference_ps - edge_of(n)) / (edge_of(n + 1) - edge_of(n));
        charge = gain / (density < 0.05 ? 0.05 : density) * error_ui;
      end
      last_bit = n;
      density <= rho;
    end

    decay = $exp(-period_ps / pd_tau_ps);
    pd_v <= pd_v * decay + (1.0 - decay) * charge;
  end

endmodule

`timescale 1ps/1fs

module phase_detector #(parameter int HISTORY = 32) (
    input  logic                    tick,
    input  logic                    publish,
    input  real                     edge_ps,
    input  real                     period_ps,
    input  logic [HISTORY-1:0]      bits,
    input  logic [HISTORY*64-1:0]   edges,
    input  longint                  newest,
    output real                     pd_v,
    output real                     density
);
  import lane_params::*;

  localparam longint SPAN = longint'(HISTORY);
  localparam real DENSITY_BITS = 64.0;

  real    output_state = 0.0;
  real    density_state = 0.5;
  real    next_output = 0.0;
  real    next_density = 0.5;
  longint last_bit = -1;

  assign pd_v = output_state;
  assign density = density_state;

  function automatic int slot(longint n);
    return int'(((n % SPAN) + SPAN) % SPAN);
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

  always @(tick) if (loaded && newest >= 0) begin
    real    rho;
    real    lock_ps;
    real    gain;
    real    reference_ps;
    real    error_ui;
    real    charge;
    real    decay;
    longint n;

    rho = density_state < 0.05 ? 0.05 : density_state;
    lock_ps = at_density(pd_lock_025_ps, pd_lock_050_ps, rho);
    gain = at_density(pd_kpd_025, pd_kpd_050, rho);
    if (gain < 0) gain = 0;

    // data edge at the switch gates nearest the I phase at the pair, less the lock point
    reference_ps = edge_ps + level_shift_ps - d_pd_ps - lock_ps;
    n = newest - 1 - longint'($floor((edge_of(newest - 1) - reference_ps) / 100.0));
    if (n > newest - 1) n = newest - 1;
    while (n < newest - 1 && edge_of(n + 1) <= reference_ps) n++;
    while (n > newest - SPAN + 1 && edge_of(n) > reference_ps) n--;
    if (n <= newest - SPAN + 1)
      $fatal(1, "phase_detector: the transmitter's history does not reach %0.1f ps", reference_ps);
    if (reference_ps - edge_of(n) > edge_of(n + 1) - reference_ps) n++;

    // each edge once, with the density over the bits that passed
    charge = 0.0;
    next_density = density_state;
    if (n > last_bit) begin
      for (longint m = (last_bit < n - SPAN + 2 ? n - SPAN + 2 : last_bit + 1); m <= n; m++)
        next_density += ((transition(m) ? 1.0 : 0.0) - next_density) / DENSITY_BITS;
      // the offset is a charge an edge, given as its mean output at density 0.5
      if (transition(n)) begin
        error_ui = (reference_ps - edge_of(n)) / (edge_of(n + 1) - edge_of(n));
        charge = gain / rho * error_ui + 2.0 * pd_offset_v;
      end
      last_bit = n;
    end

    decay = $exp(-period_ps / pd_tau_ps);
    next_output = output_state * decay + (1.0 - decay) * charge;
  end

  always @(publish) begin
    output_state = next_output;
    density_state = next_density;
  end

endmodule

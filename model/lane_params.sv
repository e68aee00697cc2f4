`timescale 1ps/1fs

package lane_params;

  localparam int CURSOR_FIRST = -2;
  localparam int CURSORS = 12;
  localparam int PHASES_MAX = 16;
  localparam int BANDS = 128;
  localparam int DELAY_CODES = 32;

  // transmitter
  int  tx_prbs;
  int  tx_seed;
  real tx_ppm;
  real tx_start_ps;
  real tx_sj_uipp;
  real tx_sj_hz;
  real tx_rj_ps;
  int  tx_rj_seed;

  // channel and front end
  int  cursor_phases;
  real cursor_v [0:CURSORS*PHASES_MAX-1];
  real ctle_offset_v;
  real noise_v_rms;
  int  noise_seed;

  // latches and DACs
  real latch_offset_a_v;
  real latch_offset_b_v;
  real latch_hysteresis_v;
  real trim_step_a_v;
  real trim_step_b_v;
  real trim_dnl_a_v [0:63];
  real trim_dnl_b_v [0:63];
  real h1_step_v;
  real h1_zero_v;

  // detector
  real pd_kpd_025;
  real pd_kpd_050;
  real pd_lock_025_ps;
  real pd_lock_050_ps;
  real pd_tau_ps;
  real d_pd_ps;
  real level_shift_ps;
  real pd_offset_v;

  // V/I and filter
  real vi_gm_s [0:3];
  real vi_offset_v [0:3];
  real vi_full_scale_a;
  real pump_current_a;
  real filter_r_ohm;
  real filter_c1_f;
  real filter_c2_f;
  real filter_leak_v_per_s;
  real filter_range_v;

  // ring
  real band_f0_hz;
  real band_ratio;
  real band_hz [0:BANDS-1];
  real vco_gain_hz_per_v;
  real ring_start_ps;
  int  ring_dead;
  real ring_stop_ps;
  real converter_max_hz;

  // retiming and alignment
  real quad_ps [0:3];
  real delay_step_ps;
  real delay_ps [0:DELAY_CODES-1];
  real mixer_gain_v;
  real mixer_tau_ps;
  real align_offset_ps;

  // bank and checks
  int  bank_first_bit;
  real codes_known_after_ps;

  bit loaded = 0;

  localparam int NAMES = 55;
  bit  seen [0:NAMES-1];
  logic [63:0] entries [0:NAMES-1];
  logic [PHASES_MAX-1:0] cursor_points [0:CURSORS-1];
  bit  band_set [0:BANDS-1];
  bit  delay_set [0:DELAY_CODES-1];

  function automatic string name_of(int id);
    case (id)
      0: return "tx_prbs";          1: return "tx_seed";          2: return "tx_ppm";
      3: return "tx_start_ps";      4: return "tx_sj_uipp";       5: return "tx_sj_hz";
      6: return "tx_rj_ps";         7: return "tx_rj_seed";       8: return "cursor_phases";
      9: return "cursor_K";           10: return "ctle_offset_v";   11: return "noise_v_rms";
      12: return "noise_seed";      13: return "latch_offset_a_v"; 14: return "latch_offset_b_v";
      15: return "latch_hysteresis_v"; 16: return "trim_step_a_v"; 17: return "trim_step_b_v";
      18: return "trim_dnl_a_v";    19: return "trim_dnl_b_v";    20: return "h1_step_v";
      21: return "h1_zero_v";       22: return "pd_kpd_025";      23: return "pd_kpd_050";
      24: return "pd_lock_025_ps";  25: return "pd_lock_050_ps";  26: return "pd_tau_ps";
      27: return "d_pd_ps";         28: return "level_shift_ps";  29: return "vi_gm_s";
      30: return "vi_offset_v";     31: return "vi_full_scale_a"; 32: return "pump_current_a";
      33: return "filter_r_ohm";    34: return "filter_c1_f";     35: return "filter_c2_f";
      36: return "filter_leak_v_per_s"; 37: return "filter_range_v"; 38: return "band_f0_hz";
      39: return "band_ratio";      40: return "band_hz";         41: return "vco_gain_hz_per_v";
      42: return "ring_start_ps";   43: return "ring_dead";       44: return "ring_stop_ps";
      45: return "converter_max_hz"; 46: return "quad_ps";        47: return "delay_step_ps";
      48: return "delay_ps";        49: return "mixer_gain_v";    50: return "mixer_tau_ps";
      51: return "align_offset_ps"; 52: return "bank_first_bit";  53: return "codes_known_after_ps";
      54: return "pd_offset_v";
      default: return "";
    endcase
  endfunction

  // names that a file may leave out
  function automatic bit optional(int id);
    case (id)
      4, 5, 6, 7, 9, 10, 11, 12, 18, 19, 40, 43, 44, 48, 54: return 1;
      default: return 0;
    endcase
  endfunction

  // tables take an index, every other name a bare value
  function automatic int table_size(int id);
    case (id)
      9: return PHASES_MAX;
      18, 19: return 64;
      29, 30, 46: return 4;
      40: return BANDS;
      48: return DELAY_CODES;
      default: return 0;
    endcase
  endfunction

  // character codes, because Icarus 13 got a chain of comparisons with string literals wrong
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic int word_count(string line);
    int count = 0;
    for (int i = 0; i < line.len(); i++)
      if (!is_space(line[i]) && (i == 0 || is_space(line[i-1]))) count++;
    return count;
  endfunction

  function automatic string word(string line, int position);
    int count = -1;
    int first = 0;
    for (int i = 0; i < line.len(); i++) begin
      if (!is_space(line[i]) && (i == 0 || is_space(line[i-1]))) begin
        count++;
        first = i;
      end
      if (count == position && !is_space(line[i]) && (i == line.len() - 1 || is_space(line[i+1])))
        return line.substr(first, i);
    end
    return "";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_integer(string text);
    int i = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "-" || text[0] == "+") i = 1;
    if (i >= text.len()) return 0;
    for (; i < text.len(); i++) if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with at least one digit before the exponent
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "-" || text[0] == "+") i = 1;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "-" || text[i] == "+")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic int id_of(string name);
    for (int id = 0; id < NAMES; id++) if (id != 9 && name_of(id) == name) return id;
    return -1;
  endfunction

  // cursor k at phase point j, named cursor_0 (main), cursor_1 (h1) ... and cursor_m1 (h-1)
  function automatic int cursor_of(string name);
    string rest;
    bit pre;
    int k;
    if (name.len() < 8 || name.substr(0, 6) != "cursor_") return -1000;
    rest = name.substr(7, name.len() - 1);
    pre = rest[0] == "m";
    if (pre) begin
      if (rest.len() < 2) return -1000;
      rest = rest.substr(1, rest.len() - 1);
    end
    if (!is_integer(rest) || rest[0] == "-" || rest[0] == "+") return -1000;
    k = rest.atoi();
    if (pre) k = -k;
    if ((pre && k == 0) || k < CURSOR_FIRST || k >= CURSOR_FIRST + CURSORS) return -1000;
    return k;
  endfunction

  function automatic int cursor_slot(int k, int phase);
    return (k - CURSOR_FIRST) * PHASES_MAX + phase;
  endfunction

  function automatic real cursor_at(int k, int phase);
    return cursor_v[cursor_slot(k, phase)];
  endfunction

  function automatic void store(int id, int index, int cursor, real value);
    case (id)
      0: tx_prbs = int'(value);
      1: tx_seed = int'(value);
      2: tx_ppm = value;
      3: tx_start_ps = value;
      4: tx_sj_uipp = value;
      5: tx_sj_hz = value;
      6: tx_rj_ps = value;
      7: tx_rj_seed = int'(value);
      8: cursor_phases = int'(value);
      9: cursor_v[cursor_slot(cursor, index)] = value;
      10: ctle_offset_v = value;
      11: noise_v_rms = value;
      12: noise_seed = int'(value);
      13: latch_offset_a_v = value;
      14: latch_offset_b_v = value;
      15: latch_hysteresis_v = value;
      16: trim_step_a_v = value;
      17: trim_step_b_v = value;
      18: trim_dnl_a_v[index] = value;
      19: trim_dnl_b_v[index] = value;
      20: h1_step_v = value;
      21: h1_zero_v = value;
      22: pd_kpd_025 = value;
      23: pd_kpd_050 = value;
      24: pd_lock_025_ps = value;
      25: pd_lock_050_ps = value;
      26: pd_tau_ps = value;
      27: d_pd_ps = value;
      28: level_shift_ps = value;
      29: vi_gm_s[index] = value;
      30: vi_offset_v[index] = value;
      31: vi_full_scale_a = value;
      32: pump_current_a = value;
      33: filter_r_ohm = value;
      34: filter_c1_f = value;
      35: filter_c2_f = value;
      36: filter_leak_v_per_s = value;
      37: filter_range_v = value;
      38: band_f0_hz = value;
      39: band_ratio = value;
      40: begin band_hz[index] = value; band_set[index] = 1; end
      41: vco_gain_hz_per_v = value;
      42: ring_start_ps = value;
      43: ring_dead = int'(value);
      44: ring_stop_ps = value;
      45: converter_max_hz = value;
      46: quad_ps[index] = value;
      47: delay_step_ps = value;
      48: begin delay_ps[index] = value; delay_set[index] = 1; end
      49: mixer_gain_v = value;
      50: mixer_tau_ps = value;
      51: align_offset_ps = value;
      52: bank_first_bit = int'(value);
      53: codes_known_after_ps = value;
      54: pd_offset_v = value;
      default: ;
    endcase
  endfunction

  function automatic void clear();
    tx_sj_uipp = 0; tx_sj_hz = 0; tx_rj_ps = 0; tx_rj_seed = 1;
    ctle_offset_v = 0; noise_v_rms = 0; noise_seed = 1;
    ring_dead = 0; ring_stop_ps = 0; pd_offset_v = 0;
    for (int i = 0; i < CURSORS * PHASES_MAX; i++) cursor_v[i] = 0;
    for (int i = 0; i < 64; i++) begin trim_dnl_a_v[i] = 0; trim_dnl_b_v[i] = 0; end
    for (int i = 0; i < BANDS; i++) band_set[i] = 0;
    for (int i = 0; i < DELAY_CODES; i++) delay_set[i] = 0;
    for (int id = 0; id < NAMES; id++) begin
      seen[id] = 0;
      entries[id] = '0;
    end
    for (int k = 0; k < CURSORS; k++) cursor_points[k] = '0;
  endfunction

  function automatic bit index_ok(int id, int index);
    return index >= 0 && index < table_size(id);
  endfunction

  task automatic load(input string path);
    int fd;
    int line_number;
    int count;
    int id;
    int index;
    int cursor;
    int missing;
    string line;
    string name;
    string text;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lane_params: cannot open %s", path);
    clear();
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      count = word_count(line);
      if (count == 0) continue;
      name = word(line, 0);
      cursor = cursor_of(name);
      id = cursor == -1000 ? id_of(name) : 9;
      if (id < 0) $fatal(1, "%s:%0d: unknown name %s", path, line_number, name);
      if (count != (table_size(id) > 0 ? 3 : 2))
        $fatal(1, "%s:%0d: %s takes %0d words, not %0d", path, line_number, name,
               table_size(id) > 0 ? 3 : 2, count);
      index = 0;
      if (count == 3) begin
        text = word(line, 1);
        if (!is_integer(text)) $fatal(1, "%s:%0d: index %s is not an integer", path, line_number, text);
        index = text.atoi();
        if (!index_ok(id, index)) $fatal(1, "%s:%0d: index %0d is out of range for %s", path, line_number, index, name);
      end
      text = word(line, count - 1);
      if (!is_number(text)) $fatal(1, "%s:%0d: value %s is not a number", path, line_number, text);
      store(id, index, cursor, text.atoreal());
      seen[id] = 1;
      if (id == 9) cursor_points[cursor - CURSOR_FIRST][index] = 1'b1;
      else if (table_size(id) > 0 && table_size(id) <= 64) entries[id][index] = 1'b1;
    end
    $fclose(fd);

    missing = 0;
    for (int i = 0; i < NAMES; i++)
      if (!seen[i] && !optional(i) && !(i == 38 || i == 39 || i == 47)) begin
        $display("lane_params: %s is missing from %s", name_of(i), path);
        missing++;
      end
    // a table that is required, or a cursor that is given, needs every entry
    for (int i = 0; i < NAMES; i++)
      if (!optional(i) && table_size(i) > 0 && table_size(i) <= 64 && entries[i] != (64'd1 << table_size(i)) - 64'd1) begin
        $display("lane_params: %s lacks entries in %s", name_of(i), path);
        missing++;
      end
    for (int k = 0; k < CURSORS; k++)
      if (cursor_points[k] != '0 && cursor_points[k] != PHASES_MAX'((32'd1 << cursor_phases) - 32'd1)) begin
        $display("lane_params: cursor %0d lacks points or has points beyond cursor_phases in %s", k + CURSOR_FIRST, path);
        missing++;
      end
    for (int b = 0; b < BANDS; b++)
      if (!band_set[b]) begin
        if (!seen[38] || !seen[39]) begin
          $display("lane_params: band %0d has no frequency (band_hz, or band_f0_hz with band_ratio)", b);
          missing++;
          break;
        end
        band_hz[b] = band_f0_hz * band_ratio ** b;
      end
    for (int code = 0; code < DELAY_CODES; code++)
      if (!delay_set[code]) begin
        if (!seen[47]) begin
          $display("lane_params: delay code %0d has no delay (delay_ps or delay_step_ps)", code);
          missing++;
          break;
        end
        delay_ps[code] = code * delay_step_ps;
      end
    if (missing > 0) $fatal(1, "lane_params: %0d parameters missing from %s", missing, path);
    if (tx_prbs != 7 && tx_prbs != 31) $fatal(1, "lane_params: tx_prbs must be 7 or 31, not %0d", tx_prbs);
    if (cursor_phases < 1 || cursor_phases > PHASES_MAX)
      $fatal(1, "lane_params: cursor_phases must lie in 1 to %0d", PHASES_MAX);
    if (bank_first_bit < 0 || bank_first_bit > 31) $fatal(1, "lane_params: bank_first_bit must lie in 0 to 31");
    if (filter_r_ohm <= 0 || filter_c1_f <= 0 || filter_c2_f <= 0) $fatal(1, "lane_params: filter elements must be positive");
    loaded = 1;
  endtask

endpackage

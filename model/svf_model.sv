// Real-number model of the dansvf analog macro, with tables from the model bench's block simulations.
`timescale 1ns/1ps

module svf_model (
  input  logic [4:0] bank,
  input  logic [4:0] vtap,
  input  logic [5:0] qcode,
  input  logic [1:0] tone,
  input  logic [3:0] tone_lvl,
  input  logic       att_en,
  input  logic       det_en,
  input  logic       samp1,
  input  logic       samp2,
  input  logic       share,
  input  logic       cmp_clk,
  output logic       cmp_out
);

  localparam int FREQS = 6;              // characterisation frequencies of every table row
  localparam int BANK_ROWS = 32;
  localparam int TAPS = 32;
  localparam int Q_CODES = 64;
  localparam real STEP_NS = 1.0;
  localparam real PI = 3.141592653589793;
  localparam real LEVEL_STEP_DB = 3.0;
  localparam real AMPLITUDE_CODE_0 = 0.2 / 1.7;  // V peak differential at tone_lvl 0

  // TABLES
  real freq_hz [FREQS];
  real g_s [FREQS];                      // integrator, per side: size of g + y12, around the loop
  real g_lag_rad [FREQS];                // and its excess phase
  real gin_s [FREQS];
  real fixed_c_a_f [FREQS], fixed_g_a_s [FREQS];
  real fixed_c_b_f [FREQS], fixed_g_b_s [FREQS];
  real bank_c_f [BANK_ROWS*FREQS], bank_g_s [BANK_ROWS*FREQS];
  real var_c_f [TAPS*FREQS], var_g_s [TAPS*FREQS];
  real vtune_v [TAPS];
  real pad_c_f [Q_CODES*FREQS], pad_g_s [Q_CODES*FREQS];
  real out_gain [FREQS];
  real att_ratio [FREQS];
  real det_quiescent_v, det_gain_v_per_v2, det_max_v, det_tau_ns;
  real store_tau_ns, pedestal1_v, pedestal2_v, droop_v_per_ns;
  real table_offset_v, dac_tau_ns;
  int  loaded;

  // KNOBS
  real f0_scale = 1.0;
  real dac_tau_scale = 1.0;
  int  cmp_stuck = -1;
  real offset_v;
  bit  offset_forced = 1'b0;

  // SYNTHESIZER TONES
  real tone_hz [4];

  // ANALOG STATE
  real vtune, vdet, vdet_first, half1, half2;
  logic samp1_before = 1'b0, samp2_before = 1'b0;

  // ROW SELECTORS
  typedef enum int {
    G, G_LAG, GIN, FIXED_C_A, FIXED_G_A, FIXED_C_B, FIXED_G_B, OUT_GAIN, ATT_RATIO,
    BANK_C, BANK_G, VAR_C, VAR_G, PAD_C, PAD_G
  } row_t;
  real field [8];

  // TABLE FILE
  // One 'name value...' line each. A row of a coded table carries its code after a dot
  // (pad_c_f.24), and a frequency row carries one value for each entry of freq_hz.
  function automatic void put(input string name, input int index, input int count);
    int expected;
    expected = 1;
    if (name == "freq_hz" || name == "g_s" || name == "g_lag_rad" || name == "gin_s" || name == "fixed_c_a_f"
        || name == "fixed_g_a_s" || name == "fixed_c_b_f" || name == "fixed_g_b_s" || name == "out_gain"
        || name == "att_ratio" || name == "bank_c_f" || name == "bank_g_s" || name == "var_c_f"
        || name == "var_g_s" || name == "pad_c_f" || name == "pad_g_s")
      expected = FREQS;
    if (count != expected) $fatal(1, "svf_model: %s takes %0d values, not %0d", name, expected, count);
    for (int k = 0; k < count; k++) begin
      if (name == "freq_hz") freq_hz[k] = field[k];
      else if (name == "g_s") g_s[k] = field[k];
      else if (name == "g_lag_rad") g_lag_rad[k] = field[k];
      else if (name == "gin_s") gin_s[k] = field[k];
      else if (name == "fixed_c_a_f") fixed_c_a_f[k] = field[k];
      else if (name == "fixed_g_a_s") fixed_g_a_s[k] = field[k];
      else if (name == "fixed_c_b_f") fixed_c_b_f[k] = field[k];
      else if (name == "fixed_g_b_s") fixed_g_b_s[k] = field[k];
      else if (name == "out_gain") out_gain[k] = field[k];
      else if (name == "att_ratio") att_ratio[k] = field[k];
      else if (name == "bank_c_f") bank_c_f[index*FREQS + k] = field[k];
      else if (name == "bank_g_s") bank_g_s[index*FREQS + k] = field[k];
      else if (name == "var_c_f") var_c_f[index*FREQS + k] = field[k];
      else if (name == "var_g_s") var_g_s[index*FREQS + k] = field[k];
      else if (name == "pad_c_f") pad_c_f[index*FREQS + k] = field[k];
      else if (name == "pad_g_s") pad_g_s[index*FREQS + k] = field[k];
      else if (name == "vtune_v") vtune_v[index] = field[k];
      else if (name == "det_quiescent_v") det_quiescent_v = field[k];
      else if (name == "det_gain_v_per_v2") det_gain_v_per_v2 = field[k];
      else if (name == "det_max_v") det_max_v = field[k];
      else if (name == "det_tau_ns") det_tau_ns = field[k];
      else if (name == "store_tau_ns") store_tau_ns = field[k];
      else if (name == "pedestal1_v") pedestal1_v = field[k];
      else if (name == "pedestal2_v") pedestal2_v = field[k];
      else if (name == "droop_v_per_ns") droop_v_per_ns = field[k];
      else if (name == "cmp_offset_v") table_offset_v = field[k];
      else if (name == "dac_tau_ns") dac_tau_ns = field[k];
      else $fatal(1, "svf_model: unknown table entry %s", name);
    end
    loaded++;
  endfunction

  task automatic load(input string path);
    int fd, count, dot, index, lines;
    int first;
    real value;
    string line, name, key, code, token;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "svf_model: cannot open %s", path);
    loaded = 0;
    lines = 0;
    while ($fgets(line, fd) != 0) begin
      lines++;
      if (line.len() < 2 || line[0] == "#") continue;
      // Tokens are cut here and read one at a time, because Verilator's $sscanf returns -1
      // when a line ends before its format does.
      count = 0;
      first = -1;
      for (int k = 0; k <= line.len(); k++) begin
        if (k < line.len() && line[k] > 8'd32) begin
          if (first < 0) first = k;
        end else if (first >= 0) begin
          token = line.substr(first, k - 1);
          if (count == 0) name = token;
          else if (count > 8 || $sscanf(token, "%g", value) != 1)
            $fatal(1, "svf_model: %s line %0d is garbled", path, lines);
          else field[count - 1] = value;
          count++;
          first = -1;
        end
      end
      if (count < 2) $fatal(1, "svf_model: %s line %0d is garbled", path, lines);
      key = name;
      index = 0;
      dot = -1;
      for (int k = 0; k < name.len(); k++) if (name[k] == ".") dot = k;
      if (dot > 0) begin
        key = name.substr(0, dot - 1);
        code = name.substr(dot + 1, name.len() - 1);
        index = code.atoi();
      end
      put(key, index, count - 1);
    end
    $fclose(fd);
    // every single entry, every coded row of bank, varactor, tap voltage and pad
    if (loaded != 20 + 2*BANK_ROWS + 3*TAPS + 2*Q_CODES)
      $fatal(1, "svf_model: %s holds %0d entries, %0d expected", path, loaded, 20 + 2*BANK_ROWS + 3*TAPS + 2*Q_CODES);
    if (!offset_forced) offset_v = table_offset_v;
    vtune = vtune_v[vtap];
    vdet = 0.0;
    vdet_first = 0.0;
    half1 = 0.0;
    half2 = 0.0;
  endtask

  // BENCH CONTROLS
  task automatic set_target(input real f_hz, input real q);
    real root;
    root = $sqrt(1.0 + 1.0/(4.0*q*q));
    tone_hz[0] = 0.0;
    tone_hz[1] = f_hz*(root - 1.0/(2.0*q));
    tone_hz[2] = f_hz;
    tone_hz[3] = f_hz*(root + 1.0/(2.0*q));
  endtask

  task automatic set_knob(input string name, input real value);
    if (name == "f0_scale") f0_scale = value;
    else if (name == "dac_tau_scale") dac_tau_scale = value;
    else if (name == "cmp_stuck") cmp_stuck = $rtoi(value);
    else if (name == "cmp_offset_mv") begin
      offset_v = 1e-3*value;
      offset_forced = 1'b1;
    end else $fatal(1, "svf_model: unknown knob %s", name);
  endtask

  // INTERPOLATION
  function automatic real entry(input row_t row, input int code, input int k);
    case (row)
      G:         return g_s[k];
      G_LAG:     return g_lag_rad[k];
      GIN:       return gin_s[k];
      FIXED_C_A: return fixed_c_a_f[k];
      FIXED_G_A: return fixed_g_a_s[k];
      FIXED_C_B: return fixed_c_b_f[k];
      FIXED_G_B: return fixed_g_b_s[k];
      OUT_GAIN:  return out_gain[k];
      ATT_RATIO: return att_ratio[k];
      BANK_C:    return bank_c_f[code*FREQS + k];
      BANK_G:    return bank_g_s[code*FREQS + k];
      VAR_C:     return var_c_f[code*FREQS + k];
      VAR_G:     return var_g_s[code*FREQS + k];
      PAD_C:     return pad_c_f[code*FREQS + k];
      default:   return pad_g_s[code*FREQS + k];
    endcase
  endfunction

  // Linear in frequency between the characterisation points, held beyond them.
  function automatic real coded(input row_t row, input int code, input real f);
    real x;
    if (f <= freq_hz[0]) return entry(row, code, 0);
    for (int k = 1; k < FREQS; k++)
      if (f <= freq_hz[k]) begin
        x = (f - freq_hz[k-1])/(freq_hz[k] - freq_hz[k-1]);
        return entry(row, code, k-1) + x*(entry(row, code, k) - entry(row, code, k-1));
      end
    return entry(row, code, FREQS-1);
  endfunction

  function automatic real at_frequency(input row_t row, input real f);
    return coded(row, 0, f);
  endfunction

  // The varactor law is held against vtune, since the DAC moves vtune between taps.
  function automatic real varactor_part(input row_t row, input real volts, input real f);
    real x;
    if (volts >= vtune_v[0]) return coded(row, 0, f);
    for (int k = 1; k < TAPS; k++)
      if (volts >= vtune_v[k]) begin
        x = (vtune_v[k-1] - volts)/(vtune_v[k-1] - vtune_v[k]);
        return coded(row, k-1, f) + x*(coded(row, k, f) - coded(row, k-1, f));
      end
    return coded(row, TAPS-1, f);
  endfunction

  // FILTER
  // f0 = g / (2 pi sqrt(CA CB)) with node A carrying the pad, input and output stages, and
  // 1/Q = (GA/CA + GB/CB)/w0 - 2 lag, where lag is the excess phase of g + y12. The table
  // values are read at f0, found in a few passes from 300 MHz.
  real core_f0, core_q, core_c_a;        // results of core()

  function automatic void core(input int bank_code, input int q_code, input real volts);
    real c_a, c_b, g_a, g_b, f;
    f = 300e6;
    for (int pass = 0; pass < 4; pass++) begin
      c_a = at_frequency(FIXED_C_A, f) + coded(BANK_C, bank_code, f) + varactor_part(VAR_C, volts, f)
            + coded(PAD_C, q_code, f);
      c_b = at_frequency(FIXED_C_B, f) + coded(BANK_C, bank_code, f) + varactor_part(VAR_C, volts, f);
      f = f0_scale*at_frequency(G, f)/(2.0*PI*$sqrt(c_a*c_b));
    end
    g_a = at_frequency(FIXED_G_A, f) + coded(BANK_G, bank_code, f) + varactor_part(VAR_G, volts, f)
          + coded(PAD_G, q_code, f);
    g_b = at_frequency(FIXED_G_B, f) + coded(BANK_G, bank_code, f) + varactor_part(VAR_G, volts, f);
    core_f0 = f;
    core_c_a = c_a;
    core_q = 1.0/((g_a/c_a + g_b/c_b)/(2.0*PI*f) - 2.0*at_frequency(G_LAG, f));
  endfunction

  function automatic real f0_hz();
    core(int'(bank), int'(qcode), vtune_v[vtap]);
    return core_f0;
  endfunction

  function automatic real q();
    core(int'(bank), int'(qcode), vtune_v[vtap]);
    return core_q;
  endfunction

  // Node A's bandpass |H(f)| = (gin/CA) w / sqrt((w0^2 - w^2)^2 + (w w0/Q)^2), then the output
  // stage and the attenuator.
  function automatic real detector_amplitude(input real f);
    real w, w0, node_a;
    if (f <= 0.0) return 0.0;
    core(int'(bank), int'(qcode), vtune);
    w = 2.0*PI*f;
    w0 = 2.0*PI*core_f0;
    node_a = AMPLITUDE_CODE_0*10.0**(-LEVEL_STEP_DB*tone_lvl/20.0)
             *(at_frequency(GIN, f)/core_c_a)*w/$sqrt((w0*w0 - w*w)**2 + (w*w0/core_q)**2);
    return node_a*at_frequency(OUT_GAIN, f)*(att_en ? at_frequency(ATT_RATIO, f) : 1.0);
  endfunction

  // The centre as an AC sweep at the output reads it, sqrt(fl fh) of the -3 dB points of
  // gin |H| out_gain, which the input and output stages tilt at the low end.
  function automatic real output_gain(input real f);
    real w, w0;
    w = 2.0*PI*f;
    w0 = 2.0*PI*core_f0;
    return (at_frequency(GIN, f)/core_c_a)*w/$sqrt((w0*w0 - w*w)**2 + (w*w0/core_q)**2)*at_frequency(OUT_GAIN, f);
  endfunction

  function automatic real peak_hz();
    real f, top, level, low_edge, high_edge, previous;
    core(int'(bank), int'(qcode), vtune_v[vtap]);
    top = 0.0;
    for (int k = 0; k <= 2000; k++) begin
      level = output_gain(core_f0*(0.5 + 0.001*k));
      if (level > top) top = level;
    end
    low_edge = 0.0;
    high_edge = 0.0;
    previous = output_gain(core_f0*0.5);
    for (int k = 1; k <= 2000; k++) begin
      f = core_f0*(0.5 + 0.001*k);
      level = output_gain(f);
      if (low_edge == 0.0 && previous < top/$sqrt(2.0) && level >= top/$sqrt(2.0))
        low_edge = f - 0.001*core_f0*(level - top/$sqrt(2.0))/(level - previous);
      if (previous >= top/$sqrt(2.0) && level < top/$sqrt(2.0))
        high_edge = f - 0.001*core_f0*(level - top/$sqrt(2.0))/(level - previous);
      previous = level;
    end
    if (low_edge == 0.0 || high_edge == 0.0) return 0.0;
    return $sqrt(low_edge*high_edge);
  endfunction

  // DETECTOR, STORE AND DAC
  // vdet = K a^2 above its quiescent level, clipped, through two equal poles. The DAC settles
  // with one pole. A half that stops sampling takes its pedestal. Only half 1 droops, because
  // the leak is gate tunnelling into the comparator's input device on vstore.
  // The response is computed again only when a code, the tone or vtune has moved, and vtune
  // snaps to its tap once within a microvolt, which keeps Icarus fast.
  real target, amplitude, det_alpha, store_alpha, dac_alpha;
  real seen_vtune = -1.0;
  logic [4:0] seen_bank;
  logic [5:0] seen_qcode;
  logic [1:0] seen_tone;
  logic [3:0] seen_lvl;
  logic seen_att, seen_det;

  always begin
    #(STEP_NS);
    if (loaded > 0) begin
      if (vtune != vtune_v[vtap]) begin
        dac_alpha = 1.0 - $exp(-STEP_NS/(dac_tau_ns*dac_tau_scale));
        vtune += (vtune_v[vtap] - vtune)*dac_alpha;
        if (vtune - vtune_v[vtap] < 1e-6 && vtune_v[vtap] - vtune < 1e-6) vtune = vtune_v[vtap];
      end
      if (vtune != seen_vtune || bank != seen_bank || qcode != seen_qcode || tone != seen_tone
          || tone_lvl != seen_lvl || att_en != seen_att || det_en != seen_det) begin
        if (det_en) begin
          if (tone != 2'd0 && tone_hz[tone] <= 0.0) $fatal(1, "svf_model: tone %0d requested before set_target", tone);
          amplitude = detector_amplitude(tone_hz[tone]);
          target = det_quiescent_v + det_gain_v_per_v2*amplitude*amplitude;
          if (target > det_max_v) target = det_max_v;
        end else target = 0.0;
        {seen_bank, seen_qcode, seen_tone, seen_lvl, seen_att, seen_det} = {bank, qcode, tone, tone_lvl, att_en, det_en};
        seen_vtune = vtune;
      end
      det_alpha = 1.0 - $exp(-STEP_NS/det_tau_ns);
      store_alpha = 1.0 - $exp(-STEP_NS/store_tau_ns);
      vdet_first += (target - vdet_first)*det_alpha;
      vdet += (vdet_first - vdet)*det_alpha;

      if (samp1) half1 += (vdet - half1)*store_alpha;
      else if (samp1_before) half1 += pedestal1_v;
      else half1 += droop_v_per_ns*STEP_NS;
      if (samp2) half2 += (vdet - half2)*store_alpha;
      else if (samp2_before) half2 += pedestal2_v;
      if (share) begin
        half1 = (half1 + half2)/2.0;
        half2 = half1;
      end
      samp1_before = samp1;
      samp2_before = samp2;
    end
  end

  // COMPARATOR
  // vdet against half 1 (vstore), with the offset at its input.
  initial cmp_out = 1'b0;
  always @(posedge cmp_clk)
    if (cmp_stuck >= 0) cmp_out <= cmp_stuck[0];
    else cmp_out <= (vdet - half1) > offset_v;

endmodule

// Synthesizer handshake: tone_ready pulses for one clock, a set number of clocks after each new tone.
module svf_synth (
  input  logic       clk,
  input  logic [1:0] tone,
  output logic       tone_ready
);

  int hop_cycles = 1;
  int remaining = 0;
  logic [1:0] tone_seen = 2'd0;

  task automatic set_hop(input int cycles);
    if (cycles < 1) $fatal(1, "svf_synth: a hop takes at least one clock");
    hop_cycles = cycles;
  endtask

  initial tone_ready = 1'b0;
  always @(posedge clk) begin
    tone_seen <= tone;
    tone_ready <= 1'b0;
    if (tone != tone_seen && tone != 2'd0) begin
      remaining <= hop_cycles - 1;
      tone_ready <= hop_cycles == 1;
    end else if (remaining > 0) begin
      remaining <= remaining - 1;
      tone_ready <= remaining == 1;
    end
  end

endmodule

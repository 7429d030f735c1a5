`timescale 1ns/1ps

// Real-number model of the loris-monitor loop: two delaying switched-capacitor integrators in a
// second-order CIFB loop, a comparator and a one-bit DAC, updated once a clock. The comparator
// decides on integrator 2 at the rising clk edge, the bit is registered on the falling edge, and in
// phase 2 (clk low) both integrators take their charge with the OTA errors and noise of the corner.
// Every figure comes from the parameter file named by +params=FILE, read at time 0.
module loris_modulator(input logic clk, input logic rst_n, input real vin, output logic bs);

  localparam real PI = 3.14159265358979323846;
  localparam int MAX_GAIN_ROWS = 64;

  // Flicker bank: first-order sources two a decade from 1 Hz up to fclk/2
  localparam int FLICKER_PER_DECADE = 2;
  localparam real FLICKER_LOWEST_HZ = 1.0;
  localparam int MAX_FLICKER = 16;

  // Noise streams, each with its own seeded generator
  localparam int KTC = 0;
  localparam int SAMPLED = 1;
  localparam int WHITE = 2;
  localparam int FLICKER = 3;
  localparam int STREAMS_PER_OTA = FLICKER + MAX_FLICKER;

  // Parameters of the corner
  string corner;
  int sample;
  real fclk_hz, vref_v, a1, c2, b2, cp1_ratio, cp2_ratio, test_pos_v, test_neg_v;
  real ota_offset_v[1:2], ota_ugf_hz[1:2], ota_pm_deg[1:2], ota_slew_v_per_s[1:2];
  real ota_noise_white_v2_hz[1:2], ota_noise_flicker_v2[1:2], ota_sampled_v2[1:2], ktc_v2[1:2];
  real comp_offset_v, t_settle_s;
  real gain_vout_v[1:2][0:MAX_GAIN_ROWS-1];
  real gain_db[1:2][0:MAX_GAIN_ROWS-1];
  int gain_rows[1:2];
  bit loaded = 0;

  // Loop state
  real y1 = 0.0, y2 = 0.0;
  logic decision = 1'b0;
  real flicker_v[1:2];

  // Noise generator state
  // Streams are numbered STREAMS_PER_OTA * (ota - 1) + source, in flat arrays for speed
  real mrg[0:6*2*STREAMS_PER_OTA-1];
  real spare[0:2*STREAMS_PER_OTA-1];
  bit spare_ready[0:2*STREAMS_PER_OTA-1];
  real flicker_state[0:2*MAX_FLICKER-1];
  real flicker_rho[0:MAX_FLICKER-1];
  real flicker_drive[0:MAX_FLICKER-1];
  real flicker_sigma[1:2];
  int flicker_count;

  // Parameter file, as read
  string params_file;
  string entry_name[$];
  string entry_value[$];
  int entry_line[$];
  string tokens[$];
  string known_names[$];

  // ------------------------------------------------------------------------------------------
  // Parameter file

  function automatic bit is_space(byte character);
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic void split(input string text);
    int start;
    tokens.delete();
    start = -1;
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || is_space(text[i])) begin
        if (start >= 0) tokens.push_back(text.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic string strip_comment(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] == "#") begin
        if (i == 0) return "";
        return text.substr(0, i - 1);
      end
    return text;
  endfunction

  function automatic bit known(input string name);
    foreach (known_names[i]) if (known_names[i] == name) return 1;
    return 0;
  endfunction

  function automatic int entry_count(input string name);
    int count = 0;
    foreach (entry_name[i]) if (entry_name[i] == name) count++;
    return count;
  endfunction

  function automatic int entry_index(input string name);
    foreach (entry_name[i]) if (entry_name[i] == name) return i;
    return -1;
  endfunction

  // One real from a token. $sscanf takes "1.5x" as 1.5, so a second field must stay empty, and a
  // NaN or an infinity is refused because it would spread through the loop silently.
  function automatic real to_number(input string token, input string name, input int line);
    real value;
    string rest;
    if ($sscanf(token, "%f%s", value, rest) != 1 || value != value || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "%s line %0d: %s: '%s' is not a number", params_file, line, name, token);
    return value;
  endfunction

  function automatic real number(input string name);
    int index = entry_index(name);
    split(entry_value[index]);
    if (tokens.size() != 1)
      $fatal(1, "%s line %0d: %s takes one value, got %0d", params_file, entry_line[index], name,
             tokens.size());
    return to_number(tokens[0], name, entry_line[index]);
  endfunction

  function automatic real positive(input string name);
    real value = number(name);
    if (value <= 0.0) $fatal(1, "%s: %s must be above zero, got %g", params_file, name, value);
    return value;
  endfunction

  function automatic real not_negative(input string name);
    real value = number(name);
    if (value < 0.0) $fatal(1, "%s: %s must not be negative, got %g", params_file, name, value);
    return value;
  endfunction

  task automatic read_gain_table(input int ota, input string name);
    gain_rows[ota] = 0;
    foreach (entry_name[i]) if (entry_name[i] == name) begin
      split(entry_value[i]);
      if (tokens.size() != 2)
        $fatal(1, "%s line %0d: %s takes an output level and a gain, got %0d values", params_file,
               entry_line[i], name, tokens.size());
      if (gain_rows[ota] == MAX_GAIN_ROWS)
        $fatal(1, "%s line %0d: %s has more than %0d rows", params_file, entry_line[i], name,
               MAX_GAIN_ROWS);
      gain_vout_v[ota][gain_rows[ota]] = to_number(tokens[0], name, entry_line[i]);
      gain_db[ota][gain_rows[ota]] = to_number(tokens[1], name, entry_line[i]);
      if (gain_db[ota][gain_rows[ota]] <= 0.0)
        $fatal(1, "%s line %0d: %s gain must be above 0 dB", params_file, entry_line[i], name);
      if (gain_rows[ota] > 0 && gain_vout_v[ota][gain_rows[ota]] <= gain_vout_v[ota][gain_rows[ota] - 1])
        $fatal(1, "%s line %0d: %s output levels must be strictly increasing", params_file,
               entry_line[i], name);
      gain_rows[ota]++;
    end
    if (gain_rows[ota] < 3)
      $fatal(1, "%s: %s needs at least 3 rows, got %0d", params_file, name, gain_rows[ota]);
  endtask

  task automatic read_params();
    string line, value, token;
    int file, line_number;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "no parameter file: give +params=FILE");
    file = $fopen(params_file, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", params_file);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split(strip_comment(line));
      if (tokens.size() > 0) begin
        value = "";
        for (int i = 1; i < tokens.size(); i++) begin
          token = tokens[i];
          if (i == 1) value = token;
          else value = {value, " ", token};
        end
        entry_name.push_back(tokens[0]);
        entry_value.push_back(value);
        entry_line.push_back(line_number);
      end
    end
    $fclose(file);

    split({"corner sample fclk_hz vref_v a1 c2 b2 cp1_ratio cp2_ratio test_pos_v test_neg_v ",
           "ota1_gain ota1_offset_v ota1_ugf_hz ota1_pm_deg ota1_slew_v_per_s ",
           "ota1_noise_white_v2_hz ota1_noise_flicker_v2 ota1_sampled_v2 ktc1_v2 ",
           "ota2_gain ota2_offset_v ota2_ugf_hz ota2_pm_deg ota2_slew_v_per_s ",
           "ota2_noise_white_v2_hz ota2_noise_flicker_v2 ota2_sampled_v2 ktc2_v2 ",
           "comp_offset_v t_settle_s"});
    foreach (tokens[i]) known_names.push_back(tokens[i]);

    foreach (entry_name[i])
      if (!known(entry_name[i]))
        $fatal(1, "%s line %0d: unknown name %s", params_file, entry_line[i], entry_name[i]);
    foreach (known_names[i]) begin
      if (entry_count(known_names[i]) == 0) $fatal(1, "%s: %s is missing", params_file, known_names[i]);
      if (entry_count(known_names[i]) > 1 && known_names[i] != "ota1_gain" && known_names[i] != "ota2_gain")
        $fatal(1, "%s: %s is given %0d times", params_file, known_names[i], entry_count(known_names[i]));
    end

    corner = entry_value[entry_index("corner")];
    if (corner == "") $fatal(1, "%s: corner has no value", params_file);
    sample = int'(not_negative("sample"));
    if (real'(sample) != number("sample"))
      $fatal(1, "%s: sample must be a whole number", params_file);

    fclk_hz = positive("fclk_hz");
    vref_v = positive("vref_v");
    a1 = positive("a1");
    c2 = positive("c2");
    b2 = positive("b2");
    cp1_ratio = not_negative("cp1_ratio");
    cp2_ratio = not_negative("cp2_ratio");
    test_pos_v = number("test_pos_v");
    test_neg_v = number("test_neg_v");

    read_gain_table(1, "ota1_gain");
    ota_offset_v[1] = number("ota1_offset_v");
    ota_ugf_hz[1] = positive("ota1_ugf_hz");
    ota_pm_deg[1] = number("ota1_pm_deg");
    ota_slew_v_per_s[1] = positive("ota1_slew_v_per_s");
    ota_noise_white_v2_hz[1] = not_negative("ota1_noise_white_v2_hz");
    ota_noise_flicker_v2[1] = not_negative("ota1_noise_flicker_v2");
    ota_sampled_v2[1] = not_negative("ota1_sampled_v2");
    ktc_v2[1] = not_negative("ktc1_v2");

    read_gain_table(2, "ota2_gain");
    ota_offset_v[2] = number("ota2_offset_v");
    ota_ugf_hz[2] = positive("ota2_ugf_hz");
    ota_pm_deg[2] = number("ota2_pm_deg");
    ota_slew_v_per_s[2] = positive("ota2_slew_v_per_s");
    ota_noise_white_v2_hz[2] = not_negative("ota2_noise_white_v2_hz");
    ota_noise_flicker_v2[2] = not_negative("ota2_noise_flicker_v2");
    ota_sampled_v2[2] = not_negative("ota2_sampled_v2");
    ktc_v2[2] = not_negative("ktc2_v2");

    comp_offset_v = number("comp_offset_v");
    t_settle_s = positive("t_settle_s");
  endtask

  // ------------------------------------------------------------------------------------------
  // Noise generators

  function int stream_of(input int ota, input int source);
    return STREAMS_PER_OTA * (ota - 1) + source;
  endfunction

  // splitmix64
  function automatic logic [63:0] mix(input logic [63:0] value);
    logic [63:0] z = value + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // MRG32k3a (L'Ecuyer), uniform on (0, 1). It runs in double arithmetic, which Icarus does far
  // faster than 64-bit vector operations. The functions run every clock are static for the same
  // reason.
  localparam real M1 = 4294967087.0;
  localparam real M2 = 4294944443.0;

  function real uniform(input int stream);
    real p1, p2;
    int base;
    base = 6 * stream;

    p1 = 1403580.0 * mrg[base + 1] - 810728.0 * mrg[base];
    p1 = p1 - $rtoi(p1 / M1) * M1;
    if (p1 < 0.0) p1 = p1 + M1;
    mrg[base] = mrg[base + 1];
    mrg[base + 1] = mrg[base + 2];
    mrg[base + 2] = p1;

    p2 = 527612.0 * mrg[base + 5] - 1370589.0 * mrg[base + 3];
    p2 = p2 - $rtoi(p2 / M2) * M2;
    if (p2 < 0.0) p2 = p2 + M2;
    mrg[base + 3] = mrg[base + 4];
    mrg[base + 4] = mrg[base + 5];
    mrg[base + 5] = p2;

    return (p1 > p2 ? p1 - p2 : p1 - p2 + M1) / (M1 + 1.0);
  endfunction

  // Box-Muller, each pair from one stream; the second value is kept for the next call
  function real gaussian(input int stream);
    real radius, angle;
    if (spare_ready[stream]) begin
      spare_ready[stream] = 1'b0;
      return spare[stream];
    end
    radius = $sqrt(-2.0 * $ln(uniform(stream)));
    angle = 2.0 * PI * uniform(stream);
    spare[stream] = radius * $sin(angle);
    spare_ready[stream] = 1'b1;
    return radius * $cos(angle);
  endfunction

  // Each stream starts from its own six words of splitmix64 on the seed and the stream number
  task automatic seed_streams(input int seed);
    logic [63:0] word;
    for (int stream = 0; stream < 2 * STREAMS_PER_OTA; stream++) begin
      word = mix(64'(seed)) ^ 64'(stream);
      for (int i = 0; i < 6; i++) begin
        word = mix(word);
        mrg[6 * stream + i] = real'(word[31:0] % (i < 3 ? 32'd4294967087 : 32'd4294944443));
      end
      if (mrg[6 * stream] == 0.0) mrg[6 * stream] = 1.0;
      if (mrg[6 * stream + 3] == 0.0) mrg[6 * stream + 3] = 1.0;
      spare_ready[stream] = 1'b0;
    end
  endtask

  // A sum of first-order sources x[n] = rho x[n-1] + sqrt(1 - rho^2) sigma w[n] with corners f_k
  // spaced r = 10^(1/2) apart gives S(f) = sum 2 sigma^2 / (pi f_k (1 + (f/f_k)^2)), which follows
  // K/f for sigma^2 = K ln(r). From 20 Hz to 2 kHz the sum lies within 0.1 dB of K/f.
  task automatic build_flicker_bank();
    real ratio = 10.0 ** (1.0 / FLICKER_PER_DECADE);
    real corner_hz = FLICKER_LOWEST_HZ;
    flicker_count = 0;
    while (corner_hz <= fclk_hz / 2.0) begin
      if (flicker_count == MAX_FLICKER) $fatal(1, "flicker bank: fclk_hz %g needs more than %0d sources",
                                                fclk_hz, MAX_FLICKER);
      flicker_rho[flicker_count] = $exp(-2.0 * PI * corner_hz / fclk_hz);
      flicker_drive[flicker_count] = $sqrt(1.0 - flicker_rho[flicker_count] ** 2);
      flicker_count++;
      corner_hz = corner_hz * ratio;
    end

    // Each source starts from its stationary spread, so the record needs no warm-up
    for (int ota = 1; ota <= 2; ota++) begin
      flicker_sigma[ota] = $sqrt(ota_noise_flicker_v2[ota] * $ln(ratio));
      for (int k = 0; k < flicker_count; k++)
        flicker_state[MAX_FLICKER * (ota - 1) + k] = flicker_sigma[ota] * gaussian(stream_of(ota, FLICKER + k));
    end
  endtask

  function real next_flicker(input int ota);
    real sum;
    int state, stream;
    sum = 0.0;
    state = MAX_FLICKER * (ota - 1);
    stream = stream_of(ota, FLICKER);
    for (int k = 0; k < flicker_count; k++) begin
      flicker_state[state + k] = flicker_rho[k] * flicker_state[state + k]
                               + flicker_drive[k] * flicker_sigma[ota] * gaussian(stream + k);
      sum += flicker_state[state + k];
    end
    return sum;
  endfunction

  // Input-referred noise of one integrator for this clock. White noise of one-sided density S
  // sampled at fclk has a variance of S fclk / 2 a sample. A source of zero variance draws nothing,
  // which leaves the other streams as they are.
  function real input_noise(input int ota);
    real sum;
    sum = 0.0;
    if (ktc_v2[ota] > 0.0) sum += $sqrt(ktc_v2[ota]) * gaussian(stream_of(ota, KTC));
    if (ota_sampled_v2[ota] > 0.0) sum += $sqrt(ota_sampled_v2[ota]) * gaussian(stream_of(ota, SAMPLED));
    if (ota_noise_white_v2_hz[ota] > 0.0)
      sum += $sqrt(ota_noise_white_v2_hz[ota] * fclk_hz / 2.0) * gaussian(stream_of(ota, WHITE));
    flicker_v[ota] = ota_noise_flicker_v2[ota] > 0.0 ? next_flicker(ota) : 0.0;
    return sum + flicker_v[ota];
  endfunction

  // ------------------------------------------------------------------------------------------
  // Integrator

  // Gain at an output level, linear in dB between rows and held beyond the end rows
  function real gain_at(input int ota, input real vout);
    int last;
    real db;
    last = gain_rows[ota] - 1;
    db = gain_db[ota][last];
    if (vout <= gain_vout_v[ota][0]) db = gain_db[ota][0];
    else
      for (int i = 0; i < last; i++)
        if (vout >= gain_vout_v[ota][i] && vout < gain_vout_v[ota][i + 1])
          db = gain_db[ota][i] + (vout - gain_vout_v[ota][i]) / (gain_vout_v[ota][i + 1] - gain_vout_v[ota][i])
                                 * (gain_db[ota][i + 1] - gain_db[ota][i]);
    return 10.0 ** (db / 20.0);
  endfunction

  // Charge on the summing node with an OTA of gain A, whose input sits at -y/A. Ci holds y_old in
  // phase 1, and in phase 2 the input capacitors (total ratio cs to Ci) join with their charge q
  // (in units of Ci volts) and the parasitic cp. Conservation gives
  //   y_new (1 + (1 + cp + cs)/A) = y_old (1 + (1 + cp)/A) + q
  // so the leak is (1 + (1 + cp)/A) / (1 + (1 + cp + cs)/A) and the gain error 1 / (1 + (1 + cp + cs)/A).
  // A is read at the ideal end value y_old + q.
  function real charge_target(input int ota, input real y_old, input real charge, input real cs,
                              input real cp);
    real gain;
    gain = gain_at(ota, y_old + charge);
    return (y_old * (1.0 + (1.0 + cp) / gain) + charge) / (1.0 + (1.0 + cp + cs) / gain);
  endfunction

  // Phase-2 transfer with one pole and slew limiting, as in Malcovati et al., "Behavioral modeling
  // of switched-capacitor sigma-delta modulators" (IEEE Trans. Circuits and Systems I, 2003). The
  // output slews while the linear response would ask for more than the slew rate, which lasts
  // |step|/SR - tau, and then settles exponentially over what is left of t_settle_s.
  function real settle(input int ota, input real y_old, input real target);
    real tau, slew, step, direction, slew_time;
    tau = 1.0 / (2.0 * PI * ota_ugf_hz[ota]);
    slew = ota_slew_v_per_s[ota];
    step = target - y_old;
    direction = step < 0.0 ? -1.0 : 1.0;

    if (direction * step <= slew * tau) return target - step * $exp(-t_settle_s / tau);
    slew_time = direction * step / slew - tau;
    if (slew_time >= t_settle_s) return y_old + direction * slew * t_settle_s;
    return target - direction * slew * tau * $exp(-(t_settle_s - slew_time) / tau);
  endfunction

  // ------------------------------------------------------------------------------------------
  // Loop

  initial begin
    int seed;
    read_params();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed_streams(seed);
    build_flicker_bank();
    flicker_v[1] = 0.0;
    flicker_v[2] = 0.0;
    loaded = 1;
  end

  // Comparator at the start of phase 1
  always @(posedge clk) decision <= y2 + comp_offset_v > 0.0;

  // Phase 2. Cs1 sampled vin and Cs2 sampled y1 through phase 1, so both transfers start from the
  // values at the falling edge, and the bit registered now drives both DAC branches and BS.
  always @(negedge clk or negedge rst_n) begin
    real v, u1, u2, charge1, charge2, y1_sampled;

    if (!rst_n) begin
      y1 = 0.0;
      y2 = 0.0;
      bs <= 1'b0;
    end else if (loaded) begin
      v = decision ? 1.0 : -1.0;
      u1 = vin + ota_offset_v[1] + input_noise(1);
      y1_sampled = y1;
      u2 = y1_sampled + ota_offset_v[2] + input_noise(2);

      charge1 = a1 * (u1 - v * vref_v);
      charge2 = c2 * u2 - b2 * v * vref_v;
      y1 = settle(1, y1, charge_target(1, y1, charge1, a1, cp1_ratio));
      y2 = settle(2, y2, charge_target(2, y2, charge2, c2 + b2, cp2_ratio));
      bs <= decision;
    end
  end

endmodule

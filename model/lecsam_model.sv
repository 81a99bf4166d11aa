// LECSAM real-number model

module lecsam_model;

  localparam int  UNITS = 15;
  localparam int  TRIM_BITS = 5;
  localparam real PI = 3.14159265358979323846;
  localparam real CLOCK_PERIOD = 10e-9;

  // capacitances a side (F)
  real unit_p [1:UNITS];
  real unit_n [1:UNITS];
  real pair_p, pair_n;
  real load_p, load_n;
  real trim_a [0:TRIM_BITS-1];
  real trim_b [0:TRIM_BITS-1];

  // drawn values, kept so that every mismatch draw starts from them
  real drawn_unit_p [1:UNITS];
  real drawn_unit_n [1:UNITS];
  real drawn_pair_p, drawn_pair_n;

  // sampling, share and word timing
  real vcm = 0.35;
  real sampling_gain = 1.0;
  real sampling_phase = 0.0;
  real share_residue = 0.0;
  int  latency = 1;
  int  trim_code = 16;

  // calibration word lines of the engine: word 8, word 7, or the DDS word when both are low
  logic force8 = 1'b0;
  logic force7 = 1'b0;

  // offsets: a unit's sampled charge (as a differential input voltage), the fixed charge of the
  // switches and the trim (as a settled output level), the comparator behind the chopper
  real unit_offset = 0.0;
  real fixed_offset = 0.0;
  real comparator_offset = 0.0;

  // comparator seen through the chopper (V, s): its thresholds on outp - outn in each chopper
  // state, its regeneration, the engine's reading window and the kicks it leaves on the pair
  real threshold_0 = 0.0;
  real threshold_1 = 0.0;
  real decision_1mv = 0.0;
  real decision_tau = 0.0;
  real window = 1.0;
  real kick_strobe_0 = 0.0;
  real kick_strobe_1 = 0.0;
  real kick_chop = 0.0;

  // outp - outn at the reset release; unset means the settled level at code 16 under word 8
  real release_level = 0.0;
  bit  release_given = 1'b0;

  // input tone
  real input_amplitude = 0.2;
  real input_frequency = 10e6;
  real input_phase = 0.0;

  // state
  real vout_p, vout_n;
  int  cycle;
  int  word_line [0:7];

  // mismatch generator
  longint unsigned random_state;

  function automatic real differential();
    return vout_p - vout_n;
  endfunction

  // Reset the held outputs and the word pipeline
  task automatic start(input int first_word);
    vout_p = vcm;
    vout_n = vcm;
    cycle = 0;
    for (int stage = 0; stage < 8; stage++) word_line[stage] = first_word;
  endtask

  // Set one plate: kind 0 and 1 are the units' p and n plates, 2 and 3 the trim bits' a and b
  function automatic void set_capacitance(input int kind, input int index, input real value);
    case (kind)
      0: unit_p[index] = value;
      1: unit_n[index] = value;
      2: trim_a[index] = value;
      3: trim_b[index] = value;
      default: $fatal(1, "lecsam_model: no plate kind %0d", kind);
    endcase
  endfunction

  // Keep the drawn capacitances as the base of the mismatch draws
  task automatic keep_drawn();
    for (int unit = 1; unit <= UNITS; unit++) begin
      drawn_unit_p[unit] = unit_p[unit];
      drawn_unit_n[unit] = unit_n[unit];
    end
    drawn_pair_p = pair_p;
    drawn_pair_n = pair_n;
  endtask

  // xorshift64* with Box-Muller, so that a seed gives the same draws in every simulator
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    return radius * $cos(angle);
  endfunction

  // Draw unit and pair mismatch around the drawn values; sigma is relative, a plate each
  task automatic draw(input longint unsigned seed, input real unit_sigma, input real pair_sigma);
    random_state = seed * 64'h9E3779B97F4A7C15 + 64'h632BE59BD9B4E019;
    if (random_state == 0) random_state = 64'h1;
    for (int unit = 1; unit <= UNITS; unit++) begin
      unit_p[unit] = drawn_unit_p[unit] * (1.0 + unit_sigma * gaussian());
      unit_n[unit] = drawn_unit_n[unit] * (1.0 + unit_sigma * gaussian());
    end
    pair_p = drawn_pair_p * (1.0 + pair_sigma * gaussian());
    pair_n = drawn_pair_n * (1.0 + pair_sigma * gaussian());
  endtask

  // Input difference at this cycle's sampling instant, through the sampling loss
  function automatic real sampled_input();
    return sampling_gain * input_amplitude
      * $sin(2.0 * PI * input_frequency * CLOCK_PERIOD * cycle + input_phase + sampling_phase);
  endfunction

  // One clock cycle: the word launched now enters the pipeline, the units sample in phase 1
  // and share onto the output pair in phase 2
  task automatic step(input int launched_word);
    int  word;
    real input_half, sample_p, sample_n;
    real charge_p, charge_n, shared_p, shared_n, total_p, total_n;

    // word acting in this cycle
    for (int stage = 7; stage > 0; stage--) word_line[stage] = word_line[stage-1];
    word_line[0] = launched_word;
    word = force8 ? 8 : force7 ? 7 : word_line[latency];

    // units sample in phase 1
    input_half = 0.5 * (sampled_input() + unit_offset);
    sample_p = vcm + input_half;
    sample_n = vcm - input_half;

    // units share straight (unit <= word) or crossed
    charge_p = 0.0;
    charge_n = 0.0;
    shared_p = 0.0;
    shared_n = 0.0;
    for (int unit = 1; unit <= UNITS; unit++) begin
      if (unit <= word) begin
        charge_p += unit_p[unit] * sample_p;
        charge_n += unit_n[unit] * sample_n;
        shared_p += unit_p[unit];
        shared_n += unit_n[unit];
      end else begin
        charge_p += unit_n[unit] * sample_n;
        charge_n += unit_p[unit] * sample_p;
        shared_p += unit_n[unit];
        shared_n += unit_p[unit];
      end
    end

    // trim bits: plate a holds vcm and plate b ground, straight when the bit is set
    for (int bit_index = 0; bit_index < TRIM_BITS; bit_index++) begin
      if (trim_code[bit_index]) begin
        charge_p += trim_a[bit_index] * vcm;
        shared_p += trim_a[bit_index];
        shared_n += trim_b[bit_index];
      end else begin
        charge_n += trim_a[bit_index] * vcm;
        shared_n += trim_a[bit_index];
        shared_p += trim_b[bit_index];
      end
    end

    // fixed charge of the switches, scaled to settle at fixed_offset
    charge_p += 0.5 * fixed_offset * shared_p;
    charge_n -= 0.5 * fixed_offset * shared_n;

    // charge sharing with the held pair, short of completion by share_residue
    total_p = pair_p + load_p + shared_p;
    total_n = pair_n + load_n + shared_n;
    vout_p += (1.0 - share_residue) * ((charge_p + (pair_p + load_p) * vout_p) / total_p - vout_p);
    vout_n += (1.0 - share_residue) * ((charge_n + (pair_n + load_n) * vout_n) / total_n - vout_n);
    cycle++;
  endtask

  // Threshold of the comparator on outp - outn. Its own input offset is turned round by the
  // chopper: straight it decides on v + offset, swapped on -v + offset.
  function automatic real threshold(input logic chop);
    return chop ? threshold_1 + comparator_offset : threshold_0 - comparator_offset;
  endfunction

  // Decision on the held outputs: high when v > threshold straight, when v < threshold swapped
  function automatic logic decision(input logic chop);
    return chop ? differential() < threshold(chop) : differential() > threshold(chop);
  endfunction

  // Strobe to latched decision: t = t1mV + tau ln(1 mV / |v - threshold|)
  function automatic real decision_delay(input logic chop);
    real overdrive;
    if (decision_tau == 0.0) return decision_1mv;
    overdrive = differential() - threshold(chop);
    if (overdrive < 0.0) overdrive = -overdrive;
    if (overdrive == 0.0) return 1.0e30;
    return decision_1mv + decision_tau * $ln(1.0e-3 / overdrive);
  endfunction

  // Step of outp - outn, split between the two sides
  task automatic kick(input real step);
    vout_p += 0.5 * step;
    vout_n -= 0.5 * step;
  endtask

  // Set outp - outn about vcm
  task automatic hold(input real level);
    vout_p = vcm + 0.5 * level;
    vout_n = vcm - 0.5 * level;
  endtask

  // Names that are not the model's own, left for the testbench that reads the file
  string other_names [$];
  real   other_values [$];

  // Set one model parameter by its name in a parameter file; 0 when the name is not the model's
  function automatic bit set_parameter(input string key, input real number);
    string prefix, suffix;
    int index;
    prefix = "";
    index = 0;
    if (key.len() > 6) begin
      prefix = key.substr(0, 5);
      suffix = key.substr(6, key.len() - 1);
      index = suffix.atoi();
    end
    if (prefix == "unit_p") set_capacitance(0, index, number);
    else if (prefix == "unit_n") set_capacitance(1, index, number);
    else if (prefix == "trim_a") set_capacitance(2, index, number);
    else if (prefix == "trim_b") set_capacitance(3, index, number);
    else if (key == "pair_p") pair_p = number;
    else if (key == "pair_n") pair_n = number;
    else if (key == "load_p") load_p = number;
    else if (key == "load_n") load_n = number;
    else if (key == "vcm") vcm = number;
    else if (key == "share_residue") share_residue = number;
    else if (key == "latency") latency = int'(number);
    else if (key == "trim_code") trim_code = int'(number);
    else if (key == "unit_offset") unit_offset = number;
    else if (key == "fixed_offset") fixed_offset = number;
    else if (key == "comparator_offset") comparator_offset = number;
    else if (key == "input_amplitude") input_amplitude = number;
    else if (key == "input_phase") input_phase = number;
    else if (key == "threshold_0_mv") threshold_0 = 1e-3 * number;
    else if (key == "threshold_1_mv") threshold_1 = 1e-3 * number;
    else if (key == "decision_1mv_ns") decision_1mv = 1e-9 * number;
    else if (key == "decision_tau_ns") decision_tau = 1e-9 * number;
    else if (key == "window_ns") window = 1e-9 * number;
    else if (key == "kick_strobe_0_mv") kick_strobe_0 = 1e-3 * number;
    else if (key == "kick_strobe_1_mv") kick_strobe_1 = 1e-3 * number;
    else if (key == "kick_chop_mv") kick_chop = 1e-3 * number;
    else if (key == "release_mv") begin release_level = 1e-3 * number; release_given = 1'b1; end
    else return 1'b0;
    return 1'b1;
  endfunction

  // Read a "name value" file into the model; other names go to other_names and other_values.
  // Lines that begin with # are comments.
  task automatic read_parameters(input string path);
    int fd, status;
    string line, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lecsam_model: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      status = $sscanf(line, "%s %f", name, value);
      if (status != 2) $fatal(1, "lecsam_model: unreadable line in %s: %s", path, line);
      if (!set_parameter(name, value)) begin
        other_names.push_back(name);
        other_values.push_back(value);
      end
    end
    $fclose(fd);
  endtask

  // DDS word launched in cycle k, from phase 0. The phase is reduced to one word period in
  // integers, so that long records repeat exactly and every simulator rounds alike.
  function automatic int dds_word(input int k, input int periods, input int length);
    int  step;
    real phase;
    step = (k % length) * periods % length;
    phase = 2.0 * PI * step / length;
    return int'($floor(8.0 + 7.5 * $sin(phase)));
  endfunction

endmodule

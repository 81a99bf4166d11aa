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
  logic force_calibration = 1'b0;

  // offsets: a unit's sampled charge (as a differential input voltage), the fixed charge of the
  // switches and the trim (as a settled output level), the comparator behind the chopper
  real unit_offset = 0.0;
  real fixed_offset = 0.0;
  real comparator_offset = 0.0;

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
  task automatic set_capacitance(input int kind, input int index, input real value);
    case (kind)
      0: unit_p[index] = value;
      1: unit_n[index] = value;
      2: trim_a[index] = value;
      3: trim_b[index] = value;
      default: $fatal(1, "lecsam_model: no plate kind %0d", kind);
    endcase
  endtask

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
    word = force_calibration ? ((cycle % 2 == 0) ? 8 : 7) : word_line[latency];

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

  // Comparator decision on the held outputs; the chopper turns its offset round
  function automatic logic decision(input logic chop);
    return (differential() + (chop ? -comparator_offset : comparator_offset)) > 0.0;
  endfunction

endmodule

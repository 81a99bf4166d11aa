// LECSAM model records

module lecsam_model_tb;

  lecsam_model model ();

  string parameter_file, output_file;
  int    fd, out, status;
  string name;
  real   value;

  // record settings
  int  mode = 0;
  int  cycles = 230;
  int  window = 200;
  int  draws = 500;
  int  phases = 8;
  longint unsigned seed = 1;
  real unit_sigma = 0.0;
  real pair_sigma = 0.0;
  int  word_periods = 19;
  int  word_cycles = 200;
  real frequencies [0:1];
  real gains [0:1];
  real gain_phases [0:1];

  // DDS word launched in cycle k, from phase 0. The phase is reduced to one word period in
  // integers, so that long records repeat exactly and every simulator rounds alike.
  function automatic int dds_word(input int k);
    int  step;
    real phase;
    step = (k % word_cycles) * word_periods % word_cycles;
    phase = 2.0 * model.PI * step / word_cycles;
    return int'($floor(8.0 + 7.5 * $sin(phase)));
  endfunction

  // Settle, then write the differential output of the last `window` cycles
  task automatic run_record(input int total, input int kept);
    model.start(dds_word(0));
    for (int k = 0; k < total; k++) begin
      model.step(dds_word(k));
      if (k >= total - kept) $fwrite(out, "%.8e\n", model.differential());
    end
  endtask

  // Read one "name value" pair into the model or the record settings
  task automatic set_parameter(input string key, input real number);
    int index;
    string prefix, suffix;
    prefix = "";
    index = 0;
    if (key.len() > 6) begin
      prefix = key.substr(0, 5);
      suffix = key.substr(6, key.len() - 1);
      index = suffix.atoi();
    end
    if (prefix == "unit_p") model.set_capacitance(0, index, number);
    else if (prefix == "unit_n") model.set_capacitance(1, index, number);
    else if (prefix == "trim_a") model.set_capacitance(2, index, number);
    else if (prefix == "trim_b") model.set_capacitance(3, index, number);
    else if (key == "pair_p") model.pair_p = number;
    else if (key == "pair_n") model.pair_n = number;
    else if (key == "load_p") model.load_p = number;
    else if (key == "load_n") model.load_n = number;
    else if (key == "vcm") model.vcm = number;
    else if (key == "share_residue") model.share_residue = number;
    else if (key == "latency") model.latency = int'(number);
    else if (key == "trim_code") model.trim_code = int'(number);
    else if (key == "unit_offset") model.unit_offset = number;
    else if (key == "fixed_offset") model.fixed_offset = number;
    else if (key == "comparator_offset") model.comparator_offset = number;
    else if (key == "input_amplitude") model.input_amplitude = number;
    else if (key == "input_phase") model.input_phase = number;
    else if (key == "mode") mode = int'(number);
    else if (key == "cycles") cycles = int'(number);
    else if (key == "window") window = int'(number);
    else if (key == "draws") draws = int'(number);
    else if (key == "phases") phases = int'(number);
    else if (key == "seed") seed = longint'(number);
    else if (key == "unit_sigma") unit_sigma = number;
    else if (key == "pair_sigma") pair_sigma = number;
    else if (key == "word_periods") word_periods = int'(number);
    else if (key == "word_cycles") word_cycles = int'(number);
    else if (key == "frequency") frequencies[0] = number;
    else if (key == "sampling_gain") gains[0] = number;
    else if (key == "sampling_phase") gain_phases[0] = number;
    else if (key == "harmonic_frequency") frequencies[1] = number;
    else if (key == "harmonic_sampling_gain") gains[1] = number;
    else if (key == "harmonic_sampling_phase") gain_phases[1] = number;
    else begin
      $display("lecsam_model_tb: unknown parameter %s", key);
      $fatal(1);
    end
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_file) || !$value$plusargs("output=%s", output_file)) begin
      $display("lecsam_model_tb: give +parameters=FILE and +output=FILE");
      $fatal(1);
    end

    // read the parameters
    fd = $fopen(parameter_file, "r");
    if (fd == 0) begin
      $display("lecsam_model_tb: cannot open %s", parameter_file);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s %f\n", name, value);
      if (status == 2) set_parameter(name, value);
      else if (status > 0 || !$feof(fd)) begin
        $display("lecsam_model_tb: unreadable line in %s", parameter_file);
        $fatal(1);
      end
    end
    $fclose(fd);
    model.keep_drawn();

    out = $fopen(output_file, "w");
    if (out == 0) begin
      $display("lecsam_model_tb: cannot write %s", output_file);
      $fatal(1);
    end

    // mode 0: one record at the first frequency, every cycle written
    if (mode == 0) begin
      model.input_frequency = frequencies[0];
      model.sampling_gain = gains[0];
      model.sampling_phase = gain_phases[0];
      run_record(cycles, cycles);
    end

    // mode 1: the drawn array and `draws` mismatch draws, each at every input phase and at both
    // frequencies with the same amplitude; the last `window` cycles of each record are written
    if (mode == 1) begin
      for (int draw_index = 0; draw_index <= draws; draw_index++) begin
        if (draw_index > 0) model.draw(seed + longint'(draw_index), unit_sigma, pair_sigma);
        for (int phase_index = 0; phase_index < phases; phase_index++) begin
          for (int tone = 0; tone < 2; tone++) begin
            model.input_frequency = frequencies[tone];
            model.sampling_gain = gains[tone];
            model.sampling_phase = gain_phases[tone];
            model.input_phase = 2.0 * model.PI * phase_index / phases;
            run_record(cycles, window);
          end
        end
      end
    end

    $fclose(out);
    $finish;
  end

endmodule

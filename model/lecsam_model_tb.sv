// LECSAM model records

module lecsam_model_tb;

  lecsam_model model ();

  string parameter_file, output_file;
  int    out;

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

  function automatic int dds_word(input int k);
    return model.dds_word(k, word_periods, word_cycles);
  endfunction

  // Settle, then write the differential output of the last `window` cycles
  task automatic run_record(input int total, input int kept);
    model.start(dds_word(0));
    for (int k = 0; k < total; k++) begin
      model.step(dds_word(k));
      if (k >= total - kept) $fwrite(out, "%.8e\n", model.differential());
    end
  endtask

  // Take one record setting from the parameter file
  task automatic set_setting(input string key, input real number);
    if (key == "mode") mode = int'(number);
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
    model.read_parameters(parameter_file);
    for (int index = 0; index < model.other_names.size(); index++)
      set_setting(model.other_names[index], model.other_values[index]);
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

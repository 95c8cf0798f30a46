`timescale 1ns/1ps

module logic_bench_tb;

  localparam real PERIOD = 200.0;
  localparam real FULL_SCALE = 0.9;
  localparam real COMMON_MODE = 0.45;
  localparam real PI = 3.14159265358979;
  localparam real AMPLITUDE = 0.85;
  localparam real TONE = 2039.0 / 4096.0;
  localparam int  CALIBRATION_LIMIT = 60000;

  // A disturbed converter gets this many clock periods after its pins are restored, and the
  // conversions after that must give the noiseless reference code within one LSB. That run has
  // no comparator noise, because random loaded codes leave gaps of several LSB that a noisy
  // decision can jump. Calibrated codes with 0.35 mV of noise are held to two LSB.
  localparam int  RECOVERY_PERIODS = 3;
  localparam int  CHECKED_CONVERSIONS = 4;
  int             code_tolerance = 1;

  logic        clk = 1'b0;
  logic        reset = 1'b0;
  logic        start = 1'b0;
  logic        cal_enable = 1'b0;
  logic        recal = 1'b0;
  logic        tm = 1'b0;
  logic [1:0]  tm_sel = '0;
  logic [3:0]  tm_inj = '0;
  logic        cal_load = 1'b0;
  logic [14:0] cal_load_code = '0;
  logic [2:0]  cal_load_done = '0;
  real         vin_p = COMMON_MODE;
  real         vin_n = COMMON_MODE;

  logic [9:0]  code;
  logic        eoc;
  logic        done_cal;
  logic [4:0]  cal_code0;
  logic [4:0]  cal_code1;
  logic [4:0]  cal_code2;
  logic [15:0] cal_count;

  sar_adc_model dut (.*);

  real half_period = PERIOD / 2.0;

  initial
    forever #(half_period) clk = !clk;

  // reference array, read from the model's parameter file
  real ref_vref;
  real ref_offset_first;
  real ref_offset_last;
  real ref_parasitic [2];
  real ref_cap [2][10];
  real ref_step [2][12];

  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
        return line[i] == "#";
    return 1'b1;
  endfunction

  function automatic int indexed(input string name, input string stem, input int count);
    string tail;
    int    index;
    if (name.len() <= stem.len() || name.substr(0, stem.len() - 1) != stem)
      return -1;
    tail = name.substr(stem.len(), name.len() - 1);
    index = tail.atoi();
    return (index >= 0 && index < count && $sformatf("%0d", index) == tail) ? index : -1;
  endfunction

  // The reference needs every capacitance from the file itself, so a missing one stops the
  // run rather than falling back on a default. It assumes nominal sub-DAC steps and no hold
  // distortion, so a file that sets them stops the run too.
  task automatic read_parameters();
    string path;
    string line;
    string name;
    real   value;
    int    file;
    int    found;

    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "logic_bench_tb: no +model_parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "logic_bench_tb: cannot open %s", path);
    found = 0;
    while ($fgets(line, file) != 0) begin
      if (blank(line))
        continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "logic_bench_tb: cannot read '%s' in %s", line, path);
      if (name == "vref") begin
        ref_vref = value;
        found++;
      end else if (name == "offset_first_mv") begin
        ref_offset_first = value;
        found++;
      end else if (name == "offset_last_mv") begin
        ref_offset_last = value;
        found++;
      end else if (name == "parasitic_p") begin
        ref_parasitic[0] = value;
        found++;
      end else if (name == "parasitic_n") begin
        ref_parasitic[1] = value;
        found++;
      end else if (indexed(name, "cap_p_", 10) >= 0) begin
        ref_cap[0][indexed(name, "cap_p_", 10)] = value;
        found++;
      end else if (indexed(name, "cap_n_", 10) >= 0) begin
        ref_cap[1][indexed(name, "cap_n_", 10)] = value;
        found++;
      end else if (name.len() > 5 && (name.substr(0, 4) == "step_" || name.substr(0, 4) == "hold_")) begin
        $fatal(1, "logic_bench_tb: %s in %s is not handled by the reference", name, path);
      end
    end
    $fclose(file);
    if (found != 25)
      $fatal(1, "logic_bench_tb: %s sets %0d of the 25 reference values", path, found);
    for (int side = 0; side < 2; side++)
      for (int k = 0; k < 12; k++)
        ref_step[side][k] = 0.25 * (2.0 ** (k % 4));
  endtask

  // differential input in units of Cu of a 512 Cu sampling array
  function automatic real to_units(input real volts);
    return volts * 512.0 / FULL_SCALE;
  endfunction

  function automatic real sampling_cap(input int side);
    real sum;
    sum = ref_parasitic[side];
    for (int k = 7; k < 10; k++)
      sum = sum + ref_cap[side][k];
    return sum;
  endfunction

  function automatic real total_cap(input int side);
    real sum;
    sum = ref_parasitic[side];
    for (int k = 0; k < 10; k++)
      sum = sum + ref_cap[side][k];
    for (int k = 0; k < 12; k++)
      sum = sum + ref_step[side][k];
    return sum;
  endfunction

  function automatic real reference_plate(input int side, input real level, input logic [9:0] dac,
                                          input logic [11:0] sub);
    real sum;
    sum = sampling_cap(side) * level - (sampling_cap(side) - ref_parasitic[side]) * ref_vref;
    for (int k = 0; k < 10; k++)
      if (!dac[k])
        sum = sum + ref_cap[side][k] * ref_vref;
    for (int k = 0; k < 12; k++)
      if (!sub[k])
        sum = sum + ref_step[side][k] * ref_vref;
    return sum / total_cap(side);
  endfunction

  // comparator offset between its first and last common modes, as the model takes it
  function automatic real reference_offset(input real common_mode);
    real share;
    share = (common_mode - 0.06) / (0.48 - 0.06);
    share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
    return 1e-3 * (ref_offset_last + share * (ref_offset_first - ref_offset_last));
  endfunction

  // Noiseless conversion of a held pair by the reference array, with the applied codes.
  function automatic int reference_code(input real level_p, input real level_n, input int applied0,
                                        input int applied1, input int applied2);
    logic [9:0]  dac_p;
    logic [9:0]  dac_n;
    logic [11:0] sub_p;
    logic [11:0] sub_n;
    logic [10:0] decisions;
    int          applied [3];
    int          raw;
    bit          decision;
    real         top_p;
    real         top_n;
    applied[0] = applied0;
    applied[1] = applied1;
    applied[2] = applied2;
    dac_p = '0;
    dac_n = '0;
    decisions = '0;
    for (int position = 0; position <= 10; position++) begin
      for (int k = 0; k < 3; k++) begin
        logic [3:0] magnitude;
        logic       own_p;
        logic       own_n;
        magnitude = 4'(applied[k] < 0 ? -applied[k] : applied[k]);
        own_p = applied[k] < 0 ? dac_n[7 + k] : dac_p[7 + k];
        own_n = applied[k] < 0 ? dac_p[7 + k] : dac_n[7 + k];
        sub_p[4*k +: 4] = magnitude & {4{own_p}};
        sub_n[4*k +: 4] = magnitude & {4{own_n}};
      end
      top_p = reference_plate(0, level_p, dac_p, sub_p);
      top_n = reference_plate(1, level_n, dac_n, sub_n);
      decision = top_p - top_n + reference_offset(0.5 * (top_p + top_n)) > 0.0;
      if (position < 10) begin
        decisions[10 - position] = decision;
        dac_p[9 - position] = decision;
        dac_n[9 - position] = !decision;
      end else begin
        decisions[0] = decision;
      end
    end
    raw = 32 * int'(decisions[10:6]) + 32 * int'(decisions[5]) + 2 * int'(decisions[4:1]) + int'(decisions[0]);
    raw = raw - 16;
    return raw < 0 ? 0 : raw > 1023 ? 1023 : raw;
  endfunction

  // bench random numbers for times and values, apart from the model's noise
  int unsigned bench_state = 32'd12345;

  function automatic int unsigned next_random();
    bench_state = bench_state ^ (bench_state << 13);
    bench_state = bench_state ^ (bench_state >> 17);
    bench_state = bench_state ^ (bench_state << 5);
    return bench_state;
  endfunction

  function automatic int below(input int count);
    return int'(next_random() % count);
  endfunction

  function automatic real fraction();
    return (real'(next_random()) + 1.0) / 4294967297.0;
  endfunction

  // input
  real input_volts = 0.0;
  bit  sine_input = 1'b0;
  int  sample_index = 0;

  task automatic apply_input(input real volts);
    input_volts = volts;
    vin_p = COMMON_MODE + 0.5 * volts;
    vin_n = COMMON_MODE - 0.5 * volts;
  endtask

  always @(negedge clk)
    if (sine_input) begin
      apply_input(AMPLITUDE * $sin(2.0 * PI * TONE * sample_index));
      sample_index = sample_index + 1;
    end

  // held values and test mode, as the model and the controller take them
  real        held_p;
  real        held_n;
  logic       tm_sampled;
  logic [1:0] tm_sel_sampled;
  logic [3:0] tm_inj_sampled;

  always @(posedge dut.busy) begin
    held_p = vin_p;
    held_n = vin_n;
    tm_sampled = tm;
    tm_sel_sampled = tm_sel;
    tm_inj_sampled = tm_inj;
  end

  // At a reversal the code before it is applied on alternate hits while the two are compared.
  function automatic int trial_step(input int weight);
    if (dut.controller.cal.trial !== 1'b1 || dut.controller.cal.cal_weight != 2'(weight))
      return 0;
    return dut.controller.cal.armed_down ? 1 : -1;
  endfunction

  `include "bench_steps.svh"

  // unknown bits on the converter's pins and the controller's outputs
  function automatic int unknown_bits();
    logic [90:0]  outputs;
    int           count;
    outputs = {code, eoc, done_cal, cal_code0, cal_code1, cal_code2, cal_count,
               dut.sample, dut.busy, dut.cal_cycle, dut.dac_p, dut.dac_n, dut.sub_p, dut.sub_n, dut.equalize};
    count = 0;
    for (int i = 0; i < 91; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // monitors
  int         eoc_count = 0;
  logic [9:0] eoc_code;
  int         eoc_state_errors = 0;
  int         eoc_hold_errors = 0;
  int         tracking_errors = 0;
  int         sub_errors = 0;
  int         unknown_errors = 0;
  int         code_errors = 0;
  int         codes_checked = 0;
  int         worst_code_error = 0;
  int         reported_code_errors = 0;
  bit         code_checking = 1'b0;
  int         flip_count = 0;

  always @(posedge eoc) begin
    eoc_count = eoc_count + 1;
    eoc_code = code;
    if (code_checking) begin
      int expected;
      int error;
      expected = reference_code(held_p, held_n, applied_code(0), applied_code(1), applied_code(2));
      error = int'(code) - expected;
      error = error < 0 ? -error : error;
      if (error > worst_code_error)
        worst_code_error = error;
      if (error > code_tolerance) begin
        if (reported_code_errors < 5)
          $display("  code %0d against reference %0d at %.1f ns, applied codes %0d %0d %0d, held %.6f %.6f",
                   code, expected, $realtime, applied_code(0), applied_code(1), applied_code(2), held_p, held_n);
        reported_code_errors = reported_code_errors + 1;
        code_errors = code_errors + 1;
      end
      codes_checked = codes_checked + 1;
    end
    #0.01;
    if (dut.busy !== 1'b0 || dut.sample !== 1'b1 || dut.dac_p !== '0 || dut.dac_n !== '0 ||
        dut.sub_p !== '0 || dut.sub_n !== '0)
      eoc_state_errors = eoc_state_errors + 1;
  end

  always @(posedge clk) begin
    if (eoc === 1'b1) begin
      #1;
      if (eoc !== 1'b0)
        eoc_hold_errors = eoc_hold_errors + 1;
    end
  end

  // Unknown bits are counted from the first reset on. They can only show in a four-state
  // simulator, so the pin trials are run in Icarus as well.
  bit powered = 1'b0;
  int unknown_total = 0;

  always @(posedge clk or posedge eoc)
    if (powered && unknown_bits() != 0) begin
      unknown_errors = unknown_errors + 1;
      unknown_total = unknown_total + unknown_bits();
    end

  always @(posedge dut.cal_cycle)
    flip_count = flip_count + 1;

  // a bank that rises and one that falls in the same step pull the top plates below ground
  int          mixed_steps = 0;
  int          rise_steps = 0;
  logic [19:0] last_dac = '0;

  always @(dut.dac_p or dut.dac_n) begin
    logic [19:0] now;
    now = {dut.dac_p, dut.dac_n};
    if (dut.busy === 1'b1 && (now & ~last_dac) != '0 && (~now & last_dac) != '0)
      mixed_steps = mixed_steps + 1;
    if (dut.busy === 1'b1 && (now & ~last_dac) == '0 && (~now & last_dac) != '0)
      rise_steps = rise_steps + 1;
    last_dac = now;
  end

  always @(negedge clk)
    if (dut.sample === 1'b1 && (dut.dac_p !== '0 || dut.dac_n !== '0 || dut.sub_p !== '0 || dut.sub_n !== '0))
      tracking_errors = tracking_errors + 1;

  // sub-DAC rule, checked once the decision has settled; between conversions only the
  // dither bits may be low, and only while the switches are open
  always @(negedge dut.valid) begin
    if (dut.busy !== 1'b1) begin
      if (dut.sub_n !== '0 || dut.sub_p[11:2] !== '0 || (dut.sub_p[1:0] !== '0 && dut.sample !== 1'b0))
        sub_errors = sub_errors + 1;
    end else for (int k = 0; k < 3; k++) begin
      int         value;
      logic [3:0] magnitude;
      logic [3:0] expect_p;
      logic [3:0] expect_n;
      value = applied_code(k);
      magnitude = 4'(value < 0 ? -value : value);
      expect_p = magnitude & {4{value < 0 ? dut.dac_n[7 + k] : dut.dac_p[7 + k]}};
      expect_n = magnitude & {4{value < 0 ? dut.dac_p[7 + k] : dut.dac_n[7 + k]}};
      if (dut.sub_p[4*k +: 4] !== expect_p || dut.sub_n[4*k +: 4] !== expect_n)
        sub_errors = sub_errors + 1;
    end
  end

  // Filters and detectors must be clear whenever a done flag rises, since that is a hand-over.
  int         handover_errors = 0;
  int         handovers = 0;
  logic [2:0] last_done = '0;

  always @(dut.controller.cal.done) begin
    #0.01;
    if ((dut.controller.cal.done & ~last_done) != '0) begin
      handovers = handovers + 1;
      if (dut.controller.cal.window_votes != 2'd0 || dut.controller.cal.armed !== 1'b0)
        handover_errors = handover_errors + 1;
    end
    last_done = dut.controller.cal.done;
  end

  // Equalize must never be high with sample or busy, and a conversion that starts with start
  // low must give no eoc.
  int         overlap_errors = 0;
  int         free_eoc_errors = 0;
  int         free_conversions = 0;
  bit         started_low = 1'b0;

  always @(dut.equalize or dut.sample or dut.busy)
    if (dut.equalize === 1'b1 && (dut.sample !== 1'b0 || dut.busy !== 1'b0))
      overlap_errors = overlap_errors + 1;

  always @(posedge dut.busy) begin
    started_low = start !== 1'b1;
    free_conversions = free_conversions + int'(started_low);
  end

  always @(posedge eoc)
    if (started_low)
      free_eoc_errors = free_eoc_errors + 1;

  task automatic clear_monitors();
    overlap_errors = 0;
    free_eoc_errors = 0;
    eoc_state_errors = 0;
    eoc_hold_errors = 0;
    tracking_errors = 0;
    sub_errors = 0;
    unknown_errors = 0;
    code_errors = 0;
    codes_checked = 0;
    worst_code_error = 0;
  endtask

  // common steps
  task automatic setup();
    @(negedge clk);
    reset = 1'b1;
    #0.1;
    powered = 1'b1;
    start = 1'b0;
    cal_enable = 1'b0;
    recal = 1'b0;
    tm = 1'b0;
    tm_sel = '0;
    tm_inj = '0;
    cal_load = 1'b0;
    cal_load_code = '0;
    cal_load_done = '0;
    half_period = PERIOD / 2.0;
    sine_input = 1'b0;
    sample_index = 0;
    code_checking = 1'b0;
    apply_input(0.0);
    @(negedge clk);
    @(negedge clk);
    reset = 1'b0;
  endtask

  // Code of weight k that makes its two sides equal the lower banks it is flipped against,
  // with their own applied codes: C64 against C32, C16 and C16r, C128 against those and C64,
  // C256 against all of them and C128. One code step moves a weight by 0.5 Cu.
  function automatic real target_code(input int weight);
    real lower;
    real own;
    lower = 0.0;
    for (int i = 4; i < 7 + weight; i++)
      lower = lower + ref_cap[0][i] + ref_cap[1][i];
    for (int k = 0; k < weight; k++)
      lower = lower + 0.5 * applied_code(k);
    own = ref_cap[0][7 + weight] + ref_cap[1][7 + weight];
    return (lower - own) / 0.5;
  endfunction

  // A learned code passes when it is at most one step from the code nearest its target.
  function automatic bit within_step(input int learned, input real target);
    return distance(learned, $floor(target + 0.5)) <= 1.0;
  endfunction

  function automatic int expected_dc_code(input real volts);
    int expected;
    expected = int'($floor(to_units(volts))) + 512;
    return expected < 0 ? 0 : expected > 1023 ? 1023 : expected;
  endfunction

  // DC codes across the range and the eoc and array rules around them
  task automatic convert_list(input real volts [], input string name);
    int eoc_before;
    begin_check();
    setup();
    run_in();
    clear_monitors();
    for (int i = 0; i < volts.size(); i++) begin
      apply_input(volts[i]);
      eoc_before = eoc_count;
      @(negedge clk);
      expect_true(eoc_count == eoc_before + 1, $sformatf("%0d eoc for %.4f V", eoc_count - eoc_before, volts[i]));
      expect_true(eoc_code == 10'(expected_dc_code(volts[i])),
                  $sformatf("%.4f V gave %0d, expected %0d", volts[i], eoc_code, expected_dc_code(volts[i])));
    end
    @(negedge clk);
    expect_true(eoc_state_errors == 0, "array, busy or sample wrong at eoc");
    expect_true(eoc_hold_errors == 0, "eoc still high after the next clk edge");
    expect_true(tracking_errors == 0, "array not reset while tracking");
    expect_true(unknown_errors == 0, "unknown output bits");
    end_check(name);
  endtask

  task automatic check_codes();
    real volts [];
    volts = '{-0.8995, -0.85, -0.7, -0.3, -0.1, -0.0013, 0.0007, 0.0502, 0.25, 0.6, 0.85, 0.8995};
    convert_list(volts, "codes");
  endtask

  // beyond the range the code saturates and never wraps
  task automatic check_saturation();
    real volts [];
    volts = '{0.93, -0.93, 0.95, -0.95, 1.0, -1.0, 0.905, -0.905};
    convert_list(volts, "saturation");
  endtask

  // idle refresh and the first conversion after reset
  task automatic check_idle_refresh();
    int eoc_before;
    begin_check();
    setup();
    reset = 1'b1;
    #1;
    expect_true(dut.sample === 1'b0, "sample high during reset");
    @(negedge clk);
    reset = 1'b0;
    #1;
    expect_true(dut.sample === 1'b1, "no tracking after reset");
    eoc_before = eoc_count;
    for (int i = 0; i < 4; i++) begin
      @(posedge clk);
      #1;
      expect_true(dut.sample === 1'b0 && dut.busy === 1'b0, "switches not opened at an idle edge");
      @(negedge clk);
      #1;
      expect_true(dut.sample === 1'b1, "switches not closed at the falling edge");
    end
    expect_true(eoc_count == eoc_before, "eoc while idle");
    start = 1'b1;
    @(posedge clk);
    #1;
    expect_true(dut.busy === 1'b1 && dut.sample === 1'b0, "first conversion did not start");
    @(negedge clk);
    expect_true(eoc_count == eoc_before, "first conversion after reset gave eoc");
    @(negedge clk);
    expect_true(eoc_count == eoc_before + 1, "second conversion gave no eoc");
    end_check("idle_refresh");
  endtask

  // clk edges that arrive during a conversion drop it and reset the array
  task automatic check_overrun();
    int eoc_before;
    begin_check();
    setup();
    apply_input(0.3);
    run_in();
    eoc_before = eoc_count;
    half_period = 30.0;
    @(posedge clk);
    for (int i = 0; i < 3; i++) begin
      @(posedge clk);
      #1;
      expect_true(dut.busy === 1'b0 && dut.sample === 1'b1 && dut.dac_p == '0 && dut.dac_n == '0,
                  "overrun did not reset the array");
      @(posedge clk);
      #1;
      expect_true(dut.busy === 1'b1, "no conversion at the edge after an overrun");
    end
    expect_true(eoc_count == eoc_before, $sformatf("%0d eoc from overrun conversions", eoc_count - eoc_before));
    @(negedge clk);
    half_period = PERIOD / 2.0;
    repeat (3) @(negedge clk);
    expect_true(eoc_count > eoc_before && eoc_code == 10'(expected_dc_code(0.3)),
                $sformatf("after overruns code %0d, expected %0d", eoc_code, expected_dc_code(0.3)));
    end_check("overrun");
  endtask

  // every flip raises its banks a calibration cycle before it lowers the others
  task automatic check_flip_order();
    begin_check();
    for (int k = 0; k < 3; k++) begin
      setup();
      sine_input = 1'b1;
      cal_enable = 1'b1;
      if (k > 0)
        load(0, 0, 0, k == 1 ? 3'b001 : 3'b011);
      run_in();
      flip_count = 0;
      mixed_steps = 0;
      rise_steps = 0;
      repeat (300) @(negedge clk);
      expect_true(flip_count > 0, $sformatf("weight %0d: no calibration cycle", k));
      expect_true(mixed_steps == 0, $sformatf("weight %0d: %0d steps raised and lowered banks together",
                                              k, mixed_steps));
      expect_true(rise_steps == flip_count, $sformatf("weight %0d: %0d rising steps for %0d flips",
                                                      k, rise_steps, flip_count));
    end
    end_check("flip_order");
  endtask

  // load port: codes and flags read back, and hold
  task automatic check_load();
    begin_check();
    setup();
    sine_input = 1'b1;
    cal_enable = 1'b1;
    run_in();
    load(5, -16, -7, 3'b011);
    expect_true(cal_code0 == 5'd5 && cal_code1 == 5'b10001 && cal_code2 == 5'b11001,
                $sformatf("codes read back %0d %0d %0d", signed_code(cal_code0),
                          signed_code(cal_code1), signed_code(cal_code2)));
    expect_true(dut.controller.cal.done == 3'b011 && done_cal === 1'b0 && dut.controller.cal_weight == 2'd2,
                $sformatf("flags read back %b", dut.controller.cal.done));
    load(-3, 9, 15, 3'b111);
    expect_true(done_cal === 1'b1, "all flags loaded but no done_cal");
    flip_count = 0;
    sub_errors = 0;
    repeat (200) @(negedge clk);
    expect_true(flip_count == 0, "calibration cycle after done_cal");
    expect_true(cal_code0 == 5'b11101 && cal_code1 == 5'd9 && cal_code2 == 5'd15, "codes moved after done_cal");
    expect_true(dut.controller.cal.done == 3'b111, "flags moved after done_cal");
    expect_true(sub_errors == 0, $sformatf("sub-DAC rule broken %0d times", sub_errors));
    load(0, 0, 0, 3'b000);
    expect_true(cal_code0 == 5'd0 && cal_code1 == 5'd0 && cal_code2 == 5'd0 && dut.controller.cal.done == 3'b000,
                "zero codes and flags did not load");
    end_check("dr5_load");
  endtask

  // The worked example: a C64 too large gives d11 equal to d3 and a vote down, and its mirror
  // a vote up. The file's parasitic keeps 512 Cu of sampling capacitance, so the input below
  // lands on the C64 code pair.
  function automatic bit weight_too_large();
    return ref_cap[0][7] + ref_cap[1][7] > 128.0;
  endfunction

  task automatic check_case_sign();
    int conversions;
    begin_check();
    setup();
    apply_input((weight_too_large() ? 378.5 : 379.5) * FULL_SCALE / 512.0);
    cal_enable = 1'b1;
    flip_count = 0;
    run_in();
    conversions = 0;
    while (cal_code0 == 5'd0 && conversions < 20) begin
      @(negedge clk);
      conversions = conversions + 1;
    end
    expect_true(flip_count > 0, "no calibration cycle");
    if (weight_too_large())
      expect_true(cal_code0 == 5'b11111, $sformatf("a large C64 gave code %0d", signed_code(cal_code0)));
    else
      expect_true(cal_code0 == 5'b00001, $sformatf("a small C64 gave code %0d", signed_code(cal_code0)));
    end_check(weight_too_large() ? "case_sign_large" : "case_sign_small");
  endtask

  // recal clears the detector and the filter, so one vote of the other sign raises no flag
  task automatic check_recal();
    int  conversions;
    real mirrored;
    begin_check();
    setup();
    apply_input((weight_too_large() ? 378.5 : 379.5) * FULL_SCALE / 512.0);
    cal_enable = 1'b1;
    run_in();
    conversions = 0;
    while (cal_code0 == 5'd0 && conversions < 20) begin
      @(negedge clk);
      conversions = conversions + 1;
    end
    repeat (3) @(negedge clk);
    expect_true(dut.controller.cal.armed === 1'b1 && dut.controller.cal.window_votes == 2'd3,
                "detector not armed with three votes");

    // The model's C64 is mirrored about 64 Cu and its parasitic moved by the same amount, so
    // the sampling capacitance stays 512 Cu and the mirrored input lands on the code pair.
    for (int side = 0; side < 2; side++) begin
      mirrored = 128.0 - ref_cap[side][7];
      if (side == 0) begin
        dut.parasitic_p = dut.parasitic_p + dut.cap_p[7] - mirrored;
        dut.cap_p[7] = mirrored;
      end else begin
        dut.parasitic_n = dut.parasitic_n + dut.cap_n[7] - mirrored;
        dut.cap_n[7] = mirrored;
      end
    end
    apply_input((weight_too_large() ? 379.5 : 378.5) * FULL_SCALE / 512.0);
    recal = 1'b1;
    @(negedge clk);
    recal = 1'b0;
    expect_true(dut.controller.cal.armed === 1'b0 && dut.controller.cal.window_votes == 2'd0,
                "recal left the detector or filter");
    expect_true(dut.controller.cal.done == 3'b000, "recal left a done flag");
    @(negedge clk);
    expect_true(dut.controller.cal.window_votes == 2'd1, "no vote after recal");
    expect_true(dut.controller.cal.done == 3'b000, "one vote after recal raised a done flag");
    repeat (3) @(negedge clk);
    expect_true(dut.controller.cal.done == 3'b000, "first filtered vote after recal raised a done flag");
    expect_true(dut.controller.cal.armed === 1'b1, "first filtered vote after recal did not arm the detector");

    // reset from the armed state
    repeat (2) @(negedge clk);
    reset = 1'b1;
    #1;
    expect_true(dut.controller.cal.armed === 1'b0 && dut.controller.cal.window_votes == 2'd0 &&
                dut.controller.cal.window_down == 2'd0 && dut.controller.cal.done == 3'b000 && cal_code0 == 5'd0,
                "reset left the detector, filter, flags or codes");
    @(negedge clk);
    reset = 1'b0;
    end_check(weight_too_large() ? "dr7_recal_large" : "dr7_recal_small");
  endtask

  // injection on each weight, lower weights loaded as done
  task automatic check_injection(input int weight, input int amount);
    int conversions;
    int learned;
    begin_check();
    setup();
    sine_input = 1'b1;
    cal_enable = 1'b1;
    tm = 1'b1;
    tm_sel = 2'(weight);
    tm_inj = 4'(amount);
    sub_errors = 0;
    if (weight > 0)
      load(0, 0, 0, weight == 1 ? 3'b001 : 3'b011);
    run_in();
    run_until_done(CALIBRATION_LIMIT, conversions);
    learned = learned_code(weight);
    expect_true(done_cal === 1'b1, "no done_cal");
    expect_true(learned >= -amount - 1 && learned <= -amount + 1, $sformatf("learned %0d", learned));
    expect_true(sub_errors == 0, $sformatf("sub-DAC rule broken %0d times", sub_errors));
    $display("  injection %0d on weight %0d: learned %0d after %0d conversions", amount, weight, learned, conversions);
    end_check($sformatf("dr1_injection_w%0d_%s%0d", weight, amount < 0 ? "m" : "p", amount < 0 ? -amount : amount));
  endtask

  // test mode changes restart the sequence at the named weight
  task automatic check_tm_restart();
    begin_check();
    setup();
    sine_input = 1'b1;
    cal_enable = 1'b1;
    load(0, 0, 0, 3'b111);
    run_in();
    expect_true(done_cal === 1'b1, "load did not give done_cal");
    tm = 1'b1;
    tm_sel = 2'd1;
    tm_inj = 4'd6;
    @(negedge clk);
    expect_true(dut.controller.cal.done == 3'b001 && done_cal === 1'b0 && cal_count == 16'd0,
                $sformatf("selecting C128 left flags %b", dut.controller.cal.done));
    load(0, 0, 0, 3'b111);
    tm_inj = 4'd5;
    tm = 1'b0;
    @(negedge clk);
    expect_true(dut.controller.cal.done == 3'b001, $sformatf("deselecting C128 left flags %b", dut.controller.cal.done));
    load(0, 0, 0, 3'b111);
    tm_inj = 4'd2;
    @(negedge clk);
    expect_true(dut.controller.cal.done == 3'b111, "a change with no effect restarted the sequence");
    tm = 1'b1;
    tm_sel = 2'd2;
    tm_inj = 4'b1010;
    @(negedge clk);
    expect_true(dut.controller.cal.done == 3'b011 && dut.controller.cal_weight == 2'd2,
                $sformatf("selecting C256 left flags %b", dut.controller.cal.done));
    load(0, 0, 0, 3'b111);
    tm_sel = 2'd0;
    @(negedge clk);
    expect_true(dut.controller.cal.done == 3'b000 && dut.controller.cal_weight == 2'd0,
                $sformatf("moving the injection to C64 left flags %b", dut.controller.cal.done));
    end_check("dr9_tm_restart");
  endtask

  // after done_cal, an injection on C128 is learned again and C256 follows it
  task automatic check_tm_relearn();
    int conversions;
    real target;
    begin_check();
    setup();
    sine_input = 1'b1;
    cal_enable = 1'b1;
    run_in();
    run_until_done(CALIBRATION_LIMIT, conversions);
    expect_true(done_cal === 1'b1, "no done_cal before the change");
    tm = 1'b1;
    tm_sel = 2'd1;
    tm_inj = 4'd6;
    @(negedge clk);
    expect_true(dut.controller.cal.done == 3'b001, $sformatf("tm change left flags %b", dut.controller.cal.done));
    run_until_done(CALIBRATION_LIMIT, conversions);
    expect_true(done_cal === 1'b1, "no done_cal after the change");
    target = target_code(1) - 6.0;
    expect_true(within_step(learned_code(1), target),
                $sformatf("C128 learned %0d, target %.2f", learned_code(1), target));
    target = target_code(2);
    expect_true(within_step(learned_code(2), target),
                $sformatf("C256 learned %0d, target %.2f", learned_code(2), target));
    $display("  tm change after done_cal: codes %0d %0d %0d after %0d conversions",
             learned_code(0), learned_code(1), learned_code(2), conversions);
    end_check("dr9_tm_relearn");
  endtask

  // whole calibration of the three weights in sequence
  task automatic check_calibration();
    int         conversions;
    int         rise_at [3];
    real        target;
    logic [2:0] flags;
    begin_check();
    setup();
    sine_input = 1'b1;
    cal_enable = 1'b1;
    run_in();
    handovers = 0;
    handover_errors = 0;
    sub_errors = 0;
    clear_monitors();
    rise_at = '{-1, -1, -1};
    conversions = 0;
    flags = '0;
    expect_true(dut.controller.cal.window_votes == 2'd0 && dut.controller.cal.armed === 1'b0,
                "filter or detector not clear after reset");
    while (done_cal !== 1'b1 && conversions < CALIBRATION_LIMIT) begin
      @(negedge clk);
      conversions = conversions + 1;
      for (int k = 0; k < 3; k++)
        if (dut.controller.cal.done[k] && !flags[k])
          rise_at[k] = conversions;
      flags = dut.controller.cal.done;
    end
    expect_true(done_cal === 1'b1, $sformatf("no done_cal within %0d conversions", CALIBRATION_LIMIT));
    expect_true(rise_at[0] > 0 && rise_at[1] > rise_at[0] && rise_at[2] > rise_at[1],
                $sformatf("flags rose out of order at %0d %0d %0d", rise_at[0], rise_at[1], rise_at[2]));
    expect_true(handovers == 3 && handover_errors == 0,
                $sformatf("%0d hand-overs, %0d left a filter or detector", handovers, handover_errors));
    expect_true(cal_count >= 16'(conversions - 2) && cal_count <= 16'(conversions + 2),
                $sformatf("cal_count %0d against %0d conversions", cal_count, conversions));
    expect_true(sub_errors == 0 && eoc_state_errors == 0 && tracking_errors == 0 && eoc_hold_errors == 0,
                "sub-DAC, eoc or tracking rule broken");
    $display("  calibration: done_cal after %0d conversions (flags at %0d %0d %0d), cal_count %0d",
             conversions, rise_at[0], rise_at[1], rise_at[2], cal_count);
    end_check("calibration_sequence");
    for (int k = 0; k < 3; k++) begin
      begin_check();
      target = target_code(k);
      expect_true(within_step(learned_code(k), target),
                  $sformatf("learned %0d, target %.2f", learned_code(k), target));
      $display("  weight %0d: learned %0d, target %.2f", k, learned_code(k), target);
      end_check($sformatf("calibration_w%0d", k));
    end

    // the codes hold after done_cal, and the converter gives the reference codes with them
    begin_check();
    flip_count = 0;
    clear_monitors();
    code_tolerance = 2;
    code_checking = 1'b1;
    repeat (500) @(negedge clk);
    code_checking = 1'b0;
    expect_true(flip_count == 0, "calibration cycle after done_cal");
    expect_true(codes_checked == 500 && code_errors == 0,
                $sformatf("%0d of %0d codes off the reference, worst %0d", code_errors, codes_checked, worst_code_error));
    end_check("calibration_codes");
  endtask

  // Control pins changed at random points of conversions and calibration cycles. Each trial
  // returns the pins to normal operation and then checks recovery.
  localparam int PINS = 9;
  string pin_names [PINS] = '{"start", "reset", "cal_enable", "recal", "tm", "tm_sel", "tm_inj",
                              "cal_load", "cal_load_data"};

  task automatic normal_pins();
    start = 1'b1;
    reset = 1'b0;
    cal_enable = 1'b1;
    recal = 1'b0;
    tm = 1'b0;
    tm_sel = '0;
    tm_inj = '0;
    cal_load = 1'b0;
    cal_load_code = '0;
    cal_load_done = '0;
  endtask

  task automatic disturb(input int pin, input bit level);
    case (pin)
      0: start = !level;
      1: reset = level;
      2: cal_enable = !level;
      3: recal = level;
      4: begin
        tm = level;
        tm_sel = 2'(below(4));
        tm_inj = 4'(below(16));
      end
      5: begin
        tm = 1'b1;
        tm_sel = level ? 2'(below(4)) : '0;
      end
      6: begin
        tm = 1'b1;
        tm_inj = level ? 4'(below(16)) : '0;
      end
      7: begin
        cal_load = level;
        cal_load_code = 15'(next_random());
        cal_load_done = 3'(below(8));
      end
      default: begin
        cal_load_code = 15'(next_random());
        cal_load_done = 3'(below(8));
      end
    endcase
  endtask

  task automatic check_disturbance(input int trials, input bit completion);
    int         pin_errors [PINS];
    int         pin_trials [PINS];
    string      pin_detail [PINS];
    int         pin;
    int         eoc_before;
    int         conversions;
    bit         in_flip;
    real        delay;
    real        width;
    real        target;
    string      note;
    int         flips_hit;

    setup();
    sine_input = 1'b1;
    normal_pins();
    @(negedge clk);
    @(negedge clk);
    for (int i = 0; i < PINS; i++) begin
      pin_errors[i] = 0;
      pin_trials[i] = 0;
      pin_detail[i] = "";
    end
    flips_hit = 0;

    for (int trial = 0; trial < trials; trial++) begin
      pin = below(PINS);
      in_flip = below(2) == 1;

      // the change lands in a conversion or in a calibration cycle
      @(posedge clk);
      if (in_flip) begin
        fork
          @(posedge dut.cal_cycle);
          repeat (50) @(posedge clk);
        join_any
        disable fork;
        in_flip = dut.cal_cycle === 1'b1;
        flips_hit = flips_hit + int'(in_flip);
        delay = 12.0 * fraction();
      end else begin
        delay = 110.0 * fraction();
      end
      width = below(2) == 1 ? 0.5 + 20.0 * fraction() : PERIOD * (1.0 + 3.0 * fraction());
      #(delay);
      disturb(pin, 1'b1);
      #(width);
      disturb(pin, 1'b0);
      normal_pins();

      // recovery
      repeat (RECOVERY_PERIODS) @(negedge clk);
      clear_monitors();
      code_checking = 1'b1;
      eoc_before = eoc_count;
      repeat (CHECKED_CONVERSIONS) @(negedge clk);
      code_checking = 1'b0;
      pin_trials[pin]++;
      note = "";
      if (eoc_count != eoc_before + CHECKED_CONVERSIONS)
        note = $sformatf("%0d eoc in %0d periods", eoc_count - eoc_before, CHECKED_CONVERSIONS);
      else if (code_errors != 0)
        note = $sformatf("%0d codes more than %0d off the reference, worst %0d",
                         code_errors, code_tolerance, worst_code_error);
      else if (eoc_state_errors + eoc_hold_errors + tracking_errors != 0)
        note = "eoc or tracking rule broken";
      else if (sub_errors != 0)
        note = "sub-DAC rule broken";
      else if (overlap_errors + free_eoc_errors != 0)
        note = "equalize overlap or eoc from an input-free conversion";
      else if (unknown_errors != 0)
        note = "unknown output bits";
      if (note != "") begin
        if (pin_errors[pin] == 0)
          pin_detail[pin] = $sformatf("trial %0d, %.1f ns %s%s wide: %s", trial, delay,
                                      in_flip ? "into a calibration cycle, " : "after the edge, ",
                                      $sformatf("%.1f ns", width), note);
        pin_errors[pin]++;
      end
    end

    for (int i = 0; i < PINS; i++) begin
      begin_check();
      expect_true(pin_trials[i] > 0, "no trial");
      if (pin_errors[i] != 0) begin
        detail = pin_detail[i];
        errors = pin_errors[i];
      end
      end_check($sformatf("disturb_%s", pin_names[i]));
    end
    $display("  disturbance: %0d trials, %0d placed in a calibration cycle", trials, flips_hit);
    if (!completion)
      return;

    // calibration still completes from wherever the trials left it
    begin_check();
    recal = 1'b1;
    @(negedge clk);
    recal = 1'b0;
    run_until_done(CALIBRATION_LIMIT, conversions);
    expect_true(done_cal === 1'b1, $sformatf("no done_cal within %0d conversions", CALIBRATION_LIMIT));
    for (int k = 0; k < 3; k++) begin
      target = target_code(k);
      expect_true(within_step(learned_code(k), target),
                  $sformatf("weight %0d learned %0d, target %.2f", k, learned_code(k), target));
    end
    $display("  after the trials: done_cal %0d conversions after recal, codes %0d %0d %0d",
             conversions, learned_code(0), learned_code(1), learned_code(2));
    end_check("disturb_calibration");
  endtask

  // A C256 beyond the code range ends its calibration on the rail, with done_cal high.
  task automatic check_rail();
    int  conversions;
    real target;
    int  rail;
    begin_check();
    setup();
    sine_input = 1'b1;
    cal_enable = 1'b1;
    run_in();
    run_until_done(CALIBRATION_LIMIT, conversions);
    target = target_code(2);
    rail = target < 0.0 ? -15 : 15;
    expect_true(target < -16.0 || target > 16.0, $sformatf("C256 target %.2f is inside the range", target));
    expect_true(done_cal === 1'b1, $sformatf("no done_cal within %0d conversions", CALIBRATION_LIMIT));
    expect_true(learned_code(2) == rail, $sformatf("C256 learned %0d, target %.2f", learned_code(2), target));
    for (int k = 0; k < 2; k++)
      expect_true(within_step(learned_code(k), target_code(k)),
                  $sformatf("weight %0d learned %0d, target %.2f", k, learned_code(k), target_code(k)));
    $display("  rail: done_cal after %0d conversions, codes %0d %0d %0d, C256 target %.2f",
             conversions, learned_code(0), learned_code(1), learned_code(2), target);
    end_check("rail_stop");
  endtask

  // Runs the input-free mode to done_cal and checks its rules and codes.
  localparam int FREE_LIMIT = 60000;
  localparam real STATIC_INPUT = 0.31;

  int  free_codes [3];
  real free_residuals [3];

  task automatic run_free(input string from, output int periods);
    int conversions_before;
    int eoc_before;
    int low_sample;
    real target;
    eoc_before = eoc_count;
    conversions_before = free_conversions;
    low_sample = 0;
    periods = 0;
    while (done_cal !== 1'b1 && periods < FREE_LIMIT) begin
      @(negedge clk);
      periods = periods + 1;
      low_sample = low_sample + int'(dut.sample === 1'b0);
    end
    expect_true(done_cal === 1'b1, $sformatf("%s: no done_cal within %0d periods", from, FREE_LIMIT));
    expect_true(eoc_count == eoc_before, $sformatf("%s: %0d eoc", from, eoc_count - eoc_before));
    expect_true(low_sample == periods, $sformatf("%s: sample high in %0d periods", from, periods - low_sample));
    expect_true(overlap_errors == 0 && free_eoc_errors == 0,
                $sformatf("%s: %0d equalize overlaps, %0d eoc from input-free conversions",
                          from, overlap_errors, free_eoc_errors));
    expect_true(int'(cal_count) >= free_conversions - conversions_before - 2 &&
                int'(cal_count) <= free_conversions - conversions_before,
                $sformatf("%s: cal_count %0d against %0d conversions", from, cal_count,
                          free_conversions - conversions_before));
    for (int k = 0; k < 3; k++) begin
      target = target_code(k);
      free_codes[k] = learned_code(k);
      free_residuals[k] = free_codes[k] - target;
      expect_true(within_step(free_codes[k], target),
                  $sformatf("%s: weight %0d learned %0d, target %.2f", from, k, free_codes[k], target));
    end
    $display("  input-free from %s: done_cal after %0d periods, cal_count %0d, codes %0d %0d %0d, targets %.2f %.2f %.2f",
             from, periods, cal_count, free_codes[0], free_codes[1], free_codes[2], target_code(0), target_code(1),
             target_code(2));
  endtask

  // input-free calibration from reset and from recal on a static input, against the
  // background codes of the same array
  task automatic check_input_free();
    int periods;
    int conversions;
    real reset_residuals [3];
    real recal_residuals [3];
    real residual;
    int mark;

    begin_check();
    setup();
    apply_input(STATIC_INPUT);
    cal_enable = 1'b1;
    clear_monitors();
    run_free("reset", periods);
    for (int k = 0; k < 3; k++)
      reset_residuals[k] = free_residuals[k];
    end_check("free_reset");

    // ends at done_cal: idle refresh again, and nothing more from the mode
    begin_check();
    repeat (3) @(negedge clk);
    mark = free_conversions;
    repeat (4) begin
      @(posedge clk);
      #1;
      expect_true(dut.sample === 1'b0 && dut.busy === 1'b0 && dut.equalize === 1'b0,
                  "switches not opened at an idle edge after done_cal");
      @(negedge clk);
      #1;
      expect_true(dut.sample === 1'b1, "no tracking after done_cal");
    end
    expect_true(free_conversions == mark, "input-free conversions after done_cal");

    // recal with start low runs the mode again
    clear_monitors();
    recal = 1'b1;
    @(negedge clk);
    recal = 1'b0;
    run_free("recal", periods);
    for (int k = 0; k < 3; k++)
      recal_residuals[k] = free_residuals[k];
    end_check("free_recal");

    // leaving the mode with start: no eoc from the first conversion, the reference codes
    // after it, and the background calibration carries on
    begin_check();
    clear_monitors();
    recal = 1'b1;
    @(negedge clk);
    recal = 1'b0;
    repeat (20) @(negedge clk);
    expect_true(done_cal === 1'b0 && cal_count > 0, "the mode did not run after recal");
    mark = eoc_count;
    sine_input = 1'b1;
    start = 1'b1;
    @(negedge clk);
    expect_true(eoc_count == mark, "the first conversion after the mode gave eoc");
    code_tolerance = 2;
    code_checking = 1'b1;
    repeat (20) @(negedge clk);
    code_checking = 1'b0;
    expect_true(eoc_count == mark + 20, $sformatf("%0d eoc in 20 periods after the mode", eoc_count - mark));
    expect_true(codes_checked == 20 && code_errors == 0,
                $sformatf("%0d of %0d codes off the reference after the mode, worst %0d",
                          code_errors, codes_checked, worst_code_error));
    expect_true(overlap_errors == 0 && free_eoc_errors == 0 && tracking_errors == 0 && eoc_state_errors == 0,
                "equalize, eoc or tracking rule broken");
    run_until_done(CALIBRATION_LIMIT, conversions);
    expect_true(done_cal === 1'b1, "background calibration did not finish after the mode");
    end_check("free_exit");

    // Background calibration of the same array from reset leaves each weight within one step
    // of where the mode left it from reset. Each code is compared as its distance from its own
    // target, because that target moves with the codes learned below it. A recal starts from
    // the codes it finds and can stop a step to either side of them, so that run is only shown.
    begin_check();
    setup();
    sine_input = 1'b1;
    cal_enable = 1'b1;
    run_in();
    run_until_done(CALIBRATION_LIMIT, conversions);
    expect_true(done_cal === 1'b1, "no done_cal in the background");
    for (int k = 0; k < 3; k++) begin
      residual = learned_code(k) - target_code(k);
      expect_true(distance(reset_residuals[k], residual) <= 1.0,
                  $sformatf("weight %0d: %.2f steps from the target in the mode, %.2f in the background",
                            k, reset_residuals[k], residual));
      $display("  weight %0d: %.2f steps from the target in the mode from reset, %.2f from recal, %.2f in the background",
               k, reset_residuals[k], recal_residuals[k], residual);
    end
    $display("  background: done_cal after %0d conversions, codes %0d %0d %0d",
             conversions, learned_code(0), learned_code(1), learned_code(2));
    end_check("free_background");
  endtask

  // Pins changed at random times during input-free calibration. After each trial the pins
  // return to the mode, and every checked period must start a conversion with the switches
  // open, equalize the plates once and give no eoc.
  localparam int FREE_PINS = 5;
  string free_pin_names [FREE_PINS] = '{"start", "reset", "recal", "cal_enable", "tm"};

  task automatic free_pins();
    start = 1'b0;
    reset = 1'b0;
    cal_enable = 1'b1;
    recal = 1'b0;
    tm = 1'b0;
    tm_sel = '0;
    tm_inj = '0;
  endtask

  int equalize_pulses = 0;

  always @(posedge dut.equalize)
    equalize_pulses = equalize_pulses + 1;

  task automatic check_free_disturbance(input int trials);
    int    pin_errors [FREE_PINS];
    int    pin_trials [FREE_PINS];
    string pin_detail [FREE_PINS];
    int    pin;
    int    eoc_before;
    int    pulses_before;
    int    conversions_before;
    int    count_before;
    int    high_sample;
    int    conversions;
    real   delay;
    real   width;
    real   target;
    string note;

    setup();
    apply_input(STATIC_INPUT);
    free_pins();
    for (int i = 0; i < FREE_PINS; i++) begin
      pin_errors[i] = 0;
      pin_trials[i] = 0;
      pin_detail[i] = "";
    end

    for (int trial = 0; trial < trials; trial++) begin
      pin = below(FREE_PINS);

      // a third of the trials come after done_cal, with recal starting the mode again
      if (below(3) == 0) begin
        recal = 1'b1;
        @(negedge clk);
        recal = 1'b0;
      end
      repeat (below(4)) @(negedge clk);
      @(posedge clk);
      delay = 195.0 * fraction();
      width = below(2) == 1 ? 0.5 + 20.0 * fraction() : PERIOD * (1.0 + 3.0 * fraction());
      #(delay);
      case (pin)
        0: start = 1'b1;
        1: reset = 1'b1;
        2: recal = 1'b1;
        3: cal_enable = 1'b0;
        default: begin
          tm = 1'b1;
          tm_sel = 2'(below(3));
          tm_inj = 4'(below(16));
        end
      endcase
      #(width);
      free_pins();
      if (pin == 4 && below(2) == 1) begin
        tm = 1'b1;
        tm_sel = 2'(below(3));
        tm_inj = 4'(below(16));
      end
      if (done_cal === 1'b1 || below(4) == 0) begin
        @(negedge clk);
        recal = 1'b1;
        @(negedge clk);
        recal = 1'b0;
      end

      // recovery, with one period more for the edge that only opens the switches
      repeat (RECOVERY_PERIODS + 1) @(negedge clk);
      clear_monitors();
      eoc_before = eoc_count;
      pulses_before = equalize_pulses;
      conversions_before = free_conversions;
      count_before = int'(cal_count);
      high_sample = 0;
      repeat (CHECKED_CONVERSIONS) begin
        @(negedge clk);
        high_sample = high_sample + int'(dut.sample !== 1'b0);
      end
      pin_trials[pin]++;
      // a done_cal inside the checked periods ends the mode, so only the rules are checked then
      note = "";
      if (eoc_count != eoc_before)
        note = $sformatf("%0d eoc in the mode", eoc_count - eoc_before);
      else if (overlap_errors + free_eoc_errors != 0)
        note = "equalize overlap or eoc from an input-free conversion";
      else if (sub_errors != 0 || unknown_errors != 0)
        note = "sub-DAC rule broken or unknown output bits";
      else if (done_cal === 1'b1)
        note = "";
      else if (free_conversions != conversions_before + CHECKED_CONVERSIONS)
        note = $sformatf("%0d input-free conversions in %0d periods", free_conversions - conversions_before,
                         CHECKED_CONVERSIONS);
      else if (int'(cal_count) != count_before + CHECKED_CONVERSIONS)
        note = $sformatf("cal_count moved by %0d in %0d periods", int'(cal_count) - count_before,
                         CHECKED_CONVERSIONS);
      else if (equalize_pulses != pulses_before + CHECKED_CONVERSIONS)
        note = $sformatf("%0d equalize pulses in %0d periods", equalize_pulses - pulses_before, CHECKED_CONVERSIONS);
      else if (high_sample != 0)
        note = "sample high in the mode";
      if (note != "") begin
        if (pin_errors[pin] == 0)
          pin_detail[pin] = $sformatf("trial %0d, %.1f ns after the edge, %.1f ns wide: %s", trial, delay, width, note);
        pin_errors[pin]++;
      end
      sub_errors = 0;
    end

    for (int i = 0; i < FREE_PINS; i++) begin
      begin_check();
      expect_true(pin_trials[i] > 0, "no trial");
      if (pin_errors[i] != 0) begin
        detail = pin_detail[i];
        errors = pin_errors[i];
      end
      end_check($sformatf("free_disturb_%s", free_pin_names[i]));
    end

    // the mode still completes from wherever the trials left it
    begin_check();
    tm = 1'b0;
    @(negedge clk);
    recal = 1'b1;
    @(negedge clk);
    recal = 1'b0;
    clear_monitors();
    run_until_done(CALIBRATION_LIMIT, conversions);
    expect_true(done_cal === 1'b1, $sformatf("no done_cal within %0d periods", CALIBRATION_LIMIT));
    for (int k = 0; k < 3; k++) begin
      target = target_code(k);
      expect_true(within_step(learned_code(k), target),
                  $sformatf("weight %0d learned %0d, target %.2f", k, learned_code(k), target));
    end
    expect_true(overlap_errors == 0 && free_eoc_errors == 0, "equalize overlap or eoc from an input-free conversion");
    $display("  input-free trials: %0d, then done_cal %0d periods after recal, codes %0d %0d %0d",
             trials, conversions, learned_code(0), learned_code(1), learned_code(2));
    end_check("free_disturb_calibration");
  endtask

  string group;
  int    trials;

  initial begin
    read_parameters();
    if (!$value$plusargs("group=%s", group))
      $fatal(1, "logic_bench_tb: no +group=NAME");
    if (!$value$plusargs("bench_seed=%d", bench_state))
      bench_state = 32'd12345;
    if (bench_state == 0)
      bench_state = 1;
    if (!$value$plusargs("trials=%d", trials))
      trials = 1000;

    if (group == "directed") begin
      check_codes();
      check_saturation();
      check_idle_refresh();
      check_overrun();
      check_flip_order();
      check_load();
    end else if (group == "sign") begin
      check_case_sign();
      check_recal();
    end else if (group == "test_mode") begin
      for (int k = 0; k < 3; k++) begin
        check_injection(k, 6);
        check_injection(k, -6);
      end
      check_tm_restart();
      check_tm_relearn();
    end else if (group == "calibration") begin
      check_calibration();
    end else if (group == "disturbance") begin
      check_disturbance(trials, 1'b1);
    end else if (group == "pins") begin
      check_disturbance(trials, 1'b0);
    end else if (group == "rail") begin
      check_rail();
    end else if (group == "input_free") begin
      check_input_free();
    end else if (group == "free_disturbance") begin
      check_free_disturbance(trials);
    end else begin
      $fatal(1, "logic_bench_tb: unknown group %s", group);
    end
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_total);
    $finish;
  end

endmodule

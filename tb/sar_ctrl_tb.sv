`timescale 1ns/1ps

module sar_ctrl_tb;

  localparam real CLOCK_PERIOD = 200.0;
  localparam real FULL_SCALE = 0.9;
  localparam real PI = 3.14159265358979;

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
  logic        valid = 1'b0;
  logic        comp = 1'b0;

  logic [9:0]  code;
  logic        eoc;
  logic        done_cal;
  logic [4:0]  cal_code0;
  logic [4:0]  cal_code1;
  logic [4:0]  cal_code2;
  logic [15:0] cal_count;
  logic        sample;
  logic        busy;
  logic        cal_cycle;
  logic [9:0]  dac_p;
  logic [9:0]  dac_n;
  logic [11:0] sub_p;
  logic [11:0] sub_n;
  logic        equalize;

  sar_ctrl dut (.*);

  always #(CLOCK_PERIOD / 2) clk = !clk;

  // array and comparator model, in units of Cu at the comparator input
  real         cap_p [10];
  real         cap_n [10];
  real         noise_sigma;
  real         bit_delay;
  real         cal_delay;
  real         dc_input;
  real         amplitude;
  real         frequency_ratio;
  bit          sine_input;
  int          sample_index;
  real         held_input;
  int          conversion_id = 0;
  int          served_id = 0;
  int unsigned random_state;

  task automatic ideal_array();
    for (int i = 0; i < 10; i++) begin
      cap_p[i] = 2.0 ** ((i < 5) ? i : i - 1);
      cap_n[i] = cap_p[i];
    end
  endtask

  function automatic real uniform();
    real value;
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    value = random_state;
    return (value + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    real first;
    real second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  function automatic real to_units(input real volts);
    return volts * 512.0 / FULL_SCALE;
  endfunction

  function automatic real residue();
    real value;
    value = held_input;
    for (int i = 0; i < 10; i++) begin
      if (dac_p[i])
        value = value - cap_p[i];
      if (dac_n[i])
        value = value + cap_n[i];
    end
    for (int i = 0; i < 12; i++) begin
      if (sub_p[i])
        value = value - 0.25 * (2.0 ** (i % 4));
      if (sub_n[i])
        value = value + 0.25 * (2.0 ** (i % 4));
    end
    return value;
  endfunction

  // track and hold
  always @(posedge busy) begin
    conversion_id = conversion_id + 1;
    if (sine_input) begin
      held_input = to_units(amplitude * $sin(2.0 * PI * frequency_ratio * sample_index));
      sample_index = sample_index + 1;
    end else begin
      held_input = to_units(dc_input);
    end
  end

  // comparator with its asynchronous bit clock
  initial begin
    forever begin
      wait (busy === 1'b1 && conversion_id != served_id);
      served_id = conversion_id;
      while (busy === 1'b1 && conversion_id == served_id) begin
        #(cal_cycle ? cal_delay : bit_delay);
        if (busy === 1'b1 && conversion_id == served_id) begin
          comp = residue() + noise_sigma * gaussian() > 0.0;
          #0.05 valid = 1'b1;
          #1.0 valid = 1'b0;
        end
      end
    end
  end

  // monitors
  int          eoc_count = 0;
  logic [9:0]  eoc_code;
  int          eoc_state_errors = 0;
  int          eoc_hold_errors = 0;
  int          tracking_errors = 0;
  int          sub_errors = 0;
  int          flip_count = 0;
  logic        tm_sampled;
  logic [1:0]  tm_sel_sampled;
  logic [3:0]  tm_inj_sampled;

  always @(posedge eoc) begin
    eoc_count = eoc_count + 1;
    eoc_code = code;
    #0.01;
    if (busy !== 1'b0 || sample !== 1'b1 || dac_p !== '0 || dac_n !== '0 || sub_p !== '0 || sub_n !== '0)
      eoc_state_errors = eoc_state_errors + 1;
  end

  always @(posedge clk) begin
    if (eoc === 1'b1) begin
      #1;
      if (eoc !== 1'b0)
        eoc_hold_errors = eoc_hold_errors + 1;
    end
  end

  always @(posedge cal_cycle)
    flip_count = flip_count + 1;

  // a bank that rises and one that falls in the same step pull the top plates below ground
  int          mixed_steps = 0;
  int          rise_steps = 0;
  logic [19:0] last_dac = '0;

  always @(dac_p or dac_n) begin
    logic [19:0] now;
    now = {dac_p, dac_n};
    if (busy === 1'b1 && (now & ~last_dac) != '0 && (~now & last_dac) != '0)
      mixed_steps = mixed_steps + 1;
    if (busy === 1'b1 && (now & ~last_dac) == '0 && (~now & last_dac) != '0)
      rise_steps = rise_steps + 1;
    last_dac = now;
  end

  always @(negedge clk)
    if (sample === 1'b1 && (dac_p !== '0 || dac_n !== '0 || sub_p !== '0 || sub_n !== '0))
      tracking_errors = tracking_errors + 1;

  always @(posedge busy) begin
    tm_sampled = tm;
    tm_sel_sampled = tm_sel;
    tm_inj_sampled = tm_inj;
  end

  // At a reversal the code before it is applied on alternate hits while the two are compared.
  function automatic int trial_step(input int weight);
    if (dut.cal.trial !== 1'b1 || dut.cal.cal_weight != 2'(weight))
      return 0;
    return dut.cal.armed_down ? 1 : -1;
  endfunction

  `include "bench_steps.svh"

  // sub-DAC rule, checked once the decision has settled
  always @(negedge valid) begin
    for (int k = 0; k < 3; k++) begin
      int         value;
      logic [3:0] magnitude;
      logic [3:0] expect_p;
      logic [3:0] expect_n;
      value = applied_code(k);
      magnitude = 4'(value < 0 ? -value : value);
      expect_p = magnitude & {4{value < 0 ? dac_n[7 + k] : dac_p[7 + k]}};
      expect_n = magnitude & {4{value < 0 ? dac_p[7 + k] : dac_n[7 + k]}};
      if (sub_p[4*k +: 4] !== expect_p || sub_n[4*k +: 4] !== expect_n)
        sub_errors = sub_errors + 1;
    end
  end

  // common steps
  task automatic setup(input real sigma, input int unsigned seed);
    @(negedge clk);
    reset = 1'b1;
    start = 1'b0;
    cal_enable = 1'b0;
    recal = 1'b0;
    tm = 1'b0;
    tm_sel = '0;
    tm_inj = '0;
    cal_load = 1'b0;
    cal_load_code = '0;
    cal_load_done = '0;
    ideal_array();
    noise_sigma = sigma;
    random_state = seed;
    bit_delay = 6.0;
    cal_delay = 18.0;
    sine_input = 1'b0;
    dc_input = 0.0;
    amplitude = 0.85;
    frequency_ratio = 2039.0 / 4096.0;
    sample_index = 0;
    @(negedge clk);
    @(negedge clk);
    reset = 1'b0;
  endtask

  // Code of weight k that makes its two sides equal the lower capacitors
  // it is flipped against, with their own learned codes applied.
  function automatic real target_code(input int weight);
    real lower;
    real own;
    lower = 0.0;
    for (int i = 4; i < 7 + weight; i++)
      lower = lower + cap_p[i] + cap_n[i];
    for (int k = 0; k < weight; k++)
      lower = lower + 0.5 * applied_code(k);
    own = cap_p[7 + weight] + cap_n[7 + weight];
    return (lower - own) / 0.5;
  endfunction

  // codes
  task automatic check_codes();
    real volts [12];
    int  expected;
    int  eoc_before;
    volts = '{-1.0, -0.95, -0.8995, -0.7, -0.3, -0.0013, 0.0007, 0.25, 0.6, 0.8995, 0.95, 1.0};
    begin_check();
    setup(0.0, 32'd1);
    run_in();
    eoc_state_errors = 0;
    eoc_hold_errors = 0;
    tracking_errors = 0;
    for (int i = 0; i < 12; i++) begin
      dc_input = volts[i];
      eoc_before = eoc_count;
      @(negedge clk);
      expected = int'($floor(to_units(volts[i]))) + 512;
      if (expected < 0)
        expected = 0;
      if (expected > 1023)
        expected = 1023;
      expect_true(eoc_count == eoc_before + 1, $sformatf("%0d eoc for %.4f V", eoc_count - eoc_before, volts[i]));
      expect_true(eoc_code == 10'(expected),
                  $sformatf("%.4f V gave %0d, expected %0d", volts[i], eoc_code, expected));
    end
    @(negedge clk);
    expect_true(eoc_state_errors == 0, "array, busy or sample wrong at eoc");
    expect_true(eoc_hold_errors == 0, "eoc still high after the next clk edge");
    expect_true(tracking_errors == 0, "array not reset while tracking");
    end_check("codes");
  endtask

  // injection on each weight, lower weights loaded as done
  task automatic check_injection();
    int conversions;
    int learned;
    begin_check();
    for (int k = 0; k < 3; k++) begin
      for (int sign = 0; sign < 2; sign++) begin
        setup(0.2, 32'd100 + 32'(2 * k + sign));
        sine_input = 1'b1;
        cal_enable = 1'b1;
        tm = 1'b1;
        tm_sel = 2'(k);
        tm_inj = sign == 0 ? 4'd6 : 4'b1010;
        sub_errors = 0;
        if (k > 0)
          load(0, 0, 0, k == 1 ? 3'b001 : 3'b011);
        run_in();
        run_until_done(60000, conversions);
        learned = signed_code(k == 0 ? cal_code0 : k == 1 ? cal_code1 : cal_code2);
        expect_true(done_cal === 1'b1, $sformatf("weight %0d inj %0d: no done_cal", k, sign == 0 ? 6 : -6));
        expect_true(learned >= (sign == 0 ? -7 : 5) && learned <= (sign == 0 ? -5 : 7),
                    $sformatf("weight %0d inj %0d: learned %0d", k, sign == 0 ? 6 : -6, learned));
        expect_true(sub_errors == 0, $sformatf("weight %0d: sub-DAC rule broken %0d times", k, sub_errors));
        $display("  injection weight %0d inj %0d: learned %0d after %0d conversions",
                 k, sign == 0 ? 6 : -6, learned, conversions);
      end
    end
    end_check("dr1_injection");
  endtask

  // worked example and its mirror
  task automatic check_case_sign();
    int conversions;
    begin_check();
    for (int mirror = 0; mirror < 2; mirror++) begin
      setup(0.0, 32'd2);
      cap_p[7] = mirror == 0 ? 65.0 : 63.0;
      cap_n[7] = cap_p[7];
      dc_input = (mirror == 0 ? 378.5 : 379.5) * FULL_SCALE / 512.0;
      cal_enable = 1'b1;
      flip_count = 0;
      run_in();
      conversions = 0;
      while (cal_code0 == 5'd0 && conversions < 20) begin
        @(negedge clk);
        conversions = conversions + 1;
      end
      expect_true(flip_count > 0, "no calibration cycle");
      if (mirror == 0)
        expect_true(cal_code0 == 5'b11111, $sformatf("65 Cu gave code %0d", signed_code(cal_code0)));
      else
        expect_true(cal_code0 == 5'b00001, $sformatf("63 Cu gave code %0d", signed_code(cal_code0)));
    end
    end_check("case_sign");
  endtask

  // every flip raises its banks a calibration cycle before it lowers the others
  task automatic check_flip_order();
    begin_check();
    for (int k = 0; k < 3; k++) begin
      setup(0.0, 32'd3);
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

  // recal clears the detector and the filter
  task automatic check_recal();
    int conversions;
    begin_check();
    setup(0.0, 32'd3);
    cap_p[7] = 65.0;
    cap_n[7] = 65.0;
    dc_input = 378.5 * FULL_SCALE / 512.0;
    cal_enable = 1'b1;
    run_in();
    conversions = 0;
    while (cal_code0 == 5'd0 && conversions < 20) begin
      @(negedge clk);
      conversions = conversions + 1;
    end
    repeat (3) @(negedge clk);
    expect_true(dut.cal.armed === 1'b1 && dut.cal.window_votes == 2'd3, "detector not armed with three votes");

    // opposite error after recal
    cap_p[7] = 63.0;
    cap_n[7] = 63.0;
    dc_input = 379.5 * FULL_SCALE / 512.0;
    recal = 1'b1;
    @(negedge clk);
    recal = 1'b0;
    expect_true(dut.cal.armed === 1'b0 && dut.cal.window_votes == 2'd0, "recal left the detector or filter");
    @(negedge clk);
    expect_true(dut.cal.window_votes == 2'd1, "no vote after recal");
    expect_true(dut.cal.done == 3'b000, "one vote after recal raised a done flag");
    repeat (3) @(negedge clk);
    expect_true(dut.cal.done == 3'b000, "first filtered vote after recal raised a done flag");
    end_check("dr7_recal");
  endtask

  // test mode changes
  task automatic check_tm_after_done();
    int conversions;
    real target;
    begin_check();

    // after done_cal the named weight and those above it restart
    setup(0.2, 32'd4);
    sine_input = 1'b1;
    cal_enable = 1'b1;
    load(0, 0, 0, 3'b111);
    run_in();
    expect_true(done_cal === 1'b1, "load did not give done_cal");
    tm = 1'b1;
    tm_sel = 2'd1;
    tm_inj = 4'd6;
    @(negedge clk);
    expect_true(dut.cal.done == 3'b001 && done_cal === 1'b0 && cal_count == 16'd0,
                $sformatf("selecting C128 left flags %b", dut.cal.done));
    load(0, 0, 0, 3'b111);
    tm_inj = 4'd5;
    tm = 1'b0;
    @(negedge clk);
    expect_true(dut.cal.done == 3'b001, $sformatf("deselecting C128 left flags %b", dut.cal.done));
    load(0, 0, 0, 3'b111);
    tm_inj = 4'd2;
    @(negedge clk);
    expect_true(dut.cal.done == 3'b111, "a change with no effect restarted the sequence");

    // C64 learned with injection, then C256 selected
    setup(0.2, 32'd5);
    sine_input = 1'b1;
    cal_enable = 1'b1;
    tm = 1'b1;
    tm_sel = 2'd0;
    tm_inj = 4'd6;
    run_in();
    conversions = 0;
    while (dut.cal.done[0] !== 1'b1 && conversions < 30000) begin
      @(negedge clk);
      conversions = conversions + 1;
    end
    expect_true(dut.cal.done[0] === 1'b1, "C64 not learned");
    tm_sel = 2'd2;
    @(negedge clk);
    expect_true(dut.cal.done == 3'b000 && dut.cal_weight == 2'd0,
                $sformatf("moving injection from C64 to C256 left flags %b", dut.cal.done));

    // C256 selected while C64 calibrates
    setup(0.2, 32'd6);
    sine_input = 1'b1;
    cal_enable = 1'b1;
    run_in();
    repeat (100) @(negedge clk);
    expect_true(dut.cal.done == 3'b000, "C64 finished too early for this case");
    tm = 1'b1;
    tm_sel = 2'd2;
    tm_inj = 4'd6;
    @(negedge clk);
    expect_true(dut.cal_weight == 2'd0, "selecting C256 moved the sequence off C64");
    run_until_done(30000, conversions);
    expect_true(done_cal === 1'b1, "done_cal did not rise after selecting C256");
    target = target_code(2) - 6.0;
    expect_true(distance(signed_code(cal_code2), target) <= 1.0,
                $sformatf("C256 learned %0d, target %.2f", signed_code(cal_code2), target));
    end_check("dr9_tm_after_done");
  endtask

  // load port
  task automatic check_load();
    begin_check();
    setup(0.0, 32'd7);
    sine_input = 1'b1;
    cal_enable = 1'b1;
    run_in();
    load(5, -16, -7, 3'b011);
    expect_true(cal_code0 == 5'd5 && cal_code1 == 5'b10001 && cal_code2 == 5'b11001,
                $sformatf("codes read back %0d %0d %0d", signed_code(cal_code0),
                          signed_code(cal_code1), signed_code(cal_code2)));
    expect_true(dut.cal.done == 3'b011 && done_cal === 1'b0 && dut.cal_weight == 2'd2,
                $sformatf("flags read back %b", dut.cal.done));
    load(-3, 9, 15, 3'b111);
    expect_true(done_cal === 1'b1, "all flags loaded but no done_cal");
    flip_count = 0;
    sub_errors = 0;
    repeat (200) @(negedge clk);
    expect_true(flip_count == 0, "calibration cycle after done_cal");
    expect_true(cal_code0 == 5'b11101 && cal_code1 == 5'd9 && cal_code2 == 5'd15, "codes moved after done_cal");
    expect_true(sub_errors == 0, $sformatf("sub-DAC rule broken %0d times", sub_errors));
    end_check("dr5_load");
  endtask

  // idle refresh and the first conversion after reset
  task automatic check_idle_refresh();
    int eoc_before;
    begin_check();
    setup(0.0, 32'd8);
    reset = 1'b1;
    #1;
    expect_true(sample === 1'b0, "sample high during reset");
    @(negedge clk);
    reset = 1'b0;
    #1;
    expect_true(sample === 1'b1, "no tracking after reset");
    eoc_before = eoc_count;
    for (int i = 0; i < 4; i++) begin
      @(posedge clk);
      #1;
      expect_true(sample === 1'b0 && busy === 1'b0, "switches not opened at an idle edge");
      @(negedge clk);
      #1;
      expect_true(sample === 1'b1, "switches not closed at the falling edge");
    end
    expect_true(eoc_count == eoc_before, "eoc while idle");
    start = 1'b1;
    @(posedge clk);
    #1;
    expect_true(busy === 1'b1 && sample === 1'b0, "first conversion did not start");
    @(negedge clk);
    expect_true(eoc_count == eoc_before, "first conversion after reset gave eoc");
    @(negedge clk);
    expect_true(eoc_count == eoc_before + 1, "second conversion gave no eoc");
    end_check("idle_refresh");
  endtask

  // a clk edge during a conversion
  task automatic check_overrun();
    int eoc_before;
    int expected;
    begin_check();
    setup(0.0, 32'd9);
    dc_input = 0.3;
    run_in();
    bit_delay = 25.0;
    @(negedge clk);
    eoc_before = eoc_count;
    for (int i = 0; i < 3; i++) begin
      @(posedge clk);
      #1;
      expect_true(busy === 1'b0 && sample === 1'b1 && dac_p == '0 && dac_n == '0,
                  "overrun did not reset the array");
      @(posedge clk);
      #1;
      expect_true(busy === 1'b1, "no conversion at the edge after an overrun");
    end
    expect_true(eoc_count == eoc_before, "eoc from an overrun conversion");
    @(negedge clk);
    bit_delay = 6.0;
    repeat (3) @(negedge clk);
    expected = int'($floor(to_units(0.3))) + 512;
    expect_true(eoc_count > eoc_before && eoc_code == 10'(expected),
                $sformatf("after overruns code %0d, expected %0d", eoc_code, expected));
    end_check("overrun");
  endtask

  // mismatched weights converge
  task automatic check_mismatch();
    int  conversions;
    real target [3];
    begin_check();
    setup(0.2, 32'd10);
    cap_p[7] = 64.45;
    cap_n[7] = 64.35;
    cap_p[8] = 127.60;
    cap_n[8] = 127.70;
    cap_p[9] = 256.75;
    cap_n[9] = 256.45;
    sine_input = 1'b1;
    cal_enable = 1'b1;
    run_in();
    run_until_done(30000, conversions);
    expect_true(done_cal === 1'b1, "no done_cal within 30000 conversions");
    for (int k = 0; k < 3; k++) begin
      int learned;
      learned = signed_code(k == 0 ? cal_code0 : k == 1 ? cal_code1 : cal_code2);
      target[k] = target_code(k);
      expect_true(distance(learned, target[k]) <= 1.0,
                  $sformatf("weight %0d learned %0d, target %.2f", k, learned, target[k]));
      $display("  mismatch weight %0d: learned %0d target %.2f", k, learned, target[k]);
    end
    $display("  mismatch: done_cal after %0d conversions, cal_count %0d", conversions, cal_count);
    expect_true(cal_count >= 16'(conversions - 2) && cal_count <= 16'(conversions + 2),
                $sformatf("cal_count %0d against %0d conversions", cal_count, conversions));
    end_check("mismatch_converges");
  endtask

  initial begin
    check_codes();
    check_injection();
    check_case_sign();
    check_flip_order();
    check_recal();
    check_tm_after_done();
    check_load();
    check_idle_refresh();
    check_overrun();
    check_mismatch();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

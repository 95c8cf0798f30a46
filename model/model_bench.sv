`timescale 1ns/1ps

// runs the model for the command benches and prints one record a line for tools/model_run.py
module model_bench;

  localparam real PI = 3.14159265358979;
  localparam real INPUT_CM = 0.45;

  logic        clk = 1'b0;
  logic        reset = 1'b1;
  logic        start = 1'b0;
  logic        cal_enable = 1'b0;
  logic        recal = 1'b0;
  logic        tm = 1'b0;
  logic [1:0]  tm_sel = 2'd3;
  logic [3:0]  tm_inj = 4'd0;
  logic        cal_load = 1'b0;
  logic [14:0] cal_load_code = '0;
  logic [2:0]  cal_load_done = '0;
  real         vin_p = INPUT_CM;
  real         vin_n = INPUT_CM;
  logic [9:0]  code;
  logic        eoc;
  logic        done_cal;
  logic [4:0]  cal_code0;
  logic [4:0]  cal_code1;
  logic [4:0]  cal_code2;
  logic [15:0] cal_count;

  sar_adc_model adc (.*);

  // run settings
  string mode = "dynamic";
  real   period_ns = 200.0;
  real   amplitude = 0.85;
  real   level = 0.0;
  int    points = 4096;
  int    cycles = 2039;
  int    cap = 60000;
  int    dwell = 2000;
  int    inject_weight = 2;
  int    inject = 0;
  string inputs_path = "";

  always #(period_ns / 2.0) clk = !clk;

  // conversions are numbered by the sampling edge that starts them
  int edge_count = 0;
  int conversions = 0;
  int codes [int];

  always @(posedge clk)
    edge_count = edge_count + 1;

  always @(posedge eoc) begin
    conversions = conversions + 1;
    codes[edge_count] = int'(code);
  end

  function automatic real tone(input int slot);
    return level + amplitude * $sin(2.0 * PI * real'(cycles) * real'(slot % points) / real'(points));
  endfunction

  // the input for the next edge is set at the falling edge before it; returns that edge
  task automatic apply(input bit sine, input real level, output int slot);
    @(negedge clk);
    slot = edge_count + 1;
    if (sine)
      level = tone(slot);
    vin_p = INPUT_CM + 0.5 * level;
    vin_n = INPUT_CM - 0.5 * level;
  endtask

  function automatic int signed_code(input logic [4:0] value);
    return value[4] ? int'(value) - 32 : int'(value);
  endfunction

  task automatic print_learned(input int count);
    $display("learned %0d %0d %0d %0d", count, signed_code(cal_code0), signed_code(cal_code1),
             signed_code(cal_code2));
  endtask

  // the tone until done_cal, or cap sampling edges; the learned codes are printed when they change
  // edges are counted rather than ends of conversion, so that dropped conversions count too
  task automatic calibrate(output bit done, output int taken);
    int from;
    int slot;
    logic [14:0] seen;
    from = edge_count;
    seen = {cal_code2, cal_code1, cal_code0};
    print_learned(0);
    while (!done_cal && edge_count - from < cap) begin
      apply(1'b1, 0.0, slot);
      if ({cal_code2, cal_code1, cal_code0} != seen) begin
        seen = {cal_code2, cal_code1, cal_code0};
        print_learned(edge_count - from);
      end
    end
    done = done_cal;
    taken = edge_count - from;
    print_learned(taken);
  endtask

  // a coherent record of the tone; a dropped conversion is printed as none
  task automatic record();
    int first;
    int slot;
    apply(1'b1, 0.0, first);
    for (int k = 1; k < points; k++)
      apply(1'b1, 0.0, slot);
    repeat (2) @(posedge clk);
    for (int k = 0; k < points; k++)
      if (codes.exists(first + k))
        $display("code %0d %0d", k, codes[first + k]);
      else
        $display("code %0d none", k);
  endtask

  // each differential input of the file, converted once
  task automatic convert_inputs();
    int  file;
    int  index;
    int  slot;
    real level;
    file = $fopen(inputs_path, "r");
    if (file == 0)
      $fatal(1, "model_bench: cannot open %s", inputs_path);
    index = 0;
    while ($fscanf(file, "%f", level) == 1) begin
      apply(1'b0, level, slot);
      repeat (2) @(posedge clk);
      if (codes.exists(slot))
        $display("dc %0d %.6f %0d", index, level, codes[slot]);
      else
        $display("dc %0d %.6f none", index, level);
      index = index + 1;
    end
    $fclose(file);
  endtask

  initial begin
    bit  done;
    int  taken;
    int  slot;
    real dwell_level;

    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("cap=%d", cap));
    void'($value$plusargs("dwell=%d", dwell));
    void'($value$plusargs("inject_weight=%d", inject_weight));
    void'($value$plusargs("inject=%d", inject));
    void'($value$plusargs("inputs=%s", inputs_path));
    dwell_level = 0.02;
    void'($value$plusargs("dwell_level=%f", dwell_level));

    if (inject != 0) begin
      tm = 1'b1;
      tm_sel = 2'(inject_weight);
      tm_inj = 4'(inject);
    end

    // the input-free mode calibrates with start low
    repeat (3) @(negedge clk);
    reset = 1'b0;
    start = mode != "input_free";
    cal_enable = 1'b1;

    if (mode == "calibration") begin
      repeat (dwell) apply(1'b0, dwell_level, slot);
      $display("step %0d", conversions);
    end else if (mode != "dynamic" && mode != "dc" && mode != "learn" && mode != "input_free") begin
      $fatal(1, "model_bench: unknown mode %s", mode);
    end

    calibrate(done, taken);
    if (done)
      $display("done %0d", taken);
    else
      $display("timeout %0d", taken);
    $display("cal_count %0d", cal_count);
    if (done) begin
      if (mode == "dc")
        convert_inputs();
      else if (mode == "dynamic" || mode == "calibration")
        record();
    end
    $display("overruns %0d", adc.overruns);
    $display("end");
    $finish;
  end

endmodule

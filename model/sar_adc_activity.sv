`timescale 1ns/1ps

// Switching activity of the controller for the flow's power figure: the model converts a
// -0.5 dBFS near-Nyquist sine at 5 MS/s with 3 LSB injected on C256, so calibration runs
// through the whole window.
module sar_adc_activity;

  localparam real PERIOD = 200.0;
  localparam real AMPLITUDE = 0.850;
  localparam real CYCLES_PER_SAMPLE = 2039.0 / 4096.0;
  localparam int  WINDOW_CONVERSIONS = 500;

  logic        clk = 1'b0;
  logic        reset = 1'b0;
  logic        start = 1'b0;
  logic        cal_enable = 1'b0;
  logic        recal = 1'b0;
  logic        tm = 1'b0;
  logic [1:0]  tm_sel = 2'd3;
  logic [3:0]  tm_inj = '0;
  logic        cal_load = 1'b0;
  logic [14:0] cal_load_code = '0;
  logic [2:0]  cal_load_done = '0;
  real         vin_p = 0.45;
  real         vin_n = 0.45;
  logic [9:0]  code;
  logic        eoc;
  logic        done_cal;
  logic [4:0]  cal_code0;
  logic [4:0]  cal_code1;
  logic [4:0]  cal_code2;
  logic [15:0] cal_count;

  sar_adc_model adc (.*);

  always #(PERIOD / 2) clk = !clk;

  // input changes half a period after each sampling edge
  int sample_index = 0;

  always @(negedge clk) begin
    real differential;
    differential = AMPLITUDE * $sin(2.0 * 3.14159265358979 * CYCLES_PER_SAMPLE * sample_index);
    vin_p = 0.45 + differential / 2.0;
    vin_n = 0.45 - differential / 2.0;
    sample_index = sample_index + 1;
  end

  string path;

  initial begin
    if (!$value$plusargs("vcd=%s", path))
      path = "sar_adc_activity.vcd";

    #5 reset = 1'b1;
    #30 reset = 1'b0;
    tm = 1'b1;
    tm_sel = 2'd2;
    tm_inj = 4'd6;
    cal_enable = 1'b1;
    start = 1'b1;
    repeat (20) @(posedge clk);

    $dumpfile(path);
    $dumpvars(0, adc.controller);
    repeat (WINDOW_CONVERSIONS) begin
      @(posedge clk);
      if (adc.controller.cal.cal_active !== 1'b1)
        $fatal(1, "calibration stopped inside the window at %t", $time);
    end
    $dumpflush;
    $display("activity window %0d conversions, %0d overruns, %t to end", WINDOW_CONVERSIONS,
             adc.overruns, $time);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD = 200.0;
  localparam int  PATTERNS = 14;
  localparam int  RESET_PERIODS = 3;
  localparam int  RUN_PERIODS = 6;

  // every input but reset starts unknown, as at power-up
  logic        clk;
  logic        reset = 1'b0;
  logic        start;
  logic        cal_enable;
  logic        recal;
  logic        tm;
  logic [1:0]  tm_sel;
  logic [3:0]  tm_inj;
  logic        cal_load;
  logic [14:0] cal_load_code;
  logic [2:0]  cal_load_done;
  real         vin_p = 0.45 + 0.5 * 0.31;
  real         vin_n = 0.45 - 0.5 * 0.31;

  logic [9:0]  code;
  logic        eoc;
  logic        done_cal;
  logic [4:0]  cal_code0;
  logic [4:0]  cal_code1;
  logic [4:0]  cal_code2;
  logic [15:0] cal_count;

  sar_adc_model dut (.*);

  // clock: running, or held at 0, 1 or unknown
  int   clock_mode = 3;
  logic clock_phase = 1'b0;

  initial
    forever begin
      #(PERIOD / 2.0);
      clock_phase = !clock_phase;
      case (clock_mode)
        0: clk = clock_phase;
        1: clk = 1'b0;
        2: clk = 1'b1;
        default: clk = 1'bx;
      endcase
    end

  int unsigned random_state = 32'd2027;

  function automatic int unsigned next_random();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  // one input bit: 0, 1 or unknown, by the pattern
  function automatic logic pattern_bit(input int pattern);
    int unsigned draw;
    case (pattern)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      3: return 1'bz;
      default: begin
        draw = next_random() % (pattern < 9 ? 2 : 3);
        return draw == 0 ? 1'b0 : draw == 1 ? 1'b1 : 1'bx;
      end
    endcase
  endfunction

  task automatic apply_pattern(input int pattern);
    logic [31:0] bits;
    for (int i = 0; i < 32; i++)
      bits[i] = pattern_bit(pattern);
    {start, cal_enable, recal, tm, tm_sel, tm_inj, cal_load} = bits[10:0];
    cal_load_code = bits[25:11];
    cal_load_done = bits[28:26];
    clock_mode = pattern < 4 ? pattern % 4 : int'(next_random() % 4);
  endtask

  // operating inputs, with calibration on for every other pattern and input-free
  // calibration for every fourth
  task automatic apply_operation(input int pattern);
    start = pattern % 4 != 2;
    cal_enable = pattern % 2 == 0;
    recal = 1'b0;
    tm = 1'b0;
    tm_sel = '0;
    tm_inj = '0;
    cal_load = 1'b0;
    cal_load_code = '0;
    cal_load_done = '0;
    clock_mode = 0;
  endtask

  // unknown bits on the converter's pins and the controller's outputs
  int unknown_outputs = 0;
  int samples = 0;
  int eoc_seen = 0;

  function automatic int unknown_bits();
    logic [90:0] outputs;
    int          count;
    outputs = {code, eoc, done_cal, cal_code0, cal_code1, cal_code2, cal_count,
               dut.sample, dut.busy, dut.cal_cycle, dut.dac_p, dut.dac_n, dut.sub_p, dut.sub_n, dut.equalize};
    count = 0;
    for (int i = 0; i < 91; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic sample_outputs(input string where);
    int count;
    count = unknown_bits();
    samples++;
    if (count != 0) begin
      if (unknown_outputs < 200)
        $display("unknown: %0d bits %s at %.1f ns: code %b eoc %b done_cal %b cal_code %b %b %b cal_count %b",
                 count, where, $realtime, code, eoc, done_cal, cal_code0, cal_code1, cal_code2, cal_count);
      unknown_outputs += count;
    end
  endtask

  bit running = 1'b0;

  always @(posedge eoc)
    if (running) begin
      eoc_seen++;
      #0.01;
      sample_outputs("at eoc");
    end

  initial begin
    // power-up: reset rises from low with the first pattern already applied
    #2;
    for (int pattern = 0; pattern < PATTERNS; pattern++) begin
      if (pattern > 0) begin
        @(posedge clk);
        #(10.0 + 15.0 * pattern);
      end
      reset = 1'b1;
      #1;
      apply_pattern(pattern);
      #1;
      sample_outputs($sformatf("pattern %0d, reset asserted", pattern));
      for (int i = 0; i < 4 * RESET_PERIODS; i++) begin
        #(PERIOD / 4.0);
        sample_outputs($sformatf("pattern %0d, in reset", pattern));
      end

      // inputs defined before reset falls
      apply_operation(pattern);
      @(negedge clk);
      @(negedge clk);
      reset = 1'b0;
      running = 1'b1;
      #1;
      sample_outputs($sformatf("pattern %0d, reset released", pattern));
      for (int i = 0; i < RUN_PERIODS; i++) begin
        @(posedge clk);
        #1;
        sample_outputs($sformatf("pattern %0d, sampling edge %0d", pattern, i));
        #40;
        sample_outputs($sformatf("pattern %0d, conversion %0d", pattern, i));
        @(negedge clk);
        #1;
        sample_outputs($sformatf("pattern %0d, tracking %0d", pattern, i));
      end
      running = 1'b0;
    end
    $display("patterns = %0d", PATTERNS);
    $display("reset_samples = %0d", samples);
    $display("reset_conversions = %0d", eoc_seen);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

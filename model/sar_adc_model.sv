`timescale 1ns/1ps

module sar_adc_model (
    input  logic        clk,
    input  logic        reset,
    input  logic        start,
    input  logic        cal_enable,
    input  logic        recal,
    input  logic        tm,
    input  logic [1:0]  tm_sel,
    input  logic [3:0]  tm_inj,
    input  logic        cal_load,
    input  logic [14:0] cal_load_code,
    input  logic [2:0]  cal_load_done,
    input  real         vin_p,
    input  real         vin_n,
    output logic [9:0]  code,
    output logic        eoc,
    output logic        done_cal,
    output logic [4:0]  cal_code0,
    output logic [4:0]  cal_code1,
    output logic [4:0]  cal_code2,
    output logic [15:0] cal_count
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real INPUT_CM = 0.45;

  // common modes of the two offset measurements
  localparam real CM_FIRST = 0.48;
  localparam real CM_LAST = 0.06;

  logic        valid = 1'b0;
  logic        comp = 1'b0;
  logic        sample;
  logic        busy;
  logic        cal_cycle;
  logic [9:0]  dac_p;
  logic [9:0]  dac_n;
  logic [11:0] sub_p;
  logic [11:0] sub_n;
  logic        equalize;

  sar_ctrl controller (.*);

  // parameters, nominal until a file overrides them
  real vref = 0.9;
  real temperature = 27.0;
  real unit_ff = 4.2;
  real cap_p [10];
  real cap_n [10];
  real step_p [12];
  real step_n [12];
  real parasitic_p = 64.0;
  real parasitic_n = 64.0;
  real offset_first_mv = 0.0;
  real offset_last_mv = 0.0;
  real noise_mv = 0.0;
  real first_ns = 6.0;
  real bit_cycle_ns = 6.0;
  real cal_cycle_ns = 9.0;
  real decision_ns = 1.0;
  real valid_high_ns = 1.0;
  real hold_p [4];
  real hold_n [4];
  bit  sampling_noise = 1'b1;
  int unsigned seed = 1;

  // bank k of the controller's dac bits: c1 .. c32 (0 .. 6) take no charge
  function automatic bit takes_charge(input int bank);
    return bank >= 7;
  endfunction

  initial begin
    for (int k = 0; k < 10; k++) begin
      cap_p[k] = 2.0 ** ((k < 5) ? k : k - 1);
      cap_n[k] = cap_p[k];
    end
    for (int k = 0; k < 12; k++) begin
      step_p[k] = 0.25 * (2.0 ** (k % 4));
      step_n[k] = step_p[k];
    end
    hold_p = '{0.0, 1.0, 0.0, 0.0};
    hold_n = '{0.0, 1.0, 0.0, 0.0};
    load_parameters();
  end

  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
        return line[i] == "#";
    return 1'b1;
  endfunction

  // one "name value" a line; an unknown name or a garbled line stops the run
  task automatic load_parameters();
    string path;
    string line;
    string name;
    real   value;
    int    file;

    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "sar_adc_model: no +model_parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "sar_adc_model: cannot open %s", path);
    while ($fgets(line, file) != 0) begin
      if (blank(line))
        continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "sar_adc_model: cannot read '%s' in %s", line, path);
      if (!set_parameter(name, value))
        $fatal(1, "sar_adc_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    if ($value$plusargs("model_seed=%d", seed))
      ;
    if (seed == 0)
      seed = 1;
  endtask

  // index of a name such as cap_p_9, or -1
  function automatic int indexed(input string name, input string stem, input int count);
    string tail;
    int    index;
    if (name.len() <= stem.len() || name.substr(0, stem.len() - 1) != stem)
      return -1;
    tail = name.substr(stem.len(), name.len() - 1);
    index = tail.atoi();
    return (index >= 0 && index < count && $sformatf("%0d", index) == tail) ? index : -1;
  endfunction

  function automatic bit set_parameter(input string name, input real value);
    if (name == "vref") vref = value;
    else if (name == "temperature") temperature = value;
    else if (name == "unit_ff") unit_ff = value;
    else if (name == "parasitic_p") parasitic_p = value;
    else if (name == "parasitic_n") parasitic_n = value;
    else if (name == "offset_first_mv") offset_first_mv = value;
    else if (name == "offset_last_mv") offset_last_mv = value;
    else if (name == "noise_mv") noise_mv = value;
    else if (name == "first_ns") first_ns = value;
    else if (name == "bit_cycle_ns") bit_cycle_ns = value;
    else if (name == "cal_cycle_ns") cal_cycle_ns = value;
    else if (name == "decision_ns") decision_ns = value;
    else if (name == "valid_high_ns") valid_high_ns = value;
    else if (name == "sampling_noise") sampling_noise = value != 0.0;
    else if (indexed(name, "cap_p_", 10) >= 0) cap_p[indexed(name, "cap_p_", 10)] = value;
    else if (indexed(name, "cap_n_", 10) >= 0) cap_n[indexed(name, "cap_n_", 10)] = value;
    else if (indexed(name, "step_p_", 12) >= 0) step_p[indexed(name, "step_p_", 12)] = value;
    else if (indexed(name, "step_n_", 12) >= 0) step_n[indexed(name, "step_n_", 12)] = value;
    else if (indexed(name, "hold_p_", 4) >= 0) hold_p[indexed(name, "hold_p_", 4)] = value;
    else if (indexed(name, "hold_n_", 4) >= 0) hold_n[indexed(name, "hold_n_", 4)] = value;
    else return 1'b0;
    return 1'b1;
  endfunction

  // xorshift32 and box-muller, so that a seed gives the same record in any simulator
  int unsigned random_state;

  function automatic real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return (real'(random_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    real first;
    real second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  initial begin
    #0;
    random_state = seed;
  end

  // side 0 is the p array, side 1 the n array
  function automatic real cap(input bit side, input int k);
    return side ? cap_n[k] : cap_p[k];
  endfunction

  function automatic real step(input bit side, input int k);
    return side ? step_n[k] : step_p[k];
  endfunction

  function automatic real parasitic(input bit side);
    return side ? parasitic_n : parasitic_p;
  endfunction

  function automatic real total(input bit side);
    real sum;
    sum = parasitic(side);
    for (int k = 0; k < 10; k++)
      sum = sum + cap(side, k);
    for (int k = 0; k < 12; k++)
      sum = sum + step(side, k);
    return sum;
  endfunction

  function automatic real sampling(input bit side);
    real sum;
    sum = parasitic(side);
    for (int k = 0; k < 10; k++)
      if (takes_charge(k))
        sum = sum + cap(side, k);
    return sum;
  endfunction

  // track and hold
  function automatic real held(input bit side, input real vin);
    real x;
    real c [4];
    for (int k = 0; k < 4; k++)
      c[k] = side ? hold_n[k] : hold_p[k];
    x = vin - INPUT_CM;
    return INPUT_CM + c[0] + x * (c[1] + x * (c[2] + x * c[3]));
  endfunction

  function automatic real ktc_sigma(input bit side);
    return $sqrt(BOLTZMANN * (temperature + 273.15) / (sampling(side) * unit_ff * 1e-15));
  endfunction

  // top-plate charge in Cu volts, taken when the switches open; the zero-charge banks hold none
  real charge_p;
  real charge_n;

  function automatic real charge(input bit side, input real vin);
    real level;
    level = held(side, vin);
    if (sampling_noise)
      level = level + ktc_sigma(side) * gaussian();
    return sampling(side) * level - (sampling(side) - parasitic(side)) * vref;
  endfunction

  always @(negedge sample) begin
    charge_p = charge(1'b0, vin_p);
    charge_n = charge(1'b1, vin_n);
  end

  // charge conservation: a bottom plate sits at vref unless its control pulls it to ground
  function automatic real bottom(input bit side, input logic [9:0] dac, input logic [11:0] sub);
    real sum;
    sum = 0.0;
    for (int k = 0; k < 10; k++)
      if (!dac[k])
        sum = sum + cap(side, k) * vref;
    for (int k = 0; k < 12; k++)
      if (!sub[k])
        sum = sum + step(side, k) * vref;
    return sum;
  endfunction

  function automatic real plate(input bit side, input logic [9:0] dac, input logic [11:0] sub);
    return ((side ? charge_n : charge_p) + bottom(side, dac, sub)) / total(side);
  endfunction

  real top_p;
  real top_n;

  // The equalizing switch brings both plates to one voltage and keeps their total charge,
  // with every bottom plate where its control holds it.
  task automatic share();
    real level;
    level = (plate(1'b0, dac_p, sub_p) * total(1'b0) + plate(1'b1, dac_n, sub_n) * total(1'b1)) /
            (total(1'b0) + total(1'b1));
    charge_p = level * total(1'b0) - bottom(1'b0, dac_p, sub_p);
    charge_n = level * total(1'b1) - bottom(1'b1, dac_n, sub_n);
  endtask

  always @(equalize or dac_p or dac_n or sub_p or sub_n)
    if (equalize === 1'b1)
      share();

  // offset moves linearly with the common mode between its two measurements
  function automatic real offset(input real common_mode);
    real fraction;
    fraction = (common_mode - CM_LAST) / (CM_FIRST - CM_LAST);
    if (fraction < 0.0)
      fraction = 0.0;
    if (fraction > 1.0)
      fraction = 1.0;
    return 1e-3 * (offset_last_mv + fraction * (offset_first_mv - offset_last_mv));
  endfunction

  function automatic logic decide();
    real difference;
    top_p = plate(1'b0, dac_p, sub_p);
    top_n = plate(1'b1, dac_n, sub_n);
    difference = top_p - top_n + offset(0.5 * (top_p + top_n)) + 1e-3 * noise_mv * gaussian();
    return difference > 0.0;
  endfunction

  // asynchronous bit clock: a decision, valid, then the delay to the next comparator clock
  int  conversion_id = 0;
  int  served_id = 0;
  real last_valid;
  real margin_ns = 1e9;
  int  overruns = 0;

  always @(posedge busy)
    conversion_id = conversion_id + 1;

  initial begin
    forever begin
      wait (busy === 1'b1 && conversion_id != served_id);
      served_id = conversion_id;
      #(first_ns);
      while (busy === 1'b1 && conversion_id == served_id) begin
        comp = decide();
        #(decision_ns);
        if (busy !== 1'b1 || conversion_id != served_id)
          break;
        valid = 1'b1;
        last_valid = $realtime;
        #(valid_high_ns);
        valid = 1'b0;
        #((cal_cycle ? cal_cycle_ns : bit_cycle_ns) - decision_ns - valid_high_ns);
      end
    end
  end

  // time from the last decision to the next sampling edge
  always @(posedge clk) begin
    if (busy === 1'b1)
      overruns = overruns + 1;
    else if (conversion_id > 0 && $realtime - last_valid < margin_ns)
      margin_ns = $realtime - last_valid;
  end

endmodule

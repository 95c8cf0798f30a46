// the including module declares the pins, cal_code0 to cal_code2, the sampled test mode and
// trial_step

// check bookkeeping
int    passed = 0;
int    failed = 0;
int    errors;
string detail;

task automatic begin_check();
  errors = 0;
  detail = "";
endtask

task automatic expect_true(input bit condition, input string message);
  if (!condition) begin
    if (errors == 0)
      detail = message;
    errors = errors + 1;
  end
endtask

task automatic end_check(input string name);
  if (errors == 0) begin
    $display("PASS %s", name);
    passed = passed + 1;
  end else begin
    $display("FAIL %s: %s (%0d errors)", name, detail, errors);
    failed = failed + 1;
  end
endtask

// calibration codes as the controller applies them
function automatic int signed_code(input logic [4:0] value);
  return value[4] ? int'(value) - 32 : int'(value);
endfunction

function automatic int learned_code(input int weight);
  return signed_code(weight == 0 ? cal_code0 : weight == 1 ? cal_code1 : cal_code2);
endfunction

function automatic int applied_code(input int weight);
  int value;
  value = learned_code(weight);
  if (tm_sampled && tm_sel_sampled == 2'(weight))
    value = value + (tm_inj_sampled[3] ? int'(tm_inj_sampled) - 16 : int'(tm_inj_sampled));
  value = value + trial_step(weight);
  if (value > 15)
    value = 15;
  if (value < -15)
    value = -15;
  return value;
endfunction

// common steps
// starts converting and lets the unreported first conversion pass
task automatic run_in();
  start = 1'b1;
  @(negedge clk);
  @(negedge clk);
endtask

task automatic load(input int code0, input int code1, input int code2, input logic [2:0] flags);
  cal_load_code = {5'(code2), 5'(code1), 5'(code0)};
  cal_load_done = flags;
  cal_load = 1'b1;
  @(negedge clk);
  cal_load = 1'b0;
endtask

task automatic run_until_done(input int limit, output int conversions);
  conversions = 0;
  while (done_cal !== 1'b1 && conversions < limit) begin
    @(negedge clk);
    conversions = conversions + 1;
  end
endtask

function automatic real distance(input real a, input real b);
  return a > b ? a - b : b - a;
endfunction

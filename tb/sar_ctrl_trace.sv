`timescale 1ns/1ps

// Activity of the controller for power, from the last check of the testbench
// (mismatched weights converging, sine input, calibration running).
module sar_ctrl_trace;

  sar_ctrl_tb tb ();

  localparam int CHECKS_BEFORE = 9;
  localparam int WINDOW_CONVERSIONS = 500;

  string path;

  initial begin
    if (!$value$plusargs("vcd=%s", path))
      path = "sar_ctrl_trace.vcd";

    wait (tb.passed + tb.failed == CHECKS_BEFORE);
    wait (tb.dut.cal.cal_active === 1'b1 && tb.start === 1'b1);
    repeat (4) @(posedge tb.clk);

    $dumpfile(path);
    $dumpvars(0, tb.dut);
    repeat (WINDOW_CONVERSIONS) begin
      @(posedge tb.clk);
      if (tb.dut.cal.cal_active !== 1'b1) begin
        $display("calibration stopped inside the window at %t", $time);
        $fatal(1);
      end
    end
    $dumpflush;
    $display("activity window %0d conversions, %t to end", WINDOW_CONVERSIONS, $time);
    $finish;
  end

endmodule

quanta-sentry datasheet
=======================

quanta-sentry is a 10-bit, 5 MS/s fully differential successive-approximation ADC on IHP
SG13G2 at 1.2 V. It digitises the inductor-current and output-voltage telemetry of a digitally
controlled buck converter. The input is sampled on the top plates of two binary cap_cmim
arrays through bootstrapped sg13_lv NMOS switches, and the conversion runs by monotonic
downward switching with one redundant weight. A dynamic comparator decides on an asynchronous
bit clock timed by an rppd delay cell. A SystemVerilog controller holds the SAR register and
calibrates the three largest weights in the background, so the converter reaches its dynamic
range without a trim at test.

Block diagram
-------------

::

    vinp --200R--+--[bootstrap_switch]--+-- top_p --+---------------------+
                 |                      |           |                     |
    vinn --200R--+--[bootstrap_switch]--+-- top_n --+--[comparator]--+    |
                                        |                            |    |
    vref --[decap]--+--[cdac: main array, cal sub-DACs, drivers]-----+    |
                    |                    ^                           v    |
                    |                    | dac, sub          [bit_clock, delay_cell]
                    |          +---------+---------+             |
    clk start reset |          |   sar_ctrl (RTL)  |<------------+ valid, comp
    cal_enable recal tm ------>|   SAR register,   |---> code[9:0] eoc done_cal
    tm_sel tm_inj              |   calibration     |---> cal_code0..2[4:0] cal_count[15:0]
                               +-------------------+

Each side holds the same array, in units Cu of about 4.2 fF:

.. list-table::
   :header-rows: 1

   * - Decision
     - d1
     - d2
     - d3
     - d4
     - d5
     - d6
     - d7
     - d8
     - d9
     - d10
     - d11
   * - Capacitor switched after it
     - C256
     - C128
     - C64
     - C32
     - C16
     - C16r
     - C8
     - C4
     - C2
     - C1
     - none
   * - Weight in the raw code
     - 512
     - 256
     - 128
     - 64
     - 32
     - 32
     - 16
     - 8
     - 4
     - 2
     - 1

Only 512 Cu, the top-plate parasitic included, takes charge from the input. C16r, C8 to C1
and the sub-DACs hold no charge while the input is tracked, because their bottom plates are
tied to the top plate, and they go to ``vref`` at the sampling edge. One code is then
0.9 V/512 = 1.758 mV, codes 0 to 1023 span ±0.9 V, and the switched capacitors reach
±0.926 V. The raw code runs from 0 to 1055 and the output is ``clip(raw - 16, 0, 1023)``, so
an input beyond the range saturates and never wraps.

The converter contains no feedback amplifier. The only self-biased block is the sampling
switch, whose boost loop is held by a keeper, and its start-up from a supply ramp is a row of
the performance table (``switch_startup``). Bias currents come from rppd resistors and
current mirrors.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Pin
     - Direction
     - Function
   * - ``vinp``, ``vinn``
     - analog input
     - ±0.9 V differential about 0.45 V, from 200 ohm
   * - ``vref``
     - analog input
     - 0.9 V reference, decoupled on chip by 44 pF
   * - ``vdd``, ``vss``
     - supply
     - 1.14 to 1.32 V, ground
   * - ``clk``
     - input
     - sample clock, the rising edge samples
   * - ``start``
     - input
     - converts on every rising edge of ``clk`` while high
   * - ``reset``
     - input
     - asynchronous, active high
   * - ``cal_enable``
     - input
     - runs the background calibration
   * - ``recal``
     - input
     - clears the done flags and restarts calibration from C64
   * - ``tm``, ``tm_sel[1:0]``, ``tm_inj[3:0]``
     - input
     - injection test mode
   * - ``cal_load``, ``cal_load_code[14:0]``, ``cal_load_done[2:0]``
     - input
     - test load of codes and done flags, tied low in use
   * - ``code[9:0]``
     - output
     - offset-binary code, valid at the rising edge of ``eoc``
   * - ``eoc``
     - output
     - end of conversion, low again at the next sampling edge
   * - ``done_cal``
     - output
     - all three weights calibrated
   * - ``cal_code0..2[4:0]``
     - output
     - learned codes of C64, C128 and C256, two's complement
   * - ``cal_count[15:0]``
     - output
     - conversions taken to reach ``done_cal``, saturating at 65535

Every logic input and output swings between ``vss`` and ``vdd``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply ``vdd``
     - 1.14 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Reference ``vref``
     -
     - 0.9 V
     -
   * - Differential input, about 0.45 V
     - -0.9 V
     -
     - +0.9 V
   * - Source resistance of each input
     -
     - 200 ohm
     -
   * - Sample rate
     -
     - 5 MS/s
     -

Conversion
----------

A conversion starts at each rising edge of ``clk`` while ``start`` is high. The switches open,
the bit clock runs the eleven decisions on its own, the array returns to ``vref``, and the
switches close again, so the input is tracked from the end of one conversion to the next
rising edge. ``code`` is valid at the rising edge of ``eoc``, and ``eoc`` falls at the next
sampling edge. The first conversion after reset gives no ``eoc``. A conversion still running
at a sampling edge is dropped, and the next edge converts. While ``start`` is low the switches
open for the high half of every clock period, which refreshes the boost capacitors, so the
first conversion after an idle period is as accurate as any other.

Calibration
-----------

The redundant C16r makes two raw codes equal for each calibrated weight. Over d1 to d6 these
are ``xx0111`` and ``xx1000`` for C64, ``x01111`` and ``x10000`` for C128, and ``011111`` and
``100000`` for C256. When a conversion ends on the pattern of the weight being calibrated,
the controller flips those capacitors to the other code and takes a twelfth decision d12 in a
calibration cycle of its own. If d12 equals d11 there is no vote. Otherwise the weight is too
large when d11 equals the weight's own decision (d3, d2 or d1) and too small when it differs.

Each weight has a 5-bit signed code from -15 to +15, applied through a sub-DAC of 0.25, 0.5, 1
and 2 Cu on each side, so one code step is 0.5 LSB and the range is ±7.5 LSB. Votes pass a
four-vote majority filter and step the code by one. The first filtered vote arms the weight's
reversal detector, and when the filtered sign reverses, the code returns to the code before
the reversal and the weight's done flag rises. The weights are calibrated in sequence from C64
upward, and ``done_cal`` rises with the third flag. After it the codes hold and no twelfth
decision is taken, so the converter's timing and power are those of plain conversions.

Calibration needs an input that visits the code patterns. A busy input (a sine of any
frequency, or the telemetry of a switching converter) reaches them in a few percent of
conversions. A DC input that stays on one code, or a zero input, may leave calibration
waiting. ``cal_count`` holds the conversions taken to reach ``done_cal``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Control
     - Effect
   * - ``cal_enable`` high
     - votes are taken and applied while ``done_cal`` is low
   * - ``cal_enable`` low
     - no twelfth decision is taken and the codes hold; the done flags keep their state
   * - ``recal`` high at a sampling edge
     - the done flags, filters and detectors clear and calibration restarts at C64 from the
       present codes, so temperature drift can be tracked without losing what was learned
   * - ``reset``
     - clears the codes, flags and counter
   * - ``tm`` high
     - adds ``tm_inj`` (-8 to +7 half-LSB, two's complement) to the applied code of the weight
       that ``tm_sel`` names (0 for C64, 1 for C128, 2 for C256, 3 for none), with saturation;
       calibration must learn to cancel it
   * - change of ``tm``, ``tm_sel`` or ``tm_inj``
     - sampled at the sampling edge; calibration restarts at the named weight, clearing its
       flag and those above it
   * - ``cal_load`` high at a sampling edge
     - loads ``cal_load_code`` (C64 in bits 4 to 0, C128 in 9 to 5, C256 in 14 to 10) and
       ``cal_load_done``; used by the test benches to start from the model's codes

PERFORMANCE_TABLE

Plots
-----

PLOTS

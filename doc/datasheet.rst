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

About 512 Cu, the top-plate parasitic included, takes charge from the input. The drawn
array's top-plate parasitic is about 65 Cu a side, so only C256, C128 and C64 take charge, and
C32, C16, C16r, C8 to C1 and the sub-DACs hold none while the input is tracked, because their
bottom plates are tied to the top plate. They go to ``vref`` at the sampling edge. One code is then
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

Each weight has a 5-bit signed code from -15 to +15, applied through a sub-DAC on each side,
so one code step is 0.5 LSB and the range is ±7.5 LSB. A sub-DAC is a bridge of full units:
bits of 1, 2, 4 and 8 units drive a middle node, which 7 units in series couple to the top
plate, so the bits act as 0.25, 0.5, 1 and 2 Cu and every code step is the same share of a
unit. A positive code switches the bits with the weight's own capacitor on the same side,
and a negative code on the other side. Votes pass a
four-vote majority filter and step the code by one. The first filtered vote arms the weight's
reversal detector. When the filtered sign reverses, the code at the reversal and the code
before it take turns, changing at every flip of that weight, and the votes of both are summed.
When the sum reaches ±16, or after 256 flips, the weight keeps the lower code for a net vote
down, the higher for a net vote up and the code at the reversal for a tie, and its done flag
rises. The sum follows the mean error of the two codes, so it keeps the nearer one even where
noise makes the votes at a code close to its target fall either way. A code that takes no
filtered vote in 256 flips also ends its weight, because such a code is within a fraction of a
step of its target. The weights are calibrated in sequence from C64
upward, and ``done_cal`` rises with the third flag. After it the codes hold and no twelfth
decision is taken, so the converter's timing and power are those of plain conversions.

A code that reaches +15 or -15 while the filtered votes still push it outward ends that
weight's calibration. Its done flag rises and the rail code stays in ``cal_code0..2``, so a
rail code means that the weight's error is at or beyond the ±7.5 LSB range, and the converter
then runs with that much error left on the weight.

Background calibration needs an input that visits the code patterns. The model of the
converter reaches ``done_cal`` from a near-Nyquist tone of 0.45 V peak differential or more at
every corner, and never within 60,000 conversions from smaller tones or from a static input
(``make calibration_activity``, whose table is the page "Calibration against input
activity"). The input-free mode covers the rest.

While ``start`` is low, ``cal_enable`` is high and ``done_cal`` is low, the converter
calibrates without the input. After reset or ``recal`` the first rising edge of ``clk``
takes ``cal_enable``, the second opens the switches, and from the third on every edge starts
an input-free conversion. The top plates hold their charge, and between these conversions a
switch in the array joins them, so they start each conversion at the same voltage. The
controller forces the pattern of the weight being calibrated, with the banks above it at
``vref`` on both sides and the polarity alternating from one conversion to the next, converts
the residue on C8 to C1, flips and takes d12, and votes and hands over as in the background.
A pseudo-random offset of 0 to 1.5 LSB, set on two bits of the C64 sub-DAC while the plates
are joined, spreads the residue so that votes come from both directions. These conversions
give no ``eoc`` and leave ``code`` unchanged, and ``cal_count`` counts them. When ``start``
rises, the first conversion converts the held plates and gives no ``eoc``, the next edge
samples the input, and the background calibration carries on from the codes reached.
``cal_count`` holds the conversions taken to reach ``done_cal``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Control
     - Effect
   * - ``cal_enable`` high
     - votes are taken and applied while ``done_cal`` is low, from the input while ``start``
       is high and without it while ``start`` is low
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

Performance
-----------

The table below gives every row of the specification and every project row. The rows of the
redrawn array, ``sndr``, the calibration rows added with it and the logic rows give figures from
runs on commit bd86d87 (``signoff run signoff/cdac.toml`` and single benches with ``signoff
sim``) or from the CI run at 4e1f1b9 (``.ci/run`` in a fresh clone with an empty HOME, 8 cores),
as each row says. The other rows give figures from the CI run at commit e5602d9, on the earlier
array and controller, and were not run again on bd86d87 as a whole sign-off.
``signoff run`` judged each figure at the three corners that follow, unless the row names its
own. The netlist column says where a figure comes from: ``extracted`` is the capacitor array from its C-only extraction with
the other blocks from their schematics, ``schematic`` is a block's schematic with estimated wire
loads, ``model`` is the real-number model with the controller RTL, and ``routed`` is the
controller after the OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.14 V
     - -40 C
     - worst case
   * - ff_hot
     - fast
     - 1.32 V
     - 125 C
     - best case

.. list-table::
   :header-rows: 1
   :widths: 38 14 20 14 14

   * - Row
     - Limit
     - Figure
     - Worst at
     - Netlist
   * - ``dc_linearity_typ``: 16 DC inputs at 5 MS/s with the model's calibration codes loaded,
       largest error from the best-fit line
     - at most 2 LSB
     - 0.72 LSB, run on bd86d87
     - tt
     - extracted
   * - ``dc_linearity``: the same at every corner
     - at most 3 LSB
     - 1.38 LSB (0.58 to 1.38)
     - ff_hot
     - extracted
   * - ``model_agreement``: largest difference between the model's and the transistors' codes
       over the same 16 inputs
     - at most 1 LSB
     - 1 LSB at every corner
     - tt
     - model and extracted
   * - ``dc_saturation``: inputs of ±0.93 V read 1023 and 0
     - 0 errors
     - 0
     - every corner
     - extracted
   * - ``decision_margin``: last decision, calibration cycle included, to the next sampling
       edge
     - at least 20 ns
     - 26.8 ns at -40 C, run on bd86d87 (26.8 to 28.8 at 4e1f1b9)
     - ss_cold, -40 C
     - extracted
   * - ``calibration_flip``: with C256 loaded 3 LSB too large and too small, the twelfth
       decision of every flip shows the error's sign
     - 0 errors
     - 0
     - ss_cold, -40 and 125 C
     - extracted
   * - ``flip_plate_low``: lowest top plate during the flips
     - at least -50 mV
     - -1.5 mV (-1.5 to 35.6)
     - ss_cold, -40 C
     - extracted
   * - ``analog_power``: supply and reference at 5 MS/s, calibration running
     - at most 150 uW
     - 81.5 uW (supply 48.2, reference 33.3)
     - tt
     - extracted
   * - ``speed_10msps`` (stretch): the 16 DC inputs at 10 MS/s
     - at most 2 LSB
     - 1.26 LSB, run on bd86d87
     - tt
     - extracted
   * - ``comparator_noise``: input-referred noise at the last decision's common mode, at
       125 C, a .noise estimate
     - at most 0.5 mV
     - 0.372 mV (0.330 to 0.372)
     - ff_hot
     - schematic
   * - ``comparator_offset``: offset sigma of 30 fixed-seed mismatch samples, untrimmed
     - at most 5 mV
     - 3.84 mV
     - tt
     - schematic
   * - ``offset_corners``: the same sigma at the other corners
     - at most 5 mV
     - 6.77 mV, not met (2.51 at ss_cold)
     - ff_hot
     - schematic
   * - ``offset_shift``: offset at 0.48 V less offset at 0.06 V, 3 sigma of 30 samples
     - at most 7.03 mV
     - 1.53 mV
     - ff_hot
     - schematic
   * - ``bit_cycle``: ``valid`` to ``valid`` of a plain bit cycle
     - at most 12 ns
     - 9.07 ns (5.55 to 9.07)
     - ss_cold
     - schematic
   * - ``idle_tracking``: plate error at the sampling edges after 1 us of idle refresh, 0.9 V
       input
     - at most 0.2 mV
     - 0.0071 mV
     - ff_hot
     - schematic
   * - ``hold_leakage``: differential droop of a full-scale pair of held plates over 200 ns
     - at most 0.18 mV
     - 0.0005 mV
     - ff_hot
     - schematic
   * - ``switch_startup``: clock periods after a supply ramp from zero until both plates
       track
     - at most 2
     - 1
     - every corner
     - schematic
   * - ``calibration_step``: change of the C64 weight per calibration code step
     - 0.4 to 0.6 LSB
     - 0.547 LSB (0.532 to 0.547)
     - ff_hot
     - extracted
   * - ``calibration_range``: largest error of an MSB weight against the calibration's own
       target, plus 4 LSB of injection, 30 samples
     - at most 7.5 LSB
     - 6.13 LSB
     - tt, sample 28
     - extracted
   * - ``target_error_c64``, ``target_error_c128``, ``target_error_c256``: mean error of each
       weight against its target over 30 samples
     - -1 to 1 LSB
     - -0.11, -0.07 and -0.97 LSB
     - tt
     - extracted
   * - ``subdac_steps``: largest error of the 30 code steps of each sub-DAC, on either side,
       from 0.5 LSB, 30 samples
     - at most 20 %
     - 19.2 % (steps of 0.404 to 0.536 LSB)
     - tt, sample 21
     - extracted
   * - ``input_free_flip``: input-free calibration with C256 loaded 3 LSB too large and too
       small, every forced comparison's d12 shows the error's sign, no ``eoc``, ``equalize``
       never high with ``sample`` or ``busy``
     - 0 errors
     - 0 (run at 4e1f1b9, with C16 taking charge)
     - ss_cold, -40 and 125 C
     - extracted
   * - ``injection_done``: calibrations from reset, ``tm_inj`` of -8 and +7 on each weight in
       turn, full-scale tone, that end without ``done_cal``
     - 0
     - 0
     - every corner
     - model
   * - ``injection_error``: largest remaining error of any weight against its target in those
       six calibrations, 10 samples a corner
     - at most 0.5 LSB
     - 0.33 LSB
     - ff_hot, sample 4
     - model
   * - ``input_free_time``: clock periods from reset to ``done_cal`` with ``start`` low and a
       static input of +0.3 V, 10 samples a corner
     - at most 2,000
     - 1,390 (578 to 1,390 at ff_hot)
     - ff_hot, sample 6
     - model
   * - ``input_free_codes``: largest difference of a learned code of the input-free mode from
       the background's on the same sample
     - at most 1 step
     - 2 steps in 2 of 10 samples, not met
     - ff_hot, sample 3
     - model
   * - ``sndr``: -0.5 dBFS sine of 2039 cycles in 4096 conversions after ``done_cal``, CDAC
       mismatch drawn, 10 samples a corner
     - at least 56 dB
     - 57.46 dB at ff_hot (57.46 to 57.99), run on bd86d87
     - ff_hot, sample 2
     - model
   * - ``sfdr`` (stretch): the same records
     - at least 72 dB
     - 65.9 dB, 14 of 30 samples below (65.9 to 78.9)
     - ff_hot, sample 1
     - model
   * - ``calibration_time``: conversions to ``done_cal`` after the input steps from 20 mV to
       the sine, 3 LSB injected on C256
     - at most 30,000
     - 24,166 (15,293 to 24,166), 4e1f1b9
     - ss_cold
     - model
   * - ``logic_bench``: failed checks of 105 around the model
     - 0
     - 0, run on bd86d87
     - no corner
     - model
   * - ``logic_reset``: unknown output bits in the Icarus reset test
     - 0
     - 0
     - no corner
     - RTL
   * - ``logic_setup_slack``: worst setup slack with a 5 % derate
     - at least 0 ns
     - 0.027 ns (4e1f1b9)
     - slow Liberty corner
     - routed
   * - ``logic_hold_slack``: worst hold slack with a 5 % derate
     - at least 0 ns
     - 0.096 ns (4e1f1b9)
     - fast Liberty corner
     - routed
   * - ``logic_routing``: routing, DRC and antenna violations
     - 0
     - 0
     -
     - routed
   * - ``logic_power`` (reported): controller power at 5 MS/s with calibration running, from
       the model's switching activity
     - none
     - 412 uW (4e1f1b9)
     - typical Liberty corner
     - routed

The row ``offset_corners`` is not met. The comparator's offset sigma is 6.77 mV at ff_hot over
the 30 samples. Wider input devices and larger latch devices lowered it to 5.15 mV at best on
copies of the schematic, at twice the comparator's energy, so the row stays open. The model
runs at ff_hot take each sample's own offsets at both common modes, and their SNDR is at least
57.2 dB.

The stretch row ``sfdr`` is missed in 14 of its 30 samples, 9 of them at ff_hot, 4 at ss_cold
and 1 at tt. In every sample the largest spur is an odd harmonic of the tone, from the third to
the eleventh.

Plots
-----

The plots are drawn by ``make plots`` (``tools/datasheet_plots.py``) from the same CI run, and
the array's picture by ``layout/layout_png.py`` from the drawn GDS.

.. figure:: datasheet_dc_error.png

   Error from the best-fit line of the 16 DC inputs at 5 MS/s and tt (``adc_dc``), on
   transistors with the extracted array, and the model's codes for the same inputs.

.. figure:: datasheet_spectrum.png

   Spectrum of 4096 conversions after ``done_cal`` at tt, mismatch sample 1 (``model_dynamic``,
   model).

.. figure:: datasheet_calibration.png

   Learned codes against conversions after the input step at tt, with 3 LSB injected on C256
   (``model_calibration``, model).

.. figure:: cdac_layout.png

   The drawn capacitor array with its drivers and sub-DACs.

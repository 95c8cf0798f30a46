Design review
=============

The plan was reviewed before design work by working concrete
cases through it by hand and with small arithmetic models. A second reading of the plan and the
requirements added the cases R1 to R4, and a reading of the first converter, with its runs
repeated, added RV1 to RV6. A reading of the converter with its model, logic bench, flow and
drawn array, with the model run on the parameter files of a sign-off run in cases that its
benches did not cover, added RV7 to RV17; the rows below hold those that are fixed. RV9, RV16 and RV17 are still open. Every case below was accepted; the fix column says what changed
and the last column names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A vote sign taken from d11 and d12 alone averages to zero over the two codes of a
       pattern, so an injected error of 3 LSB on C256 was never learned while the done flag
       still rose.
     - serious
     - No vote when d12 equals d11. Otherwise the weight's own decision dk sets the sign (see
       R4 for the sign itself).
     - controller testbench ``dr1_injection``; ``logic_bench`` on the model
       (``dr1_injection_w0_p6`` to ``dr1_injection_w2_m6``)
   * - DR2
     - Sub-DAC steps of 0.5 Cu moved a weight by 1 LSB, so the loop stopped up to 1 LSB off.
     - serious
     - Steps of 0.25 Cu per side (0.5 LSB of weight), the smallest being two minimum MIM
       capacitors in series with the middle node reset while tracking.
     - ``cdac_step`` bench, row ``calibration_step``
   * - DR3
     - With all 527 Cu sampling, one code was at most 1.708 mV and a -0.5 dBFS tone clipped.
     - serious
     - Only 512 Cu including the top-plate parasitic takes input charge. C16r, the sub-DACs and
       about Cp - 1 further units are zero-charge, tied to the top plate while tracking.
     - ``adc_dc`` prints ``lsb_mv``; inputs of +-0.93 V must read 1023 and 0 (row
       ``dc_saturation``)
   * - DR4
     - The model's gain must match the transistors to 0.2 % for codes to agree within 1 LSB,
       and a drawn comparator offset shifts every model code.
     - serious
     - For the agreement run the model takes the top-plate capacitance measured on the same
       netlist and corner, and the comparator without drawn offset or noise.
     - ``adc_dc`` ``model_error_lsb`` (row ``model_agreement``); the model also takes its hold
       gain from a transient of the converter on the same netlist (``hold_gain``)
   * - DR5
     - ``adc_dc`` could only get calibration codes by learning them.
     - serious
     - A load port sets codes and done flags at a sampling edge.
     - controller testbench ``dr5_load``; ``logic_bench`` ``dr5_load`` on the model;
       ``adc_dc`` and ``adc_timing`` load through it
   * - DR6
     - The flip and the array reset through weak pull-ups overran the period at ss, 125 C,
       and the C256 flip never ran on transistors.
     - serious
     - Pull-ups four times the pull-down width, a longer delay for the calibration cycle, and
       ``adc_timing`` loaded with C64 and C128 done so that the C256 flip runs.
     - ``adc_timing`` at ss, 1.14 V, -40 and 125 C (row ``decision_margin``)
   * - DR7
     - The stop rule could stop a step past the optimum or at once after ``recal``, and an
       8-vote filter was too slow.
     - serious
     - A 4-vote filter, a detector armed by the first filtered vote, state cleared at reset,
       ``recal`` and each hand-over, and a return to the last code before the reversal.
     - controller testbench ``dr7_recal`` and ``mismatch_converges``; ``logic_bench`` on
       the model (``dr7_recal_large``, ``dr7_recal_small``, the hand-over check of
       ``calibration_sequence``)
   * - DR8
     - MSB settling used the whole redundancy, so the comparator's offset shift and the short
       delay of bcs resistors at ss gave a wrong d2.
     - moderate
     - C256, C128 and C64 settle to 8 LSB, the rest of the redundancy is kept for offset shift,
       droop and noise, and the delay is sized at ss, 1.14 V, -40 C with bcs resistors.
     - ``comparator_offset`` at the last common mode, and the crossings run of ``adc_timing``
       and ``adc_dc`` (the crossings results, where ``adc_dc`` predates the decision latch)
   * - DR9
     - A ``tm`` change after ``done_cal`` moved an applied code while its loop was idle, and
       a change during a conversion moved the sub-DAC mid-decision.
     - moderate
     - The ``tm`` pins are sampled at the sampling edge and a change restarts the sequence
       (see R3 for the restart point).
     - controller testbench ``dr9_tm_after_done``; ``logic_bench`` ``dr9_tm_restart`` and
       ``dr9_tm_relearn`` on the model
   * - R1
     - With ``start`` low the switches stay closed and the boost capacitor cannot recharge,
       so after a long idle the first conversion samples through a drooped gate, and so does
       the first conversion after reset.
     - serious
     - While ``start`` is low the controller opens the switches for the high half of every
       clock period, which refreshes the boost capacitor. The switches are open during reset,
       and the first conversion after reset gives no ``eoc``.
     - ``bootstrap_idle`` after 1 us of idle refresh at a 0.9 V input (row ``idle_tracking``);
       controller testbench ``idle_refresh``
   * - R2
     - No row checked that the transistor flip gives the right d12, so a flip that fails on
       transistors (plates pulled below ground, an unsettled flip, a swapped sub-DAC side)
       passed every row.
     - serious
     - ``adc_timing`` loads the C256 code 3 LSB too large and then too small, with inputs that
       give the C256 patterns, and gives no margin unless each flip's d12 shows the error's sign.
     - ``adc_timing``, row ``calibration_flip``
   * - R3
     - Restarting at the weight that ``tm_sel`` names left a weight that lost its injection
       marked done, and selecting C256 during C64's calibration blocked ``done_cal``.
     - serious
     - On a change the sequence restarts at the lowest weight that is not done or whose
       effective injection changed, and clears that flag and those above it.
     - controller testbench ``dr9_tm_after_done``
   * - R4
     - The sign rule was inverted. With C64 at 65 Cu and a residue of -5.5 Cu before d3, d11
       differs from d3 and the flip gives d12 = 0, which the rule read as too small.
     - serious
     - The weight is too large when d11 differs from dk, and too small when they are equal.
     - controller testbench ``case_sign`` (the worked example and its mirror)
   * - RV1
     - The sign-off run lasted as long as ``adc_dc`` at ss_cold, which ran its 18 conversions
       in one ngspice run and finished last and alone, so a slower machine or the extracted
       array would reach its time-out.
     - serious
     - ``adc_dc`` runs its inputs as six parallel pieces of three conversions, each with its
       own reset and dropped first conversion, and takes its figures over all of them.
     - CI time and the longest bench, recorded in the README
   * - RV2
     - During the C256 flip both top plates fell to -0.18 V at ss, -40 C, because the falling
       banks' pull-downs led the rising banks' pull-ups.
     - moderate
     - The controller raises the flipped banks at d11 and lowers the others one calibration
       cycle later.
     - ``adc_timing`` prints the lowest plate during flips (row ``flip_plate_low``);
       controller testbench ``flip_order``
   * - RV3
     - The comparator's offset was measured at the last common mode only, so the shift that
       the redundancy must absorb as the common mode falls was not known.
     - moderate
     - The offset is measured at both common modes in each mismatch sample, at every corner.
     - ``comparator_offset`` (row ``offset_shift``, the first decision's time printed); the
       same runs found an offset sigma of 6.75 mV at ff_hot, which stands pending under
       ``offset_corners``
   * - RV4
     - The self-biased boost loop of the sampling switch had a stuck state during design, and
       no row showed its start-up.
     - moderate
     - A start-up bench ramps the supply from zero.
     - ``bootstrap_startup`` (row ``switch_startup``) at every corner
   * - RV5
     - The model's SNDR and SFDR would see an ideal sampling network.
     - moderate
     - The model takes the held-value distortion of the switch with its array load at the
       test tone from a short transient at the same corner.
     - ``model_dynamic`` (rows ``sndr`` and ``sfdr``), which fits the held values of the
       switch pair in ``switch_distortion`` to a cubic for each side
   * - RV6
     - The hand-made schematics had no wires, so their topology could not be read.
     - moderate
     - ``comparator``, ``bootstrap_switch``, ``delay_cell`` and ``bit_clock`` are drawn with
       wires, signal left to right, with netlists equal to the earlier ones apart from names.
     - netgen comparison of the old and new netlists and the four block benches at tt, run
       once when the schematics were redrawn
   * - RV7
     - With -4 LSB injected on C256 (``tm_inj`` = -8) and a full-scale tone, ``done_cal`` never
       rose in 15 of 20 model samples because the learned code sat at +15. Without injection
       the codes were already +1 to +2 (C64), +2 to +4 (C128) and +5 to +10 (C256), because the
       small banks of the drawn array carried more wiring per unit and each weight is
       calibrated against the weights below it, so the error doubled at each level.
       ``calibration_range`` compared each weight with its binary value and read 5.04 LSB.
     - serious
     - Every unit is drawn alike, with its bottom plate only under its own top-plate stubs, and
       the bank tracks run under grounded shields away from the top plate. The range row
       measures each weight against the calibration's own target. A code on its rail whose
       votes still push outward ends that weight's calibration with the rail code. At a
       reversal the two codes around it take turns and the sign of their summed votes keeps
       the nearer one, because the first code past the reversal left up to 1.06 LSB.
     - ``cdac_weights`` on the extracted array (rows ``calibration_range``,
       ``target_error_c64``, ``target_error_c128``, ``target_error_c256``); ``model_dynamic``
       with ``tm_inj`` = -8 and +7 on each weight (rows ``injection_done`` and
       ``injection_error``); ``logic_bench`` check ``rail_stop``
   * - RV8
     - The 0.5 Cu sub-DAC bits read 1.20 to 1.29 LSB, so single code steps ran from 0.04 to
       0.77 LSB, while ``calibration_step`` is a slope over eight codes and read 0.547 LSB.
     - serious
     - Each sub-DAC is a bridge of full units: bits of 1, 2, 4 and 8 units on a middle node,
       coupled to the top plate by 7 units in series, so every step is the same share of a
       unit.
     - ``cdac_weights``: every one of the 30 code steps of each sub-DAC, on either side, within
       0.5 LSB ±20 % (row ``subdac_steps``)
   * - RV10
     - C128 and C256 calibrated only when the input swung beyond about half scale, so an
       output-voltage input that sits still could leave ``done_cal`` low for good.
     - serious
     - While ``start`` is low the controller calibrates without the input. It holds and
       equalizes the top plates, forces each weight's pattern against its target, converts the
       residue on C8 to C1 with a dither of 0 to 1.5 LSB, and votes and hands over as in the
       background. ``make calibration_activity`` gives the swing that background calibration
       needs.
     - ``adc_input_free`` on transistors at ss_cold (row ``input_free_flip``); ``model_dynamic``
       from reset with a static input (rows ``input_free_time`` and ``input_free_codes``);
       ``logic_bench`` checks ``free_reset``, ``free_recal``, ``free_exit``,
       ``free_background`` and ``free_disturb_*``; the activity sweep in the datasheet
   * - RV15
     - The reference supplied 33 of the 81.5 uW, because about 8 pF of extracted bottom-plate
       wiring was charged from ``vref`` in every conversion.
     - moderate
     - Bottom plates only as large as the MIM's enclosure and the arms under their own
       top-plate stubs, and tracks in shielded channels. The shields that hold the ratios keep
       about 3 pF from the bottom plates to ground, so the share is lower but above its aim.
     - ``adc_power`` on the extracted array, which prints ``reference_uw`` beside
       ``analog_uw``
   * - RV11
     - The co-simulated controller switched the array 0.36 ns after ``valid`` at every corner,
       while the constraints allow 1.5 ns and the routed controller takes 1.05 ns at the slow
       corner, so the DAC settling margin at ss was not shown.
     - serious
     - The bridges and the co-simulation take the corner's delay (``tools/controller_timing.py``):
       the constraints' 1.5 ns bound at ss, the routed controller's latest array output at tt
       (0.661 ns) and its earliest at ff (0.329 ns), both printed by ``logic_flow``.
     - ``adc_timing`` at ss_cold: ``decision_margin`` 22.5 ns (125 C) and 23.2 ns (-40 C), drawn
       switch, delay cell and bit clock, extracted array, schematic comparator (commit c94cb80,
       ``signoff sim signoff/quanta_sentry.toml adc_timing --corner ss_cold``); ``adc_dc`` at
       ss_cold, 0.60 LSB fit error and 1 LSB model agreement (commit 1403150)

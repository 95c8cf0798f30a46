Crossings of the ranges
=======================

The sign-off corners pair slow transistors with worst-case passives at 1.14 V and -40 C, and
fast transistors with best-case passives at 1.32 V and 125 C. The runs below take each block's
shortest testbench, the sampling switch's start-up and the whole converter's ``adc_timing`` and ``adc_dc`` to
the crossings that the supply and temperature ranges allow. They are run once, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors, capacitors, HBT
     - Supply
     - Temperature
   * - ``ss_low_cold``
     - ss
     - wcs, wcs, wcs
     - 1.14 V
     - -40 C
   * - ``ff_low_hot``
     - ff
     - bcs, bcs, bcs
     - 1.14 V
     - 125 C
   * - ``ss_bcs_cold``
     - ss
     - bcs, bcs, wcs
     - 1.14 V
     - -40 C
   * - ``ff_wcs_hot``
     - ff
     - wcs, wcs, bcs
     - 1.14 V
     - 125 C

``ss_low_cold`` has the same conditions as the sign-off corner ``ss_cold``. It is kept in the
table so that every block is seen at slow and cold with the testbenches of this run. The HBT
models follow the transistors because they are devices, not passives.

Running
-------

``make -j2 crossings`` runs ``signoff sim crossings/crossings.toml BENCH --corner NAME`` for each
testbench and crossing, one thread a simulation, and keeps each log in ``build/crossings``.
``crossings/crossings.toml`` carries the crossings, the same library and simulator settings as
the sign-off configuration, and the testbenches, with no rows. The table is then written by
``tools/crossings_table.py`` to ``build/crossings/table.rst``, which judges each figure against
the rows of the sign-off configuration that use it, whatever corners those rows name.
``comparator_noise`` runs at 125 C at every crossing because its row is set there. Rows with a
mismatch statistic are judged on the nominal sample only, since the crossings run no
mismatch, so a met there is necessary and not sufficient.

Results
-------

Every figure below comes from ``make crossings`` on 22 December 2026. The capacitor array is
the extraction of the drawn layout (``cdac_step``, ``adc_timing`` and ``adc_dc``), and the other
blocks are schematics with estimated wire loads. ``adc_timing`` and ``adc_dc`` ran with the
controller whose calibration flip raises its banks a calibration cycle before it lowers the
others. ``adc_timing`` was run again after the comparator's decision latch and the delayed
register clock were added (Design notes, "Controller flow"), and its figures here are from that
run. ``adc_dc`` was not run again at the crossings after that change. The block benches other
than ``cdac_step`` ran on the schematics of commit 627ee58, whose netlists equal the redrawn ones, and ``comparator_offset`` then measured both common modes
in its first form, with single ramps of ±15 mV at 0.3 mV a cycle (the bench now runs a
coarse ramp of ±25 mV and then a fine one at 0.5 mV a cycle). Figures
without a row are printed for reference. The table is generated and copied here unchanged.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Value
     - Row and limit
     - Met
   * - comparator_offset
     - ss_low_cold
     - offset_mv
     - -0.12022
     - offset_corners: at most 5 mV (sigma of 30 samples)
     - yes
   * - comparator_offset
     - ss_low_cold
     - offset_mv
     - -0.12022
     - comparator_offset: at most 5 mV (sigma of 30 samples)
     - yes
   * - comparator_offset
     - ss_low_cold
     - offset_shift_mv
     - 0.089735
     - offset_shift: at most 7.03 mV (3sigma of 30 samples)
     - yes
   * - comparator_offset
     - ss_low_cold
     - offset_first_mv
     - -0.030485
     -
     -
   * - comparator_offset
     - ss_low_cold
     - tdec_ns
     - 1.3532
     -
     -
   * - comparator_offset
     - ss_low_cold
     - tdec_first_ns
     - 2.4985
     -
     -
   * - comparator_offset
     - ff_low_hot
     - offset_mv
     - -0.11483
     - offset_corners: at most 5 mV (sigma of 30 samples)
     - yes
   * - comparator_offset
     - ff_low_hot
     - offset_mv
     - -0.11483
     - comparator_offset: at most 5 mV (sigma of 30 samples)
     - yes
   * - comparator_offset
     - ff_low_hot
     - offset_shift_mv
     - -0.059992
     - offset_shift: at most 7.03 mV (3sigma of 30 samples)
     - yes
   * - comparator_offset
     - ff_low_hot
     - offset_first_mv
     - -0.17482
     -
     -
   * - comparator_offset
     - ff_low_hot
     - tdec_ns
     - 0.7992
     -
     -
   * - comparator_offset
     - ff_low_hot
     - tdec_first_ns
     - 0.9814
     -
     -
   * - comparator_offset
     - ss_bcs_cold
     - offset_mv
     - -0.11477
     - offset_corners: at most 5 mV (sigma of 30 samples)
     - yes
   * - comparator_offset
     - ss_bcs_cold
     - offset_mv
     - -0.11477
     - comparator_offset: at most 5 mV (sigma of 30 samples)
     - yes
   * - comparator_offset
     - ss_bcs_cold
     - offset_shift_mv
     - 0.23989
     - offset_shift: at most 7.03 mV (3sigma of 30 samples)
     - yes
   * - comparator_offset
     - ss_bcs_cold
     - offset_first_mv
     - 0.12513
     -
     -
   * - comparator_offset
     - ss_bcs_cold
     - tdec_ns
     - 1.3393
     -
     -
   * - comparator_offset
     - ss_bcs_cold
     - tdec_first_ns
     - 2.476
     -
     -
   * - comparator_offset
     - ff_wcs_hot
     - offset_mv
     - -0.12029
     - offset_corners: at most 5 mV (sigma of 30 samples)
     - yes
   * - comparator_offset
     - ff_wcs_hot
     - offset_mv
     - -0.12029
     - comparator_offset: at most 5 mV (sigma of 30 samples)
     - yes
   * - comparator_offset
     - ff_wcs_hot
     - offset_shift_mv
     - 0.24004
     - offset_shift: at most 7.03 mV (3sigma of 30 samples)
     - yes
   * - comparator_offset
     - ff_wcs_hot
     - offset_first_mv
     - 0.11974
     -
     -
   * - comparator_offset
     - ff_wcs_hot
     - tdec_ns
     - 0.8087
     -
     -
   * - comparator_offset
     - ff_wcs_hot
     - tdec_first_ns
     - 0.9856
     -
     -
   * - comparator_noise
     - ss_low_cold
     - noise_mv
     - 0.32976
     - comparator_noise: at most 0.5 mV
     - yes
   * - comparator_noise
     - ff_low_hot
     - noise_mv
     - 0.35414
     - comparator_noise: at most 0.5 mV
     - yes
   * - comparator_noise
     - ss_bcs_cold
     - noise_mv
     - 0.32976
     - comparator_noise: at most 0.5 mV
     - yes
   * - comparator_noise
     - ff_wcs_hot
     - noise_mv
     - 0.35414
     - comparator_noise: at most 0.5 mV
     - yes
   * - bootstrap_idle
     - ss_low_cold
     - leak_diff_mv
     - 5e-11
     - hold_leakage: at most 0.18 mV
     - yes
   * - bootstrap_idle
     - ss_low_cold
     - track_error_mv
     - 1.9908e-05
     - idle_tracking: at most 0.2 mV
     - yes
   * - bootstrap_idle
     - ss_low_cold
     - ron_ohm
     - 148.64
     -
     -
   * - bootstrap_idle
     - ss_low_cold
     - overstress_mv
     - 134.28
     -
     -
   * - bootstrap_idle
     - ff_low_hot
     - leak_diff_mv
     - 0.00056557
     - hold_leakage: at most 0.18 mV
     - yes
   * - bootstrap_idle
     - ff_low_hot
     - track_error_mv
     - 0.0097
     - idle_tracking: at most 0.2 mV
     - yes
   * - bootstrap_idle
     - ff_low_hot
     - ron_ohm
     - 127.05
     -
     -
   * - bootstrap_idle
     - ff_low_hot
     - overstress_mv
     - 63.325
     -
     -
   * - bootstrap_idle
     - ss_bcs_cold
     - leak_diff_mv
     - 2.4e-10
     - hold_leakage: at most 0.18 mV
     - yes
   * - bootstrap_idle
     - ss_bcs_cold
     - track_error_mv
     - 2.065e-05
     - idle_tracking: at most 0.2 mV
     - yes
   * - bootstrap_idle
     - ss_bcs_cold
     - ron_ohm
     - 160.14
     -
     -
   * - bootstrap_idle
     - ss_bcs_cold
     - overstress_mv
     - 126.74
     -
     -
   * - bootstrap_idle
     - ff_wcs_hot
     - leak_diff_mv
     - 0.00040626
     - hold_leakage: at most 0.18 mV
     - yes
   * - bootstrap_idle
     - ff_wcs_hot
     - track_error_mv
     - 0.0093
     - idle_tracking: at most 0.2 mV
     - yes
   * - bootstrap_idle
     - ff_wcs_hot
     - ron_ohm
     - 121.11
     -
     -
   * - bootstrap_idle
     - ff_wcs_hot
     - overstress_mv
     - 63.476
     -
     -
   * - bootstrap_startup
     - ss_low_cold
     - startup_periods
     - 1
     - switch_startup: at most 2 periods
     - yes
   * - bootstrap_startup
     - ss_low_cold
     - final_error_mv
     - 2.013e-05
     -
     -
   * - bootstrap_startup
     - ss_low_cold
     - boost_p_v
     - 0.92507
     -
     -
   * - bootstrap_startup
     - ss_low_cold
     - boost_n_v
     - 1.0006
     -
     -
   * - bootstrap_startup
     - ff_low_hot
     - startup_periods
     - 1
     - switch_startup: at most 2 periods
     - yes
   * - bootstrap_startup
     - ff_low_hot
     - final_error_mv
     - 0.0097
     -
     -
   * - bootstrap_startup
     - ff_low_hot
     - boost_p_v
     - 0.89229
     -
     -
   * - bootstrap_startup
     - ff_low_hot
     - boost_n_v
     - 0.99325
     -
     -
   * - bootstrap_startup
     - ss_bcs_cold
     - startup_periods
     - 1
     - switch_startup: at most 2 periods
     - yes
   * - bootstrap_startup
     - ss_bcs_cold
     - final_error_mv
     - 2.0921e-05
     -
     -
   * - bootstrap_startup
     - ss_bcs_cold
     - boost_p_v
     - 0.90756
     -
     -
   * - bootstrap_startup
     - ss_bcs_cold
     - boost_n_v
     - 0.98765
     -
     -
   * - bootstrap_startup
     - ff_wcs_hot
     - startup_periods
     - 1
     - switch_startup: at most 2 periods
     - yes
   * - bootstrap_startup
     - ff_wcs_hot
     - final_error_mv
     - 0.0092
     -
     -
   * - bootstrap_startup
     - ff_wcs_hot
     - boost_p_v
     - 0.91176
     -
     -
   * - bootstrap_startup
     - ff_wcs_hot
     - boost_n_v
     - 1.0011
     -
     -
   * - cdac_step
     - ss_low_cold
     - step_lsb
     - 0.53224
     - calibration_step: at least 0.4 LSB and at most 0.6 LSB
     - yes
   * - cdac_step
     - ff_low_hot
     - step_lsb
     - 0.54713
     - calibration_step: at least 0.4 LSB and at most 0.6 LSB
     - yes
   * - cdac_step
     - ss_bcs_cold
     - step_lsb
     - 0.53853
     - calibration_step: at least 0.4 LSB and at most 0.6 LSB
     - yes
   * - cdac_step
     - ff_wcs_hot
     - step_lsb
     - 0.5397
     - calibration_step: at least 0.4 LSB and at most 0.6 LSB
     - yes
   * - delay_cell_timing
     - ss_low_cold
     - cycle_ns
     - 9.0602
     - bit_cycle: at most 12 ns
     - yes
   * - delay_cell_timing
     - ss_low_cold
     - td_short_ns
     - 7.4543
     -
     -
   * - delay_cell_timing
     - ss_low_cold
     - td_long_ns
     - 13.507
     -
     -
   * - delay_cell_timing
     - ff_low_hot
     - cycle_ns
     - 6.0102
     - bit_cycle: at most 12 ns
     - yes
   * - delay_cell_timing
     - ff_low_hot
     - td_short_ns
     - 4.7279
     -
     -
   * - delay_cell_timing
     - ff_low_hot
     - td_long_ns
     - 8.5737
     -
     -
   * - delay_cell_timing
     - ss_bcs_cold
     - cycle_ns
     - 7.4768
     - bit_cycle: at most 12 ns
     - yes
   * - delay_cell_timing
     - ss_bcs_cold
     - td_short_ns
     - 5.9021
     -
     -
   * - delay_cell_timing
     - ss_bcs_cold
     - td_long_ns
     - 10.553
     -
     -
   * - delay_cell_timing
     - ff_wcs_hot
     - cycle_ns
     - 7.3197
     - bit_cycle: at most 12 ns
     - yes
   * - delay_cell_timing
     - ff_wcs_hot
     - td_short_ns
     - 6.0191
     -
     -
   * - delay_cell_timing
     - ff_wcs_hot
     - td_long_ns
     - 11.056
     -
     -
   * - adc_timing
     - ss_low_cold
     - d12_errors
     - 0
     - calibration_flip: at most 0
     - yes
   * - adc_timing
     - ss_low_cold
     - flip_plate_min_mv
     - -1.5426
     - flip_plate_low: at least -50 mV
     - yes
   * - adc_timing
     - ss_low_cold
     - margin_ns
     - 32.6
     - decision_margin: at least 20 ns
     - yes
   * - adc_timing
     - ff_low_hot
     - d12_errors
     - 0
     - calibration_flip: at most 0
     - yes
   * - adc_timing
     - ff_low_hot
     - flip_plate_min_mv
     - 37.103
     - flip_plate_low: at least -50 mV
     - yes
   * - adc_timing
     - ff_low_hot
     - margin_ns
     - 90.961
     - decision_margin: at least 20 ns
     - yes
   * - adc_timing
     - ss_bcs_cold
     - d12_errors
     - 0
     - calibration_flip: at most 0
     - yes
   * - adc_timing
     - ss_bcs_cold
     - flip_plate_min_mv
     - 0.017794
     - flip_plate_low: at least -50 mV
     - yes
   * - adc_timing
     - ss_bcs_cold
     - margin_ns
     - 54.232
     - decision_margin: at least 20 ns
     - yes
   * - adc_timing
     - ff_wcs_hot
     - d12_errors
     - 0
     - calibration_flip: at most 0
     - yes
   * - adc_timing
     - ff_wcs_hot
     - flip_plate_min_mv
     - 36.187
     - flip_plate_low: at least -50 mV
     - yes
   * - adc_timing
     - ff_wcs_hot
     - margin_ns
     - 72.279
     - decision_margin: at least 20 ns
     - yes
   * - adc_dc
     - ss_low_cold
     - fit_error_lsb
     - 0.5662
     - dc_linearity_typ: at most 2 LSB
     - yes
   * - adc_dc
     - ss_low_cold
     - fit_error_lsb
     - 0.5662
     - dc_linearity: at most 3 LSB
     - yes
   * - adc_dc
     - ss_low_cold
     - model_error_lsb
     - not printed
     - model_agreement: at most 1 LSB
     - no
   * - adc_dc
     - ss_low_cold
     - saturation_errors
     - 0
     - dc_saturation: at most 0
     - yes
   * - adc_dc
     - ff_low_hot
     - fit_error_lsb
     - 0.98511
     - dc_linearity_typ: at most 2 LSB
     - yes
   * - adc_dc
     - ff_low_hot
     - fit_error_lsb
     - 0.98511
     - dc_linearity: at most 3 LSB
     - yes
   * - adc_dc
     - ff_low_hot
     - model_error_lsb
     - not printed
     - model_agreement: at most 1 LSB
     - no
   * - adc_dc
     - ff_low_hot
     - saturation_errors
     - 0
     - dc_saturation: at most 0
     - yes
   * - adc_dc
     - ss_bcs_cold
     - fit_error_lsb
     - 1.0777
     - dc_linearity_typ: at most 2 LSB
     - yes
   * - adc_dc
     - ss_bcs_cold
     - fit_error_lsb
     - 1.0777
     - dc_linearity: at most 3 LSB
     - yes
   * - adc_dc
     - ss_bcs_cold
     - model_error_lsb
     - not printed
     - model_agreement: at most 1 LSB
     - no
   * - adc_dc
     - ss_bcs_cold
     - saturation_errors
     - 0
     - dc_saturation: at most 0
     - yes
   * - adc_dc
     - ff_wcs_hot
     - fit_error_lsb
     - 0.78106
     - dc_linearity_typ: at most 2 LSB
     - yes
   * - adc_dc
     - ff_wcs_hot
     - fit_error_lsb
     - 0.78106
     - dc_linearity: at most 3 LSB
     - yes
   * - adc_dc
     - ff_wcs_hot
     - model_error_lsb
     - not printed
     - model_agreement: at most 1 LSB
     - no
   * - adc_dc
     - ff_wcs_hot
     - saturation_errors
     - 0
     - dc_saturation: at most 0
     - yes

Every row is met at every crossing except ``model_agreement``, which no run can print until
the real-number model exists. ``adc_timing`` first failed at ``ss_bcs_cold`` with the drawn
array, because the flip's rising banks had not settled before d12. The flip now gives its
rising step a calibration cycle (design notes, "Unsettled flip at ss with bcs passives"), and
the table holds the runs after that change.

Notes
-----

The first decision is the slowest. At the slow crossings the comparator took 2.5 ns to decide
1 LSB or more at the 0.48 V common mode, against 1.35 ns at 0.06 V, because the PMOS input pair
has the least overdrive there. ``delay_cell_timing`` gives a 9.1 ns bit cycle at
``ss_low_cold`` with a comparator stand-in of about 1 ns, so a first decision of 2.5 ns still
fits the 12 ns that the plan gives a bit cycle at ss.

The delay cell is shortest against its design value at ``ss_bcs_cold`` (5.9 ns from valid to the
next clock, against 7.5 ns at ``ss_low_cold``). ``adc_timing`` checks the calibration flip and the
margin there, not the settling of C256 to 8 LSB within that delay. ``adc_dc`` shows such a
wrong decision as a code error, and its 16 inputs are within 1.08 LSB of the best-fit line
there.

The largest voltage across a device of the sampling switch exceeds the supply by 134 mV at
``ss_low_cold`` and 127 mV at ``ss_bcs_cold`` (``bootstrap_idle``, ``overstress_mv``), which has
no row.

The crossings run the nominal sample only, with no mismatch. At the sign-off corner ``ff_hot``
the offset sigma over 30 samples is 6.75 mV at the last common mode, above the specification's
5 mV, and the fast crossings have not been run with mismatch.

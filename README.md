# quanta-sentry

quanta-sentry is a 10-bit, 5 MS/s fully differential SAR ADC on IHP SG13G2 at 1.2 V. It digitises
the inductor-current and output-voltage telemetry of a digitally controlled buck converter. The
input is ±0.9 V differential about 0.45 V, driven through 200 ohm, against a 0.9 V reference, so
one LSB is 1.758 mV. The three largest capacitor weights are calibrated in the background: a
redundancy code pattern triggers one extra comparison, and the weights are corrected from C64
upward through 5-bit signed sub-DACs of half-LSB step, each raising its own done flag.

Every analog block is transistor level, and the controller is synthesisable SystemVerilog
co-simulated in ngspice through `d_cosim` and Verilator. The sampling switch, the capacitor
array, the delay cell and the bit clock are drawn by layout scripts and simulated from their
extractions, and the comparator is a schematic with estimated wire loads. The co-simulated
controller switches the array after the delay of the corner (`tools/controller_timing.py`):
1.5 ns at ss, the constraints' bound, and the routed controller's 0.661 ns at tt and 0.329 ns
at ff, as `logic_flow` prints them. A real-number model around the same controller RTL carries
the records that are too long for transistors (spectra and calibration), and the controller goes through
the PDK's OpenROAD flow. The datasheet is `doc/datasheet.rst`.

```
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
```

## Results

The array was redrawn with equal wiring per unit and sub-DAC bridges of full units, and the
controller gained the rail stop, the input-free calibration and a final comparison of the two
codes at each reversal. The figures below name their runs. "Extracted" is the capacitor array
from its C-only extraction with the other blocks from their schematics, which signoff's own
table marks "schematic" because schematic blocks sit beside the array. "Model" is the
real-number model with the controller RTL, and "routed" the controller after the OpenROAD flow.

The whole CI run on commit 2911fcd (`.ci/run` in a fresh clone with an empty HOME, 8 cores)
took 1,682 s and ended in SIGNOFF PASS for `cdac` and SIGNOFF OPEN for the converter, whose
only failed rows are the two pending ones. It gave `dc_linearity` 0.65 to 0.72 LSB (worst at
tt), `model_agreement` 1 LSB at every corner, `decision_margin` 26.8 ns (ss_cold, -40 C),
`analog_power` 77.3 uW, `sndr` 57.46 to 59.45 dB, `calibration_time` 21,664 conversions
(ss_cold), `injection_error` 0.35 LSB, `input_free_time` 1,390 periods, `input_free_codes`
2 steps (pending, 4 of 30 samples), `speed_10msps` 1.26 LSB and the stretch `sfdr` 67.2 to
81.0 dB (7 of 30 samples under 72 dB). At ff_hot one `adc_dc` piece stalled and was run again
with half the time step (design notes, "Time step stalled near a metastable decision"). The
three planted faults were caught.

Runs on commit bd86d87, one bench at a time (`signoff sim`, or `signoff run signoff/cdac.toml`):

| Row | Limit | Figure | Worst at | From |
|---|---|---|---|---|
| `calibration_range` | at most 7.5 LSB | 6.13 LSB | tt, sample 28 | extracted array alone, 30 samples |
| `target_error_c64`, `_c128`, `_c256` | -1 to 1 LSB | -0.11, -0.07, -0.97 LSB (mean of 30) | tt | extracted array alone |
| `subdac_steps` | at most 20 % | 19.2 % | tt, sample 21 | extracted array alone, 30 samples |
| `dc_linearity_typ` | at most 2 LSB | 0.72 LSB | tt | extracted, model's codes loaded |
| `model_agreement` | at most 1 LSB | 1 LSB | tt | model and extracted |
| `dc_saturation` | 0 errors | 0 | tt | extracted |
| `speed_10msps` (stretch) | at most 2 LSB | 1.26 LSB | tt | extracted |
| `decision_margin` | at least 20 ns | 26.8 ns (flips: `calibration_flip` 0, `flip_plate_low` +84 mV) | ss_cold, -40 C | extracted |
| `sndr` | at least 56 dB | 57.46 dB (57.46 to 57.99) | ff_hot, sample 2 | model, 10 samples |
| `injection_done` | 0 | 0 | ff_hot | model, 10 samples |
| `injection_error` | at most 0.5 LSB | 0.33 LSB | ff_hot, sample 4 | model, 10 samples |
| `input_free_time` | at most 2,000 periods | 1,390 | ff_hot, sample 6 | model, 10 samples |
| `input_free_codes` | at most 1 step | 2 steps, 2 of 10 samples, pending | ff_hot, sample 3 | model, 10 samples |
| `logic_bench`, `logic_reset` | 0 | 0 of 105 checks, 0 | | model and RTL |

`signoff run signoff/cdac.toml` ended in SIGNOFF PASS on bd86d87, with DRC, LVS, the C-only
extraction and the planted `fault_layout` caught by LVS. The whole sign-off of the converter
was not run on bd86d87. Its last whole run was CI's `.ci/run` at 4e1f1b9, a fresh clone with
an empty HOME on 8 cores, in 1,659 s. That commit differs from bd86d87 only in the banks that
hold no charge (C16 took charge there) and their tie switches, and the run failed `sndr`
(47.2 dB at ff_hot, sample 10), `model_agreement` (2 LSB at tt) and `input_free_codes`
(3 steps at ff_hot), which is why C16 holds no charge again. Of that run, the rows that do not
depend on the array were:

| Row | Limit | Figure | Worst at | From |
|---|---|---|---|---|
| `comparator_noise` | at most 0.5 mV | 0.372 mV (0.330 to 0.372) | ff_hot, 125 C | schematic, .noise estimate |
| `comparator_offset` | at most 5 mV | 3.84 mV, sigma of 30 | tt | schematic |
| `offset_corners` | at most 5 mV | 6.77 mV, not met (2.51 at ss_cold) | ff_hot | schematic, pending |
| `offset_shift` | at most 7.03 mV | 1.53 mV, 3 sigma of 30 | ff_hot | schematic |
| `bit_cycle` | at most 12 ns | 9.07 ns | ss_cold | schematic |
| `idle_tracking` | at most 0.2 mV | 0.0071 mV | ff_hot | schematic |
| `hold_leakage` | at most 0.18 mV | 0.0005 mV | ff_hot | schematic |
| `switch_startup` | at most 2 periods | 1 | every corner | schematic |
| `input_free_flip` | 0 errors | 0 | ss_cold, -40 and 125 C | extracted (C16 taking charge) |
| `logic_setup_slack` | at least 0 ns | 0.027 ns | slow Liberty corner | routed |
| `logic_hold_slack` | at least 0 ns | 0.096 ns | fast Liberty corner | routed |
| `logic_routing` | 0 violations | 0 | | routed |
| `logic_power` (reported) | | 412 uW | typical Liberty corner | routed, model's activity |

In that run `analog_power` was 76.3 uW at tt, of which the reference drew 28.3 uW. On an
earlier state of the redrawn array, with C32 and C16 taking charge, the reference drew 24.9 uW
of 71.1 uW, against 33.3 of 81.5 uW on the earlier array. The final array's power was not
run. The aim of 12 uW is not reached,
because the channel shields that hold the ratios keep about 3 pF of bottom-plate capacitance to
ground.

`signoff/pending` holds the rows not met, with their reasons, and CI prints it: `offset_corners`
and `input_free_codes`.

## Capacitor array layout

![Drawn capacitor array](doc/cdac_layout.png)

`layout/cdac.py` draws the `cdac` cell, and `make gds` writes `build/gds/cdac.gds`; the picture
above is made from it by `layout/layout_png.py`. Every unit of every bank is drawn alike, so
that the ratios hold by construction. A unit's Metal5 bottom plate is the MIM's enclosure
(2.82 um square) with arms as tall as the plate reaching 2.2 um to each side, only under the
unit's own TopMetal1 stubs, and every unit carries the same 1.64 um stubs halfway to its
neighbours whether or not a neighbour continues them. The main banks sit in a 23 by 23 grid
of point-symmetric pairs at a pitch of 5.0 by 7.02 um, with C1 at the centre, inside a ring of
shorted dummy units tied to `vss`. The bank tracks run on Metal3 in the channels between rows,
each channel under a grounded Metal5 shield 0.3 um from the plates, and the trunks run on
Metal4 under the plate rims. Two TopMetal1 spines join the rows inside the ring, and the left
one leaves through the ring over its own ground shield to the driver row, so the top plate
never runs beside or over a bank wire.

Each calibrated weight has a sub-DAC bridge a side in the three bottom rows: 7 units in series
from the top plate to a middle node, and bits of 1, 2, 4 and 8 units from the middle node to
their drivers, so every bit is the same share of a unit. The middle node has no track of its
own and is tied to the top plate while the input is tracked, with each bit tied to it.
C32, C16, C16r, C8 to C1 and the sub-DACs hold no charge, because the top-plate parasitic of
the shielded array is about 65 Cu. The switch that equalizes the two top plates for the
input-free calibration (two sg13_lv NMOS of 2 um in series, driven by a kit buffer from
`equalize`) sits between the two driver rows. The driver slices, one a bottom-plate net, and
the kit cells of the bank buffers and `track_hold` lie in rows below the array.

Figures of the extracted array from `cdac_weights` (.ac on the array alone, 30 fixed-seed
samples at tt) in the run named under Results. A weight in LSB is twice its capacitance in Cu,
with Cu taken from the 527 units of the main banks. The target of a weight is the sum of the
weights that its calibration flip compares it with, C64 and C128 with the codes that bring them
nearest their own targets.

| Figure | Nominal | Extracted, p side, mean of 30 (least to greatest) |
|---|---|---|
| C256 | 512 LSB | 511.17 (510.92 to 511.48) |
| C128 | 256 LSB | 256.01 (255.80 to 256.26) |
| C64 | 128 LSB | 127.99 (127.86 to 128.13) |
| C32, C16, C16r | 64, 32, 32 LSB | 63.99, 32.05, 32.04 |
| C8, C1 | 16, 2 LSB | 16.23, 2.12 |
| sub-DAC bits of C64 | 0.5, 1, 2, 4 LSB | 0.53, 0.98, 1.93, 3.94 |
| code steps of every sub-DAC, either side | 0.5 LSB | 0.404 to 0.536 |
| top-plate parasitic Cp, array alone | | 65.4 Cu |

These come from `signoff run signoff/cdac.toml` on commit bd86d87.

## Delay cell and bit clock layout

![Drawn delay cell](doc/delay_cell_layout.png) ![Drawn bit clock](doc/bit_clock_layout.png)

`layout/delay_cell.py` and `layout/bit_clock.py` draw the two blocks that time the bit cycles
from kit PCells and kit standard cells. The 17 rppd segments of both ladders (0.5 by 30 um,
each drawn by the PCell with its own l) stand side by side in one row and one orientation,
with a shorted dummy segment tied to `vss` at each end. The two ramp ends meet in the middle
of the row, so the short ladder runs leftwards and the long one rightwards from there. The
device row below mirrors one half into the other, with the reset switch, the detector and its
inverter of each half next to the middle, and the two ramp capacitors are drawn alike under
them. Every net runs on its own Metal3 lane above the device row, with Metal2 stubs from the
devices and Metal4 stubs from the ladders and capacitors. The bit clock is one abutted row of
its three kit cells. The ramp capacitors are 3.1 um square, smaller than the 4.3 um of the
unwired schematic, because the drawn wiring adds about 8 fF to each ramp (design notes,
"Ramp capacitor resized for the drawn wiring").

Figures from the extracted layouts on commit 242b91e. The block rows come from
`signoff run -j 2 signoff/delay_cell.toml` and `signoff run -j 2 signoff/bit_clock.toml` (both
SIGNOFF PASS, with DRC and LVS), and `bit_cycle` from
`signoff sim -j 2 signoff/quanta_sentry.toml delay_cell_timing --corner CORNER`, with the
comparator stand-in of that deck. The bit clock's run was made on 4ce9cd9, whose bit clock is
the same.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `short_delay`, in fall to out fall | at most 9.5 ns | 5.52 ns | 7.19 ns | 4.52 ns |
| long delay (printed, no row) | | 10.17 ns | 13.26 ns | 8.33 ns |
| `clock_share`, three passes through the bit clock | at most 1 ns | 0.55 ns | 0.77 ns | 0.40 ns |
| `bit_cycle`, extracted | at most 12 ns | 6.96 ns | 9.17 ns | 5.61 ns |
| `bit_cycle`, schematic with wire estimates, on 0e96a74 | at most 12 ns | 6.91 ns | 9.07 ns | 5.55 ns |

The limits of the two block rows split the 12 ns that a bit cycle has at ss: 9.5 ns for the
delay cell, 1 ns for the bit clock and 1.5 ns for the comparator's decision and reset (1.1 ns
for the stand-in at ss_cold). The delay cell's own supply power in `delay_cell_timing` rose
with the drawn wiring, from 11.09 to 14.64 uW at tt, and `analog_power` was not run again.
`model_calibration` at tt on the extracted delay cell and bit clock
(`signoff sim -j 2 signoff/quanta_sentry.toml model_calibration --corner tt`, 242b91e) gave
`calibration_time` 18,706 conversions and 58.98 dB after calibration. The other corners, and
the converter's other rows, were not run on these layouts.

## Sampling switch layout

`layout/bootstrap_switch.py` draws one `bootstrap_switch`, and the converter places it once a
side. The devices stand in one row as single fingers, each terminal rising on Metal2 to a
Metal3 lane of its net that is only as long as its connections. Substrate ties stand at both
ends of the NMOS part of the row and between its devices about every 12 um. The switch and
its cross device sit at the left end, and `out` takes the lowest lane, so it runs beside neither
`sample` nor the delayed sampling phases, which take the highest lanes. The kit cells that
make the sampling phases sit in their own stretch of the row, and the boost capacitor (one
42 by 42 um cap_cmim) stands beside the three PMOS of its own well, with its top plate
strapped on TopMetal1 down to the `ctop` lane. Ports are labelled on Metal3 in the top cell.

In the C-only extraction of commit 3a783cc (`signoff extract signoff/bootstrap_switch.toml
bootstrap_switch`), `out` carries 5.1 fF of wiring with no coupling to a clocked net, and the
whole cell 195 fF. `boot` carries 42 fF, 14 fF of it to `cbot`, because its lane runs 64 um
from the switch to the PMOS of the boosted well, and `ctop` and `cbot` carry 40 and 59 fF.
Against the 2.6 pF boost capacitor this costs about 2 % of the boost.

`signoff/bootstrap_switch.toml` holds the drawn switch to `idle_tracking` on its extraction
(`switch_track`, a full-scale and a mid-scale pair from 200 ohm, each plate loaded with a
cap_cmim the size of the whole array's top plate and a comparator input device). The switch's
design and the runs behind its figures are in the design notes, "Sampling switch".

## Real-number model

`model/sar_adc_model.sv` is a real-number SystemVerilog model of the converter around the same
`sar_ctrl` RTL. At the sampling edge each top plate takes the charge of its 496 Cu of sampling
banks and its parasitic from the held input, while C32, C16, C16r, C8 to C1 and the sub-DACs hold none.
At each comparator clock the plate voltages follow from charge conservation with every bottom
plate at `vref` or ground, as the controller's bank and sub-DAC outputs set them. The
comparator adds an offset that moves linearly between its two measured common modes and a
Gaussian noise, and its `valid` edges follow the measured decision time and bit cycles. The
held input carries kT/C noise and a cubic held-value distortion for each side. The noise
comes from a seeded generator of the model's own, so a seed gives the same record in Verilator
and Icarus. 40,000 conversions take about half a second in Verilator.

Every parameter comes from a block testbench run inside the same command bench, at the same
corner and mismatch seed, by `tools/model_parameters.py`:

| Parameter | Testbench |
|---|---|
| bank and sub-DAC capacitances of each side | `cdac_weights`, extracted array |
| top-plate parasitic | `cdac_weights` and `top_plate` (switch pair and comparator inputs added) |
| comparator offset at 0.48 V and 0.06 V | `comparator_offset`, this sample |
| comparator noise | `comparator_noise`, .noise estimate at the corner's temperature |
| decision time, bit cycle and calibration cycle | `comparator_offset` and `delay_cell_timing` |
| held-value distortion | `switch_distortion`, the switch pair at the test tone with its plate load |
| hold gain and offset, agreement run only | `hold_gain`, the converter holding three DC inputs |

The model's bit clock does not include the decision latch and the two delay gates in front of
the controller's clock, so its bit cycles are about one gate delay pair shorter than the
transistors'. No model row depends on that time, since no conversion overruns.

| Bench | What it runs | Figures |
|---|---|---|
| `model_dynamic` | calibration on a -0.5 dBFS tone of 2039 cycles in 4096 conversions until `done_cal`, then 4096 conversions of the same tone, mismatch drawn, 10 samples a corner; on the same sample, six calibrations from reset with `tm_inj` = -8 and +7 on each weight in turn, and one input-free calibration from reset with `start` low and +0.3 V held | `sndr_db`, `sfdr_db`, `enob_bits`, `done_conversions`, `injection_not_done`, `injection_error_lsb` (largest remaining error of any weight against its target), `input_free_periods`, `input_free_code_steps` (against the background's codes) |
| `model_calibration` | 2000 conversions at 20 mV, then the step to the tone, with 3 LSB (`tm_inj` = 6) injected on C256 | `conversions` from the step to `done_cal`, each weight's remaining error against the lower weights, `sndr_db` after `done_cal` |
| `adc_dc` | the model learns its codes with the comparator's offset left out and 0.35 mV of noise, then the transistor run starts from them through the load port, and both convert the same 16 inputs without noise | `model_error_lsb` |

`tools/spectrum.py` takes the spectrum of a coherent record (no window) and gives SNDR, SFDR and
ENOB, with tests on known tones in `tests/test_spectrum.py`.

`make calibration_activity`, outside CI, sweeps the amplitude of the tone and a static input
at tt, ss_cold and ff_hot (nominal parameters from the block benches, through
`calibration/activity.toml`) and writes the conversions to `done_cal`, or never within 60,000,
into `doc/calibration_activity.rst`.

## Logic bench

`logic_bench` runs `tb/logic_bench_tb.sv` around the model in Verilator and Icarus, and the
reset test `tb/logic_reset_tb.sv` in Icarus (`tools/logic_bench.py`). It prints `failures` over
105 checks and `unknown_outputs`.

| Group | Cases |
|---|---|
| directed | DC codes, saturation at ±0.905 to ±1.0 V, idle refresh, overrun, flip order, load and read back (DR5) |
| sign | weight too large when d11 equals dk and its mirror, `recal` followed by one vote (DR7) |
| test mode | +6 and -6 injected on each weight leave the opposite code (DR1), a `tm` change after `done_cal` (DR9) |
| calibration | six seeds of drawn banks, offsets and 0.35 mV of noise: done flags in order, each learned code within one step of the code nearest its target, then 500 codes against a noiseless reference |
| disturbance | 1,000 random-time changes of every control pin in Verilator and 300 in Icarus, with recovery and calibration checked after each |
| rail | C256 moved beyond the code range either way: calibration ends on the rail code with `done_cal` high |
| input-free | from reset and from `recal` with `start` low and a static input, each learned code within one step of the code nearest its target; leaving the mode; the background after it |
| input-free disturbance | `start`, `reset`, `recal`, `cal_enable` and `tm` changed at random times during the mode, with recovery checked after each |
| monitors | `equalize` never high with `sample` or `busy`, and no `eoc` from an input-free conversion, in every run |
| reset | 14 patterns of 0, 1, Z and X on every input, with the clock running, held or unknown |

The planted fault `fault_logic` takes the vote sign from d11 alone, and the bench fails it.

## Controller flow

`tools/logic_flow.py` takes `sar_ctrl` through the stock OpenROAD flow of the PDK (ORFS at
`$FLOW_HOME`, sg13g2_stdcell) with the settings in `flow/sar_ctrl/`, then times the routed
layout in one openroad session for each Liberty corner (slow 1.08 V, 125 C and fast 1.32 V,
-40 C) with 5 % derates on cells and nets, and reads power at typical (1.20 V, 25 C). The
flow extracts RC at nominal only, so the script scales every resistance and capacitance 11 %
up at slow and 11 % down at fast. It is
the `logic_flow` bench, and `make flow` runs it alone. The flow's output stays in
`build/flow`.

| Clock or ports | Constraint |
|---|---|
| `valid` | clock of 5.6 ns, the shortest bit cycle, high for 1 ns |
| `clk` | clock of 200 ns |
| `clk` and `valid` | asynchronous groups, because every crossing is a toggle pair or a clear |
| `comp` | against `valid`: at least 1.0 ns before the edge in the slow library and 0.45 ns in the fast one (two delay gates), held for the rest of the bit cycle by the converter's output latch |
| `dac_p`, `dac_n`, `sub_p`, `sub_n`, `cal_cycle`, `sample`, `busy`, `eoc`, `code` | against `valid`: within 1.5 ns of the edge |
| control inputs and `reset` | against `clk`: within 40 ns of the rising edge |
| outputs that `clk` launches, and `equalize` | against `clk`: 40 ns before the next rising edge; `equalize` rises after the last decision and falls at the rising edge of `clk`, so it is held to `clk` alone |

Power uses the activity of a simulation (`ACTIVITY`, with the controller instance in
`ACTIVITY_SCOPE`): the real-number model converting a -0.5 dBFS near-Nyquist sine at 5 MS/s
with 3 LSB injected on C256, so calibration runs through the window of 500 conversions
(`model/sar_adc_activity.sv`, `make activity`). The clocks take their average simulated rates,
and each register takes the rate of the RTL signal of its name.

Figures of the `logic_flow` bench in the CI run at e5602d9 on the routed layout, 460 s on
2 cores while other runs shared the machine (340 s of it in detailed routing, design notes
"Detailed routing held on one spacing violation"):

| Figure | Value |
|---|---|
| `setup_slack_ns` (worst of slow and fast) | 0.004 ns at slow, 0.128 ns at fast |
| `hold_slack_ns` | 0.099 ns at fast, 0.306 ns at slow |
| `violations` (routing DRC, antennas, unrouted nets) | 0 |
| `power_uw` at typical | 384 uW |
| cells without fillers | 1190 |

Most of the logic power is in the registers clocked by `valid` on every bit cycle, which
have no clock gating.

## Set-up

The project needs ngspice with `d_cosim`, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD
with its flow scripts under `$FLOW_HOME`, Python 3 with NumPy, a Python with KLayout's `klayout`
module (`$PYTHON_EXE`, for the array's layout), the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`, the sign-off command that judges every row. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what
failed is on the pending list.

    make adc_dc     # builds the netlists, the array's GDS and the controller library, then runs the main bench at tt
    make test       # installs the test requirements and runs the tests

`make bench BENCH=adc_timing CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs
the whole sign-off. `make flow` runs the controller's flow alone, and `make plots` draws the
datasheet's plots from the last sign-off run (it installs matplotlib). `.ci/run` builds everything, runs the tests and signs off each configuration
in `signoff/`.

The last CI run (`.ci/run` in a fresh clone with an empty HOME, 8 cores, commit e5602d9) took
1,639 s in all, of which the sign-off of the converter took 1,489 s for its rows and 72 s for
its faults. The sign-off runs eight benches, corners or samples at a time, and `adc_dc`,
`adc_power` and the model benches run pieces of their own beside them. Under that load the
longest single runs were `adc_timing` at ss_cold and -40 C (940 s), `adc_power` (790 s) and
`adc_dc` at ss_cold (732 s). The controller's flow (`logic_flow`, 462 s) started late in the
run and ended last but one. A machine with 2 cores should take roughly four times as long.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vinp`, `vinn` | analog input | ±0.9 V differential about 0.45 V, from 200 ohm |
| `vref` | analog input | 0.9 V reference, decoupled on chip by 44 pF |
| `vdd`, `vss` | supply | 1.14 to 1.32 V, ground |
| `clk` | input | sample clock, the rising edge samples |
| `start` | input | converts on every rising edge of `clk` while high |
| `reset` | input | asynchronous, active high |
| `cal_enable` | input | runs the background calibration |
| `recal` | input | clears the done flags and restarts calibration from C64 |
| `tm`, `tm_sel[1:0]`, `tm_inj[3:0]` | input | adds `tm_inj` half-LSB steps to the weight that `tm_sel` names |
| `cal_load`, `cal_load_code[14:0]`, `cal_load_done[2:0]` | input | test load of codes and done flags at a sampling edge, tied inactive in use |
| `code[9:0]` | output | offset-binary code, valid at the rising edge of `eoc` |
| `eoc` | output | end of conversion, low again at the next sampling edge |
| `done_cal` | output | all three weights calibrated |
| `cal_code0..2[4:0]` | output | learned codes of C64, C128 and C256, two's complement |
| `cal_count[15:0]` | output | conversions taken to reach `done_cal` |

While `start` is low the switches open for the high half of every clock period, which refreshes
the boost capacitors, and the first conversion after reset gives no `eoc`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics (`bootstrap_switch`, `cdac`, `comparator`, `delay_cell`, `bit_clock`); `cdac.sch` is generated by `gen_cdac.py` |
| `spice/` | `sar_adc.spice`, the hand-written level above the leaves, with the reference decoupling |
| `rtl/` | the controller, `sar_ctrl` and `sar_cal` |
| `model/` | the real-number model, its bench runner and the activity run for the flow's power |
| `tb/` | the controller testbench, the co-simulation wrapper, the logic bench and the reset test |
| `flow/` | the controller's OpenROAD flow settings and constraints |
| `benches/` | ngspice benches; `converter.spice` attaches the controller to the converter |
| `tools/` | measurements that the benches' scripts use |
| `signoff/` | the sign-off configurations of the converter and of each drawn block, their locked limits and the pending list |
| `layout/` | the layout scripts of the drawn blocks, their shared drawing helpers (`drawing.py`) and the picture script |
| `crossings/` | the configuration of the crossings run (`make -j2 crossings`), outside CI; results in `doc/crossings.rst` |
| `doc/` | datasheet, design review, design notes, the crossings results and the plots |

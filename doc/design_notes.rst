Design notes
============

Failures met while designing, with their cause and the fix. Figures name the bench and corner
that gave them. Those under "Drawn capacitor array" come from the extracted layout
(``cdac_weights`` at tt, nominal, run with ``signoff sim signoff/cdac.toml``); all others are
from schematic simulation.

Capacitor array
---------------

Reference power of the drawn array
   With the extracted array, ``adc_power`` at tt gave 68.9 uW against 41.1 uW on the schematic,
   and the reference's share rose from about 8 uW to 33.2 uW. The extraction adds 8.0 pF of
   wiring capacitance to the cell, and the bottom-plate tracks and trunks among it swing with
   their banks in every conversion. The figure is within the 150 uW of the specification, so
   the routing is left as it is.

Array simulation time
   The first array had a standard-cell buffer on every bank driver and an OR gate gating each
   zero-charge pull-up. An array with an ideal sampling switch took 28 s of CPU per 100 ns of
   transient, almost all of it in device evaluation. The zero-charge pull-ups are now gated by
   a series PMOS on ``track_hold``, and only the three largest banks keep a buffer, which
   brought the same run to 11 s.

Operating point of the whole converter
   With the switches open, the top plates and the middle nodes of the 0.25 Cu sub-DAC pairs
   have no DC path, and with the switches closed the boost capacitors float. Gmin and source
   stepping both failed on the whole converter and on the array alone. The benches that hold
   the array start from zero charge (``uic``) and spend the reset period letting the supply,
   the reference decoupling and the boost capacitors settle, which also mirrors power-up.

Quarter-unit step
   ``cdac_step`` first gave 0.39 LSB for the 0.25 Cu step, measured as the change from code 0
   to code 1. Every code measured in a later cycle than code 0 sat about 0.08 LSB low, so the
   figure mixed a cycle-to-cycle shift into the step. The step is now taken as half the
   difference between codes +1 and -1, both measured the same way, which gives 5 % error, and
   the row uses the slope fitted over all eight codes.

Simulation tolerances
   XSPICE devices make ngspice lower ``trtol`` to 1, and with ``reltol=1e-4`` a 400 ns piece of
   ``adc_dc`` took 178 s with a quarter of its time points rejected. The default ``reltol``
   with ``xtrtol=7`` took 60 s, but at ff_hot the comparator then decided 6 to 7 mV residues the
   wrong way in the converter (4.3 LSB from the best-fit line) while the same comparator alone,
   with the same plate voltages, decided them right. The latch regenerates from about 18 mV at
   its inputs, and the looser tolerance let the time-step error of the regeneration exceed it.
   With ``reltol=1e-4`` and ``xtrtol=7`` every decision of the failing conversions was right
   again, and the piece took 82 s.

Drawn capacitor array
---------------------

Smallest MIM below the area rule
   The 0.5 and 0.25 Cu sub-DAC units were 1.14 um squares, the kit's minimum width, and the
   kit's DRC flagged all 18 per side against MIM.f (at least 1.30 um2 a device, 1.2996 um2
   drawn). They are now 1.145 um squares (1.311 um2) in the schematic and the layout.

Top-plate links over a grounded shield
   With the top-plate links over the gaps between plates, the bank tracks and stubs below saw
   the top plate, and the sub-DAC bits read up to twice their value (0.25 Cu at 1.05 LSB). A
   grounded Metal5 fill between the plates cured that but gave 447 fF from the top plate to
   ground, a Cp of 104 Cu. The plates now grow to 0.21 um of their neighbours, and every unit
   carries TopMetal1 halfway to each neighbour over its own plate, so each unit sees the same
   extra capacitance (about 1.2 fF) and nothing below sees the top plate. Cp is now 14.5 Cu of
   the effective unit and the main banks sit within 0.8 LSB of their binary values.

Top-plate wire beside bottom-plate wires
   The top plate first reached the tie switches through a jog lane next to the ``bs11`` jog
   lane, and C256's 2 Cu bit read 18 LSB. Later a bottom-plate trunk ran 1.6 um from the
   top-plate trunk over 65 um, and C256's 1 Cu bit read 3.3 LSB, which made its sub-DAC
   non-monotonic. The top-plate trunk now drops straight to its own lane, no bottom-plate trunk
   runs within 3.5 um of it, and that lane keeps 1 um from the ground lane.

Middle nodes of the 0.25 Cu pairs
   Each middle node adds its own wiring to the pair, in parallel with Cb or to ground. With the
   ``mid1`` trunk 0.9 um from the ``bs4`` trunk (20 fF between them), C128's step read 0.89
   LSB. Middle-node trunks now keep 3 um from every trunk, their tracks keep an empty slot to
   the next, and their jog lanes keep 1.3 um. With the middle-node trunks at the left edge of
   the array, C64's 0.25 Cu bit read 0.38 LSB. The trunks now run under their Ca units, and the
   slices with a reset switch sit under the array's centre. The 0.25 Cu bits read 0.49, 0.60
   and 0.42 LSB for C64, C128 and C256, and every sub-DAC is monotonic. The
   ``calibration_step`` row, the slope over eight codes of C64, reads 0.535 LSB (``cdac_step``
   at tt on the extracted array).

Half-unit bits
   The 0.5 Cu units first carried the same TopMetal1 as a full unit and read 0.62 Cu. They now
   reach only to their right-hand neighbour, and they read between 1.20 and 1.29 LSB
   against 1.0. The remaining excess is their share of the wiring.

Operating point of the weight bench
   With a 0.25 Cu bit's bottom plate on ``vref``, the middle node sat behind an off reset
   switch with no DC path. Gmin and source stepping failed, ngspice fell back to a
   transient operating point, and a sample had not finished after ten minutes. A 1 Tohm shunt
   on every node (``rshunt``) brought a sample to 11 s.

Redrawn capacitor array
-----------------------

Figures in this section come from ``cdac_weights`` on the extracted array, 30 fixed-seed
samples at tt (``signoff run signoff/cdac.toml``), unless another run is named.

Bank tracks beside the top-plate straps
   In the first redraw every unit had the same plate and stubs, but the Metal3 bank tracks in
   the channels between rows lay open to the fringe of the TopMetal1 straps. The small banks
   carry more track per unit, so C64, C128 and C256 read -0.95, -2.8 and -8.1 LSB against the
   calibration's own targets. A grounded Metal5 shield over each channel, 0.3 um from the
   plates, with every track under it, brought them to 0.0, +0.1 and -0.8 LSB. A 0.8 um gap to
   the shield cut the bottom-plate capacitance to ground to 1.85 pF but left C256 at -2.9 LSB,
   so the gap stays at 0.3 um.

Tie switches bypassing the sub-DAC bridge
   The bridge's bits first had their tie switches to the top plate, and each switch's
   coupling (about 0.17 fF) went straight onto the top plate beside the bridge, so bit 0 read
   0.6 to 0.83 LSB against 0.5. Each bit now ties to its bridge's middle node, and the middle
   node alone ties to the top plate.

Middle-node wiring beside one bit
   The middle node's track, jog lane and drop first ran beside the wiring of one bit, which
   read 15 to 60 % high, and trunks passing under the series units coupled other bits to the
   middle node. The series units' plates now join on Metal5 with no track, the middle node
   takes the top jog lanes 2 um from everything else, its drop sits in the middle of its
   slice, and no trunk passes under the series units.

Spine beside the last bit unit
   The right-hand top-plate spine ran 0.3 um from an arm of the last unit of bit 3, which put
   0.22 fF from ``bs3`` on the top plate, and the step from code 7 to code 8 read about 20 %
   large. That spine now stops above the sub-DAC rows.

Bridge gain
   With five series units, which alone give a quarter unit per bridge unit, the middle node's
   own wiring to ground (about 30 fF) made every step about 15 % small. The bridge has seven
   series units.

Equalizing switch leakage
   The equalizing switch must settle a full-scale plate difference within the half period
   before the first input-free conversion and leak little while the plates are held. Its
   leakage scaled with width over stack height just as its drive did, so a stack did not
   help, longer sg13_lv devices leaked more, and an hv device met the leakage but not the
   settling. Two sg13_lv devices of 2 um in series settle 0.9 V to 20 uV in 90 ns at ss_cold
   and droop the held differential by 0.62 mV in 200 ns at ff_hot with 0.9 V across them
   (a deck on the schematic, run once). In a conversion the plate difference about halves
   with each decision, so the switch sees roughly 12 ns of full-scale difference rather than
   200 ns, which by the same leakage is an estimated 0.04 mV. No row measures it.

Top-plate parasitic of the shielded array
   The channel shields and the bridges raise the top-plate parasitic from 14.5 to about
   65 Cu. With only C16r and C8 to C1 holding no charge, 561 Cu took charge from the input
   and codes 0 to 1023 spanned about ±0.82 V, so the -0.5 dBFS test tone clipped
   (``model_dynamic`` at tt gave 53.1 to 57.9 dB on an earlier redraw with 40.5 Cu). C32 and
   C16 were first made zero-charge as well, with tie switches of 0.5 um like the old ones. A
   tie switch's coupling adds to its own bank, and C256 read -1.04 LSB against its target. With
   every tie switch of minimum width C256 read -0.85 LSB, but in ``adc_timing`` at ss_cold the
   plates then took 39 ns after the last decision to settle within a quarter LSB, with a
   tail of about 9 ns time constant from the C32 bank behind its tie switch, and the decision
   margin fell to 13.0 ns at -40 C and 15.7 ns at 125 C (CI run of the redrawn array). With C16
   taking charge again and only C32 added, 464 Cu of banks and about 60 Cu of parasitic took
   charge, codes spanned about ±0.88 V, and in the next CI run the SNDR at ff_hot fell to
   47.2 dB in one sample while ``model_agreement`` read 2 LSB at tt. C32 and C16 are zero-charge
   again, with tie switches of 0.5 um on C32 and 0.3 um on C16 and C16r and 0.15 um on the
   rest. C256 reads -0.97 LSB against its target (``signoff run signoff/cdac.toml``), and
   ``adc_timing`` at ss_cold, -40 C gives a decision margin of 26.8 ns, against 32.6 ns on
   the earlier array.

Comparator
----------

Input-referred noise of the first cut
   A 2 um tail put about 0.9 V of source-gate voltage on the input pair, so gm/I was about 5
   and the .noise estimate was 0.55 mV at 125 C. A 0.8 um tail and a 12/0.13 um input pair
   raised the integration gain to about 4 and brought the estimate to 0.35 mV.

Integrated noise from ngspice
   ``inoise_total`` gave 5.7e-4 V2 where a trapezoid sum of the same spectrum gave 3.0e-7 V2,
   because its power-law integration fails where the spectrum falls close to 1/f. The bench
   sums the spectrum itself over a fixed number of points.

Wrong decision at ff, 125 C
   With ``valid`` taken from a NAND2 on the latch nodes, a +0.9 mV input decided wrong at
   ff_hot. The NAND2's two inputs load the latch nodes unequally, and both nodes fall together
   before regenerating, so the imbalance acted as an offset above 0.9 mV. ``valid`` is now an
   OR2 of ``outp`` and ``outn``, so each latch node carries one identical inverter.

Latch offset
   With 1/0.13 um latch input devices the offset sigma was about 5 mV, because those devices
   refer to the input at about 0.25 mV per mV with a threshold sigma of about 15 mV. At
   3/0.5 um the sigma is 3.83 mV over 30 samples at tt.

Slow valid reset
   Clock fall to valid fall took 0.32 ns because 0.5 um precharge devices fought the latch.
   2 um precharge and 1.5 um reset devices bring it to 0.23 ns.

Offset bench time step
   The offset run stopped with "timestep too small" where the ramp's end fell on a clock edge,
   and a 2 ps step made one sample take 5.5 minutes. The ramp now runs past the last cycle and
   the step is 20 ps, for about 60 s a sample.

Offset ramps over the sign-off time
   With the model benches added, a CI run on 8 cores took 2,073 s. The offset bench ran its
   two ramps of 100 cycles in about 36 s a sample at tt, and it runs 90 times in the sign-off
   and once more in each of the 33 model runs. Each sample now runs a coarse pass of 20 cycles
   a ramp over ±25 mV and then a fine pass of 20 cycles over ±5 mV about the coarse threshold,
   at the 0.5 mV a cycle of the old ramp. Only source values are altered between the passes,
   so the netlist is not read again and the mismatch draw is kept. ``signoff sim`` of ``comparator_offset`` at the three
   corners gave sigmas of 3.84, 2.51 and 6.77 mV against 3.83, 2.51 and 6.75 mV before, in
   15 s a sample. Pieces of six inputs in place of three for ``adc_dc`` were also tried and
   dropped. One piece alone at tt took 300 s for six inputs against 160 s for three, so only
   6 % of the run was saved while its longest piece doubled.

   The next CI run took 1,813 s, still over the aim. ``delay_cell_timing``, which every model
   run repeats, took 35 s at tt because its 10 ps step was also its largest step. With the
   step left to the error control up to 50 ps it took 17 s, and the delays moved by at most
   5 ps (``cycle_ns`` 6.9132 against 6.9133 ns, ``td_long_ns`` 10.268 against 10.262 ns). The
   same ceiling on the offset bench saved a quarter of its time but moved the decision time by
   14 ps, so that bench keeps its 20 ps.

Undecided cycles at the first common mode
   With the offset ramp repeated at 0.48 V, 23 of 30 samples at ss_cold failed their first
   ``comparator_offset`` run. Cycles that fell within a fraction of a millivolt of the threshold
   took up to 3.07 ns to decide at that common mode and overran the testbench's 3 ns evaluation
   phase, and counting ``valid`` rises by number then paired every later cycle with the wrong
   edge. Each cycle now looks for ``valid`` after its own clock edge, a cycle within 1 LSB of the
   threshold that stays undecided counts for neither side, and the decision times are taken
   over the cycles at least 1 LSB from it. The nominal sample at ss_cold then gives 2.50 ns at
   the first common mode and 1.35 ns at the last. A low ``outp`` can read a few nanovolts below ground at
   ss_cold, which a negative not-found value took for a failed measure in 4 of the first 6
   samples, so every not-found value now sits far above the supply.

Offset spread at ff, 125 C
   Thirty fixed-seed samples of ``comparator_offset`` give an offset sigma at the last common
   mode of 6.75 mV at ff_hot, against 3.83 mV at tt and 2.51 mV at ss_cold, with a long tail
   on the positive side (-6.2 to +18.3 mV). Two samples fell outside the first ramp of
   ±15 mV, so the ramps now span ±25 mV. The specification's 5 mV is judged at tt by the locked
   row, and the project row ``offset_corners`` holds it at ss_cold and ff_hot. On copies of the
   netlist, latch devices of four times the area (6/1 um inputs, 2/0.26 um cross-coupled pair)
   gave 6.41 mV, and an input pair of twice the width (24/0.13 um) gave 5.55 mV. Both changes
   together gave 5.15 mV over the same 30 samples at ff_hot, still above 5 mV, and doubled the
   comparator's energy per decision (about 820 fJ). The remaining part, about 4 mV, is not
   explained by either the input pair or the latch, and the schematic is left as it was.

Offset by device group
   Copies of the schematic netlist (commit 0e96a74, 12/0.13 um input pair) with ``mm_ok=0`` on
   every device but one group gave these offset sigmas at ff_hot, 15 fixed-seed samples a group
   (30 for every device), from ``comparator_offset``:

   =====================  ==========
   Group with mismatch    Sigma
   =====================  ==========
   every device           6.77 mV
   input pair             7.14 mV
   second-stage inputs    1.62 mV
   latch NMOS             0.79 mV
   latch PMOS             0.49 mV
   preamplifier reset     0.18 mV
   =====================  ==========

   The input pair dominates. The kit draws each device's length with a fixed sigma of 2 nm
   whatever its size, which at 0.13 um is a large share. The tt column, the latch-reset,
   capacitor, output-inverter and tail groups, and the 2 ps time-step check were not run.

Drawn comparator against the model
   A comparator with a 24/0.2 um input pair in eight fingers a side, 6 um2 integration
   capacitors and a 2.4 um tail was drawn with a common-centroid pair and passed its own DRC,
   LVS and noise row (0.247 to 0.288 mV extracted). Its offset sigma over 15 samples was
   4.41 mV at ff_hot and 2.19 mV at ss_cold. In the converter at tt, ``adc_dc`` gave 0.45 LSB of
   fit error but 2 LSB of model agreement, the transistors' gain about 0.3 % above the model's.
   The model's top-plate capacitance comes from ``top_plate``, which drives both plates in phase;
   an opposite-phase drive adds 15 fF a side (67.9 against 52.9 fF at 0.25 V, 67.1 against
   52.1 fF at 0.45 V) and moved the model 2 LSB the other way. A 16/0.2 um pair gave 3 LSB with
   the in-phase drive. The cause is not found, so the converter keeps the schematic comparator
   and the drawn one is not part of the design.

Sampling switch and bit clock
-----------------------------

Hold leakage at ff, 125 C
   With the plate at 0.03 V and the input at 0.9 V the open switch leaked 7 mV in 200 ns at
   ff_hot, almost all of it channel current (35 to 77 nA against 5.5 pA of junction current).
   A longer channel leaked more (77 nA at 0.13 um, 487 nA at 0.5 um), a T-switch with a grounded
   middle still leaked 27 nA, and the body cannot go below ground. Each switch now has an
   always-off copy of the same size from the other side's input to its plate. Both plates then
   carry the same pair of leakage currents, and the differential leakage of a full-scale pair at
   ff_hot fell to 0.5 uV in 200 ns (``bootstrap_idle``, ``leak_diff_mv``). The common-mode part
   stays.

Overstress at turn-on
   The boost capacitor's bottom plate dipped to about -0.2 V at turn-on, before the input switch
   took over, and put up to 258 mV more than the supply across two devices. The bottom plate is
   now released through two delay cells, after the boosted gate has charged, and the discharge
   device is 8 um wide. The worst figure is 95 mV at ss_cold, most of it an overshoot of the
   bench's own driver on ``sample``.

Input kicked at turn-off
   Grounding the boost capacitor's bottom plate together with the gate turn-off drew charge
   from the input through the bottom-plate switch while the main switch still conducted. The
   input dipped 43 mV and the held value was 10 mV low. The grounding is delayed by a
   ``dlygate4sd1`` cell.

Boosted gate stuck half-way
   With a PMOS gated by ``boot`` and no keeper, the gate-connect node latched low in hold:
   ``boot`` sat at 0.45 V, the boost capacitor charged to 0.73 V only, and Ron read 560 ohm.
   A weak PMOS keeper to vdd, gated by ``sample``, fixed it.

Operating point of the block benches
   ``bootstrap_idle`` and ``delay_cell_timing`` failed with "timestep too small" at ss_cold on
   floating nodes. The switch bench starts with ``uic`` and its first hold charges the boost
   capacitors, and the delay bench sets ``.nodeset`` on its loop.

Delay set by the ladder's own capacitance
   Shrinking the ramp capacitor from 97 to 28 fF barely moved the delay or the power, because
   each 15.7 kohm rppd segment carries about 2.9 fF of its own. The ladder is sized against the
   total capacitance, and the long ramp starts when the short one ends, so it charges fully
   only in calibration cycles.

Schematics
----------

Valid gate inputs swapped in the redrawn comparator
   When the comparator was redrawn with wires, ``outn`` first reached input A of the ``valid``
   OR2 and ``outp`` input B. The gate is symmetric, but the netlist no longer matched the
   earlier one pin for pin. The comparison of the two netlists showed it, and the OR2 is now
   drawn mirrored so that ``outp`` stays on A.

Controller
----------

Calibration flip below ground
   The first flip swapped its banks in one step. The NMOS pull-downs of the falling banks lead
   the PMOS pull-ups of the rising ones, so both top plates fell to -0.18 V at ss, -40 C and
   -0.12 V at ff_hot before recovering, and the open sampling switches saw a positive
   gate-source voltage. The controller now raises every flipped bank at d11 and lowers the
   others one cycle later, and the decision of that cycle is not used. In ``adc_timing`` at
   ss_cold (schematic array) the lowest plate is now -2.3 mV at -40 C and +28.9 mV at 125 C,
   which is the flip's own end level a few LSB from the plates' level near ground.

Unsettled flip at ss with bcs passives
   With the drawn array, the crossing ``ss_bcs_cold`` of ``adc_timing`` gave the wrong d12 for
   both conversions loaded 3 LSB too small. The rising step had only a plain bit cycle, and
   the pull-ups, slower with the extracted bottom-plate wiring, had reached about 91 % of their
   swing when the other banks fell. The residue was still moving by 0.5 LSB a ns at d12 and
   stood at +0.33 LSB where it should have crossed zero. The rising step now takes a
   calibration cycle of its own as well.

Co-simulation ports wider than 32 bits
   Through ``d_cosim``, output bits 33 and up copied bits 1 and up, so the sub-DAC and code
   bits followed the array bits. The Verilator glue of ngspice builds each bit mask as an
   ``int`` shift, which wraps at 32. The bench wrapper splits each vector into ports of at
   most 32 bits, high part first, so the node order seen from the deck is unchanged.

Library path of the co-simulation
   ``d_cosim`` takes its ``simulation`` path literally, and a library it cannot load leaves the
   controller outputs at zero while ngspice still exits with status 0. The first parallel
   ``adc_dc`` pieces, which named the library through ``$ROOT``, ran to the end with no
   conversion. The piece runner now writes the project's includes into each deck with the
   path resolved, and fails a piece whose log reports an error or a library that did not load.

Registers that reset on an edge only
   In the first testbench run ``busy`` was unknown and no conversion ran, because reset was
   high from time zero with no rising edge, so the registers clocked by ``valid`` were never
   cleared. The testbench and the whole-converter benches raise reset a few ns after time zero.

Equalize against the sampling edge
   The first ``equalize`` was gated by ``busy`` alone, so at a sampling edge it fell one gate
   after ``busy`` rose and the plates were shorted at the start of a conversion. Icarus showed
   the overlap and Verilator did not. ``equalize`` is now also gated by the low phase of
   ``clk`` and by the cleared select register, so it falls one gate ahead of ``busy``. This
   relies on the first ``valid`` edge of an input-free conversion coming before ``clk`` falls,
   about 85 ns of margin at 5 MS/s.

Sample glitch at the end of the mode
   ``sample`` first took a term of its own for the mode, and when the mode ended two terms
   changed on the same edge, which can glitch. The idle refresh pair now holds the switches
   open through the mode and until the falling edge after it, so one term changes at a time.

Slack of the input-free logic
   The first versions of the mode left -0.18, -0.14, -0.22 and -0.033 ns of setup slack at
   the slow corner in ``logic_flow``: ``equalize`` was timed in the group of outputs due after
   ``valid``, ``busy`` drove more loads, more registers took ``valid``, and the dither passed
   three gates after ``valid``. ``equalize`` is now held to ``clk`` alone and taken from the
   cleared select register, and the dither level sits in flops on the falling clock edge,
   which gave +0.017 ns.

Code kept at a reversal
   The loop kept the code at which the reversed filtered vote came, one step past the zero of
   the weight's error. Near zero the comparator's noise makes the votes fall either way, so the
   walk often stepped once more (C64 at +0.06 LSB walked on to +0.82 LSB). With ``tm_inj`` of
   -8 and +7 on each weight the remaining error reached 1.06 LSB, and the input-free codes were
   up to 4 steps from the background's (``model_dynamic``, 10 samples a corner, old array).
   Three attempts on the 30 parameter files of that run, each with the model and the
   controller RTL:

   1. keep whichever of the two codes had the longer dwell, and end a weight whose code takes
      no filtered vote in 256 flips: 0.87 LSB, since with noise the vote rate near zero
      settles on a floor and the dwell tells the codes apart poorly;
   2. let the two codes take turns for a fixed number of flips and keep the one that the sign
      of their summed votes names: 0.625, 0.518, 0.518 and 0.449 LSB for 64, 128, 192 and 256
      flips, but at 256 flips the calibration-time case took 30,311 conversions, over its
      30,000;
   3. as the second, ending as soon as the sum reaches ±16: 0.449 LSB, calibration time at most
      24,624 conversions, codes within one step of the background's. Ending at ±24 or ±32 gave
      0.551 LSB.

   The third is the controller's rule. On the redrawn array ``model_dynamic`` gives at most
   0.33 LSB and ``model_calibration`` at most 23,938 conversions (ss_cold), where the old rule
   took 8,466.

Input-free walks without votes
   With a static held value the dither gives a comb of four residues 0.5 LSB apart, and a code
   whose error lies between two of them gets no vote at all. Before the dwell limit, C64 at
   +0.012 LSB held for 12,000 periods and C256 at +0.047 LSB for about 5,500 (old array,
   ss_cold). The dwell limit of 256 flips ends such a weight, and in the runs of the third
   attempt above it fired in 5 of 30 input-free runs, always at codes within 0.31 LSB of their
   target. One earlier stall held C128 at code 0, 1.0 LSB from its target, for about 2,000
   periods and was not explained. It did not recur with the new rule.

Controller flow
---------------

The figures below come from ``tools/logic_flow.py`` (the ``logic_flow`` bench) on the routed
layout of the stock OpenROAD flow, timed one Liberty corner a session with 5 % derates. The
flow's RC extraction is nominal, and it is scaled 11 % up at the slow corner and 11 % down at
the fast one, which moved no slack by more than 3 ps.

Comparator decision taken on its own valid edge
   The SAR register clocked by ``valid`` took ``comp`` on the same edge that announced it, and
   ``comp`` passed through the bit decoders into ``dac_p``, ``dac_n`` and ``decisions``, and
   through the code adder into ``code``, before that edge. ``comp`` was the comparator's
   ``outp`` and led ``valid`` only by the comparator's OR2, so at the slow corner 33 register
   inputs missed setup by up to 0.66 ns (fast corner 0.30 ns). ``comp`` also fell about 0.5 ns
   after ``valid`` rose, when the bit clock reset the comparator, so a delayed register clock
   alone would have traded setup for hold. The converter now holds the decision in a NOR latch
   set by ``outp`` and reset by ``outn``, so ``comp`` is stable for the whole bit cycle, and
   the rising edge of ``valid`` reaches the bit clock and the controller through two
   ``sg13g2_dlygate4sd3_1`` (``spice/sar_adc.spice``). ``comp`` then leads the register clock by
   at least 1.0 ns in the slow library and 0.45 ns in the fast one. The first version delayed
   both edges, which lengthened every bit cycle by twice the delay, and ``adc_timing`` at
   ss_cold, 125 C gave a margin of 20.5 ns against 48.9 ns before. An AND of ``valid`` and its
   delayed copy now passes the falling edge at once. The controller also keeps the bank that
   the next decision sets as a one-hot register, and ``comp`` enters the output code as its
   lowest bit after the clipping, so ``comp`` reaches every register through one or two
   gates.

Supply power of the register clock delay
   With the decision latch and the two delay gates, ``adc_power`` at tt gave 81.5 uW against
   68.9 uW before, and all of the 12.5 uW came from the supply (48.2 against 35.7 uW) while the
   reference stayed at 33.3 uW. The gates switch about 13 times a conversion, and the
   ``sg13g2_dlygate4sd3_1`` is built to have slow internal edges. Their share was not measured
   apart from the rest of the supply current. The figure is within the 150 uW of the
   specification.

Sub-DAC outputs over the array budget
   The constraints give the controller 1.5 ns from ``valid`` to its array outputs, taken from
   the shortest bit cycle (5.6 ns) and also applied at the slow corner. The sub-DAC bits
   passed the sign multiplexer, an AOI and the magnitude AND after their ``dac_p`` register,
   and ``sub_n[9]`` arrived 0.09 ns late at the slow corner. Registering all 24 sub-DAC bits
   with the banks put the sign multiplexer and the bank decode on the ``comp`` path instead
   (-0.48 ns). The controller now registers one bit per weight and side, the weight's own
   bank as its code's sign selects it, and the sub-DAC bits are that register ANDed with the
   code magnitude. With the latch above, the slow corner's worst setup slack is 0.004 ns on
   the ``sample`` output and the fast corner's 0.128 ns on ``comp`` to ``vote_valid``
   (``make flow``).

Reset released on the falling edge
   With the control inputs constrained as the testbench drives them (changing on the falling
   edge of ``clk``), the release of ``reset`` missed recovery at ``refresh_fall``, the register
   on that same falling edge, by 0.11 ns at the slow corner. The constraints now take the
   control inputs from logic on ``clk`` within 40 ns of its rising edge, and the recovery slack
   is 59 ns. A ``reset`` released at any time would still need a synchroniser in front of the
   controller.

Detailed routing held on one spacing violation
   In the CI run at 772a7e0 the detailed routing took 330 s of the flow's 430 s, and ten of its
   iterations went to one Metal3 spacing violation between the ``clk`` pin on the right edge and
   a VDD via stack where a Metal1 rail meets the ring. With the pins kept off the right edge,
   or off both side edges, the whole flow took under 4 minutes with no violation, but the setup
   slack at the slow corner fell from +4.3 ps to -5.8 ps and -24 ps. A repair margin of 0.15 ns
   in place of 0.05 ns made it -59 ps and -32 ps. The pins stay where the flow places them. The
   outputs to the array (``busy`` and the bank bits, due 1.5 ns after ``valid``) hold the
   controller's smallest setup slack, and a placement change can take it below zero.

Power from the activity of an RTL simulation
   The first power figure was 1.42 mW. ``read_vcd`` annotated only the 123 port bits of the
   routed netlist, so every register took a default activity, and the clocks took the
   constraint's 5.6 ns period for ``valid`` where the simulation averages 17.8 ns. The script
   now sets each register's output from the bit of the same RTL name in the VCD (103 of 104
   registers) and the clocks to their simulated average rates, which gave 331 uW at typical.
   OpenSTA reads ``set_power_activity -density`` in transitions per ns, and a rate given per
   second read as 112 mW at first.

Logic bench
-----------

Weight beyond the code range
   The first ``logic_bench`` draws of the bank capacitances used a sigma of 0.1 Cu times the
   square root of each bank's units. One draw put the C256 target at +28.9 steps, and at
   0.05 Cu another still put it at +16.45, outside the ±15 of the code. The code stayed at
   +15, every filtered vote kept its sign, the detector never saw a reversal, and ``done_cal``
   had not risen after 60,000 conversions. The controller has no done flag for a weight that
   its sub-DAC cannot reach, so such a weight keeps calibrating and ``cal_count`` saturates.
   The bench now draws at 0.04 Cu, about six times the kit's unit mismatch, and its largest
   target is +11.8 steps (model with the controller RTL, Verilator).

Learned codes past the target
   The stop rule ends a weight on the first code past its target. With 0.35 mV of comparator
   noise the votes at the code nearest the target are close to even, so a filtered vote can
   end the walk one code early or step once more before the reversal. At
   the 0.1 Cu draws, three of six runs left a weight 1.06 to 1.07 steps from its exact target
   (C64 at -5 against -3.94, for example). The bench holds each learned code within one step
   of the code nearest its target. In the present six draws every code is within 1 step of
   the exact target except C128 of the sixth, at -2 against -0.86.

Noisy codes against the reference
   In the first pin trials one conversion read 6 LSB below the reference, after a random
   ``cal_load`` had left codes of 12, 3 and 10. Those codes open gaps of several LSB in the
   transfer, and the comparator noise moved one decision at such a gap, so the controller
   was not at fault. The pin trials now run with no comparator or sampling noise, and every
   checked code must be within 1 LSB of the noiseless reference. Calibrated codes with noise
   are held to 2 LSB.

String case statement in Icarus
   Under Icarus 13 a ``case`` on a ``string`` picked the wrong branch, and a run of the pin
   trials ran the directed checks on a drawn array instead, which failed their codes. The
   testbench selects its group with ``if`` and string equality, which both simulators read
   alike, and the same pin trials then gave identical results in Icarus and Verilator.

Rail stop with a noiseless array
   A nominal array without noise never votes, because d12 always equals d11, so the cases of a
   weight beyond the code range use the noisy drawn array of seed 1 with C256 moved by +5 and
   -7 Cu a side. Calibration ends with -15 and +15 and ``done_cal`` high after 7,283 and
   10,240 conversions (``logic_bench``, Verilator).

Codes of the two modes compared directly
   A first check compared the learned codes of the input-free mode with those of a background
   run, and failed, because each weight's target moves with the codes below it. The check now
   holds each code to its distance from its own target, from reset only.

Reset test counts
   Three of the 14 reset patterns now run the input-free mode, so the reset test's samples
   fell from 518 to 503 and its conversions from 70 to 55. The runner's expected counts and
   its test cases follow.

Real-number model
-----------------

Held gain in the model agreement
   The first agreement run (``adc_dc`` at tt) gave the model codes a 0.4 % wider spread than the
   transistors: 29 against 31 at -850 mV, 994 against 992 at +850 mV, and 3 LSB apart at
   -737 mV. The model then took its gain from the capacitances alone, with the whole top-plate
   parasitic from ``top_plate`` (19.5 Cu a side). A short transient of the converter holding
   three DC inputs (``hold_gain``) gave a held difference of 0.9183 of the input, where the
   capacitances give 0.9221, so the sampling edge on the real array takes 0.41 % of the signal
   that the small-signal capacitances do not show. The sampling switch on a plain capacitor
   load (``switch_distortion``) shows only 0.05 % of it. The agreement run now takes its hold
   gain and offset from ``hold_gain``, and the model, given the same learned codes (2, 4 and 9
   for C64, C128 and C256), comes within 1 LSB of the same transistor codes. ``adc_dc`` at tt
   and at ff_hot with the held gain both give 1 LSB, at the limit of ``model_agreement``.

Top-plate capacitance of the whole converter
   The first ``top_plate`` deck held the whole converter with floating top plates. Gmin and
   source stepping failed, and the transient operating point stopped after 416 s with
   'timestep too small'. The deck now drives the top plates from sources at 0.25 V on two copies
   of the array, one alone and one with the switch pair and the comparator, and reads the
   capacitance from the current, in 5 s. With every bottom plate on ``vref`` its operating
   point still failed in mismatch samples at tt (202 s, then the same error), and with every
   bottom plate on ground it holds.

Time step of the distortion deck
   ``switch_distortion`` first ran with a 50 ps print step, which ngspice also takes as its
   largest step, and 6.6 us took 121 s. With a 1 ns step, which still puts 400 points on each
   period of the tone, it takes 15 to 19 s and the edges set their own steps.

Uneven sub-DAC steps of the drawn array
   In ``model_calibration`` (nominal, extracted array) C64 stopped with 0.73 LSB left against
   C32 + C16 + C16r at ss_cold and 0.66 LSB at ff_hot, and C256 with -0.66 LSB at tt. The drawn
   bits of C64 read 0.49, 1.26, 2.15 and 4.16 LSB at tt (``cdac_weights``), so the step from
   code 1 to code 2 is 0.76 LSB, and a loop that stops within one step of the reversal can
   leave that much. The SNDR after ``done_cal`` in the same runs is 57.8 to 58.9 dB. This is
   left as it is, and it is the array's, not the model's.

Weight errors counted as ngspice errors
   The block-bench runner voided a run whose log held a line starting with "error", which was
   meant for ngspice's own messages. The redrawn array's ``cdac_weights`` prints
   ``error_c64_lsb`` and its kin, so every model run failed. The runner now matches only
   ngspice's own error lines.

Sampling banks of the model after the zero-charge change
   With C32 and C16 zero-charge in the array, the model still counted them as sampling banks
   when it set the agreement run's hold gain, so the held gain came out at 0.912 where the
   transistors hold nearly all of the input. The model's codes spanned ±0.976 V, ±0.93 V read
   999 and 23, and the model and the transistors disagreed by 41 LSB (``adc_dc`` at tt,
   10 MS/s). The model's charge banks and its parameter script now leave C32 out.

A weight on its target draws no vote without noise
   The agreement run learns its codes with the comparator's noise left out. On the redrawn
   array at tt, C128 sat within about 0.001 LSB of its target at code 1, and a noiseless
   comparator gave 4 votes in 3,256 flips over 58,000 conversions, so the filter never fired
   and ``done_cal`` never rose (``adc_dc`` at tt). The agreement model now learns with 0.35 mV
   of comparator noise and converts the 16 inputs without it, and ``adc_dc`` at tt then gave
   0.90 LSB of fit error and 1 LSB of model agreement.

Time step stalled near a metastable decision
   In the CI run on the final array, the second piece of ``adc_dc`` at ff_hot stopped at
   364.9 ns with "Timestep too small", and the log showed only the later "incomplete or empty
   netlist" message. The comparator's latch was regenerating from about 0.69 V on both sides, a
   decision within a fraction of an LSB of its threshold. The same deck ran to the end with
   half the time step (0.05 ns) and with a relative tolerance of 2e-4. A piece that stalls now
   starts again at once with half the step, and the runner names the stall in its own words,
   because signoff voids a command bench that prints an ngspice error line. The restart was
   first written into ``adc_dc`` alone. It now sits in the shared deck runner
   (``tools/spice_run.py``), so the pieces of ``adc_timing`` and ``adc_power``, the input-free
   run and the model's block decks restart in the same way.

Delay cell and bit clock layout
-------------------------------

The figures in this section come from the extracted layouts of ``delay_cell`` and ``bit_clock``
(``signoff sim signoff/delay_cell.toml delay_cell_delay``), unless they name the schematic.

Estimated wire loads refused by LVS
   The first ``signoff run signoff/bit_clock.toml`` failed LVS, because the schematic still held
   its three ``cparasitic`` wire loads, which no layout can hold. Both drawn schematics lost
   their estimated wire loads, since the extraction now carries the wiring.

Via cuts off the grid
   Vias placed at the centres of the kit cells' pin boxes (``bit_clock``, DRC) came out 0.185 um
   wide (V1.a, V2.a), because a centre on a 2.5 nm point puts both edges on the 5 nm grid
   unevenly. Via centres are now rounded to 10 nm.

Ladder split at its far end
   The 9-segment ladder was first drawn with its joints alternating from the bottom, which
   leaves an odd ladder's free end at the top, and LVS found three resistors where the
   schematic has two. The ramp end of each ladder is now at the bottom, and the feed end of the
   odd ladder leaves from the top on Metal4 over its own segment.

Rules of the first delay-cell row
   At a segment pitch of 1.3 um the SalBlock of adjacent segments was 0.4 um apart (Sal.b asks
   0.42), the two-level via pads at the ladder's ends were under the Metal2 and Metal3 minimum
   area, and an n+ active beside the cells' own n-well was 0.22 um from it (NW.d). The pitch is
   now 1.4 um, the pads 0.4 um square, and the cells sit 0.5 um further out.

Ramp wiring of the first delay-cell layout
   The first layout joined every device through one channel, sorted by net name, and
   ``ramp_short`` carried 18.3 fF of wiring where the schematic estimated 2 fF, most of it side
   coupling to the lanes beside it. The short delay at tt rose from 5.50 ns (schematic) to
   8.41 ns, and at ss_cold the long delay left the deck's window. The reset switch and the
   detector now sit next to the ladders' ramp ends in the middle of the row, the detector's
   inverter beside them, and the lanes are 0.9 um apart with ramp and sense on the lowest
   tracks. That left 8.0 fF on each ramp and 3.9 fF on each sense node, and a short delay of
   6.82 ns at tt and 8.97 ns at ss_cold, which in the converter's ``delay_cell_timing`` gave a
   bit cycle of 10.92 ns at ss_cold against 9.07 ns on the schematic. Summed over the bit
   cycles of one conversion, that would have taken most of the 26.8 ns of decision margin.
   About 4.4 fF of each ramp's wiring is to ``vss``, and its source was not traced further.

Ramp capacitor resized for the drawn wiring
   To hold the bit cycle, the two ramp capacitors were reduced from 4.3 um to 3.1 um square,
   which with the drawn wiring gives the delays of the first sizing. Side against short and
   long delay at tt: 4.3 um, 6.82 and 12.62 ns; 3.8 um, 6.25 and 11.55 ns; 3.6 um, 6.01 and
   11.09 ns; 3.2 um, 5.61 and 10.34 ns; 3.0 um, 5.43 and 10.00 ns. The schematic with its
   2 fF estimate and the 4.3 um capacitors gave 5.50 and 10.13 ns.
   With 3.1 um the short delay is 5.52 ns at tt, 7.19 ns at ss_cold and 4.52 ns at ff_hot
   (``signoff run signoff/delay_cell.toml`` on 242b91e), and the converter's bit cycle in
   ``delay_cell_timing`` is 9.17 ns at ss_cold, 6.96 ns at tt and 5.61 ns at ff_hot.

Sampling switch
---------------

The figures in this section come from the schematic unless they name the extracted switch.
``switch_distortion`` is the command bench that runs the switch pair as ``model_dynamic``
measures it (``signoff sim -j 2 signoff/quanta_sentry.toml switch_distortion --corner CORNER``)
and prints each side's offset, gain, square and cubic term of the held value against the source.

Cubic term of the held value at 125 C
   On the 12 um switch and cross pair with the 22 um boost capacitor (schematic of 0e96a74,
   bench of 9defda0), the cubic term of the p side was -0.00587 at ff_hot and -0.00011 at tt.
   Hand-edited copies of the same deck at ff_hot separated process from temperature and the
   cross device from the rest:

   ===============================================  ==========
   Switch pair at ff                                 Cubic term
   ===============================================  ==========
   12 um pair, 125 C                                 -0.00587
   12 um pair, 27 C                                  -0.00057
   12 um switch, cross device left out, 125 C        -0.00182
   12 um pair, length 0.2 um, 125 C                  -0.01496
   6 um pair, 42 um boost capacitor, 125 C           -0.00231
   4 um pair, 42 um boost capacitor, 125 C           -0.00145
   3 um pair, 42 um boost capacitor, 125 C           -0.00099
   ===============================================  ==========

   The boost ratio is not the cause: the boost across the gate at the end of track differs by
   less than 20 mV between 27 and 125 C, and the boost capacitor changes the term by a few
   percent only. The held plate drifts after the sampling edge instead. Fitted at 0.5 ns after
   the edge the cubic term at ff_hot is +0.0005, at 10 ns (where the bench reads it) -0.0032
   and at 30 ns -0.0102, while at 27 C it stays near +0.0015. At a full-scale sample the plate
   moves by 0.24 mV in the first 10 ns, which is about 50 nA on the 2.1 pF plate. A 12 um
   sg13_lv_nmos with its gate at ground and 0.84 V across it leaks 34 nA at ff and 125 C when
   its source sits at 0.03 V, 71 nA at 0 V and 6 nA at 0.1 V, and 0.7 nA at 27 C.

   Right after the sampling edge the switch has no voltage across it, but the cross device has
   the whole differential input across it, with its low end at the input's extreme near
   ground. Its leakage is therefore not cancelled at the start of the hold, it grows
   exponentially towards full scale, and it moves the two plates in opposite directions, so it
   adds to the differential error as an odd term. The cancellation that the cross device was
   added for holds only late in the conversion, when both plates sit near ground
   (``hold_leakage``). A longer channel made the term worse (table above), and the cross device
   cannot be narrowed alone, because it must match the switch's leakage.

   The fix narrows the switch and the cross device together to 3 um (two fingers) and enlarges
   the boost capacitor to 42 by 42 um, so the boost across the gate is 1.08 V at ss_cold and
   the on-resistance at 0.9 V is 362 ohm (``bootstrap_idle``). The leakage falls with the
   width. On commit 9defda0 (schematic with its estimated wire loads), ``switch_distortion``
   gave a cubic term of -0.00099 at ff_hot and +0.00010 at tt, against -0.00587 and -0.00011
   before.

   ``bootstrap_idle`` and ``bootstrap_startup`` at tt, ff_hot and ss_cold on the same commit
   gave ``idle_tracking`` 0.0052 mV (ff_hot), ``hold_leakage`` 0.00018 mV (ff_hot) and
   ``switch_startup`` 1 period at every corner
   (``signoff sim -j 2 signoff/quanta_sentry.toml bootstrap_idle bootstrap_startup --corner tt,ff_hot,ss_cold``).

   ``model_dynamic`` at ff_hot, 10 samples, on 9defda0
   (``signoff sim -j 2 signoff/quanta_sentry.toml model_dynamic --corner ff_hot``) gave
   ``sndr`` 57.61 to 58.27 dB and the stretch ``sfdr`` 70.08 to 81.22 dB, two samples under
   72 dB. The aim of 59 dB SNDR is not reached. On sample 8, the worst, ``build/model/model_bench``
   was run by hand on that sample's ``model_parameters.txt`` with seed 8, once as measured and
   once with both cubic terms set to zero. It gave 70.08 and 70.18 dB, and the largest spur
   sits in bin 1949 in both runs, so that spur is not the switch's. SNDR moved from 57.83 to
   57.90 dB.

Well notches and a crowded drop in the first drawing
   The first drawing, before commit 4b81bb8, failed DRC in
   ``signoff run -j 2 signoff/bootstrap_switch.toml`` twice on NW.b, where the PCells' own wells
   of the three ctop devices stood 0.31 um above the drawn well and left notches between them,
   and once on M3.b, where the 0.5 um via pads of the top plate's drop on the ctop lane came
   within 0.1 um of the cbot lane. The drawn wells now reach 0.5 um above the devices, and the
   ctop lane has a free lane on either side. LVS matched in both runs.

Switch distortion on the extraction
   With the drawn switch in the converter (``[[cell]]`` with ``parasitics = "c"``),
   ``switch_distortion`` at ff_hot on commit a05b1bf gave a cubic term of -0.00024 on either
   side, a square term of -0.00116 and an offset of -3.58 mV, against -0.00099, -0.00052 and
   -3.15 mV on the schematic with its estimated wire loads. ``bootstrap_idle`` and
   ``bootstrap_startup`` on the same extraction at ff_hot and ss_cold gave ``idle_tracking``
   0.0056 mV (ff_hot), ``hold_leakage`` 0.00018 mV (ff_hot) and ``switch_startup`` 1 period,
   with an on-resistance of 311 ohm at ff_hot and 403 ohm at ss_cold. The extraction carries
   195 fF of wiring in all.

Delay gate lost with the switch's schematic
   The first ``model_dynamic`` run with the extracted switch (ff_hot and tt, commit a05b1bf)
   failed every sample in ``delay_cell_timing`` with "unknown subckt" for
   ``sg13g2_dlygate4sd1_1``. That bench places the gate itself, and the gate had reached the
   command bench's netlist only as a child of the switch's schematic. The model benches now
   list it among their cells.

Converter model on the extracted switch
   ``signoff sim -j 2 signoff/quanta_sentry.toml model_dynamic --corner ff_hot,tt`` on commit
   3a783cc, 10 samples a corner, gave:

   =======  =================  =================  ===================
   Corner   ``sndr``           ``sfdr``           Samples under 72 dB
   =======  =================  =================  ===================
   ff_hot   57.63 to 58.19 dB  70.03 to 79.57 dB  1 (sample 8)
   tt       58.61 to 59.18 dB  72.58 to 80.27 dB  0
   ss_cold  58.97 to 59.41 dB  73.11 to 79.74 dB  0
   =======  =================  =================  ===================

   The ss_cold row comes from ``--corner ss_cold`` on commit ae3d951, which differs from
   3a783cc in tests only.

   ``sndr`` is met at every corner. The aim of 59 dB is reached by nine samples at ss_cold,
   four at tt and none at ff_hot. The worst ``sfdr`` is the sample whose largest spur was shown
   above not to be the switch's.

Converter DC inputs on the extracted switch, and a loss at 10 MS/s
   ``ADC_DC_AT_ONCE=2 signoff sim -j 2 signoff/quanta_sentry.toml adc_dc --corner tt`` on
   commit ae3d951 (extracted switch and array) gave ``dc_linearity_typ`` 0.77 LSB,
   ``model_agreement`` 1 LSB and ``dc_saturation`` 0 at 5 MS/s. At 10 MS/s the stretch row
   ``speed_10msps`` gave 2.70 LSB, over its 2 LSB, with a model agreement of 3 LSB. The same
   bench at 10 MS/s with the earlier switch's schematic (12 um pair, 22 um boost capacitor,
   ``--at fsample=1e7``) gave 1.26 LSB and 1 LSB. On the new switch the first input of each
   piece is the one that moves (codes 27, 221, 416 and 998 against 24, 219, 414 and 1000 on
   the earlier switch), and the later inputs agree within one code. Each piece starts from
   zero charge and drops only one conversion, so the larger boost capacitor, charged through
   the same 2 um Mchgp, is the likely cause. A switch pair alone from zero charge at 10 MS/s
   tracks within 0.1 mV from its first edge, so the loss is not in the tracking. This is not
   resolved.

Track settling of the first kept input at 10 MS/s
   The boost capacitor is not the cause. In a copy of the first piece's deck (``adc_dc`` at tt,
   10 MS/s, extracted switch and array, run folder of ae3d951, with the plates and the boost
   capacitor saved and the run cut after the first kept conversion), both boost capacitors
   stand at 1.2000 V from 20 ns on and again in the first hold, long before the first kept
   sample. Four times the charging PMOS (8 um) moved that input's code from 27 to 26 only, where
   the model gives 24.

   The track phase is short. At 10 MS/s the dropped conversion ends 84 ns after its sampling
   edge, so the first kept input is tracked for 15.6 ns (``sample`` high from 184.8 to
   200.4 ns). The dropped conversion holds a zero input, so the plates must then move about
   0.43 V each, where the later inputs of a piece step by 57 mV. The plates settle through the
   200 ohm source and the switch with a time constant of about 2.9 ns, and 0.5 ns before the
   sampling edge ``top_p`` was still 4.5 mV above its source and ``top_n`` 1.4 mV below. The
   earlier 12 um pair had about a third of the on-resistance and settled in time. A real
   converter shows the same error on any large step between consecutive samples, so it is not
   a start-up effect of the bench.

   With the switch and cross device widened in the same copied deck, the first input read 24 at
   4.5 um (plates 1.9 and -0.6 mV from their sources before the edge) and 24 at 6 um (1.1 and
   -0.3 mV). The wider pair leaks more in the first hold, and ``switch_distortion`` at ff_hot
   on the extraction gave a cubic term of -0.00103 at 6 um (commit 2d60d6c) and -0.00065 at
   4.5 um (commit 82ffbc4), against -0.00024 at 3 um. The pair is now 4.5 um in three
   fingers, the smaller of the two costs. At 6 um the longer NMOS row failed LU.b in
   ``signoff run -j 2 signoff/bootstrap_switch.toml``, with the middle fingers more than 20 um
   from the substrate ties at the row's ends, so the row now takes a tie every 12 um or so.

   ``ADC_DC_AT_ONCE=2 signoff sim -j 1 signoff/quanta_sentry.toml adc_dc --corner tt --at
   fsample=1e7`` on commit 82ffbc4 (extracted switch, array, delay cell and bit clock) gave
   ``fit_error_lsb`` 1.26 and ``model_error_lsb`` 1, so ``speed_10msps`` is met again. The
   first inputs of the pieces read 24, 219, 414 and 1000 (model 23, 218, 413 and 1000). The
   same at 5 MS/s (``--at fsample=5e6``) gave ``fit_error_lsb`` 0.52 and ``model_error_lsb`` 1,
   so ``dc_linearity_typ`` and ``model_agreement`` stay met. ``signoff run -j 2
   signoff/bootstrap_switch.toml`` on the same commit passed, with DRC clean, LVS matched and
   ``idle_tracking`` at 0.0057 mV. ``bootstrap_idle`` and ``bootstrap_startup`` (``hold_leakage``
   and ``switch_startup``) were not run on the 4.5 um pair.

Design review
=============

The plan of lysramp was reviewed before any circuit was drawn, by readings that worked concrete
cases through it: headroom, range, stability and start-up at the worst corner, the controller's
sequences and the CPU time of the longest run. A second reading of the plan against the
specification followed. Every finding below was fixed in the plan or the circuit, and each keeps
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The ramp slope goes as 1/(R Cf), and the kit's passive corners move R Cf from 0.80 (bcs) to
       1.22 (wcs). A trim of +/-20% leaves fast_cold about 4% fast, which breaks the gain row and
       the 1.05 V code.
     - high
     - R spans 0.80 to 1.28 of 120 kOhm in 64 steps of 0.76%, with the rhigh segment compensating
       the rppd temperature coefficient. Measured on the circuit, that span left 1.6% of margin at
       the wcs end, so it was widened to 0.79 to 1.28 in steps of 0.78%.
     - conv3 prints the trim code at every corner (row trim_range, codes 2 to 61); gain_error and
       conv_corners at every corner; rows trim_span_fast and trim_span_slow, the ramp at codes 0
       and 63 at every corner's passives.
   * - DR2
     - The integrator follows its current about 11 ns late. Reading the ramp's offset from the
       fitted fall line against vstart counts that lag as 6 to 7.5 mV of offset, although it
       cancels in the converter.
     - high
     - The ramp's share of offset is taken from the pulse width at 1.70 V, in which a delay
       common to both crossings cancels.
     - offset row at every corner; tests of the measure (delayed triangle, vertex moved by 1 mV,
       both slopes scaled by 1.25).
   * - DR3
     - A difference between the up and down slopes widens every pulse, an offset of 787.5 mV per
       unit of difference. Small mirror devices give 4 to 5 mV of sigma, which no bench saw.
     - high
     - Source and sink are mirrored from one PMOS reference leg, with mirror devices of at least
       300 um2 at gm/ID of 4 or less. The offset deck holds vtoi, ramp_source, ramp_core and the
       dn and up shifters under one mismatch draw.
     - offset row (30 samples, every corner); tests of the measure with fall faster than rise
       and the reverse; the 1.70 V code of conv3 at every corner.
   * - DR4
     - With irst released late the integrator is still settling when the ramp reaches the
       bottom plate, so cmp fires before the fall and its pulse reaches into the count window.
     - medium
     - irst falls at cycle 60, the window runs from cycle 100 to 1252, and a synchronised cmp
       that is high at the window's first sample marks the conversion over.
     - controller test that holds cmp high across the window's opening and expects over and no
       count; the overrange bench (``make overrange``) at slow_hot and at ff, 3.0 V, 125 C, where
       the 2.40 V code must lie within 1 LSB of the line through 1.05 V and 2.35 V and 2.48 V
       must read over.
   * - DR5
     - The code is floor(x + phase), so a change of either crossing delay with the input level
       moves the pulse centre against the clock and the 1.70 V deviation reaches 1.5 LSB.
     - medium
     - Each crossing delay is held within +/-0.25 ns between 1.05 V and 2.35 V by clamping the
       preamplifier outputs, so every crossing starts from the same state.
     - dev_1v70 at every corner; the comparator deck prints both crossing delays for the 1.05 V
       and 2.35 V top-plate histories.
   * - DR6
     - A trim search by bisection on whole conversions costs six conversions, which takes conv5
       to about 33 minutes on one core.
     - medium
     - Each trim search runs on the ramp blocks alone, in at most seven short runs.
     - the trim search's run count printed by conv5 and conv3; CI times in the design notes.
   * - SR1
     - vdda and vddd are separate supplies, but every locked corner moves them together. At ss,
       -40 C with vdda 3.6 V and vddd 1.08 V the level shifter's cross-coupled PMOS is stronger
       than at slow_cold while its pull-downs are not, so a shifter sized at 3.0 V can stick or
       switch late.
     - medium
     - level_up is sized at ss, -40 C, vdda 3.6 V and vddd 1.08 V, where its pull-downs still win
       against the cross-coupled PMOS and both outputs switch within 1.6 ns.
     - rows level_up_rise, level_up_fall and level_up_swing at every corner, each at vdda 3.0 V,
       3.3 V and 3.6 V with the corner's vddd; the planted fault level_up_wide_pullup.

Review of the first cut
-----------------------

Once the first whole converter converted at every locked corner on its schematics, its offset
figures were read share by share, and its benches' stimuli and the runs made outside CI were read
for what they could not show. Each finding keeps the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - The offset row read -14.29 mV at fast_cold against +/-15 mV, from a mean of -3.62 mV and a
       sigma of 3.56 mV over 30 samples. The ramp's share had a sigma of 1.6 to 3.2 mV by corner,
       an up and down slope difference of 0.28% to 0.41%, because the sink carries two mirror
       errors. On the extracted core the start level then rose with vdda, to 4.5 mV high at
       fast_cold, which moved the mean further.
     - high
     - ramp_source's mirror pairs run at gm/ID 2.7 to 3.0 on 1.5 times the area, with a small
       reference leg so that the power-up stays short; the reset switch in ramp_core has dummies
       at 3/8 of its width on sum. The ramp's sigma is now 0.95 to 1.94 mV and the worst row
       +7.49 mV (slow_hot), inside the 11.3 mV budget.
     - offset row on the extracted ramp_core at every corner; each share's mean and sigma before
       and after, and the three attempts, in the design notes.
   * - RV2
     - The conversion deck converts one frame after a long reset, so the integrator's restart
       from vstart was never shown from one frame to the next. A residue of a 2.35 V frame would
       move the next frame's code unseen.
     - medium
     - none in the circuit, since the runs show no residue.
     - ``make frames`` (bench frames, outside CI): two frames without reset, 2.35 V then 1.05 V
       and the reverse, at tt and slow_cold, each second code against a lone conversion of its
       level within 1 LSB. Every second code equalled the lone one (difference 0 LSB) at
       both corners.
   * - RV3
     - startup.settle_us counted from the start of a 10 us supply ramp, so a slow start after the
       supply had arrived was hidden inside the ramp, and a fast edge was never tried.
     - medium
     - The startup bench measures from vdda reaching 90% of its final value, for 1 us and 10 us
       supply edges, and prints the worst. The sink is held into vcm, so the current measured is
       the one that passes the most mirrors, and the bench levels rise with the supplies.
     - startup row at every corner with both edges: 3.50 us (fast_cold) to 5.22 us (slow_hot)
       against 10 us.
   * - RV4
     - The crossings (ff at 3.0 V and 125 C, ss with bcs, ff with wcs) ran once from a scratch
       configuration, so they could not be rerun the same way after a change.
     - low
     - ``make crossings`` reruns each block's short benches from ``bench/crossings.toml``, which
       includes the sign-off configuration and adds the three corners, outside signoff/.
     - ``make crossings`` after the changes of RV1: every block worked and every row of these
       benches was met; the comparator's crossing delays differ by up to 3.69 ns, which stays
       open against its 2 ns target.

Review of the model and the controller's flow
---------------------------------------------

Once the real-number model and the controller's flow ran at every corner, the model's codes were
read against the transistor conversions, and the flow's worst paths against the RTL. The result
latch moved by one cycle, which changes the frame table of the architecture, so the change was
read against every bench that reads the result.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - MR1
     - The ramp deck drove vstart through 1 kOhm and the converter's frame through 50 Ohm. The
       start switch's channel charge divides by impedance, so the deck's ramp sat 1.9 mV under
       the conversion's at tt. The model then read 1 to 2 LSB above the transistors, and the
       offset bench's ramp share carried the same shift.
     - high
     - The ramp deck drives vcm and vstart through 50 Ohm, as the frame does. The datasheet
       asks for vstart from 50 Ohm or less.
     - model_agree (conv3) at every corner; offset row at every corner.
   * - MR2
     - The controller's falling-edge count reached the result registers through the count adder
       in half a cycle, and the cycle compare reached the falling-edge counter in half a cycle:
       -0.27 ns of setup slack at the slow corner with the 5% derate.
     - high
     - The falling-edge count is handed to a rising-edge register when the window closes and
       summed a cycle later, so the result latches at cycle 3 of the next frame; the opening
       cycle is decoded one edge ahead. The conversion, frames and model testbenches read the
       result after cycle 3.
     - flow_routed, flow_setup and flow_hold (logic_flow); logic_bench (logic_tb); the RTL
       known-answer tests; the planted fault window_closes_early.
   * - MR3
     - The model's fixed input sweep could not cover a converter whose transfer had moved, so a
       circuit slip that shifts the transfer by tens of LSB gave no INL figure.
     - medium
     - The model bench finds the converter's range in a coarse sweep first.
     - planted fault ramp_source_no_idle_path, caught by the inl row at every corner.

Review of the signed-off converter
----------------------------------

Once the converter was signed off with ramp_core drawn, its netlists, benches, model, layout script
and datasheet were read, and the model and the transistors were rerun at input levels and operating
points that no bench of the project uses. The sampler, the comparator and ramp_source were drawn and
extracted in the same round, so every run below holds all four drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV5
     - The model took the sampler's pedestal and plate gain at 1.70 V and held them over the
       range, while the transmission gate's charge and the top plate's parasitic divider change
       with the held level. Near the bottom of the range, at hot, low-supply points that no bench
       uses, the model read a code above the transistors, and model_agree sat at its limit of
       1 LSB at three corners.
     - medium
     - The sampler deck runs at 1.05 V, 1.70 V and 2.35 V, the levels of the comparator's table,
       and the model interpolates the pedestal and plate gain between them.
     - model_agree and model_agree_counts (conv3) at every corner; the model bench prints the
       table (pedestal_*, plate_gain_*) and the sampler's INL share (inl_sampler_share_lsb).
       In CI (2026-12-24) model_agree reads 1, 0, 1 and 1 LSB and the counts differ by at most one count (0.5 LSB) at tt, slow_cold, slow_hot and fast_cold; at 1.05 V the model still reads one count above the transistors at tt and slow_hot. The sampler's INL share is 0.005 to 0.020 LSB.
   * - RV6
     - The noise budget gave the ramp 0.1 mV marked "not modelled" and the sampler's INL share
       "not measured", so part of the SNDR's distance from the ideal could not be assigned.
     - medium
     - .noise of ramp_source, vtoi, bias and ramp_core (``bench/ramp_noise.sp``), weighted over
       the fall and the rise by ``scripts/ramp_noise.py`` and drawn by the model at each rise
       crossing, labelled as estimated from .noise; the sampler's share from RV5's table.
     - the model bench prints ramp_noise_mv with its sources and integrator parts at every
       corner; tests of the weighting (white current noise before the fall crossing counted
       twice, source and sink not swapped, slow integrator noise cancelled by the reset sample,
       bad density files). In CI the ramp's noise reads 0.28 to 0.30 mV input-referred at 1.70 V over the four corners, three times its 0.1 mV share, and SNDR 57.41 dB (tt) to 58.92 dB (fast_cold), against 55 dB and the stretch of 57 dB.
   * - RV7
     - model_agree compared clipped codes, so a model error of 0.1 LSB could read 1 LSB and one
       of 0.9 LSB could read 0.
     - low
     - conv3 also compares the unclipped counts, two a LSB, and prints the largest difference in
       LSB (model_error_counts_lsb).
     - project row model_agree_counts at 0.5 LSB, every corner; tests of the difference in both
       orders, of a half-LSB difference that the codes hide, and of bad input. In CI it reads 0.5 LSB at tt, slow_hot and fast_cold and 0 at slow_cold, met at its limit.
   * - RV8
     - ``bench/convert.py`` imported ``bench/model.py`` for conv3's agreement and the reverse for
       the simulation helpers, and the model package spent two thirds of its lines on reading
       its parameter file.
     - low
     - The simulation helpers sit in ``bench/simulation.py`` and the model's block runs in
       ``bench/model_run.py``, which both benches import; the parameter reading sits in
       ``model/model_params_pkg.sv``, and ``model/lysramp_model_pkg.sv`` holds the equations.
     - the imports of bench/ read on 2026-12-24: convert.py and model.py import model_run.py and
       simulation.py, model_run.py imports simulation.py, and no two files import each other;
       the model and controller testbenches build from both packages (logic_bench, 0 failures
       of 88 checks in CI).


Fourth review: the drawn sampler, comparator and ramp_source
-------------------------------------------------------------

The landed design was read again after the three blocks were drawn and every bench moved to their
merged extractions: the netlists, the layout scripts and their extractions, the benches' logs of a
clean-clone CI run, and the model's noise terms. No row of the specification failed. Each finding
below moved a figure that a row or the datasheet relies on. The review of the plan for the last
leaves and the macro found the ramp's noise three times its share (MA5), and it is kept here with
the ramp's noise cut, which came first. A contributor-by-contributor .noise run then put about half
of that noise in flicker noise and half in the mirror chain's thermal noise, not nine tenths in
flicker noise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV9
     - int_loop's first operating point at slow_cold failed every method and fell back to a
       transient one, which left the integrating copies at 1.526 V and 1.522 V instead of 0.9 V
       and 2.5 V. The ac analysis found its own point, so the margin stood, but nothing judged
       the levels.
     - medium
     - Nodesets at the intended levels of the outputs, the feedback nodes and sum; the deck
       prints the larger deviation of the low and high copies from 0.9 V and 2.5 V.
     - project row int_loop_levels (at most 10 mV) at every corner. In CI (2026-12-25) it reads 0.065 mV (fast_cold) to 0.34 mV (slow_hot), with no transient fallback.
   * - RV10
     - The comparator's input pair had inp units at both row ends (A B B A A B B A A B B A) and
       its dummies on their own diffusion off the gate pitch, so only two inp fingers carried
       the end junction and sat at a diffusion edge. The kit's models carry no stress terms, so
       no bench saw it.
     - medium
     - One 26-finger device with its dummies as the outer fingers, and the units A B B A B A A B
       B A A B: common-centroid, with one unit of each side at a row end.
     - the finger-by-finger extraction gives every active finger of both sides ad = as =
       0.76 pm2 and pd = ps = 4.38 um (design notes, Layout of the comparator); DRC, LVS and the
       rule rows of ``signoff/comparator.toml``. In CI (2026-12-25) DRC 0, LVS match, every rule row 0, and comparator_delay 21.98 to 25.96 ns.
   * - RV11
     - comparator_delay_match and the comparator's offset share were timed at out against
       vdda/2, but the controller counts cmp after level_down, which adds about 1 ns of
       rise-minus-fall skew, 0.22 to 0.33 mV of offset that the offset row did not carry.
     - medium
     - The comparator, delay and offset decks time cmp against vddd/2 through level_down with the
       controller's 10 fF, and the copy stage's loads went from 0.625u to 0.64u. level_down is
       drawn, so that the comparator's own configuration judges its row on extracted blocks.
     - comparator_delay_match (lysramp), comparator_delay (comparator.toml), level_down_delay
       (level_down.toml) and the offset row, each at every corner. In CI (2026-12-25) comparator_delay_match reads 0.27 to 0.76 ns, comparator_delay 21.98 to 25.96 ns, level_down_delay 0.28 to 0.91 ns, and the offset row -8.78 mV at fast_cold.
   * - RV12
     - The estimated loads on ramp, topp and sum were dropped on the claim that the blocks face
       each other, which the drawn pins contradict, so the integrator's phase margin, the
       pedestal and the offset were simulated without those routes or their coupling to the
       phase lines.
     - medium
     - Estimates from the drawn pins on the macro's floorplan, with coupling to rmp, dn and dnb,
       top and topb and between topp and vcm, in ``cells/route_loads.spice``, which every deck
       that holds the joined blocks instantiates. cells/lysramp.spice holds devices only.
     - int_pm, the offset row, conv3, conv5 and the sampler deck in CI; the macro's extracted
       route loads against the estimates, once the macro is assembled. In CI (2026-12-25) int_pm reads 72.88 deg at slow_hot and the offset row -8.78 mV at fast_cold, with the sampler's share +0.11 mV at tt.
   * - RV13
     - comp_noise integrated the gain node's noise to its 1.09 MHz pole, so the comparator's
       noise read about four times low; the reset sample's noise was filtered by that pole
       instead of the integrator's own bandwidth in reset; and the model drew the ramp's whole
       deviation on the rise crossing alone.
     - low
     - comp_noise integrates the input-referred density to 1 / (2 x its measured crossing delay)
       from 39 Hz; a .noise run with irst high gives the reset sample; the model draws the
       deviation at the fall crossing on both trips and the rest on the rise trip, with their
       correlation.
     - comp_noise and sndr_stretch (stretch rows) and sndr at every corner; tests of the
       weighting (the split with white current noise, the correlation's sign, the reset sample's
       own bandwidth) and of the model (a correlation of +1 against -1). In CI (2026-12-25) comp_noise reads 0.049 to 0.070 mV over a bandwidth of 19.5 to 23.4 MHz, sndr_stretch and sndr 59.68 to 60.09 dB.
   * - RV14
     - ``scripts/merge_fingers.py`` wrote a self-shorted dummy with all of its junction on one
       side, which the kit's subcircuit treats as unset, so sum carried 7.2 um2 of junction
       instead of 3.6 um2.
     - low
     - A device whose drain and source are one net gets half of the summed area and perimeter
       on each side.
     - ``tests/test_merge_fingers.py`` with such a dummy, merged from two fingers and from one.
   * - RV15
     - The offset row left out the slope drift from the 27 C trim, and nothing said to hold
       rst_n through the start-up time.
     - low
     - The datasheet and the README say both.
     - conv3's codes of 1.70 V; ``make calibrate``'s first frame.
   * - MA5
     - The ramp's noise was 0.28 to 0.30 mV input-referred at 1.70 V against a share of 0.1 mV,
       from the small devices of the mirror chain that feeds the sources, half of it flicker noise
       and half thermal noise below the chain's mirror poles.
     - medium
     - vtoi's follower draws its current straight from ramp_source's cascoded PMOS reference
       leg, which mirrors 4:1 to the source and to the sink's copy, removing four of the five
       largest contributors; the noise is integrated from the SNDR record's first bin (39 Hz).
     - project row ramp_noise (at most 0.2 mV) with the startup, offset, gain_error, trim_range
       and trim-span rows, every corner. In CI (2026-12-25) ramp_noise reads 0.131 to 0.170 mV, startup 2.36 to 3.59 us, trim_range 3 to 58, trim_span_fast 2.88% and trim_span_slow 2.98%, gain_error at most 0.86% and the offset row -8.78 mV.


The last leaves drawn
---------------------

The plan for drawing vtoi, bias, level_up and level_down and assembling the macro was read
against the landed circuit. Its findings that concern the leaves are below, and those that concern
the macro stay with the macro. vtoi, bias and level_up were drawn in one round, and every bench of
the converter now holds only merged extractions.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - MA3
     - A bias row of 2% is out of reach on the landed circuit: each output into its consumer's
       input diode reads +1.7% to +3.3% from channel-length modulation, and drawing cannot change
       it. The extracted cell puts 0.95 to 1.85 V of drain difference behind it (pref at 1.95 V
       to 2.66 V, outputs at 0.80 to 1.00 V), where the plan said 1.4 to 1.8 V.
     - medium
     - The row is 5%, the error that the consumers' speed and bandwidth rows already carry. A
       cascoded copy is the way to 1% if a later row needs it.
     - bias_copy_error in ``signoff/bias.toml`` at every corner. In CI (2026-12-25, the last run) it reads +1.67% (slow_hot) to +3.27% (fast_cold).
   * - MA7
     - Twelve level shifters are too few once the second input and the calibration bring their
       own gate controls.
     - low
     - level_up is drawn once as a row cell, with its rails across it and its NWells 0.9 um
       inside the west and east edges, so that one copy can be placed for every control and trim
       bit. A scratch row of level_down, two level_up copies, a mirrored copy and level_down
       again was clean in the kit's KLayout decks.
     - level_up's rows in ``signoff/level_up.toml``; cells/lysramp.spice holds fourteen copies
       since the modes (trk0, trk1 and trkc among them); the macro's DRC and LVS with one copy
       for every bit, once it is assembled. In CI (2026-12-25, the last run) level_up_rise and level_up_fall read at most 1.53 ns and 2.06 ns on the extracted cell.
   * - MA8
     - level_up_wide_pullup patched the schematic only, so with the extracted cell simulated the
       row would either miss it or fail only on a netlist that no longer matches.
     - low
     - The patch widens the pull-ups in ``layout/level_up.py`` as well, the fault builds with
       ``make layout``, and signoff extracts the patched layout again, which LVS matches.
     - the fault run of ``signoff/level_up.toml``, caught by level_up_fall on the extracted
       cell. In CI (2026-12-25, the last run) the fault was caught.


The two modes
-------------

The plan for the second multiplexed input and the foreground offset calibration was read before
either was built. Each finding below was fixed in the plan and keeps its test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - MC1
     - The calibrated-offset target was below the count's step. The pulse centre sits on a clock
       edge or between two, so the residual after calibration spreads evenly over +/-0.684 mV
       and four noiseless frames read the same count. The offset bench has no counter, so a
       Gaussian taken from it would read whatever quantizer it assumed.
     - high
     - The count's step is a bound (0.684 mV), and only the vcal and vin path difference, from
       the sampler deck that holds all three paths under each seed, is a distribution. Their sum
       stays within 1 mV.
     - project row cal_offset at every corner. In CI (2026-12-25, the last run) the path part reads at most -0.090 mV (fast_cold) against 0.316 mV, so the calibrated offset is at most 0.774 mV.
   * - MC2
     - The calibration could sum the wrong frames. A cal_req during a frame converting vin1 at
       2.35 V, with the count latched a frame late, would sum that frame with three vcal frames,
       and a recalibration summing corrected counts would store about zero.
     - high
     - Each frame's source is tagged and the tag travels with its count to the result and its
       channel output. Only vcal-tagged raw counts are summed, vcal frames are never corrected,
       and the correction is replaced in one step once the four frames are in.
     - project row cal_logic: unequal counts before, during and after calibration, cal_req in
       mid-frame and during a calibration, a recalibration with a correction stored. In CI (2026-12-25, the last run) cal_logic reads 0 failures of 334 checks, and the planted fault cal_sum_not_cleared was caught.
   * - MC3
     - A calibration at power-up stores the ramp's start-up error, about 25 LSB, if cal_req
       follows the reset release at the supply edge.
     - high
     - The first two frames after reset are never vcal frames (12.5 us against the start-up
       row's worst settling).
     - cal_logic's start-up hold cases; ``make calibrate`` releases reset at the supply edge
       and records the codes. ``make calibrate`` (2026-12-25) read the first frame after the supply edge 76 LSB (tt) and 61 LSB (slow_cold) low, and the corrected code 512 at both.
   * - MC4
     - A signed subtraction and range checks after the count's addition would give a second
       carry chain, about 5.5 to 6 ns against 4.5 ns, and sel and cal_req had no input delay.
     - medium
     - The rising-edge counter is preloaded with minus the correction at the window's opening,
       13 bits signed; the sum is taken from the registered count; sel and cal_req have input
       delays and two-flop synchronisers.
     - flow_routed, flow_setup and flow_hold with the added logic. In CI (2026-12-25, the last run) 0 violations, +0.259 ns of setup and +0.058 ns of hold slack.
   * - MC5
     - A five-frame calibration on transistors takes about half an hour a corner, and rerunning
       the 30-sample offset bench for cal_offset and mux_match would add about 46 CPU-minutes
       each.
     - high
     - cal_conv is one vcal frame beside conv3's own conversion of 1.70 V; the whole sequence is
       ``make calibrate``, run and recorded. mux_match and cal_offset take their figures from
       the offset bench's own sampler deck under its seeds.
     - the CI time with its core count in the design notes. The last CI took 37.8 minutes on 8 cores and 225 busy CPU-minutes, over the 30 minutes that CI may take; the benches are still to be shortened (design notes, CI time).

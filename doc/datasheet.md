# lysramp datasheet

lysramp is a 10-bit single-slope ADC for housekeeping inputs in IHP SG13G2. It converts 1.0 V to 2.4 V (1 LSB = 1.367 mV) at 160 kS/s on the 3.3 V sg13_hv devices, from a 3.0 V to 3.6 V analog supply and a 1.2 V logic supply, from -40 C to 125 C. You sample the input on the bottom plate of a 2 pF MIM capacitor whose top plate is reset to vcm. A centred triangle ramp then drives the bottom plate, so the comparator always decides at vcm. Its output pulse is centred on the ramp's lowest point, and equal crossing delays cancel in its width. The integrator that makes the ramp restarts from vstart every frame, so charge errors never build up from one frame to the next. The controller counts the pulse on both edges of a 200 MHz clock, two counts per LSB.

Every figure below names the run that made it. "Model" is the SystemVerilog real-number model with its parameters from the block decks at the same corner. All eight leaf blocks are drawn. "Extracted" means a drawn block simulated from Magic's extraction of its layout, with each transistor's fingers merged into one device and every wiring capacitor kept, which every bench uses. The routes between blocks are estimated loads until the assembled macro is extracted. CI is `.ci/run` on a clean clone (2026-12-25, 8 cores), which runs `signoff run signoff/lysramp.toml` on every corner and each drawn block's own configuration.

## Error budget

The budget below sets each block's share against what was measured. INL, DNL and SNDR come from the model bench in CI at the four corners, offset from the offset bench in the same run (30 seeded samples a corner, every block extracted), and the comparator's and the ramp's noise from their .noise decks. The worst corner is given, and the shares' figures at every corner are in the model bench's log (`inl_ramp_share_lsb`, `inl_comparator_share_lsb`, `inl_sampler_share_lsb`, `comparator_noise_mv`, `ktc_noise_mv`, `ramp_noise_mv`).

### INL and DNL

| Share | Budget | Measured | Run |
|---|---|---|---|
| Ramp shape (the integrator's finite gain and the sources' output resistance) | 0.2 LSB | 0.009 LSB | model bench, slow_cold, from the ramp deck's crossing times |
| Change of the comparator's crossing delays with the input | 0.2 LSB | 0.001 LSB | model bench, slow_cold, from the comparator deck's three top-plate histories |
| Sampler (pedestal and plate gain over the input) | 0.1 LSB | 0.013 LSB | model bench, fast_cold, from the sampler deck at 1.05 V, 1.70 V and 2.35 V |
| INL over codes 1 to 1022 | 0.5 LSB (limit 1.0) | 0.348 LSB | model, slow_cold |
| DNL from clock duty and noise | 0.15 LSB (limit 0.5) | 0.169 LSB | model, tt |

The INL and DNL that the model measures are mostly not the blocks' shapes. The noise moves each transition, and when the fall and rise slopes differ the pulse centre drifts against the sample clock with the level, so some transitions move by half a LSB. The slow corners have the larger slope difference. INL reads 0.12 LSB (fast_cold) to 0.35 LSB (slow_cold), and DNL 0.15 LSB (slow_cold) to 0.17 LSB (tt). The DNL runs just over its 0.15 LSB share and stays far inside its limit.

### Offset at 1.70 V

Each share is given as its mean and sigma over the 30 samples, at the corner where it is largest. The comparator is timed at cmp, after level_down, because that is the edge the controller counts. The corner value sums the blocks' shares, and the ramp's share is taken against its own slope. The ramp's slope drift from the 27 C trim is counted in the gain error instead, and it moves the uncalibrated code of 1.70 V by the gain error times 0.79 V (vstart minus 1.70 V), as conv3's codes of 1.70 V in the Results show.

| Share | Budget | Measured | Run |
|---|---|---|---|
| Comparator and level_down (static offset and half the crossing-delay difference times the slope) | 1.0 mV, sigma 1.5 mV | -0.15 mV, sigma 2.09 mV (slow_hot) | offset bench, extracted comparator and level_down |
| Sampling pedestal, with the route loads' coupling | 1.0 mV, sigma 0.1 mV | +0.17 mV, sigma 0.01 mV (slow_hot) | offset bench, extracted sampler |
| Ramp (start level, slope difference, dn to up skew) | 1.6 mV, sigma 2.1 mV | +1.38 mV, sigma 0.67 mV (slow_hot); -1.14 mV, sigma 1.44 mV (fast_cold) | offset bench, extracted ramp_source, ramp_core and vtoi |
| Corner value and three sigma | 11.3 mV (limit 15 mV) | -7.98 mV | offset row, fast_cold |

The sum stays well inside the 11.3 mV budget at every corner. The comparator's sigma runs over its share in this run. Every instance added to the netlist moves the seeded draws of the instances after it, so the same 30 seeds gave the comparator 1.37 to 1.41 mV and the ramp 1.03 to 2.12 mV in the first clean-clone CI run of 2026-12-25, before vtoi, bias and level_up were extracted and the sampler gained its new gates, and 2.01 to 2.09 mV and 0.67 to 1.44 mV now, while the sum stayed at 1.55 to 2.31 mV. Thirty samples set a sigma only to within about 13%.

| Corner | Comparator | Sampler | Ramp | Sum | Row |
|---|---|---|---|---|---|
| tt | +0.06 / 2.03 | +0.13 / 0.02 | +0.28 / 1.00 | +0.47 / 2.15 | +6.92 |
| slow_cold | +0.14 / 2.02 | +0.17 / 0.01 | +0.70 / 0.98 | +1.01 / 2.13 | +7.40 |
| slow_hot | -0.15 / 2.09 | +0.17 / 0.01 | +1.38 / 0.67 | +1.39 / 2.13 | +7.78 |
| fast_cold | +0.11 / 2.01 | +0.00 / 0.02 | -1.14 / 1.44 | -1.02 / 2.32 | -7.98 |

Figures are mean / sigma in mV.

### Noise and SNDR

ngspice's transient analysis is noiseless, so the model draws each noise from a level estimated with .noise. The comparator's noise at each crossing comes from the comp_noise deck, which times both crossings of 1.70 V at cmp and integrates the comparator's input-referred density from 39.0625 Hz, the first bin of the 4096-point SNDR record at 160 kS/s, to 1 / (2 x the crossing delay). That noise bandwidth is 21.7 MHz at tt and 19.5 MHz (slow_hot) to 23.4 MHz (fast_cold) over the corners. The sampling noise is kT/C of the 2 pF sampling capacitor. The ramp's noise comes from the ramp_noise deck: .noise of the source's and the sink's currents into the held summing node, the integrator's output density while integrating, and the reset sample that Cf freezes when irst falls, each integrated from 39.0625 Hz. `scripts/ramp_noise.py` weighs them over the fall and the rise, and the model draws the deviation at the fall crossing on both crossings and what the ramp adds between them on the rise crossing, with their correlation.

| Share | Budget | Measured | Run |
|---|---|---|---|
| Quantization | 0.395 mV | 0.395 mV | 1 LSB / sqrt(12) |
| Comparator, input-referred | 0.21 mV (0.3 mV at each crossing) | 0.070 mV at each crossing | comp_noise deck (.noise), slow_hot |
| kT/C | 0.05 mV | 0.052 mV | computed from 2 pF at 125 C |
| Ramp, input-referred at 1.70 V | 0.1 mV | 0.169 mV (0.175 mV at 1.05 V), 0.102 mV of it from the sources and 0.136 mV from the integrator | ramp_noise deck (.noise), slow_hot; 0.131 to 0.169 mV at every corner |
| SNDR at -1 dBFS | 58.6 dB (limit 55 dB, stretch 57 dB) | 59.54 dB | model, slow_hot |

An ideal 10-bit quantizer gives 60.97 dB for a -1 dBFS sine. The model reads 60.22 dB at tt and 59.54 dB (slow_hot) to 60.22 dB over the corners. The ramp's noise stays over its 0.1 mV share and under the project's 0.2 mV row. Its larger part is now the integrator's reset sample, from the integrator's output stage, its nulling resistor and the start switch.

At tt the analog supply draws 1.581 mW and the SNDR gives an ENOB of (60.22 - 1.76) / 6.02 = 9.71 bits, so the Walden figure of merit P / (2^ENOB x fs) is 1.581 mW / (838 x 160 kS/s) = 11.8 pJ per conversion step (power and sndr rows in CI).

## Operation

A frame lasts 1250 cycles of the 200 MHz clock (6.25 us). The controller tracks the input, holds it when top falls, connects the ramp, and counts the synchronised comparator pulse from cycle 100 to cycle 1252. The code is latched at the edge that starts cycle 3 of the next frame.

| Cycle | Time | Event |
|---|---|---|
| 0 | 0 | the frame's tracking phase (trk0, trk1 or trkc), top and irst rise: the input is tracked, the top plate is held at vcm, and the integrator is reset to vstart |
| 60 | 300 ns | irst falls and the integrator holds vstart |
| 80 | 400 ns | top falls, and the input is sampled |
| 82 | 410 ns | the tracking phase falls |
| 86 | 430 ns | rmp rises and the ramp drives the bottom plate |
| 98 | 490 ns | dn rises and the ramp falls for 576 cycles |
| 100 | 500 ns | the count window opens |
| 674 | 3370 ns | dn falls and up rises at the vertex, and the ramp rises for 576 cycles |
| 1250 | 6250 ns | up and rmp fall, and the next frame starts |
| 1252 | 6260 ns | the count window closes |
| 1253 | 6265 ns | code, count, under, over and valid change |

The count is N = 128 + 2 x code. A count below 128 reads code 0 with under asserted, and one above 2175 reads code 1023 with over asserted. If the synchronised comparator output is high at the window's first sample, the input lies above the ramp's start, and the conversion reads over with count 0 and code 1023. valid is asserted from the first result after reset. Hold rst_n low for the start-up time after the supplies rise (the Start-up row of the Results, timed from vdda at 90% of its final value). A frame that starts earlier converts while the ramp mirrors settle and reads tens of LSB low (76 LSB at tt in `make calibrate`), and valid does not mark it. Asserting rst_n low at any time aborts the frame, clears the outputs and restarts the frame counter.

## Channels and calibration

vin0, vin1 and vcal each have their own transmission gate onto the bottom plate of the one sampling capacitor, and the controller turns on exactly one of them in each frame's track phase. The top plate fixes the sample, so both channels share every offset term except their own gate and source path.

sel picks the channel of the next frame. A change that is settled at the edge that starts cycle 1248 of a frame takes effect in the next frame, and the result carries its source on channel (0 for vin0, 1 for vin1, 2 for vcal). The first frame after reset always converts vin0. sel and cal_req pass through two-flop synchronisers, so they can come from another clock.

To calibrate, tie vcal to 1.70 V from a low impedance and raise cal_req for at least two cycles. The first two frames after reset are never used, because the ramp mirrors settle for up to 6 us after the supply edge. The controller then converts vcal for four frames, subtracts four times the ideal count of 1.70 V (1152) from the sum of their raw counts, and stores a quarter of the result, rounded half up, as the correction. It stores it at cycle 5 of the next frame, so that frame is already corrected, and cal_done rises then. The correction is subtracted by preloading the rising-edge counter, so count and code are corrected, and vcal frames always read raw. A cal_req during a frame starts the calibration at the next frame, one during a calibration is dropped, and reset clears the correction and cal_done.

The calibration removes the converter's offset at 1.70 V. What is left is the count's step (0.684 mV, half a LSB, a bound and not a distribution), the difference between the vcal path and the input's path through the sampler, and the gain error times the distance of the input from 1.70 V (at 0.86% of gain error, about 4.4 LSB at 1.0 V and 2.4 V).

| Figure | Limit | Worst | Run |
|---|---|---|---|
| Held level of the selected input against the other input stepping between 1.0 V and 2.4 V (mux_crosstalk) | 0.14 mV | 0.053 mV (fast_cold) | CI, mux_crosstalk deck |
| Disturbance of the unselected input driven through 1 kOhm (mux_kickback) | 1 mV | 0.003 mV | CI, mux_kickback deck |
| vin1 against vin0 offset, mean and 3 sigma of 30 samples (mux_match) | 0.684 mV | 0.028 mV (fast_cold) | CI, offset bench |
| vin path against vcal path, mean and 3 sigma of 30 samples (cal_offset), with the count's step 0.684 mV added | 1 mV | 0.090 + 0.684 = 0.774 mV (fast_cold) | CI, offset bench |
| Calibrated code of 1.70 V against 512 (cal_conv) | 1 LSB | 0 LSB at every corner | CI, conv3 with one vcal frame |
| First code after a change of channel against a lone conversion | 1 LSB | 0 LSB at tt and slow_cold | `make channels`, 2026-12-25 |
| Corrected code of 1.70 V after the whole sequence from the supply edge | | 512 at tt (correction -3 counts) and slow_cold (-8 counts) | `make calibrate`, 2026-12-25 |


## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.3 V | analog supply and ground |
| vddd | supply | 1.2 V | low side of the level shifters |
| vin0, vin1 | in | analog | inputs, 1.0 V to 2.4 V |
| vcal | in | analog | calibration level, 1.70 V from 50 Ohm or less |
| vcm | in | analog | 1.5 V, top-plate reset level, comparator and integrator reference |
| vstart | in | analog | 2.4875 V, the ramp's start level |
| vref | in | analog | 1.2 V, V-to-I reference |
| ibias | in | analog | 10 uA bias current into the pin |
| trk0, trk1, trkc, top, irst, rmp, dn, up | in | 1.2 V | controller phases, active high |
| trim[5:0] | in | 1.2 V | slope trim, static |
| cmp | out | 1.2 V | comparator pulse to the controller |

The controller `rtl/lysramp_ctrl.sv` has clk, rst_n, cmp, sel and cal_req as inputs and drives the eight phases, code[9:0], count[11:0], under, over, valid, channel[1:0] and cal_done.

## Operating conditions

| Quantity | Value |
|---|---|
| vdda | 3.0 V to 3.6 V |
| vddd | 1.08 V to 1.32 V |
| Temperature | -40 C to 125 C |
| Clock | 200 MHz, 50% duty |
| vin source impedance | 1 kOhm or less (the input settles within half a LSB in 32 ns at slow_cold) |
| vcm and vstart source impedance | 50 Ohm or less |
| vref source impedance | 1 kOhm or less |

Drive vstart and vcm from a low impedance. The reset switch's channel charge divides between the integrator's output plate and vstart by their impedances, and a 1 kOhm vstart source lowers the ramp by 1.9 mV at tt, which is an offset of about 1.4 LSB.

You set the slope trim once at 27 C and 3.3 V, and hold it over supply and temperature. The trim search in the conv3 bench chooses the code whose mean ramp slope lies nearest 546.9 mV/us, from at most seven runs of the ramp blocks alone.

## Results

Every row below was measured by CI at each corner. The model rows are on the model with parameters from that corner's block decks. The rows on transistors use all eight blocks extracted. The comparator's and the ramp's noise are estimated from .noise.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Supply, temperature | | 3.3 V, 27 C | 3.0 V, -40 C | 3.0 V, 125 C | 3.6 V, -40 C |
| Trim code (chosen at 27 C, 3.3 V) | 2 to 61 | 27 | 3 | 3 | 58 |
| Code of 1.05 V (ideal 36.57) | | 33 | 28 | 44 | 35 |
| Code of 1.70 V (ideal 512.00) | | 510 | 508 | 516 | 511 |
| Code of 2.35 V (ideal 987.43) | | 987 | 987 | 989 | 986 |
| Largest code error (conv_corners) | 37 LSB | 3.57 | 8.57 | 7.43 | 1.57 |
| Deviation at 1.70 V (dev_1v70) | 1.0 LSB | 0.0 | 0.5 | 0.5 | 0.5 |
| Gain error (gain_error) | 2.5% | 0.33% | 0.86% | 0.62% | 0.02% |
| Offset at 1.70 V from the blocks' shares, corner value and 3 sigma (the slope drift from the 27 C trim is in the gain error; see Offset at 1.70 V) | +/-15 mV | +6.92 | +7.40 | +7.78 | -7.98 |
| Calibrated code of 1.70 V (cal_conv, one vcal frame) | 512 +/- 1 | 512 | 512 | 512 | 512 |
| Stored correction, counts | | -3 | -8 | +9 | -2 |
| vin1 against vin0, mean and 3 sigma (mux_match) | +/-0.684 mV | 0.022 | 0.021 | 0.019 | 0.028 |
| Calibrated path difference, mean and 3 sigma (cal_offset) | +/-0.316 mV | -0.039 | -0.023 | -0.020 | -0.090 |
| Held level against the other input (mux_crosstalk) | 0.14 mV | 0.048 | 0.044 | 0.045 | 0.053 |
| Disturbance of the unselected input (mux_kickback) | 1 mV | 0.003 | 0.003 | 0.002 | 0.003 |
| INL, model | 1.0 LSB | 0.18 | 0.35 | 0.30 | 0.12 |
| DNL, model | 0.5 LSB | 0.17 | 0.15 | 0.16 | 0.16 |
| SNDR at -1 dBFS, model | 55 dB | 60.22 | 59.74 | 59.54 | 59.97 |
| Model against transistors, codes (model_agree) | 1 LSB | 0 | 0 | 1 | 0 |
| Model against transistors, counts (model_agree_counts) | 0.5 LSB | 0.5 | 0.0 | 0.5 | 0.5 |
| Integrator phase margin | 55 deg | 75.6 | 79.7 | 72.9 | 76.9 |
| Integrator bench's levels against 0.9 V and 2.5 V (int_loop_levels) | 10 mV | 0.08 | 0.10 | 0.34 | 0.06 |
| V-to-I phase margin | 55 deg | 97.6 | 106.7 | 94.0 | 98.4 |
| Start-up: ramp currents within 1% of their final values, from vdda at 90% | 10 us | 2.86 | 2.84 | 3.60 | 2.37 |
| Comparator noise, .noise (stretch) | 0.4 mV | 0.057 | 0.051 | 0.070 | 0.049 |
| Comparator noise bandwidth | | 21.7 MHz | 22.0 MHz | 19.5 MHz | 23.4 MHz |
| Ramp noise at 1.70 V, .noise (ramp_noise) | 0.2 mV | 0.153 | 0.131 | 0.169 | 0.145 |
| Comparator rise and fall delay difference at cmp (comparator_delay_match) | 2 ns | 0.48 | 0.76 | 0.27 | 0.63 |
| Comparator crossing delay at 1.70 V to cmp, comparator.toml | 30 ns | 23.56 | 23.32 | 25.96 | 21.98 |
| level_down delay into the controller, level_down.toml | 3 ns | 0.49 | 0.90 | 0.91 | 0.28 |
| level_up delay at 3.0 V, rise / fall, level_up.toml | 3 ns | 1.04 / 1.34 | 1.03 / 1.76 | 1.53 / 2.06 | 0.76 / 0.92 |
| Sampler pedestal at 1.70 V, sampler.toml | +/-1 mV | -0.123 | -0.067 | -0.063 | -0.299 |
| Up against down current, ramp_source.toml | +/-0.1% | -0.0010% | -0.0008% | -0.0005% | -0.0015% |
| Integrator phase margin in its own bench, ramp_core.toml | 55 deg | 75.4 | 79.5 | 72.8 | 76.5 |
| bias copy error, bias.toml | +/-5% | +2.36% | +1.78% | +1.67% | +3.27% |
| vtoi trim step, smallest / largest, vtoi.toml | 0.4% to 1.2% | 0.605 / 0.967 | 0.595 / 0.943 | 0.593 / 0.973 | 0.600 / 0.987 |

The analog supply draws 1.58 mW at 3.3 V, 27 C and tt, against 3.6 mW. At tt the five-level conversion (conv5) gives codes 33, 290, 510, 730 and 987 for 1.05, 1.40, 1.70, 2.00 and 2.35 V, at most 3.57 LSB from the ideal transfer. The model's counts differ from the transistors' by at most one count, half a LSB, at every corner. The full model run at one corner, with a coarse sweep, a fine sweep of about 66,000 conversions and a 4096-point sine, takes 42 to 43 CPU-seconds.

The controller passes its self-checking testbench around the model (426 checks, 0 failures, 334 of them on the channel select and the calibration) and the reset test in Icarus (0 unknown outputs). Through the stock OpenROAD flow at 200 MHz with the slow and fast corners and a 5% derate it routes with no violation, with a worst setup slack of +0.259 ns and a worst hold slack of +0.058 ns.

Every row of the specification and every project row is met. Some shares of the budget run over while their rows hold: the ramp's noise (0.17 mV against 0.1 mV), the DNL (0.169 LSB against 0.15 LSB) and the comparator's offset sigma in this run's draws (2.09 mV against 1.5 mV).

## Plots

The plots come from `make plots` (2026-12-25), run on the state of the first CI run of that day, with five of the eight blocks drawn and before the two modes. They were not redrawn after vtoi, bias and level_up were extracted. The transfer, INL and DNL, and spectrum plots read the model bench at tt (`build/signoff/plots_model`), and the conversion plot reads one transistor conversion of 1.70 V at tt (`make convert`, `build/signoff/convert`), both drawn by `scripts/plot_datasheet.py`. The layout plots are drawn by `layout/plot_layout.py` from `make layout` (`make layout_plot`).

The transfer and each code's error against the ideal transfer, at tt on the model. The error is the offset and gain error, because INL is under 0.2 LSB there.

![transfer](plots/transfer.png)

DNL and end-point INL over codes 1 to 1022, at tt on the model, with the comparator's, the sampling capacitor's and the ramp's noise drawn. Codes 0 and 1023 hold the inputs beyond the range, so they have no width.

![INL and DNL](plots/inl_dnl.png)

Spectrum of a -1 dBFS sine of 39.9 kHz, 4096 samples, at tt on the model, with the comparator's and the ramp's noise drawn from the levels estimated from .noise and the sampling capacitor's from kT/C.

![spectrum](plots/spectrum.png)

The ramp and the comparator pulse of one conversion of 1.70 V at tt, on the five drawn blocks extracted, from the frame's start. The pulse is centred on the vertex at 3.37 us.

![conversion](plots/conversion.png)

The drawn blocks. The sampler (75.12 um by 49.10 um) holds Cs as one MIM capacitor above its switches, with the vin0, vin1 and vcal gates in one row beside the ramp gate, with a vssa wall between the bottom plate's wiring and the top plate's. The comparator (82.98 um by 23.80 um) has its input pair common-centroid on one diffusion with dummy fingers at its ends, and its loads interdigitated. ramp_source (111.96 um by 76.60 um) has its reference, source and sink stacks common-centroid between dummies, the steering switches at the right edge. ramp_core (143.65 um by 92.95 um) holds the 16 units of Cf in a common-centroid array inside a ring of dummy units. vtoi (100.60 um by 56.47 um) holds its rppd string as one row of bars between dummies, with the trim switches under it. bias (117.18 um by 15.00 um) holds its PMOS diode and three outputs interdigitated on one row between dummies. level_up (26.54 um by 13.195 um) is one row cell, its two sides mirror images. level_down (6.40 um by 8.60 um) is two inverters between rails.

![sampler layout](sampler_layout.png)
![comparator layout](comparator_layout.png)
![ramp_source layout](ramp_source_layout.png)
![ramp_core layout](ramp_core_layout.png)
![vtoi layout](vtoi_layout.png)
![bias layout](bias_layout.png)
![level_up layout](level_up_layout.png)
![level_down layout](level_down_layout.png)

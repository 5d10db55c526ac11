# lysramp datasheet

lysramp is a 10-bit single-slope ADC for housekeeping inputs in IHP SG13G2. It converts 1.0 V to 2.4 V (1 LSB = 1.367 mV) at 160 kS/s on the 3.3 V sg13_hv devices, from a 3.0 V to 3.6 V analog supply and a 1.2 V logic supply, from -40 C to 125 C. You sample the input on the bottom plate of a 2 pF MIM capacitor whose top plate is reset to vcm. A centred triangle ramp then drives the bottom plate, so the comparator always decides at vcm. Its output pulse is centred on the ramp's lowest point, and equal crossing delays cancel in its width. The integrator that makes the ramp restarts from vstart every frame, so charge errors never build up from one frame to the next. The controller counts the pulse on both edges of a 200 MHz clock, two counts per LSB.

Every figure below names the run that made it. "Model" is the SystemVerilog real-number model with its parameters from the block decks at the same corner. Four blocks are drawn: the sampler, the comparator, ramp_source and ramp_core. "Extracted" means a drawn block simulated from Magic's extraction of its layout, with each transistor's fingers merged into one device and every wiring capacitor kept, which every bench that holds the block uses. vtoi, bias, level_up and level_down are simulated from their schematics. CI is `.ci/run` on a clean clone (2026-12-24, 8 cores), which runs `signoff run signoff/lysramp.toml` on every corner and each drawn block's own configuration.

## Error budget

The budget below sets each block's share against what was measured. INL, DNL and SNDR come from the model bench in CI at the four corners, offset from the offset bench in the same run (30 seeded samples a corner, the four drawn blocks extracted), and the comparator's and the ramp's noise from their .noise decks. The worst corner is given, and the shares' figures at every corner are in the model bench's log (`inl_ramp_share_lsb`, `inl_comparator_share_lsb`, `inl_sampler_share_lsb`, `comparator_noise_mv`, `ktc_noise_mv`, `ramp_noise_mv`).

### INL and DNL

| Share | Budget | Measured | Run |
|---|---|---|---|
| Ramp shape (the integrator's finite gain and the sources' output resistance) | 0.2 LSB | 0.008 LSB | model bench, slow_cold, from the ramp deck's crossing times |
| Change of the comparator's crossing delays with the input | 0.2 LSB | 0.002 LSB | model bench, slow_cold, from the comparator deck's three top-plate histories |
| Sampler (pedestal and plate gain over the input) | 0.1 LSB | 0.020 LSB | model bench, fast_cold, from the sampler deck at 1.05 V, 1.70 V and 2.35 V |
| INL over codes 1 to 1022 | 0.5 LSB (limit 1.0) | 0.221 LSB | model, slow_cold |
| DNL from clock duty and noise | 0.15 LSB (limit 0.5) | 0.269 LSB | model, tt |

The INL and DNL that the model measures are mostly not the blocks' shapes. The noise moves each transition, most of it now the ramp's (see Noise and SNDR), and when the fall and rise slopes differ the pulse centre drifts against the sample clock with the level, so some transitions move by half a LSB. INL reads 0.18 LSB (tt) to 0.22 LSB (slow_cold), and DNL 0.17 LSB (fast_cold) to 0.27 LSB (tt). The DNL runs over its 0.15 LSB share, which the ramp's noise takes, and stays inside its limit.

### Offset at 1.70 V

Each share is given as its mean and sigma over the 30 samples, at the corner where it is largest.

| Share | Budget | Measured | Run |
|---|---|---|---|
| Comparator (static offset and half the crossing-delay difference times the slope) | 1.0 mV, sigma 1.5 mV | -0.18 mV, sigma 1.87 mV (slow_hot) | offset bench, extracted comparator |
| Sampling pedestal | 1.0 mV, sigma 0.1 mV | -0.38 mV, sigma 0.02 mV (fast_cold) | offset bench, extracted sampler |
| Ramp (start level, slope difference, dn to up skew) | 1.6 mV, sigma 2.1 mV | -0.98 mV, sigma 2.59 mV (fast_cold) | offset bench, extracted ramp_source and ramp_core |
| Corner value and three sigma | 11.3 mV (limit 15 mV) | -10.07 mV | offset row, fast_cold |

The comparator's sigma runs 0.3 mV over its share, and the ramp's sigma over its share at fast_cold; the sum stays inside the 11.3 mV budget at every corner. The comparator's rise and fall delays now lie within 1.26 ns of each other at its output (slow_hot), so its mean is under 0.2 mV at every corner. Thirty samples set a sigma only to within about 13%: ramp_source's up and down currents with 200 seeds give that part of the ramp's sigma as about 1.5 mV at tt, where these 30 samples read 1.87 mV for the whole ramp share (design notes, Offset shares with the four blocks drawn).

| Corner | Comparator | Sampler | Ramp | Sum | Row |
|---|---|---|---|---|---|
| tt | +0.08 / 1.80 | -0.18 / 0.01 | +0.14 / 1.87 | +0.04 / 2.45 | +7.40 |
| slow_cold | +0.15 / 1.79 | -0.08 / 0.01 | +0.52 / 1.76 | +0.59 / 2.35 | +7.65 |
| slow_hot | -0.18 / 1.87 | -0.08 / 0.01 | +1.18 / 1.30 | +0.93 / 2.19 | +7.51 |
| fast_cold | +0.16 / 1.78 | -0.38 / 0.02 | -0.98 / 2.59 | -1.21 / 2.95 | -10.07 |

Figures are mean / sigma in mV.

### Noise and SNDR

ngspice's transient analysis is noiseless, so the model draws the comparator's noise at each crossing from the level that the comp_noise deck estimates with .noise, the sampling noise from kT/C of the 2 pF sampling capacitor, and the ramp's noise at each level from the ramp_noise deck: .noise of the source's and the sink's currents into the held summing node and of the integrator's output, weighted over the fall and the rise (`scripts/ramp_noise.py`), and taken as independent, which is pessimistic for the slow noise that source and sink share.

| Share | Budget | Measured | Run |
|---|---|---|---|
| Quantization | 0.395 mV | 0.395 mV | 1 LSB / sqrt(12) |
| Comparator, input-referred | 0.21 mV (0.3 mV at each crossing) | 0.038 mV at each crossing | comp_noise deck (.noise), slow_hot |
| kT/C | 0.05 mV | 0.052 mV | computed from 2 pF at 125 C |
| Ramp, input-referred at 1.70 V | 0.1 mV | 0.30 mV (0.36 mV at 1.05 V), 0.30 mV of it from the sources' current noise | ramp_noise deck (.noise), slow_hot; 0.28 to 0.30 mV at every corner |
| SNDR at -1 dBFS | 58.6 dB (limit 55 dB, stretch 57 dB) | 57.41 dB | model, tt |

An ideal 10-bit quantizer gives 60.97 dB for a -1 dBFS sine. The model reads 57.41 dB (tt) to 58.92 dB (fast_cold); it read 60.90 dB at tt before the ramp's noise was drawn. The ramp's noise is three times its share: the ramp sources' white current noise, about 1 pA/rtHz into the summing node, comes mostly from the reference's input diode and the V-to-I converter. The stretch row of 57 dB holds with 0.41 dB to spare at tt.

## Operation

A frame lasts 1250 cycles of the 200 MHz clock (6.25 us). The controller tracks the input, holds it when top falls, connects the ramp, and counts the synchronised comparator pulse from cycle 100 to cycle 1252. The code is latched at the edge that starts cycle 3 of the next frame.

| Cycle | Time | Event |
|---|---|---|
| 0 | 0 | trk, top and irst rise: the input is tracked, the top plate is held at vcm, and the integrator is reset to vstart |
| 60 | 300 ns | irst falls and the integrator holds vstart |
| 80 | 400 ns | top falls, and the input is sampled |
| 82 | 410 ns | trk falls |
| 86 | 430 ns | rmp rises and the ramp drives the bottom plate |
| 98 | 490 ns | dn rises and the ramp falls for 576 cycles |
| 100 | 500 ns | the count window opens |
| 674 | 3370 ns | dn falls and up rises at the vertex, and the ramp rises for 576 cycles |
| 1250 | 6250 ns | up and rmp fall, and the next frame starts |
| 1252 | 6260 ns | the count window closes |
| 1253 | 6265 ns | code, count, under, over and valid change |

The count is N = 128 + 2 x code. A count below 128 reads code 0 with under asserted, and one above 2175 reads code 1023 with over asserted. If the synchronised comparator output is high at the window's first sample, the input lies above the ramp's start, and the conversion reads over with count 0 and code 1023. valid is asserted from the first result after reset. Asserting rst_n low at any time aborts the frame, clears the outputs and restarts the frame counter.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.3 V | analog supply and ground |
| vddd | supply | 1.2 V | low side of the level shifters |
| vin | in | analog | input, 1.0 V to 2.4 V |
| vcm | in | analog | 1.5 V, top-plate reset level, comparator and integrator reference |
| vstart | in | analog | 2.4875 V, the ramp's start level |
| vref | in | analog | 1.2 V, V-to-I reference |
| ibias | in | analog | 10 uA bias current into the pin |
| trk, top, irst, rmp, dn, up | in | 1.2 V | controller phases, active high |
| trim[5:0] | in | 1.2 V | slope trim, static |
| cmp | out | 1.2 V | comparator pulse to the controller |

The controller `rtl/lysramp_ctrl.sv` has clk, rst_n and cmp as inputs and drives the six phases, code[9:0], count[11:0], under, over and valid.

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

Every row below was measured by CI at each corner. The model rows are on the model with parameters from that corner's block decks. The rows on transistors use the four drawn blocks extracted and the schematics of vtoi, bias, level_up and level_down. The comparator's and the ramp's noise are estimated from .noise.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Supply, temperature | | 3.3 V, 27 C | 3.0 V, -40 C | 3.0 V, 125 C | 3.6 V, -40 C |
| Trim code (chosen at 27 C, 3.3 V) | 2 to 61 | 27 | 3 | 3 | 59 |
| Code of 1.05 V (ideal 36.57) | | 33 | 23 | 38 | 35 |
| Code of 1.70 V (ideal 512.00) | | 510 | 505 | 513 | 511 |
| Code of 2.35 V (ideal 987.43) | | 987 | 986 | 988 | 986 |
| Largest code error (conv_corners) | 37 LSB | 3.57 | 13.57 | 1.43 | 1.57 |
| Deviation at 1.70 V (dev_1v70) | 1.0 LSB | 0.0 | 0.5 | 0.0 | 0.5 |
| Gain error (gain_error) | 2.5% | 0.33% | 1.28% | 0.09% | 0.02% |
| Offset at 1.70 V, corner value and 3 sigma | +/-15 mV | +7.40 | +7.65 | +7.51 | -10.07 |
| INL, model | 1.0 LSB | 0.18 | 0.22 | 0.21 | 0.22 |
| DNL, model | 0.5 LSB | 0.27 | 0.23 | 0.23 | 0.17 |
| SNDR at -1 dBFS, model | 55 dB | 57.41 | 58.74 | 57.82 | 58.92 |
| Model against transistors, codes (model_agree) | 1 LSB | 1 | 0 | 1 | 1 |
| Model against transistors, counts (model_agree_counts) | 0.5 LSB | 0.5 | 0.0 | 0.5 | 0.5 |
| Integrator phase margin | 55 deg | 75.7 | 79.7 | 72.9 | 76.9 |
| V-to-I phase margin | 55 deg | 98.1 | 107.2 | 94.4 | 98.8 |
| Start-up | 10 us | 4.40 | 4.34 | 5.47 | 3.66 |
| Comparator noise, .noise (stretch) | 0.4 mV | 0.025 | 0.022 | 0.038 | 0.021 |
| Ramp noise at 1.70 V, .noise | | 0.30 | 0.28 | 0.30 | 0.30 |
| Comparator rise and fall delay difference (comparator_delay_match) | 2 ns | 0.29 | 0.05 | 1.26 | 0.02 |
| Comparator crossing delay at 1.70 V, comparator.toml | 30 ns | 22.62 | 21.79 | 25.32 | 21.11 |
| Sampler pedestal at 1.70 V, sampler.toml | +/-1 mV | -0.141 | -0.069 | -0.064 | -0.346 |
| Up against down current, ramp_source.toml | +/-0.1% | -0.0009% | -0.0009% | -0.0006% | -0.0012% |
| Integrator phase margin in its own bench, ramp_core.toml | 55 deg | 75.4 | 79.5 | 72.8 | 76.5 |

The analog supply draws 1.61 mW at 3.3 V, 27 C and tt, against 3.6 mW. At tt the five-level conversion (conv5) gives codes 33, 290, 510, 730 and 987 for 1.05, 1.40, 1.70, 2.00 and 2.35 V, at most 3.57 LSB from the ideal transfer. The model's counts differ from the transistors' by at most one count, half a LSB, at every corner. The full model run at one corner, with a coarse sweep, a fine sweep of about 66,000 conversions and a 4096-point sine, takes 34 to 38 CPU-seconds.

The controller passes its self-checking testbench around the model (88 checks, 0 failures) and the reset test in Icarus (0 unknown outputs). Through the stock OpenROAD flow at 200 MHz with the slow and fast corners and a 5% derate it routes with no violation, with a worst setup slack of +0.178 ns and a worst hold slack of +0.068 ns.

Every row of the specification and every project row is met. Some shares of the budget run over while their rows hold: the ramp's noise (0.30 mV against 0.1 mV), the DNL that this noise drives (0.27 LSB against 0.15 LSB), the comparator's offset sigma (1.8 mV against 1.5 mV) and the ramp's offset sigma at fast_cold (2.59 mV against 2.1 mV).

## Plots

The plots come from `make plots` (2026-12-24, with the four drawn blocks extracted). The transfer, INL and DNL, and spectrum plots read the model bench at tt (`build/signoff/plots_model`), and the conversion plot reads one transistor conversion of 1.70 V at tt (`make convert`, `build/signoff/convert`), both drawn by `scripts/plot_datasheet.py`. The layout plots are drawn by `layout/plot_layout.py` from `make layout` (`make layout_plot`).

The transfer and each code's error against the ideal transfer, at tt on the model. The error is the offset and gain error, because INL is under 0.2 LSB there.

![transfer](plots/transfer.png)

DNL and end-point INL over codes 1 to 1022, at tt on the model, with the comparator's, the sampling capacitor's and the ramp's noise drawn. Codes 0 and 1023 hold the inputs beyond the range, so they have no width.

![INL and DNL](plots/inl_dnl.png)

Spectrum of a -1 dBFS sine of 39.9 kHz, 4096 samples, at tt on the model, with the comparator's and the ramp's noise drawn from the levels estimated from .noise and the sampling capacitor's from kT/C.

![spectrum](plots/spectrum.png)

The ramp and the comparator pulse of one conversion of 1.70 V at tt, on the four drawn blocks extracted, from the frame's start. The pulse is centred on the vertex at 3.37 us.

![conversion](plots/conversion.png)

The drawn blocks. The sampler (47.20 um by 49.10 um) holds Cs as one MIM capacitor above its switches, with a vssa wall between the bottom plate's wiring and the top plate's. The comparator (90.00 um by 23.80 um) has its input pair common-centroid between dummies and its loads interdigitated. ramp_source (111.96 um by 76.60 um) has its reference, source and sink stacks common-centroid between dummies, the steering switches at the right edge. ramp_core (143.65 um by 92.95 um) holds the 16 units of Cf in a common-centroid array inside a ring of dummy units.

![sampler layout](sampler_layout.png)
![comparator layout](comparator_layout.png)
![ramp_source layout](ramp_source_layout.png)
![ramp_core layout](ramp_core_layout.png)

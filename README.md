# lysramp

lysramp is a 10-bit single-slope ADC IP for the housekeeping path of a sensor-conditioning chip in IHP SG13G2. It converts a buffered input from 1.0 V to 2.4 V (1 LSB = 1.367 mV) at 160 kS/s on the 3.3 V sg13_hv devices, from a 3.0 V to 3.6 V analog supply, a 1.2 V logic supply and -40 C to 125 C. The input is sampled on the bottom plate of a MIM capacitor whose top plate is reset to 1.5 V. A centred triangle ramp then drives the bottom plate, so the comparator always decides at 1.5 V. Its output pulse is centred on the ramp's lowest point, so equal crossing delays cancel in the pulse width. The integrator that makes the ramp restarts from the same level every frame. The controller counts the pulse on both edges of a 200 MHz clock, two counts per LSB. Two inputs, vin0 and vin1, share the sampling capacitor, and a foreground calibration converts a mid-scale level on vcal and removes the converter's offset from every later code.

## Block diagram

```
     trk0 trk1 trkc top rmp                    cmp (1.2 V)
  vin0 ─┬──────────────┐                         ▲
  vin1 ─┤  sampler     │ topp   ┌────────────┐   │ level_down
  vcal ─┤  (Cs 2 pF)   ├───────►│ comparator ├───┘
        │              │  vcm ─►│            │
  ramp ─┴──────────────┘        └────────────┘
   ▲
   │  ramp_core: Miller integrator, Cf 4.57 pF, reset to vstart
   │       ▲ sum
   │  ramp_source: 2.5 uA source and sink, steered by dn and up, mirrored 4:1
   │       │ iref     from a cascoded PMOS reference leg
   │       ▼
   │  vtoi: its follower draws vref / R(trim) from that leg, six trim bits
   │       ▲
   │  bias: 10 uA from ibias
   │
 level_up x 14: trk0 trk1 trkc top irst rmp dn up trim[5:0] from the controller (1.2 V to 3.3 V)

 controller rtl/lysramp_ctrl.sv: clk, rst_n, cmp, sel, cal_req in;
   phases, code[9:0], count[11:0], under, over, valid, channel[1:0], cal_done out
```

## Results

Every figure below comes from `.ci/run` on a clean clone with an empty HOME (2026-12-25, 8 cores), which runs `signoff run` on `signoff/lysramp.toml` and on each drawn block's configuration (`signoff/bias.toml`, `signoff/comparator.toml`, `signoff/level_down.toml`, `signoff/level_up.toml`, `signoff/ramp_core.toml`, `signoff/ramp_source.toml`, `signoff/sampler.toml` and `signoff/vtoi.toml`). All nine ended with SIGNOFF PASS. All eight leaf blocks are drawn (`make layout`), and every bench simulates them from their extracted layouts, Magic's extraction with each transistor's fingers merged into one device (`make extracted`), so signoff's table reads every transistor row as met on extracted blocks. The estimated loads of the routes between blocks are in `cells/route_loads.spice` until the assembled macro's extraction replaces them. The worst corner of each row is given. The overrange, frames, channel-change, calibration and corner-crossing figures come from the make targets below, named with their dates in the design notes.

| Row | Limit | Figure | Worst corner | Bench | Status |
|---|---|---|---|---|---|
| conv_typical | at most 37 LSB | 3.57 LSB | tt | conv5 | met |
| conv_corners | at most 37 LSB | 8.57 LSB | slow_cold | conv3 | met |
| dev_1v70 | at most 1.0 LSB | 0.5 LSB | slow_cold, slow_hot, fast_cold | conv3 | met |
| gain_error | at most 2.5% | 0.86% | slow_cold | conv3 | met |
| offset (the blocks' shares, the ramp's against its own slope; the slope drift from the 27 C trim is in gain_error and moves the uncalibrated code of 1.70 V by gain_error times 0.79 V, as conv3's codes of 1.70 V show) | within +/-15 mV (mean and 3 sigma of 30 samples) | -7.98 mV | fast_cold | offset | met |
| int_pm | at least 55 deg | 72.9 deg | slow_hot | int_loop | met |
| vtoi_pm | at least 55 deg | 94.0 deg | slow_hot | vtoi_loop | met |
| startup (ramp currents within 1% of their final values, from vdda at 90%; hold rst_n low this long) | at most 10 us | 3.60 us | slow_hot | startup | met |
| power | at most 3.6 mW | 1.58 mW | tt | power | met |
| comp_noise (stretch, estimated from .noise) | at most 0.4 mV rms | 0.070 mV | slow_hot | comp_noise | met |
| inl | at most 1.0 LSB | 0.35 LSB | slow_cold | model | met |
| dnl | at most 0.5 LSB | 0.17 LSB | tt | model | met |
| sndr, sndr_stretch (noise estimated from .noise) | at least 55 dB, 57 dB | 59.54 dB | slow_hot | model | met |
| model_agree | at most 1 LSB | 1 LSB | slow_hot | conv3 | met |
| logic_bench | 0 failed checks | 0 of 426 | | logic_tb | met |
| logic_reset | 0 unknown outputs | 0 | | logic_reset | met |
| flow_routed, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, +0.259 ns, +0.058 ns | slow (setup), fast (hold) | logic_flow | met |
| int_loop_levels (project row) | at most 10 mV | 0.34 mV | slow_hot | int_loop | met |
| ramp_noise (project row, estimated from .noise) | at most 0.2 mV rms | 0.169 mV | slow_hot | model | met |
| mux_crosstalk (project row) | at most 0.14 mV | 0.053 mV | fast_cold | mux_crosstalk | met |
| mux_kickback (project row) | at most 1 mV | 0.003 mV | tt | mux_kickback | met |
| mux_match (project row, mean and 3 sigma of 30 samples) | within +/-0.684 mV | 0.028 mV | fast_cold | offset | met |
| cal_offset (project row, mean and 3 sigma of 30 samples, plus the count's step 0.684 mV) | path part within +/-0.316 mV | -0.090 mV | fast_cold | offset | met |
| cal_conv (project row) | at most 1 LSB | 0 LSB | every corner | conv3 | met |
| cal_logic (project row) | 0 failed checks | 0 of 334 | | logic_tb | met |
| DRC and LVS of the eight leaves (their own configurations) | zero errors, match | 0, match each | | | met |
| sampler_pedestal (sampler.toml) | within +/-1 mV | -0.299 mV | fast_cold | pedestal | met |
| comparator_delay (comparator.toml) | at most 30 ns | 25.96 ns | slow_hot | delay | met |
| level_down_delay (level_down.toml) | at most 3 ns | 0.91 ns | slow_hot | delay | met |
| level_up_rise, level_up_fall (level_up.toml) | at most 3 ns | 1.53 ns, 2.06 ns | slow_hot, 3.0 V | level_up | met |
| level_up_swing (level_up.toml) | at least 95% | 100% | every corner | level_up | met |
| ramp_updown (ramp_source.toml) | within +/-0.1% | -0.0015% | fast_cold | currents | met |
| core_pm (ramp_core.toml) | at least 55 deg | 72.8 deg | slow_hot | core_loop | met |
| bias_copy_error (bias.toml) | within +/-5% | +3.27% | fast_cold | outputs | met |
| vtoi_trim_step_min, vtoi_trim_step_max (vtoi.toml) | 0.4% to 1.2% | 0.593%, 0.987% | slow_hot, fast_cold | trim_steps | met |
| rule_lu_b, rule_m1_wide, rule_mx_wide, rule_mx_very_wide, rule_tm2_wide (each block's configuration) | 0 each | 0 each | | rules | met |

The datasheet, `doc/datasheet.md`, gives every row at every corner, the error budget and the plots. The trim codes that conv3 chose at 27 C and 3.3 V are 27 (tt), 3 (slow_cold and slow_hot) and 58 (fast_cold). The project's other rows hold the trim code within 2 to 61 (trim_range), codes 0 and 63 bracket the nominal slope by at least 2% with the corner's passives (trim_span_fast 2.91% at slow_cold, trim_span_slow 3.05% at fast_cold), the comparator's rise and fall crossing delays to cmp lie within 2 ns of each other (comparator_delay_match, 0.76 ns at slow_cold), and the model agrees with the transistors' unclipped counts within 0.5 LSB (model_agree_counts, 0.5 LSB at tt, slow_hot and fast_cold). The whole CI run took 37.8 minutes on 8 cores and 225 busy CPU-minutes, over the 30 minutes that CI may take, and the benches are still to be shortened (design notes, CI time).

| Block | Size | Area | Extracted wiring |
|---|---|---|---|
| sampler | 75.12 um x 49.10 um | 3688.4 um2 | 80.00 fF |
| comparator | 82.98 um x 23.80 um | 1974.9 um2 | 138.17 fF |
| ramp_source | 111.96 um x 76.60 um | 8576.1 um2 | 423.87 fF |
| ramp_core | 143.65 um x 92.95 um | 13352 um2 | 283.38 fF |
| vtoi | 100.60 um x 56.47 um | 5680.9 um2 | 300.41 fF |
| bias | 117.18 um x 15.00 um | 1757.7 um2 | 125.41 fF |
| level_up | 26.54 um x 13.195 um | 350.2 um2 | 29.59 fF |
| level_down | 6.40 um x 8.60 um | 55.04 um2 | 4.79 fF |

| Corner | 1.05 V | 1.70 V | 2.35 V | Trim code | 1.70 V calibrated |
|---|---|---|---|---|---|
| ideal | 36.57 | 512.00 | 987.43 | | 512 |
| tt | 33 | 510 | 987 | 27 | 512 |
| slow_cold | 28 | 508 | 987 | 3 | 512 |
| slow_hot | 44 | 516 | 989 | 3 | 512 |
| fast_cold | 35 | 511 | 986 | 58 | 512 |

![sampler layout](doc/sampler_layout.png)
![comparator layout](doc/comparator_layout.png)
![ramp_source layout](doc/ramp_source_layout.png)
![ramp_core layout](doc/ramp_core_layout.png)
![vtoi layout](doc/vtoi_layout.png)
![bias layout](doc/bias_layout.png)
![level_up layout](doc/level_up_layout.png)
![level_down layout](doc/level_down_layout.png)

Open items are listed in `signoff/pending`.

## Using it

You need the tools of the machine it was built on: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Verilator 5, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest, NumPy, gdstk and KLayout's Python module (and matplotlib for `make plots`), and `signoff`, the sign-off command that judges the benches, the layout and the extracted netlist against the specification. `signoff run` ends with one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

Convert 1.70 V at the typical corner, with the trim search first. It takes about three minutes on one core, and it prints each step of the run as it starts and the time the running deck has taken every 30 s, then the trim code, the code and the count:

    make convert

Run the tests and the whole sign-off:

    make check

`make tables` builds the gm/ID and delay tables in `build/tables/` from which the devices are sized, `make rtl` builds the controller's d_cosim library, and `make model` builds the real-number model's testbenches under Verilator. `make flow` takes the controller through the stock OpenROAD flow into `build/flow/`, and `make plots` redraws the datasheet's plots in `doc/plots/` from a model run and a conversion at tt. `make layout` draws the eight leaf blocks into `build/gds/`, `make layout_plot` redraws their pictures in `doc/`, and `make rules` measures LU.b and the wide-line spacing rules on each.

Five longer runs stay outside CI, and their results are recorded in `doc/design_notes.md`:

| Target | Runs |
|---|---|
| `make overrange` | the top of the range (2.40 V and 2.48 V) at slow_hot and at ff, 3.0 V, 125 C |
| `make frames` | two frames without reset, 2.35 V then 1.05 V and the reverse, at tt and slow_cold |
| `make channels` | a change of channel without reset, vin1 at 2.35 V then vin0 at 1.05 V and the reverse, at tt and slow_cold |
| `make calibrate` | the whole calibration from the supply edge (hold, four vcal frames, a conversion of 1.70 V) at tt and slow_cold |
| `make crossings` | each block's short benches at ff, 3.0 V, 125 C and with the passives set against the transistors, from `bench/crossings.toml` |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.3 V | analog supply and ground |
| vddd | supply | 1.2 V | low side of the level shifters |
| vin0, vin1 | in | analog | inputs, 1.0 V to 2.4 V |
| vcal | in | analog | calibration level, mid-scale (1.70 V), from a low impedance |
| vcm, vstart, vref | in | analog | 1.5 V, 2.4875 V and 1.2 V reference levels |
| ibias | in | analog | 10 uA bias current into the pin |
| trk0, trk1, trkc, top, irst, rmp, dn, up | in | 1.2 V | controller phases, active high |
| trim[5:0] | in | 1.2 V | slope trim, static |
| cmp | out | 1.2 V | comparator pulse to the controller |

The count is N = 128 + 2 x code. The controller sets under below code 0 and over above code 1023, and also when the synchronised comparator is high at the first sample of the count window.

| Controller port | Direction | Function |
|---|---|---|
| sel | in | channel of the next frame, 0 for vin0 and 1 for vin1 |
| cal_req | in | a rising edge requests a calibration |
| channel[1:0] | out | source of the result on code and count: 0 vin0, 1 vin1, 2 vcal |
| cal_done | out | high from the store of a correction until the next calibration starts or reset |

To convert vin1, hold sel high before the edge that starts cycle 1248 of a frame, and the next frame converts vin1. Its result carries channel 1. To calibrate, tie vcal to a mid-scale level (1.70 V) and raise cal_req. The controller skips the first two frames after reset, converts vcal for four frames, and stores the rounded mean error of their raw counts against the ideal count of 1.70 V (1152) as a correction, which every later vin0 and vin1 frame subtracts. cal_done rises when the correction is stored. The calibration removes the offset at the calibration level. It leaves the count's step (0.684 mV, half a LSB), the difference between the vin and vcal paths, and the gain error times the distance from 1.70 V. The datasheet gives each figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, the analog top `lysramp.spice`, and the estimated route loads between blocks, `route_loads.spice` |
| rtl/ | controller and its d_cosim wrapper |
| model/ | the SystemVerilog real-number model, one module a file |
| bench/ | ngspice decks, the model's and the controller's testbenches, the command benches `convert.py`, `model.py`, `logic_tb.py` and `logic_reset.py`, and the modules they share, `simulation.py` and `model_run.py` |
| flow/ | the controller's OpenROAD configuration and the `logic_flow` command bench |
| scripts/ | gm/ID tables, the conversion measures, INL, DNL and SNDR, and the datasheet plots |
| signoff/ | the converter's sign-off configuration with its locked limits, one configuration a drawn block with their shared part in `signoff/drawn/`, and the pending list |
| tests/ | pytest tests, test cases, RTL testbenches and planted faults |
| layout/ | one script a drawn block, the drawing primitives that they import (`draw.py`), the plot script and the script that measures LU.b and the wide-line spacing rules |
| doc/ | datasheet, design review, design notes, plots and the pictures of the eight drawn blocks |

# lysramp

lysramp is a 10-bit single-slope ADC IP for the housekeeping path of a sensor-conditioning chip in IHP SG13G2. It converts a buffered input from 1.0 V to 2.4 V (1 LSB = 1.367 mV) at 160 kS/s on the 3.3 V sg13_hv devices, from a 3.0 V to 3.6 V analog supply, a 1.2 V logic supply and -40 C to 125 C. The input is sampled on the bottom plate of a MIM capacitor whose top plate is reset to 1.5 V. A centred triangle ramp then drives the bottom plate, so the comparator always decides at 1.5 V. Its output pulse is centred on the ramp's lowest point, so equal crossing delays cancel in the pulse width. The integrator that makes the ramp restarts from the same level every frame. The controller counts the pulse on both edges of a 200 MHz clock, two counts per LSB.

## Block diagram

```
             trk top rmp                      cmp (1.2 V)
  vin ──┬──────────────┐                         ▲
        │  sampler     │ topp   ┌────────────┐   │ level_down
        │  (Cs 2 pF)   ├───────►│ comparator ├───┘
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
 level_up x 12: trk top irst rmp dn up trim[5:0] from the controller (1.2 V to 3.3 V)

 controller rtl/lysramp_ctrl.sv: clk, rst_n, cmp in; phases, code[9:0], count[11:0], under, over, valid out
```

## Results

Every figure below comes from `.ci/run` on a clean clone with an empty HOME (2026-12-25, 8 cores), which runs `signoff run` on `signoff/lysramp.toml` and on each drawn block's configuration, `signoff/comparator.toml`, `signoff/level_down.toml`, `signoff/ramp_core.toml`, `signoff/ramp_source.toml` and `signoff/sampler.toml`. All six ended with SIGNOFF PASS. Five blocks are drawn (`make layout`): the sampler, the comparator, ramp_source, ramp_core and level_down. Every bench that holds one of them simulates it from its extracted layout, Magic's extraction with each transistor's fingers merged into one device (`make extracted`); vtoi, bias and level_up are simulated from their schematics, so signoff's table reads the converter's transistor rows as met on the schematic. The estimated loads of the routes between blocks are in `cells/route_loads.spice` until the assembled macro's extraction replaces them. The Netlist column says which view each bench holds. The worst corner of each row is given. The overrange, frames and corner-crossing figures come from the make targets below, named with their dates and netlists in the design notes.

| Row | Limit | Figure | Worst corner | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| conv_typical | at most 37 LSB | 3.57 LSB | tt | conv5 | five drawn blocks extracted, vtoi, bias and level_up schematics | met |
| conv_corners | at most 37 LSB | 8.57 LSB | slow_cold | conv3 | five drawn blocks extracted | met |
| dev_1v70 | at most 1.0 LSB | 0.5 LSB | tt, slow_cold | conv3 | five drawn blocks extracted | met |
| gain_error | at most 2.5% | 0.86% | slow_cold | conv3 | five drawn blocks extracted | met |
| offset | within +/-15 mV (mean and 3 sigma of 30 samples) | -8.78 mV | fast_cold | offset | extracted sampler, comparator, level_down, ramp_source and ramp_core | met |
| int_pm | at least 55 deg | 72.9 deg | slow_hot | int_loop | extracted ramp_core, ramp_source, sampler and comparator | met |
| vtoi_pm | at least 55 deg | 94.5 deg | slow_hot | vtoi_loop | vtoi and bias schematics, extracted ramp_source as load | met |
| startup | at most 10 us | 3.59 us | slow_hot | startup | extracted ramp_source, ramp_core and comparator | met |
| power | at most 3.6 mW | 1.58 mW | tt | power | five drawn blocks extracted | met |
| comp_noise (stretch, estimated from .noise) | at most 0.4 mV rms | 0.070 mV | slow_hot | comp_noise | extracted comparator and level_down, bias schematic | met |
| inl | at most 1.0 LSB | 0.34 LSB | slow_hot | model | model, parameters from the block decks with the five blocks extracted | met |
| dnl | at most 0.5 LSB | 0.16 LSB | slow_cold | model | model | met |
| sndr, sndr_stretch (noise estimated from .noise) | at least 55 dB, 57 dB | 59.68 dB | slow_hot | model | model | met |
| model_agree | at most 1 LSB | 1 LSB | tt | conv3 | model against the five drawn blocks extracted | met |
| logic_bench | 0 failed checks | 0 of 88 | | logic_tb | RTL and model | met |
| logic_reset | 0 unknown outputs | 0 | | logic_reset | RTL | met |
| flow_routed, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, +0.178 ns, +0.068 ns | slow (setup), fast (hold) | logic_flow | routed controller | met |
| int_loop_levels (project row) | at most 10 mV | 0.34 mV | slow_hot | int_loop | extracted ramp_core, ramp_source, sampler and comparator | met |
| ramp_noise (project row, estimated from .noise) | at most 0.2 mV rms | 0.170 mV | slow_hot | model | ramp_noise deck: extracted ramp_source, ramp_core and sampler, vtoi and bias schematics | met |
| DRC and LVS of the sampler, the comparator, ramp_source, ramp_core and level_down (their own configurations) | zero errors, match | 0, match each | | | drawn blocks | met |
| sampler_pedestal (sampler.toml) | within +/-1 mV | -0.346 mV | fast_cold | pedestal | extracted sampler, comparator input as a kit device | met |
| comparator_delay (comparator.toml) | at most 30 ns | 25.96 ns | slow_hot | delay | extracted comparator and level_down, to cmp with the controller's input as load | met |
| level_down_delay (level_down.toml) | at most 3 ns | 0.91 ns | slow_hot | delay | extracted level_down, the controller's input as load | met |
| ramp_updown (ramp_source.toml) | within +/-0.1% | -0.0015% | fast_cold | currents | extracted ramp_source | met |
| core_pm (ramp_core.toml) | at least 55 deg | 72.8 deg | slow_hot | core_loop | extracted ramp_core, Cs and comparator input as kit devices | met |
| rule_lu_b, rule_m1_wide, rule_mx_wide, rule_mx_very_wide, rule_tm2_wide (each block's configuration) | 0 each | 0 each | | rules | each drawn block | met |

The datasheet, `doc/datasheet.md`, gives every row at every corner, the error budget and the plots. The trim codes that conv3 chose at 27 C and 3.3 V are 27 (tt), 3 (slow_cold and slow_hot) and 58 (fast_cold). The project adds its own rows: the trim code lies within 2 to 61 (trim_range), codes 0 and 63 bracket the nominal slope by at least 2% with the corner's passives (trim_span_fast 2.88% at slow_cold, trim_span_slow 2.98% at fast_cold), every level shifter switches within 3 ns at vdda 3.0 V, 3.3 V and 3.6 V with the corner's vddd (worst 1.85 ns at slow_hot), the comparator's rise and fall crossing delays to cmp lie within 2 ns of each other (comparator_delay_match, worst 0.76 ns at slow_cold on the extracted comparator and level_down), the model agrees with the transistors' unclipped counts within 0.5 LSB (model_agree_counts, worst 0.5 LSB at tt and slow_hot), the integrator bench's operating point lies at its intended levels (int_loop_levels), and the ramp's noise at 1.70 V stays under 0.2 mV (ramp_noise, 0.131 to 0.170 mV). The whole CI run took 22.4 minutes on 8 cores and 140 busy CPU-minutes (design notes, CI time).

| Block | Size | Area | Extracted wiring |
|---|---|---|---|
| sampler | 47.20 um x 49.10 um | 2317.5 um2 | 53.85 fF |
| comparator | 82.98 um x 23.80 um | 1974.9 um2 | 138.17 fF |
| ramp_source | 111.96 um x 76.60 um | 8576 um2 | 423.87 fF |
| ramp_core | 143.65 um x 92.95 um | 13352 um2 | 283.38 fF |
| level_down | 6.40 um x 8.60 um | 55.04 um2 | 4.79 fF |

| Corner | 1.05 V | 1.70 V | 2.35 V | Trim code |
|---|---|---|---|---|
| ideal | 36.57 | 512.00 | 987.43 | |
| tt | 33 | 509 | 986 | 27 |
| slow_cold | 28 | 507 | 987 | 3 |
| slow_hot | 42 | 515 | 988 | 3 |
| fast_cold | 36 | 511 | 986 | 58 |

![sampler layout](doc/sampler_layout.png)
![comparator layout](doc/comparator_layout.png)
![ramp_source layout](doc/ramp_source_layout.png)
![ramp_core layout](doc/ramp_core_layout.png)
![level_down layout](doc/level_down_layout.png)

Open items are listed in `signoff/pending`.

## Using it

You need the tools of the machine it was built on: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Verilator 5, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest, NumPy, gdstk and KLayout's Python module (and matplotlib for `make plots`), and `signoff`, the sign-off command that judges the benches, the layout and the extracted netlist against the specification. `signoff run` ends with one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

Convert 1.70 V at the typical corner, with the trim search first. It takes about three minutes on one core, and it prints each step of the run as it starts and the time the running deck has taken every 30 s, then the trim code, the code and the count:

    make convert

Run the tests and the whole sign-off:

    make check

`make tables` builds the gm/ID and delay tables in `build/tables/` from which the devices are sized, `make rtl` builds the controller's d_cosim library, and `make model` builds the real-number model's testbenches under Verilator. `make flow` takes the controller through the stock OpenROAD flow into `build/flow/`, and `make plots` redraws the datasheet's plots in `doc/plots/` from a model run and a conversion at tt. `make layout` draws the five drawn blocks, ramp_core, the sampler, the comparator, ramp_source and level_down, into `build/gds/`, `make layout_plot` redraws their pictures in `doc/`, and `make rules` measures LU.b and the wide-line spacing rules on each.

Three longer runs stay outside CI, and their results are recorded in `doc/design_notes.md`:

| Target | Runs |
|---|---|
| `make overrange` | the top of the range (2.40 V and 2.48 V) at slow_hot and at ff, 3.0 V, 125 C |
| `make frames` | two frames without reset, 2.35 V then 1.05 V and the reverse, at tt and slow_cold |
| `make crossings` | each block's short benches at ff, 3.0 V, 125 C and with the passives set against the transistors, from `bench/crossings.toml` |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.3 V | analog supply and ground |
| vddd | supply | 1.2 V | low side of the level shifters |
| vin | in | analog | input, 1.0 V to 2.4 V |
| vcm, vstart, vref | in | analog | 1.5 V, 2.4875 V and 1.2 V reference levels |
| ibias | in | analog | 10 uA bias current into the pin |
| trk, top, irst, rmp, dn, up | in | 1.2 V | controller phases, active high |
| trim[5:0] | in | 1.2 V | slope trim, static |
| cmp | out | 1.2 V | comparator pulse to the controller |

The count is N = 128 + 2 x code. The controller sets under below code 0 and over above code 1023, and also when the synchronised comparator is high at the first sample of the count window.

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
| doc/ | datasheet, design review, design notes, plots and the pictures of the five drawn blocks |

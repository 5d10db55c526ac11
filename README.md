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
   │  ramp_source: 2.5 uA source and sink, steered by dn and up
   │       ▲ iref
   │  vtoi: vref / R(trim), six trim bits
   │       ▲
   │  bias: 10 uA from ibias
   │
 level_up x 12: trk top irst rmp dn up trim[5:0] from the controller (1.2 V to 3.3 V)

 controller rtl/lysramp_ctrl.sv: clk, rst_n, cmp in; phases, code[9:0], count[11:0], under, over, valid out
```

## Results

RESULTS_TABLE

## Using it

You need the tools of the machine it was built on: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Verilator, Icarus Verilog, Python 3 with pytest, and `signoff`, the sign-off command that judges the benches against the specification. `signoff run` ends with one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

Convert 1.70 V at the typical corner, with the trim search first. The run prints the trim code, the code and the count:

    make convert

Run the tests and the whole sign-off:

    make check

`make tables` builds the gm/ID and delay tables in `build/tables/` from which the devices are sized, and `make rtl` builds the controller's d_cosim library.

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
| cells/ | one subcircuit per block, and the analog top `lysramp.spice` |
| rtl/ | controller and its d_cosim wrapper |
| bench/ | ngspice decks and the command benches `convert.py` and `logic_reset.py` |
| scripts/ | gm/ID tables and the conversion measures |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, test cases, RTL testbenches and planted faults |
| doc/ | design review and design notes |

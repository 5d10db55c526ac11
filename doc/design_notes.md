# Design notes

Each entry is a failure met while the converter was built, with its cause and the fix that went in.

The schematic instances leave as, ad, ps and pd at zero, and the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits then compute the junction areas and perimeters from w and ng, so every device carries its junctions. An extracted netlist gives them explicitly.

## Controller and co-simulation

- vlnggen named the library `.so`. It takes the library name from the first argument that ends in `.v`, and the sources end in `.sv`. The build writes a `.v` stub that includes both sources, and the make rule checks that the library exists, because vlnggen exits with 0 even when it fails.
- A deck read wrong levels and wrote a file named `0.5`. Inside `.control`, `>` in a `let` is output redirection. The decks compare with `gt`.
- The Icarus reset test saw unknown outputs at power-up. Declaring `rst_n` as 0 gives no falling edge, so the asynchronous reset never fired. The testbench drives `rst_n` from x to 0 at time 0.
- The vlnggen shim keeps its output state in one static array, so a deck holds exactly one controller instance.

## Front end

- The comparator's rise and fall crossing delays were 26.8 ns apart, about 7 mV of offset. The gain stage's fixed-current sink lost current through channel-length modulation in the tail, bleed and sink devices. The sink is now mirrored from the other preamplifier side, and the first inverter trips near the mirror diode voltage.
- The delays were then still 4 ns apart, because the gain node swung 1.0 V on one edge and 2.3 V on the other. Two 4 um clamp diodes on the gain node bring both edges to the same swing. Clamps of 20 um overshot to -3 ns.
- The comparator's mismatch sigma was 3.0 mV with a 32 um2 input pair and 6 um2 loads. The pair is now 48u/1.5u and the loads 12u/2u, which gives 1.1 mV over 10 samples. The delays grew from about 9 ns to 12 to 14 ns.
- The rise and fall delays still differ by 3.1 ns at fast_cold, against a target of 2 ns. Slow and fast corners skew in opposite directions, so no uniform shift removes it. The difference enters the offset row through the comparator's share, about 0.85 mV there, and stays open.
- level_up fell in 2.53 ns at slow_cold with a weak input inverter. The input inverter is now 2u/6u and the pull-ups 0.7u/1u, which gives at most 1.85 ns at every corner and at vdda from 3.0 V to 3.6 V with the corner's vddd. The pull-downs are 5.3 times stronger than the pull-ups at ss, -40 C and 1.8 V drain, and that is enough to switch fully at vdda 3.6 V with vddd 1.08 V.
- The sampler settled in 41 ns at slow_cold, because the 2u reset switch is in series with the input gate while tracking. A 4u switch with 2u dummies gives 32 ns. An 8u switch gave 26 ns but -1.5 mV of sampler offset.

## Ramp generator

- The integrator bench's operating point failed with the copies held at 0.9 V and 2.5 V, and ngspice fell back to a transient operating point that left the outputs at 1.5 V. The comparators in the load sat at their trip point with both inputs at vcm. Their top plates now rest 0.1 V below vcm through a bleed resistor.
- At slow_hot that bleed failed again at 1 TOhm, because the reset switch's junction leakage at 125 C held the top plate at vcm. The bleed is 1 GOhm, which still sits far below the loop's unity-gain frequency.
- The ramp started 47 mV below vstart. The unity switch opened at the same moment as the output-plate switch closed, and the plate step pulled about 0.2 pC off the summing node. The plate switch is now driven through two inverters inside ramp_core, so it closes after the unity switch opens.
- The PMOS mirror stack in ramp_source sat near triode (0.39 V to 0.47 V across it at gm/ID 3.4). The cascode bias diodes were weakened (pcas 1u, ncas L 20u).
- The trim span of 0.80 to 1.28 in 0.76% steps left only 1.6% between the code-0 slope and the nominal slope with wcs passives at 27 C, and 2.1% at the other end with bcs, against the 2% that the trim-end rows ask. The span is now 0.79 to 1.28 in 0.78% steps, and the fixed resistor sits 1.1% above the nominal line to absorb the ramp sources' systematic gain and centre the codes at tt. The half-step residual rises from 0.38% to 0.39% of gain.

## Whole converter

- A conversion of 1.05 V read under and one of 2.35 V read 126 LSB low. The fall started at 190 mV/us and reached its slope only after 1.5 us, because the ramp mirrors (about 4 pF of gate at 8.5 uS) were still settling from power-up when the first frame began. The conversion deck now holds reset until 4 us with the clock stopped, so the first frame starts settled, and the warm-up costs few time steps.
- The first whole conversion ended without valid. ngspice does not expand $ROOT in an included file, so the controller library path in the included bridge file stayed literal. The conversion bench inlines the project's own includes with the root put in.
- The offset bench stopped on an unknown level_down, which its cell list lacked. The list now holds every leaf cell that its decks use.
- The ramp bench could not fit its slopes at the slow corners or at the end trim codes, because the 1.10 V crossing never came when the vertex stayed near 1.18 V. The slopes are now least-squares fits over fixed 2 us windows of each edge, which stay clear of the rails at every code.
- The operating point of the whole converter with the controller's bridges did not converge at 1.05 V ("Too many analog/event-driven solution alternations"). The conversion deck now starts unpowered and raises every supply and level in 100 ns.
- Poly resistors were checked once for noise in .noise: an rppd segment of vtoi (21.7 kOhm) against its rhigh segment (9.23 kOhm) gave 10.36 nV/rtHz at their junction at 27 C, which matches the thermal noise of both in parallel (10.35 nV/rtHz). Neither model is silent.

## Top of the range

`make overrange` runs four one-conversion runs at slow_hot and at ff, 3.0 V, 125 C (vddd 1.32 V), outside CI. On the schematics (2026-12-23) the unclipped value (count - 128) / 2 of 2.40 V lay 0.04 LSB from the line through 1.05 V and 2.35 V at both corners, and 2.48 V read over with a count of 2288. An earlier version of the bench compared the clipped code 1023 of 2.40 V, which is one past the last code, with the line and read 1.5 LSB. The bench now compares counts.

## Corner crossings

Each block's short benches (level_up, comparator, sampler, int_loop, vtoi_loop, startup, ramp, comp_noise) were run once outside CI on the schematics (2026-12-23) at ff, 3.0 V, 125 C (`signoff sim ... --corner fast_cold --at vdd=3.0 --at temp=125`) and with the passives set against the transistors (ss with bcs, ff with wcs, both at 27 C, from a scratch configuration that adds those two corners). Every block worked and every row that these benches carry was met. The worst figures there were an integrator phase margin of 69.6 deg and a V-to-I margin of 87.4 deg (ff, 3.0 V, 125 C), a start-up of 7.89 us (ss with bcs) and a level shifter delay of 1.68 ns (ss with bcs, 3.0 V). The ramp slope at code 26 spans 453.7 mV/us (ff with wcs) to 685.6 mV/us (ss with bcs), which codes 3 and 59 trim.

The comparator's rise and fall crossing delays differ by 3.7 ns at ff, 3.0 V, 125 C and by 4.7 ns at ff with wcs passives, against the 2 ns target. Each crossing delay stays within 0.03 ns between the 1.05 V and 2.35 V histories there, so the deviation at 1.70 V is not affected, and the difference enters the offset through the comparator's share. It is listed as open.

## CI time

`.ci/run` on a clean clone with an empty HOME (2026-12-23, 8 cores, the last run before hand-in) took 1283 s for `make check`, 88 CPU-minutes in all. conv5 took 665 s, each conv3 corner 478 s to 571 s, and one offset sample 15 s to 32 s (19 s on average). An earlier run of the same benches, sharing the machine with other simulations, took 1776 s and 119 CPU-minutes. On a 2-core machine the work takes about 45 to 60 minutes, because conv5 runs its five conversions one after another.

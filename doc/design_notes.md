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
- The rise and fall delays still differed by 3.1 ns at fast_cold (3.69 ns at fast_hot_low in the crossings), against the 2 ns of the row comparator_delay_match. Slow and fast corners skewed in opposite directions, so no uniform shift removed it: the two clamps to vssa drew current from the gain node where their threshold fell, at the hot and fast corners, and the first inverter's trip level moved with the corner against the gain stage's balance point. In the third attempt, which stands, one 8u/0.45u clamp runs from the gain node to the mirror diode and carries current only a diode drop above the balance, and the first inverter is a copy of the gain stage, a 1/12 copy of the mirror diode loaded by 1/24 copies of xmg_p and xmg_r, so that it trips where the gain stage balances at every corner. Its loads are drawn 1.25 times wider, which puts the trip just above the balance and evens out the two delays. On the schematic the difference fell to at most 0.99 ns at the four locked corners and the three crossing corners, and the crossing delays grew from 12 to 14 ns to 19.7 to 25.3 ns, under the 30 ns row of the comparator's own configuration.
- On the extracted comparator the difference first came out 0.5 to 0.6 ns larger than on the schematic, from 9 fF of wiring on the gain node. The copy's loads were cut from 0.65u to 0.625u (1.25 times 1/24 of xmg_p).
- The comparator's delays and its offset share were timed at its output against half of vdda, but the controller counts cmp after level_down, which adds +0.7 to +1.2 ns of rise-minus-fall skew. The comparator, delay and offset decks now time cmp against half of vddd, with 10 fF on cmp for the controller's input (the D pins of its two synchronisers' first stages, 1.55 fF each in the kit's typical Liberty, and their wire). At cmp the copy stage as drawn (0.63u) read -0.58 to +0.98 ns over the locked and crossing corners. Its loads are now 0.64u, 1.28 times 1/24 of xmg_p, which gives -0.79 ns (fast_hot_low) to +0.83 ns (slow_bcs), and at most 0.82 ns at the locked corners (comparator bench on the extracted comparator, 2026-12-24). 0.65u gave -1.00 to +0.68 ns. Magic draws widths in 0.01u steps, and one step moves the difference by 0.15 to 0.2 ns, so 0.64u, with the smaller worst case over all seven corners, stands. The crossing delay at cmp is 21.9 to 25.8 ns.
- level_up fell in 2.53 ns at slow_cold with a weak input inverter. The input inverter is now 2u/6u and the pull-ups 0.7u/1u, which gives at most 1.85 ns at every corner and at vdda from 3.0 V to 3.6 V with the corner's vddd. The pull-downs are 5.3 times stronger than the pull-ups at ss, -40 C and 1.8 V drain, and that is enough to switch fully at vdda 3.6 V with vddd 1.08 V.
- The sampler settled in 41 ns at slow_cold, because the 2u reset switch is in series with the input gate while tracking. A 4u switch with 2u dummies gives 32 ns. An 8u switch gave 26 ns but -1.5 mV of sampler offset.

## Ramp generator

- The integrator bench's operating point failed with the copies held at 0.9 V and 2.5 V, and ngspice fell back to a transient operating point that left the outputs at 1.5 V. The comparators in the load sat at their trip point with both inputs at vcm. Their top plates now rest 0.1 V below vcm through a bleed resistor.
- At slow_hot that bleed failed again at 1 TOhm, because the reset switch's junction leakage at 125 C held the top plate at vcm. The bleed is 1 GOhm, which still sits far below the loop's unity-gain frequency.
- The ramp started 47 mV below vstart. The unity switch opened at the same moment as the output-plate switch closed, and the plate step pulled about 0.2 pC off the summing node. The plate switch is now driven through two inverters inside ramp_core, so it closes after the unity switch opens.
- int_loop's first operating point at slow_cold failed every method and fell back to a transient one, which left the integrating copies at 1.526 V and 1.522 V instead of 0.9 V and 2.5 V. The ac analysis that follows found its own operating point, so the margin stood, but nothing judged the levels. The deck now gives nodesets at the intended levels of the outputs, the feedback nodes and sum, and prints level_error_mv, the larger deviation of the low and high copies from 0.9 V and 2.5 V, which the project row int_loop_levels holds within 10 mV. At slow_cold the operating point now converges by gmin stepping with the copies at 0.90002 V and 2.4999 V, and over the four corners the row reads 0.065 to 0.34 mV with no transient fallback (`signoff sim signoff/lysramp.toml int_loop`, 2026-12-24).
- The PMOS mirror stack in ramp_source sat near triode (0.39 V to 0.47 V across it at gm/ID 3.4). The cascode bias diodes were weakened (pcas 1u, ncas L 20u).
- The trim span of 0.80 to 1.28 in 0.76% steps left only 1.6% between the code-0 slope and the nominal slope with wcs passives at 27 C, and 2.1% at the other end with bcs, against the 2% that the trim-end rows ask. The span is now 0.79 to 1.28 in 0.78% steps, and the fixed resistor sits 1.1% above the nominal line to absorb the ramp sources' systematic gain and centre the codes at tt. The half-step residual rises from 0.38% to 0.39% of gain.

## Offset margin

The offset row is the mean plus or minus three sigma of 30 seeded samples, each the sum of the comparator, sampler and ramp shares at 1.70 V. Each share's mean and sigma in mV, from `signoff sim signoff/lysramp.toml offset --corner C -j 2` (30 samples a corner, 2026-12-24, summed from each sample's printed shares):

| Corner | Comparator | Sampler | Ramp | Sum | Row |
|---|---|---|---|---|---|
| First cut, schematic ramp_core: tt | -0.71 / 1.59 | -0.15 / 0.01 | -0.04 / 2.33 | -0.90 / 2.78 | -9.25 |
| slow_cold | -0.07 / 1.57 | -0.04 / 0.01 | +0.57 / 2.17 | +0.46 / 2.66 | +8.43 |
| slow_hot | +0.04 / 1.63 | -0.03 / 0.01 | +1.29 / 1.63 | +1.30 / 2.27 | +8.11 |
| fast_cold | -1.32 / 1.58 | -0.39 / 0.02 | -1.90 / 3.21 | -3.62 / 3.56 | -14.29 |
| Now, extracted ramp_core: tt | -0.71 / 1.59 | -0.15 / 0.01 | +1.75 / 1.38 | +0.90 / 1.76 | +6.19 |
| slow_cold | -0.07 / 1.57 | -0.04 / 0.01 | +1.60 / 1.30 | +1.49 / 1.71 | +6.63 |
| slow_hot | +0.04 / 1.63 | -0.03 / 0.01 | +2.58 / 0.95 | +2.59 / 1.63 | +7.49 |
| fast_cold | -1.32 / 1.58 | -0.39 / 0.02 | +0.57 / 1.94 | -1.14 / 2.10 | -7.44 |

The worst corner is now slow_hot at +7.49 mV, inside the offset budget of 11.3 mV at every corner. The comparator and sampler shares are unchanged, because their decks and seeds are. Three attempts led there:

1. Mirror area and gm/ID. The ramp's sigma is the up and down slope difference, the mismatch of src against copy and of sink against diode in ramp_source. At 2.5 times the area (768 and 704 um2) and gm/ID 2.6 to 2.8 the ramp's sigma fell to 0.73 to 1.45 mV, but the fast_cold row read -12.61 mV, because on the extracted core the ramp's mean was -4.31 mV. The cause was the start level: when the reset switch opens, its NMOS half leaves a charge on sum that grows with vdda, so the start level sat 4.5 mV high at 3.6 V (fast_cold), 1.7 mV at 3.3 V and 0.1 mV at 3.0 V. The larger gates also slowed the power-up: the sink came within 0.02% of its final current only 12.9 us after a 100 ns supply edge (4.5 us before), and the startup row read 7.96 us at tt.
2. Dummies on the reset switch. Half-size dummies on sum, gated by the opposite phase, made the start level nearly independent of vdda (-2.6 to -1.7 mV as drawn). The rows were +7.51 (tt), +7.55 (slow_cold), +8.50 (slow_hot) and +6.71 mV (fast_cold).
3. Smaller mirrors, a small reference leg and 3/8-size dummies, which is the design now. The pairs run at gm/ID 2.7 (PMOS, 468 um2) and 3.0 (NMOS, 462 um2), 1.5 times the first cut's area. The reference leg, whose mismatch is a gain error that the trim takes, is one 4.33u/12u device against the source's 13u/36u, a ninth of its area, so the gate node carries little more capacitance than in the first cut. Its W sits 0.5% under a third, which leaves trim codes 0 and 63 2.66% and 2.67% either side of the nominal slope at slow_cold and fast_cold (trim_span_fast 2.20% with W at a third). Against the first cut, this leg moves the ramp slope at code 3 by 0.2% more between ss at 27 C, 3.3 V and slow_cold (-1.17% against -0.96%, `signoff sim ... ramp` with code 3, 2026-12-24), which the gain row carries. A reference leg of the source's own fingers in the same stack of three, at half the current, kept the first cut's drift (-0.97%), but the gate node then slewed at 1.25 uA and the sink took 12.9 us to settle within 0.02%, so it was not kept. The sink settles within 0.02% 6.4 us after a 100 ns supply edge, and the frame decks then released reset at 7 us instead of 4 us (9 us since ramp_source was drawn). The startup row, from vdda at 90% for 1 us and 10 us supply edges, reads 3.50 us (fast_cold) to 5.22 us (slow_hot) in `signoff sim signoff/lysramp.toml startup` (2026-12-24). With 3/8-size dummies the start level sits 0.3 to 2.2 mV low; the ramp's mean of +0.57 to +2.58 mV is mostly that.

## Layout of ramp_core

ramp_core is drawn by `layout/ramp_core.py` (`make layout` draws all four blocks). The transistors and the nulling resistor come from the kit's Magic generators in one batch run, and the MIM capacitors, ties, wires and labels are drawn in gdstk. The block is 143.65 um by 92.95 um (13352 um2). Cf's 16 units sit in a 6 by 6 array at 15.6 um pitch inside a ring of 20 dummy units whose plates are tied to vssa. The input pair is common-centroid on one diffusion (A B B A), and the PMOS mirror is interdigitated the same way.

- The first device cell of each Magic batch run came out empty ("Box tool must be present"). Each cell now sets a box before `gencell`.
- Magic's cap_cmim generator clamps the side at 30 um, so the 35.5 um Miller capacitor came out too small. Every MIM capacitor is drawn in gdstk instead (MIM, a Metal5 plate 0.6 um larger, TopMetal1 0.2 um inside and Vmim cuts at 1.26 um pitch).
- Magic's `gencell` takes w as the width of one finger, not of the whole device, so the script passes the finger width (for example w 4 nf 18 for the 72 um output NMOS).
- The first LVS split the mirror net. A Metal2 track ended short of the last drain strip, so its via landed on nothing. Tracks now span all of their vias.
- DRC found via end-cap errors (M2.c1, M3.c1, V2.c1 to V4.c1) where wires ended at via centres. Wires now run 0.15 um past their end points.
- DRC found Cnt.c at the tie ends, where the last contact sat 0.02 um from the Activ edge. The contact count now leaves at least 0.12 um.
- Magic's own vias over short gates broke the Metal2 area rule (M2.d). The generators run without vias, and the script places its own over wider metal.

- The start level on the extracted core sat 1.0 to 2.6 mV higher than on the schematic, growing with vdda, and 4.5 mV high at fast_cold in all, which moved the offset row's mean (see Offset margin). The reset switch now has dummies at 3/8 of its width in a column of their own, with their gates and sum brought over in Metal4. Half-size dummies, drawn, gave a start level 1.3 to 2.6 mV lower than the same dummies added as schematic devices to the extracted netlist; that difference was not traced further, and the drawn size was cut to 3/8 on the measured figures.

`signoff run signoff/ramp_core.toml` (2026-12-24) extracts 283.38 fF of wiring capacitance (ramp_core.wiring_fF), of which 27.8 fF lies between sum and plate in parallel with Cf and 29.9 fF from sum to vssa. Cf is 16 units of 285.6 fF, and the ramp bench's slope at fast_cold fell by 0.65% against the schematic core, which the trim takes. The integrator's phase margin on the extracted core with its real load is 72.76 deg at its worst corner (core_pm), against 55.

The rule script `layout/rule_check.py` measures LU.b and the wide-line spacing rules itself. On two pairs of Metal2 lines (11 um wide at 0.5 um, and 0.5 um wide at 0.23 um) the kit's KLayout deck reported nothing, because its wide-line checks compare the metal with a wide-only copy of itself, and the overlap hides any gap where both lines are wide. The script measures across each wide edge, so it reports both. The script reads a substrate tie as contacted p+ Activ outside NWell, which is stricter than the rule document.

## Drawing primitives

Every block script under layout/ imports `layout/draw.py`, which holds the primitives: rectangles on the 5 nm grid, wires, vias, ties, pins, a MIM capacitor and a kit device placed from Magic's generators with its diffusion strips and gate straps. Before the module, ramp_core's script defined them itself. Its GDS from the old script and from the script on the module were compared with KLayout's XOR on every layer (2026-12-24, one run): no difference on any layer, and the same labels and cell names. The sampler, comparator and ramp_source scripts then added three primitives (a strip shorted to its gate strap, a strip extended to a level, a stub from a strip), and the XOR of all four GDS before and after that merge again showed no difference.

## Layout of the sampler

The sampler (`layout/sampler.py`) is 47.20 um by 49.10 um (2317.5 um2). Cs is one cap_cmim above the switches. Each transmission gate's NMOS and PMOS sit side by side, and the top-plate reset switch lies between its half-size dummies on one diffusion row. A vssa wall in Metal3 to Metal5 runs between the bottom plate's wiring and everything on topp, and topp leaves the top plate in TopMetal1 over the wall, so it never runs beside the ramp or the input. The extraction holds 53.85 fF of wiring (sampler.wiring_fF, `signoff run signoff/sampler.toml`, 2026-12-24).

- The first drawing ran topb, the reset dummies' gate, along their gate straps, where it coupled 0.18 fF into topp against 0.08 fF from top. The pedestal read -0.15 mV at tt against -0.09 mV on the schematic. topb now joins the dummies 1 um below their straps.

The row sampler_pedestal measures the sampler alone at 1.70 V: the phases switch at vdda through 1 kOhm, and topp drives one kit device of the comparator's input size (48u/1.5u, 12 fingers, biased at half the tail current). It reads -0.141 mV (tt), -0.069 mV (slow_cold), -0.064 mV (slow_hot) and -0.346 mV (fast_cold) on the extracted layout, within the 1 mV share of the offset budget (`signoff run signoff/sampler.toml`, 2026-12-24).

## Layout of the comparator

The comparator (`layout/comparator.py`) is 82.98 um by 23.80 um (1974.9 um2). The input pair is one 26-finger device on one diffusion at its own gate pitch. Fingers 0 and 25 are dummies, with gate and outer strip at vssa and inner strip on the end unit's tail strip, and the schematic lists them as one off device from tail to vssa (xmi_dummy). Two fingers share each drain strip, and the units run A B B A B A A B B A A B (A for xmi_p on inp and outn, B for xmi_n on inn and outp), so A and B hold units whose positions sum to 33 each, and each side has one unit at a row end. The loads, the gain stage's PMOS and its sink are interdigitated (A B B A A B), and the gain stage, the first stage's copy and the output inverter sit in a column beside out. inp and inn come in as two Metal3 lines of equal length, either side of the pair's centre. The extraction holds 138.17 fF of wiring.

- The first drawing put the pair's dummies on their own diffusion 1.2 um away, off the pair's gate pitch, and the pattern A B B A A B B A A B B A put inp units at both ends. Only two inp fingers carried the 1.36 um2 end junction, and only inp fingers sat at a diffusion edge. The kit's models carry no stress terms, so no bench saw it.
- The extraction, finger by finger (`signoff extract signoff/comparator.toml comparator`, 2026-12-24), gives every active finger of both sides ad = as = 0.76 pm2 and pd = ps = 4.38 um. Merged, both sides read ad = as = 9.12 pm2 and pd = ps = 52.56 um, where inp had 10.32 pm2 and 61.16 um against 9.12 pm2 and 52.56 um on inn before. Each dummy finger carries 0.76 pm2 on its tail side and 1.36 pm2 on its vssa side.
- A first redraw put tail on both sides of each dummy. netgen drops only dummies that are shorted on every terminal, so LVS saw an extra device, and with that device listed in the schematic Magic lumped a 20.07 um2, 164.8 um junction on tail into one dummy finger, the same lumping that gave the old vssa dummy 87.16 um2. With the outer strips at vssa, no junction is lumped and no dummy is self-shorted.
- The extraction moved the delay difference by 0.5 to 0.6 ns against the schematic, from 9 fF on the gain node (see Front end).

The row comparator_delay, timed at cmp through the extracted level_down, reads 23.56 ns (tt), 23.32 ns (slow_cold), 25.96 ns (slow_hot) and 21.98 ns (fast_cold) on the extracted comparator, against 30 ns (`signoff run signoff/comparator.toml` in the clean-clone CI run of 2026-12-25).

## Layout of ramp_source

ramp_source (`layout/ramp_source.py`) is 111.96 um by 76.60 um (8576 um2). The PMOS reference leg, the PMOS source and the NMOS sink are stacks of fingers, each level common-centroid (A B B A) between dummies, with one reference finger at the centre of each PMOS level, so that up and down share one gradient. Each finger of a level has its own diffusion and column. The cascodes sit in rows above and below their stacks, the reference leg's 4-finger cascode under them, and the steering switches at the right edge beside the outputs. iref and pcas leave on the left edge. The extraction holds 423.87 fF of wiring, of which 174.0 fF lies on iref, the PMOS gate line (446.62 fF before the reference leg took vtoi's current directly, see Ramp noise).

- The first LVS found 52 nets against 34, because the two columns of each stack were joined only at its ends. The columns are now joined in Metal3 between every pair of levels, as the schematic's shared nodes are.
- DRC found M1.d on the steering switches' gate pads, which Magic draws under the Metal1 area rule, the unused ones too. Every switch gate pad is widened.
- The first currents bench read i(vsum) as the current out of sum, so the source's current came out negative and the difference meaningless. i(vsum) is the current that the block drives into sum.

The row ramp_updown, the source against the sink without mismatch with sum at 1.5 V, reads -0.00095% (tt), -0.00090% (slow_cold), -0.00062% (slow_hot) and -0.00123% (fast_cold) on the extracted layout, against 0.1% (`signoff run signoff/ramp_source.toml`, 2026-12-24).

Before the reference leg took vtoi's current directly, the frame decks' reset release at 7 us came too early with the extracted ramp_source: the startup deck with a 100 ns supply edge and a 0.02% band (a scratch copy of its run at slow_hot, 2026-12-24) put both currents inside the band only 8.50 us after the start at slow_hot. The clock now starts at 9 us in the conversion, frames and power decks. The startup row, from vdda at 90%, reads 5.48 us at slow_hot on the extracted blocks (`signoff sim signoff/lysramp.toml startup --corner slow_hot`, 2026-12-24).

## Layout of level_down

level_down (`layout/level_down.py`) is 6.40 um by 8.60 um (55.04 um2). It is drawn now rather than with the other small blocks, because the comparator's own configuration times its pulse at cmp through level_down, and signoff fails a row of a configuration of kind analog while one of its blocks has no layout. The two inverters stand side by side, each NMOS under its PMOS with their drain strips in line. The supplies run as Metal2 rails across the cell (vssa on the substrate tie at the south edge, vddd on the NWell tie, vdda at the north edge), in arrives from the north edge in Metal3 and out leaves at the south edge in Metal3, so the cell can sit in the row of level_up cells along the digital edge. The extraction holds 4.79 fF of wiring (level_down.wiring_fF).

- vdda reaches no device in level_down, but LVS wants every port of the schematic labelled on a drawn shape. A layout without it failed with "the port vdda has no label on a drawn shape of the top cell". vdda is a labelled Metal2 strap that touches nothing, which matches the schematic's empty vdda net, and the macro's vdda will join it.
- DRC found NW.e1 at both ends of the NWell tie, where the tie stood 0.60 um inside the NWell. A tie inside thick oxide needs 0.62 um, so the tie is shorter.
- The NWell is at vddd, and a level_up cell beside it will have an NWell at vdda, which must lie 1.8 um away (NW.b1). The NWell keeps 0.9 um inside the west and east edges, half of that space, so a neighbour that keeps the same margin can be placed against either side.

The row level_down_delay (`signoff/level_down.toml`) drives in through 1 kOhm and a kit inverter of the comparator's output size, loads cmp with the controller's 10 fF, and times from in at half of vdda to cmp at half of vddd. The fall is the slower edge at every corner. The row reads 0.487 ns (tt), 0.902 ns (slow_cold), 0.906 ns (slow_hot) and 0.276 ns (fast_cold) on the extracted cell, against 3 ns (`signoff run signoff/level_down.toml` in the clean-clone CI run of 2026-12-25).

## Simulating the drawn blocks

Magic writes each finger of a drawn transistor as its own instance, so the four extracted blocks held 275 transistor instances against 80 in their schematics, and every transient grew slower. The first clean-clone CI run with all four blocks extracted finger by finger (2026-12-24, 8 cores, two small side runs beside it) took 2122 s for `make check` and about 222 busy CPU-minutes, against the limit of 30 minutes. Every bench that holds the drawn blocks now simulates Magic's extraction with each transistor's fingers merged into one device (`scripts/merge_fingers.py`, run by `make layout` on the output of `signoff extract`): fingers that share gate, bulk, model, length and finger width and join the same two nets become one instance with ng fingers, the total width and the summed junction areas and perimeters, and every wiring capacitor stays. signoff checks the merged netlist against the schematic (LVS) in every run. The four blocks then hold 85 transistors.

- One conversion of 1.70 V at tt (scratch copies of the same deck, 2026-12-24) took 299 CPU-seconds finger by finger and 164 s merged, with the same code and count (510, 1148). The pulse's edges moved by 0.11 ns and 0.13 ns, which is 0.05 LSB of width. conv3 at tt took 533 CPU-seconds merged against 967 finger by finger, with the same codes (`signoff sim signoff/lysramp.toml conv3 --corner tt`).
- The kit draws a transistor's length and width errors (3 nm each) once an instance and its threshold and mobility errors scaled by the instance's area. Merged, a device's threshold and mobility draws keep their spread, its width error is smaller and its length error larger than finger by finger, by the square root of the finger count. For the comparator's input pair (48u/1.5u, 12 fingers, gm/ID 9) the merged length error gives 0.22 mV of input offset (0.06 mV finger by finger) beside 0.82 mV from the threshold, which is 4% more in quadrature; for ramp_source's long mirrors both errors are smaller still. The offset shares of both runs are in the next section.
- A conversion bench's levels run side by side, one ngspice process each, and the model bench's seven block decks too, which shortens the longest benches but not the CPU time.
- The merged netlist gave a self-shorted dummy all of its junction on one side. ramp_core's PMOS reset dummy on sum came out as X21 sum irst sum with ad = 3.6 pm2 and as = 0, and the kit's subcircuit treats a zero side as unset and recomputes all four values from w and ng, so sum carried 7.2 um2 of junction instead of the 3.6 um2 drawn. `scripts/merge_fingers.py` now splits the area and perimeter of a device whose drain and source are one net evenly between its two sides (1.8 pm2 each for X21; the NMOS dummy X12 on sum, 2.0 and 17.6 pm2 before, reads 9.8 pm2 on each side), and `tests/test_merge_fingers.py` checks it with such a dummy in both forms.
- The comparator's offset deck ran with a 0.5 ns step limit. Two seeded samples (tt sample 1 and fast_cold sample 7 of the first run) read 4.2973 and -4.8773 mV at 0.5 ns, 4.2976 and -4.8792 mV at 1 ns and 4.2938 and -4.8822 mV at 0.25 ns, so the deck now takes 1 ns, which makes it about 40% shorter.

## Offset shares with the four blocks drawn

Each share's mean and sigma in mV over the offset row's 30 seeded samples, summed from each sample's printed shares. "Before" is the clean-clone CI run of 2026-12-24 with only ramp_core drawn (after the ramp deck's 50 Ohm levels, see Real-number model); "fingers" the first clean-clone CI run with all four blocks extracted finger by finger; "merged" the CI run with their fingers merged, whose figures the README and the datasheet give (all 2026-12-24).

| Corner, run | Comparator | Sampler | Ramp | Sum | Row |
|---|---|---|---|---|---|
| tt, before | -0.71 / 1.59 | -0.15 / 0.01 | -0.20 / 1.38 | -1.06 / 1.77 | -6.36 |
| tt, fingers | -0.74 / 1.81 | -0.16 / 0.01 | -0.20 / 1.20 | -1.10 / 2.15 | -7.55 |
| tt, merged | +0.08 / 1.80 | -0.18 / 0.01 | +0.14 / 1.87 | +0.04 / 2.45 | +7.40 |
| slow_cold, before | -0.07 / 1.57 | -0.04 / 0.01 | +0.22 / 1.30 | +0.11 / 1.71 | +5.26 |
| slow_cold, fingers | -0.68 / 1.82 | -0.07 / 0.01 | +0.25 / 1.11 | -0.51 / 2.10 | -6.80 |
| slow_cold, merged | +0.15 / 1.79 | -0.08 / 0.01 | +0.52 / 1.76 | +0.59 / 2.35 | +7.65 |
| slow_hot, before | +0.04 / 1.63 | -0.03 / 0.01 | +0.97 / 0.94 | +0.98 / 1.63 | +5.88 |
| slow_hot, fingers | -1.00 / 1.81 | -0.07 / 0.01 | +0.96 / 0.85 | -0.12 / 2.00 | -6.12 |
| slow_hot, merged | -0.18 / 1.87 | -0.08 / 0.01 | +1.18 / 1.30 | +0.93 / 2.19 | +7.51 |
| fast_cold, before | -1.32 / 1.58 | -0.39 / 0.02 | -1.43 / 1.95 | -3.14 / 2.10 | -9.45 |
| fast_cold, fingers | -0.67 / 1.81 | -0.34 / 0.02 | -1.38 / 1.65 | -2.39 / 2.41 | -9.61 |
| fast_cold, merged | +0.16 / 1.78 | -0.38 / 0.02 | -0.98 / 2.59 | -1.21 / 2.95 | -10.07 |

- The comparator's mean moved towards zero at fast_cold (-1.32 to +0.16 mV) with its delay match, and its sigma rose from 1.57 to 1.63 mV to 1.78 to 1.87 mV. The likely cause is the copy stage's small devices (1u/4u and 0.625u/2u): a random shift of its trip against the gain stage's balance moves the two crossing delays apart. That was not separated further. The offset budget gives the comparator a sigma of 1.5 mV.
- The sampler's share is the same drawn as on the schematic, within 0.05 mV.
- The ramp's sigma read 1.20 mV finger by finger and 1.87 mV merged at tt, with the same seeds. The ramp deck alone with 30 seeds at tt, with only ramp_source swapped between its two netlists, reproduced both (1.20 and 1.87 mV), and ramp_source's up and down currents with 200 seeds (`bench/ramp_currents.sp` under the kit's mismatch models) gave a sigma of 0.194% finger by finger and 0.195% merged. The two runs draw the same distribution, whose sigma is near 1.5 mV at tt, and 30 samples set it only to within about 13%; the merged run's draw lies on the high side. The worst row, -10.07 mV at fast_cold, stays inside the offset budget of 11.3 mV and the limit of 15 mV.

With the comparator timed at cmp through level_down, the route loads in, the comparator's pair redrawn and the ramp's reference leg taking vtoi's current directly, the clean-clone CI run of 2026-12-25 gives the shares below, in the same form.

| Corner | Comparator | Sampler | Ramp | Sum | Row |
|---|---|---|---|---|---|
| tt | -0.16 / 1.38 | +0.11 / 0.01 | -0.43 / 1.50 | -0.49 / 1.84 | -6.00 |
| slow_cold | -0.11 / 1.37 | +0.16 / 0.01 | +0.05 / 1.44 | +0.11 / 1.82 | +5.56 |
| slow_hot | -0.33 / 1.41 | +0.17 / 0.01 | +0.71 / 1.03 | +0.55 / 1.55 | +5.20 |
| fast_cold | -0.15 / 1.37 | -0.05 / 0.02 | -1.64 / 2.12 | -1.84 / 2.31 | -8.78 |

- The comparator's share now holds level_down's skew. Its mean lies within -0.33 to -0.11 mV at every corner, where timing at out gave -0.18 to +0.16 mV. Its sigma fell from 1.78 to 1.87 mV to 1.37 to 1.41 mV. The comparator's netlist gained the dummy device and its fingers changed order, so the same seeds draw different samples, and 30 samples set a sigma only to within about 13%. The cause of the lower figure was not separated further.
- The sampler's share moved from -0.08 to -0.18 mV to -0.05 to +0.17 mV with the route loads' coupling from top and topb (see Route loads).
- The ramp's sigma at tt fell from 1.87 mV to 1.50 mV, near the 1.5 mV that 200 seeds of ramp_source's currents gave before. The reference leg is now four times the source's W/L, so its own mismatch reaches the sources divided by four. fast_cold keeps the largest ramp share, -1.64 mV with a sigma of 2.12 mV, at its 2.1 mV budget, and the worst row, -8.78 mV at fast_cold, lies inside the budget of 11.3 mV and the limit of 15 mV.

## Whole converter

- A conversion of 1.05 V read under and one of 2.35 V read 126 LSB low. The fall started at 190 mV/us and reached its slope only after 1.5 us, because the ramp mirrors (about 4 pF of gate at 8.5 uS) were still settling from power-up when the first frame began. The conversion deck now holds reset with the clock stopped until the mirrors have settled (4 us then, 7 us since the mirrors grew, see Offset margin, and 9 us since ramp_source was drawn, see Layout of ramp_source), and the warm-up costs few time steps.
- The first whole conversion ended without valid. ngspice does not expand $ROOT in an included file, so the controller library path in the included bridge file stayed literal. The conversion bench inlines the project's own includes with the root put in.
- The offset bench stopped on an unknown level_down, which its cell list lacked. The list now holds every leaf cell that its decks use.
- The ramp bench could not fit its slopes at the slow corners or at the end trim codes, because the 1.10 V crossing never came when the vertex stayed near 1.18 V. The slopes are now least-squares fits over fixed 2 us windows of each edge, which stay clear of the rails at every code.
- The operating point of the whole converter with the controller's bridges did not converge at 1.05 V ("Too many analog/event-driven solution alternations"). The conversion deck now starts unpowered and raises every supply and level in 100 ns.
- The start-up bench held vcm, vstart, vref and ibias at their final values from t = 0 while the supplies rose. In the clean-clone CI run the 1 us supply edge at fast_cold stopped with too small a time step at vcm, 0.39 us into the run, where an earlier run with a reference leg 0.5% wider had passed. The levels now rise with the supplies, as references made from them do, and every corner runs both edges.
- Poly resistors were checked once for noise in .noise: an rppd segment of vtoi (21.7 kOhm) against its rhigh segment (9.23 kOhm) gave 10.36 nV/rtHz at their junction at 27 C, which matches the thermal noise of both in parallel (10.35 nV/rtHz). Neither model is silent.

## Top of the range

`make overrange` runs four one-conversion runs at slow_hot and at ff, 3.0 V, 125 C (vddd 1.32 V), outside CI. On the schematics (2026-12-23) the unclipped value (count - 128) / 2 of 2.40 V lay 0.04 LSB from the line through 1.05 V and 2.35 V at both corners, and 2.48 V read over with a count of 2288. An earlier version of the bench compared the clipped code 1023 of 2.40 V, which is one past the last code, with the line and read 1.5 LSB. The bench now compares counts.

Rerun with the four drawn blocks extracted and merged and the reset released at 9 us (`make overrange`, 2026-12-24): 2.40 V lies 0.54 LSB from the line at slow_hot (count 2177 against 205 and 2105 for 1.05 V and 2.35 V) and 0.02 LSB at ff, 3.0 V, 125 C, within the 1 LSB of the design review's DR4, and 2.48 V reads over at both (counts 2283 and 2284).

## Frames without reset

`make frames` (2026-12-24, on the schematics with the extracted ramp_core) converts two frames back to back with no reset between them, 2.35 V then 1.05 V and the reverse, at tt and slow_cold, and compares each second code with a lone conversion of its level after the same trim search. Every second code and count equalled the lone one: 34 (count 196) and 987 (count 2102) at tt with trim code 27, 23 (count 175) and 987 (count 2102) at slow_cold with trim code 3, so frames_max_difference_lsb is 0 at both corners. The input steps at 10 us, during the first frame's ramp and long after its sample is held.

Rerun with the four drawn blocks extracted and merged (`make frames`, 2026-12-24), with the frame starting at 9 us and the input stepping at 12 us: every second code and count again equalled the lone one, 33 (count 195) and 987 (count 2102) at tt with trim code 27, 23 (count 174) and 986 (count 2101) at slow_cold with trim code 3, so frames_max_difference_lsb is 0 at both corners.

- The first version of the frames deck stored the flags with `let valid = ...`, which replaces the node's own vector of that name in the transient plot, so the second frame read the first frame's flag instead of the node. The flags are now valid_bit, over_bit and under_bit.

## Corner crossings

`make crossings` (2026-12-24, after the offset changes, on the schematics with the extracted ramp_core) runs each block's short benches (level_up, comparator, sampler, int_loop, vtoi_loop, startup, ramp, comp_noise) from `bench/crossings.toml`, which includes the sign-off configuration and adds three corners: ff at 3.0 V and 125 C (fast_hot_low, vddd 1.08 V), ss with bcs passives and ff with wcs passives (slow_bcs and fast_wcs, both at 3.3 V and 27 C). Every block worked and every row that these benches carry was met. The worst figures were an integrator phase margin of 69.96 deg, a V-to-I margin of 87.42 deg and a start-up of 4.57 us (all fast_hot_low; the start-up bench was rerun there alone after its levels were made to rise with the supplies, see Whole converter), a level shifter delay of 1.43 ns (slow_bcs, 3.0 V) and comparator noise of 0.068 mV (fast_hot_low, estimated from .noise). The ramp slope at code 26 spans 451.5 mV/us (fast_wcs) to 683.6 mV/us (slow_bcs), and the start level lies 1.3 to 3.3 mV low. A first run of the same benches on 2026-12-23, from a scratch configuration before the offset changes, gave 69.6 deg, 87.4 deg and 7.89 us for the first three.

In that run the comparator's rise and fall crossing delays differed by 3.69 ns at fast_hot_low, 2.74 ns at fast_wcs and 0.42 ns at slow_bcs, against the 2 ns target. With the comparator's third attempt (see Front end), drawn and extracted, the comparator bench alone at the three crossing corners (`signoff sim bench/crossings.toml comparator --corner fast_hot_low,slow_bcs,fast_wcs -j 3`, 2026-12-24) reads 1.68 ns (fast_hot_low), 0.02 ns (slow_bcs) and 0.57 ns (fast_wcs), and each crossing delay changes by at most 0.0012 ns between the 1.05 V and 2.35 V histories. The whole of `make crossings` was then rerun with the four drawn blocks extracted and merged (2026-12-24): every block worked and every row that these benches carry was met, with an integrator phase margin of 69.97 deg, a V-to-I margin of 87.42 deg, a start-up of 4.77 us, comparator noise of 0.036 mV (all fast_hot_low), a level shifter delay of 1.43 ns (slow_bcs, 3.0 V) and a delay difference of 1.69 ns (fast_hot_low).

## Real-number model

The model (model/, built by `make model` under Verilator) reads its parameters from the block decks at each corner: the ramp's crossing times every 50 mV from 1.00 V to 2.45 V on both edges (ramp deck, with the extracted ramp_core), the comparator's crossing delays to cmp for the 1.05 V, 1.70 V and 2.35 V top-plate histories (comparator deck), the pedestal and plate gain (sampler deck), and the comparator's trip offset and input-referred noise (comp_noise deck, estimated from .noise). kT/C is computed from Cs and the corner's temperature. At tt the full model run, a coarse range sweep, a fine sweep of about 33,000 conversions and a 4096-point sine, took 21 CPU-seconds (model_cpu_s in `signoff sim signoff/lysramp.toml model --corner tt`, 2026-12-24); the whole bench, with its trim search and block decks, takes about 1.5 minutes a corner.

- The first ramp deck with crossing times failed the trim search at code 63, where the vertex sits at 1.25 V at tt and the 1.00 V crossing never comes. The deck now times only the levels that each edge crosses, and the model bench keeps the levels that both edges cross.
- The model read 1 LSB above the transistors at every corner and 2 LSB at slow_hot (tt: 35, 511 and 988 against 34, 510 and 987). Both ramp crossings of 1.70 V in the conversion at tt lay 3.5 ns inside those of the ramp deck, because the whole ramp sat 1.9 mV higher. The ramp deck drove vstart through 1 kOhm and the frame through 50 Ohm, and the start switch's channel charge divides between the output plate and vstart by their impedances. With vcm and vstart at 50 Ohm in the ramp deck the largest difference is 1 LSB (tt, slow_hot, fast_cold) and 0 at slow_cold, from the same conv3 runs (2026-12-24). The offset bench uses the same deck, so its ramp share moved too. The offset row now reads -6.36 mV (tt), +5.26 mV (slow_cold), +5.88 mV (slow_hot) and -9.45 mV (fast_cold) in the clean-clone CI run of 2026-12-24, against +6.19, +6.63, +7.49 and -7.44 mV before; the ramp's mean share fell by 1.4 to 2.0 mV at every corner, as a higher start level narrows the pulse.
- With the planted fault ramp_source_no_idle_path the transfer moved up by 65 LSB, and the first bench's fixed sweep from 0.97 V to 2.43 V never reached code 0, so it stopped without a figure. The bench now finds the converter's range in a coarse noiseless sweep from 0.70 V to 2.70 V and sweeps 8 LSB beyond each end. The fault then reads an INL of 14.5 to 15.6 LSB and an SNDR of 26 to 28 dB (slow_cold and fast_cold).
- The model's INL is 0.13 to 0.16 LSB at tt and fast_cold and 0.38 to 0.39 LSB at slow_cold and slow_hot, although the ramp's shape alone gives under 0.01 LSB and the delays' change with level under 0.003 LSB (inl_ramp_share_lsb and inl_comparator_share_lsb). The rest is noise on the transitions and the pulse centre's drift against the sample clock. The centre moves with the level when the fall and rise slopes differ, and a shift of half a sample moves a transition by half a LSB. The slow corners have the larger slope difference.

- The model took the sampler's pedestal and plate gain at 1.70 V only and held them over the range, and read a code above the transistors near the bottom of the range at hot, low-supply points. The sampler deck now runs at 1.05 V, 1.70 V and 2.35 V, the levels of the comparator's table, and the model interpolates between them. At tt the pedestal is 0.183, 0.179 and 0.194 mV and the plate gain 0.923, 0.938 and 0.914, and the sampler's INL share (inl_sampler_share_lsb) is 0.005 to 0.020 LSB over the four corners (model bench in the clean-clone CI run of 2026-12-24 with the four blocks extracted and merged; see CI time).
- The ramp's noise is estimated from .noise (`bench/ramp_noise.sp`, weighted by `scripts/ramp_noise.py`): the source's and the sink's current densities into sum held at vcm, and the integrator's output density with the sources idle. The source's noise counts twice from dn to the fall crossing and once to the vertex, the sink's once from the vertex to the rise crossing, and the integrator's output is sampled at both crossings against its level when its reset opened. The parts are summed as independent, which is pessimistic for the slow noise that source and sink share through the reference. In the same CI run the ramp gives 0.28 to 0.30 mV rms input-referred at 1.70 V over the four corners (at tt 0.36 mV at 1.05 V and 0.27 mV at 2.35 V), at tt 0.299 mV of it from the sources' current noise and 0.034 mV from the integrator (0.066 mV at slow_hot), three times the 0.1 mV of the noise budget. The sources' white noise is about 1 pA/rtHz into sum, mostly from the reference's input diode at gm/ID 8 and from the V-to-I converter. With it drawn, the SNDR at tt falls from 60.90 dB (the CI run before the ramp's noise was drawn) to 57.41 dB, and to 57.41 to 58.92 dB over the four corners, so the sndr row (55 dB) and its stretch (57 dB) are met with 0.41 dB to spare at tt. The budget's share stays exceeded; lowering it needs a quieter reference leg and V-to-I converter, which is not done here.
- With the ramp's noise drawn, the fine sweep at 32 points a LSB read a DNL of 0.35 LSB at tt, much of it the sweep's own count of points in each code. The sweep now takes 64 points a LSB and reads 0.28 LSB at tt (`signoff sim signoff/lysramp.toml model --corner tt`, 2026-12-24, blocks extracted finger by finger) and 0.17 to 0.27 LSB over the four corners in the CI run.

## Ramp noise

The ramp's noise at 1.70 V read 0.28 to 0.30 mV rms input-referred, three times the 0.1 mV share of the noise budget. A .noise run of the ramp_noise deck with each device's generators, weighted as the model weights the source and sink densities, put 0.19 mV of the 0.30 mV at tt on vtoi's 7u/2u output PMOS, 0.13 mV on each of ramp_source's 8u/8u NMOS input diode and its copy, 0.09 mV on vtoi's PMOS diode and 0.08 mV on the 4.33u/12u PMOS reference leg. By generator, flicker and channel thermal noise gave 0.21 mV each, so about half of the power, not nine tenths, was the chain's thermal noise below its mirror poles, where the density is near 1 pA/rtHz.

The first attempt stands. vtoi's follower now draws its 10 uA straight from ramp_source's cascoded PMOS reference leg, which mirrors 4:1 down to the source and to the copy for the sink, and this removes four of the five largest contributors: vtoi's PMOS diode and output mirror, and ramp_source's NMOS input diode and copy. The leg is three 5.74u/12u fingers (207 um2) at gm/ID 2.7, four times the source's W/L, so its own noise reaches the sources divided by four. Its 24u/1u cascode holds its drain within 1 mV of the source stack's. ramp_source's cascode bias current (2.5 uA) comes from vtoi's 2u/2u mirror of ibias through the port pcas. At slow_cold the follower's drain sits 0.35 V above its source, about twice its saturation voltage.

At tt the source stack now gives 0.068 mV, the reference leg 0.042 mV, and vtoi's op-amp, its resistor string and the copy, diode and sink stacks 0.026 to 0.029 mV each, and thermal noise dominates (0.09 mV against 0.04 mV of flicker). The gate line slews at 10 uA instead of 2.5 uA, so the startup row fell from 3.66 to 5.47 us to 2.35 to 3.59 us. With a 100 ns supply edge both currents are within 0.02% of their final values 5.9 us after the start at slow_hot (8.5 us before), and the frame decks still start the clock at 9 us. The trim codes stayed 27 (tt) and 3 (slow_cold, slow_hot), and 59 became 58 at fast_cold. The trim spans widened to 2.88% (trim_span_fast) and 2.98% (trim_span_slow), and the supply power at tt fell from 1.61 mW to 1.58 mW.

The row ramp_noise holds the model bench's ramp_noise_mv, integrated from 39 Hz (see Noise bandwidth), to 0.2 mV. Before and after, on the same weighting (`signoff sim signoff/lysramp.toml model`, 2026-12-24 before and 2026-12-25 after, with the comparator timed at cmp and the route loads in):

| Corner | Ramp, before | Ramp, after | Sources, after | Integrator, after | SNDR before | SNDR after |
|---|---|---|---|---|---|---|
| tt | 0.308 | 0.153 | 0.101 | 0.115 | 58.48 dB | 60.09 dB |
| slow_cold | 0.279 | 0.131 | 0.089 | 0.097 | 58.80 dB | 59.88 dB |
| slow_hot | 0.310 | 0.170 | 0.102 | 0.136 | 58.65 dB | 59.68 dB |
| fast_cold | 0.306 | 0.145 | 0.102 | 0.104 | 57.65 dB | 59.95 dB |

Figures are in mV rms, input-referred at 1.70 V and estimated from .noise. The clean-clone CI run of 2026-12-25 gave the same after-figures at every corner, with startup 2.36 to 3.59 us, gain_error at most 0.86% and the offset row at most -8.78 mV. The integrator's part is now the larger. It is mostly the reset sample that Cf freezes when the reset opens: a .noise run of sum against the output plate with irst high puts about 0.1 mV rms there at tt, from the integrator's output stage (the 120u/0.6u PMOS and the 72u/2u sink, 46% of the power together), its 7.5u rppd nulling resistor (28%) and the 20u PMOS start switch (17%), over the bandwidth of the start switch's resistance with Cf. A scratch run with 5 kOhm in series with the start switch cut that sample to 0.064 mV, but it would move the start level, and it was not kept.

## Noise bandwidth

comp_noise integrated the gain node's .noise over 1 kHz to 10 GHz and divided it by the node's gain, so its bandwidth was the node's small-signal pole, 1.09 MHz at tt. During a crossing the node is linear for only a few ns and then integrates for about the crossing delay. The deck now times both crossings of 1.70 V at cmp with a second comparator driven by the top-plate history, and integrates the input-referred density from 39.0625 Hz, the first bin of the SNDR record (4096 samples at 160 kS/s), to 1 / (2 x that delay), 19.5 MHz (slow_hot) to 23.4 MHz (fast_cold). The comparator's noise at each crossing rose from 0.021 to 0.038 mV to 0.049 to 0.070 mV (`signoff sim signoff/lysramp.toml model`, 2026-12-24), about twice, where a fourfold rise had been expected from the ratio of the bandwidths, because the input-referred density falls above the pole as the later stages' share drops.

The ramp's noise took its reset sample from the integrator's output density while integrating, filtered by the comparator's pole. The ramp_noise deck now runs a third .noise with a copy of the integrator in reset (irst high, the sources idle) and writes the density of sum against the output plate, which Cf freezes when the reset opens. `scripts/ramp_noise.py` weighs both integrator densities as one coherent source, since both are mostly the op-amp's noise: below the frame rate they cancel, and far above it the cross terms average out. The frozen sample keeps its own bandwidth and passes no comparator pole. Every density is now integrated from 39.0625 Hz. At tt the integrator's part rose from 0.034 mV to 0.115 mV, and the sources' part fell from 0.299 mV to 0.285 mV with the later start (old design, same CI state otherwise).

The model drew the ramp's whole deviation on the rise crossing alone. `scripts/ramp_noise.py` now splits it into the deviation at the fall crossing, which both crossings carry, and what the ramp adds between the crossings, with the correlation of the two, and the model draws them as two correlated normal samples, the first on both trips and the sum on the rise trip. `tests/test_ramp_noise.py` checks the split with white current noise and the sign of the correlation with white integrator noise, and `tests/test_model.py` checks that a correlation of +1 spreads the codes three times as widely as one of -1.

## Route loads

The estimated loads of the routes between blocks sit in `cells/route_loads.spice`, apart from `cells/lysramp.spice`, whose LVS would refuse ideal capacitors, and every deck that holds the blocks they join instantiates them. The loads on ramp, sum and topp had been removed on the claim that the blocks face each other there, but the drawn pins do not allow it: topp leaves the sampler's east edge while the comparator takes inp and inn on its south edge, ramp_core takes ramp and sum on its north edge 9.6 um apart, and ramp_source's sum pin sits between dnb and dn. The estimates now follow the drawn pins on the macro's floorplan (ramp_core at the foot of the ramp generator's column, ramp_source above it, the sampler east of ramp_source, the comparator east of the sampler, the level shifters along the east edge): about 57 um of ramp (5.7 fF, 0.6 fF to rmp), 54 um of sum (5.4 fF, 1.7 fF to dnb and 0.6 fF to dn over its last 20 um), and 40 um each of topp and vcm into the comparator as a pair (4 fF each, 2.9 fF between them, 0.5 fF from topp to top and 0.3 fF to topb), at 0.1 fF/um to ground and the sidewall coupling of the kit's extraction rules. The comparator's output to level_down keeps 20 fF, and the phase, trim and bias lines keep 30 fF and 20 fF.

With them the sampler's share of the offset at tt moved from -0.18 mV to +0.11 mV, mostly the unequal coupling of top and topb into the top plate, and the plate gain from 0.938 to 0.935. The integrator's phase margin moved by 0.05 deg, and one conversion of 1.70 V at tt gave the same code (510) and one count more (`signoff sim`, 2026-12-24). The comparator's delay difference read 0.25 to 0.78 ns at the four corners. The estimates stay until the macro's extraction replaces them.

## Controller timing

The controller's OpenROAD flow (`flow/logic_flow.py`, 200 MHz, slow and fast corners, 5% derate) first read a setup slack of -0.27 ns at the slow corner. The falling-edge count ran through the count adder and the range checks into the result registers in half a cycle, and the cycle counter's compare fed the falling-edge counter in half a cycle too. Three flow configurations did not close it: flat synthesis gave -0.69 ns, wrapped arithmetic operators with the hierarchical netlist -0.27 ns, and 60% utilisation -0.42 ns. Hand-skewed register clocks reached +0.01 ns before routing but skewed the port paths by 0.6 ns and were not kept. The RTL now hands the falling-edge count to a rising-edge register at the edge that closes the window and sums it one cycle later, so the result is latched at the edge that starts cycle 3 of the next frame (6265 ns) instead of cycle 2. The opening cycle is decoded one edge ahead. The flow then reads 0 routing violations, +0.178 ns of setup slack and +0.068 ns of hold slack (`signoff sim signoff/lysramp.toml logic_flow`, 2026-12-24), in about 3 CPU-minutes.

## CI time

With the comparator timed at cmp, the route loads in their own file, level_down drawn and the ramp's reference leg taking vtoi's current directly, `.ci/run` on a clean clone with an empty HOME (2026-12-25, 8 cores, alone on the machine) took 1340 s for `make check` and 22.4 minutes in all, with 140 busy CPU-minutes read from the machine's counters. All six configurations ended SIGNOFF PASS: lysramp with 28 of 28 rows and 4 of 4 faults, and the comparator, level_down, ramp_core, ramp_source and sampler each with DRC 0, an LVS match and their rows met. lysramp's spec check took 962 s and its faults 223 s. The five block configurations took 23 s (comparator), 10 s (level_down), 22 s (ramp_core, with its fault), 11 s (ramp_source) and 10 s (sampler) of checks. On a 2-core machine the 140 CPU-minutes take about 70 to 85 minutes, within CI's limit of 120.

With the sampler, the comparator and ramp_source drawn and all four drawn blocks simulated from their merged extractions, `.ci/run` on a clean clone with an empty HOME (2026-12-24, 8 cores, alone on the machine) took 1227 s for `make check` and 20.5 minutes in all, with 132 busy CPU-minutes read from the machine's counters; lysramp (26 of 26 rows, 4 of 4 faults) and the configurations of the comparator, ramp_core, ramp_source and sampler all ended SIGNOFF PASS. The spec check of lysramp took 909 s and its faults 177 s. On a 2-core machine the 132 CPU-minutes take about 66 to 80 minutes, within CI's limit of 120. The run before it, the same but for the faults' build, gave the same figures and stopped on the ramp_core configuration: its planted fault ramp_core_dropped_ties ran `make layout`, which then also built the merged extractions, and the extraction of the faulty layout failed LVS, so the build failed instead of the rule catching the fault. The merged extractions now have their own target, `make extracted`. The run before that, with the four blocks extracted finger by finger and every bench's conversions one after the other, took 2122 s for `make check` and about 222 busy CPU-minutes (see Simulating the drawn blocks).

With the model bench, the controller's testbench and its OpenROAD flow, `.ci/run` on a clean clone with an empty HOME (2026-12-24, 8 cores, alone on the machine) took 1941 s for `make check` and 32.8 minutes in all, with 133 busy CPU-minutes read from the machine's counters; lysramp and ramp_core both ended SIGNOFF PASS. The model bench takes about 1.5 minutes a corner, logic_flow about 3 CPU-minutes, and the fault run 186 s. On a 2-core machine that is about 70 to 80 minutes, within CI's limit of 120. Before the model, `.ci/run` (2026-12-24, 8 cores, alone on the machine) took 1831 s for `make check` and 30.5 minutes in all, with 120 CPU-minutes of user time; both configurations ran, lysramp ending SIGNOFF OPEN and ramp_core SIGNOFF PASS. conv5 took 1070 s, each conv3 corner 635 s to 748 s, and one offset sample 18 s to 31 s (23 s on average), counted from the times of each run folder's files. The extracted ramp_core has 136 instances, one for each transistor finger and each MIM unit, against 38 in the schematic, which made a conversion about 27% slower (5 min 41 s against 4 min 29 s at tt when it was first extracted), and the frame decks' later reset release (7 us) adds about 3 us of quiet warm-up to each. The last run (same day, after the frame readout was shared between the conversion and frames decks, with one core running the frames bench at tt beside it) took 2081 s and 133 CPU-minutes and gave the same table of figures. The first run of the day (with `make frames` sharing two cores) took 35 minutes and 130 CPU-minutes and failed on the start-up bench at fast_cold (see Whole converter). The previous clean-clone run on the schematic ramp_core (2026-12-23) took 1283 s and 88 CPU-minutes. On a 2-core machine the 120 CPU-minutes take about 60 to 75 minutes, within CI's limit of 120.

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

## Layout of vtoi

vtoi is drawn by `layout/vtoi.py` and is 100.60 um by 56.47 um (5680.9 um2, vtoi.area_um2). The west half holds the resistor string and its trim switches, and the east half the op-amp, the follower and the Miller capacitor. The extraction holds 300.41 fF of wiring (vtoi.wiring_fF), of which 191 fF lies on vssa, 17.2 fF on first, 13.0 fF on fb, 11.3 fF on miller and 7.2 fF on gate. gate couples 1.01 fF into first and 0.05 fF into miller (`signoff run signoff/vtoi.toml`, 2026-12-25).

The rppd string is one row of 22 bars, 1 um wide at 2 um pitch, with a dummy bar shorted to vssa at each end. From the west (grounded) end the row holds trim0 to trim3 as one bar each (3.51u, 7.15u, 14.44u and 29.01u), trim4 as two 28.94u bars, trim5 as four 28.92u bars and the four fixed quarters as three 27.84u bars each. The rhigh bar (xr_tc) sits 2.5 um east of the dummy at the fixed end, so it sees the same temperature as the fixed bars. The six trim switches lie in one row under the string. Each segment node comes down on its own Metal3 riser to a Metal2 bus, which joins it to the two switches that meet there, and each complement bit runs on its own track under the switches to the west edge. The true bits reach no device in the schematic, so their pins are only labelled on the west edge.

The PMOS input pair is one 10-finger diffusion, A B B A in two-finger units (A for xmp_inn and B for xmp_inp) between two dummy fingers held off at vdda. The NMOS load is interdigitated A B B A on one 4-finger diffusion (xmn_mirror on the outer fingers). The output stage, the follower and the nulling resistor sit at the west end of the op-amp, so the gate net is one Metal3 riser from the drive drains through the source drain to the resistor's end, with a short Metal2 stub to the follower's gate. The Miller capacitor lies east of the resistor over no device. Its top plate (first) comes down in TopMetal1 to its own riser, and its bottom plate (miller) reaches the resistor in Metal5, away from the gate riser.

The architecture's 4:1 output mirror with its cascodes no longer exists in vtoi. The follower's drain (iref) draws its current straight from ramp_source's cascoded PMOS reference leg, so vtoi has no output mirror to draw.

**Schematic changes.**

The schematic lists the segments as drawn, because LVS compares resistor sizes within 1% after merging series bars.

| Resistor | Before | Drawn |
|---|---|---|
| xr_fix0 to xr_fix3 | 84.05u | three 27.84u bars each |
| xr_trim5 | 116.49u | four 28.92u bars |
| xr_trim4 | 58.16u | two 28.94u bars |
| xrz | 58u | two 28.86u bars |

Each bar adds two contacts (about 70 Ohm), so each split bar is shortened to keep its resistor's value. With the typical resistor models at 27 C the split resistors are within 0.02% of the single bars. The contacts' temperature coefficient (-950 ppm/K) and corner spread differ from the body's, so with more contacts the split resistors read 0.10% to 0.13% low at wcs and 125 C (slow_hot), within 0.03% at wcs and -40 C (slow_cold) and 0.08% to 0.14% high at bcs and -40 C (fast_cold). These figures come from a scratch ngspice deck of the single and split resistors on the kit's models (2026-12-25). The converter's vtoi_loop bench moved iref by -0.01% (tt), 0.00% (slow_cold), +0.09% (slow_hot) and -0.12% (fast_cold) and the phase margin by at most 0.04 degrees against the single bars (`signoff sim signoff/lysramp.toml vtoi_loop`, schematic vtoi, 2026-12-25). The trim takes that shift.

The input pair's two end dummy fingers are listed as xmp_pair_dummy (10u/1u, 2 fingers, from tail to vdda with gate at vdda), as the comparator's schematic lists its own.

**Problems met.**

- The first LVS found six PMOS against five, and tail with four source/drain connections against three. The pair's dummy fingers are off devices from tail to vdda, which LVS keeps. They are now in the schematic.
- DRC found M2.d on the iref landing over the follower's drain (a 0.3 um square). The landing is now 0.8 um long.
- DRC found TV1.d on the first stack, where TopMetal1 enclosed the TopVia1 by 0.40 um. The TopMetal1 stub now reaches 0.5 um past the cut.
- The trim bench first read the follower's headroom as -1.2 V. A vector named iref in the deck's control block hid the node voltage v(iref). The vector was renamed.

**Trim steps on the extracted cell.**

The row measures iref at each of the 64 codes in one dc sweep of the code, with the bits and their complements as static vdda levels through 1 kOhm. iref draws from a kit copy of ramp_source's reference leg (xmp_ref 17.22u/12u, 3 fingers, under the 24u/1u cascode whose gate is the 1u/7u pcas diode fed by vtoi's pcas), and ib comes from a kit copy of the bias block's vtoi output chain fed by 10 uA. A step is the fall of iref from code k to k + 1 in % of iref at code k.

| Corner | Smallest step | Largest step | iref at code 0 | iref at code 63 | Least iref - fb |
|---|---|---|---|---|---|
| tt | 0.605% | 0.967% | 12.48 uA | 7.74 uA | 0.63 V |
| slow_cold | 0.595% | 0.943% | 11.11 uA | 6.97 uA | 0.34 V |
| slow_hot | 0.593% | 0.973% | 11.26 uA | 6.95 uA | 0.28 V |
| fast_cold | 0.600% | 0.987% | 14.01 uA | 8.67 uA | 0.99 V |

Every step is a fall at every corner (no non-positive step), against 0.4% to 1.2% (`signoff run signoff/vtoi.toml`, 2026-12-25, which ended SIGNOFF PASS). The least headroom across the follower, 0.28 V at slow_hot and code 0, is still about 1.7 times its saturation voltage at gm/ID 12. The bench takes about 2 s a corner. The schematic gives the same figures, because the dc sweep sees no wiring capacitance.

## Layout of bias

bias (`layout/bias.py`) is 117.18 um by 15.00 um (1757.7 um2, bias.area_um2). The PMOS reference diode xmp_ref and the three outputs xmp_comp, xmp_int and xmp_vtoi are one 26-finger device of 5u/4u fingers on one diffusion, with a dummy finger at each end. The 24 active fingers form twelve units of two fingers, each unit on its own drain strip between vdda source strips, in the order R C I V I C V R V R C I (R for xmp_ref, C for ib_comp, I for ib_int, V for ib_vtoi). Each device's three units sit on position sums of 16 or 17 against an ideal 16.5, so every centroid lies within a sixth of a unit of the row's centre. The NMOS input diode xmn_in and its copy xmn_ref sit centred under it as one 6-finger device of 4u/4u fingers, common-centroid (A B B A with A for xmn_in) between a dummy finger at each end. The drains leave on Metal2 tracks across each row, pref rises from the NMOS row to the PMOS gate strap in Metal3, ibias is labelled at the west edge and the three outputs at the east edge, and vssa and vdda are Metal2 rails over the substrate and NWell ties.

Both rows end on a dummy that is shorted on itself, so LVS drops it and the schematic keeps its six devices. The PMOS row ends on vdda source strips, and each dummy's gate and outer strip are joined to them. The NMOS row's common-centroid order ends on ibias drain strips, so every gate of that row (the dummies' too) is on ibias and each dummy's outer strip is joined to the gate strap. The merged extraction holds the two dummies as 10u/4u (vdda) and 8u/4u (ibias) devices with drain and source on one net, eight devices in all.

- DRC (the kit's deck and the own rule script) and LVS passed on the first drawing, and nothing was changed for them.
- Magic gives each self-shorted dummy more junction area than its strips hold: 61.4 pm2 and 421 um of perimeter on the vdda dummy, which is the NWell tie's diffusion, and 12.35 pm2 and 86.5 um on the ibias dummy. Both are junctions from a net to its own well or to vssa. The ibias one adds a few fF and no measurable leakage, since the copy error at slow_hot (125 C) agrees with the schematic's within 0.01 points.

The extraction holds 125.41 fF of wiring (bias.wiring_fF), of which 66.2 fF lies from pref to vdda along the PMOS row's tracks and 18.6 fF from ibias to vssa along its track to the west edge (`signoff run signoff/bias.toml`, 2026-12-25).

The row bias_copy_error takes each output's current into a kit copy of its consumer's input diode (the comparator's xmb_diode, 4u/2u, and the 8u/2u xmn_bias of ramp_core and of vtoi), with ibias from a 10 uA current source with 20 MOhm across it, and measures each copy against the current that actually flows into ibias (10.10 to 10.14 uA). On the extracted layout (`signoff run signoff/bias.toml`, 2026-12-25) it reads:

| Corner | ibias (uA) | ib_comp error | ib_int error | ib_vtoi error | Worst |
|---|---|---|---|---|---|
| tt | 10.119 | +2.34% | +2.36% | +2.36% | +2.36% |
| slow_cold | 10.100 | +1.76% | +1.78% | +1.78% | +1.78% |
| slow_hot | 10.103 | +1.65% | +1.67% | +1.67% | +1.67% |
| fast_cold | 10.136 | +3.25% | +3.27% | +3.27% | +3.27% |

The limit is 5% either way. Every error is positive, from channel-length modulation. The outputs sit at the consumers' diode voltages (0.80 to 1.00 V) and pref at 1.95 V (slow_cold) to 2.66 V (fast_cold), so each output sees 0.95 to 1.85 V more drain-source voltage than xmp_ref, and the error grows with that difference. ib_int and ib_vtoi read alike because their loads are the same device. The figures equal the schematic's within 0.02 points, so the drawing adds no error of its own.

The design review's MA3 gives the drain difference behind these errors as 1.4 to 1.8 V. On the extracted cell pref reads 1.95 V (slow_cold) to 2.66 V (fast_cold) against outputs at 0.80 to 1.00 V, so the difference is 0.95 to 1.85 V (scratch copies of the bench with v(xdut.pref) printed, 2026-12-25). The review's percentages stand.

## Layout of level_up

level_up (`layout/level_up.py`) is 26.54 um by 13.195 um (350.2 um2, level_up.area_um2). It is a row cell. The supplies run across it as 0.3 um Metal2 rails (vssa at y = 0.6 um on the substrate tie, vddd at 11.395 um on the input inverter's NWell tie and vdda at 12.195 um on the ties of the two outer NWells). in enters on the south edge and out and outb leave on the north edge, all three in Metal3. The input inverter sits on the cell's axis in an NWell of its own at vddd, 1.8 um clear of the two vdda NWells (NW.b1). Each side holds the pull-down under its pull-up, the first output stage and the second, and the east side is the mirror image of the west (q and out to the west, qb and outb to the east). The NMOS row has its tops aligned and the PMOS row its bottoms, so every gate strap faces one channel of four Metal2 tracks. Every NWell stays 0.9 um inside the west and east edges, half of NW.b1. The row heights follow the tallest device of each row, so a resized device moves the ties and rails instead of running into them.

| Port | Layer | Edge |
|---|---|---|
| in | Metal3 | south, 0.83 um east of the axis |
| out | Metal3 | north, west side |
| outb | Metal3 | north, east side |
| vssa, vddd, vdda | Metal2 | rails across the cell, west to east |

The cross-coupling lines are the only part that is not mirrored. q runs from the west first stage's gate to the east pull-up's gate, and qb as its mirror image one track (0.6 um) higher, because two nets can't cross the axis as mirror images of each other on one layer. The extraction holds 29.59 fF of wiring (level_up.wiring_fF), with 5.61 fF on q against 5.55 fF on qb, 3.58 fF on each of out_mid and outb_mid, and 2.23 fF on each of out and outb. in (4.22 fF) and inb (3.55 fF) differ, because in comes up from the south edge while inb runs along the axis. The merged extraction (`make extracted`) holds 14 devices, as the schematic does.

The first drawing passed DRC, LVS and the rule bench, so no layout failure was met. A scratch row of the cell (level_down, two level_up copies side by side, a mirrored level_up and level_down again) was clean in the kit's three KLayout decks as signoff runs them (2026-12-25), which covers abutment in both flips and beside level_down's vddd NWell. The cell is taller than level_down (8.6 um), so their rails don't line up in one row.

- Moving the level_up bench out of the converter's configuration stopped `make crossings`, because `bench/crossings.toml` includes that configuration and names the bench. The crossing configuration now carries the bench and its three rows, on the cell that the converter simulates (the schematic when this was written, now its merged extraction). At slow_bcs the schematic read 1.43 ns, as before (`signoff sim bench/crossings.toml level_up --corner slow_bcs`, 2026-12-25).

The rows on the extracted cell (`signoff run signoff/level_up.toml -j 2`, 2026-12-25, SIGNOFF PASS) read as follows. The largest delays are 1.53 ns rising and 2.06 ns falling at slow_hot and 3.0 V, against 3 ns, and the swing is 100% everywhere.

| Corner | vdda | Rise (ns) | Fall (ns) | Swing (%) |
|---|---|---|---|---|
| tt | 3.0 / 3.3 / 3.6 V | 1.038 / 0.949 / 0.882 | 1.344 / 1.249 / 1.180 | 100 |
| slow_cold | 3.0 / 3.3 / 3.6 V | 1.033 / 0.957 / 0.905 | 1.759 / 1.684 / 1.634 | 100 |
| slow_hot | 3.0 / 3.3 / 3.6 V | 1.528 / 1.404 / 1.312 | 2.061 / 1.938 / 1.851 | 100 |
| fast_cold | 3.0 / 3.3 / 3.6 V | 0.761 / 0.699 / 0.652 | 0.924 / 0.856 / 0.805 | 100 |

Against the schematic (`signoff sim signoff/level_up.toml level_up --schematic`, 2026-12-25) the extraction adds 0.02 to 0.07 ns to the rise delay and 0.06 to 0.21 ns to the fall delay. The largest schematic figures are 1.46 ns and 1.85 ns at slow_hot and 3.0 V.

The planted fault level_up_wide_pullup widens both pull-ups from 0.7 um to 7 um in the schematic and in the layout script, and builds with `make layout`. signoff extracts the patched layout again in the fault's copy. There the extraction holds the 7 um pull-ups and LVS matches, so the row sees them on the extracted cell. level_up_fall reads 8.35 ns and 15.13 ns at slow_cold (3.0 V and 3.3 V) and 5.32 to 9.70 ns at slow_hot. At slow_cold and 3.6 V the latch never flips, so the run gives no value. The fault is caught (same run).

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

At tt the source stack now gives 0.068 mV, the reference leg 0.042 mV, and vtoi's op-amp, its resistor string and the copy, diode and sink stacks 0.026 to 0.029 mV each, and thermal noise dominates (0.09 mV against 0.04 mV of flicker). The gate line slews at 10 uA instead of 2.5 uA, so the startup row fell from 3.66 to 5.47 us to 2.35 to 3.59 us. With a 100 ns supply edge both currents are within 0.02% of their final values 5.9 us after the start at slow_hot (8.5 us before), and the frame decks still started the clock at 9 us (7 us since, see CI time). The trim codes stayed 27 (tt) and 3 (slow_cold, slow_hot), and 59 became 58 at fast_cold. The trim spans widened to 2.88% (trim_span_fast) and 2.98% (trim_span_slow), and the supply power at tt fell from 1.61 mW to 1.58 mW.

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

## Second input and calibration gate in the sampler

The sampler holds three input transmission gates on its bottom plate, vin0, vin1 and vcal, beside the ramp gate, all on the one Cs and the one top-plate reset switch. Each of the new gates copies the vin0 gate (NMOS 16u/0.45u in 4 fingers, PMOS 32u/0.4u in 8 fingers, about 1 kOhm at mid-rail, ss and -40 C). vin1 copies it so that the two channels share one pedestal and one settling. vcal copies it although vcal is driven from 50 Ohm, because the stored correction holds only if the calibration path carries the same junctions and channel charge as the inputs it corrects.

An off gate stays off over the bottom plate's whole swing. Its NMOS gate sits at vssa and its PMOS gate at vdda through the level shifters, the PMOS bulk at vdda. With the bottom plate between 0.91 V and 2.49 V and every input between 1.0 V and 2.4 V, each off device keeps at least 0.51 V of reverse gate drive at vdda 3.0 V (the PMOS with 2.49 V under a 3.0 V gate). The kickback bench confirms it at every corner (below).

| Port | Layer | Edge |
|---|---|---|
| vin0, vin1 | Metal3 | south |
| vcal | Metal2 | west |
| trk0, trk0b, trk1, trk1b, trkc, trkcb | Metal3 | south, under their gates |
| ramp, rmp, rmpb, top, topb, vdda, vssa | Metal3 | south, as before |
| topp | Metal5 | east, as before |
| vcm | Metal2 | east, as before |

The drawing (`layout/sampler.py`) places, from the west, the calibration gate (NMOS, PMOS), vin1's gate (PMOS, NMOS), vin0's gate (NMOS, PMOS) and the ramp gate (PMOS, NMOS) on one row under the bottom plate's Metal2 track, which joins the odd strips of all eight devices. The calibration and vin1 PMOS share one NWell and vin0's and the ramp's another. The second NWell tie joins vdda by a Metal2 line at the tie's height. Cs, the vssa wall between the bottom plate and topp, and the reset row keep their places beside vin0's gate, shifted east by the width of the two new gates, so the block grew from 47.20 um x 49.10 um to 75.12 um x 49.10 um (2317.5 to 3688.4 um2), and the area over the new gates is empty. The extraction holds 80.00 fF of wiring (53.85 fF before). The bottom plate gained about 10 fF of wiring, mostly to vin1 (3.90 fF) and vcal (3.82 fF), as much as vin0 has (3.95 fF).

The first drawing passed DRC, LVS and the rule rows, so no layout failure was met.

**Figures.**

`signoff run signoff/sampler.toml -j 2` (2026-12-25) ended SIGNOFF PASS: DRC 0, LVS match, the five rule rows 0, sampler_pedestal met at every corner.

| Corner | sampler_offset_mv before | after | track_settle_ns before | after | path_vin1_mv | path_vcal_mv |
|---|---|---|---|---|---|---|
| tt | -0.141 | -0.123 | 25.30 | 25.52 | 0.022 | 0.029 |
| slow_cold | -0.069 | -0.067 | 31.62 | 31.83 | 0.018 | 0.022 |
| slow_hot | -0.064 | -0.063 | 42.81 | 43.00 | 0.018 | 0.020 |
| fast_cold | -0.346 | -0.298 | 18.17 | 18.39 | 0.009 | 0.076 |

These are the pedestal bench's figures (ideal phases, the comparator's input device as load). On the converter's sampler deck (`signoff sim signoff/lysramp.toml mux_crosstalk mux_kickback sampler --corner tt,slow_cold,slow_hot,fast_cold -j 2`, 2026-12-25), with level shifters and the extracted comparator:

| Corner | sampler_offset_mv | track_settle_ns | path_vin1_mv | path_vcal_mv | crosstalk_mv | kickback_mv |
|---|---|---|---|---|---|---|
| tt | 0.131 (0.119 before) | 26.20 (25.99) | 0.021 | 0.037 | 0.048 | 0.003 |
| slow_cold | 0.167 (0.162) | 32.57 (32.36) | 0.017 | 0.018 | 0.044 | 0.003 |
| slow_hot | 0.170 | 44.16 | 0.018 | 0.019 | 0.045 | 0.002 |
| fast_cold | 0.001 | 18.92 | 0.025 | 0.086 | 0.053 | 0.003 |

The added junctions slowed tracking by about 0.2 ns and moved the offset by up to 0.05 mV, well inside the pedestal row. The vcal path reads 0.02 to 0.09 mV above vin0's, because its 50 Ohm source takes less of the channel charge back than 1 kOhm does.

**The sampler deck's path figures.**

`bench/sampler_measure.inc` (shared by the sampler and pedestal decks) runs the frame three times in one ngspice run, with vin0, then vin1, then vcal tracking at vin_level (`alterparam channel`, then `reset`), so one mismatch sample holds all three paths. path_vin1_mv and path_vcal_mv are each path's input-referred held level minus vin0's. The unselected gates stay off through their own level shifters (sampler deck) or at vssa and vdda (pedestal deck). The sampler deck now takes three transient runs, which triples its share of the offset and model benches.

**Crosstalk and kickback benches.**

Both decks include `bench/mux_frame.inc`: the extracted sampler with its five phase shifters, the extracted comparator, level_down and bias as load, route_inputs, route_ramp and route_phases, vin0 and vin1 through 1 kOhm and vcal 1.70 V through 50 Ohm.

- mux_crosstalk (`bench/mux_crosstalk.sp`) selects vin0 and then vin1 at 1.70 V. The other input is held at 1.0 V, or steps between 1.0 V and 2.4 V both ways at 200 ns (tracking) or at 1000 ns (ramp), ten runs in all. The top plate is read after the sample (480 ns) and at the ramp's end, where the ramp stops at the selected level. The figure is the larger spread of the readings over the histories, divided by the plate gain.
- mux_kickback (`bench/mux_kickback.sp`) selects each input at 1.0 V with the other held at 1.0 V or 2.4 V, and the ramp runs over the bottom plate's whole swing down to 0.91 V. The figure is the largest deviation of the unselected input from its source from 50 ns after each phase edge (60 to 400 ns and from 480 ns to the end).

Each deck took under 50 s a corner on one core (crosstalk 38 to 46 s, kickback 23 to 24 s). The first crosstalk version (twelve runs, ramp down to 0.91 V, 1 ns maximum step) took 91 s at tt. Stopping the ramp at the selected level, dropping the held-at-2.4 V history (the step runs end there) and a 4 ns maximum step brought it to 44 s at tt, with the same figure (0.0481 against 0.0506 mV).

The crosstalk figure is set by vin0's wiring. When vin1 is selected and vin0 steps during the ramp, the held level moves by about 22 uV per 1.4 V step, the same at reltol 1e-4 and 1e-5, so it is coupling and not a numerical error. The extraction gives 35.7 aF from vin0 to topp and nothing from vin1, so a step after the sample moves the floating top plate by that share of Cs. Steps during tracking and static levels move it by under 3 uV.

**Planted fault.**

sampler_swapped_pmos_phases exchanges the tracking phases of the vin0 and vin1 PMOS in the schematic and in the layout script (the two labelled risers swap). LVS matches on the patched copy, so the extraction holds the slip. While vin0 tracks, vin1's PMOS is on. On a patched copy (`make extracted`, `signoff run signoff/sampler.toml --only lvs,drc`, then `signoff sim signoff/lysramp.toml mux_kickback --corner tt,slow_cold`, 2026-12-25) DRC and LVS passed and mux_kickback read 513 mV at tt and 502 mV at slow_cold, against 1 mV. The fault entry names spec:mux_kickback, the shorter of the two decks.

## Channel select and calibration in the controller

The controller (`rtl/lysramp_ctrl.sv`) picks each frame's source at the edge that starts the frame, cycle 0. A calibration that is due converts vcal, otherwise the synchronised sel picks vin0 (low) or vin1 (high). Exactly one of trk0, trk1 and trkc follows today's trk timing (high from cycle 0 to 81), and the other two stay low for the whole frame, so each gate is break-before-make with the ramp gate as trk was. In reset trk0 is high and trk1 and trkc are low.

| Port | Dir | Function |
|---|---|---|
| sel | in | source of the next frame: 0 for vin0, 1 for vin1; two-flop synchroniser, cleared by reset |
| cal_req | in | a rising edge requests a calibration; two-flop synchroniser and edge detector, cleared by reset |
| trk0, trk1, trkc | out | tracking phase of the vin0, vin1 and vcal positions |
| channel[1:0] | out | source of the result on code and count: 0 vin0, 1 vin1, 2 vcal |
| cal_done | out | high from the store of a correction until the next calibration starts or reset |

The source is registered at the frame's start, copied into a window tag at the window's opening (cycle 100) and onto channel with the result at cycle 3 of the next frame, so every count carries the tag of the frame that made it.

Timing of the inputs (checked in Icarus with each input changed 0.5 ns before the edges named here, 2026-12-25):

- A change of sel that is settled at the rising edge that starts cycle 1248 of a frame (10 ns before the next frame starts) takes effect in the next frame. A change at that edge or later takes effect one frame later, and a change right at it may go either way. The first frame after reset always converts vin0, because reset clears the synchroniser.
- cal_req must be high for at least two cycles and low for at least two cycles between requests. A request that is high at the rising edge that starts cycle 1247 (15 ns before the next frame) starts its calibration with the next frame, once the start-up hold has passed, and one that comes later starts a frame later. A request during a frame therefore starts at the next frame.

Calibration, as the architecture describes it, with these choices:

- The start-up hold: frames 0 and 1 after reset are never vcal frames, so the earliest calibration converts vcal in frames 2 to 5. A request during the hold waits for frame 2.
- The sum starts at 4 x CAL_COUNT + 1 (CAL_COUNT = 1152, a parameter of the module) and each vcal-tagged count is subtracted from it, one cycle after its latch, from the registered count. Two arithmetic shifts right then give minus the correction directly, which is what the counter is preloaded with. The correction is floor((sum of the four counts - 4 x CAL_COUNT + 2) / 4), a quarter of the summed error rounded half up (an error sum of -22 gives -5, +6 gives +2).
- The correction is stored at cycle 5 of the frame after the fourth vcal frame, so that frame's window (opening at cycle 100) already uses it. cal_done rises at the same edge. Until then every vin frame uses the old correction.
- vcal frames are preloaded with zero, so their counts and codes are raw, and a recalibration never sums corrected counts.
- A cal_req that rises during a calibration (from the start of its first vcal frame until its store) is dropped. The running calibration converts vcal after the request anyway, and a host that wants another raises cal_req again after cal_done rises. cal_done falls when a calibration's first vcal frame starts, so a host can see that its request was taken.
- Reset clears the correction, the sum, any pending request and cal_done. A calibration cut by reset stores nothing.

The rising-edge counter is 13 bits signed. It starts at minus the correction (at most 1152 counts either way, the range that four counts from 0 to 2304 allow) and the total with the falling-edge count is 13 bits signed, so an input below the range with a positive correction reads a negative total, under and count 0, never over. The count output carries the corrected count, saturated at 0. A vcal frame that reads over (pulse high at the window's opening) counts 0 in the sum, so each such frame moves the correction by -288 counts. Nothing flags it beyond over and channel 2 on that result.

## Model with three sampler positions

The sampler model holds vin0, vin1 plus its path difference, or vcal plus its path difference, whichever position tracks when top falls, and stops the run if none or more than one tracks then. The parameter file gains one line, `sampler_path VIN1_MV VCAL_MV`, required exactly once. `bench/model_run.py` writes it from `path_vin1_mv` and `path_vcal_mv` of the sampler deck at 1.70 V. The hand-written files in tests/cases carry `sampler_path 0.0 0.0` (ideal) and `sampler_path 0.21 -0.48` (logic).

`bench/model_tb.sv` holds sel low and cal_req low unless `+sel=1` is given. With `+sel=1` it converts one unrecorded vin0 frame first and then every level on vin1, and stops if a result's channel is not 1. Its vin0 figures are unchanged (tests/test_model.py, 30 passed).

## Controller bench cases

`bench/logic_tb.sv` keeps its 92 checks of the converter's levels and adds a run from a fresh reset that checks every frame's tracking position (at cycle 20, and all low at cycle 90), cal_done at cycle 10, and the tagged result of the frame before. The testbench keeps its own copy of the controller's sequence (hold, pending request, four vcal frames, sum and store) and takes each raw count from the model's equations, as the existing levels do. The cases are: a request during the hold with vin1 at 2.35 V just ahead of the calibration, four unequal vcal counts (1160, 1163, 1157, 1171, correction +11), requests during the second and fourth vcal frames (dropped), both channels corrected with sel changes between them, corrected counts 127 and 128 (under and code 0), a short pulse and an input below the range with a positive correction (count 0, under, not over), a recalibration with +11 stored from raw counts 1150, 1141, 1148, 1147 (a tie, correction -5), corrected counts 2175 and 2177 (code 1023, over only above 2175), a frame above the start level, a reset during a calibration, the first frames after it (vin0 whatever sel holds, then vin1 1.05 V after vin0 2.35 V, uncorrected), and a reset with a correction stored and cal_done high. Its checks are counted apart as cal_checks and cal_failures, and also in checks and failures.

- Raw count 2171 cannot be reached with the logic parameters. Near the top of the range both pulse edges cross samples together and the count steps from 2170 to 2172, so the case above 2175 reads 2177 (labelled "corrected count over 2175").
- The first reset-test draft expected cal_done high while the second calibration had already started, which clears it. The test now checks cal_done high before the second request's calibration starts and trkc high with cal_done low inside it, then resets mid-frame.

Mutants tried by hand on a copy (logic_tb, 2026-12-25), each caught by cal_failures: the sum never preset at a calibration's start (23), the counts added instead of subtracted (25), every tag summed (29), no start-up hold (35), vcal frames corrected (15), requests queued during a calibration (29), the negative total not saturated at 0 (2), and the sum preset by reset only (8, the planted fault).

## Controller failures met

- The smoke deck read code 512 and count 1153 but top low for the whole run and trk0 rising at 6.37 us. The wrapper's output vector had grown to 36 bits, and vlnggen's shim (verilator_shim.cpp) reads each output bit as `topp->name & (1 << i)` with an int, so bits 32 to 35 of a 64-bit port read bits 0 to 3. The wrapper now has two 18-bit output vectors, outputs_high and outputs_low, which Verilator lists in that order (build/rtl's Vlng.h), and ctrl.inc's bit list is unchanged. The smoke deck now raises sel in the first frame and checks that the second frame tracks vin1 (tracking = 2), beside code, count, channel and cal_done, so a wrong bit order fails it.
- Icarus printed "sorry: constant selects in always_* processes are not fully supported" for the source choice in an always_comb. It is now one continuous assignment.
- Verilator's lint flagged the unused bits of a 13-bit code difference. The code is taken from an 11-bit cast of the difference.
- Icarus refused `$value$plusargs` into an array element in the known-answer testbench. The value goes through a plain integer.
- The planted fault valid_not_reset no longer applied, because the result register's reset branch gained channel and aligned its assignments. It and window_closes_early (which applied only with an offset and fuzz) were regenerated against the new RTL and still fail their rows (valid_not_reset: 2546 unknown outputs in the reset test; window_closes_early: 3 failures in logic_tb).

## Controller figures

| Figure | Value | Run |
|---|---|---|
| logic_tb.checks, failures | 426, 0 | `signoff sim signoff/lysramp.toml logic_tb`, 2026-12-25 |
| logic_tb.cal_checks, cal_failures | 334, 0 | same |
| logic_reset.unknown_outputs | 0 of 23648 checks | `signoff sim signoff/lysramp.toml logic_reset`, 2026-12-25 |
| logic_flow.route_violations | 0 | `signoff sim signoff/lysramp.toml logic_flow`, 2026-12-25, commit b675545 (the same figures at 3672c7c) |
| logic_flow.setup_slack_ns | +0.2587 (window to count_fall[9], the half-cycle path) | same |
| logic_flow.hold_slack_ns | +0.0583 | same |
| synthesised area | 12193 um2 | same, synth_stat.txt |
| planted fault cal_sum_not_cleared | cal_failures 8, failures 8 | patch applied to a copy of the committed files, `make model`, `signoff sim signoff/lysramp.toml logic_tb`, 2026-12-25 |
| pytest | 199 passed | `python3 -m pytest -q tests`, 2026-12-25, commit b675545 |

The flow's setup slack was +0.178 ns before the modes; the added logic (synchronisers, the source and tag registers, the 14-bit sum and the 13-bit counter) left the worst path on the falling-edge counter, and the flow took 2 minutes 21 seconds of wall time and 3.4 CPU-minutes.

The fault was checked by applying its patch to a copy of the committed files, not through `signoff run --only faults`, which cannot pick one fault and would rerun the layout faults at every corner.

## Frame decks with both modes

`bench/frame.inc` drives vin1 from 1 kOhm (vin1_level, 1.05 V unless a deck sets it) and vcal from 50 Ohm (vcal_level, 1.70 V), and sel and cal_req at vddd through 1 kOhm, with sel changing from sel_first to sel_second at sel_change and cal_req rising at cal_rise. A deck can release reset at the supply edge by setting release. `bench/sequence.sp` runs a number of frames without reset and reads each frame's count, code, channel and cal_done 40 ns after the edge that latches it.

- The offset bench's sampler deck holds the three paths under each mismatch sample, so mux_match and cal_offset take the paths' differences from the offset bench's own 30 samples and add no run. mux_match holds path_vin1_mv to half a LSB, and cal_offset holds the larger difference of vin0 or vin1 from the vcal path to 0.316 mV, so that with the count's step of 0.684 mV as a bound the calibrated offset stays within 1 mV.
- cal_conv runs one vcal frame at 1.70 V beside conv3's three conversions, from the same settled reset: the controller's vin0 phase drives the vcal gate and its idle vcal phase holds the vin0 gate, so the frame has exactly the timing of a vin0 frame. The transient is noiseless, so four vcal frames would read the same count, and `scripts/measure.py` forms the correction and the corrected code of 1.70 V from that count and conv3's own count of 1.70 V with the controller's arithmetic (preload floor((4 x 1152 + 1 - sum) / 4), a count below zero held at 0), which the cal_logic cases check against the RTL.
- `signoff sim` read int_loop_levels as not measured at tt, because 0.079 mV looked like a figure printed without its unit's prefix. The int_loop bench now takes level_error_mv as printed in mV (`as_printed`), and the row reads 0.079 mV at tt (`signoff sim signoff/lysramp.toml int_loop --corner tt`, 2026-12-25).
- With the sampler's new gates one mismatch sample of the offset bench's ramp deck (tt, seed 26) failed every operating-point method, because the added instances shift each later instance's seeded draws. The ramp deck now gives nodesets at the reset levels of ramp and sum, and seed 1 at tt gives the same crossings with and without them (1942.16 ns and 4818.41 ns, scratch runs of the deck, 2026-12-25).

## Mode-change runs

`make channels` (2026-12-25, every leaf extracted) converts vin0 at 1.05 V and vin1 at 2.35 V in frames without reset, at tt and slow_cold, after the trim search. The first frame after reset converts vin0, so the change from vin1 to vin0 takes three frames (vin0, vin1, vin0), and the reverse two (vin0, then vin1 selected during the first frame). Each frame after a change is compared with a lone one-frame conversion of its channel, where the controller's vin0 phase drives that channel's gate.

| Corner | Trim code | Lone vin0, 1.05 V | Lone vin1, 2.35 V | vin1 to vin0 (frames 1, 2, 3) | vin0 to vin1 (frames 1, 2) | Largest difference |
|---|---|---|---|---|---|---|
| tt | 27 | 33 | 987 | 33, 987, 33 | 33, 987 | 0 LSB |
| slow_cold | 3 | 28 | 987 | 28, 987, 28 | 28, 987 | 0 LSB |

Every frame carried the channel it was selected for (0, 1, 0 and 0, 1).

`make calibrate` (2026-12-25, every leaf extracted) releases reset at the supply edge (100 ns) with cal_req raised at 150 ns, and runs seven frames at tt and slow_cold: the two frames of the start-up hold, four vcal frames at 1.70 V and a conversion of vin0 at 1.70 V. A lone conversion of 1.70 V from the settled reset gives the raw code that the correction should move.

| Corner | Trim code | Frame 1 (hold) | Frame 2 (hold) | vcal frames 3 to 6 | Stored correction | Lone raw code | Frame 7, corrected |
|---|---|---|---|---|---|---|---|
| tt | 27 | 434 (count 996) | 510 | 1149 each (code 510) | -3 counts | 510 | 512 (count 1152) |
| slow_cold | 3 | 447 (count 1022) | 508 | 1144 each (code 508) | -8 counts | 508 | 512 (count 1152) |

The first frame after the supply edge reads 76 LSB (tt) and 61 LSB (slow_cold) low while the ramp mirrors settle, which is the error that the start-up hold keeps out of the sum. The second frame already reads the settled code. The corrected code equals the one formed from the vcal counts and the lone raw count with the controller's arithmetic at both corners, and cal_done is high when the sixth frame's result is read, because the store at cycle 5 of frame 7 comes before that read at cycle 8. The seven-frame run took 22 minutes at tt and 49 minutes at slow_cold, one thread each, beside other runs on the machine.

## Open in the benches

A reading of the change's benches found three things that are not changed yet, because each moves figures that the last CI run made:

- `bench/sampler.sp` (from before the modes) and `bench/mux_frame.inc` drive vcm from an ideal 1.5 V source, where the frame decks drive it through 50 Ohm. Both should take vcm through 50 Ohm.
- `bench/mux_frame.inc` repeats most of `bench/sampler.sp` (the phases, their level shifters, the comparator's load and the routes). One shared include should serve both decks.
- `bench/frames.sp` reads two frames at fixed times, and `bench/sequence.sp` reads any number of frames from the release time. The frames run could use the sequence deck with an input step, and in `bench/convert.py` the vcal frame of cal_conv and the lone channel conversions of the channels run could share one builder.

## Controller timing

The controller's OpenROAD flow (`flow/logic_flow.py`, 200 MHz, slow and fast corners, 5% derate) first read a setup slack of -0.27 ns at the slow corner. The falling-edge count ran through the count adder and the range checks into the result registers in half a cycle, and the cycle counter's compare fed the falling-edge counter in half a cycle too. Three flow configurations did not close it: flat synthesis gave -0.69 ns, wrapped arithmetic operators with the hierarchical netlist -0.27 ns, and 60% utilisation -0.42 ns. Hand-skewed register clocks reached +0.01 ns before routing but skewed the port paths by 0.6 ns and were not kept. The RTL now hands the falling-edge count to a rising-edge register at the edge that closes the window and sums it one cycle later, so the result is latched at the edge that starts cycle 3 of the next frame (6265 ns) instead of cycle 2. The opening cycle is decoded one edge ahead. The flow then reads 0 routing violations, +0.178 ns of setup slack and +0.068 ns of hold slack (`signoff sim signoff/lysramp.toml logic_flow`, 2026-12-24), in about 3 CPU-minutes.

## CI time

With the two modes (the sampler's vin1 and vcal gates, the controller's channel select and calibration, the rows mux_crosstalk, mux_kickback, mux_match, cal_offset, cal_conv and cal_logic, and two more faults), `.ci/run` on a clean clone with an empty HOME (2026-12-25, 8 cores) took 2267 s for `make check` and 37.8 minutes in all, with 225 busy CPU-minutes read from the machine's counters. One thread of the `make calibrate` run at slow_cold ran beside it for its first 22 minutes, about 20 of those CPU-minutes. All nine configurations ended SIGNOFF PASS: lysramp with 31 of 31 rows and 5 of 5 faults, and the eight leaves each with DRC 0, an LVS match and their rows met. lysramp's spec check took 1477 s and its faults 543 s, and the block configurations took 10 to 25 s each. This is over the 30 minutes that CI may take, and on a 2-core machine the run would take about 100 to 115 minutes.

The longest parts are the conversions and the offset bench. A conversion takes about 160 s of CPU alone at slow_hot (a scratch copy of conv3's deck, 2026-12-25), and conv3, conv5, cal_conv and power now hold 22 of them. The offset bench's 120 samples take about 22 s each (2 s for the comparator, 13 s for the sampler deck with its three paths, 7 s for the ramp). The fault ramp_source_no_idle_path is the longest fault at 542 s, because signoff runs the model bench at the four corners one after another for it (`-j 1`). Two cuts were measured and are not enough. Without the 5 ns step limit a conversion took 3% less CPU with the same count, because the clock's edges set the steps inside the frame and the 7 us warm-up costs little. A 4 ns step limit in the sampler deck cut it from 13 s to 7.6 s with the offset figures within 0.0003 mV, but it moved the tracking settle time that the datasheet gives by 1.9 ns, and it was not kept. Shortening the benches to 30 minutes is still open.

With vtoi, bias and level_up drawn and every leaf of the converter simulated from its merged extraction, `.ci/run` on a clean clone with an empty HOME (2026-12-25, 8 cores, alone on the machine) took 2116 s for `make check` and 35.3 minutes in all, with 211 busy CPU-minutes read from the machine's counters, over the 30 minutes that CI may take. All nine configurations ended SIGNOFF PASS (lysramp 25 of 25 rows and 3 of 3 faults, bias, comparator, level_down, level_up with its fault, ramp_core, ramp_source, sampler and vtoi). lysramp's spec check took 1464 s against 962 s in the run before. Timed alone on one thread (`signoff sim signoff/lysramp.toml conv1 --corner tt -j 1`, 2026-12-25), one trim search and conversion of 1.70 V took 221 s with every leaf extracted, 206 s with vtoi's schematic, 208 s with level_up's and 223 s with bias's, so the three extractions add about 13% to a conversion. The rest of the rise came with the machine's load: the same conversion took 292 s of user time while two other simulations ran beside it, so the CPU-minutes of a run depend on what else the machine is doing. The frame decks now start the clock at 7 us instead of 9 us, because the ramp mirrors are within 0.02% of their final currents by 5.9 us at slow_hot since the reference leg took vtoi's current directly (see Ramp noise). conv3 at slow_hot gave the same trim code, codes and counts with both starts (44, 516 and 989, counts 216, 1161 and 2106; `signoff sim signoff/lysramp.toml conv3 --corner slow_hot`, 2026-12-25).

With the comparator timed at cmp, the route loads in their own file, level_down drawn and the ramp's reference leg taking vtoi's current directly, `.ci/run` on a clean clone with an empty HOME (2026-12-25, 8 cores, alone on the machine) took 1340 s for `make check` and 22.4 minutes in all, with 140 busy CPU-minutes read from the machine's counters. All six configurations ended SIGNOFF PASS: lysramp with 28 of 28 rows and 4 of 4 faults, and the comparator, level_down, ramp_core, ramp_source and sampler each with DRC 0, an LVS match and their rows met. lysramp's spec check took 962 s and its faults 223 s. The five block configurations took 23 s (comparator), 10 s (level_down), 22 s (ramp_core, with its fault), 11 s (ramp_source) and 10 s (sampler) of checks. On a 2-core machine the 140 CPU-minutes take about 70 to 85 minutes, within CI's limit of 120.

With the sampler, the comparator and ramp_source drawn and all four drawn blocks simulated from their merged extractions, `.ci/run` on a clean clone with an empty HOME (2026-12-24, 8 cores, alone on the machine) took 1227 s for `make check` and 20.5 minutes in all, with 132 busy CPU-minutes read from the machine's counters; lysramp (26 of 26 rows, 4 of 4 faults) and the configurations of the comparator, ramp_core, ramp_source and sampler all ended SIGNOFF PASS. The spec check of lysramp took 909 s and its faults 177 s. On a 2-core machine the 132 CPU-minutes take about 66 to 80 minutes, within CI's limit of 120. The run before it, the same but for the faults' build, gave the same figures and stopped on the ramp_core configuration: its planted fault ramp_core_dropped_ties ran `make layout`, which then also built the merged extractions, and the extraction of the faulty layout failed LVS, so the build failed instead of the rule catching the fault. The merged extractions now have their own target, `make extracted`. The run before that, with the four blocks extracted finger by finger and every bench's conversions one after the other, took 2122 s for `make check` and about 222 busy CPU-minutes (see Simulating the drawn blocks).

With the model bench, the controller's testbench and its OpenROAD flow, `.ci/run` on a clean clone with an empty HOME (2026-12-24, 8 cores, alone on the machine) took 1941 s for `make check` and 32.8 minutes in all, with 133 busy CPU-minutes read from the machine's counters; lysramp and ramp_core both ended SIGNOFF PASS. The model bench takes about 1.5 minutes a corner, logic_flow about 3 CPU-minutes, and the fault run 186 s. On a 2-core machine that is about 70 to 80 minutes, within CI's limit of 120. Before the model, `.ci/run` (2026-12-24, 8 cores, alone on the machine) took 1831 s for `make check` and 30.5 minutes in all, with 120 CPU-minutes of user time; both configurations ran, lysramp ending SIGNOFF OPEN and ramp_core SIGNOFF PASS. conv5 took 1070 s, each conv3 corner 635 s to 748 s, and one offset sample 18 s to 31 s (23 s on average), counted from the times of each run folder's files. The extracted ramp_core has 136 instances, one for each transistor finger and each MIM unit, against 38 in the schematic, which made a conversion about 27% slower (5 min 41 s against 4 min 29 s at tt when it was first extracted), and the frame decks' later reset release (7 us) adds about 3 us of quiet warm-up to each. The last run (same day, after the frame readout was shared between the conversion and frames decks, with one core running the frames bench at tt beside it) took 2081 s and 133 CPU-minutes and gave the same table of figures. The first run of the day (with `make frames` sharing two cores) took 35 minutes and 130 CPU-minutes and failed on the start-up bench at fast_cold (see Whole converter). The previous clean-clone run on the schematic ramp_core (2026-12-23) took 1283 s and 88 CPU-minutes. On a 2-core machine the 120 CPU-minutes take about 60 to 75 minutes, within CI's limit of 120.

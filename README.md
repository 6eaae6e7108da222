# tayra-front

tayra-front is a 2.4 GHz low-noise amplifier, hard IP for a duty-cycled short-range radio on IHP
SG13G2. It is an inductively degenerated cascode of sg13_lv devices at 1.2 V, and it drives the
gate of the receiver's mixer pair through a source follower. The input uses power-constrained
simultaneous noise and input matching (PCSNIM). An added gate-source capacitor Cp lowers the gate
coil Lg at a fixed 2 mA in M1, and with it the coil loss that dominates the noise figure of an
on-chip matched LNA at low current. The method follows "Low-Noise Amplifier Design Optimization
With On-Chip Inductors at a Fixed Current" (section 6.2.1 C). On this kit at 2 mA, g1 already
carries about 0.2 pF of other load (M1's Miller capacitance, the idle wake leg, wiring), which does
Cp's job, so the width and Cp sweep finds no benefit from Cp itself. Cp stays at 75 fF, with Lg + Ls
at 7.46 nH within the 7.5 nH budget (see Model below).

The IP is delivered as one hard macro, lna_macro (1179.38 x 693.91 um): the three drawn blocks,
the three drawn coils and every wire between them and the pins on its north edge, with a LEF
abstract for the SoC. The sign-off of record keeps the specification's lumped coils, and the
macro has its own sign-off on its extraction (see The macro).

The amplifier powers down with en low and wakes within 250 ns. During the host's wake pulse a
replica of the bias diode, 16 times its size and fed 16 times the reference current, drives the
input gate straight to its operating point around the bias resistor Rb.

## Block diagram

```
            vdd ──┬────────────────┬────────────────────┐
                  Ld (coil)      lna_load: Cd ∥ Rq      │
                  │                │                    │
rfin ─ Lg ─ g_in ─[Cdc]─ g1 ─ M1 ─ M2 ─ d2 ──────────── lna_buffer: M3 follower,
(coil)                   │  Cp │   (vc)                 M4 sink ─[Cc]─ rfout ─ mixer_pair
                  Rb ────┘     s1 ─ Ls (coil) ─ vss
iref ─ MBK on MB (M1 = 40 x MB, MBK = M2 / 40) ── VB ── Rb, M4's gate
vc ─ stack MV2 on MV1 from a PMOS copy of iref, 8 x more during wake
wake ─ replica leg (16 x MB at g1, PMOS mirror)     en ─ power-down pulls on g1, VB and vc
lowgain ─ driver ─ switch closing Rlow and Clow from d2 to vss (lna_load), biased from en

lna_macro: all of the above as one drawn cell, the coils as coil_lg, coil_ls and coil_ld,
lna_load_drawn as the load, Ls returning on a vss strap to the vss pin, every pin on the north edge
```

| Block | File | Contents |
|---|---|---|
| lna_core | design/lna_core.spice, layout/lna_core.tcl | M1 (320/0.13 um), M2 cascode, Cp 0.075 pF, Cdc 6 pF, wide-swing cascode mirror (MB, MBK) and the vc stack, Rb 7.5 kohm (rhigh), wake replica leg, power-down switches, en and wake inverters with an antenna diode on each pin, decaps; drawn, 164 x 89 um |
| lna_load | design/lna_load.spice, layout/lna_load.tcl | Cd (cap_cmim, 13.7 um square) and Rq (rppd, 785 ohm), loaded Q 3.27 at tt; the low-gain branch of Rlow (rppd, 77 ohm), a 3 pF MIM and an NMOS switch at vss, with its two-inverter driver from lowgain (antenna diode on the pin) and a 2 x 65 kohm bias divider from en; drawn, 50 x 67 um |
| lna_buffer | design/lna_buffer.spice, layout/lna_buffer.tcl | M3 follower, M4 sink (1.46 mA), Rf and Cf at M4's gate, Cc 1 pF to rfout; drawn, 62 x 42 um |
| mixer_pair | design/mixer_pair.spice | the next stage's input pair as a load, on its own supply |
| coil | design/coil.spice | Lg 5.51 nH, Ls 1.95 nH and Ld 6 nH, each with 2 ohm/nH (Q 7.5 at 2.4 GHz) |
| lna | design/lna.spice, design/lna_leads.spice | top level with the three coils and the estimated leads between them and the blocks |
| coil_lg, coil_ls, coil_ld | design/coil_lg.spice (and ls, ld), layout/coils.py, design/inductor2.spice | Lg, Ls and Ld drawn as the kit's octagonal spiral, with a model from their geometry (see Drawn coils) |
| lna_load_drawn | design/lna_load_drawn.spice, layout/lna_load.tcl | lna_load sized on the drawn coils and the macro: Cd 13.4 um square, Rq 4 um and Rlow 1.3 um long (rppd, about 555 and 68 ohm at tt from the kit's sheet resistance); drawn, 50 x 67 um |
| wire | design/wire.spice | a top-level TopMetal2 lead as a pi (series R and L, C to vss), with the lengths in doc/floorplan.md, used by design/lna_leads.spice |
| lna_macro | design/lna_macro.spice, layout/placement.py, layout/lna_macro.py | the hard macro: lna_core, lna_load_drawn, lna_buffer, coil_lg, coil_ls and coil_ld with every wire between them and the pins; drawn, 1179.38 x 693.91 um |

M1's drain current is held at 2.0 mA by a wide-swing cascode mirror. MBK, a copy of M2 at 1/40,
sits on the diode MB, so MB sees M1's Vds at every corner, and vc comes from a small stack one
Vgs(M2) above a low-density diode. vc settles within the wake pulse and is pulled to vss in
power-down.

## Pins

The macro's pins all lie on its north edge (y = 691.91 to 693.91 um from the boundary's lower
left), as build/lef/lna_macro.lef gives them.

| Pin | Function | Metal | Centre x (um) | Width (um) |
|---|---|---|---|---|
| rfin | RF input from a 50 ohm antenna side, DC-blocked inside; matched to 50 ohm against vss | TopMetal2 | 354.64 | 10 |
| rfout | AC-coupled output to the mixer gate | TopMetal2 | 765.67 | 5 |
| en | enable, high = on, CMOS levels from the host's sequencer | Metal3 | 647.92 | 0.5 |
| wake | pulse that rises with en, 50 ns nominal, 30 to 100 ns accepted | Metal3 | 645.92 | 0.5 |
| iref | 50 uA reference current into the bias diode, shunted to vss in power-down | Metal5 | 555.47 | 0.6 |
| lowgain | 1 = low-gain mode, 0 = the specification's mode; CMOS levels from the host's gain control, static, may change while enabled, in power-down and with en | Metal5 | 713.17 | 0.6 |
| vdd | 1.08 to 1.32 V supply, decoupled to vss on the die beside the macro; the macro has no decoupling of its own | TopMetal1 | 798.17 | 5 |
| vss | ground, and the input's return: Ls's strap ends here | TopMetal2 | 588.18 | 20 |

## Results

The figures below come from one `make signoff`, the sign-off part of `make check`: `signoff run
signoff/lna.toml` with the three drawn blocks extracted (lna_core, lna_load and lna_buffer from
their layouts, capacitance only; the core's and the buffer's identical fingers merged, see Layout)
and the mixer pair, the next stage's input, as a schematic, and the last two rows from `signoff run
signoff/lna_load.toml` and `signoff run signoff/lna_buffer.toml` on each block alone. The coils are
the specification's lumped models, and the leads between the blocks and the coils are estimates from
the floorplan sketch (design/lna_leads.spice, doc/floorplan.md), not the drawn macro's.
The row model_nf compares the two-port model with the model bench's own transistor run in the same
sign-off run. The rows tank_f0, iip3, p1db, load_f0 and buffer_loss and the rows named 'Low gain'
are the project's own, beyond the specification's table; the low-gain rows run at lowgain = 1 (see
Gain modes), every other row at lowgain = 0, the specification's mode.

<!-- results table: generated by lna/datasheet.py -->

| Row | Limit | tt | Worst (where) | Source |
|---|---|---|---|---|
| Noise figure at 2.44 GHz | at most 4 dB | 2.66 dB | 3.12 dB (ss_hot) | extracted |
| Gain, rfin to mixer gate, 2.44 GHz | at least 14 dB | 19.27 dB | 18.82 dB (ff_hot) | extracted |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -23.57 dB | -22.86 dB (ss_cold) | extracted |
| Rollett K, 0.1 to 10 GHz | at least 1 | 14.46 | 13.44 (ff_cold) | extracted |
| mu, 0.1 to 10 GHz | at least 1 | 1.025 | 1.018 (ss_cold) | extracted |
| Wake, gain within 1 dB after enable | at most 250 ns | 52.0 ns | 55.2 ns (ss_cold) | extracted |
| Wake with a 100 ns pulse, 20 mismatch samples | at most 250 ns | not run | 104.4 ns (ss_cold wake_pulse=100n sample 3) | extracted |
| Transient gain of a 2.44 GHz tone | at least 14 dB | 19.16 dB | 18.70 dB (ss_hot) | extracted |
| Transient gain of a 2.44 GHz tone, tt alone | at least 14 dB | 19.16 dB | 19.16 dB (tt) | extracted |
| Supply power | at most 8 mW | 4.34 mW | 4.34 mW (tt) | extracted |
| Power-down current, bench bias off | at most 5 uA | not run | 0.75 uA (ff_hot) | extracted |
| Gain, 20 mismatch samples | at least 14 dB | 19.05 to 19.57 dB | 19.05 dB (tt sample 16) | extracted |
| Noise figure, 20 mismatch samples | at most 4 dB | 2.55 to 2.75 dB | 2.75 dB (tt sample 16) | extracted |
| Model NF against transistors | at most 0.4 dB | 0.04 dB | 0.05 dB (ss_hot) | model |
| Stretch: NF at tt | at most 3 dB | 2.66 dB | 2.66 dB (tt) | extracted |
| Stretch: NF benefit of Cp (model) | at least 0.3 dB | -0.01 dB | -0.01 dB (tt) | model |
| Drain tank centre frequency | at least 2.3912 and at most 2.4888 GHz | 2.441 GHz | 2.441 GHz (tt) | extracted |
| IIP3, tones at 2.440 and 2.450 GHz | at least -10 dBm | -0.6 dBm | -6.9 dBm (ss_cold) | extracted |
| Input 1 dB compression, 2.44 GHz | at least -20 dBm | -15.8 dBm | -18.3 dBm (ss_cold) | extracted |
| Low gain: gain step, 2.44 GHz | at least 10 and at most 14 dB | 12.21 dB | 12.96 dB (ff_cold) | extracted |
| Low gain: settling after a lowgain edge | at most 50 ns | 2.5 ns | 2.6 ns (ff_cold) | extracted |
| Low gain: noise figure | at most 8 dB | 4.98 dB | 5.80 dB (ff_hot lowgain=1) | extracted |
| Low gain: S11 | at most -8 dB | -18.64 dB | -17.81 dB (ff_hot lowgain=1) | extracted |
| Low gain: Rollett K | at least 1 | 217.6 | 194.4 (ss_cold lowgain=1) | extracted |
| Low gain: mu | at least 1 | 1.025 | 1.018 (ss_cold lowgain=1) | extracted |
| Low gain: input 1 dB compression | at least -12 dBm | -5.3 dBm | -7.8 dBm (ss_cold lowgain=1) | extracted |
| Low gain: IIP3 | at least -5 dBm | 3.8 dBm | -0.4 dBm (ss_cold lowgain=1) | extracted |
| Low gain: wake | at most 250 ns | not run | 51.9 ns (ss_cold lowgain=1) | extracted |
| lna_load alone: resonance with an ideal 6 nH | at least 3.399 and at most 3.468 GHz | 3.433 GHz | 3.433 GHz (tt) | extracted |
| lna_buffer alone: loss from d2 into the mixer gate, 2.44 GHz | at most 3 dB | 2.73 dB | 2.84 dB (ff_hot) | extracted |

<!-- end of results table -->

The macro lna_macro, the IP as drawn (The macro in doc/datasheet.md), has rows of its own from
`signoff run signoff/lna_macro.toml` in the same `make signoff`, extracted: the blocks' extractions,
the drawn coils' models with the R and L of the drawn leads on their paths, the other leads' R and
Magic's capacitance of the top cell's wiring (layout/macro_netlist.py). The same run also checks the
macro's DRC, LVS, extraction and LEF abstract.

<!-- macro results table: generated by lna/datasheet.py -->

| Row | Limit | tt | Worst (where) | Source |
|---|---|---|---|---|
| Noise figure at 2.44 GHz | at most 4 dB | 2.69 dB | 3.66 dB (ss_hot) | extracted |
| Gain, rfin to mixer gate, 2.44 GHz | at least 14 dB | 18.24 dB | 16.31 dB (ss_hot) | extracted |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -27.60 dB | -24.66 dB (ff_cold) | extracted |
| Rollett K, 0.1 to 10 GHz | at least 1 | 17.7 | 13.05 (ff_cold) | extracted |
| mu, 0.1 to 10 GHz | at least 1 | 1.025 | 1.018 (ss_cold) | extracted |
| Wake, gain within 1 dB after enable | at most 250 ns | 51.9 ns | 52.0 ns (ff_cold) | extracted |
| Supply power | at most 8 mW | 4.52 mW | 4.52 mW (tt) | extracted |
| Drain tank centre frequency | at least 2.3912 and at most 2.4888 GHz | 2.440 GHz | 2.440 GHz (tt) | extracted |
| Low gain: gain step, 2.44 GHz | at least 10 and at most 14 dB | 12.11 dB | 10.57 dB (ss_hot) | extracted |
| Low gain: input 1 dB compression | at least -12 dBm | -3.9 dBm | -6.4 dBm (ss_cold lowgain=1) | extracted |

<!-- end of macro results table -->

The project's own row core_bias, from `signoff run signoff/lna_core.toml` on the extracted core
with its coils, holds M1's drain current between 1.8 and 2.2 mA: 1.99 mA at tt, 1.92 to 2.05 mA
over the corners. The same run passes the kit's DRC, LVS and extraction.

Rollett K is taken from scikit-rf's `Network.stability`. The minimum of mu lies at 0.1 GHz, where
the output is AC-coupled through Cc and the amplifier is nearly unilateral, so mu there is
1/|S22| of that output and not a sign of a loop.

The wake bench also prints the time after enable at which the mixer gate's DC level, taken as a
mean over whole tone periods, is within 10 mV of its final value (t_dc_ns): 38.9 ns at tt and
65.0 ns at ss_cold, its worst corner, in the same run.

The datasheet sets the macro's NF, gain and S11 beside the sign-off of record's at every corner
(Drawn coils), and gives the macro's pins from its LEF abstract and its drawn leads against the
estimates (The macro).

What is still open stands in signoff/pending, which CI prints. The design review and its runs are
in doc/design_review.rst, the failures met on the way in doc/design_failures.md, and the
datasheet with its plots in doc/datasheet.md.

## Gain modes

The pin lowgain selects a gain step for strong inputs: the high-gain amplifier compresses at -18.4
dBm at ss_cold (row p1db in the sign-off run, extracted), while a radio of this class can see about
-10 dBm at its antenna. In low gain a switch in lna_load closes a branch of Rlow (rppd, 77 ohm at tt
from the kit's sheet resistance), a 3 pF MIM and the switch itself (an sg13_lv NMOS of 40/0.13 um,
16 ohm at tt and 22 ohm at ss_hot in a scratch operating-point deck, schematic; sized at ss_hot)
from d2 to vss, which takes the drain tank's Rp of 313 ohm at tt (tank bench in the sign-off run,
extracted) to about a quarter. The input stage, its bias and vc are not touched, so the input match,
the wake and the power-down current stay as they are. While the switch is off, the node between the
MIM and the switch sits at half the supply through a divider of two 65 kohm rhigh resistors from en,
so that d2's swing turns on neither the switch's channel nor its junction, and the divider draws
nothing in power-down.

Every row of the specification runs at lowgain = 0, each deck's default, driven through a kit
buffer like en and wake. The project's own low-gain rows in the results table above (gain step,
its settling, and NF, S11, K, mu, P1dB, IIP3 and wake in low gain) run at lowgain = 1 from the same
benches, at every corner but wake_low, which runs at ss_cold; benches/gain_step.sp switches
lowgain up and down once with a 1 mV 2.44 GHz tone at the input and times the gain into a 1 dB band
around its new value after each edge. The table below gives both modes at every corner from the
last `make` run (extracted), written by `make datasheet`.

<!-- gain modes table: generated by lna/datasheet.py -->

| Corner | Gain, high / low | Step | NF, high / low | S11, high / low | P1dB, high / low | IIP3, high / low | Settling, to low / to high |
|---|---|---|---|---|---|---|---|
| tt | 19.27 / 6.96 dB | 12.21 dB | 2.66 / 4.98 dB | -23.6 / -18.6 dB | -15.8 / -5.3 dBm | -0.6 / 3.8 dBm | 2.5 / 2.1 ns |
| ff_cold | 19.57 / 6.58 dB | 12.96 dB | 2.12 / 4.25 dB | -23.8 / -18.1 dB | -15.4 / -4.7 dBm | -1.5 / 2.5 dBm | 2.6 / 2.2 ns |
| ff_hot | 18.82 / 6.18 dB | 12.60 dB | 3.11 / 5.80 dB | -25.3 / -17.8 dB | -14.4 / -4.9 dBm | 4.7 / 4.6 dBm | 2.6 / 2.2 ns |
| ss_cold | 20.09 / 8.20 dB | 11.72 dB | 2.07 / 3.79 dB | -22.9 / -19.2 dB | -18.3 / -7.8 dBm | -6.9 / -0.4 dBm | 2.5 / 2.5 ns |
| ss_hot | 18.87 / 7.54 dB | 11.16 dB | 3.12 / 5.45 dB | -24.1 / -19.6 dB | -16.5 / -6.6 dBm | -3.3 / 2.6 dBm | 2.5 / 2.5 ns |

<!-- end of gain modes table -->

![gain modes](doc/gain_modes.png)

In low gain the tank, the buffer and the mixer pair count more against the smaller gain ahead of
them, so the NF rises, and P1dB moves up by nearly the whole step, because the follower's swing sets
it in high gain. IIP3 rises by less, since M1's own third-order products do not fall with the step
(DR26 in doc/design_review.rst).

## Model

lna/model.py is a two-port model of the LNA at 2.44 GHz, solved by nodal analysis with every
noise source as a current. M1 is its Y-matrix (bulk as reference) and its gate and drain noise
currents with their correlation, each fitted per micron as a cubic in ln(current density) from
runs of M1 alone at 40 and 80 fingers (benches/model/device.sp), in the form that the run's
netlist draws it. The input network is written out: the 50 ohm source at 290 K, Lg and Ls with
2 ohm/nH at the corner's temperature, Cdc and Cp from a run of the two capacitors, and the
extracted wiring among g_in, g1, s1 and d1 read from the netlist. The rest comes from one block
run of the extracted core with its Ls, tank, buffer and mixer gate (benches/model/core.sp),
driven at g_in and with a test current into d2: the rest of g1 (Rb, the idle wake leg, the
power-down pull, wiring) by KCL, the cascode as a two-port between d1 and d2, the output stage as
a gain, and each group of noise sources as a current or voltage where it enters.

The model leaves out the top level's leads (design/lna_leads.spice): its block run drives the core
at g_in with the coils straight on its pins, while its transistor reference is the whole top level
with the leads, so row model_nf holds what the leads add (0.03 dB at tt and 0.05 dB at ss_hot, its
worst, in the sign-off run).

The model bench (`command` bench model, lna/model_bench.py) makes these runs at each corner,
runs its own whole-LNA transistor reference (benches/model/reference.sp) and prints the
difference in NF (nf_error_db, row model_nf), and sweeps M1's width (20 to 150 fingers) and Cp
(0 to 0.8 pF) at M1's current with Lg and Ls matched at each point within the 7.5 nH coil budget,
with and without Cp and the same load on g1 in both arms (cp_benefit_db, the best NF without Cp
less the best with it). Cp buys nothing on this kit at 2 mA: the 0.2 pF that g1 already carries
does what Cp does in the method's derivation. The stretch row cp_benefit stays unmet with its
best figure, and Cp stays in the design at 75 fF with Lg + Ls at 7.46 nH. At the drawn width the
sweep's exact match (Re Zin of 50 ohm) needs 7.70 nH at 75 fF and fits the budget from 0.175 pF, while
the built coils leave the model's S11 at -33.1 dB at tt (`make optima` after the last `make`,
extracted); `make optima` checks the sweep's optima on transistors. The figures are in the
datasheet and in DR14 and DR17 to DR19 of the design review.

The posts read ngspice's ASCII raw files with the project's reader in lna/post.py, not with
spicelib's RawRead. In a noise run ngspice gives both flicker generators of every PSP transistor
the same name, and spicelib, which keys its traces by name, returned 342 of the 5919 vectors of
the noise bench's file with their namesake's data, without a warning. It also took a file cut
inside its last number, extra points and a second plot without complaint. The posts do not read
those generators, but a sign-off figure should not rest on a reader that swaps columns silently.
lna/corners.py picks the worst value of each row over the corners of a run's spec/values.csv,
with its corner and its source, for the datasheet.

## Layout

![lna_core](doc/lna_core_layout.png)

layout/lna_core.tcl draws the core on the kit's device generators in Magic and writes
build/layout/lna_core.gds, which `make` builds before the sign-off runs; layout/fix_gds.py adds
the rhigh layers that Magic leaves out. M1 and MB are interdigitated in common centroid (dummy,
20 M1 fingers, MB, 40 M1 fingers, MB, 20 M1 fingers, dummy), with MBK and the wake leg's MBc and
MR in the same row and orientation. The pins en and wake reach only gates, so each has a kit
antenna diode (dpantenna, 0.45 um square) left of the en and wake inverters' PMOS, in the PMOS
row's n-well stretched out to them, with the diode's n-tap ring on the row's vdd tap in Metal1 and
its anode taken down to the pin's Metal4 track in Metal3. The diode is the kit's P+ one in an
n-well, because the N+ dantenna's model stalls ngspice on the pins' edges (DR34 in
doc/design_review.rst). The picture above is made from the GDS by layout/plot_layout.py (`make
layout-plot`).

![lna_load](doc/lna_load_layout.png) ![lna_buffer](doc/lna_buffer_layout.png)

layout/lna_load.tcl and layout/lna_buffer.tcl draw the load and the buffer the same way, from the
drawing primitives in layout/common.tcl (rectangles, wires with their net check, via stacks, taps,
device straps and MIM landings) that the three scripts source. In the load, Cd's top plate is on
d2 and Rq stands beside it with its d2 head on one short TopMetal1 bar. Rlow stands beside Rq with
its d2 head joined to Rq's on Metal4, and its other head lands on the top plate of the branch's
3 pF MIM, which fills the lower part of the cell. The switch and the two inverters of its driver sit in one row over a
channel of Metal4 tracks (lowgain, lg_b, gsw), with the switch's drain taken up to Metal5 and
onto the MIM's bottom plate, and the bias divider stands at the MIM's right edge. lowgain's
antenna diode (dpantenna, 0.45 um square, as in the core) sits under the lowgain pin below the
channel, its anode on the pin's drop and its ring tied in Metal1 to the vdd column beside it. The same script
draws lna_load_drawn with its own Cd, Rq and Rlow. That cell's Cd grows about its right edge
and centre and its vss pad stays level with the first cut's Rq, so its pins stay where the first
cut (Cd 13.5 um, Rq 5.8 um) put them. In the buffer, M3 and M4 share one row over a substrate tap row, Rf and Cf hold
M4's gate, and Cc's bottom plate sits on the follower's source. Each block has its own
configuration of kind analog (signoff/lna_load.toml, signoff/lna_buffer.toml) with DRC, LVS,
extraction and one row on the block alone: the load's resonance with an ideal 6 nH (within 1% of
the drawn design's 3.433 GHz at tt, with the low-gain branch off) and the buffer's loss from d2 into the mixer pair (at most
3.0 dB at every corner).

Magic writes each 4 um finger as its own transistor, 327 in the core and 84 in the buffer, and
evaluating them was nearly all of a transient's time: on 4 ns of the iip3 deck at tt (the deck
of a sign-off run folder, extracted, run again with `ngspice -b` and `rusage all`), ngspice
put 4.0 s of 5.9 s of analysis into loading the matrix and 0.08 s into solving it.
layout/pex.py (`make pex`, after `signoff extract` of each block) writes the netlists that
signoff/lna.toml gives as `extracted`: Magic's extraction with each set of identical parallel
fingers as one instance with m, 43 in the core and 4 in the buffer. Fingers merge when they have
the same gate, bulk, size and nets, with the same areas and perimeters on the same net; a finger
written source first is turned round, since PSP and the kit's junction parameters are symmetric
in drain and source (swjunasym = 0). Capacitors and resistors stay as Magic wrote them, and the
sign-off's own LVS and extraction checks judge the merged netlists against the schematic and
Magic's capacitance. On the same 4 ns the merged netlist ran 8 times faster with every saved node
within 1 nV of Magic's own, and tests/test_pex.py runs six kit fingers both ways and requires
the same waveforms within 10 nV. The kit scales mismatch with m (sqrt(m*l*w)), so a mismatch
sample draws one offset for a merged group where Magic's netlist drew one a finger: the same
spread, other samples.

layout/kitrules.py measures two kit rules that the sign-off deck does not hold on this layout:
LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the spacing
beside wide lines on Metal1 to Metal5 and TopMetal2. It prints the count of each, fails on any,
and runs in `make check` (`make kitrules`); tests/test_kitrules.py runs it on small GDS cases
written by tests/cases/kitrule_cases.py. On each drawn block, lna_load_drawn and the three coils
both counts are 0 (`make kitrules` in the CI run below). The kit's run_drc.py, run flat and deep on those cases, flagged a wide Metal3 line beside a narrow one but passed the
cases with two wide lines too close together (Metal1, Metal2 and the 0.6 um plates), so for wide
lines side by side the script is the only check.

### Antennas

The sign-off deck does not run the kit's antenna rules, so layout/antenna.py does (`make
antenna`, part of `make check`). It runs the kit's run_drc.py with `--antenna_only` on one thread
and in flat mode into build/antenna/CELL/, reads the report database and prints the count of
each rule's violations and the place of each one. In deep mode the kit's deck reports a
violation in a subcell once, at the first placement only, so flat mode is needed for a true
count. The script fails on any violation that is not listed, and fails to run (exit 2) on a
missing, unreadable or foreign report, on a report that lacks any of the 31 antenna rules, and on
a deck whose exit status disagrees with its report (the runner exits 1 on violations, 0
without).

A violation is listed by a row of signoff/pending whose key names the cell, the rule and the
centre of the marker (the gate) in the cell's um, as the script prints it, for example

```
antenna-lna_macro-Ant.b_Metal4@512.300,88.125    reason
```

A row that lists no violation fails the run, so it has to go once the layout is fixed. Note that
the kit's Ant.b and Ant.e rules are cumulative, so one gate with too much Metal1 is flagged once
for each level from Metal1 to TopMetal2 and needs seven rows. tests/test_antenna.py reads the
deck's reports on small cases (tests/cases/antenna_cases.py) through a stand-in for the runner,
and runs the kit's deck itself on one gate with 100 um of Metal1 and no diode.

On lna_core, lna_load_drawn, lna_buffer and lna_macro the deck finds nothing (`make antenna`),
in 2.3 to 3.5 s each (the deck's own run time, one thread), so the run time follows the number of
shapes and not the area. On the macro it first found Ant.e at the core's two dummies, whose gates
were on vss and so on Ls's spiral (doc/design_failures.md); they are now tied to themselves. Without a diode, en in lna_core carried 46 um2 of
metal on 0.39 um2 of gate, a cumulative ratio of 118 against Ant.b's 200, so a lead of more than
about 32 um2 would have broken the rule (scratch run on the GDS of `make layout`, layout only).
en, wake and lowgain now carry a dpantenna each, and a net with more than 0.16 um2 of diode is
held to Ant.e's ratio of 20,000 instead. On a scratch copy of lna_core with 100 um2 of Metal4 added
to en, `layout/antenna.py` passes, and flags en's two gates from Ant.b_Metal4 on with the diode
taken out (layout, DR34).

### LEF abstract

layout/lef.py writes build/lef/CELL.lef from build/layout/CELL.gds through `$PYTHON_EXE`'s klayout
module (`make lef`, for the cells in LEF_CELLS). The pins are the ports of the subcircuit CELL in
design/CELL.spice, each labelled on its metal in the top cell (text on datatype 25). A pin's shape
is the pin shape (datatype 2) under its label, where there is one, and else the whole metal piece
under the label less any coil keep-out (27/0). The DIRECTION and USE of each pin come from a table
in the script, and a port missing from it stops the script. The size is the bounding box of the
top cell's boundary (189/0 or 189/4), or the cell's extent without one. Every routing metal,
Metal1 to TopMetal2, is obstructed over the whole cell except for a space of the layer's minimum
spacing around each pin, and any drawn metal in that space is obstructed too, so the SoC's router
stays off the blocks, the spirals and their keep-outs.

ANTENNAGATEAREA and ANTENNADIFFAREA are written on every pin: the gate area and the diffusion area
(source, drain, taps and diodes) that the pin's net reaches inside the cell. The net is traced as
the kit's LVS deck traces it, so poly and metal resistors and the coils' spirals cut it. That
gives the smaller figure on both counts, which is the safe side for the router's ratios.

The macro's abstract (`make lef`, build/lef/lna_macro.lef) gives these figures, from the GDS of
`make macro` (layout):

| Pin | Gate area | Diffusion area | Where it goes |
|---|---|---|---|
| rfin | 0 | 0 | Lg, then Cdc's bottom plate |
| rfout | 0 | 0 | Cc's top plate |
| en | 0.39 um2 | 0.20 um2 | the core's en inverter and its dpantenna; the load's divider through rhigh |
| wake | 15.60 um2 | 0.20 um2 | the wake inverter, the replica leg's switches, the mirror pull-up, its dpantenna |
| lowgain | 0.39 um2 | 0.20 um2 | the load's first driver inverter and its dpantenna |
| iref | 6.19 um2 | 1.74 um2 | the gates of MB, MVN and MBc, the drains of MBK and the power-down pull; the buffer's M4 gate lies behind rhigh and does not count |
| vdd | 0 | 137.97 um2 | sources, n-taps and the diodes' wells |
| vss | 0 | 328.68 um2 | sources and p-taps |

Every gate area agrees with the schematic's W x L, and the diffusion areas of s1, d2 and iref in
lna_core agree with the source and drain areas of Magic's extraction. Magic's own `lef write
-hide` was tried first: it gave the same 0.39 um2 on lowgain, but wrote no diffusion area and no
antenna figures on power pins, put pins that sit on a via on both metals, and obstructed each
metal only over the extent of its own shapes, which leaves a coil's hole and its keep-out open
where the spiral has no metal.

signoff's lef check passes on the macro's abstract (size, pins on their own nets' metal, every
piece of metal under a PIN or OBS) in signoff/lna_macro.toml. Each pin is a pin shape on datatype
2 at the north edge, so the pin is its landing and not the whole lead behind it.
tests/test_lef.py writes the abstract of a small case (tests/cases/lef_cases.py) with a gate
behind a poly resistor.

## Drawn coils

The sign-off of record keeps the specification's lumped coils. Lg, Ls and Ld are also drawn, each
as one cell from the kit's KLayout PCell inductor2 (an octagonal spiral on TopMetal2 with
TopMetal1 crossunders), by layout/coils.py through `$PYTHON_EXE`'s klayout module. Lg and Ld
have four turns of 10 um around holes of 178 and 186 um, Ls two turns of 20 um around 245 um, all
at 5.01 um spacing, because the PCell's 45-degree edges come out 4 nm closer than its s and turns
wider than 5 um need 5 um (TM2.bR, which layout/kitrules.py measures on every coil). Each
keep-out stays under the 400 um that GFil.i allows. Ports LA and LB are TopMetal2 landings below
the spiral, and a substrate tie labelled vss carries the oxide and substrate branches.

The kit has no inductor model and Magic extracts no inductor, so `make coils` writes a model of
each coil from its GDS. layout/coil_model.py reads the spiral's polygons, lna/coil_path.py turns
them into one current path from LA to LB, and lna/coil_inductance.py sums the partial self and
mutual inductances of its straight segments (closed forms for parallel and meeting filaments,
Gauss-Legendre elsewhere) and compares the sum with the current-sheet expression for an octagonal
spiral from "Simple Accurate Expressions for Planar Spiral Inductances" (the three coils lie 3.7 to
4.2% under it in the models that `make coils` wrote for the last sign-off run, and
tests/test_coil.py holds them within 5%). The series resistance (lna/coil_loss.py) comes from
squares at the kit's sheet resistances and the skin effect in the metal's thickness (SG13G2 Process
Specification, sections 2.13 and 2.16), as a two-section R-L ladder (design/inductor2.spice) whose
resistors follow the corner's sheet resistance and the temperature, so it is noisy at the circuit
temperature. The crossunder capacitance comes from their overlap (section 2.17), the oxide
capacitance from Magic's extraction of the coil alone (layout/coil_extract.tcl), split half to each
port, and the substrate under each half is a disc with its spreading resistance and capacitance at
50 ohm cm. lna/coil_netlist.py writes the netlist and reads it back for the datasheet. Every coil
figure is an estimate of this model: no EM solver is on the machine.

signoff/coils.toml (kind analog) signs off the three coil cells: DRC, LVS (the kit's KLayout deck
extracts inductor2 as a device with the PCell's parameters), the extraction check on the model
netlists that `make coils` writes to build/coils/, and rows of L within 3% of its value at tt and Q
at least 7.5 at 2.44 GHz at every corner. A coil drawn and netlisted with one turn fewer fails row
l_lg, and one drawn with a turn fewer than its schematic fails LVS.

The amplifier runs on the drawn coils in the macro (see The macro). Ls was set for the input match
by a sweep of its diameter. The drawn Ld's Q runs from 7.7 at ss_hot to 16.7 at ff_cold (coil
bench, model), where the lumped coil keeps 7.5, so lna_load_drawn has a shorter Rq that sets most
of the tank's Rp, and Rp then follows rppd like Rlow does (DR31 in doc/design_review.rst). The
datasheet (Drawn coils) has the coils' L, R and Q at every corner, L and Q from 1 to 5 GHz, and the
macro's NF, gain and S11 beside the sign-off of record.

## The macro

lna_macro is the IP as the SoC takes it. layout/placement.py holds one table of where each block
and coil goes and of every bar, via stack and pin, and layout/lna_macro.py (`make macro`, through
`$PYTHON_EXE`'s klayout module) draws it into build/layout/lna_macro.gds. There is no router: the
table lists each bar. The RF leads are TopMetal2, Ls returns on a 20 um TopMetal2 vss strap to
the vss pin with the core's tap ring tied to it (DR30), vdd runs on TopMetal1, and iref and the
controls on Metal3 and Metal5, crossing the drain leads only at right angles. The coils' keep-outs
hold nothing but their own leads. doc/floorplan.md describes the layout as drawn, with its
placement, pins and leads.

![lna_macro](doc/lna_macro_layout.png)

Magic sees each spiral as one conductor, so the netlist that is simulated is the project's own
(layout/macro_netlist.py, build/pex/lna_macro.spice). It keeps the schematic's hierarchy: each
block as its own extraction, each coil as its model with the R and L of the leads on its path
folded into its inductor2 instance, the drain and rfout leads as resistors, and Magic's
capacitance of the top cell's own wiring. It leaves out the leads' mutual inductance to the coils,
their skin effect above DC, and the inductance of the four leads on no coil's path (291 pH
together as drawn). A run with and without that inductance on the sign-off of record's top level
moved NF by under 0.005 dB and gain by under 0.04 dB (doc/floorplan.md).

signoff/lna_macro.toml (kind analog, one cell) signs it off: the kit's DRC, LVS (the kit's KLayout
LVS on the GDS, which knows inductor2, and netgen on the project's netlist), the extraction check,
the LEF abstract (build/lef/lna_macro.lef, written by layout/lef.py), and the rows in the macro
results table above at every corner. The mixer pair and the kit buffers of the benches stay
schematics around it. The benches are the sign-off of record's rigs (benches/*_rig.inc) around
the macro, and the tank's test current goes into d2 inside the macro. A layout fault, the s1 lead
drawn from Ls's vss port (tests/cases/s1_lead_on_ls_vss.patch), shorts s1 to vss and fails LVS.

## Running it

The project needs the `signoff` command on PATH (the project's sign-off, installed on the
machine), ngspice 45, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, and in
`$PYTHON_EXE` a Python with the klayout and numpy modules. The Python packages (numpy, scipy, scikit-rf,
matplotlib, pytest) install into build/venv.

```
make          # main job: signoff run on every configuration in signoff/
make check    # the tests, then the main job (what CI runs)
```

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

What CI costs: .ci/run on a clean clone of commit cb42cfb with an empty HOME took 19.7 minutes on
this machine's 8 cores, with 118.5 core-minutes of CPU for the whole job (user and system time from
the shell's `time`: installs, tests, Magic, KLayout and ngspice). On 2 cores it would take at least
59 minutes, the run's CPU time over two cores: an estimate, since cb42cfb was not run held to 2
cores. `make signoff` runs the macro's configuration beside the others, so its runs share the cores
with the record's. In the run of 05f248f, the same circuits and benches, the longest simulations, by
their run folders' file times (which overlap with each other, so they add up to more than the CPU
time): compression 41.5 minutes and iip3 37.9 (10 runs each on the record, both gain modes at five
corners), compression on the macro 28.4 (5 runs in low gain), wake 19.8 on the record (26 runs, 20
of them mismatch samples) and 3.5 on the macro, gain_step 3.2 and 4.1, the model bench 1.8 and
core_bias 1.1, while the other benches took under 2 together. The slowest run was the macro's
compression in low gain at ss_cold, 6.2 minutes while it shared the cores. The last run held to 2
cores (`taskset -c 0,1`), .ci/run on a clean clone of 87a1e44 (the same circuits, benches and
sign-off, with the datasheet regenerated), took 58.3 minutes with 113 core-minutes of CPU and
passed, within CI's 120 minutes.

While designing, one bench at one corner runs with
`signoff sim signoff/lna.toml BENCH --corner tt`. The PCSNIM sweep of M1 alone is a plain deck,
run by hand from benches/ with `ngspice -b pcsnim_sweep.sp`. `make crossings` runs the shortest
benches at the crossings of the specification's ranges that the sign-off corners leave out
(crossings/corners.toml); it is not part of CI. `make floorplan` redraws doc/floorplan.png from the placement table and
prints the drawn leads' table of doc/floorplan.md, also outside CI. `make optima` runs the model bench at
tt and then the whole LNA on transistors at the optima of its sweep, and `make datasheet` makes the runs
outside the nominal sequence and writes doc/datasheet.md, its plots and the results table above
from the last `make` run. Neither is part of CI.

| Bench | Analysis | Prints |
|---|---|---|
| benches/noise.sp | .ac and .noise at 2.44 GHz, lna/nf.py refers NF to a 290 K source | nf_db, gain_db, F - 1 by device group, mix_split |
| benches/sparam.sp | .sp 0.1 to 10 GHz, port 2 through a DC block, lna/sparams.py (scikit-rf) | s11_max_db, k_min, mu_min, mix_split |
| benches/wake.sp | transient from power-down to 420 ns after enable with a 1 mV tone, lna/wake.py | t_settle_ns, t_dc_ns, gain_db, rfout_dc_v, t_vc_ns, vc_v, p_mw |
| benches/pdown.sp | 2 us transient with en low and the bench bias off | idd_ua |
| benches/tank.sp | .ac of the impedance at d2 with every block in place, from a test current into xdut.d2 | f0_ghz, q_tank, rp_ohm |
| benches/noise_macro.sp, sparam_macro.sp, wake_macro.sp, pdown_macro.sp, tank_macro.sp, gain_step_macro.sp, compression_macro.sp | the same benches on the macro lna_macro (signoff/lna_macro.toml), sharing benches/*_rig.inc | as their own |
| benches/coil.sp | .ac 1 to 5 GHz of each coil's series branch, -1/Y12 (signoff/coils.toml) | l_lg, q_lg, r_lg, and the same for ls and ld |
| benches/core_bias.sp | lna_core with its coils, 2 us from power-down (signoff/lna_core.toml) | id_ma, vc_mean |
| benches/iip3.sp | three transients from the enabled operating point at 5 ps: two tones at 2.440 and 2.450 GHz at -45 and -35 dBm each, one tone at -35 dBm for the floor, lna/iip3.py | iip3_dbm, im3_slope, im3_floor_db |
| benches/compression.sp | one 2.44 GHz tone stepped -40, -19, -16, -13, -10 dBm (in low gain the last four 9 dB higher), 270 ns a step at 10 ps, lna/compression.py takes the gain from the source's available voltage to rfout | ip1db_dbm, gain_small_db |
| benches/gain_step.sp | transient from the enabled operating point with a 1 mV 2.44 GHz tone, lowgain up at 150 ns and down at 300 ns through a kit buffer, lna/gain_step.py | gain_high_db, gain_low_db, step_db, gain_return_db, t_low_ns, t_high_ns, t_settle_ns |
| benches/load_f0.sp | .ac of lna_load alone with an ideal 6 nH coil (signoff/lna_load.toml) | f0_ghz, c_ff |
| benches/buffer_loss.sp | .ac of lna_buffer alone into mixer_pair at 2.44 GHz (signoff/lna_buffer.toml) | loss_db, i_buffer_ma |
| lna/model_bench.py with benches/model/*.sp | command: M1 alone, Cp and Cdc alone, the block run and the transistor reference at 2.44 GHz, then the model | nf_error_db, model_nf_db, transistor_nf_db, cp_benefit_db, F - 1 by group, M1's terms |

Every deck takes `.param lowgain=0` and drives the pin through a kit buffer (sg13g2_buf_1), like en
and wake, so every row runs in the specification's mode unless it sets `at = {lowgain = 1}`, as
the low-gain rows do.

lna/nf.py sorts the core's noise sources into groups by model and terminal nets, read from the
run's own netlist, so the same groups hold for the schematic and the extracted core (M1: gate g1
between d1 and s1; M2: gate vc between d2 and d1; Rb: rhigh from iref to g1). A group that no
device falls in fails the run. The wake bench no longer reports the replica leg's current: it came
from a device probe, and the extracted core numbers its devices.

On lna_macro the coils sit straight under xdut (xdut.xlg, xdut.xls, xdut.xld) with the leads on
their paths folded into their models, and the extracted leads from d2 to the blocks and to rfout
are plain resistors under xdut. lna/nf.py sorts those by the nets they touch: a resistor on d2 or
one of its branches counts in f1_tank, one on rfout_buffer or rfout in f1_m2_buffer_mixer, and one
on any other net fails the run.

Each bench's body is a rig (benches/*_rig.inc) around an amplifier xdut that the deck places, so
one rig serves lna and lna_macro. The tank rig drives its test current into
xdut.d2, the junction of the drain leads inside the amplifier. ngspice names a subcircuit's inner
net by its path, and a top-level element on that name joins the net, so the current reaches d2
inside the macro as well. Probes under the rfin drive do not give the impedance at d2. Read as the
transimpedance from M1's gate-source voltage to d2, the tank of lna at tt came out at 2.470 GHz and
a Q of 3.85 against 2.441 GHz and 3.27 from the test current, and on the drawn coils 2.463 GHz and
4.20 against 2.436 GHz and 3.55 (scratch decks beside tank.sp and the retired variant on drawn coils,
extracted blocks).
The current into d2 does not follow M1's gate-source voltage: per volt of it, it was 27.8 mS at 1.5
GHz, 33.9 mS at 2.44 GHz and 32.1 mS at 3.5 GHz on lna in the same runs. We take this to be d2's
swing coming back onto M1's drain d1, through the cascode and the 41 fF of wiring between d1 and d2
that the core's extraction holds.

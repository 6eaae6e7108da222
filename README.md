# tayra-front

tayra-front is a 2.4 GHz low-noise amplifier, hard IP for a duty-cycled short-range radio on IHP
SG13G2. It is an inductively degenerated cascode of sg13_lv devices at 1.2 V, and it drives the
gate of the receiver's mixer pair through a source follower. The input uses power-constrained
simultaneous noise and input matching (PCSNIM). An added gate-source capacitor Cp lowers the gate
coil Lg at a fixed 2 mA in M1, and with it the coil loss that dominates the noise figure of an
on-chip matched LNA at low current. The method follows "Low-Noise Amplifier Design Optimization
With On-Chip Inductors at a Fixed Current" (section 6.2.1 C).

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
```

| Block | File | Contents |
|---|---|---|
| lna_core | design/lna_core.spice, layout/lna_core.tcl | M1 (320/0.13 um), M2 cascode, Cp 0.12 pF, Cdc 6 pF, wide-swing cascode mirror (MB, MBK) and the vc stack, Rb 7.5 kohm (rhigh), wake replica leg, power-down switches, en and wake inverters, decaps; drawn, 164 x 89 um |
| lna_load | design/lna_load.spice | Cd (cap_cmim) and Rq (rppd), loaded Q 3.09 at tt |
| lna_buffer | design/lna_buffer.spice | M3 follower, M4 sink (1.25 mA), Cc 1 pF to rfout |
| mixer_pair | design/mixer_pair.spice | the next stage's input pair as a load, on its own supply |
| coil | design/coil.spice | Lg 5.85 nH, Ls 1.65 nH and Ld 6 nH, each with 2 ohm/nH (Q 7.5 at 2.4 GHz) |
| lna | design/lna.spice | top level with the three coils |

M1's drain current is held at 2.0 mA by a wide-swing cascode mirror. MBK, a copy of M2 at 1/40,
sits on the diode MB, so MB sees M1's Vds at every corner, and vc comes from a small stack one
Vgs(M2) above a low-density diode. vc settles within the wake pulse and is pulled to vss in
power-down.

## Pins

| Pin | Function |
|---|---|
| rfin | RF input from a 50 ohm antenna side, DC-blocked inside |
| rfout | AC-coupled output to the mixer gate |
| en | enable, high = on, CMOS levels from the host's sequencer |
| wake | pulse that rises with en, 50 ns nominal, 30 to 100 ns accepted |
| iref | 50 uA reference current into the bias diode, shunted to vss in power-down |
| vdd, vss | 1.08 to 1.32 V supply |

## Results

The figures below come from one `signoff run signoff/lna.toml` (run by `make check`) with the
drawn core extracted (lna_core's layout, capacitance only) and the load, buffer and mixer pair as
schematics; the coils are the specification's lumped models. The two-port model is not built.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Noise figure at 2.44 GHz | at most 4.0 dB | 2.70 dB | 3.16 dB (ss_hot) |
| Gain, rfin to mixer gate | at least 14 dB | 19.37 dB | 18.91 dB (ss_hot) |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -17.1 dB | -16.9 dB (ff_cold) |
| Rollett K, 0.1 to 10 GHz | above 1 | 16.2 | 14.6 (ff_cold) |
| mu, 0.1 to 10 GHz | above 1 | 1.025 | 1.018 (ss_cold) |
| Wake, gain within 1 dB after enable | at most 250 ns | 52.0 ns | 55.2 ns (ss_cold) |
| Wake with a 100 ns pulse, 20 mismatch samples | at most 250 ns | | 104.4 ns (ss_cold) |
| Transient gain of a 2.44 GHz tone | at least 14 dB | 19.23 dB | 18.71 dB (ss_hot) |
| Supply power | at most 8 mW | 4.38 mW | |
| Power-down current, bench bias off | at most 5 uA | | 0.73 uA (ff_hot) |
| Gain over 20 mismatch samples | at least 14 dB | 19.19 to 19.75 dB | |
| NF over 20 mismatch samples | at most 4.0 dB | 2.56 to 2.79 dB | |
| Model NF against transistors | within 0.4 dB | not built | |
| Stretch: NF at tt | at most 3.0 dB | 2.70 dB | |
| Stretch: NF benefit of Cp (model) | at least 0.3 dB | not built | |

The project's own row core_bias, from `signoff run signoff/lna_core.toml` on the extracted core
with its coils, holds M1's drain current between 1.8 and 2.2 mA: 2.02 mA at tt, 1.95 to 2.09 mA
over the corners. The same run passes the kit's DRC, LVS and extraction.

Rollett K is taken from scikit-rf's `Network.stability`. The minimum of mu lies at 0.1 GHz, where
the output is AC-coupled through Cc and the amplifier is nearly unilateral, so mu there is
1/|S22| of that output and not a sign of a loop.

The wake bench also prints the time after enable at which the mixer gate's DC level, taken as a
mean over whole tone periods, is within 10 mV of its final value (t_dc_ns): 38.9 ns at tt and
61.8 ns at ss_cold, its worst corner, in the same run.

What is still open stands in signoff/pending, which CI prints. The design review and its runs are
in doc/design_review.rst, and the failures met on the way in doc/design_failures.md.

## Layout

![lna_core](doc/lna_core_layout.png)

layout/lna_core.tcl draws the core on the kit's device generators in Magic and writes
build/layout/lna_core.gds, which `make` builds before the sign-off runs; layout/fix_gds.py adds
the rhigh layers that Magic leaves out. M1 and MB are interdigitated in common centroid (dummy,
20 M1 fingers, MB, 40 M1 fingers, MB, 20 M1 fingers, dummy), with MBK and the wake leg's MBc and
MR in the same row and orientation. The picture above is made from the GDS by
layout/plot_layout.py (`make layout-plot`).

layout/kitrules.py measures two kit rules that the sign-off deck does not hold on this layout:
LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the spacing
beside wide lines on Metal1 to Metal5 and TopMetal2. It prints the count of each, fails on any,
and runs in `make check` (`make kitrules`); tests/test_kitrules.py runs it on small GDS cases
written by tests/cases/kitrule_cases.py. On the drawn core both counts are 0. The kit's run_drc.py,
run flat and deep on those cases, flagged a wide Metal3 line beside a narrow one but passed the
cases with two wide lines too close together (Metal1, Metal2 and the 0.6 um plates), so for wide
lines side by side the script is the only check.

## Running it

The project needs the `signoff` command on PATH (the project's sign-off, installed on the
machine), ngspice 45, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, and in
`$PYTHON_EXE` a Python with the klayout module. The Python packages (numpy, scikit-rf,
matplotlib, pytest) install into build/venv.

```
make          # main job: signoff run on every configuration in signoff/
make check    # the tests, then the main job (what CI runs)
```

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

While designing, one bench at one corner runs with
`signoff sim signoff/lna.toml BENCH --corner tt`. The PCSNIM sweep of M1 alone is a plain deck,
run by hand from benches/ with `ngspice -b pcsnim_sweep.sp`. `make crossings` runs the shortest
benches at the crossings of the specification's ranges that the sign-off corners leave out
(crossings/corners.toml); it is not part of CI.

| Bench | Analysis | Prints |
|---|---|---|
| benches/noise.sp | .ac and .noise at 2.44 GHz, lna/nf.py refers NF to a 290 K source | nf_db, gain_db, F - 1 by device group, mix_split |
| benches/sparam.sp | .sp 0.1 to 10 GHz, port 2 through a DC block, lna/sparams.py (scikit-rf) | s11_max_db, k_min, mu_min, mix_split |
| benches/wake.sp | transient from power-down to 1 us after enable with a 1 mV tone, lna/wake.py | t_settle_ns, t_dc_ns, gain_db, rfout_dc_v, t_vc_ns, vc_v, p_mw |
| benches/pdown.sp | 2 us transient with en low and the bench bias off | idd_ua |
| benches/tank.sp | .ac of the impedance at d2 with every block in place | f0_ghz, q_tank, rp_ohm |
| benches/core_bias.sp | lna_core with its coils, 2 us from power-down (signoff/lna_core.toml) | id_ma, vc_mean |

lna/nf.py sorts the core's noise sources into groups by model and terminal nets, read from the
run's own netlist, so the same groups hold for the schematic and the extracted core (M1: gate g1
between d1 and s1; M2: gate vc between d2 and d1; Rb: rhigh from iref to g1). A group that no
device falls in fails the run. The wake bench no longer reports the replica leg's current: it came
from a device probe, and the extracted core numbers its devices.

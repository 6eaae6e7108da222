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
iref ─ MB (M1 = 40 x MB) ── VB ── Rb, M4's gate
wake ─ replica leg (16 x MB at g1, PMOS mirror)     en ─ power-down pulls on g1, VB and vc
```

| Block | File | Contents |
|---|---|---|
| lna_core | design/lna_core.spice | M1 (320/0.13 um), M2 cascode, Cp 0.12 pF, Cdc 6 pF, MB, Rb 7.5 kohm (rhigh), wake replica leg, power-down switches, en and wake inverters, decaps |
| lna_load | design/lna_load.spice | Cd (cap_cmim) and Rq (rppd), loaded Q 3.25 at tt |
| lna_buffer | design/lna_buffer.spice | M3 follower, M4 sink (1.25 mA), Cc 2.9 pF to rfout |
| mixer_pair | design/mixer_pair.spice | the next stage's input pair as a load, on its own supply |
| coil | design/coil.spice | Lg 5.85 nH, Ls 1.65 nH and Ld 6 nH, each with 2 ohm/nH (Q 7.5 at 2.4 GHz) |
| lna | design/lna.spice | top level with the three coils |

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

Every figure below is a schematic simulation at tt (1.2 V, 27 C) from `signoff run
signoff/lna.toml`, run by `make check`. The core is not drawn yet, so no figure is extracted, and
the two-port model is not built.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Noise figure at 2.44 GHz | at most 4.0 dB | 2.48 dB | 3.03 dB (ss_hot) |
| Gain, rfin to mixer gate | at least 14 dB | 20.35 dB | 19.76 dB (ss_hot) |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -27.2 dB | -23.3 dB (ff_hot) |
| Rollett K, 0.1 to 10 GHz | above 1 | 20.3 | 17.2 (ff_hot) |
| mu, 0.1 to 10 GHz | above 1 | 1.038 | 1.035 (ss_cold) |
| Wake, gain within 1 dB after enable | at most 250 ns | 52.0 ns | 55.2 ns (ss_cold) |
| Wake with a 100 ns pulse, 20 mismatch samples | at most 250 ns | | 104.4 ns (ss_cold) |
| Transient gain of a 2.44 GHz tone | at least 14 dB | 20.28 dB | 19.60 dB (ss_hot) |
| Supply power | at most 8 mW | 3.98 mW | |
| Power-down current, bench bias off | at most 5 uA | | 0.69 uA (ff_hot) |
| Gain over 20 mismatch samples | at least 14 dB | 20.08 to 20.59 dB | |
| NF over 20 mismatch samples | at most 4.0 dB | 2.39 to 2.58 dB | |
| Model NF against transistors | within 0.4 dB | not built | |
| Stretch: NF at tt | at most 3.0 dB | 2.48 dB | |
| Stretch: NF benefit of Cp (model) | at least 0.3 dB | not built | |

What is still open stands in signoff/pending, which CI prints. The design review and its runs are
in doc/design_review.rst, and the failures met on the way in doc/design_failures.md.

## Running it

The project needs the `signoff` command on PATH (the project's sign-off, installed on the
machine), ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with venv. The Python
packages (numpy, scikit-rf, matplotlib, pytest) install into build/venv.

```
make          # main job: signoff run on every configuration in signoff/
make check    # the tests, then the main job (what CI runs)
```

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

While designing, one bench at one corner runs with
`signoff sim signoff/lna.toml BENCH --corner tt`. The PCSNIM sweep of M1 alone is a plain deck,
run by hand from benches/ with `ngspice -b pcsnim_sweep.sp`.

| Bench | Analysis | Prints |
|---|---|---|
| benches/noise.sp | .ac and .noise at 2.44 GHz, lna/nf.py refers NF to a 290 K source | nf_db, gain_db, F - 1 by device group, mix_split |
| benches/sparam.sp | .sp 0.1 to 10 GHz, port 2 through a DC block, lna/sparams.py (scikit-rf) | s11_max_db, k_min, mu_min, mix_split |
| benches/wake.sp | transient from power-down to 1 us after enable with a 1 mV tone, lna/wake.py | t_settle_ns, gain_db, p_mw, i_wake_leg_ua |
| benches/pdown.sp | 2 us transient with en low and the bench bias off | idd_ua |

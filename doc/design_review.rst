Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification, the
plan and the locked limits, and a second reading of the plan added one case later. The table
keeps each failing case, how the design answers it and the test or run that covers it. Figures
are schematic simulations from ``signoff sim signoff/lna.toml BENCH --corner CORNER`` (or the
whole ``signoff run signoff/lna.toml``) on the first-cut transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - From power-down, g1 holds Cdc + Ct (about 7.5 pF) and needs about 0.6 V. Through Rb only
       Iref (50 uA) would charge it, which takes 90 ns before Rb's own time constant even starts,
       so the wake limit of 250 ns fails at ss_cold.
     - Breaks the wake row
     - A replica leg (MR = 16 x MB, fed 16 x Iref by a PMOS mirror, all switched by wake) drives
       g1 to its bias during the pulse, and a kick capacitor starts the mirror before VB has
       settled. Rb is 7.5 kohm (see DR9).
     - Row wake at every corner: 52.0 ns at tt, 55.2 ns at ss_cold. Row wake_long_pulse (100 ns
       pulse, 20 mismatch samples at ss_cold): 101 to 105 ns. Wake bench at ss_cold with a 30 ns
       pulse and with iref starting at enable: see the wake runs below.
   * - DR2
     - A pass switch at VB cannot conduct at ss_cold 1.08 V (NMOS Vgs of 0.43 V against a cold
       slow Vth near 0.6 V), and a transmission gate has a dead band there.
     - Breaks the circuit
     - Every switch has its source at a rail. Two CMOS inverters in the core make en_b and
       wake_b.
     - The wake bench prints the replica leg's current (i_wake_leg_ua): 559 uA at ss_cold during
       the pulse, so the leg conducts at the corner where a pass switch would not.
   * - DR3
     - At ff_hot and 85 C, M1 under a cascode that stays on leaks 1.2 to 2.4 uA, and M4 another
       0.4 uA, against a 1 uA budget.
     - Risk to pd_current
     - vc is pulled to vss in power-down, so M1 and M2 are stacked off, and M4 loses its gate
       with VB. Budget 2 uA.
     - Row pd_current at ff_hot: 0.69 uA. The pdown bench with the bench bias on
       (``--at bias_on=1``) at ff_hot reads 50.87 uA, of which 50 uA is the reference itself
       flowing from vdd into the VB pull-down, so the circuit's own share is 0.87 uA.
   * - DR4
     - The NF budget did not close: 2 ohm/nH over 6 to 8 nH of Lg plus Ls is 0.26 to 0.37 of
       F - 1, and the tank had been left out.
     - Risk to nf
     - Lg + Ls at most 7.5 nH including Cdc's reactance (Lg 5.85 nH, Ls 1.65 nH), a tank line in
       the budget, Rb chosen for ff_hot.
     - Row nf at every corner (1.94 to 3.04 dB). Contribution breakdown of the noise bench at tt,
       below.
   * - DR5
     - Tank Q of 3 to 4 against cap_cmim +-10% moves f0 by 4.7% and costs 0.6 dB at Q 4.
     - Risk to gain margin
     - Loaded Q 3.0 to 3.4 (3.25 at tt), Ld 6 nH, Rp about 300 ohm. Cd is to be centred on the
       extracted netlist.
     - Row gain at every corner. The tank's Q over the corners (2.94 at ff_hot to 3.62 at
       ss_cold) is to be brought inside 3.0 to 3.4 with the corners work.
   * - DR6
     - The model first covered only the input stage and load, and M1 runs 10 to 20% off 2.0 mA
       because MB and M1 see different Vds.
     - Risk to model_nf
     - The model will cover the whole chain. N is set by simulation (M1 = 40 x MB, 2.015 mA at
       tt).
     - Row model_nf (pending, model not built). M1's current over the corners is still 1.60 to
       2.48 mA, listed as core-bias in signoff/pending.
   * - DR7
     - A port's z0 also loads the DC point, so port 2 at the mixer gate would hold it near 0 V and
       the sparam bench would measure the mixer pair with M5 off.
     - Risk: the bench measures another circuit
     - Port 2 reaches the mixer gate through a bench DC block.
     - Both benches print the pair's tail split (mix_split): 0.500 in the noise bench and 0.500 in
       the sparam bench at tt. With the DC block shorted in a scratch copy of the sparam deck the
       split falls to 2e-6.
   * - DR8
     - Claimed: lna_core.toml would fail its lock check for lack of a locked limits file.
     - Not a fault
     - None.
     - None needed.
   * - DR9
     - Second reading of the plan. At ss_cold Rb (Cdc + Ct) was 160 ns with Rb at 15 kohm, so a
       20 mV residual after the pulse takes 222 ns to fall to 5 mV, and gain settles 272 to
       322 ns after enable for pulses of 50 to 100 ns. A nominal replica hides this, while a
       mismatched one within the plan's budget fails.
     - Breaks the wake row over mismatch
     - Rb is 7.5 kohm (7.55 kohm at tt, 10.9 kohm at ss_cold), so the time constant at ss_cold is
       about 80 ns. Its cost in F - 1 is 0.026 at tt and 0.045 at ff_hot.
     - Project row wake_long_pulse in signoff/lna.toml: 100 ns pulse, 20 fixed-seed mismatch
       samples at ss_cold, held to the specification's 250 ns. Every sample settles within
       105 ns.

Noise breakdown at tt
---------------------

The noise bench prints the F - 1 share of each group of devices at 2.44 GHz
(``signoff sim signoff/lna.toml noise --corner tt --samples 0``, schematic). NF is 2.48 dB.

.. list-table::
   :header-rows: 1

   * - Source
     - F - 1
     - Budget
   * - Lg and Ls coils
     - 0.275
     - 0.30
   * - Rb
     - 0.026
     - 0.03
   * - M1
     - 0.202
     - 0.40
   * - Tank (Rq and Ld)
     - 0.117
     - 0.06
   * - M2, buffer and mixer gate
     - 0.136
     - 0.05
   * - Other (MIM series resistance, bias, switches, wake leg)
     - 0.015
     -
   * - Total
     - 0.771
     - 0.84

The total closes, but the tank and the stages after it are each about twice their lines. The
gain from rfin to d2 is 22.8 dB against the 25 dB that the tank line assumed, so the tank and
everything after it count for more. Rb at ff_hot (0.045) is over its 0.03 line because Rb was
halved for DR9.

Wake runs at ss_cold
--------------------

The wake bench at ss_cold (1.08 V, -40 C, slow passives) with the accepted pulse widths and with
the reference current starting at enable. Each is one ``signoff sim signoff/lna.toml wake --corner
ss_cold`` run on the schematic, with the ``--at`` setting in the first column. The 100 ns line is
the project's wake_long_pulse row over 20 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Case
     - t_settle_ns
     - Replica leg current
   * - 50 ns pulse, iref before enable (nominal)
     - 55.2
     - 559 uA
   * - 30 ns pulse (``--at wake_pulse=30n``)
     - 32.3
     - 364 uA
   * - 100 ns pulse, 20 mismatch samples
     - 101.1 to 104.4
     - 308 to 737 uA
   * - 50 ns pulse, iref starting at enable (``--at iref_late=1``)
     - 55.2
     - 557 uA

In every case the gain is within 1 dB a few ns after the pulse ends. The 30 ns pulse leaves the
replica less time to settle, which shows as the lower average leg current over the last 8 ns of
the pulse, but the residual on g1 still stays inside the 1 dB band.

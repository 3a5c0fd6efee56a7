Verification
============

This page records what was run beyond the rows that ``signoff run`` judges, and what those runs
showed. Every figure is from the schematic (no layout is drawn yet), and each section names the
run that made it.

Sign-off run
------------

``signoff run signoff/decabo.toml`` of 2026-12-25, started 10:18 UTC, ended ``SIGNOFF OPEN``: 17 of 19
rows met at tt, ss_cold and ff_hot, the two model rows open (signoff/pending), the planted fault
caught. It took 7 min 54 s on 8 cores (35.5 CPU minutes). The datasheet gives its figures.

Operating point against the clocked stage
-----------------------------------------

The linear benches replace the switched-capacitor charges with noiseless DC paths (design review
R1). The gain bench prints its operating point at +0.8 V of differential output, and the stage
bench prints the same nodes 0.5 ns before the end of its last P2, which also holds +0.8 V. Values
in V, from the sign-off run above.

.. list-table::
   :header-rows: 1

   * - Node
     - tt, stage
     - tt, gain
     - ss_cold, stage
     - ss_cold, gain
     - ff_hot, stage
     - ff_hot, gain
   * - output common mode
     - 0.9036
     - 0.9040
     - 0.9004
     - 0.9011
     - 0.9140
     - 0.9139
   * - top-plate common mode
     - 0.9027
     - 0.9020
     - 0.8980
     - 0.9005
     - 0.9126
     - 0.9063
   * - cmc
     - 0.7689
     - 0.7689
     - 0.7801
     - 0.7800
     - 0.7808
     - 0.7814
   * - gn1, gn2
     - 1.0110, 1.0229
     - 1.0111, 1.0230
     - 0.9705, 0.9801
     - 0.9705, 0.9801
     - 1.0774, 1.0957
     - 1.0775, 1.0957
   * - gp1, gp2
     - 0.9798, 1.0534
     - 0.9798, 1.0534
     - 0.7769, 0.8415
     - 0.7769, 0.8415
     - 1.1375, 1.2308
     - 1.1378, 1.2305

Every node agrees within 5 mV except the top-plate common mode at ff_hot, 6.4 mV apart. The
linear bench places it halfway between the output and vcm through the twins, within 0.7 mV of
that ideal, so leakage is not the cause. In the clocked stage the P1E gates inject common-mode
charge onto the top plates as they open, which the linear bench cannot carry. The difference is
common mode at the amplifier input and moves no differential figure. It stays open in
signoff/pending.

Stack headroom
--------------

``make op`` runs the headroom bench, which prints vds - vdsat of every stack device at both swing
ends (design review R4, R5). Margins in mV from its runs of 2026-12-25 at each corner. The p half (M3,
M5, M7, M9, M11) sits on voutp, so "high" is voutp at 1.3 V; the n half mirrors it. vdsat is
BSIM's, which in moderate inversion asks for more than a device needs to stay in saturation.

.. list-table::
   :header-rows: 1

   * - Device
     - high, tt
     - high, ss_cold
     - high, ff_hot
     - low, tt
     - low, ss_cold
     - low, ff_hot
   * - M3 top source
     - 93
     - 72
     - 124
     - 93
     - 72
     - 124
   * - M5 PMOS cascode
     - 54
     - 85
     - -39
     - 904
     - 922
     - 832
   * - M7 NMOS cascode
     - 961
     - 1051
     - 852
     - 156
     - 248
     - 42
   * - M9 fixed sink
     - 66
     - 55
     - 71
     - 66
     - 55
     - 71
   * - M11 cmc sink
     - 63
     - 54
     - 60
     - 63
     - 54
     - 60
   * - Mt tail
     - 100
     - 110
     - 67
     - 100
     - 110
     - 67
   * - booster_n, least margin
     - 67
     - 53
     - 90
     - 67
     - 53
     - 89
   * - booster_p, least margin
     - 80
     - 67
     - 99
     - 79
     - 66
     - 97

M5 is the one device past BSIM's vdsat, by 39 mV at ff_hot with voutp at 1.3 V. The gain there
is still 94.3 dB. The booster outputs stay well inside their ranges: booster_n's output cascodes
keep at least 283 mV and booster_p's at least 148 mV, with booster_p's outputs between 0.78 V
(ss_cold) and 1.23 V (ff_hot).

Crossings
---------

``make crossings`` runs the shortest bench of each block once at each crossing of the ranges,
outside CI, from flow/crossings.toml. Figures from its run of 2026-12-25, started 10:18 UTC.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Least phase margin (deg)
     - tgate Ron, max and change (ohm)
     - Settling (ns)
     - Start-up (us)
     - Bias reference (uA)
   * - ss, 105 C, 1.71 V
     - 89.8
     - 57.0 (booster_n common mode)
     - 69, 37
     - 20.9
     - 1.70
     - 10.45
   * - ff, -40 C, 1.89 V
     - 105.2
     - 52.8 (booster_n common mode)
     - 28, 16
     - 12.9
     - 1.60
     - 10.48
   * - ff, 105 C, 1.71 V
     - 80.9
     - 53.4 (booster_n common mode)
     - 47, 26
     - 17.8
     - 1.80
     - 14.66
   * - ff, passives high, 105 C, 1.89 V
     - 99.3
     - 54.4 (booster_n common mode)
     - 29, 13
     - 19.2
     - 1.50
     - 9.91
   * - ss, passives low, -40 C, 1.71 V
     - 100.5
     - 55.7 (booster_p common mode)
     - 92, 66
     - 14.3
     - 2.20
     - 11.17

The clock buffer kept its edges within 0.02 ns of each other and under 0.16 ns at every crossing,
and the bias generator started in 1.0 to 1.3 us with its start-up branch under 0.05 uA.

Two findings came from these runs.

- The first step bench ended each stretched P2 48 ns before the next P1. With every switch open
  the amplifier ran to the rail, booster_p saturated, and settling at ss, 105 C, 1.71 V took
  44.2 ns. The stretched P2 now ends 2 ns before P1, as a normal one does, and the case stays as
  the row settling_hot (20.9 ns).
- At ff, 105 C, 1.71 V, M5 is 244 mV past BSIM's vdsat at the high swing end (second review case
  S1). The gain there is 80.9 dB, against 99.7 dB at zero output, and SFDR 80.8 dB. Widening M5
  by half gained 0.06 dB, and shifting 0.08 V of the top stack from M3 to M5 lost 1.7 dB, so the
  sizes stay. Both figures are kept as the rows dc_gain_low_supply and sfdr_low_supply.

Offset seeds at ss_cold
-----------------------

The step bench ran at ss_cold on the same 30 fixed mismatch seeds as the offset row (design
review R2), ``signoff sim signoff/decabo.toml step --corner ss_cold --samples 30`` of
2026-12-25. Settling ranged from 21.9 to 25.4 ns. The output at the P2 edge, after the
open-loop drift of P1, reached 1.43 V differential at worst.

Numerical floor
---------------

The sine and step benches were run once on an ideal stage (benches/floor: ideal switches, the same
caps, a one-pole 5.2 mS amplifier), by ``signoff sim`` of the floor_sine and floor_step benches at
tt on 2026-12-25. SFDR was 118.8 dB, 38 dB
under the worst transistor figure. The step settled in 9.13 ns, against 9.2 ns for the one-pole
time constant of that network (beta 0.444, 2.8 pF load) to 0.05%.

Start from zero
---------------

The clocked benches start inside P1 with cmc set near its settled level. The start-up bench starts
every node from zero. In the sign-off run at tt it settles to 0.799998 V for +0.4 V of input,
and the stage bench gives 0.799999 V for the same level (its last sample) from its near-converged
start.

Sampling gates
--------------

The plan asked for under 100 ohm and under 20 ohm of change over 0.7 to 1.1 V at ss_cold. The lvt
transmission gate (80 um n, 160 um p) gives 92 ohm and 66 ohm of change there. The change budget
is not met; it was set for SFDR, which is 75.8 dB at ss_cold against the 66 dB row.

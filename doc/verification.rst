Verification
============

This page records what was run beyond the rows that ``signoff run`` judges, and what those runs
showed. Each section names the run that made it and says whether the core ran on its schematic or
extracted from the drawn layout. The clocked benches (stage, step, sine, offset, start-up,
power-down) run the core's extraction with each device's fingers merged (Extraction with merged
fingers), and the linear benches run the schematic with the wire loads of
benches/core_wires.spice. Sections of earlier rounds name the netlists they ran.

Sign-off run
------------

``signoff run signoff/decabo.toml`` as ``make test`` ran it in the CI run of 2026-12-26 that
started at 08:40 UTC, on a clean clone of 13e832d with an empty HOME, pinned to two cores
(``taskset -c 0,1``), ended ``SIGNOFF PASS``: all 24 rows met at their corners, the two model
rows, the Nyquist row and the three power-down rows included, and the three planted faults
caught. The clocked benches ran the merged-finger extraction of the core inside a stage whose
other cells are on their schematics. No bench's operating point needed ngspice's transient fallback. The stretch rows are both met: settling_fast
at 18.563 ns at ss_cold (against 20) and sfdr_high at 109.86 dB at ff_hot (against 72).
``signoff run signoff/core.toml`` ended ``SIGNOFF PASS`` beside it, with its layout fault caught
by LVS. The datasheet gives the figures.

A later CI run, from a clean clone of f2a15bb at 09:24 UTC, again pinned to two cores with nothing
else running, ended ``SIGNOFF PASS`` for both configurations with every figure equal to the
08:40 run's (spec/values.csv identical). Its commit differs from 13e832d only in documents, the
pending list, a comment and the merge tests' helper. It took 2189 s of wall time and 4267 s of CPU
(decabo.toml 4012 s, core.toml 178 s, the fresh ``make`` 77 s), beside twice the wall time, 4378
s.

The same CI on eight cores, from a clean clone of e4ba936 at 08:15 UTC, also ended
``SIGNOFF PASS`` for both configurations. Its netlist differed only in the order of the merged
core's lines (the merge did not sort them yet) and the offset deck's iteration limit. Its
figures differ from the two-core run's by at most 1 ps of settling, 0.13 dB of SFDR (sine_nyquist
at ff_hot, near 112.5 dB) and 0.04 dB of model agreement, from the order in which ngspice solves
the same elements. The offset sigma was 1.66 mV there against 1.13 mV here, because each seed
draws its devices' mismatch in the netlist's device order, so reordering the lines gave the 30
seeds new samples. With a fixed order the figure repeats run to run.

CI time
~~~~~~~

CI runs its configurations side by side from the Makefile, signoff runs as many benches at once
as it has cores, and the README's first command runs in a fresh clone beside the test command.
The budget is CPU: user and system time of each ``signoff run`` and of the fresh ``make``, every
simulation that each waited for included, which CI prints with their sum.

.. list-table::
   :header-rows: 1

   * - Part
     - Two cores, 08:40 UTC
     - Eight cores, 08:15 UTC
   * - ``signoff run signoff/decabo.toml``, CPU (s)
     - 4070
     - 4425
   * - ``signoff run signoff/core.toml``, CPU (s)
     - 171
     - 195
   * - ``make`` in a fresh clone, CPU (s)
     - 72
     - 77
   * - CPU in all (s), against the budget of 7000
     - 4313
     - 4697
   * - ``make test``, wall (s)
     - 2181
     - 825
   * - ``make`` in a fresh clone, wall (s)
     - 152
     - 116
   * - the whole of .ci/run, wall (s)
     - 2185
     - 829

On two cores the CPU sum, 4313 s, stands beside twice the wall time, 4370 s, so the two cores were busy for 99% of the run.
The run was made with nothing else running on the machine. Every bench's time-out holds its
wall time in that run at least twice over: the longest were the model bench at tt (364 s, with 30 minutes allowed), sine at ss_cold (244 s, 30 minutes), sine_nyquist at tt (229 s, 30 minutes), the wake-up fault at tt (285 s, 12 minutes), the step at tt (133 s, 8 minutes), the core's step at ss_cold (130 s, 8 minutes) and the fresh clone's stage bench (152 s for the whole ``make``, 10 minutes). The eight-core run shared the machine
with ``make crossings`` on one core.

Two CI runs later on 2026-12-26, from clean clones of 7c8e1a5 and 6f01e48, were slower. Their
netlists, benches and configurations are those of the runs above, and only documents and the
pending list differ. The cause was not traced. Both ended ``SIGNOFF PASS`` for both
configurations, with spec/values.csv equal between them.

.. list-table::
   :header-rows: 1

   * - Part
     - Two cores, 18:35 UTC
     - Eight cores, 18:01 UTC
   * - ``signoff run signoff/decabo.toml``, CPU (s)
     - 6525
     - 6123
   * - ``signoff run signoff/core.toml``, CPU (s)
     - 453
     - 284
   * - ``make`` in a fresh clone, CPU (s)
     - 176
     - 115
   * - CPU in all (s), against the budget of 7000
     - 7154, over
     - 6522
   * - the whole of .ci/run, wall (s)
     - 3620
     - 1052
   * - step at ss_cold, stage and core (s), with 8 minutes allowed
     - 426, 447
     - 131, 116
   * - model bench at tt (s), with 30 minutes allowed
     - 634
     - 367

In the two-core run the CPU sum is over its budget, and the step's time-out no longer holds its
wall time twice over. Neither is mended.

The power-down main's CI took 2253 s on eight cores and ended red after 5167 s on two (design
review D10). Its spec checks alone added up to 9657 s of bench time, read from file times. The
merged-finger core takes each clocked bench to 39 to
46% of its CPU (Extraction with merged fingers). The start-up deck runs 5.6 us instead of 10, its
5 us limit and six reads past it, because a stage that never starts reports the run's length.
The model bench runs its block simulations two at a time, so that it never holds more than three
of the cores that signoff counts as one.

Each fault runs the shortest deck that shows it. swapped_booster_pair reruns the gain bench (179
s of wall time on two cores at three corners). startup_gate_polarity reruns wake_up (570 s),
because with the fault the power-down current at tt rises only to 0.63 uA, under its 1 uA row, so
no shorter deck catches it. sampling_gate_slip must move a figure of the model, so it reruns the
model bench at ss_cold (166 s). The layout fault builds the GDS and runs LVS alone (13 s).

Operating point against the clocked stage
-----------------------------------------

The linear benches replace the switched-capacitor charges with noiseless DC paths (design review
R1). The gain bench prints its operating point at +0.8 V of differential output, and the stage
bench prints the same nodes 0.5 ns before the end of its last P2, which also holds +0.8 V. Values
in V, from the sign-off run above, where the stage ran the extracted core.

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
     - 0.8969
     - 0.8979
     - 0.8931
     - 0.8936
     - 0.9085
     - 0.9087
   * - top-plate common mode
     - 0.8996
     - 0.8989
     - 0.8948
     - 0.8968
     - 0.9098
     - 0.9037
   * - cmc
     - 0.7637
     - 0.7628
     - 0.7737
     - 0.7725
     - 0.7768
     - 0.7763
   * - gn1, gn2
     - 1.0099, 1.0219
     - 1.0091, 1.0210
     - 0.9778, 0.9875
     - 0.9770, 0.9867
     - 1.0734, 1.0918
     - 1.0723, 1.0905
   * - gp1, gp2
     - 0.9800, 1.0529
     - 0.9793, 1.0524
     - 0.7768, 0.8406
     - 0.7768, 0.8407
     - 1.1385, 1.2304
     - 1.1372, 1.2289

Every node agrees within 5 mV except the top-plate common mode at ff_hot, 6.1 mV apart. The
linear bench places it halfway between the output and vcm through the twins, within 0.7 mV of
that ideal, so leakage is not the cause. In the clocked stage the P1E gates inject common-mode
charge onto the top plates as they open, which the linear bench cannot carry. The difference is
common mode at the amplifier input and moves no differential figure. It stays open in
signoff/pending.

With the bootstrapped sampling switches (CI run of 2026-12-26, 01:08 UTC) the gap grew. At
ff_hot the output common mode is 0.9088 V on the gain bench against 0.9175 V on the stage bench
(8.7 mV) and the top-plate common mode 0.9037 against 0.9130 V (9.2 mV). At tt the output common
mode is 3.9 mV apart and the top plates 2.4 mV, and at ss_cold every node agrees within 2 mV. cmc
and the booster outputs agree within 2.4 mV at every corner. The clocked stage sits higher.

Four runs of the stage bench at ff_hot traced the gap as far as follows (``signoff sim`` on
2026-12-26, core merged unless named). A copy of the deck that runs 59 periods instead of 19 and
prints the output common mode at the end of every P2 showed that the bench's reading is settled:
the common mode follows the staircase's level by a few mV and, with the last level held, settles
at 0.9194 V against the bench's 0.9179 V. The same long deck on the netlists with transmission
gates (before the bootstrapped switches, core extracted finger by finger) settled at 0.9092 V,
within 0.5 mV of its gain bench (0.9088 V), while its top plates stayed 6.4 mV apart. Four
dummy transmission gates of the old sampling size on p1t and p1b, which give the clock buffer
its old load back, raised the output common mode by 6.5 mV instead of lowering it, so the lighter
clock load is not the cause either. With the clock buffer's kick mended (Clock kick and the
switch's wells), the gap at ff_hot fell to 9.1 mV at the output and 10.0 mV at the top plates
(stage 0.9135 and 0.9116 V, gain 0.9044 and 0.9015 V, with the amplifier's currents a tenth
higher), while cmc agrees within 0.3 mV (0.7723 against 0.7725 V). At the same cmc the clocked
amplifier's output common mode sits 9 mV higher. Its input common mode is set by the charge on
the top plates, which the linear bench's twins put at the midpoint of output and vcm, and the
switched-capacitor CMFB's own charge error adds to it. Which of the sampling switch's charges
moves the clocked stage's balance was not found, so the linear benches are not mended and the
row stays in signoff/pending with these figures. The difference is common mode and moves no
differential figure.

Stack headroom
--------------

``make op`` runs the headroom bench, which prints vds - vdsat of every stack device at both swing
ends (design review R4, R5). Margins in mV from its runs of 2026-12-25 at each corner, on the sizes
of the margin round below. ``make op`` of 14:42 UTC, after the layout, printed the same margins. The p half (M3,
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
     - 77
     - 62
     - 101
     - 77
     - 62
     - 101
   * - M5 PMOS cascode
     - 62
     - 94
     - -33
     - 913
     - 934
     - 839
   * - M7 NMOS cascode
     - 956
     - 1037
     - 851
     - 151
     - 234
     - 41
   * - M9 fixed sink
     - 67
     - 62
     - 69
     - 67
     - 62
     - 69
   * - M11 cmc sink
     - 68
     - 66
     - 62
     - 68
     - 66
     - 62
   * - Mt tail
     - 102
     - 111
     - 70
     - 102
     - 111
     - 70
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

M5 is the one device past BSIM's vdsat, by 33 mV at ff_hot with voutp at 1.3 V. The gain there
is still 94.8 dB. The booster outputs stay well inside their ranges: booster_n's output cascodes
keep at least 288 mV and booster_p's at least 148 mV, with booster_p's outputs between 0.78 V
(ss_cold) and 1.23 V (ff_hot).

Crossings
---------

``make crossings`` runs the shortest bench of each block once at each crossing of the ranges,
outside CI, from flow/crossings.toml and the bench list in flow/crossings.list. Figures from its
run of 2026-12-26, started 08:10 UTC, on the final netlists with the merged-finger core in the
step, start-up, power-down and sine benches. In every row the least phase margin is the
common-mode loop of booster_p. The common-mode loop of booster_n has at least 72.4 degrees at
every crossing (ff, -40 C, 1.89 V). No row that a bench of the crossings judges is missed (69
row judgements).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Least phase margin (deg)
     - tgate Ron, max and change (ohm)
     - Sampling switch Ron, max and change (ohm)
     - Settling (ns)
     - Start-up (us)
     - Bias reference (uA)
   * - ss, 105 C, 1.71 V
     - 90.4
     - 61.6
     - 139, 75
     - 35.1, 1.35
     - 15.4
     - 2.20
     - 10.40
   * - ff, -40 C, 1.89 V
     - 105.7
     - 60.8
     - 56, 32
     - 18.4, 0.36
     - 9.1
     - 1.90
     - 10.54
   * - ff, 105 C, 1.71 V
     - 81.0
     - 61.2
     - 94, 52
     - 29.3, 1.21
     - 8.9
     - 2.00
     - 14.72
   * - ff, passives high, 105 C, 1.89 V
     - 99.9
     - 63.3
     - 59, 26
     - 26.3, 0.79
     - 14.9
     - 1.70
     - 9.95
   * - ss, passives low, -40 C, 1.71 V
     - 100.5
     - 59.3
     - 185, 132
     - 23.4, 0.75
     - 10.6
     - 2.90
     - 11.13

The tgate column is the P2 and top-plate gate of its cell bench. At ss, passives low, -40 C, 1.71
V the same step at 105 C (the row settling_hot's case) settles in 10.2 ns. The sine bench at ff,
105 C, 1.71 V gives 90.7 dB of SFDR, as the row sfdr_low_supply reads it.

The clock buffer kept its edges at 0.05 ns or faster at every crossing, and the bias generator started
in 1.0 to 1.3 us. At ff, -40 C, 1.89 V the complement clock p1b peaks at 1.961 V in the switch's
bench (1.962 V in the clock buffer's), 11 mV over the 1.95 V that every terminal pair is held to,
through the same kick at the start of P1 that reaches 1.944 V at ff_hot (Clock kick and the
switch's wells). It is listed in signoff/pending. The crossings hold no ss, -40 C, 1.89 V case,
where p1b and the gate of the clock buffer's M8 exceed 1.95 V too (Clock kick and the switch's
wells).

``make crossings`` also ran the power-down benches at the two crossings that bound leakage and
speed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Power-down current (uA)
     - Wake-up (us)
   * - ss, 105 C, 1.71 V
     - 0.194
     - 1.10
   * - ff, -40 C, 1.89 V
     - 0.0053
     - 0.40

Both stay inside the rows pd_current (27 uA) and wake_up (5 us), and the slow crossing at 105 C
also meets the 1 uA that pd_current_typical asks at tt.

Two findings came from the first crossing runs.

- The first step bench ended each stretched P2 48 ns before the next P1. With every switch open
  the amplifier ran to the rail, booster_p saturated, and settling at ss, 105 C, 1.71 V took
  44.2 ns. The stretched P2 now ends 2 ns before P1, as a normal one does, and the case stays as
  the row settling_hot.
- At ff, 105 C, 1.71 V, M5 is 231 mV past BSIM's vdsat at the high swing end (second review case
  S1). The gain there was 81.3 dB and SFDR 83.4 dB (core extracted, 2026-12-25). Widening M5
  by half gained 0.06 dB, and shifting 0.08 V of the top stack from M3 to M5 lost 1.7 dB, so the
  sizes stay. Both figures are kept as the rows dc_gain_low_supply and sfdr_low_supply.

Drawn core
----------

``make layout`` of 2026-12-25 draws the core with the sizes of the margin round. Its width
printout lists 49 devices (every piece group of the three blocks), and the largest difference
between drawn and netlist width is 0.023% (M1 and M2, whose 24 fingers are drawn on the 5 nm
grid). ``signoff run signoff/core.toml`` passes DRC in the kit's KLayout deck and in Magic's full
rules, matches 89 devices and the 17 ports in netgen, and extracts 2.8 pF of wiring capacitance
(capacitance only). The planted layout slip (one piece of the cross-quad drained to the other
folding node) fails lvs. Magic's interactive check of ota_main alone, in its default style,
reports via1 enclosure on the 0.23 um source and drain stripes. The sign-off reads the written
GDS, and both of its decks pass there.

The linear benches take the extraction's wiring as lumped loads (benches/core_wires.spice, from
``signoff extract signoff/core.toml core``). The largest are the folding nodes f1 and f2 (270 fF,
most of it the metal over M5 and M6), the outputs (250 fF) and the sinks' drains s1 and s2
(114 fF). The plates of Cs and Cf each couple 51 fF to the top plates, equally on both halves, so
the ratio holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted core
   * - settling to 0.05% (ns)
     - tt
     - 15.6
     - 16.9
   * - settling to 0.05% (ns)
     - ss_cold
     - 21.9
     - 23.4
   * - settling to 0.05% (ns)
     - ff_hot
     - 11.3
     - 12.4

The schematic figures are from ``signoff sim signoff/decabo.toml step --schematic`` at the three
corners (2026-12-25, 14:42 UTC) and the extracted ones from the sign-off run above. The extracted wiring costs
1.5 ns at ss_cold, most of it the load on the folding nodes.

Extraction with merged fingers
------------------------------

Magic writes every finger of a drawn device as a transistor of its own, so the core's 49
transistors reach ngspice as 334, 36 of them shorted dummies, and the clocked benches ran two to
three times longer than on the schematic. ``make layout`` therefore extracts the core flat with
Magic twice (flow/extract_core.tcl), once with each net's junction area spread over the devices
that touch it and once as Magic lumps it, and flow/merge_fingers.tcl writes
build/layout/core_merged.spice from the first. Each device's parallel fingers become one
transistor with summed W, nf the finger count, and its junction areas and perimeters summed on
each terminal. m is never written, because copies made with m share one mismatch draw. The
shorted dummies go, and their junctions, which sit between a supply and itself, move onto a
device on the same net and body. Every wiring capacitor is kept as extracted, and the inner nets
take the schematic's names (xota_tail, gn1), as in signoff's own extraction. Both configurations
give this netlist to signoff as the core's extraction, which signoff matches against the
schematic and checks for at least half of Magic's capacitance.

The merge checks its own output and stops ``make layout`` otherwise: each net pair's wiring
capacitance must equal Magic's own extraction's, each net's junction areas and perimeters per
body must equal those of the finger netlist, no m may appear, and every transistor must pair with
a schematic device of the same model and length, a width within 1% and the same nf. Its output
on the final core reads "298 fingers became 49 devices (36 shorted dummies and 20 dummy
capacitors dropped), 365 capacitors of 365 net pairs kept". The pairing of inner nets was checked
once against signoff's extraction of the same layout: the summed width on every gate, body and
diffusion pair of the 49 devices is the same under both sets of names. The layout fault builds
the GDS alone (``make gds``), because the merge refuses a layout that does not pair with the
schematic (Design failures).

Each clocked bench was run once on both netlists, at its tightest corner, on the final circuit
(``signoff sim`` of 2026-12-26, 07:46 to 08:04 UTC, three benches at a time on the quiet
machine). Fingers means signoff's own extraction of the same GDS, run from a copy of
decabo.toml without the ``extracted`` key. CPU is user plus system time of each ``signoff sim``;
the step and sine runs at ss_cold include the 105 C and 1.71 V runs that the corner's rows add.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Fingers
     - Merged
     - CPU, fingers (s)
     - CPU, merged (s)
   * - step, ss_cold
     - settle_ns (settling_hot at 105 C)
     - 18.615 (15.454)
     - 18.562 (15.429)
     - 248
     - 103
   * - sine, ss_cold
     - sfdr_db
     - 111.27
     - 111.19
     - 1079
     - 446
   * - sine_nyquist, ss_cold
     - sfdr_db
     - 79.245
     - 79.194
     - 584
     - 225
   * - startup, ss_cold
     - time_us
     - 2.6976
     - 2.6976
     - 212
     - 88
   * - stage, tt
     - power_mw, max_err_pct
     - 5.3213, 0.00200
     - 5.3213, 0.00202
     - 152
     - 62
   * - wake_up, ff_hot
     - time_us
     - 0.8975
     - 0.8975
     - 199
     - 91
   * - pd_current, ff_hot
     - pd_current_ua
     - 16.252
     - 16.254
     - 11
     - 7
   * - offset, tt, mismatch off
     - vos_mv
     - -0.0138
     - -0.0138
     - 35
     - 18
   * - offset, tt, 30 seeds
     - sigma of vos_mv
     - 1.589
     - 1.655
     - 1302
     - 525

No figure moves by a tenth of its margin. The largest moves are 0.053 ns of settling at ss_cold,
against 1.44 ns of margin to the stretch row's 20 ns, and 0.08 dB of SFDR. settling_fast is met
on both netlists after the last circuit change (18.615 and 18.562 ns). With mismatch off the
two offsets agree within 0.1 uV at the input (differential output -27.5 against -27.6 uV).
With mismatch on, each finger drew its own mismatch in signoff's extraction, while a merged device
draws one at its whole area, as the schematic does, so the two sigmas sample different
populations and are recorded without judging one by the other. The merged runs took 39 to 46% of
the finger runs' CPU, and the two short ones (pd_current and the offset with mismatch off), whose
time is mostly set-up, 52 to 67%.

After this comparison the merge began to sort its output and to write each transistor in the
schematic's drain and source order, so that the same layout always gives the same netlist. The
elements are the same. The step at ss_cold then gave 18.563 ns (08:33 UTC), and the offset's 30
seeds, which draw their mismatch in the netlist's device order, gave a sigma of 1.13 mV (Sign-off
run).

Mismatch on the drawn core
--------------------------

``make mismatch`` (flow/mismatch.tcl) of 2026-12-25, started 13:52 UTC, ran the step bench at
ss_cold and the stage bench at tt on the 30 fixed mismatch seeds of the offset row, with the core
extracted from ``make layout``. Each seed draws device and MIM mismatch in the whole stage. The
run drew the boosters' input pairs mirrored about the axis. They were interdigitated afterwards,
which moved no device and under 2 fF of wiring on any booster net, and the run was not repeated. The
flow prints every sample and the worst of each figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Range over 30 seeds
     - Worst seed
   * - settling to 0.05% (ns)
     - ss_cold
     - 22.47 to 25.66 (sigma 0.84)
     - 4
   * - differential output at the P2 edge, rising step (V)
     - ss_cold
     - -1.45 to -1.08
     - 5
   * - differential output at the P2 edge, falling step (V)
     - ss_cold
     - 1.00 to 1.37
     - 30
   * - fitted gain
     - tt
     - 1.99984 to 2.00081 (sigma 0.0002)
     - 1
   * - largest staircase error, offset removed (% of 1.6 V)
     - tt
     - 0.0036 to 0.0172
     - 1
   * - output offset (mV)
     - tt
     - -7.37 to 4.42 (sigma 2.72)
     - 5
   * - power (mW)
     - tt
     - 4.48 to 5.37
     -

Every seed settles well inside 40 ns. The output at the P2 edge stays under 1.46 V differential,
so the amplifier starts each amplify phase out of the rail (design review R2). The gain spread,
a sigma of 0.01% about 2, is what the common-centroid array leaves of the MIM and device
mismatch, and the worst seed's staircase error (0.0172%) is a third of the 0.05% that
function_typical allows at tt. The power of the worst seed keeps 0.6 mW under the 6 mW row.

Numerical floor
---------------

The sine and step benches were run once on an ideal stage (benches/floor: ideal switches, the same
caps, a one-pole 8.5 mS amplifier), by ``signoff sim`` of the floor_sine and floor_step benches at
tt on 2026-12-25. SFDR was 118.8 dB, 43 dB beyond the worst transistor figure (75.8 dB at
ss_cold). The step settled in 8.49 ns, against 8.56 ns for the one-pole time constant of that
network (beta 0.426, 4.07 pF load) to 0.05%.

Start of the clocked benches
----------------------------

The clocked benches start inside P1, where the amplifier runs open loop, with cmc set near its
settled level and both outputs held at vcm for the operating point (design review D8). They are
released at t = 0. The start-up bench starts every node from zero. In the sign-off run of 18:22
UTC at tt it settled to 0.799995 V for +0.4 V of input, and the stage bench gave 0.799995 V for
the same level (its last sample) from its near-converged start.

Before the outputs were held, the operating point of the offset bench converged only by ngspice's
transient fallback on 2 of the 30 seeds (8 and 19), and the other clocked benches started with the
outputs wherever the open-loop operating point put them (0.37 V at tt). The CMFB sense caps then
took their charge from that point, and the common-mode loop worked it off over the first ten or so
samples. ``signoff sim signoff/decabo.toml offset --corner tt --samples 30`` on 2026-12-25 gave
these results.

.. list-table::
   :header-rows: 1

   * - Run (UTC)
     - Outputs at the operating point
     - Seeds on the transient fallback
     - Offset sigma (mV)
   * - 22:13
     - free
     - 2 (8 and 19)
     - 1.534
   * - 22:30
     - held at vcm
     - none
     - 1.532

On the sine bench at tt with the bootstrapped switches, the residual of a sine fitted to the
samples decayed from 76 uV at the second sample by about 0.7 a sample, and was still 30 uV at the
fifth, the first one that the spectrum takes. It put spurs of -108.6 dBc in the lowest bins, which
set the transistors' SFDR there. With the outputs held it fell to 112.9 dB, set by h3 (model bench
at tt, 23:36 UTC).

Bias resistors at drawn widths
------------------------------

The seven resistors of the bias generator were 1 um wide on the generic res_high_po model, a
width that the kit's generator does not draw. They are now res_high_po_1p41, each at the length
that gives its old resistance at tt and 27 C from the model's head term
(345.8 ohm / (weff + 0.1558)) and body term (325 ohm/sq over l + 0.247 um). Of the drawn widths
(0.35, 0.69, 1.41, 2.85 and 5.73 um), 1.41 um keeps the head's share of each resistance closest to
the old one, 3.4% against 4.6% for Rb and 0.7 to 0.9% against 1.0 to 1.25% for the others, where
0.69 um would give 6.3% and 1.4 to 1.7%. All seven share the width, so their ratios track. The
total area doubles to about 1200 um2.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Value at tt (kohm)
     - L at W = 1 um
     - L at W = 1.41 um
   * - Rb
     - 6.45
     - 18.7
     - 26.82
   * - Rn
     - 30.0
     - 91.1
     - 128.93
   * - Rp
     - 60.0
     - 183.4
     - 259.11
   * - Rcn, Rcp
     - 25.0
     - 75.75
     - 107.28
   * - Rrn, Rrp
     - 24.0
     - 72.7
     - 102.98

The bias_check bench (bias on its schematic) and the stage bench (tt, core extracted) were run
by ``signoff sim`` on 2026-12-25 before and after the change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Change
   * - reference current at tt (uA)
     - 10.333
     - 10.331
     - -0.02%
   * - reference current at ss_cold (uA)
     - 7.532
     - 7.501
     - -0.40%
   * - reference current at ff_hot (uA)
     - 14.678
     - 14.737
     - +0.40%
   * - bias supply current at tt (uA)
     - 131.78
     - 131.76
     - -0.02%
   * - stage supply current at tt (mA)
     - 2.7468
     - 2.7463
     - -0.02%

Six of the resistors (103 to 259 um) will be drawn folded, as equal straight pieces in series,
and every piece carries the model's head. Split at their old lengths they would simulate 3.3 to
4.2% high, which LVS and a check of summed w and l would both miss. Each of them is therefore
written in bias.sch as the pieces that will be drawn, each its own device, and the piece length
is solved again: an extra piece costs 1.207 um of body at tt (two heads of 221.0 ohm less the
0.247 um of body that each piece adds), so L = (L_single - (n - 1) x 1.207 um) / n. The head has
no temperature coefficient, so the match at ss_cold and ff_hot is within 0.09%. Rb stays one
device. The head is the combined model's (221.0 ohm at tt, 246.9 at ss_cold, 194.7 at ff_hot),
which the benches load. The kit's separate reference model gives 254.77 ohm, and the design
review's estimate of the error came from it.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Pieces x L (um)
     - Single L (um)
     - Error at tt, ss_cold, ff_hot
   * - Rn
     - 5 x 24.82
     - 128.93
     - -0.003, +0.050, -0.062%
   * - Rp
     - 10 x 24.82
     - 259.11
     - -0.019, +0.040, -0.087%
   * - Rcn, Rcp
     - 4 x 25.92
     - 107.28
     - +0.018, +0.066, -0.035%
   * - Rrn, Rrp
     - 4 x 24.84
     - 102.98
     - 0.000, +0.049, -0.056%

bias_check (``signoff sim`` on 2026-12-26, before and after, the rest of the stage unchanged)
gave iref 10.33103 against 10.33103 uA at tt, 7.50138 against 7.50139 uA at ss_cold and 14.73698
against 14.73705 uA at ff_hot. No bias line moved by more than 0.22 mV (vrefn at ff_hot), and
the bias supply current stayed at 131.76, 95.75 and 187.85 uA. The rows that the bias sets were
rerun at their tightest corners with the pieces: gain at ff_hot (94.680 dB, 81.282 at 1.71 V),
loops at ss_cold and ff_hot (no margin moved by more than 0.07 degrees), noise at tt (69.19 dB),
startup at ss_cold (2.6976 us), wake_up and pd_current at ff_hot (0.8975 us, 16.247 uA), stage at
tt (4.9542 mW, 0.00302%) and step at ss_cold (20.207 ns), each equal to the unchanged netlist's
within its last digit or 0.005 ns.

Power-down
----------

In power-down the bias lines sit at the rails that turn their devices off, and each branch of
the stage was checked for a device held off in every path from vdd to vss:

- ota_main. Every path starts at the top sources M3 and M4, whose gates are on vbp.
- booster_n. The tail Mt is on vbp. The other paths from vdd start at Mu1, Mu2, Md, Mq1 or Mq3
  and reach vss only through Mcp1 and Mcp2 (vcp) or the sense tails Mqt1 and Mqt2 (vbn).
- booster_p. Every path starts at Mk1, Mk2, Mqt1 or Mqt2, all on vbp.
- bias. pbias floats, and each mirror on it (M3, M4, M5, M7, M8, M9) feeds a cascode on pcas,
  held at vdd. Each sink to vss (M1, M2, M6, M10, M11, M12) is on nbias, held at vss. The
  diode-connected replicas sit with their gate at their source (Mbp, Mcp, Mrefp and My at vdd,
  Mbn, Mx, Mcn and Mrefn at vss). MS6 opens the start-up branch, and the PMOS of the inverter
  that makes pdb is off.
- cmfb and the switches. They hold no DC path of their own.
- clkbuf. Static inverters with the clocks low, so each holds one device off in each stage.

``signoff sim`` of the pd_current bench at ff_hot with the core on its schematic, with a device
listing of the same operating point, gave 15.22 uA, of which 15.10 uA flows in the clock buffers'
off pfet_01v8 devices (M3 and M7, 30 and 60 um at L = 0.15) and about 0.1 uA in the bias
generator. The extracted core gives the same figure. Every pulled line sat within 10 uV of its
rail. The bench's two averaging windows agree within 0.02% at every corner, so the transient
had settled.

The bias_check bench also holds pd high through a 0.1 us supply ramp and releases it at 5 us.
The generator alone then draws 0.0017 uA at tt, 0.00003 uA at ss_cold and 0.096 uA at ff_hot,
and vbn is back to 95% of its level 0.15, 0.21 and 0.15 us after the release. It then settles
within 1 uV of its level after a supply ramp.

The planted fault startup_gate_polarity moves the gate of MS6 to pdb. ``signoff sim`` of the
wake_up bench with it applied gave 5.50 us, the whole run after the fall of pd, at tt and
ss_cold, where the output ended at 0.256 and 0.218 V against 0.8 V. At ff_hot it gave 2.40 us,
because leakage starts the generator late. The row fails at two corners. On the redrawn bias
sheet with its resistors in pieces, the same patch gave 5.4999 us at tt with the output at 0.121 V
(2026-12-26). With the fault, the power-down current at tt rises from 0.026 to 0.63 uA, under its
1 uA row, so the fault stays on wake_up, the shortest deck that shows it.

Sampling switches
-----------------

The first sampling gates were lvt transmission gates (80 um n, 160 um p). At ss_cold they gave
92 ohm and 66 ohm of change over 0.7 to 1.1 V in 0.1 V steps, and the held-input run (Terms of
the model, below) showed that their tracking set the SFDR at 1.09375 MHz (74.8 dB).

Transmission gates near Nyquist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sine_nyquist bench runs the sine bench's stimulus at 4.84375 MHz (31 cycles in 64 samples),
and sine_held_nyquist holds its input at each sample as sine_held does. Runs of ``signoff sim``
on 2026-12-25 from 22:10 UTC, core extracted, with the transmission gates. Figures in dB and dBc.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - SFDR
     - h2
     - h3
     - h5
   * - sine_nyquist, tt
     - 83.19
     - -109.64
     - -83.19
     - -93.26
   * - sine_nyquist, ss_cold
     - 63.19
     - -113.79
     - -63.19
     - -71.28
   * - sine_nyquist, ff_hot
     - 101.34
     - -108.90
     - -101.34
     - -116.16
   * - sine_held_nyquist, ss_cold
     - 104.35
     - -116.43
     - -105.56
     - -104.35

At ss_cold the gates missed the 72 dB row by 8.8 dB, and holding the input gave 104.35 dB, so
tracking, not settling or memory, set the figure.

Bootstrapped switch
~~~~~~~~~~~~~~~~~~~

Each sampling gate became the bootstrapped NMOS switch of xschem/bootswitch.sch (M1, lvt, 40 um
in 8 fingers, sizes as the stage's sample_w and sample_nf). A 1 pF MIM capacitor is charged to
vdd whenever p1 is low and sits between the input and the switch gate during P1. This was the
first attempt, and it met the row at every corner. The cell was then changed in steps to keep
its devices within the 1.95 V rating. M2 and M4 were widened and M5 narrowed, so that cb dips at
most 0.24 V below vss at the P1 edge (0.42 V at first). M7 is gated from g instead of the clock,
M6 is 1 um wide, M8 is four times M9, and the body of M6 moved to cb. None of these changed the
on-resistance by more than 2 ohm.

benches/cells/bootswitch_check.spice ramps the supply from 0 in 1 us with the clocks running,
holds every clock low from 3.08 to 7.98 us as in power-down and runs on to 9 us. Its stress
case samples 1.1 V through 100 ohm onto 1 pF that P2 resets to 0.5 V, which gives the largest
boosted gate. Runs of ``signoff sim`` on 2026-12-25 at 23:00 to 23:02 UTC.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed as
     - tt
     - ss_cold
     - ff_hot
   * - on-resistance, worst of 0.7 to 1.1 V (ohm)
     - ron_max_ohm
     - 24.1
     - 22.6
     - 27.8
   * - on-resistance change over 0.7 to 1.1 V (ohm)
     - ron_change_ohm
     - 0.55
     - 0.96
     - 1.38
   * - worst on-resistance in the first P1 after power-down (ohm)
     - ron_resume_max_ohm
     - 23.3
     - 23.9
     - 27.3
   * - boost capacitor at the end of P2, and after 4.9 us of power-down (V)
     - boost_v, boost_pd_v
     - 1.80, 1.80
     - 1.71, 1.71
     - 1.89, 1.89
   * - supply current of the six switches in power-down (nA)
     - idd_pd_na
     - 2.7
     - 0.02
     - 1532
   * - largest terminal difference of any device, M1 and M2 gate-to-bulk aside (V)
     - max_stress_v
     - 1.874
     - 1.872
     - 1.946
   * - gate to bulk of M1 and M2 (V)
     - m1_gate_bulk_v
     - 2.73
     - 2.68
     - 2.74
   * - gate to the lower of input and plate, M1 (V)
     - m1_gate_channel_v
     - 1.63
     - 1.58
     - 1.64

The boost capacitor starts empty. Its first P2 after the supply reaches vdd recharges it, and
the switch at 0.9 V reads 24.3, 22.6 and 26.7 ohm (ron_first_ohm) in the P1 that starts at 1.0
us. The on-resistance is read at one instant, 40 ns into P1, and a rerun of the same deck outside
signoff moved it by up to 0.6 ohm, so the change figures are good to about that.

The switch gate g and ct reach vin + 0.9 vdd, 2.74 V at most. The gate-to-bulk difference of M1 and
M2 exceeds the 1.95 V rating, up to 2.74 V at ff_hot. It does so only while their channels conduct,
and the oxide then sees the gate-to-channel difference, 1.64 V at most. In this stress case, which
samples 1.1 V, every other pair of every device stayed within 1.95 V at the three corners and
through the start-up and power-down, at 1.946 V at ff_hot (M6, the p1t overshoot against cb). It
does not hold at every corner: with the input at the bottom of its range M7 exceeds 1.95 V at
ss_cold (Clock kick and the switch's wells). Four devices depend on their wells for the pairs
that hold. M4 and M5
have their n-well on ct, and M8 and M6 sit in their own p-wells over deep n-well, with the body on
mid and on cb. The layout must draw them so.

The power-down current is leakage. In power-down p1 is low, so M9, M3 and M4 conduct and every
path from vdd to vss holds M5 (gate x at vdd over a source at vdd) or M6 (gate at vss). At
ff_hot the two leak 0.26 uA a switch.

The clock buffer bench now loads the buffer with four bootstrapped switches. Its edges are 0.04
ns or faster and aligned within 0.034 ns at every corner, so the p1 buffer keeps its sizes. The
lighter load lets the Miller kick of its last stage carry p1t 0.10 V above vdd at ff_hot
(overshoot_mv, 113 at tt, 149 at ss_cold, 101 at ff_hot). A trial with the last two stages at a
quarter of their width brought it only to 85 mV.

Clock kick and the switch's wells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 1.946 V above was M6's gate-to-source at every P1 start, with p1t at 1.889 V and cb 58 mV
below vss. cb floats between M3 turning off and M2 conducting, and C1 hands g the charge that
lifts it. The clock itself peaked higher, at 1.99 V, as it fell at the end of P1. The
pre-driver's node rises in about 20 ps and pushes M7's gate charge into p1t, and M7 holds it only
to 0.1 V above vdd through its own resistance while M8 has not yet turned on. No boosted node
moves until p1t has fallen, so none couples onto it. Slower pre-drivers, an lvt M8 or 50 to 100
fF more on the output left 60 to 88 mV. Two changes mend it. M8 of the clock buffer has its own
gate driver (M11, M12 from the buffered input), and M5 went from 60/12 to 20/4, so M8 conducts
before M7's gate rises. M2 of the switch has its body on cb, in M6's p-well, so it conducts
sooner at P1 start and its gate-to-bulk falls from 2.74 to 1.69 V. The same kind of kick remains
on p1b at the start of P1 (1.944 V at ff_hot). Its own driver on M10 took it to 1.925 V but made
outb fall a stage early and the rising-edge skew at ss_cold grew from 0.018 to 0.054 ns, so it
was not kept.

The switch bench now averages the on-resistance over 10 to 45 ns of P1 and prints the peak of
every clock and boosted node. Runs of ``signoff sim`` on 2026-12-26 at 07:18 UTC, every cell on
its schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed as
     - tt
     - ss_cold
     - ff_hot
   * - on-resistance, worst of 0.7 to 1.1 V, averaged (ohm)
     - ron_max_ohm
     - 24.75
     - 22.89
     - 26.89
   * - on-resistance change over 0.7 to 1.1 V (ohm)
     - ron_change_ohm
     - 0.71
     - 0.65
     - 0.94
   * - worst on-resistance in the first P1 after power-down (ohm)
     - ron_resume_max_ohm
     - 24.75
     - 22.89
     - 26.89
   * - peak and low of p1t (V)
     - p1t_peak_v, p1t_low_v
     - 1.846, -0.094
     - 1.764, -0.111
     - 1.927, -0.051
   * - peak and low of p1b (V)
     - p1b_peak_v, p1b_low_v
     - 1.869, -0.091
     - 1.815, -0.123
     - 1.944, -0.033
   * - peak of g and ct (V)
     - g_peak_v, ct_peak_v
     - 2.728, 2.730
     - 2.676, 2.678
     - 2.744, 2.744
   * - peak of x and mid (V)
     - x_peak_v, mid_peak_v
     - 1.843, 1.772
     - 1.758, 1.707
     - 1.925, 1.848
   * - peak and low of cb (V)
     - cb_peak_v, cb_low_v
     - 1.105, -0.188
     - 1.105, -0.271
     - 1.106, -0.079
   * - largest terminal difference, M1's gate-to-bulk aside (V)
     - max_stress_v
     - 1.869
     - 1.891
     - 1.944
   * - gate to bulk and to channel of M1 (V)
     - m1_gate_bulk_v, m1_gate_channel_v
     - 2.728, 1.627
     - 2.676, 1.576
     - 2.744, 1.644

With averaging, the first P1 after power-down reads as the steady one within 0.01 ohm, where the
one-instant reading differed by up to 1.3 ohm. The worst pair of each device at ff_hot, from the
same decks with their waveforms written: M1 gate to channel 1.644 V, M2 gate to cb 1.694 V, M3
and M9 clkb to vss 1.944 V, M4 ct to g 1.932 V, M5 and M7 g to x 1.937 V, M6 clk to cb 1.941 V,
M8 g to vdd 1.918 V, C1 1.892 V. At ss_cold, with the bench's input at 1.1 V, the worst is M7's
x to vdd, 1.891 V, as x dips to -0.18 V after P1. With the input at the bottom of its range x
dips further and M7's drain-to-source exceeds 1.95 V at ss_cold. As p1 falls, M6 opens and x
floats while g is still boosted, so M7 is still off, and the collapse of g and ct pulls x below
vss through M5's gate capacitance until M7 turns on. M7 exceeds 1.95 V the same way at -40 C with
a 1.89 V supply, at ss and at ff, and at ss, -40 C, 1.89 V p1b (M3 and M9) and the gate of the
clock buffer's M8 exceed 1.95 V too. These were seen in a transient of the whole stage with the
core extracted and full-scale inputs alternating +0.4 and -0.4 V differential. The switch bench
gives no figure for them, because its stress case samples 1.1 V only, and neither does ``make
crossings``, which runs that same case and holds no ss, -40 C, 1.89 V crossing. They stand in
signoff/pending. The clock buffer bench gave out_high 1.918 V at ff_hot (1.990 before), with
the edges unchanged (0.038 and 0.035 ns) and the skew at most 0.031 ns. In the stage the
change moved the step at ss_cold from 20.207 to 20.193 ns and the tt error from 0.00302 to
0.00188%, and left SFDR within 0.1 dB.

The wells are unchanged in number: M6 and M2 share a p-well over deep n-well with its body on
cb, M8 has its own on mid, and M4 and M5 share an n-well on ct. The sheet names each.

Stage figures with the bootstrapped switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of ``signoff sim`` on 2026-12-25, core extracted, against the sign-off run with the
transmission gates, all on the final cell, started from 23:03 to 23:23 UTC.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Transmission gates
     - Bootstrapped switch
   * - sine_nyquist.sfdr_db (dB)
     - tt, ss_cold, ff_hot
     - 83.19, 63.19, 101.34
     - 108.65, 79.55, 109.09
   * - sine.sfdr_db (dB)
     - tt, ss_cold
     - 83.8, 74.8
     - 108.61, 112.07
   * - stage.max_err_pct (%)
     - tt, ff_hot
     - 0.0075, 0.0102
     - 0.0060, 0.0023
   * - stage.power_mw (mW)
     - tt
     - 4.94
     - 4.96
   * - step.settle_ns (ns)
     - ss_cold
     - 23.4
     - 19.99

With the bootstrapped switch the Nyquist harmonics at ss_cold are h2 -114.92, h3 -79.55 and
h5 -87.57 dBc, at tt -109.78, -110.82 and -117.58 dBc, and at ff_hot -109.11, -111.37 and -124.32
dBc. The step at ss_cold and 105 C settles in 16.8 ns (20.7 before), and the stretch row
settling_fast (20 ns) is met by 15 ps. The offset bench at tt
without mismatch gives -0.035 mV. Its row is a sigma of 30 seeds (1.53 mV in CI), which was not
rerun.

SFDR against input frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sfdr-sweep`` ran the sine bench at 3, 7, 15, 23 and 31 cycles in 64 samples at the three
corners, on 2026-12-26 from 08:05 UTC, on the final netlists with the core's merged-finger
extraction. The sweep now sets the sine deck's cycle count for each run. Figures in dB and dBc,
from build/sfdr_sweep/sweep.csv. The 7-cycle and 31-cycle points at ss_cold equal the merged runs
of the sine and sine_nyquist benches (Extraction with merged fingers) to the digits shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cycles
     - fin (MHz)
     - SFDR
     - h2
     - h3
     - h5
   * - tt
     - 3, 7, 15, 23, 31
     - 0.47 to 4.84
     - 108.07, 112.93, 112.24, 109.86, 112.91
     - -120.25, -120.48, -119.03, -118.69, -125.93
     - -108.07, -112.93, -112.24, -109.86, -112.91
     - -124.06, -135.48, -124.09, -121.22, -121.02
   * - ss_cold
     - 3, 7, 15, 23, 31
     - 0.47 to 4.84
     - 114.26, 111.19, 102.10, 82.73, 79.19
     - -123.77, -120.37, -115.49, -111.66, -114.00
     - -114.26, -111.19, -103.14, -82.73, -79.19
     - -123.18, -126.21, -102.10, -92.85, -87.26
   * - ff_hot
     - 3, 7, 15, 23, 31
     - 0.47 to 4.84
     - 105.83, 109.87, 109.19, 106.32, 112.45
     - -117.61, -116.40, -116.25, -116.07, -120.49
     - -105.83, -109.87, -109.19, -106.32, -112.45
     - -123.10, -120.22, -122.31, -121.88, -119.73

At tt and ff_hot the SFDR stays between 105 and 113 dB at every frequency, near the 118.8 dB
floor of the spectrum benches. At ss_cold h3 grows with frequency from 15 cycles on, about 24 dB
from 15 to 31 cycles, and leaves 7.2 dB over the 72 dB row at 31 cycles. The sweep of 01:40 UTC
on the earlier netlists (finger-by-finger core, the clock buffer before its change, the amplifier
a tenth smaller) gave 79.85 dB at 31 cycles there, and its table is replaced by this one.

Third harmonic near Nyquist at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the input held from 60 ns into each period, 31 cycles give 109.5 dB at ss_cold, so the h3
growth comes from tracking, not settling. One sine_nyquist run at ss_cold was made for each part
of the sampling network, each on a scratch copy of the stage or deck that was not kept
(2026-12-26, 06:31 to 07:03 UTC, core extracted finger by finger, on the netlists before the
clock buffer change). Figures in dB, SFDR and h3 below the carrier.

.. list-table::
   :header-rows: 1

   * - Variant
     - SFDR
     - h3
   * - unchanged
     - 79.85
     - -79.85
   * - switch M1's body on the input, so no body effect
     - 79.90
     - -79.90
   * - M1's and M2's bodies on the input
     - 80.18
     - -80.18
   * - junction areas zero on the bottom-plate side (M1's source, the P2 gates' plate terminal)
     - 80.04
     - -80.04
   * - junction areas of the switch zero on a, cb and x
     - 79.85
     - -79.85
   * - junction areas of the top-plate gates zero
     - 79.93
     - -79.93
   * - top-plate gates four times wider (40/80 um in 8 fingers, against 10/20 um in 2)
     - 108.18
     - -108.18

The on-resistance of the P1E gates on the summing nodes sets the growth. Neither the switch's
body effect nor any junction on the bottom or top plates does, so no change to the sampling
switch removes it, and the switch stays as it is. Whether the gates act through the top-plate
voltage at the P1E edge or through the amplifier's open-loop swing in P1 was not separated.
Wider top-plate gates add capacitance and charge at the summing nodes, which costs settling and
offset, so their size is left to the drawing of the whole stage, where they move into the core
(design review R23). The row sfdr_nyquist holds with 7.2 dB of margin as the gates are.

Model with the bootstrapped switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch's gate drive is the charge of its boost capacitor, so no DC or AC analysis can hold it
on. The sampling deck (benches/model/sampling.spice) runs one clocked transient of two periods
for each input level from 0.6 to 1.2 V in 10 mV steps. The on-resistance is read 40 ns into the
second P1 with b held 1 mV above a. The source of one side's network ramps at 5 V/us through the
level, and the lag of each node is its offset from the source, averaged over 4 ns once the ramp
has settled, less its offset before the ramp. The capacitors still come from an AC analysis,
with the clock low. The deck writes the same files as before, and the model is unchanged.
Runs of ``signoff sim signoff/decabo.toml model`` on 2026-12-25, at 22:55 UTC (tt) and 23:04
UTC (ss_cold), core extracted, on the cell before M6's body moved to cb.

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - Printed as
     - tt
     - ss_cold
   * - Ron at vcm (ohm)
     - ron_vcm_ohm
     - 24.4
     - 22.6
   * - Ron change, 0.7 to 1.1 V (ohm)
     - ron_change_ohm
     - 0.71
     - 0.70
   * - gate capacitance change, 0.7 to 1.1 V (pF)
     - cg_change_pf
     - 0.013
     - 0.016
   * - largest static bow over +-0.8 V (uV)
     - bow_uv
     - 85
     - 18
   * - h3 of the lag term and of the whole network (dBc)
     - tracking_h3_term_db, tracking_h3_network_db
     - -148.9, -167.8
     - -142.8, -141.3
   * - SNDR, 4096 samples, noise on (dB)
     - sndr_db
     - 69.29
     - 70.82
   * - SFDR, 4096 samples, noise on (dB)
     - sfdr_db
     - 93.32
     - 94.86

sndr_model holds at 70.8 dB. model_agreement did not at first. On the sine bench's stimulus at tt
the model gave 120.06 dB and the transistors 108.62 dB, 11.4 dB apart against the 3 dB row. Two
causes were found and mended.

- The transistors' SFDR was set by the start-up tail of the common-mode loop in the first samples
  of the record (Start of the clocked benches). With the outputs held at vcm for the operating
  point the transistors gave 112.9 dB, set by h3 (-112.93 dBc), and the model 109.15 dB, 3.78 dB
  apart (model bench at tt, 23:36 UTC).
- The static error e(vout) was fitted to the second read of each staircase level only. At about
  2 uV of h3 the eight reads scatter by a few uV, and the cubic follows the scatter. Each level is
  reached by the same step, so the memory that the first read carries (5 to 7 uV) is a constant
  that the fit's offset takes. Fitted to both reads, the same run's data give a model h3 of
  -112.68 dBc, 0.25 dB from the transistors.

In the CI run of 2026-12-26, 01:08 UTC, the model gave 112.31 dB against the transistors' 112.99
dB, 0.67 dB apart, with both fixes in.

The fault sampling_gate_slip used to cut the sampling widths to a tenth. On the bootstrapped
switch that slip is no longer caught. ``signoff sim signoff/decabo.toml model --corner ss_cold``
with sample_w cut from 40 to 4 um (2026-12-25, 23:28 UTC, final cell) gave 279.3 ohm at vcm and
10.9 ohm of change, a lag-term h3 of -136.6 dBc and sndr_db 70.82 dB. The boosted switch keeps its
on-resistance nearly constant at any width, so a narrow switch only adds a linear lag, which the
model's SNDR does not see. Model fault, below, gives the slip that replaced it.

Margin round before drawing
---------------------------

Before the core is drawn, one sizing round bought margin on the dynamic range and on the common-mode
loop of booster_n. No device changed its name, connections or finger count, so the layout takes
the new width per finger from the netlists. Co went from 5 to 10 units a side (2.5 pF), which
lowers the amplifier's noise at the output because that noise falls with the load. The amplifier's
currents went up so that settling keeps pace with the larger load. The tail grew more than the top
sources, so the cascode branches and sinks grew less than the input pair and the noise factor fell
too. In booster_n the sense tails were doubled and the diode Md widened, which moves the pole at
its node cm away from the common-mode crossover.

Widths in um. L and nf are unchanged, and currents are at tt, per device.

.. list-table::
   :header-rows: 1

   * - Device
     - L, nf
     - W before
     - W after
     - Current before (uA)
     - Current after (uA)
   * - M1, M2 input pair
     - 0.4, 24
     - 120
     - 173
     - 344
     - 498
   * - Mt tail
     - 1, 16
     - 160
     - 231
     - 687
     - 997
   * - M3, M4 top sources
     - 0.5, 36
     - 360
     - 490
     - 810
     - 1081
   * - M5, M6 PMOS cascodes
     - 0.35, 24
     - 240
     - 240
     - 466
     - 583
   * - M7, M8 NMOS cascodes
     - 0.35, 10
     - 100
     - 130
     - 466
     - 583
   * - M9, M10 fixed sinks
     - 1, 8
     - 68
     - 85.6
     - 288
     - 364
   * - M11, M12 cmc sinks
     - 1, 4
     - 40
     - 52.2
     - 178
     - 219
   * - booster_n Mqt1, Mqt2 sense tails
     - 1, 1
     - 2.3
     - 4.6
     - 9.1
     - 18.8
   * - booster_n Md diode
     - 0.5, 1
     - 4.1
     - 9
     - 11.5
     - 22.9

The figures before are from ``signoff sim signoff/decabo.toml BENCH --corner CORNER`` of each bench
on the unchanged sources, and the figures after from ``signoff run signoff/decabo.toml`` of
2026-12-25 (13:26 UTC) and ``make crossings`` of the same day (13:31 UTC), all on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - Before
     - After
     - Limit
     - Aim
   * - dynamic range, estimate (dB)
     - tt
     - 68.37
     - 69.22
     - at least 68
     - at least 69.0
   * - amplifier noise at the output (V2)
     - tt
     - 3.00e-8
     - 2.17e-8
     -
     -
   * - booster_n common-mode phase margin (deg)
     - ff_hot
     - 49.5
     - 68.1
     - at least 45
     - at least 50
   * - booster_n common-mode phase margin (deg)
     - ff, -40 C, 1.89 V
     - 52.8
     - 69.4
     - at least 45
     - at least 50
   * - DC gain at 1.71 V (dB)
     - ff_hot
     - 80.88
     - 81.27
     - at least 80
     - stays met
   * - settling to 0.05% (ns)
     - ss_cold
     - 21.92
     - 21.86
     - at most 20 (stretch)
     - met, with 1 mW of power margin
   * - power (mW)
     - tt
     - 3.91
     - 4.92
     - at most 6
     - at most 5

The common-mode margin of booster_n is now at least 68.1 degrees at every corner and crossing, and
the least margin of all the loops is booster_p's common mode, 56.5 degrees at ss with the passives
low. Every other row stays met. The offset sigma fell from 1.63 to 1.36 mV with the larger input
pair, and start-up takes at most 2.3 us. An earlier sign-off run of the same day, made
before the wire loads left the leaf cells, gave 22.5 ns at ss_cold. The sinks give 34% of the amplifier noise, the input
pair 30% and the top sources 23%.

Two other steps were tried and dropped. In the intermediate sizing, a tail of 208 um instead of
220 um gave 69.16 dB and 23.6 ns at ss_cold, against 69.24 dB and 22.7 ns. Cb of booster_p at
0.2 pF instead of 0.25 pF gave 21.93 ns against 21.86 ns and cost 2 degrees of its common-mode
margin.

The settling aim is missed. The best figure within 1 mW of the power limit is 21.9 ns at ss_cold,
at 4.92 mW. Slewing takes about 12 ns of it. The outputs end P1 0.15 V beyond the last sample and
move another 0.25 V while the amplifier runs open loop between the fall of p1 and the rise of p2,
so the amplify phase starts 2.0 V from its target rather than 1.6 V. Both the slewing and the
linear tail scale with the load over the current, and Co was doubled for the noise aim. An
intermediate sizing at 4.77 mW settled in 22.7 ns. Extrapolated, 20 ns needs about 5.3 mW, which
leaves 0.7 mW of margin.

The combination of ss transistors, low passives, 1.71 V and 105 C is reached by ``make
crossings`` through the row settling_hot. Settling there takes 22.9 ns, against 24.5 ns before
the round (see the design failures for the wider cascodes tried first).

Slew current for settling_fast
------------------------------

On the drawn core with the bootstrapped switches the stretch row settling_fast still missed, at
20.207 ns at ss_cold. At the P2 edge the output sits 1.72 V from its target, left by three clock
edges rather than by drift: the opening of P2 moves it 0.13 V toward zero, the closing of P1
kicks it 0.30 V outward and the opening of P1E 0.066 V back. The step then slews at 0.143 V/ns
for about 10 ns, followed by about 10 ns of linear settling with a time constant near 1.8 ns. The
slew current is the smaller of the tail's and the top sources' (826 uA from the tail while
slewing at ss_cold), and the top sources carry only 8% more than the tail, so both had to grow
together. An output reset in P1 was ruled out, because it would halve the 1.6 V step that the
row names.

The fourth attempt widens the tail, the top sources, the NMOS cascodes and both sink pairs by a
tenth, with L and nf unchanged. The input pair and the PMOS cascodes stay, because a wider M5
slows booster_p's recovery. A trial that scaled the finger widths of the old extraction gave
19.37 ns at 5%, 18.61 ns at 10% and 17.92 ns at 15% (2026-12-26, 06:33 to 06:40 UTC), and 10%
was kept for margin and to keep dc_gain_low_supply away from its limit. M11 and M12 are 58 um,
because 57.0 to 57.6 um fail the core's DRC (Design failures). ``make layout`` draws every width
within 0.042%, the core grows from 219.48 to 226.11 um high, and benches/core_wires.spice took
the new extraction's wire loads (f1 and f2 284.8 and 278.8 fF, from 271.5 and 265.5).

.. list-table::
   :header-rows: 1

   * - Device
     - W before (um)
     - W after (um)
     - Current after, tt (uA)
   * - Mt tail
     - 231
     - 254
     - 1099
   * - M3, M4 top sources
     - 490
     - 539
     - 1187
   * - M7, M8 NMOS cascodes
     - 130
     - 143
     - 638
   * - M9, M10 fixed sinks
     - 85.6
     - 94.2
     - 403
   * - M11, M12 common-mode sinks
     - 52.2
     - 58
     - 235

The row is met on both netlists (Extraction with merged fingers): 18.615 ns finger by finger and
18.562 ns merged at ss_cold, with power at 5.32 mW at tt. The runs on the finger extraction
(2026-12-26, 06:54 to 07:44 UTC) gave every other row at its tightest corner still met: pm_main
81.17 degrees at ff_hot, pm_boost_p_cm 60.05 at ff_hot, dc_gain 94.29 dB at ff_hot and 81.00 dB
at 1.71 V, dynamic range 69.13 dB at tt, sfdr_nyquist 79.23 dB at ss_cold and the offset sigma
1.43 mV. At ff_hot the PMOS cascodes M5 and M6 remain the only devices past BSIM's vdsat at the
swing ends, by 28 and 31 mV against 33 and 36 mV before. The sign-off runs give every figure of
the final netlists.

Model
-----

The model bench (flow/model.tcl, the command bench model of signoff/decabo.toml) runs at the
corners of its two rows, tt and ss_cold. Through the header and the cells that signoff supplies it
runs the block simulations below, with the core extracted and the rest on its schematic, then fits
the parameters (meas/model.py), runs model/decabo_stage.sv in Icarus and prints the figures. At tt
it also runs the sine bench's own deck on transistors, beside the block simulations.

.. list-table::
   :header-rows: 1

   * - Block simulation
     - Deck
     - Parameters
   * - sampling switch in a clocked transient at each input level, 0.6 to 1.2 V, read in P1
     - benches/model/sampling.spice
     - Ron(v), a quartic about vcm; the top-plate gate's resistance from an operating point
   * - one side's sampling network in the same transient, its source ramping through the level
     - benches/model/sampling.spice
     - Cg(v), the switches' capacitance at the input; the lag of the whole network for
       comparison
   * - capacitors at 1 MHz
     - benches/model/sampling.spice
     - Cs, Cf
   * - clocked staircase, 8 levels held 2 samples
     - benches/stage.spice
     - e(vout), offset and odd terms to the cubic
   * - DC gain over the output range
     - benches/gain.spice
     - 1/A(vout), a quartic
   * - closed-loop AC of the amplify configuration
     - benches/model/closed_loop.spice
     - tau from the -3 dB bandwidth, beta at 1 MHz
   * - full-scale step with two stretched amplify phases
     - benches/step.spice
     - slew rate from 30% to 70% of the step, the slower direction
   * - .noise of the amplify configuration
     - benches/noise.spice
     - the amplifier's output noise

The figures below are from the CI run of 2026-12-25 that started at 18:22 UTC, except ff_hot,
which no row needs and CI does not run. It is from ``signoff sim signoff/decabo.toml model
--corner ff_hot`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - Printed as
     - tt
     - ss_cold
     - ff_hot
   * - Ron at vcm (ohm)
     - ron_vcm_ohm
     - 28.9
     - 92.4
     - 20.1
   * - Ron change, 0.7 to 1.1 V (ohm)
     - ron_change_ohm
     - 30.8
     - 76.2
     - 13.1
   * - gate capacitance change, 0.7 to 1.1 V (pF)
     - cg_change_pf
     - 0.43
     - 0.85
     - 0.11
   * - top-plate gate, differential half (ohm)
     - r_top_ohm
     - 77.0
     - 249.7
     - 53.6
   * - Cs = Cf (pF)
     - cs_pf
     - 1.027
     - 1.164
     - 0.899
   * - largest static bow over +-0.8 V (uV)
     - bow_uv
     - 120
     - 89
     - 185
   * - offset, input-referred (mV)
     - offset_mv
     - -0.012
     - -0.001
     - -0.004
   * - lowest open-loop gain (dB)
     - min_gain_db
     - 102.4
     - 104.6
     - 94.8
   * - beta
     - beta
     - 0.405
     - 0.414
     - 0.395
   * - closed-loop bandwidth (MHz)
     - bandwidth_mhz
     - 114.5
     - 95.3
     - 143.4
   * - GBW, bandwidth over beta (MHz)
     - gbw_mhz
     - 282.6
     - 230.4
     - 362.9
   * - closed-loop time constant (ns)
     - tau_ns
     - 1.39
     - 1.67
     - 1.11
   * - differential slew rate, slower direction (V/us)
     - slew_v_per_us
     - 194.7
     - 132.2
     - 286.3
   * - amplifier output noise (uV2)
     - amp_noise_uv2
     - 21789
     - 15686
     - 32824
   * - kT/C at the output, 2kT(Cs+Cf)/Cf^2 (uV2)
     - ktc_noise_uv2
     - 16141
     - 11059
     - 23237
   * - SNDR, 4096 samples, noise on (dB)
     - sndr_db
     - 69.18
     - 69.88
     - 67.62
   * - SFDR, 4096 samples, noise on (dB)
     - sfdr_db
     - 84.33
     - 77.05
     - 91.66

Sampling lag against the whole network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench prints the h3 that the model's lag term and the AC lag of the whole sampling network
give on the model's 4096-sample sine (design review R10). At ss_cold they are -76.8 and -76.2 dBc,
0.6 dB apart. At tt they are -97.5 and -98.7 dBc, 1.3 dB apart, which misses the 1 dB that the
review asked for. It is a listed miss: at tt the tracking term is 13 dB under the static bow and
moves the model's SFDR by under 0.5 dB. The gates' own capacitance matters as much as their
resistance at ss_cold, where it changes by 0.85 pF over the input range. The first model, with
Ron alone, gave an h3 of -79.8 dBc at ss_cold on its sine. Adding the gates' capacitance at the
input took the lag term to -78.2 dBc, and the plate's share of its own gate (Cg/4) to -76.8 dBc.
The first figure came from ``signoff sim signoff/decabo.toml model --corner ss_cold`` on
2026-12-25 at 17:17 UTC, and the other two from the sampling deck rerun on that run's netlists in
signoff's environment, while the model was built.

Terms of the model
~~~~~~~~~~~~~~~~~~

Each row below reruns the model on the block simulations of the CI run above with some terms off,
by ``tclsh flow/model_terms.tcl FOLDER TERM...`` on a copy of build/signoff/decabo/spec/model/tt
or ss_cold. The 64-sample figures use the sine bench's stimulus with noise off, and the transistor
figures are the sine bench's in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Terms off
     - Model SFDR, 64 samples (dB)
     - Model h3 (dBc)
     - Transistor h3 (dBc)
   * - tt
     - none
     - 83.97
     - -83.97
     - -83.84
   * - tt
     - tracking, gain, noise (e(vout) alone)
     - 84.46
     - -84.46
     - -83.84
   * - ss_cold
     - none
     - 76.83
     - -76.83
     - -74.77
   * - ss_cold
     - tracking
     - 103.94
     - -103.94
     - -74.77

At tt the static bow alone gives h3 within 0.6 dB of the transistors', so the SFDR there is the
bow (design review R9). At ss_cold the model without its tracking term misses the transistors' h3
by 29 dB, and with it comes within 2.1 dB. The agreement row is at tt only.

One sine run at ss_cold, ``signoff sim signoff/decabo.toml sine_held --corner ss_cold`` on
2026-12-25 at 17:04 UTC with the core extracted, held each of the 64 input values from 60 ns into
the period before its sample, through a 1 ns ramp while the sampling gates are off
(benches/sine_held.spice). It keeps the history of the outputs and removes dv/dt at the sampling
edge. SFDR rose from 74.8 to 105.0 dB (h3 -108.8, h5 -105.0 dBc), so the ss_cold SFDR is tracking,
not memory.

Model fault
~~~~~~~~~~~

With the transmission gates, the fault sampling_gate_slip dropped a zero from the sampling widths in
the stage's .param line, so every sampling gate was a tenth of its width. Before it was run, its
effect was worked on the model with the ss_cold parameters and Ron scaled ten times: Ron near 920
ohm at vcm and sndr_db 59.2 dB, under the 62 dB row. The fault run gave Ron of 1175 ohm at vcm,
833 ohm of change, h3 of -57.0 dBc and sndr_db 56.7 dB, so sndr_model failed. The bias resistor at
twice its length, the first candidate, was worked the same way and left sndr_db at 70.3 dB (design
review R11).

On the bootstrapped switches the slip is a wire in the switch's sheet: the gate of M2, which ties
the boost capacitor's bottom plate to the input during P1, is taken from the clock pin instead of
the boosted node g. Each candidate was run by ``signoff sim signoff/decabo.toml model --corner
ss_cold`` with its patch on a copy, on 2026-12-25, and the expectation written before each run is
given beside its result.

.. list-table::
   :header-rows: 1

   * - Slip
     - Expected
     - Result
   * - sample_w at a tenth (23:28 UTC)
     - not worked before the run
     - 279 ohm at vcm, 10.9 ohm of change, sndr_db 70.82 dB, not caught
   * - M1's gate on clk instead of g
     - under 40 dB, or a failed fit
     - the model's output held no tone, so the bench stopped with no figure, which is no catch
   * - boost capacitor at 7 by 7 um instead of 22 by 22
     - 40 to 55 dB
     - 70 ohm at vcm, 47 ohm of change, sndr_db 69.70 dB, not caught
   * - Rb at Rcn's length (107.28 um, four times)
     - 20 to 40 dB, from a sixteenth of the slew current
     - slew rate 25.5 V/us against 132, sndr_db 68.51 dB, not caught
   * - M2's gate on clk instead of g
     - 55 to 68 dB
     - Ron 130 kohm at vcm, sndr_db 5.49 dB, caught

The expectations were far off for every candidate but the first, because none was worked on the
model beforehand as the transmission gates' slip was. The constant-gm bias moved the slew current
by a factor of five, not sixteen, for a resistor four times as long. With M2's slip the sampling
deck reads the switch as open (130 kohm at vcm). How the slip keeps the boost from the switch's
gate was not traced. The planted patch is the last row.

Drawn schematics
----------------

Every leaf cell was redrawn in xschem with wires (design review D5), and the scripts that had
typed four of them went. Before and after, each cell was netlisted by ``make netlists``, its
continuation lines joined, its comment lines dropped and its lines sorted. The two sorted
netlists were equal for every cell, line for line, which covers the port order, each device's
connections and every parameter.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sorted netlists
   * - ota_main
     - 13
     - equal
   * - booster_n
     - 20
     - equal
   * - booster_p
     - 20
     - equal
   * - bias
     - 45
     - equal
   * - cmfb
     - 20
     - equal
   * - tgate
     - 2
     - equal
   * - clkbuf
     - 10
     - equal

The bootstrapped switch and the bias generator were redrawn again later (design review D15),
the switch around its boost capacitor with the charging devices on one side, the gate path on the
other and M1 and M2 below, and the bias generator in labelled sections for the constant-gm core,
the bias lines, the start-up, the power-down devices and the wire loads. Each sheet was netlisted
by ``make netlists`` before and after its redraw and the lines sorted. The two sorted netlists
were equal line for line: 23 lines for the switch and 142 lines (89 devices, the resistors in
their drawn pieces) for the bias generator, on 2026-12-26.

``make schematic-images`` draws doc/img/ota_main.png, booster_n.png, booster_p.png,
bootswitch.png and bias.png from the sheets (doc/schematic_image.py, which needs the cairosvg
package; CELL:WIDTH sets a wider picture, as for bias). The fault
swapped_booster_pair was rebased on the new booster_n sheet, where its two input pins now sit on
each other's gate wire.

Benches and flows
-----------------

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - benches/board.spice
     - everything between the deck's ideal sources (vsupi, vcmi, p1i, p1ei, p2i, vinpi,
       vinni) and the stage placed as xdut, as the ADC presents it
   * - benches/board_linear.spice
     - the amplify-state board: p2 high, p1 and p1e low, each loop brought out in a pair of
       nodes and joined by a probe (a zero-volt source and a zero current source) whose AC parts
       the loop-gain deck switches on one at a time
   * - benches/clocks.spice
     - supply, reference and 100 ns clocks
   * - benches/sine_input.spice, sine_drive.spice
     - the coherent input at the deck's fin and the run of the sine bench, shared with its
       floor twin and with sine_nyquist.spice (31 cycles in 64 samples). sine.spice sets fin
       from a cycle count of 7 in 64 samples, which the SFDR sweep sets for each run
   * - benches/sine_held_input.spice
     - the input held at each sample, at the deck's fin, for sine_held.spice and
       sine_held_nyquist.spice, which share the sine bench's run
   * - benches/step_drive.spice
     - sources, clocks and the run of the step bench, shared with its floor twin
   * - benches/pd_current.spice, wake_up.spice
     - the stage with pd high and the clocks low, and the stage released from power-down with
       the clocks starting at the fall of pd
   * - benches/core_wires.spice
     - lumped wire loads of the core for the linear benches, estimated from the extraction of
       the drawn core (``signoff extract signoff/core.toml core``, 2026-12-25, ten Co units a
       side): each net's wiring capacitance to ground and to the nets it does not couple to,
       and the couplings that act as capacitors of their own (plates to top plates, input to
       input, output to output)
   * - benches/floor/ideal_stage.spice
     - the same caps and clocks with ideal switches and a one-pole amplifier of 8.5 mS and
       100 dB, so that whatever the spectrum or settling benches see beyond a first-order
       response comes from the simulator and the measurement
   * - benches/model/
     - block simulations of the model that no other bench makes
   * - layout/pieces.tcl
     - drawing procedures that the core's block scripts import; each block's own wiring stays
       in its script
   * - flow/extract_core.tcl
     - Magic's flat extraction of the drawn core, capacitance only, once with each net's
       junction area spread over the devices that touch it (build/layout/core_fingers.spice)
       and once as Magic lumps it (core_magic.spice), run by ``make layout``
   * - flow/crossings.list
     - which benches ``make crossings`` runs at which crossings

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``tclsh flow/netlist.tcl OUTDIR CELL...``
     - netlists each leaf cell alone as a .subckt (``make netlists``). A cell that instantiates
       another fails, because signoff loads every leaf cell from its own file.
   * - ``tclsh flow/bench_times.tcl RUNFOLDER``
     - the seconds from each bench run's deck to its last log in a finished signoff run, and the
       sum for each bench
   * - ``tclsh flow/merge_fingers.tcl FINGERS MAGIC OUT SCHEMATIC...``
     - merges each device's parallel fingers of the core's finger netlist into one device (summed
       W, nf the finger count, junction areas and perimeters summed per terminal), drops the
       shorted dummies and moves their zero-volt junctions onto a device on the same net and
       body, keeps every wiring capacitor, and names the inner nets as the schematic does. It
       fails on a line it cannot read, and unless each net pair's wiring capacitance equals
       Magic's, each net's junctions per body equal the finger netlist's, no m is written, and
       every transistor pairs with a schematic device of the same model, length, width within
       1% and nf (``make layout``, which writes build/layout/core_merged.spice)
   * - ``tclsh flow/crossings.tcl [--benches "BENCH..."] [CORNER...]``
     - the benches of flow/crossings.list at their crossings: the shortest bench of each block
       at every crossing, pd_current and wake_up at ss, 105 C, 1.71 V and ff, -40 C, 1.89 V, and
       the sine bench at ff, 105 C, 1.71 V (``make crossings``, with CROSSING_BENCHES to run only
       some benches). A missed row is printed and the flow goes on. A bench that gives no figure
       stops it.
   * - ``tclsh flow/sfdr_sweep.tcl``
     - the sine bench at 3, 7, 15, 23 and 31 cycles in 64 samples at tt, ss_cold and
       ff_hot, from flow/sfdr_sweep.toml, with a table of SFDR, h2, h3, h5 and SNDR in
       build/sfdr_sweep/sweep.csv (``make sfdr-sweep``)
   * - ``tclsh flow/mismatch.tcl``
     - the step bench at ss_cold and the stage bench at tt on 30 fixed mismatch seeds, each
       sample and the worst (``make mismatch``)
   * - ``tclsh flow/model.tcl``
     - the model bench, run by signoff with its environment
   * - ``tclsh flow/model_terms.tcl FOLDER TERM...``
     - refits a finished model run with terms off (tracking, bow, gain, noise) and prints the
       model's figures

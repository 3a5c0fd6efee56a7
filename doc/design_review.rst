Design review
=============

The plan was reviewed before circuit work by reviewers who had only the specification, the
plan and the locked limits. They worked concrete cases by hand and ran no simulation. A second
review of the plan added case S1, a review of its layout and model sections added R9 to R12, and
a reading of the first cut's netlists, benches and sign-off logs added D1 to D5. A third round,
on the power-down mode, the whole stage drawn and the residue stage, added R13 to R17, and a run of
the core-drawn stage as CI and a new user run it added D6 to D9. A run of the power-down stage's
CI pinned to two cores and a reading of its benches, switch and sheets added D10 to D16, a review
of the plan for a two-core sign-off added R18 to R22, and a review of the plan for drawing the
whole stage added R23 to R25. Each row gives the failing case,
its severity, what the design does about it and the run that covers it. Runs named here are ``make sim`` or ``signoff run`` on
the schematic unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Linear benches with 1 Tohm DC paths let junction gmin and hot leakage pull the
       floating nodes (cmc above all) far from the clocked operating point, so gain, phase
       margin and noise would be measured at a point the stage never has.
     - Blocks dc_gain, the six phase margins and dynamic_range.
     - 100 Mohm noiseless twins across Cs and Cf, and 10 Mohm from cmc to the output common
       mode plus vbn minus vcm (benches/board_linear.spice). Each linear bench prints its
       operating point; the stage bench prints the same nodes at the end of its last P2.
     - gain and stage benches at every corner (doc/verification.rst). Every node agrees within
       5 mV but the top-plate common mode at ff_hot (6.1 mV), which stays in signoff/pending.
   * - R2
     - During P1 the amplifier runs open loop. The bottom-plate jump kicks the top plates,
       and the outputs integrate the kick and the offset towards a rail before P2.
     - Degrades settling margin.
     - P1E gates tie both top plates to vcm and to each other (10/20 um lvt gates, so the
       kick dies in about 1 ns). Settling is measured from the drifted start.
     - step bench prints vd_edge_up_v and vd_edge_down_v. ``make mismatch`` runs it at ss_cold
       on the 30 offset seeds with the core extracted, outside CI: 25.7 ns and 1.45 V at the
       P2 edge at worst (doc/verification.rst).
   * - R3
     - The headroom budget forces a noise factor near 4.3, so the estimate lands at 68 dB.
     - Blocks dynamic_range.
     - Co of 1.25 pF a side in the core array; sinks at L = 1 to cut their flicker, which
       was the largest term at L = 0.5; input pair widened to gm/Id near 17.
     - noise bench at tt, which prints the main contributors.
   * - R4
     - Sinks sized at tt go into triode at -0.8 V at ff_hot as overdrives grow 1.45 times.
     - Blocks dc_gain at ff_hot.
     - vcm at 0.9 V; sinks at L = 1 with 0.3 V of vds; every stack device printed by the
       headroom bench.
     - headroom and gain benches at every corner; the crossings run by make crossings.
   * - R5
     - Standard pfet_01v8 cascodes need a gate near 0.1 V at ss_cold, below booster_p's
       range.
     - Blocks dc_gain at ss_cold.
     - PMOS cascodes are pfet_01v8_lvt; booster_p's output sits near 0.75 V at ss_cold.
     - headroom bench prints py1/py2 and the margins of booster_p's output cascodes.
   * - R6
     - A one-pole settling budget at tt hides 34 to 36 ns at ss_cold.
     - Degrades settling margin.
     - Main loop near 85 degrees of phase margin, booster unity-gain frequencies at 2 to 3
       times the main loop's.
     - step bench at ss_cold; loops bench.
   * - R7
     - Offset runs of 3 us each and long clocked benches push CI past 30 minutes.
     - Misses the CI time aim.
     - Clocked benches start with cmc near its settled level (.ic) and inside P1, offset runs
       last 0.5 us, the sine bench 6.8 us.
     - CI log, which gives the time of make test.
   * - R8
     - Without the sampling gates' tracking distortion the model's SFDR would not match the
       transistors'.
     - Likely blocks model_agreement.
     - The model lags each plate behind the input by Rs (Cs + Cf + Cg(v)) + Ron(v) (Cs +
       Cg(v)/4) + R_P1E (Cs + Cf), with Ron(v) from a DC sweep of the sampling gate and Cg(v),
       the gates' own capacitance at the input, from an AC run of one side's sampling network.
       The gates' capacitance changes by 0.85 pF over the input range at ss_cold and adds as
       much lag change as Ron, so the term carries it.
     - The model bench prints h2, h3 and h5 of both sides. At ss_cold the model with the
       tracking term off gives h3 near -104 dBc against the transistors' -74.8 dBc, and with it
       on -76.8 dBc (doc/verification.rst, model terms).
   * - R9
     - At tt the staircase error is a static bow whose cubic gives the sine's h3, which gain,
       settling and tracking cannot explain.
     - Blocks model_agreement.
     - The amplify target carries e(vout), a fit to the staircase bench at the model's corner:
       offset plus the odd terms up to the cubic, from the second read of each held level after
       the two warm-up reads. The staircase climbs one way, so its even part is history that
       the sine does not show (transistor h2 is -122 dBc at tt). At ss_cold, one sine run with
       the input held at each sample from 60 ns into the period before gave 105.0 dB of SFDR
       against 74.8 dB, so there the SFDR is tracking, not memory.
     - The model at tt with e(vout) alone gives h3 0.6 dB from the transistors', and the whole
       model's SFDR is within 0.2 dB of theirs (doc/verification.rst, model terms).
   * - R10
     - A lag of (Rs + Ron)(Cs + Cf) doubles the nonlinear part of the tracking term, and kT/C
       written as 2kT(Cs + Cf) a side doubles the noise.
     - Misleads the ss_cold model and costs sndr_model margin.
     - Each plate has its own gate in the lag above. kT/C enters as kT/(Cs + Cf) a side, drawn
       independently, 2kT(Cs + Cf)/Cf^2 differential at the output.
     - tests/test_model.py: a DC input with noise on gives 2kT(Cs + Cf)/Cf^2 plus the
       amplifier's noise within 5%, and a known lag gives its analytic error. The model bench
       prints the h3 of its lag term and of the AC run of the whole sampling network on the
       same sine: 0.6 dB apart at ss_cold, and 1.3 dB at tt, a listed miss in signoff/pending
       (there tracking sits 13 dB under the static bow).
   * - R11
     - The planned model fault moved the figures by about as much as the agreement window, and
       the sampling size was typed in four places.
     - Fails CI.
     - The sampling and top-plate gate sizes are .params of the stage, used by the stage, the
       model's sampling deck and the on-resistance cell bench. The bias resistor at twice its
       length was worked first, on the model with the ss_cold parameters scaled as that slip
       would scale them (slew a quarter, 132 to 33 V/us, tau doubled, 1.67 to 3.3 ns).
       sndr_db stayed at 70.3 dB, because the sine's largest step between samples is 0.54 V. The
       planted fault is the sampling widths' .param line losing a zero, written down first as
       Ron ten times higher and sndr_db near 59 dB at ss_cold.
     - ``signoff run signoff/decabo.toml --only faults``: sampling_gate_slip fails
       sndr_model (56.7 dB, Ron at vcm 1175 ohm, doc/verification.rst).
   * - S1
     - At fast, 105 C and 1.71 V the high output at 1.3 V leaves 0.41 V for the top stack,
       less than its Vdsat, so gain and linearity fall at the swing ends while every locked
       corner passes.
     - Degrades dc_gain and sfdr at a crossing no locked corner covers.
     - Held in part. M5 is 244 mV past BSIM's vdsat there, but gain is 80.9 dB and SFDR
       80.8 dB. Wider M5 and a higher folding node did not help (doc/verification.rst), so
       the sizes stay and both figures became rows.
     - rows dc_gain_low_supply and sfdr_low_supply, at ff_hot with the supply at 1.71 V.
   * - R12
     - The kit's Magic generators take the width of one finger, while the netlists give the
       total W (M1 has W = 120 and nf = 24 in the first cut). A script that passes W on draws
       every device nf times too wide. A generator's own guard ring on each piece would also
       keep the cross-quad pieces apart.
     - Blocks lvs and every row on the extracted core.
     - Each block script reads W, L and nf from the netlist, passes W/nf with guard 0 inside
       its own tap rings, and prints drawn against netlist width for every device, stopping
       on a difference over 1%. The input pair is a cross-quad of four pieces a device, ABBA
       over BAAB.
     - ``make layout`` (largest difference 0.023%, M1 and M2) and the lvs check of
       signoff/core.toml (89 devices and 17 ports match).
   * - D1
     - The clocked stage reached the amplifier only through core_open, so a layout of the
       cell core would have left every clocked bench on the schematic.
     - Blocks settling and sfdr on the extracted core.
     - The stage instantiates stage_ring and the drawn cell core. core_open, with its loops
       brought out, stays for the linear benches on the schematic.
     - step and sine runs of signoff/decabo.toml and the step run of signoff/core.toml, which
       name every cell but the core as schematic.
   * - D2
     - The leaf cells carried wire-load capacitors, which LVS would find in the schematic and
       not in the layout.
     - Blocks lvs.
     - Wire loads left ota_main and both boosters. The linear benches take lumped loads from
       the extraction of the drawn core in benches/core_wires.spice.
     - lvs check of signoff/core.toml.
   * - D3
     - The dynamic range was 68.37 dB at tt against 68, an estimate with 0.4 dB of margin.
     - Degrades a margin.
     - One sizing round before drawing: Co doubled to ten units a side, the amplifier's
       currents raised by about 40% (doc/verification.rst, margin round).
     - noise bench at tt with the extracted wire loads: 69.21 dB.
   * - D4
     - The common-mode loop of booster_n had 49.5 degrees at ff_hot and 52.8 at ff, -40 C,
       1.89 V, against 45.
     - Degrades a margin.
     - The same round doubled booster_n's sense tails and widened its diode Md, which moves
       the pole at node cm away from the crossover.
     - loops bench at every corner and ``make crossings``: 70.3 degrees at worst over the
       corners (ff_hot) and 71.5 over the crossings (ff, -40 C, 1.89 V).
   * - D5
     - The leaf schematics were typed by three Python scripts as grids of devices joined by
       net labels, so the circuit could not be read from the sheet and the scripts were the
       real source.
     - Degrades review and reuse.
     - Every leaf cell is drawn in xschem with wires, supplies top to bottom and matched
       devices side by side, with the reason for each size beside its device. The scripts and
       their rebuilt checks are gone.
     - One comparison of the sorted netlists before and after: equal device for device for all
       seven cells (doc/verification.rst, drawn schematics).
   * - R13
     - CI ran its configurations in series, and the added power-down, Nyquist and wake-up runs
       would carry it past 30 minutes of wall time, which is set by the critical path and not
       by the sum of bench minutes.
     - Misses the CI aim and heads for the 120-minute limit.
     - The Makefile signs off the configurations side by side, the model bench runs its block
       simulations side by side (123 s at ss_cold on a quiet machine, against 368 s in CI
       before), the README's first command runs in a fresh clone beside the test command, the
       offset bench runs at reltol 1e-4, wake_up starts in power-down rather than from a
       supply ramp, and every added row names its run time in signoff/decabo.toml.
     - The CI log's wall time of each run and the total: 1724 s for the whole of .ci/run on 8
       cores in the CI run of 2026-12-26 that started at 01:08 UTC (1929 s in the first run of
       the same netlist), doc/verification.rst (CI time).
   * - R14
     - The start-up bench read the reference current through a device of bias
       (@m...[id]), which an extraction renumbers, so the run would be void once bias is drawn.
     - Blocks the startup row and wake_up on the drawn stage.
     - Clocked decks probe nets only. The reference current is printed by the bias cell
       bench on the schematic.
     - startup and wake_up benches at every corner.
   * - R15
     - The bias resistors were 1 um wide on the generic res_high_po model, a width that the
       kit's Magic generator cannot draw. At a drawn width and the same length the currents
       move by a factor of about 2 either way, while LVS still passes.
     - Blocks power or settling on the drawn stage.
     - Every resistor is res_high_po_1p41 with that width's own model, its length from the
       kit's head and body terms for the same value at tt. The reference current moved by
       -0.02% at tt, -0.4% at ss_cold and +0.4% at ff_hot. The stage's layout script will print
       drawn against netlist w and l of every resistor.
     - bias_check at every corner; every row of the sign-off run; the layout script when the
       stage is drawn.
   * - R16
     - The residue stage reuses the amplifier cells, but Co lives in the core's array. Without
       it, and with 0.5 pF caps, its open-phase drift is about four times the first stage's and
       its main loop crosses above both boosters. Its noise is near 6.6e-8 V2, not 4e-8.
     - Misleads the front end's noise budget and degrades its settling.
     - Planned: the residue stage keeps its own Co, its noise budget is 6.6e-8 V2, and the
       front end's row is 67 dB with 68 as its goal.
     - Planned, no run yet: the residue stage's noise and loops benches, and front_settling
       on the worst of 30 seeds.
   * - R17
     - The logic's slack and routing were planned as rows of a configuration of kind models,
       which makes no timing checks.
     - Blocks the logic's sign-off.
     - Planned: the logic's bench and flow script are command benches with their own rows for
       failures, worst slack at the flow's slow and fast corners with the derate, and
       violations.
     - Planned, no run yet: ``signoff validate`` of the front end's configuration.
   * - D6
     - On a fresh clone with an empty HOME, ``make`` stopped after 2 s because the default
       target built the netlists but not the layout that signoff/decabo.toml names.
     - The main command fails for every new user.
     - Every target that simulates builds the netlists and the layout first. ``make`` runs the
       stage bench at tt. CI starts it in a fresh clone of its checkout, with an empty HOME,
       before the test command, and checks its result once both have ended.
     - The ``make`` step of CI, in a fresh clone with an empty HOME: 254 s beside the test
       command in the CI run of 2026-12-26, 01:08 UTC.
   * - D7
     - signoff/pending held a 'tool:' row for signoff's "on the schematic" mark. The mark is
       true, because bias, clkbuf, tgate and cmfb have no layout yet.
     - A false tool row.
     - The row is gone. README and datasheet say that the clocked rows run the extracted core
       inside a stage whose other cells are on their schematics, until the stage is drawn.
     - signoff's table after the stage is drawn.
   * - D8
     - The offset bench's operating point converged only by ngspice's transient fallback on 2
       of the 30 seeds (8 and 19).
     - May leave bias, cmc or the CMFB caps unsettled at the first measured sample.
     - The deck holds the open-loop outputs at vcm for the operating point, beside cmc, and
       releases them at t = 0. All 30 seeds now converge by gmin stepping, and the sigma moved
       from 1.534 to 1.532 mV.
       The first CI run of the power-down bias showed the same fallback at ss_cold in every
       bench that starts from an operating point. Its cause was the pull device on pbias,
       which went (doc/failures.rst).
     - ``signoff sim signoff/decabo.toml offset --corner tt --samples 30``, before and after
       (2026-12-25, 22:13 and 22:30 UTC), and the sign-off run's notes.
   * - D9
     - The folding nodes f1 and f2 of the drawn core carry 272 and 266 fF of wiring, and
       settling_fast misses by 3.4 ns at ss_cold, 1.5 ns of it from the extraction.
     - Degrades the settling margin and the stretch row.
     - Planned: shorter wires on f1 and f2 when the core is redrawn for the stage.
     - Planned: the step bench at ss_cold on the extracted stage, against 20.2 ns now (CI run
       of 2026-12-26, 01:08 UTC).

   * - D10
     - CI pinned to two cores ended red after 5167 s. The step runs and the fresh clone's
       stage bench passed time-outs that had been set from CPU times on eight cores, because
       five runs shared two cores. Most of the cost was Magic's extraction of the core, which
       writes its 49 transistors as 334 fingers, 36 of them shorted dummies.
     - Blocks every landing on a two-core machine.
     - ``make layout`` merges each device's fingers back into one device (flow/merge_fingers.tcl:
       summed W and junctions, nf the finger count, never m, dummies dropped, every wiring
       capacitor kept), and both configurations give that netlist to signoff as the core's
       extraction. Each clocked bench was compared once, fingers against merged, at its
       tightest corner. Time-outs come from the merged runs' CPU times with room for six runs
       on two cores, and the model bench runs two block simulations at a time.
     - The comparison of 2026-12-26, 07:46 UTC (doc/verification.rst, Extraction with merged
       fingers), and the clean-clone CI run of 2026-12-26 pinned to two cores (08:40 UTC): green in 2185 s with 4313 s of CPU, both configurations SIGNOFF PASS.
   * - D11
     - The switches' clock p1t peaked above the supply at ff_hot. The peak was 1.99 V as p1t
       fell at the end of P1, where the pre-driver pushed M7's gate charge into the output
       before M8 turned on. The 1.946 V that had been read was M6's gate to cb, with cb
       pulled 60 mV below vss as C1 lifts the gate.
     - Degrades a reliability margin.
     - M8 of the clock buffer has its own gate driver, and M2 of the switch has its body on cb.
       p1t now peaks at 1.927 V and the worst terminal pair of the switch is 1.944 V (p1b on M3
       and M9) at ff_hot. The switch's bench prints the peak of every clock and boosted node.
     - bootswitch_check and clkbuf_edges at the three corners (2026-12-26, 07:18 UTC), and
       the stage benches of the sign-off run.
   * - D12
     - M6 and M8 of each switch have their bodies on cb and mid, and M4 and M5 on ct. On the
       common substrate LVS of the drawn stage fails, and tying the bodies would move the
       switch's terminal voltages.
     - Blocks the stage's LVS.
     - Planned: the stage's layout draws M6 (with M2) and M8 in p-wells of their own over deep
       n-well, and M4 and M5 in one n-well on ct. The switch's sheet names each body's well.
     - Planned, no run yet: the stage's lvs, and the switch's terminal voltages on the
       extracted stage.
   * - D13
     - settling_fast missed by 0.2 ns at ss_cold (20.207 ns). The full-scale step is 1.72 V
       from the P2 edge and slews at 0.143 V/ns for about 10 ns, because the tail gives 826 uA
       and the top sources only 8% more.
     - Misses a stretch row.
     - Fourth attempt: the tail, top sources, NMOS cascodes and both sink pairs a tenth wider,
       which raises power from 4.95 to 5.32 mW at tt. An output reset was ruled out because it
       halves the step that the row names.
     - The step bench at ss_cold after the last circuit change: 18.615 ns finger by finger and
       18.562 ns merged (2026-12-26, 07:46 UTC).
   * - D14
     - The linear benches' output and top-plate common modes at ff_hot were 8.7 and 9.2 mV
       from the clocked stage's, against 5.
     - Misleads the linear benches at ff_hot.
     - Traced in part and not mended. The stage bench reads a settled common mode, the clock buffer's lighter load is not the cause, and with the transmission gates the settled output common mode matched within 0.5 mV. At equal cmc the clocked amplifier sits 9 mV higher, following the charge on its top plates and the CMFB's own charge error, which the linear benches' DC paths cannot carry. The cause as far as traced stands in the pending row.
     - stage and gain at ff_hot on the final netlists (2026-12-26, 08:05 UTC): 9.1 and 10.0 mV apart, cmc within 0.3 mV; a 59-period stage run on this and on the transmission-gate netlists (doc/verification.rst)
   * - D15
     - The switch sheet was a row of ten devices under long wires and the bias sheet one strip of
       about fifty devices. Neither read as a circuit.
     - Degrades review and reuse.
     - The switch is redrawn around its boost capacitor and the bias generator in labelled
       sections (constant-gm core, bias lines, start-up, power-down). Both pictures are in the
       datasheet.
     - The sorted netlists of each sheet before and after its redraw, equal line for line
       (2026-12-26, doc/verification.rst, Drawn schematics).
   * - D16
     - The SFDR sweep's deck repeated the sine deck's head, the crossings flow kept its own bench
       list, and the switch bench read its on-resistance at one instant, which moved by 0.6 ohm
       between runs.
     - Degrades upkeep.
     - The sweep runs benches/sine.spice with its cycle count as a parameter, the crossings
       read flow/crossings.list, and the on-resistance is averaged over 10 to 45 ns of P1.
     - ``make sfdr-sweep`` and ``make crossings`` once (doc/verification.rst), and
       bootswitch_check at three corners.
   * - D17
     - Input low: M7's drain-to-source exceeds 1.95 V at ss_cold and -40 C, 1.89 V; p1b and
       the clock buffer's M8 at ss, -40 C, 1.89 V.
     - Degrades a reliability margin.
     - Open (signoff/pending).
     - None; the switch bench samples 1.1 V.
   * - R18
     - signoff asks of a project's extraction only that it match the schematic and hold half of
       Magic's capacitance. A merged netlist with m, a wrong nf, lost junctions or capacitors on
       the wrong nets would pass. Magic lumps a net's junction area onto one device (192 um2
       on one of the core's dummies).
     - Misleads every clocked figure.
     - The merge reads Magic's extraction with distributed junctions and fails unless each net
       pair's wiring capacitance equals Magic's own extraction's, each net's junctions per
       body equal the finger netlist's, no m is written, and every transistor pairs with a
       schematic device of its model, length, width and nf. It fails on any line that it
       cannot read.
     - The merge step's printed check in every ``make layout``, and its tests
       (tests/test_merge_fingers.py).
   * - R19
     - The merge moves the step at ss_cold by about 0.06 ns, and the offset sigma has about
       0.2 mV of sampling error, so a stretch row near its limit or a seed-for-seed offset
       comparison cannot be judged on one netlist.
     - Misleads a stretch row.
     - settling_fast counts as met only where both netlists meet it. The offset is compared
       with mismatch off, where the two agree to 0.1 uV, and the 30-seed sigmas are recorded
       side by side.
     - The comparison of 2026-12-26, 07:46 UTC.
   * - R20
     - The bench time flow reads wall times from file times, which under load are up to twice
       the CPU time and leave out faults, DRC, LVS and the fresh ``make``.
     - Misleads the budget.
     - CI measures user and system time of each ``signoff run`` and of the fresh ``make``,
       children included, and prints their sum against 7000 core-seconds.
     - The CI log's CPU lines: 4313 s in the two-core run of 2026-12-26, 08:40 UTC, and 4697 s in the eight-core run of 08:15 UTC, against 7000.
   * - R21
     - ``taskset`` keeps a run on two cores but keeps other work off nothing, so a proof run
       beside other work reads slower.
     - Misleads the two-core proof.
     - The two-core run was made with nothing else running on the machine, and records its
       CPU beside twice its wall time.
     - the clean-clone CI run of 2026-12-26 pinned to two cores (08:40 UTC): green in 2185 s with 4313 s of CPU, both configurations SIGNOFF PASS.
   * - R22
     - A stage that never starts reports the run's length. A start-up deck cut to its limit or
       shorter would pass it.
     - Makes a row impossible to fail.
     - The start-up deck was cut from 10 to 5.6 us, its 5 us limit and six reads past it, like
       the wake-up deck (5.5 us after the fall of pd). No deck is shorter than that.
     - startup at ss_cold, 2.6976 us on both netlists, the same as on the 10 us deck, and
       startup_gate_polarity caught by wake_up.
   * - R23
     - The core labels inp, inn, outp and outn on metal3 inside it, so the three top-plate
       gates cannot sit beside the amplifier inputs from outside the core.
     - Blocks the stage's drawing as planned.
     - Planned: the top-plate gates move into the core, which gains vcm, p1et and p1eb, and
       outp and outn come to its edge.
     - Planned, no run yet: the core's lvs with the gates, and the summing nodes' wiring.
   * - R24
     - With the stage drawn, startup_gate_polarity patches only bias.sch, the model bench names
       the core and its sampling deck takes the switches from their sheets, so a fault and the
       model rows would stop reaching what is simulated.
     - Blocks a fault and the model rows on the drawn stage.
     - Planned: a planted slip patches the sheet and the layout script alike, and the model
       bench reads the stage's extraction.
     - Planned, no run yet: the faults and model rows on the drawn stage.
   * - R25
     - The kit's model puts a head resistance in every res_high_po device, so a long resistor
       drawn as series pieces simulates several per cent high, and neither LVS nor a check of
       summed w and l sees it.
     - Misleads every figure on the drawn stage.
     - Each long bias resistor is written as the equal straight pieces that will be drawn (Rn 5,
       Rp 10, Rcn and Rcp 4, Rrn and Rrp 4, each near 25 um), and the piece length is solved
       from the head and body terms. iref moved by under 0.001% at every corner. The stage's
       layout script will compare drawn and netlist w and l piece by piece.
     - bias_check at three corners and every row at its tightest corner (2026-12-26), then the
       sign-off run.

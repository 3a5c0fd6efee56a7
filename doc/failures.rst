Design failures
===============

Each entry is a failure met while designing, with its cause and fix.

Standard-device switches dead near mid-supply at ss_cold
    The first transmission gate used nfet_01v8 and pfet_01v8. At ss_cold and 1.71 V its
    on-resistance rose from 97 ohm at tt to about 1.5 kohm near 0.95 V, and the 0.9 V gates
    reached 17 kohm. Body effect lifts both thresholds above what the gate drive can overcome.
    Fix: nfet_01v8_lvt at L = 0.15 and pfet_01v8_lvt at L = 0.35 in tgate and in the CMFB
    switches.

Booster loops at 36 degrees of phase margin
    With only the cascode gates as load, both boosters crossed near 650 MHz, where the folding
    node of booster_p adds its pole. Fix: 0.15 pF (booster_n) and 0.25 pF (booster_p) of MIM on
    each booster output, which puts their unity-gain frequencies at 2 to 3 times the main loop's
    and their margins near 70 to 80 degrees.

Sink flicker over the noise budget
    With the NMOS sinks at L = 0.5 the dynamic-range estimate was 67.7 dB, and the sinks were the
    largest term, a third of it flicker. Fix: sinks and tail at L = 1 (with every vbn mirror and
    the bias replica at L = 1), input pair widened to W = 120, Co raised to 1.25 pF a side.

Output common mode 46 mV low
    The top sources deliver 12% less than their replica because their vds is 0.21 V against the
    replica's 1.1 V, so cmc had to sit 46 mV below vbn and the output common mode followed. Fix:
    the fixed sinks went from W = 80 to W = 68, which centres cmc on vbn at tt.

Outputs at the rail during P1
    With 2/4 um top-plate gates the P1 kick took several ns to decay and the open-loop amplifier
    carried the outputs to the rails, so every amplify phase started 2.5 V from its target. Fix:
    10/20 um lvt gates for P1E; the drift now ends near 1.3 V differential and tt settling fell
    from 22 to 17 ns.

Clock buffer with swapped outputs
    An early buffer had three inverters on the true output, so every switch was on in the wrong
    phase and the stage gave four times its input. Fix: out takes an even number of inversions.
    The stage bench's gain fit (gain_fit, 2.0003 at tt) shows such a swap as a wrong gain.

Gain bench that could not fail
    The gain bench stopped with an error when the loop could not place the output, so the
    swapped-booster fault gave no figure instead of a low one. Fix: the bench reports the miss
    and measures the gain where the output sits.

Step bench with a 48 ns gap before P1
    The first step bench ended each stretched P2 48 ns before the next P1. With every switch open
    for that long the open-loop amplifier ran to the rail and booster_p's output fell to 0 V, and
    its recovery made settling at ss, 105 C, 1.71 V take 44.2 ns. Fix: each stretched P2 ends 2 ns
    before the next P1, as a normal one does. The case stays as the row settling_hot.

Stage bench probing the old hierarchy
    Once the stage reached the amplifier through the drawn cell core, the stage bench still
    saved and measured the booster outputs as v(xdut.gn1) and its siblings. Those nets now sit
    inside xcore, so ngspice stopped with "no such vector" and the rows function_typical,
    function and power gave no figure. Fix: the bench probes v(xdut.xcore.gn1) and the other
    three booster outputs.

Output common mode 6 mV low after the amplifier was scaled
    When the tail and the top sources were widened for noise and speed, the sinks were first
    scaled with the cascode branch current that the replica densities predicted. The top sources
    again delivered less than their replica, so cmc had to sit 6 mV under vbn and the output
    common mode followed. Fix: the fixed sinks M9 and M10 were trimmed in W to 85.6 um. With the
    final sizes the output common mode sits 2 to 4 mV under vcm at tt, on the side that leaves the
    top stack more room.

booster_n outputs 14 mV high after its sense current doubled
    The sense tails Mqt1 and Mqt2 were doubled to raise the pole at the diode node cm, and Md was
    doubled with them (8.2 um). The common mode of gn1 and gn2 rose by 14 mV, because the current
    ratio of Mu1 to Md is not their width ratio (3.1 against 3.8 in the first sizes), so the
    balance of the loop moves with Md. The NMOS cascodes lost that much headroom and M8 kept only
    30 mV at the low swing end at ff_hot. Fix: Md at 9 um, which returns gn1 to 1.009 V at tt and
    M8 to 41 mV (42 mV before the round).

Slow booster_p recovery with wider PMOS cascodes
    M5 and M6 were first widened with their branch current, from 240 to 312 um. At ss, 105 C,
    1.71 V with the passives low, M5 is 245 mV past BSIM's vdsat at the 1.3 V output, booster_p
    pulls gp1 down to 0.6 V, and gp1 then settled with a time constant near 8 ns. The step took
    30.1 ns there against 24.5 ns before the round. The cascode width sets this tail (19.8 ns at
    200 um, 22.9 ns at 240 um, 40.8 ns at 380 um), while a smaller Cb on booster_p gained under
    1 ns. Fix: M5 and M6 stay at 240 um, which keeps the gain at ff, 105 C, 1.71 V at 81.3 dB.
    A narrower cascode would cost that gain.

Booster layout too wide to place
    The first booster script put every device of a booster in one PMOS row and one NMOS row
    over a shared channel of metal2 tracks. The rows came out 175 um long against a 72 um
    amplifier, and the channel's crossings gave thousands of spacing and enclosure errors in
    Magic's full rules. Fix: two rows a booster, drawn the way ota_main is (sinks, first
    cascodes and the common-mode sensor in the row next to the amplifier, the input pair, tail
    and loads in the second), with the hold capacitors under them. Each booster is now about
    32 by 46 um and clean in both decks.

Load capacitor strap drawn upside down for one unit a side
    The array script joins the Co top plates of each side with a strap from the first unit to
    the last. With a single unit a side the strap ran the wrong way and the output tab landed
    on a vss dummy, shorting outp and outn to vss. It was found by drawing every count from 1
    to 10 a side against copies of the netlist. Fix: the strap handles a lone unit, and the
    output tabs rise into the inner column, which always holds a load unit.

Sine bench over its run limit on the extracted core
    With the core extracted, the sine bench's 6.8 us transient took about 8 minutes a corner
    on an idle machine, against 1 to 2 minutes on the schematic. In the first CI run, with
    every bench running at once, the tt and 1.71 V runs passed the bench's 10 minute limit and
    SFDR gave no value. Fix: run limits from the times measured with the extracted core (sine
    20 minutes, start-up 12, stage and step 6).

Closed-loop response flat to 10 GHz
    The model's first closed-loop deck drove a voltage in series with the amplifier's outputs
    and read the amplifier's own output node. That node followed the injection at every
    frequency, because the amplifier's output is a current source, and the -3 dB point was
    never reached. Fix: inject a differential current at the outputs, whose response is flat at
    1/(gm beta) up to the closed-loop poles, and take the bandwidth 3 dB below its 1 MHz value.

Model's tracking term 5 dB short at ss_cold
    With Ron(v) alone in the sampling lag the model gave h3 of -79.8 dBc at ss_cold against
    the transistors' -74.8 dBc. An AC run of one side's sampling network showed the gates' own
    capacitance at the input changing by 0.85 pF over the input range, adding as much lag
    change through the 100 ohm source as Ron does. Fix: the lag carries Cg(v) on the input node
    and a quarter of it on each plate, from the same deck. The term now lies within 0.6 dB of
    the whole network at ss_cold.

Static bow fitted to start-up and history
    The first fit of e(vout) took every held read of the staircase, including the two warm-up
    reads, and all terms to the cubic. The first level's reads still drift by 30 uV at tt, and
    the staircase's even part, which the sine does not show, gave the model an h2 of -95 dBc.
    With e(vout) alone the model's h3 sat 1.2 dB from the transistors'. Fix: skip the warm-up
    reads as the stage bench does, and keep the offset and the odd terms (0.6 dB).

Model decks outside signoff's environment
    Decks that the model bench writes include bench files through $ROOT, which ngspice reads
    from the environment, and the first run stopped there. Runs of the same decks by hand gave
    Ron 3.5% low, because they missed the .spiceinit that signoff points ngspice at
    (ngbehavior=hsa). Fix: the bench sets ROOT and runs ngspice in signoff's own environment;
    a deck run by hand needs SPICE_USERINIT_DIR set to the run's spice folder.

Model bench last in the run
    Signoff starts the benches in the order of the rows, and the model rows come last. In the
    first CI run with the model, its tt run, with the transistor sine after the block
    simulations, ended the spec checks 10 minutes after the rest had started, and make test
    took 28 minutes. Fix: the transistor sine runs beside the block simulations.

Bias resistor fault that would not fail
    The first model fault considered was the bias generator's resistor at twice its length.
    Worked on the model with the ss_cold parameters scaled as that slip scales them, it left
    sndr_db at 70.3 dB, because the sine's largest step between samples (0.54 V) still slews and
    settles in the phase. Fix: the planted fault is the sampling gates' widths at a tenth, which
    the model carries through Ron and Cg.

Default target without the layout
    On a fresh clone with an empty HOME, ``make`` stopped after 2 s because signoff/decabo.toml
    names the drawn core's GDS and the default target built only the netlists. Fix: every target
    that simulates builds the netlists and the layout first, ``make`` runs the stage bench at tt,
    and CI runs ``make`` on its clean checkout before ``make test``.

Offset operating point on the transient fallback
    On 2 of the 30 mismatch seeds the offset bench's operating point converged only through
    ngspice's transient fallback. The run starts in P1 with the amplifier open loop, so its
    outputs had no well-defined DC level. Fix: the clocked decks hold both outputs at vcm for the
    operating point, beside cmc, and release them at t = 0.

Transmission gates near Nyquist
    At 31 cycles in 64 samples the transmission gates gave 63.2 dB of SFDR at ss_cold against the
    72 dB row, and 104.4 dB with the input held at each sample, so tracking set it: their 66 ohm
    of on-resistance change works on a slope 4.4 times that at 1.09 MHz. Fix: the four sampling
    gates are bootstrapped NMOS switches (xschem/bootswitch.sch), 79.6 dB at ss_cold.

Boosted switch over the device rating
    The first bootstrapped switch met the Nyquist row, but its boost capacitor's bottom plate
    dipped 0.42 V below vss at the P1 edge and several devices saw more than 1.95 V between two
    terminals. Fix: M2 and M4 widened and M5 narrowed, M7 gated from g, M6 at 1 um with its body
    on cb, and M8 four times M9. Every pair but the switch's own gate-to-bulk stays within 1.95 V
    at tt and ff_hot.

M7 of the boosted switch over the rating with the input low
    With the input near the bottom of its range, M7's drain-to-source exceeds 1.95 V as P1 ends at
    ss_cold and at -40 C with a 1.89 V supply. Cause: as p1 falls, M6 opens and x floats while g
    is still boosted and M7 still off, so the collapse of g and ct pulls x below vss through M5's
    gate capacitance until M7 turns on. The switch bench's stress case samples 1.1 V only and
    missed it. Fix: none yet (signoff/pending).

Model agreement lost with the bootstrapped switches
    The switches took the tt SFDR from 83.8 to over 108 dB, where the model and the transistors
    were 11.4 dB apart. The transistors' figure came from the common-mode loop's start-up tail in
    the first samples, and the model's from a static-error fit that followed the scatter of half
    of the staircase's reads. Fix: the clocked decks start with the outputs held at vcm, and the
    fit takes both reads of each level.

Sampling fault no longer caught
    With the bootstrapped switches, the sampling widths at a tenth left sndr_model at 70.8 dB,
    because the boosted switch keeps its on-resistance flat at any width. Three more slips were
    not caught either (Verification, Model fault). Fix: the planted slip takes the gate of M2
    from the clock pin instead of the boosted node, which the model reads as an open switch.

Sweep with a real cycle count
    The first SFDR sweep ran its simulations and would have failed in the post, because signoff
    gives a swept parameter as a real number (3.0), which the spectrum's cycle count refuses. It
    was stopped before it reached the post. Fix: the sweep's post strips the fraction.

Operating point lost at ss_cold with the power-down pulls
    With power-down pull devices on all twelve bias lines, every bench that starts from an
    operating point (gain, loops, stage, step, sine, sine_nyquist) fell back to ngspice's
    transient operating point at ss_cold, and the gain bench's first point sat at -0.40 V
    instead of -0.8 V. Runs with only the pull-ups or only the pull-downs converged, and so did a
    run without the pulls on pbias and nbias. With nbias floating too, M11 drew 88 uA at tt in
    power-down from the pull-up on vcp. Fix: pbias alone floats in power-down, because every
    mirror on it feeds a cascode on pcas, which is pulled to vdd.

Layout fault refused by its own build
    Once ``make layout`` ran the finger merge, the cross-quad slip stopped in its build, because
    the merge step finds no schematic device for the miswired input piece. signoff counts a
    failed build as no catch. Fix: the fault builds the GDS alone (``make gds``), and LVS reports
    the slip as before.

Clock kick above the supply
    p1t peaked at 1.99 V at ff_hot as it fell at the end of P1: the pre-driver's fast edge pushed
    M7's gate charge into the output while M8 had not yet turned on. A slower pre-driver, an lvt
    M8 or 50 to 100 fF more on the output only brought the kick to 60 to 88 mV, because it is set
    by M7's own resistance. Fix: M8 has its own gate driver (M11, M12), so it conducts before M7's
    gate rises. The same driver on M10 fixed p1b's smaller kick but made outb fall a stage early
    and raised the edge skew at ss_cold from 0.018 to 0.054 ns, so it was dropped.

Boost node below vss at the start of P1
    cb dipped 60 to 70 mV below vss at every P1 start, which put 1.946 V between M6's gate and
    cb at ff_hot. Widening M2 from 16 to 24 um cut the dip by 11 mV but added 0.43 ohm of
    on-resistance. Fix: M2's body moved to cb, in the p-well of M6, so it conducts sooner and its
    gate-to-bulk falls from 2.74 to 1.69 V.

Sink row failing DRC at 57.4 um
    The 10% wider current sinks M11 and M12 at 57.4 um failed Magic's full rules with 480 via1
    enclosure markers along their strap row, and so did every width from 57.0 to 57.6 um. 52.2
    and 58 um pass. Fix: M11 and M12 at 58 um, noted on the sheet. The cause in the strap
    placement was not traced.

Settling read 0.56 ns slow outside signoff
    A copy of the step deck run with plain ngspice gave 20.771 ns for a circuit that signoff
    measures at 20.207 ns, because signoff sets ngspice's compatibility mode (ngbehavior=hsa).
    With the same setting the copy reproduced 20.207 ns. Fix: every settling figure comes from
    ``signoff sim`` or ``signoff run``.

Offset seeds on the transient operating point again
    On the merged-finger core, seeds 10 and 28 of the offset bench ran out of ngspice's 100
    operating-point iterations in gmin and source stepping and fell back to a transient
    operating point, which signoff noted. Their offsets came out 26 and 40 uV from a run that
    converged. Fix: the offset deck allows 500 iterations (itl1), and all 30 seeds converge
    without the fallback.

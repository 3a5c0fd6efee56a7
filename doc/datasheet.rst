Decabo datasheet
================

Decabo is a fully differential switched-capacitor stage with a gain of exactly two, the front
stage of a 12-bit, 10 MS/s monitor ADC. It samples the differential input on Cs and Cf (1 pF each
a side, bottom-plate sampling) during P1 and flips Cf around a gain-boosted folded-cascode OTA
during P2, so the differential output is twice the sampled input. It drives 1 pF a side into the
next stage and settles to 0.05% well inside the 46 ns amplify phase. It uses SKY130 1.8 V devices
and runs from 1.71 to 1.89 V over -40 to 105 C.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - Current at tt
   * - ota_main
     - NMOS-input folded cascode: lvt input pair (173/0.4 um), pfet_01v8 top sources (539/0.5 um,
       1.19 mA each), pfet_01v8_lvt cascodes, nfet_01v8 cascodes, sinks at L = 1 split into a fixed
       part on vbn and a part on cmc; tail 254/1 um, 1.10 mA
     - 2.37 mA
   * - booster_n
     - PMOS-input folded cascode that senses the NMOS cascode sources (near 0.25 V) and drives
       their gates (near 1.0 V); its own common-mode feedback holds its outputs at vrefn; 0.15 pF
       of MIM on each output
     - about 0.2 mA
   * - booster_p
     - NMOS-input folded cascode for the lvt PMOS cascodes (sources near 1.5 V, gates near 1.0 V);
       common mode held at vrefp; 0.25 pF of MIM on each output to vdd
     - about 0.2 mA
   * - cmfb
     - switched-capacitor common-mode feedback: 0.1 pF sense caps from each output to cmc, 50 fF
       caps refreshed between vcm and vbn in P1 and placed across the sense caps in P2
     - none
   * - bias
     - constant-gm beta multiplier on res_high_po_1p41 with cascoded mirrors, a start-up branch
       and a power-down input; makes vbn, vbp, the boosters' cascode biases and their common-mode
       references from replicas of the devices they set; each long resistor is written as the
       equal straight pieces that will be drawn (about 25 um each)
     - 0.13 mA
   * - bootswitch
     - bootstrapped NMOS sampling switch: lvt 40/0.15 um in 8 fingers, sizes as instance
       parameters, and a 1 pF MIM capacitor charged to vdd while p1 is low and placed between
       the input and the switch gate during P1; 23 to 27 ohm over the input range
     - leakage only
   * - tgate
     - lvt transmission gate, sizes as instance parameters: 10/20 um for the top plates, 40/80 um
       in P2
     - none
   * - clkbuf
     - inverter chain with a true and a complement output, edges aligned within 0.04 ns and under
       0.05 ns into the sampling switches; the true output's last pull-down has its own driver,
       so the output stays within 30 mV of vdd as it falls
     - 0.03 mA each
   * - core
     - ota_main, both boosters, Cs and Cf as four 250 fF MIM units a side, and Co of ten units
       (2.5 pF) a side, which sets the noise bandwidth of the amplify phase
     -

The leaf cells are xschem schematics under xschem/, with the reason for each size beside its
device. The amplifier, its two boosters, the sampling switch and the bias generator are shown
below (``make schematic-images``).

.. image:: img/ota_main.png

.. image:: img/booster_n.png

.. image:: img/booster_p.png

The sampling switch is drawn around its boost capacitor C1: M3 and M4 charge it to vdd while p1
is low, M5 to M9 pass its top to the gate g of M1 during P1 and hold g at vss otherwise, and M2
brings the bottom plate cb to the input. M6 and M2 sit in a p-well of their own over deep n-well
with its body on cb, M8 in one on mid, and M4 and M5 share an n-well on ct. The gate of M1 sees up
to 2.74 V against its body while the channel conducts, and at most 1.64 V against the channel.
Every other terminal pair stays within 1.95 V at tt and ff_hot. At ss_cold, and at -40 C with a
1.89 V supply, M7's drain-to-source exceeds 1.95 V as P1 ends when the input is near the bottom
of its range.

.. image:: img/bootswitch.png

The bias generator is drawn in sections: the constant-gm core, the bias lines it hands out
(vbn, vcn, vrefn, vbp, vcp, vrefp), the start-up, the power-down devices and the wire loads.

.. image:: img/bias.png

Layout
------

The core (ota_main, both boosters and the capacitor array) is drawn by layout/core.tcl in Magic
from the kit's device generators. ``make layout`` writes build/layout/core.gds and prints the
drawn width of every device against its netlist, stopping on a difference over 1%. It is 190 by
226 um. It then extracts the core with Magic and merges each device's fingers back into one
device (build/layout/core_merged.spice), which is the netlist that the clocked benches simulate
for the core. The rest of the stage (bias, clock buffers, gates and CMFB) is not drawn, and its
benches run it on the schematic.

.. image:: img/core_layout.png

The amplifier sits in the middle with booster_p above it and booster_n below, each booster beside
the cascodes it drives and with its input pair interdigitated about the axis. The input pair is a cross-quad, ABBA over BAAB, with dummies at the row
ends. The top sources and the sinks are interdigitated pairs with dummies, and the PMOS rows share
one n-well at vdd. Every block has its own tap ring. The 16 Cs and Cf units form a 4 by 4
common-centroid array inside a ring of dummy units, and the 20 Co units sit under it. Supplies and
biases run on spines at the left edge. The array's bottom plates and vss leave at the top edge.

.. list-table::
   :header-rows: 1

   * - Core port
     - Edge
     - Layer
   * - vdd, vss
     - left spines
     - metal4
   * - cmc, vbp, vbn, vcn, vcp, vrefn, vrefp
     - left spines
     - metal3
   * - inp, inn, outp, outn
     - columns between the amplifier and the array
     - metal3
   * - csp, csn, cfp, cfn
     - top
     - metal2

The picture is drawn from the GDS by doc/layout_image.py (``make layout-image``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, one domain
   * - vinp, vinn
     - in
     - common mode vcm, full scale +-0.4 V differential
   * - voutp, voutn
     - out
     - common mode vcm, full scale +-0.8 V differential, 1 pF load a side
   * - vcm
     - in
     - 0.9 V reference from the ADC; sets input, output and amplifier input common mode
   * - p1, p1e, p2
     - in
     - non-overlapping clocks, levels vss and vdd
   * - pd
     - in
     - power-down at CMOS levels. High turns the stage off, and p1, p1e and p2 must then be low.

Timing
------

The stage runs at 10 MS/s. Each 100 ns period is counted from the rise of p1.

.. list-table::
   :header-rows: 1

   * - Clock
     - High from (ns)
     - High until (ns)
     - Use
   * - p1
     - 0
     - 50
     - sampling gates, input to the bottom plates of Cs and Cf
   * - p1e
     - 0
     - 49
     - top plates to vcm and to each other; the input is sampled at its fall
   * - p2
     - 52
     - 98
     - amplify: Cs to vcm, Cf to its output; the output is valid 0.5 ns before p2 falls

Edges are 0.2 ns through 50 ohm at the benches. There is no output reset. The amplifier runs open
loop during P1 with its inputs tied together, and each amplify phase starts from where P1 left the
outputs.

Power-down
----------

With pd high, the bias generator pulls each of its output lines, its cascode lines and nbias to
the rail that turns off the devices they drive, so vbp, vcp, vrefp and pcas go to vdd and vbn,
vcn, vrefn, ncas and nbias to vss. pbias floats behind the cascodes on pcas. Every path from vdd to
vss in the amplifier and the boosters then passes through a device whose gate sits at its off
rail. The generator also opens the supply of its start-up branch and holds the start node at vss.
The clock buffers, switches and CMFB are static and draw only leakage while the clocks are low.
When pd falls, the start-up branch restarts the generator from zero current, as after a supply
ramp, and the clocks can start at the same edge.

The figures below come from the CI run of 2026-12-26 that started at 08:40 UTC (Performance),
with the core extracted. Wake-up is timed from the fall of pd, with +0.4 V of differential input,
until every later sample stays within 1.6 mV of the final +0.8 V. At the crossings (ss, 105 C,
1.71 V and ff, -40 C, 1.89 V) ``make crossings`` gave 0.19 and 0.0053 uA and 1.10 and 0.40 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - supply current with pd high (uA)
     - at most 1 at tt, 27 elsewhere
     - 0.025
     - 0.0002
     - 16.3
   * - wake-up (us)
     - at most 5
     - 0.40
     - 0.50
     - 0.90

At ff_hot about 15.1 uA of the power-down current is the leakage of the clock buffers' off
pfet_01v8 devices (M3 and M7 of each buffer, 90 um at L = 0.15), about 1 uA that of the four
bootstrapped switches, and about 0.1 uA that of the bias generator. That split is from the
netlists of the CI run of 2026-12-26, 01:08 UTC, before the clock buffer gained its pull-down
driver; the total moved from 16.2 to 16.3 uA with it.

Performance
-----------

Figures from ``signoff run signoff/decabo.toml`` as ``make test`` ran it in the CI run of
2026-12-26 that started at 08:40 UTC on two cores, which ended ``SIGNOFF PASS``. Each figure names
its source. Extracted core means the core extracted from its layout, with each device's fingers
merged back into one device, inside a stage whose other cells are on their schematics, until the
whole stage is drawn. Signoff's own table calls these rows "on the schematic" for that reason.
Schematic means the linear benches on the schematic with the wire loads of the extraction. Model
means the real-number model with the parameters that its block simulations gave at that corner.
Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, passives high), ff_hot (1.89 V, 105 C,
passives low). The model at ff_hot is not in CI. Its figure is from ``signoff sim
signoff/decabo.toml model --corner ff_hot`` on the final circuit (2026-12-26, 08:15UTC). The Nyquist, power-down and last three rows are the project's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - settling of a 1.6 V step to 0.05% (ns), extracted core
     - at most 40 (20 stretch)
     - 12.0
     - 18.6
     - 8.2
   * - SFDR, 1.09375 MHz, 1.6 Vpp, 64 samples (dB), extracted core
     - at least 66 (72 stretch)
     - 112.9
     - 111.3
     - 109.9
   * - SFDR, 4.84375 MHz, 1.6 Vpp, 64 samples (dB), extracted core
     - at least 72
     - 112.9
     - 79.2
     - 112.5
   * - lowest DC gain over +-0.8 V (dB), schematic
     - at least 80
     - 102.1
     - 104.4
     - 94.3
   * - phase margin, main loop (deg), schematic
     - at least 60
     - 82.8
     - 83.9
     - 81.2
   * - phase margin, booster_n and booster_p (deg), schematic
     - at least 45
     - 80.3, 69.8
     - 80.0, 71.7
     - 80.4, 68.0
   * - phase margin, output common mode (deg), schematic
     - at least 45
     - 101.5
     - 98.3
     - 107.8
   * - phase margin, booster_n and booster_p common mode (deg), schematic
     - at least 45
     - 73.1, 61.6
     - 76.0, 62.2
     - 71.1, 60.0
   * - start-up from a 1 us supply ramp (us), extracted core
     - at most 5
     - 2.00
     - 2.70
     - 1.80
   * - largest error of the staircase, offset removed (% of 1.6 V), extracted core
     - 0.05 at tt, 0.1 elsewhere
     - 0.0020
     - 0.0009
     - 0.0015
   * - input-referred offset, sigma of 30 seeds (mV), extracted core
     - at most 3
     - 1.13
     -
     -
   * - dynamic range, estimate from .noise plus kT/C (dB), schematic
     - at least 68
     - 69.1
     -
     -
   * - power at 10 MS/s (mW), extracted core
     - at most 6
     - 5.32
     -
     -
   * - SNDR of a 4096-sample sine, 1.6 Vpp, noise on (dB), model
     - at least 62 at ss_cold
     - 69.23
     - 70.76
     - 67.53
   * - model's SFDR against the transistors' on the sine bench's stimulus (dB), model and
       extracted core
     - at most 3 at tt
     - 0.09
     -
     -
   * - supply current in power-down (uA), extracted core
     - at most 1 at tt, 27 elsewhere
     - 0.025
     - 0.0002
     - 16.3
   * - wake-up from the fall of pd (us), extracted core
     - at most 5
     - 0.40
     - 0.50
     - 0.90
   * - DC gain at 1.71 V, ff, 105 C (dB), schematic
     - at least 80
     -
     -
     - 81.0
   * - SFDR at 1.71 V, ff, 105 C (dB), extracted core
     - at least 66
     -
     -
     - 90.7
   * - settling at 105 C, ss, 1.71 V (ns), extracted core
     - at most 40
     -
     - 15.4
     -

The dynamic range is an estimate: ngspice has no periodic noise analysis and its devices make no
noise in a transient, so the figure adds the .noise of the amplify state (1 kHz to 10 GHz,
2.25e-8 V2 at the output at tt, with the extraction's wire loads) to the kT/C of Cs and Cf
carried to the output (2kT(Cs+Cf)/Cf^2, 1.66e-8 V2). Of the amplifier's part the sinks give 33%,
the input pair 29%, the top sources 23% and the switches of the amplify state 3%, as the noise
bench prints them.

Both stretch rows are met: settling_fast at 18.6 ns at ss_cold (against 20), on the merged
extraction in this run and on the finger-by-finger one in the comparison of doc/verification.rst,
and sfdr_high at 109.9 dB at ff_hot (against 72).

Curves
------

doc/plots.py writes these from the sign-off run above (``make plots``). Each title names its
source.

.. image:: img/settling.png

The settling plot shows the error of the differential output through both stretched amplify
phases of the step bench at each corner, against the 0.8 mV band and the 40 ns row.

.. image:: img/spectrum.png

.. image:: img/model_spectrum.png

At tt the transistors and the model agree on the sine bench's stimulus, and h3 sets both, near
-113 dBc. At ss_cold the model's 4096-sample sine with noise on shows the noise floor that sets
its SNDR.

.. image:: img/sfdr_sweep.png

The sweep plot shows the SFDR of a 1.6 Vpp output against input frequency up to Nyquist, from
``make sfdr-sweep`` (2026-12-26, 08:05 UTC, core extracted with merged fingers), against the 72 dB row at Nyquist and
the 66 dB row at 1.09 MHz. Verification, section SFDR against input frequency, gives its table.

.. image:: img/gain.png

.. image:: img/loops.png

Model
-----

model/decabo_stage.sv is a real-number SystemVerilog model of the stage. It steps once a sample
and runs in Icarus (``iverilog -g2012``) with the testbench model/decabo_tb.sv. Its parameters
come from block simulations that the model bench runs at its corner (doc/verification.rst, model),
and the model reads them from a file that must name every parameter and end with ``end``.

Each sample goes through these steps:

- Sampling. Each plate lags the input by Rs (Cs + Cf + Cg(v)) + Ron(v) (C + Cg(v)/4) + R_P1E
  (Cs + Cf) times dv/dt, where C is that plate's capacitor, Rs the 100 ohm source, Ron(v) the
  sampling gate's on-resistance and Cg(v) the capacitance that the side's two gates add at the
  input, both quartics about vcm. R_P1E is the top-plate gate seen by the differential half
  (a third of one gate). kT/C noise enters as an input-referred variance of kT/(Cs + Cf) on each
  side, drawn independently, which gives 2kT(Cs + Cf)/Cf^2 at the output.
- Amplify. The target is (1 + Cs/Cf) times the sampled input and the offset, plus the gain
  error -vout/(A(vout) beta) from the open-loop gain and the static error e(vout), the odd part
  of the clocked staircase's error to the cubic.
- Dynamics. From the previous output the stage slews at the measured rate until the error is
  within slew times tau, then settles with the closed-loop time constant tau for the rest of the
  45.5 ns amplify phase.
- Read. The amplifier's integrated output noise from .noise is added.

Noise draws come from a fixed seed (``+seed=N``). The model's parameters at tt and ss_cold are
below from the same run as the performance table, and at ff_hot from ``signoff sim
signoff/decabo.toml model --corner ff_hot`` on the final circuit (2026-12-26, 08:15 UTC, before the
merged netlist was sorted).

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - Printed as
     - tt
     - ss_cold
     - ff_hot
   * - Ron at vcm (ohm)
     - ron_vcm_ohm
     - 24.4
     - 22.6
     - 26.4
   * - Ron change, 0.7 to 1.1 V (ohm)
     - ron_change_ohm
     - 0.70
     - 0.63
     - 0.95
   * - gate capacitance change, 0.7 to 1.1 V (pF)
     - cg_change_pf
     - 0.009
     - 0.012
     - 0.004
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
     - 44
     - 23
     - 59
   * - offset, input-referred (mV)
     - offset_mv
     - -0.011
     - -0.002
     - -0.022
   * - lowest open-loop gain (dB)
     - min_gain_db
     - 102.1
     - 104.4
     - 94.3
   * - beta
     - beta
     - 0.405
     - 0.413
     - 0.395
   * - closed-loop bandwidth (MHz)
     - bandwidth_mhz
     - 125.5
     - 103.8
     - 157.5
   * - GBW, bandwidth over beta (MHz)
     - gbw_mhz
     - 309.9
     - 251.2
     - 399.0
   * - closed-loop time constant (ns)
     - tau_ns
     - 1.27
     - 1.53
     - 1.01
   * - differential slew rate, slower direction (V/us)
     - slew_v_per_us
     - 230.0
     - 153.1
     - 321.4
   * - amplifier output noise (uV2)
     - amp_noise_uv2
     - 22541
     - 16132
     - 34061
   * - kT/C at the output, 2kT(Cs+Cf)/Cf^2 (uV2)
     - ktc_noise_uv2
     - 16141
     - 11059
     - 23237
   * - SNDR, 4096 samples, noise on (dB)
     - sndr_db
     - 69.23
     - 70.76
     - 67.53
   * - SFDR, 4096 samples, noise on (dB)
     - sfdr_db
     - 93.26
     - 94.81
     - 91.57

At tt the model's SFDR on the sine bench's stimulus is within 0.09 dB of the transistors' (112.80
against 112.89 dB), and h3 sets both. With the bootstrapped switches the sampling lag's h3 lies
near -150 dBc at every corner, so the static error e(vout) sets the model's distortion. With noise
on, the largest spur of the 4096-sample sine is noise (SFDR 93.3 dB at tt, against an h3 of
-106.9 dBc).

To run the model on its own, fit a parameter file from a model run and call Icarus:

.. code-block:: sh

   signoff sim signoff/decabo.toml model --corner ss_cold
   iverilog -g2012 -o model.vvp model/decabo_stage.sv model/decabo_tb.sv
   vvp -n model.vvp +params=build/signoff/decabo.sim.model/spec/model/ss_cold/decabo_stage.params \
       +out=run.txt +samples=4096 +cycles=449 +amplitude=0.4 +noise=1 +seed=1

The testbench takes a sine (``+samples``, ``+cycles``, ``+amplitude`` in volts differential at the
input, ``+skip`` warm-up samples), a DC input (``+dc``) or a file of samples (``+stimulus``, one
line of vinp, vinn and their slopes each), and writes the differential input and output of each
sample.

.. list-table::
   :header-rows: 1

   * - Model port
     - Type
     - Description
   * - sample
     - logic
     - one sample on each rising edge
   * - noise_on
     - logic
     - kT/C and amplifier noise on
   * - seed
     - int
     - noise seed, read at the first sample
   * - vinp, vinn
     - real
     - inputs at the sampling instant (V)
   * - slope_p, slope_n
     - real
     - their slopes there (V/s)
   * - voutp, voutn
     - real
     - outputs at the read, vcm plus and minus half the differential output (V)

Integration notes
-----------------

- The stage has no output reset. By the end of P1 the outputs can stand 1.45 V differential away
  from zero (worst of 30 mismatch seeds at ss_cold, core extracted, ``make mismatch`` with the
  transmission gates), and the next amplify phase recovers it within 25.7 ns at worst on those
  seeds.
- vcm must hold 0.9 V with 20 ohm of source impedance; the P1E gates and the CMFB refresh draw
  charge from it every period.
- After the supply ramp, allow the start-up time above (2.7 us at ss_cold) before the samples are
  valid.
- Hold p1, p1e and p2 low while pd is high. After pd falls, allow the wake-up time above
  (0.9 us at ff_hot) before the samples are valid.
- The sampling switches' size is one set of .params at the top of spice/stage.spice
  (sample_w, sample_nf). A change there reaches the stage, the model's sampling deck and the
  switch's cell bench together.
- The boosted nodes of the sampling switches reach 2.74 V. In layout, M4 and M5 of each switch
  need their n-well on ct, M6 and M2 a p-well of their own over deep n-well on cb, and M8 one on
  mid (xschem/bootswitch.sch). At tt and ff_hot every other terminal pair stays within 1.95 V
  (1.944 V at ff_hot, p1b on M3 and M9, switch bench on the schematic, ``signoff sim`` of
  2026-12-26, 07:18 UTC), but the switch's own gate-to-bulk difference reaches
  2.74 V while it conducts, when its oxide sees at most 1.64 V from gate to channel. At ss_cold,
  and at -40 C with a 1.89 V supply (ss and ff), M7's drain-to-source exceeds 1.95 V as P1 ends
  when the input is near the bottom of its range. At ss, -40 C, 1.89 V p1b and the gate of the
  clock buffer's M8 exceed 1.95 V too, and at ff, -40 C, 1.89 V p1b peaks at 1.961 V (switch
  bench on the schematic, ``make crossings`` of 2026-12-26, 08:10 UTC). These
  excesses are not met and stand in signoff/pending.
- The clocked benches simulate the core's extraction with each device's fingers merged back
  into one device (``make layout``). It gives the figures of Magic's finger-by-finger extraction
  within 0.06 ns and 0.1 dB in two fifths of the time (doc/verification.rst, Extraction with
  merged fingers).

Changes from the original technique
-----------------------------------

The amplifier follows the published gain-boosted folded cascode whose boosters are themselves
folded cascodes (Bult and Geelen, "A fast-settling CMOS op amp for SC circuits with 90-dB DC
gain"). Carrying it to a 1.8 V supply on SKY130 changed the following.

- The common-mode feedback of the main amplifier senses the outputs with switched capacitors
  instead of resistors. A resistive divider across the outputs draws current whenever the output
  is differential, so it loads the output ("Operational amplifier design", section Common-mode
  feedback). Here the boosted output resistance is several Mohm, and any divider small enough to
  be practical would set the gain. The sense caps draw no DC current and are part of the load,
  and their charge is refreshed from vcm and vbn once a period.
- The input pair is lvt, so the tail keeps its vds at a 0.9 V input common mode at ss_cold, and the
  PMOS cascodes are lvt, because a standard pfet_01v8 cascode needs a gate near 0.1 V at ss_cold,
  below what booster_p can drive.
- Each booster has its own continuous-time common-mode feedback (two differential pairs against a
  replica gate voltage from the bias), so the cascode source levels follow the corners with the
  devices they bias.
- Each booster output carries a MIM capacitor that puts the booster's unity-gain frequency at two
  to three times the main loop's, below the folding-node pole. Without it both boosters crossed
  near 650 MHz with 36 to 66 degrees of margin.
- The sinks, the tail and every vbn mirror are at L = 1, which took the sinks' flicker from the
  largest noise term to a minor one.
- The P2 and top-plate switches are lvt transmission gates. Standard devices leave a dead zone near
  mid-supply at ss_cold and 1.71 V. The sampling switches are bootstrapped NMOS switches, whose
  gate follows the input at about 0.9 vdd above it, because the transmission gates' tracking held
  the SFDR near Nyquist to 63 dB at ss_cold.
- Each output carries Co of 2.5 pF (ten MIM units). At 1.8 V the headroom forces a noise factor
  near 4 on the amplifier, and its output noise falls with the load, so Co keeps the dynamic range
  above 68 dB. The amplifier's gm was scaled up with it to hold the settling.
- The main amplifier's sinks are split into a fixed part on vbn and a part on cmc (360 and
  220 uA at tt), so the common-mode loop steers about a third of the sink current and its gain
  stays moderate.
- The bias generator takes a power-down input. With pd high it pulls every bias line to the rail
  that turns its devices off and opens the supply of its start-up branch, so a monitor ADC can
  turn the stage off between conversions. Its resistors are res_high_po_1p41, a width that the
  kit's layout generator draws, and each long one is written as the equal straight pieces that
  will be drawn, each with the model's head resistance, so the drawn bias is the simulated one.
- The amplifier's tail, top sources, NMOS cascodes and sinks carry a tenth more current than the
  margin round gave them (5.32 mW at tt), so the full-scale step settles within the 20 ns stretch
  aim at ss_cold. The step is slew-bound there, and the top sources must grow with the tail.
- The clock buffers drive the last pull-down of their true output from a gate driver of its own,
  so it turns on before the pull-up's gate charge reaches the output. With the light load of the
  bootstrapped switches the clock otherwise rose 0.1 V above the supply as it fell.

# Decabo

Decabo is the front stage of a 12-bit, 10 MS/s monitor ADC: a fully differential switched-capacitor
stage with a gain of exactly two, built around a gain-boosted folded-cascode OTA on SKY130 1.8 V
devices. It samples the input on Cs and Cf (1 pF each a side) during P1, flips Cf around the OTA
during P2, and drives 1 pF a side into the next stage. It runs from 1.71 to 1.89 V over -40 to
105 C.

```
            +----------------------------- stage ------------------------------+
 vinp ----->| bootswitch P1 --> Cs, Cf bottom plates                            |
 vinn ----->|                 |                                                 |
            |     Cs/Cf array (core) --- top plates = OTA inputs --- tgate P1E --|<---- vcm
 vcm  ----->| tgate P2: Cs bottom -> vcm, Cf bottom -> same-side output         |
            |                                                                   |
            |   core: ota_main + booster_n + booster_p + capacitor array  ------|----> voutp, voutn
            |   cmfb: switched-capacitor CMFB, senses the outputs, drives cmc   |      (1 pF each)
            |   bias: self-biased cascode generator with start-up, feeds all    |
 pd ------->|         and turns every branch off while pd is high               |
 p1, p1e,-->|   clkbuf x3: true and complement gate drives for every switch     |
 p2         +-------------------------------------------------------------------+
```

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.71 to 1.89 V, one domain |
| vinp, vinn | in | common mode vcm, full scale +-0.4 V differential |
| voutp, voutn | out | common mode vcm, full scale +-0.8 V differential, 1 pF load a side |
| vcm | in | 0.9 V reference from the ADC |
| p1, p1e, p2 | in | non-overlapping clocks at vss and vdd; the input is sampled at the fall of p1e |
| pd | in | power-down, high = off; hold p1, p1e and p2 low while pd is high |

## Results

Figures from `signoff run signoff/decabo.toml` as `make test` ran it in the CI run of 2026-12-26
that started at 08:40 UTC on a clean clone, pinned to two cores. It ended SIGNOFF PASS, with every
row met, both stretch rows included, and all three planted faults caught, and `signoff run
signoff/core.toml` ended SIGNOFF PASS beside it. The clocked benches (stage, step, sine,
sine_nyquist, offset, start-up, power-down, wake-up) ran the core extracted from its drawn layout,
with each device's fingers merged back into one device, inside a stage whose other cells (bias,
clkbuf, bootswitch, tgate, cmfb) are on their schematics, because only the core is drawn so far.
Signoff's table therefore calls these rows "on the schematic", which is true of the cells around
the core. The linear benches (gain, loops, noise) ran the schematic with the extraction's wire
loads. The model rows come from the real-number model, with parameters from block simulations at
the same corner. Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 105
C), and doc/datasheet.rst gives each corner. The rows below the model's are the project's own.

| Row | Limit | Worst | Where | Source |
| --- | --- | --- | --- | --- |
| settling, 1.6 V step to 0.05% | at most 40 ns | 18.6 ns | ss_cold | extracted core, fingers merged |
| settling_fast (stretch) | at most 20 ns | 18.6 ns | ss_cold | extracted core, fingers merged |
| sfdr, 1.09375 MHz, 64 samples | at least 66 dB | 109.9 dB | ff_hot | extracted core, fingers merged |
| sfdr_high (stretch) | at least 72 dB | 109.9 dB | ff_hot | extracted core, fingers merged |
| dc_gain over +-0.8 V | at least 80 dB | 94.3 dB | ff_hot | schematic, extracted wire loads |
| pm_main | at least 60 deg | 81.2 deg | ff_hot | schematic, extracted wire loads |
| pm_boost_n | at least 45 deg | 80.0 deg | ss_cold | schematic, extracted wire loads |
| pm_boost_p | at least 45 deg | 68.0 deg | ff_hot | schematic, extracted wire loads |
| pm_cmfb | at least 45 deg | 98.3 deg | ss_cold | schematic, extracted wire loads |
| pm_boost_n_cm | at least 45 deg | 71.1 deg | ff_hot | schematic, extracted wire loads |
| pm_boost_p_cm | at least 45 deg | 60.0 deg | ff_hot | schematic, extracted wire loads |
| startup | at most 5 us | 2.70 us | ss_cold | extracted core, fingers merged |
| function_typical | at most 0.05% | 0.0020% | tt | extracted core, fingers merged |
| function | at most 0.1% | 0.0020% | tt | extracted core, fingers merged |
| offset, sigma of 30 seeds | at most 3 mV | 1.13 mV | tt | extracted core, fingers merged |
| dynamic_range | at least 68 dB | 69.1 dB | tt | schematic with extracted wire loads, an estimate from .noise plus kT/C |
| power | at most 6 mW | 5.32 mW | tt | extracted core, fingers merged |
| sndr_model, 4096 samples, noise on | at least 62 dB | 70.8 dB | ss_cold | model |
| model_agreement, SFDR against the sine bench | at most 3 dB | 0.09 dB | tt | model against the extracted core |
| sfdr_nyquist, 4.84375 MHz, 64 samples | at least 72 dB | 79.2 dB | ss_cold | extracted core, fingers merged |
| dc_gain_low_supply | at least 80 dB | 81.0 dB | ff_hot at 1.71 V | schematic, extracted wire loads |
| sfdr_low_supply | at least 66 dB | 90.7 dB | ff_hot at 1.71 V | extracted core, fingers merged |
| settling_hot | at most 40 ns | 15.4 ns | ss_cold at 105 C | extracted core, fingers merged |
| pd_current_typical | at most 1 uA | 0.025 uA | tt | extracted core, fingers merged |
| pd_current | at most 27 uA | 16.3 uA | ff_hot | extracted core, fingers merged |
| wake_up, from the fall of pd | at most 5 us | 0.90 us | ff_hot | extracted core, fingers merged |

`make` (netlists, layout with the merged extraction, and the stage bench at tt) and `make test`
take these times in CI:

| Run | Two cores | Eight cores |
| --- | --- | --- |
| the whole of .ci/run | 2185 s (36 min) | 829 s (14 min) |
| `make test` | 2181 s | 825 s |
| `make` in a fresh clone, beside `make test` | 152 s | 116 s |
| CPU of every signoff run and the fresh `make` | 4313 s | 4697 s |

The two-core figures are from the CI run of 2026-12-26 that started at 08:40 UTC, pinned to two
cores (`taskset -c 0,1`) with nothing else running. A run at 09:24 UTC on a commit that differs
from it only in documents gave the same figures in 2189 s with 4267 s of CPU.
The eight-core ones are from the CI run of
08:15 UTC on a clean clone of the commit before the merged netlist was sorted
(doc/verification.rst, CI time). The fresh `make` used 72 s of CPU in the two-core run.

Later the same day the same netlists, benches and configurations ran slower, for a reason not
traced, and the two-core run went over the CPU budget:

| Run of 2026-12-26, clean clone | Wall time | CPU (budget 7000 s) | step at ss_cold (time-out 480 s) |
| --- | --- | --- | --- |
| 18:35 UTC, pinned to two cores | 3620 s | 7154 s, over | 426 and 447 s, more than half the time-out |
| 18:01 UTC, eight cores | 1052 s | 6522 s | 131 and 116 s |

Both ended SIGNOFF PASS for both configurations, with figures equal between them
(spec/values.csv identical), and are given in doc/verification.rst, CI time.

`make sfdr-sweep` records SFDR against input frequency outside CI
(doc/verification.rst, SFDR against input frequency).

`signoff run signoff/core.toml` signs off the drawn core alone: DRC in the kit's KLayout deck and
in Magic's full rules, LVS in netgen, a capacitance-only extraction, the settling row on the step
bench with the core extracted, and the planted layout slip.

What is not met stands in signoff/pending, which CI prints: the common modes of the linear benches
at ff_hot (9.1 and 10.0 mV from the clocked stage's, against 5 mV), the model's lag term against
the whole sampling network (4.7 dB apart at tt, against 1 dB), which lies 40 dB under every other
term of the model, and these excesses over the 1.95 V that every terminal pair is held to:

| Terminal pair | Where it exceeds 1.95 V |
| --- | --- |
| M7 of the sampling switch, drain to source | ss_cold, and -40 C with a 1.89 V supply (ss and ff), as P1 ends with the input near the bottom of its range |
| p1b at the gates of the switch's M3 and M9 | ss, -40 C, 1.89 V; and ff, -40 C, 1.89 V, at 1.961 V (switch bench on the schematic, make crossings of 2026-12-26, 08:10 UTC) |
| gate of the clock buffer's M8 against its bulk | ss, -40 C, 1.89 V |

## Use

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Magic, Netgen, KLayout (its Python
module under `$PYTHON_EXE`), Icarus Verilog (iverilog and vvp), Tcl, Python 3 with numpy and
pytest, and `signoff`, the project's sign-off tool, installed on the machine. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. The plots need matplotlib, and the schematic
pictures need cairosvg.

```
make                              # netlists, layout, then the stage bench at tt
make layout                       # the drawn core, build/layout/core.gds, and its extraction with merged fingers
make test                         # what CI runs: measurement and model tests, then signoff run on signoff/*.toml
make sim BENCH=step CORNER=ss_cold
make sim BENCH=model CORNER=ss_cold   # block simulations, parameters and the model at one corner
make mismatch                     # step at ss_cold and stage at tt on 30 seeds, outside CI
make crossings                    # shortest bench of each block at the crossings, outside CI
make crossings CROSSING_BENCHES="pd_current wake_up"   # some benches only
make sfdr-sweep                   # SFDR at five input frequencies and three corners, outside CI
make plots                        # datasheet curves from the last signoff run and the sweep
make schematic-images             # pictures of ota_main, the boosters, the sampling switch and the bias generator
```

The flows behind these targets and the benches' shared files are listed in doc/verification.rst
(benches and flows).

## Layout of the project

| folder | content |
| --- | --- |
| xschem/ | leaf cells drawn in xschem (ota_main, booster_n, booster_p, bias, cmfb, tgate, bootswitch, clkbuf) |
| spice/ | core.spice and stage.spice, the hand-written levels above the leaf cells, and core_open.spice for the linear benches |
| layout/ | Magic Tcl scripts of the core: ota_main, the boosters, the capacitor array, the top, and the drawing procedures they share |
| model/ | the real-number SystemVerilog model of the stage and its testbench |
| benches/ | ngspice decks, one a bench; board.spice and board_linear.spice hold the ADC-side sources and loads; model/ holds the model's own block simulations |
| meas/ | waveform measurements and the model's parameter fit in Python (spectrum, settling, error fit) |
| flow/ | Tcl flows behind the make targets and the model bench, among them the core's extraction and the merge of its fingers |
| signoff/ | the sign-off configurations (decabo.toml for the stage, core.toml for the drawn core), the locked limits and the pending list |
| tests/ | measurement and model tests (pytest), test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, verification notes, design failures, and the scripts of its plots and pictures |

# Decabo

Decabo is the front stage of a 12-bit, 10 MS/s monitor ADC: a fully differential switched-capacitor
stage with a gain of exactly two, built around a gain-boosted folded-cascode OTA on SKY130 1.8 V
devices. It samples the input on Cs and Cf (1 pF each a side) during P1, flips Cf around the OTA
during P2, and drives 1 pF a side into the next stage. It runs from 1.71 to 1.89 V over -40 to
105 C.

```
            +----------------------------- stage ------------------------------+
 vinp ----->| tgate P1 --> Cs, Cf bottom plates                                 |
 vinn ----->|                 |                                                 |
            |     Cs/Cf array (core) --- top plates = OTA inputs --- tgate P1E --|<---- vcm
 vcm  ----->| tgate P2: Cs bottom -> vcm, Cf bottom -> same-side output         |
            |                                                                   |
            |   core: ota_main + booster_n + booster_p + capacitor array  ------|----> voutp, voutn
            |   cmfb: switched-capacitor CMFB, senses the outputs, drives cmc   |      (1 pF each)
            |   bias: self-biased cascode generator with start-up, feeds all    |
 p1, p1e,-->|   clkbuf x3: true and complement gate drives for every tgate      |
 p2         +-------------------------------------------------------------------+
```

## Results

Figures from `signoff run signoff/decabo.toml` of 2026-12-25 (started 10:18 UTC, verdict
SIGNOFF OPEN with only the model rows open), on the schematic: no layout is drawn yet. Corners are
tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 105 C); doc/datasheet.rst gives
each corner. The last three rows are the project's own, at crossings of the ranges.

| Row | Limit | Worst | Where | Source |
| --- | --- | --- | --- | --- |
| settling, 1.6 V step to 0.05% | at most 40 ns | 22.5 ns | ss_cold | schematic |
| sfdr, 1.09375 MHz, 64 samples | at least 66 dB | 75.8 dB | ss_cold | schematic |
| dc_gain over +-0.8 V | at least 80 dB | 94.3 dB | ff_hot | schematic |
| pm_main | at least 60 deg | 83.8 deg | ff_hot | schematic |
| pm_boost_n, pm_boost_p | at least 45 deg | 78.5, 70.3 deg | ff_hot | schematic |
| pm_cmfb | at least 45 deg | 94.0 deg | ss_cold | schematic |
| pm_boost_n_cm, pm_boost_p_cm | at least 45 deg | 49.5, 56.8 deg | ff_hot | schematic |
| startup | at most 5 us | 2.0 us | ss_cold | schematic |
| function_typical | at most 0.05% | 0.0081% | tt | schematic |
| function | at most 0.1% | 0.0176% | ss_cold | schematic |
| offset, sigma of 30 seeds | at most 3 mV | 1.62 mV | tt | schematic |
| dynamic_range | at least 68 dB | 68.4 dB | tt | schematic, an estimate from .noise plus kT/C |
| power | at most 6 mW | 3.9 mW | tt | schematic |
| sndr_model | at least 62 dB | not built | ss_cold | model |
| model_agreement | at most 3 dB | not built | tt | model |
| dc_gain_low_supply | at least 80 dB | 80.9 dB | ff_hot at 1.71 V | schematic |
| sfdr_low_supply | at least 66 dB | 80.8 dB | ff_hot at 1.71 V | schematic |
| settling_hot | at most 40 ns | 20.9 ns | ss_cold at 105 C | schematic, from `make crossings` of 2026-12-25 |

What is not met or not built stands in signoff/pending, which CI prints.

## Use

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Tcl, Python 3 with numpy and pytest,
and `signoff`, the project's sign-off tool, installed on the machine. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off.

```
make                              # netlists, then the sine bench at tt
make test                         # what CI runs: measurement tests, then signoff run on signoff/*.toml
make sim BENCH=step CORNER=ss_cold
```

## Layout of the project

| folder | content |
| --- | --- |
| xschem/ | leaf cells (ota_main, booster_n, booster_p, bias, cmfb, tgate, clkbuf) and the scripts that type four of them from device tables |
| spice/ | core.spice and stage.spice, the hand-written levels above the leaf cells |
| benches/ | ngspice decks, one a bench; board.spice and board_linear.spice hold the ADC-side sources and loads |
| meas/ | waveform measurements in Python (spectrum, settling, error fit), run after the clocked benches |
| flow/ | Tcl flows behind the make targets |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests (pytest), test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, verification notes and design failures |

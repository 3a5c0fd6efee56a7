# Measurement scripts

`post.py` turns an ngspice `wrdata` file (written with `wr_singlescale` and
`wr_vecnames`) into figures, one `name = value` line each. It reads
`MODE.txt` from `--dir DIR`, or from `$SIGNOFF_DIR` when `--dir` is absent.
On any bad input it prints one line on stderr, no figures, and exits non-zero.

Run from the project root:

```
python3 meas/post.py sine    [--skip 4] [--samples 64] [--cycles 7]
python3 meas/post.py stage   [--skip 2] [--min-pairs 8]
python3 meas/post.py step    [--min-phase 500e-9] [--tol 0.8e-3]
python3 meas/post.py startup [--ideal 0.8] [--band 1.6e-3] [--accuracy 0.01]
python3 meas/post.py offset  [--count 3]
```

Every mode also takes `--dir DIR` and `--read-before 0.5e-9` (seconds before
each p2 fall at which `vd` is read).

| Mode | Columns | Figures |
|------|---------|---------|
| sine | time vd p2 | sfdr_db sndr_db thd_db h2_db h3_db h5_db amplitude_v |
| stage | time vd vin p1e p2 | max_err_pct gain_fit offset_mv pairs |
| step | time vd p2 | settle_ns settle_up_ns settle_down_ns vd_edge_up_v vd_edge_down_v final_up_v final_down_v |
| startup | time vd p2 | time_us final_v samples |
| offset | time vd p2 | vos_mv vd_mv |

Columns are found by header name. Clock edges are taken where the clock
crosses the midpoint of its own minimum and maximum.

The numeric pieces can be imported on their own:

- `meas.waveform.read_wrdata` and `MeasError`
- `meas.edges.crossings`, `high_phases`
- `meas.sampling.value_at`, `read_samples`, `stage_pairs`
- `meas.spectrum.power_spectrum`, `harmonic_bin`, `tone_figures`
- `meas.settling.settle_time`
- `meas.fitting.line_fit`, `stage_figures`
- `meas.modes.measure_*`, one per mode, each returning the figures as a dict

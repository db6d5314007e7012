# assurebor

assurebor is a brown-out and power-on reset supervisor for a 1.2 V PMIC core rail on IHP SG13G2 (sg13_lv devices). It is powered from the rail it watches. RESET_N is held low while VDD is below a falling threshold of 1.050 V, which is set without a bandgap: the reference is a diode-connected NMOS biased near its zero-temperature-coefficient point by a beta multiplier, and a 5-bit trim switches the taps of an rppd divider.

```
 VDD (the monitored rail, which is also the supply) feeds every block

 bor_bias ──IB_REF──► bor_reference ──VREF──► bor_comparator ──OUT──► bor_output ──► RESET_N
  beta mult.,                                   ▲ VTAP                  RC deglitch,
  start-up  ──IB_COMP──────────────────────────►│                       Schmitt, driver
            ──IB_HOLD──► bor_holder ──HOLD_N────┼─────────────────────►
                          bor_divider ──────────┘ ◄──── HYS
       TRIM4..TRIM0, EN ─►(rppd ladder, tap tree)
```

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Monitored rail, 0 to 1.32 V |
| VSS | ground | |
| EN | input | Enable, active high |
| TRIM4 … TRIM0 | input | Threshold trim, binary, the threshold rises with the code |
| RESET_N | output | Push-pull, low while VDD is below the threshold or EN is low |

## Results

All figures below come from schematic netlists (no layout is drawn yet) in the sign-off run
`signoff run signoff/assurebor.toml` of 2026-12-22 on a clean clone (1019 s wall on 8 cores),
unless a cell names another run. Corners: tt 1.2 V 27 C; slow ss, wcs, 1.14 V, -40 C; fast ff,
bcs, 1.32 V, 125 C. The trim search picked code 16 at tt, 3 at slow and 31 at fast. Only
SIGNOFF PASS is signed off; this run ended SIGNOFF OPEN, with the open rows in signoff/pending.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| threshold_trimmed (-40 / 27 / 125 C) | 1.025 to 1.075 V | 1.0528 / 1.0523 / 1.0369 V | 1.0509 / 1.0498 / 1.0314 V | 1.0520 / 1.0461 / 1.0324 V | met on schematics; the extracted core is pending (R15) |
| threshold_trimmed_stretch | 1.035 to 1.065 V | 1.0369 V worst | 1.0314 V at 125 C | 1.0324 V at 125 C | missed at slow and fast, 125 C (stretch) |
| threshold_sigma | sigma at most 12 mV | 18.0 mV (30 samples, code 16, mean 1.0536 V) | | | pending |
| trim_lowest | at most 0.930 V | 0.9256 V | | | met |
| trim_highest | at least 1.170 V | 1.1711 V | | | met |
| trim_step | at most 8 mV | 7.95 mV | | | met |
| hysteresis | 20 to 60 mV | 38.4 mV | 31.7 mV | 37.8 mV | met on schematics; extracted pending (R15) |
| lv_release | at least 0.98 V | | 1.0473 V lowest of 30 samples (1.0473 to 1.1171) | | met |
| lv_hold | at most 0.1 | | 0 in all 30 samples | | met |
| detection_delay | at most 3 us | 1.38 us | 1.98 us | 0.85 us | met |
| quiescent | at most 8 uA (stretch 4) | 3.06 uA | | | met, stretch met |
| function_typical | 0 errors | 0 | | | met |
| function_corners | 0 errors | 0 | 0 | 0 (see note) | met |
| bias_startup | at most 20 us | 0.66 us | 0.64 us | 0.84 us | met |
| model_agreement | at most 5 mV | | | | pending: the model is later work |

Note on function_corners at fast: in that run the judge refused the waveform because ngspice
printed one time twice; the judge was fixed (design notes) and the same waveform judged again
gives 0 errors. The CI run repeats it.

Other figures: with EN low the supervisor draws 23.8 nA at tt (iq bench, sim of 2026-12-22);
the planted fault tests/faults/no_startup_injector.patch (the start-up injector removed) is
caught by bias_startup. A threshold run (benches/threshold.sp) takes 5.8 to 6.1 s of CPU on one
thread at tt (ngspice timed directly on the deck at code 16), over the 5 s budget; about 1.1 s
of it loads the models. Whole-circuit transients sometimes need smaller time steps (design
notes), which the sign-off run's logs print as retries.

![VDD, HOLD_N and RESET_N over the supervisor bench at tt](doc/supervisor_tt.png)

The supervisor bench at tt, its four runs placed end to end (1 ms ramp up; 1 ms ramp down;
1 us ramps and the 0.9 V dip; EN toggled at 0.9 V and at 1.2 V), from the sign-off run above,
schematic netlists, plotted by scripts/plot_supervisor.py.

## Error budget at tt

Measured on schematics at tt. G is the divider's ratio VDD / VTAP at code 16; s is VREF's rise
with VDD, which the plan did not budget: the trip satisfies VTAP = VREF(VDD), so every error at
the comparator input reaches the threshold multiplied by G / (1 - G * s).

| Term | At the comparator input | At the threshold | Run |
|---|---|---|---|
| VREF, 1.2 V, 27 C | 581.2 mV | | make crossings |
| VREF at the trip (VDD 1.052 V) | 554.5 mV | | trim_sweep fit, design notes |
| G | | 1.90 | divider lengths, code 16 |
| s, VREF against VDD | 0.22 V/V | magnification 1.70 | threshold runs, design notes |
| VREF drift, -40 to 125 C, from 27 C | -2.8 / -2.1 mV | about -9 / -7 mV | make crossings |
| Trimmed threshold drift, all terms | | +0.5 / -15.4 mV | trimmed, tt |
| Comparator offset | 0.62 mV (one nominal run), sigma 1.07 mV (30-sample block run of the first cut) | sigma about 3.4 mV | bor_comparator_ramp (block bench) |
| Comparator offset drift | within +-0.6 mV | about +-1.9 mV | bor_comparator_ramp (block bench, first cut) |
| Divider tap leakage, ff, 125 C, code 31 | +0.73 mV | about +2.4 mV | bor_divider_dc (block bench) |
| Trim quantisation, half a step | | +-3.98 mV | trim_sweep |
| Ramp-rate error | | 0 (DC sweeps) | benches/threshold.sp |
| Untrimmed mismatch, all terms | about 5.6 mV sigma | 18.0 mV sigma | untrimmed |

Detection delay on the dip at tt, 1.38 us in all (dip bench): comparator 0.22 us (large
overdrive, bor_comparator_step block bench), deglitch, Schmitt trigger and driver 0.98 us
(output_delay block bench, assert); the remaining 0.18 us of the whole-circuit figure is not
split further. The block-bench figures come
from `signoff sim signoff/assurebor.toml BENCH --corner tt` runs of 2026-12-22.

## Use

The tools come from the machine: ngspice, xschem, Python 3 with pytest (and numpy), the IHP
SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command, which the project
needs. Only the verdict SIGNOFF PASS of `signoff run` is signed off; SIGNOFF OPEN means that rows
are still pending.

Set up and run the main job, from a fresh machine (builds the netlists and runs the supervisor
bench at tt):

    python3 -m pip install pytest numpy && make && signoff sim signoff/assurebor.toml supervisor --corner tt

Run the tests, as CI does:

    make test

`make test` runs the unit tests and then `signoff run signoff/assurebor.toml`. The locked rows in
signoff/assurebor.limits.toml are a copy of the lock and are never edited here. `make crossings`
prints the multiplier table of the design notes.

## Trim

scripts/trim.py picks, at 27 C on the corner's nominal models, the code whose falling threshold
lies nearest 1.050 V. It bisects over the five bits and then takes the nearer of the two
neighbouring codes, and a tie goes to the lower code. Thresholds that do not rise with the code,
a missing code, and missing or garbled ngspice output stop the search with an error. The unit
tests in tests/test_trim.py run on made-up threshold tables and logs in tests/cases and need no
simulator. Every command bench repeats the search; nothing is cached.

## Documents

- doc/design_notes.rst: the multiplier decision (crossings table), each design failure met so
  far with its cause and fix, and the threshold_sigma attempt.
- doc/design_review.rst: the project's answer to review findings R1 to R18 and issue 4's cases.
- Layout, the real-number model and the datasheet are later work (signoff/pending).

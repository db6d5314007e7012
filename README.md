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

## Status and results

The transistor-level cells are not built yet. Every row of the specification therefore stands open in signoff/pending, which CI prints. So far the project holds the sign-off configuration with the locked rows, the trim search (scripts/trim.py) with its unit tests, and the build and CI scripts.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| threshold_trimmed | 1.025 to 1.075 V, -40 to 125 C | not run | not run | not run | pending, no circuit |
| threshold_sigma | sigma at most 12 mV | not run | | | pending, no circuit |
| trim_lowest / trim_highest / trim_step | at most 0.930 V / at least 1.170 V / at most 8 mV | not run | | | pending, no circuit |
| hysteresis | 20 to 60 mV | not run | not run | not run | pending, no circuit |
| lv_release / lv_hold | at least 0.98 V / at most 0.1 of VDD | | not run | | pending, no circuit |
| detection_delay | at most 3 us | not run | not run | not run | pending, no circuit |
| quiescent | at most 8 uA | not run | | | pending, no circuit |
| function_typical | 0 errors | not run | | | pending, no circuit |
| function_corners | 0 errors | not run | not run | not run | pending, no circuit |
| bias_startup | at most 20 us | not run | not run | not run | pending, no circuit |
| model_agreement | at most 5 mV | not run | not run | not run | pending, the model is later work |

No figure in this table has been measured: no schematic, extracted layout or model run exists yet. The error budget of the plan is not yet filled with measured values for the same reason.

## Use

The tools come from the machine: ngspice, xschem, Python 3 with pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only the verdict SIGNOFF PASS of `signoff run` is signed off; SIGNOFF OPEN means that rows are still pending.

Build the netlists (and, once its bench exists, run the supervisor bench at tt):

    make && signoff sim signoff/assurebor.toml supervisor --corner tt

Run the tests, as CI does:

    make test

`make test` runs the unit tests and then `signoff run signoff/assurebor.toml`. The locked rows in signoff/assurebor.limits.toml are a copy of the lock and are never edited here.

## Trim

scripts/trim.py picks, at 27 C on the corner's nominal models, the code whose falling threshold lies nearest 1.050 V. It bisects over the five bits and then takes the nearer of the two neighbouring codes, and a tie goes to the lower code. Thresholds that do not rise with the code, a missing code, and missing or garbled ngspice output stop the search with an error. The unit tests in tests/test_trim.py run on made-up threshold tables and logs in tests/cases and need no simulator.

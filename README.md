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

Figures come from the sign-off run `signoff run signoff/assurebor.toml` of 2026-12-23 on main
before the final CI run (42 min wall and 269 CPU-minutes on 8 cores shared with other jobs),
with bor_bias, bor_reference and bor_comparator simulated from their extracted layouts (wiring
capacitance) and bor_divider, bor_holder and bor_output from schematics, unless a cell names
another run. Corners: tt 1.2 V 27 C; slow ss, wcs, 1.14 V, -40 C; fast ff, bcs, 1.32 V, 125 C.
The trim search picked code 16 at tt, 7 at slow and 25 at fast. Only SIGNOFF PASS is signed off;
this configuration ends SIGNOFF OPEN at best while the rows in signoff/pending stay open.

CPU time of each configuration in the clean-clone CI run (`bash .ci/run`, 8 cores, 33 min in
all, SIGNOFF OPEN for assurebor and SIGNOFF PASS for the three drawn blocks): assurebor 15183 s
user, 1955 s wall; bor_bias 14 s; bor_comparator 24 s; bor_reference 13 s. That run repeated
the figures below except the dip at tt, 2.39 us.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| threshold_trimmed (-40 / 27 / 125 C) | 1.025 to 1.075 V | 1.0505 / 1.0539 / 1.0497 V | 1.0407 / 1.0475 / 1.0342 V | 1.0483 / 1.0482 / 1.0618 V | met, core extracted |
| threshold_trimmed_stretch | 1.035 to 1.065 V | met | 1.0342 V at 125 C | met | missed at slow, 125 C |
| threshold_sigma | sigma at most 12 mV | 9.84 mV (30 samples, code 16) | | | met |
| trim_lowest / trim_highest / trim_step | 0.930 / 1.170 V / 8 mV | 0.92887 V / 1.17098 V / 7.85 mV | | | met |
| hysteresis | 20 to 60 mV | 34.9 mV | 30.9 mV | 38.8 mV | met, core extracted |
| lv_release / lv_hold | 0.98 V / 0.1 | | 1.0588 V lowest of 30 / 0 | | met |
| detection_delay | at most 3 us | 2.35 us | not measured (time step); about 3.1 us in power_cycle | 1.72 us | open |
| quiescent | at most 8 uA (stretch 4) | 3.27 uA | | | met, stretch met |
| function_typical | 0 errors | 0 | | | met |
| function_corners | 0 errors | 0 | 1 (the dip's delay) | 0 | open |
| bias_startup | at most 20 us | 9.34 us | 10.32 us | 10.74 us | met |
| model_agreement | at most 5 mV | | | | not built |

Project rows (signoff/assurebor.toml):

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| vref_supply, largest dVREF/dVDD over 0.9 to 1.32 V | at most 0.03 V/V | 0.0080 | 0.0142 | 0.0109 | met |
| bias_loop_sigma | at most 3.0 nA (1.2 %) | 7.86 nA (30 samples) | | | missed, three attempts |
| bias_vref_sigma (stretch) | at most 10 mV | 3.61 mV | | | met |
| bias_offleak | at most 1 nA | | | 0.114 nA | met |
| trimmed_mc, each sample trimmed on its own models | 1.025 to 1.075 V | | 1.0319 to 1.0686 V over slow and fast, 53 of 60 samples (clean-clone CI run) | | open: 7 samples stop in the threshold deck's DC sweeps |
| default_code_rise, code 8 | at most 1.097 V | | 1.0805 V | | met |

The drawn blocks' own configurations, each `signoff run signoff/CELL.toml` of 2026-12-23, end
SIGNOFF PASS (zero DRC errors, LVS match, extracted capacitance):

| Block | Row | tt | slow | fast | Area, wiring | CPU (user) |
|---|---|---|---|---|---|---|
| bor_comparator | offset within +-5 mV | 0.627 mV | 0.460 mV | 1.089 mV | 2645 um2, 221 fF | 24 s |
| bor_reference | VREF at 250 nA at least 350 mV | 413.2 mV | 454.5 mV | 368.5 mV | 431 um2, 51 fF | 12 s |
| bor_bias | loop current 190 to 320 nA | 253.3 nA | 207.9 nA | 294.9 nA | 9453 um2, 712 fF | 14 s |

The planted faults are caught: tests/faults/no_startup_injector.patch (the start-up injector
removed from schematic and layout) by bias_startup, and tests/faults/comparator_centroid_swap.patch
(the cross-quad's lower drains swapped) by LVS.

The power-up default code, the code that the TRIM pins should carry before the trim is loaded,
is 8 (TRIM4..0 = 01000): its rising threshold at slow is 1.0805 V, which with three sigmas of
the untrimmed mismatch (3 x 9.84 mV) stays under the slow rail of 1.14 V.

![bor_comparator layout](doc/bor_comparator_layout.png)
![bor_reference layout](doc/bor_reference_layout.png)
![bor_bias layout](doc/bor_bias_layout.png)

Layouts drawn from build/gds by scripts/plot_layout.py.

![VDD, HOLD_N and RESET_N over the supervisor bench at tt](doc/supervisor_tt.png)

The supervisor bench at tt from the first cut's sign-off run of 2026-12-22 (schematic netlists,
scripts/plot_supervisor.py); not yet redrawn for the present core.

## Error budget

G is the divider's ratio VDD / VTAP at the trimmed code and s is VREF's rise with VDD: the trip
satisfies VTAP = VREF(VDD), so an error at the comparator input reaches the threshold multiplied
by G / (1 - G * s).

| Term | tt | slow | fast | Run |
|---|---|---|---|---|
| VREF at the trip, 1.05 V | 413.8 mV | 437.6 mV | 391.4 mV | vref_supply (extracted) |
| G | 2.54 | 2.40 | 2.68 | 1.05 V / VREF |
| s | 0.0080 V/V | 0.0142 V/V | 0.0109 V/V | vref_supply |
| magnification G / (1 - G s) | 2.59 | 2.48 | 2.76 | |
| ZTC drift of VREF, -40 / 125 C from 27 C | -1.1 / -1.8 mV | -2.4 / -5.8 mV | +0.1 / +4.9 mV | make crossings (schematic) |
| Trimmed threshold drift, all terms, -40 / 125 C | -3.4 / -4.2 mV | -6.8 / -13.2 mV | 0.0 / +13.6 mV | trimmed |
| Trim quantisation, half a step | +-3.9 mV | | | trim_sweep |
| Ramp-rate error | 0 (DC sweeps) | | | benches/threshold.sp |

Untrimmed threshold sigma at tt, split by block from block Monte Carlo runs (30 samples each at
tt; the runs draw different samples, so the split is approximate):

| Block | Sigma at its output | At the threshold (x 2.59) | Run |
|---|---|---|---|
| Bias and reference leg | VREF 3.61 mV | 9.35 mV | bias_mc, extracted |
| Comparator | offset 0.83 mV | 2.14 mV | `signoff sim signoff/bor_comparator.toml bor_comparator_offset --corner tt --samples 30`, extracted |
| Divider and the rest, by difference | | 2.2 mV | |
| Whole supervisor | | 9.84 mV | untrimmed |

## Use

The tools come from the machine: ngspice, xschem, Magic, Icarus Verilog (iverilog, vvp),
Python 3 with pytest, numpy, matplotlib and the klayout module, the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`, the project's sign-off command, which the project needs. Only the verdict SIGNOFF PASS of `signoff run` is signed off;
SIGNOFF OPEN means that rows are still pending.

Set up and run the main job, from a fresh machine (builds the netlists and layouts and runs the
supervisor bench at tt):

    python3 -m pip install pytest numpy matplotlib klayout && make && make layout && signoff sim signoff/assurebor.toml supervisor --corner tt

Run the tests, as CI does:

    make test

`make test` runs the model's self-checking testbench in Icarus (`make model-test`) and the unit
tests, then `signoff run` on every configuration in signoff/
(assurebor, bor_bias, bor_comparator, bor_reference), each with its CPU time. The locked rows in
signoff/assurebor.limits.toml are a copy of the lock and are never edited here. `make crossings`
prints the multiplier table of the design notes; `signoff sim benches/crossings/blocks.toml BENCH
--corner C` runs a block bench at the crossings outside the sign-off.

Whole-circuit transients in ngspice-45 with the SG13G2 models can stop with "Timestep too small"
at a regenerative flip (RESET_N, HOLD_N or the comparator's output). The cause is the simulator's
retry from a failed iterate, not the netlist (design notes). The benches rerun the deck from the
start at smaller largest steps and print each retry; an integrator who meets the stop should do
the same.

## Model

model/assurebor.sv is a real-number SystemVerilog model with the top cell's pins (VDD and VSS
as reals). The falling threshold solves VDD * G(code) = VREF0 + s * (VDD - 1.050 V) + offset; the
rising one uses the divider's ratio with the hysteresis segment in; the delay is the
comparator's, the deglitch's and the driver's; the holder gives HOLD_N's switching point and its
timer; RESET_N is never X. Its parameter defaults are placeholders. The command bench `model`
(scripts/model_bench.py) measures every parameter at a corner from block runs and writes
assurebor_params.svh and assurebor_divider.txt into its run folder
(build/signoff/assurebor.sim.model/spec/model/CORNER/ after `signoff sim signoff/assurebor.toml
model --corner CORNER`); an integrator includes those to simulate that corner. The bench then
sweeps the model in Icarus against the transistors' falling threshold at the corner's trimmed
code (model_agreement, at most 5 mV).

## Trim

scripts/trim.py picks, at 27 C on the corner's nominal models, the code whose falling threshold
lies nearest 1.050 V. It bisects over the five bits and then takes the nearer of the two
neighbouring codes, and a tie goes to the lower code. Thresholds that do not rise with the code,
a missing code, and missing or garbled ngspice output stop the search with an error. The unit
tests in tests/test_trim.py run on made-up threshold tables and logs in tests/cases and need no
simulator. Every command bench repeats the search; nothing is cached.

## Documents

- doc/design_notes.rst: the multiplier decision and crossings, the bias and its mismatch
  attempts, the divider tuning, the drawn blocks, each design failure with its cause and fix, and
  the threshold_sigma attempts.
- doc/design_review.rst: one row per review finding with its fix, run and measured figure.
- doc/datasheet.rst: the datasheet, written by `make datasheet RUN_NAME='...'` from a finished
  sign-off run (scripts/datasheet.py) with its curves (scripts/curves.py, `make curves`), which
  simulate on that run's netlists and headers.

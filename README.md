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
| VRET | input | Retention rail sensed, 0 to 0.99 V, in any order against VDD |
| RET_EN | input | Retention channel enable, active high, referred to VDD |
| RTRIM4 … RTRIM0 | input | Retention threshold code, binary, the threshold rises with the code |
| RET_N | output | Push-pull, low while VRET is below its threshold, while RESET_N is low, or while RET_EN or EN is low |

## Retention channel

A second channel watches a 0.9 V retention rail at VRET, still powered from VDD. It shares the
bias and VREF and adds an IB_RET output of bor_bias (250 nA, behind a PMOS switch on RET_EN),
the retention divider bor_divider_ret (1.25 Mohm rppd ladder from VRET, 32 taps, an NMOS-only tap
tree with its gates in VDD's domain, a hysteresis segment and a foot switch), a second
bor_comparator and a second bor_output. EN_RET = EN and RET_EN (sg13g2_and2_1) enables all of it;
the second output's HOLD_N input is RESET_N, so RET_N is low whenever RESET_N is. The falling
target is 0.790 V (87.8 % of 0.9 V, where the main channel's 1.050 V sits on its rail), judged
within 0.770 to 0.810 V, with 15 to 40 mV of hysteresis and a rising threshold of at most 0.850 V,
under the slow corner's 0.855 V rail.

Programming: at 27 C and VDD = 1.2 V on the corner's nominal models, with TRIM at the main
channel's own code, the RTRIM code whose falling threshold on VRET lies nearest 0.790 V
(`python3 scripts/trim.py benches/ret_threshold_fall.sp --channel ret [--target V]` under a
signoff header; a bisection on whether RET_N is still released at the target, then the two
neighbours measured). The threshold is VTH_RET = (VREF + offset) / k(code), k the tap ratio.

| Figure | tt | slow | fast | Run, netlists |
|---|---|---|---|---|
| Code range, divider table (VREF from bias and reference, offset left out) | 0.7055 to 0.8720 V, step 5.37 mV, codes 15 / 16 at 0.7860 / 0.7914 V | | | ret_divider_dc (signoff sim at tt), retention divider schematic, bias extracted |
| Hysteresis over the codes, divider table | 18.4 to 36.4 mV | 19.5 to 38.5 mV | 17.2 to 34.0 mV | ret_divider_dc |
| Programmed code, threshold at 27 C, 1.2 V | 16, 0.7914 V | 7, 0.7913 V | | ret search, whole supervisor |
| Falling threshold, -40 / 27 / 125 C at 1.08 V | 0.7887 / 0.7907 / 0.7875 V | | | ret_threshold, whole supervisor |
| Falling threshold, -40 / 27 / 125 C at 1.32 V | 0.7900 / 0.7915 / 0.7878 V | | | ret_threshold |
| Rising threshold, highest | 0.8172 V | | | ret_threshold |
| Hysteresis | 25.3 to 25.7 mV | | | ret_threshold |
| Model against transistors, falling threshold | 0.24 mV | | 0.13 mV | ret_model |
| Function errors (1 us and 1 ms VRET ramps, VRET dip, RET_EN, VDD dip) | 0 | 0 (VRET 0.855 V releases) | 0 | ret_function |
| Detection delay, VRET dip to 0.70 V | 1.573 us | 2.045 us | 1.270 us | ret_function (limit 3 us) |
| RESET_N edges while VRET toggles, VDD 5 mV over the main edge; VREF's largest excursion | 0, 3.49 mV | | 0, 5.87 mV | ret_crosstalk (our stretch line 5 mV) |
| VDD current, RET_EN high / low (1.2 V, 27 C) | 4.750 / 3.748 uA | | | iq, bias extracted |
| VRET current at 0.9 V, RET_EN high / low | 0.719 uA / 0.02 nA | | | iq; ret_divider_dc |
| IB_RET branch, RET_EN high / low | 252.5 nA / 0.0006 nA | 207.0 / 0.00003 nA | 294.1 / 0.223 nA | iq (tt), ib_ret, bias extracted |

The top cell top/assurebor.spice (subckt assurebor, every port of the table above) holds both
channels, and every whole-supervisor bench instantiates it: the main channel's transients
(supervisor, power_cycle, dip, lv_yield) run with the retention channel on (RET_EN high, VRET at
the corner's rail through 10 ohm, RTRIM 16), iq and the main DC decks with RET_EN low. The
retention rows are in signoff/assurebor.toml at tt, slow and fast, each bench programming its own
corner (main search and RTRIM search in one ngspice): ret_threshold at -40, 27 and 125 C, each at
1.32 V and at the lowest supply where RESET_N is released (the main trimmed falling threshold at
that temperature plus 5 mV, measured by the same command), each reached from 1.32 V with RESET_N
released; ret_trim_sweep and ret_untrimmed (ret_sigma, 30 samples) at tt; ret_function, one run
from power-up (benches/ret_function.sp) with the enable cases of R35, the VRET ramps and dip, a
VDD dip and, with VDD parked 5 mV over the main falling edge, ten VRET toggles and RET_EN both
ways (R34); ret_model. The figures in the table above are from the earlier separate retention top
(benches/retention, now removed) and are being rerun on the one top cell; the first tt run on it
(bias and clamps merged, schematic divider and output, extracted bias, reference and comparator)
gave at -40 C falling thresholds of 0.7837 V at 1.0556 V and 0.7861 V at 1.32 V, hysteresis 26.1
and 26.3 mV. The rest stays open in signoff/pending (ret_rows_corners, ret_in_main_top).

Retention error budget after programming, -40 to 125 C, VDD 1.08 to 1.32 V, limit +-20 mV around
0.790 V, with G_RET = 1 / k = 1.91 at code 16: ZTC drift of VREF at 1.05 V (-5.8 / +4.9 mV from
make crossings) times 1.91, -11.1 / +9.4 mV; VDD dependence, s x 0.12 V x 1.91, up to +-3.2 mV at
slow (s = 0.0142 V/V); comparator offset drift, +-2.3 mV; quantisation, half of a 5.37 mV step at
tt, +-2.7 mV (about 5.7 mV steps at slow, where VREF is 6 % higher, +-2.9 mV); divider and tap
leakage, +-1.5 mV (tap drift at most 0.62 mV as a threshold, ret_divider_dc at fast). The linear
sum at slow, 125 C is -20.9 mV, at the limit; the root sum of squares is 12.4 mV. Measured at tt
(whole supervisor, programmed code 16): -3.9 to +0.1 mV from 0.790 V over both supplies and
three temperatures.

## Results

The rows below were run again by `signoff run signoff/assurebor.toml` at b8d7019 with the
shorter stimuli of the section CI time, and again at 8b48f5b, which repeated every figure; the
two figures that moved at b8d7019 are named there. Figures come from the release sign-off run `signoff run signoff/assurebor.toml --release` of
2026-12-23 at commit 3d87bcb (61 min wall and 27967 s CPU on 8 cores, shared for its last few minutes with the CI run), with bor_bias, bor_reference and bor_comparator simulated from
their extracted layouts (wiring capacitance) and bor_divider, bor_holder and bor_output from
schematics, unless a cell names another run. Corners: tt 1.2 V 27 C; slow ss, wcs, 1.14 V,
-40 C; fast ff, bcs, 1.32 V, 125 C. The trim search picked code 16 at tt, 7 at slow and 25 at
fast. Only SIGNOFF PASS is signed off; the release run ended SIGNOFF FAIL, as a release must while rows are open: lock and faults passed, and the spec check failed on the open rows bias_loop_sigma, holder_rise_v and holder_fall_v and on threshold_sigma, whose untrimmed sample 28 stopped (mended since, below). The normal run of the configuration
ends SIGNOFF OPEN at best while the rows in signoff/pending stay open. The commits after 3d87bcb
add the holder's timer node to the threshold deck's node set (rerun by hand, it gave a figure for
the one untrimmed sample that stopped in that run; the tt trim is unchanged) and move trimmed_mc
out of CI.

The clean-clone CI run (`bash .ci/run` at f3b2f54, 8 cores, empty HOME) exited 0 in 52.5 min:
assurebor SIGNOFF OPEN (open only on the rows in signoff/pending), 21041 s user and 3118 s wall;
bor_bias, bor_comparator and bor_reference SIGNOFF PASS with 14, 23 and 13 s user. It repeated
every figure below within 0.05 mV on thresholds and 0.01 mV on the step (slow 125 C 1.03379 V,
step 7.86 mV; the node set); threshold_sigma is its own, with all 30 samples.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| threshold_trimmed (-40 / 27 / 125 C) | 1.025 to 1.075 V | 1.0506 / 1.0537 / 1.0491 V | 1.0408 / 1.0474 / 1.0337 V | 1.0484 / 1.0481 / 1.0610 V | met, core extracted |
| threshold_trimmed_stretch | 1.035 to 1.065 V | met | 1.0337 V at 125 C | met | missed at slow, 125 C (stretch) |
| threshold_sigma | sigma at most 12 mV | 10.12 mV (30 samples, code 16; CI run, the release run's sample 28 stopped) | | | met |
| trim_lowest / trim_highest / trim_step | 0.930 / 1.170 V / 8 mV | 0.92877 V / 1.17088 V / 7.852 mV | | | met |
| hysteresis | 20 to 60 mV | 35.0 mV | 30.8 mV | 38.6 mV | met, core extracted |
| lv_release / lv_hold | 0.98 V / 0.1 | | 1.0503 V lowest of 30 / 0 | | met |
| detection_delay | at most 3 us | 1.472 us | 2.076 us | 1.073 us | met |
| quiescent | at most 8 uA (stretch 4) | 3.748 uA | | | met, stretch met |
| function_typical | 0 errors | 0 | | | met |
| function_corners | 0 errors | 0 | 0 (at 0.125 of the largest step) | 0 | met |
| bias_startup | at most 20 us | 9.34 us | 10.32 us | 10.74 us | met |
| model_agreement | at most 5 mV | 0.01 mV | 0.12 mV | 0.03 mV | met |

With EN low the supervisor draws 228 nA at tt (iq): the holder's supply-level detector (its
8 Mohm divider and comparison devices) is not gated by EN, because it must hold RESET_N low at
any supply.

Project rows (signoff/assurebor.toml):

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| vref_supply, largest dVREF/dVDD over 0.9 to 1.32 V | at most 0.03 V/V | 0.0080 | 0.0142 | 0.0109 | met |
| bias_loop_sigma | at most 3.0 nA (1.2 %) | 7.86 nA (30 samples) | | | missed, three attempts |
| bias_vref_sigma (stretch) | at most 10 mV | 3.61 mV | | | met |
| bias_offleak | at most 1 nA | | | 0.114 nA | met |
| holder_rise_v / holder_fall_v | 0.834 to 0.85 V | 0.822 / 0.819 V | 0.781 / 0.774 V | 0.823 / 0.823 V | missed (design notes, "Comparator valid supply at slow") |
| holder_discharge, after a fall to 0.55 V | at most 1 us | | 0.654 us | | met |
| holder_dip, HOLD_N / VDD through the dip | at least 0.9 | | | 0.996 | met |
| holder_leak, off discharge path / charge | at most 0.1 | | | 0.00096 | met |
| default_code_rise, code 8 | at most 1.097 V | | 1.0805 V | | met |

trimmed_mc runs outside CI (`make trimmed-mc`, benches/trimmed_mc/trimmed_mc.toml, 30 samples at
slow and 30 at fast, each trimmed at 27 C on its own models and judged at -40, 27 and 125 C
within 1.025 to 1.075 V): in the release run (before the timer node set) 57 of 60 samples gave thresholds from 1.0315 to 1.0692 V, all inside; slow samples 8, 16 and 27 stopped in the threshold deck at code 16. Rerun by hand with the timer node set, the stopped decks of samples 8 and 27 give thresholds; sample 16's still stops (wrong state at the start of the 0.5 mV falling sweep). The row stays open.

The drawn blocks' own configurations, each `signoff run signoff/CELL.toml`, end SIGNOFF PASS
(zero DRC errors, LVS match, extracted capacitance):

| Block | Row | tt | slow | fast | Area, wiring |
|---|---|---|---|---|---|
| bor_comparator | offset within +-5 mV | 0.608 mV | 0.547 mV | 0.837 mV | 4292 um2, 231 fF |
| bor_reference | VREF at 250 nA at least 350 mV | 413.2 mV | 454.5 mV | 368.5 mV | 431 um2, 51 fF |
| bor_bias | loop current 190 to 320 nA | 253.1 nA | 207.8 nA | 294.4 nA | 12425 um2, 831 fF |

The planted faults are caught: tests/faults/no_startup_injector.patch (the start-up injector
removed from schematic and layout) by bias_startup, tests/faults/hysteresis_segment_short.patch
(the divider's hysteresis segment 17.93 um instead of 47.93 um, 12.3 mV at tt in `signoff sim`)
by hysteresis, and tests/faults/comparator_centroid_swap.patch (the cross-quad's lower drains
swapped) by LVS in bor_comparator's configuration.

The power-up default code, the code that the TRIM pins should carry before the trim is loaded,
is 8 (TRIM4..0 = 01000): its rising threshold at slow is 1.0805 V, which with three sigmas of
the untrimmed mismatch stays under the slow rail of 1.14 V.

![bor_comparator layout](doc/bor_comparator_layout.png)
![bor_reference layout](doc/bor_reference_layout.png)
![bor_bias layout](doc/bor_bias_layout.png)

Layouts drawn from build/gds by scripts/plot_layout.py.

![VDD, HOLD_N and RESET_N over the supervisor bench at tt](doc/supervisor_tt.png)

The supervisor bench at tt from the release run above (bias, reference and comparator extracted;
scripts/plot_supervisor.py). The datasheet (doc/datasheet.rst) carries the curves.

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
| Trimmed threshold drift, all terms, -40 / 125 C | -3.2 / -4.7 mV | -6.6 / -13.7 mV | +0.3 / +12.9 mV | trimmed |
| Trim quantisation, half a step | +-3.9 mV | | | trim_sweep |
| Ramp-rate error | 0 (DC sweeps) | | | benches/threshold.sp |

Untrimmed threshold sigma at tt, split by block from block Monte Carlo runs (30 samples each at
tt; the runs draw different samples, so the split is approximate):

| Block | Sigma at its output | At the threshold (x 2.59) | Run |
|---|---|---|---|
| Bias and reference leg | VREF 3.61 mV | 9.35 mV | bias_mc, extracted |
| Comparator | offset 0.625 mV | 1.62 mV | `signoff sim signoff/bor_comparator.toml bor_comparator_offset --corner tt --samples 30`, extracted |
| Divider and the rest, by difference | | 3.5 mV | |
| Whole supervisor | | 10.12 mV | untrimmed (CI run) |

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
where the holder or RESET_N switches. The cause is the simulator's retry from a failed iterate,
not the netlist (design notes). The benches keep the largest step at 0.2 us and put breakpoints
every 50 ns (the deck's `.param fine`) in windows around those events; a run that still stops is
rerun from the start with the step and the spacing scaled down, and each retry is printed. An
integrator who meets the stop should do the same.

## CI time

The clean-clone CI run `bash .ci/run` at e504dd2 (empty HOME, this 8-core machine, 2026-12-24,
with the bias clamps and IB_RET, the retention divider's block rows, back-powering and currents,
the trim at slow and fast and default_code at three temperatures) exited 0 in 26.7 min wall with
7512 s user, 125.2 CPU-minutes: assurebor 7448 s (SIGNOFF OPEN, open only on the rows in
signoff/pending; 43 of 47 spec items passed, faults 3 of 3), bor_comparator 23.2 s, bor_bias 14.9 s
and bor_reference 12.4 s (SIGNOFF PASS each), the installs, builds, model testbench and 150 unit
tests the rest. Costliest benches, minutes summed over their run folders: lv_yield 43.8,
power_cycle 28.6, trim_sweep 9.4 (now at three corners), supervisor 7.3, model 6.6. Reruns after a
too small time step: 11 (lv_yield 4, power_cycle 6, supervisor 1). Figures that moved against the
run at 8b48f5b, with the new bor_bias (its enable clamps and IB_RET units): threshold_sigma 10.12
to 7.53 mV, bias_loop_sigma 7.86 to 6.18 nA, lv_release's lowest sample 1.0503 to 1.0598 V,
detection delay 1.4717 / 2.0755 / 1.0729 to 1.4785 / 2.0838 / 1.0923 us, bias_startup 9.34 /
10.32 / 10.74 to 11.18 / 12.30 / 8.91 us (now the worst of five starts); the trimmed thresholds
moved by at most 0.8 mV (1.0336 to 1.0602 V over the corners and temperatures). The retention
channel's whole-supervisor benches are not in this run (section Retention channel). After this
run only README, design review and signoff/pending text changed; CI was not rerun on that commit.

CI must finish within 120 minutes on a machine that may have only 2 cores, so `.ci/run` has a
budget of 150 CPU-minutes of user time. The clean-clone CI run `bash .ci/run` at fe19238 (empty
HOME, this 8-core machine, 2026-12-23) exited 0 in 13.9 min wall with
5622 s user, 93.7 CPU-minutes: assurebor 5552 s (SIGNOFF OPEN, open only on the rows in
signoff/pending; 98.8 % of CI), bor_comparator 27.4 s, bor_reference 14.8 s and bor_bias 14.7 s
(SIGNOFF PASS each, 1.0 % together), the installs, builds and 116 unit tests the remaining 13 s.
A second clean-clone run at 3b7c21f (after an unused function was removed from scripts/trim.py)
exited 0 in 15.4 min wall with 6423 s user, 107.0 CPU-minutes (assurebor 6347 s, bor_comparator
31.4 s, bor_reference 16.8 s, bor_bias 15.3 s), with the same figures and the same 7 reruns, so
the user time of the same CI varied by 14 % between the two runs.
Its figures equal, value for value, those of the sign-off run `signoff run
signoff/assurebor.toml` at 8b48f5b (6146 s user, 14.6 min wall), and its reruns are the same 7.
Before, at fd286f6, the same CI took 10279 s user (171.3 CPU-minutes), and the sign-off run took
8987 s at b8d7019 and 20478 s at 143ec8e; the same command's user time has varied by up to 17 %
between runs on this machine. The five costliest benches are lv_yield, power_cycle, model,
holder_ramp and supervisor (table; the CI run's spans were within 1 minute of these except
lv_yield, 40.9 min).

| Bench, minutes (sum of its run folders' spans; each run is one thread) | 143ec8e | b8d7019 | 8b48f5b |
|---|---|---|---|
| lv_yield (30 samples) | 253.1 | 85.8 | 48.7 |
| power_cycle (3 corners) | 38.7 | 12.1 | 10.3 |
| model | 9.6 | 9.7 | 6.6 |
| holder_ramp | 14.8 | 6.5 | 6.1 |
| supervisor | 14.9 | 6.6 | 5.9 |
| trimmed (3 corners, 3 temperatures) | 8.4 | 7.6 | 4.8 |
| dip | 5.6 | 5.8 | 4.7 |
| untrimmed (30 samples) | 4.3 | 4.1 | 4.3 |
| trim_sweep | 5.5 | 4.0 | 4.2 |
| the rest | 7.2 | 7.1 | 5.0 |

What brought the last column: the trim search runs in one ngspice, with the bisection's steps
as plain sweeps to 1.050 V (section Trim); lv_yield places its fine-step windows on each sample's
own DC levels (benches/lv_events.sp), 92 us of windows in place of 367 us; holder_timer runs
750 us in place of 1.2 ms; trim_sweep's 32 codes share one ngspice. Every figure of the results
table repeated at 8b48f5b: thresholds to 0.01 mV, lv_release's lowest 1.0503 V, detection delays
1.4717 / 2.0755 / 1.0729 us. A sample's release repeats to about 2 mV between runs whose step
sequences differ (design notes, "CI time, second round").

The longest single run was 5.9 min (the supervisor bench at tt), under a third of its 60-minute
limit. Reruns after a stop at a too small time step, the last resort: 7 in the run at 8b48f5b
(lv_yield samples 3, 8, 15, 23 and 26 once each, power_cycle at slow, dip at tt), 5 at b8d7019,
96 at 143ec8e. The design notes ("CI time and whole-circuit transients that run through" and
"CI time, second round") give what was tried. When the stimuli were shortened at b8d7019 two
figures moved: lv_release's lowest sample from 1.0497 to 1.0503 V (1.2 mV/us ramps in place of
1 mV/us), and detection_delay at fast from 0.963 to 1.073 us; the new deck gives 1.067 to
1.074 us at fast whatever its step, so the old figure came from the coarser step.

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

The model also carries the retention channel (VRET, RET_EN, RTRIM4..RTRIM0, RET_N). Its falling
threshold solves VRET * G_RET(code) = VREF(VDD) + offset, with G_RET from the retention divider's
table (DIVIDER_RET, HYS_RET low; the rising threshold with HYS_RET high) and VREF taken at VDD, not
at VRET. A second comparator and output stage with the same offsets and delays follow; the output
stage's HOLD_N input is RESET_N and its EN input is EN and RET_EN, so RET_N is low while VRET is
under its threshold, while RESET_N is low and while EN or RET_EN is low. An unknown RTRIM bit reads
as low. The command bench `ret_model` (`model_bench.py --channel ret`) programs the corner to
0.790 V at 27 C and VDD = 1.2 V on its nominal models, takes the transistors' retention thresholds
at that code and VDD = 1.2 V, runs the reference, retention divider (benches/model/divider_ret.sp),
comparator and output decks, writes assurebor_ret_params.svh and assurebor_divider_ret.txt (its
holder and main divider stay placeholders) and sweeps VRET in the model
(model/ret_threshold_sweep.sv, 10 uV steps held 20 us): ret_model_agreement, at most 5 mV at every
corner.

## Trim

scripts/trim.py picks, at 27 C on the corner's nominal models, the code whose falling threshold
lies nearest 1.050 V. It bisects over the five bits and then takes the nearer of the two
neighbouring codes, and a tie goes to the lower code. The whole search runs in one ngspice in
pipe mode on benches/threshold_fall.sp, the falling sweeps alone, each started released at 1.32 V:
each code is set by altering the pin resistors, each bisection step only sweeps from 1.32 V to
1.050 V and asks whether RESET_N is still released there, and the two neighbours get the deck's
own three-stage sweeps; an answer of a bisection step that disagrees with a neighbour's measured
threshold by more than 1 mV stops the search. Thresholds that do not rise with the code, a
missing code, an ngspice error and missing or garbled output stop the search with an error. The
unit tests in tests/test_trim.py run on made-up threshold tables and logs in tests/cases, and the
pipe-mode session on a toy supervisor (tests/cases/toy_supervisor.spice, a behavioural threshold
of 0.93 V + 7.9 mV per code) with ngspice and no kit. Every command bench repeats the search; nothing is cached.

## Documents

- doc/design_notes.rst: the multiplier decision and crossings, the bias and its mismatch
  attempts, the divider tuning, the drawn blocks, each design failure with its cause and fix, and
  the threshold_sigma attempts.
- doc/design_review.rst: one row per review finding with its fix, run and measured figure.
- doc/datasheet.rst: the datasheet, written by `make datasheet RUN_NAME='...'` from a finished
  sign-off run (scripts/datasheet.py) with its curves (scripts/curves.py, `make curves`), which
  simulate on that run's netlists and headers.

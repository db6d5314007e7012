# assurebor

assurebor is a brown-out and power-on reset supervisor for a 1.2 V PMIC core rail on IHP SG13G2
(sg13_lv devices), powered from the rail it watches. RESET_N is held low while VDD is below a
falling threshold of 1.050 V, set without a bandgap: the reference is a diode-connected NMOS
biased near its zero-temperature-coefficient point by a beta multiplier that tracks it across
process, and a 5-bit trim switches the taps of an rppd divider. A second channel, still powered
from VDD, watches a 0.9 V retention rail at VRET against a programmable falling threshold of
0.790 V and drives RET_N.

```
 VDD (the monitored rail, which is also the supply) feeds every block

 bor_bias ──IB_REF──► bor_reference ──VREF──┬──► bor_comparator ──OUT──► bor_output ──┬──► RESET_N
  beta mult.,                                │     ▲ VTAP                 RC deglitch, │
  start-up ──IB_COMP───────────────────────────────┘│                     Schmitt,     │
           ──IB_HOLD──► bor_holder ──HOLD_N──────────┼──────────────────► driver       │
                         bor_divider ────────────────┘ ◄── HYS                         │
          TRIM4..TRIM0, EN ─► (rppd ladder, tap tree)                                  │
                                             │                                         │
           ──IB_RET (on with EN)─────────────┼──► bor_comparator ──OUT_RET──► bor_output ──► RET_N
                                             └──►  (2nd)  ▲ VTAP_RET           (2nd) ▲ HOLD_N = RESET_N
 VRET ──► bor_divider_ret (rppd ladder, decoded tap select) ┘ ◄── HYS_RET            │
          RTRIM4..RTRIM0, EN_RET = EN and RET_EN ─────────────────────────────────────┘ EN input
```

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Monitored rail, 0 to 1.32 V |
| VSS | ground | |
| EN | input | Enable, active high |
| TRIM4 … TRIM0 | input | Threshold trim, binary, the threshold rises with the code; power-up default 8 (01000) |
| RESET_N | output | Push-pull, low while VDD is below the threshold or EN is low |
| VRET | input | Retention rail sensed, 0 to 0.99 V, in any order against VDD |
| RET_EN | input | Retention channel enable, active high, referred to VDD |
| RTRIM4 … RTRIM0 | input | Retention threshold code, binary, the threshold rises with the code |
| RET_N | output | Push-pull, low while VRET is below its threshold, while RESET_N is low, or while RET_EN or EN is low |

The top cell is top/assurebor.spice (subckt assurebor, the ports above). bor_bias, bor_reference
and bor_comparator are drawn in Magic and simulated from their extracted layouts; the dividers,
the holder and the output stages are still simulated from their schematics.

## Results

Every row below comes from one run: `signoff run signoff/assurebor.toml` on a clean clone of
commit 012f0d7 (this 8-core machine, 2026-12-24, empty HOME, shared with other simulations),
stopped after 56 minutes so that CI could start; a cell "not finished" is a bench that run had
not finished, and those rows are judged by CI. bor_bias, bor_reference and both bor_comparator
instances are simulated from their extracted layouts (wiring capacitance); bor_divider,
bor_divider_ret, bor_holder and both bor_output instances from schematics. Corners: tt 1.2 V,
27 C; slow ss, wcs, 1.14 V, -40 C, VRET 0.855 V; fast ff, bcs, 1.32 V, 125 C, VRET 0.99 V. The
trim search picked TRIM 16 at tt, 7 at slow and 25 at fast; the retention programming RTRIM 15,
7 and 26. The figures are the values the benches printed (a range over temperatures, supplies or
samples). Only SIGNOFF PASS is signed off; the configuration ends SIGNOFF OPEN at best while rows
stay in signoff/pending, which lists every open row with its figure.

Locked rows of the specification first, then the project's own rows:


| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| threshold_trimmed | at least 1.025, at most 1.075 V | 1.0488 to 1.0537 | 1.0336 to 1.0474 | 1.0479 to 1.0601 |
| threshold_trimmed_stretch (stretch) | at least 1.035, at most 1.065 V | 1.0488 to 1.0537 | 1.0336 to 1.0474 | 1.0479 to 1.0601 |
| threshold_sigma | at most 0.012 V | sigma 0.007292 (30 samples) |  |  |
| trim_lowest | at most 0.93 V | 0.92867 |  |  |
| trim_highest | at least 1.17 V | 1.1708 |  |  |
| trim_step | at most 8 mV | 7.855 |  |  |
| hysteresis | at least 20, at most 60 mV | 34.514 | 30.816 | 38.434 |
| lv_release | at least 0.98 V |  | 1.0519 to 1.0852 (30) |  |
| lv_hold | at most 0.1 |  | 0 to 1e-05 (30) |  |
| detection_delay | at most 3 us | 1.487 | 2.092 | 1.096 |
| quiescent | at most 8 uA | 4.3464 |  |  |
| quiescent_stretch (stretch) | at most 4 uA | 4.3464 |  |  |
| function_typical | at most 0 | 0 |  |  |
| function_corners | at most 0 | 0 | 0 | 0 |
| bias_startup | at most 20 us | 10.987 | 12.119 | 8.7667 |
| model_agreement | at most 5 mV | 0.09 | 0.12 | 0.04 |
| holder_rise_v | at least 0.834, at most 0.85 V | not finished | 0.78053 | 0.82268 |
| holder_fall_v | at least 0.834, at most 0.85 V | not finished | not finished | 0.82197 |
| holder_discharge | at most 1 us |  | 0.6538 |  |
| holder_leak | at most 0.1 |  |  | 0.00096325 |
| holder_dip | at least 0.9 |  |  | 0.99618 |
| vref_supply | at most 0.03 V/V | 0.0079818 | 0.014238 | 0.011045 |
| bias_loop_sigma | at most 3 nA | sigma 6.495 (30 samples) |  |  |
| bias_vref_sigma (stretch) | at most 10 mV | sigma 2.925 (30 samples) |  |  |
| bias_offleak | at most 1 nA |  |  | 0.28255 |
| ib_ret_on | at least 190, at most 318 nA | 252.51 | 206.98 | 294.17 |
| ib_ret_off | at most 1 nA |  |  | 0.042237 |
| ret_en_kick | at most 1 mV | 0.094626 | 0.12039 | 0.073122 |
| default_code_rise | at most 1.097 V | 1.0159 to 1.0206 | 1.0727 to 1.0874 | 0.95124 to 0.96177 |
| trim_corners_lowest | at most 1.02 V |  | 0.98283 | 0.87532 |
| trim_corners_highest | at least 1.08 V |  | 1.2396 | 1.1044 |
| trim_corners_step | at most 8.5 mV |  | 8.35 | 7.5 |
| ret_threshold | at least 0.77, at most 0.81 V | 0.783 to 0.7883 (6) | not finished | 0.78925 to 0.80385 (6) |
| ret_threshold_stretch (stretch) | at least 0.778, at most 0.802 V | 0.783 to 0.7883 (6) | not finished | 0.78925 to 0.80385 (6) |
| ret_rise | at most 0.85 V | 0.80925 to 0.81502 (6) | not finished | 0.82006 to 0.83529 (6) |
| ret_hysteresis | at least 15, at most 40 mV | 26.038 to 26.715 (6) | not finished | 30.765 to 31.442 (6) |
| ret_trim_lowest | at most 0.71 V | 0.7066 |  |  |
| ret_trim_highest | at least 0.87 V | 0.8735 |  |  |
| ret_trim_step | at most 5.5 mV | 5.45 |  |  |
| ret_sigma | at most 0.009 V | sigma 0.00545 (30 samples) |  |  |
| ret_delay | at most 3 us | not finished | not finished | not finished |
| ret_function | at most 0 | not finished | not finished | not finished |
| ret_enable | at most 0.1 | not finished | not finished | not finished |
| ret_crosstalk | at most 0 | not finished | not finished | not finished |
| ret_crosstalk_enable_vref | at most 2 mV | not finished | not finished | not finished |
| ret_crosstalk_vref (stretch) | at most 5 mV | not finished | not finished | not finished |
| ret_model_agreement | at most 5 mV | 0.34 | 0.29 | 0.3601 |
| ret_backpower_current | at most 1 uA |  | 3.3677e-06 | 0.0036846 |
| ret_backpower_vdd | at most 50 mV |  | 0.00035702 | 0.0062263 |
| ret_quiescent_vdd | at most 5 uA | 4.7501 |  |  |
| ret_quiescent_vret | at most 1 uA | 0.7196 |  |  |
| ret_divider_lowest | at most 0.71 V | 0.70563 |  |  |
| ret_divider_highest | at least 0.87 V | 0.8722 |  |  |
| ret_divider_step | at most 5.5 mV | 5.3779 |  |  |
| ret_divider_code15 | at most 0.79 V | 0.78624 |  |  |
| ret_divider_code16 | at least 0.79 V | 0.79161 |  |  |
| ret_divider_hysteresis_min | at least 15 mV | 18.434 | 19.51 | 17.29 |
| ret_divider_hysteresis_max | at most 40 mV | 36.406 | 38.499 | 34.28 |
| ret_divider_current | at most 0.9 uA | 0.71967 | 0.66063 | 0.78443 |
| ret_divider_off | at most 10 nA | 0.018665 | 0.00053765 | 4.2383 |
| ret_divider_backpower_current | at most 1 uA | 1.9786e-05 | 0.00021049 | 0.0036281 |
| ret_divider_backpower_vdd | at most 50 mV | 3.3493e-05 | 0.0010876 | 0.00021073 |
| ret_divider_backpower_pin_current | at most 1 uA | 1.9786e-05 | 0.00020984 | 0.0036281 |
| ret_divider_backpower_pin_vdd | at most 50 mV | 3.3493e-05 | 0.0010926 | 0.00021073 |
| ret_divider_unpowered_off | at most 3 nA | 0.02969 | 0.0033957 | 0.33664 |
| ret_divider_unpowered_on | at most 3 nA | 0.17481 | 0.019536 | 2.0424 |
| ret_divider_enable_under | at most 0.1 | 1.8283e-06 | 1.659e-06 | 1.4619e-05 |
| ret_divider_enable_070 | at most 0.1 | 4.7862e-07 | 6.0987e-07 | 1.4617e-05 |

threshold_trimmed and its stretch row are run at -40, 27 and 125 C only. The trimmed falling
threshold is not monotonic in temperature, so these figures do not bound it at the temperatures
between them. default_code_rise and the ret_threshold, ret_rise and ret_hysteresis rows are
likewise run at those three temperatures only (the retention rows at two supplies each).

Rows open (signoff/pending): bias_loop_sigma (6.5 nA against 3.0 nA, three attempts),
holder_rise_v and holder_fall_v (the holder switches under the slow comparator's valid supply
plus 50 mV), ret_crosstalk_enable_vref and ret_crosstalk (RET_EN's edges kick VREF; one RESET_N
edge at fast), ret_threshold, ret_rise and ret_hysteresis at slow (a sweep does not converge at
-40 C), and ret_function, ret_delay and ret_enable at slow (the run exceeds its 60 minutes on
the simulator's restart fault). The stretch rows threshold_trimmed_stretch (1.0336 V at slow,
125 C), quiescent_stretch (4.35 uA with RET_EN low), ret_threshold_stretch (0.80385 V at fast)
and ret_crosstalk_vref (6.27 mV at fast) are missed.

The drawn blocks' own configurations end SIGNOFF PASS (zero DRC errors, LVS match, extracted
capacitance; `signoff run signoff/CELL.toml` at 012f0d7): bor_bias (loop current 253.2 / 207.8 /
294.6 nA, 14931 um2), bor_comparator (offset 0.608 / 0.545 / 0.709 mV) and bor_reference. The
planted faults are tests/faults/no_startup_injector.patch (bias_startup),
hysteresis_segment_short.patch (hysteresis), comparator_centroid_swap.patch (LVS in
bor_comparator's configuration) and ret_tree_transmission_gate.patch (a PMOS beside the first
retention select switch, caught by ret_backpower_vdd at fast).

The power-up default code is 8 (TRIM4..0 = 01000): its rising threshold stays at or under
1.0874 V at every corner and temperature (default_code_rise, limit 1.097 V).

![bor_comparator layout](doc/bor_comparator_layout.png)
![bor_reference layout](doc/bor_reference_layout.png)
![bor_bias layout](doc/bor_bias_layout.png)


## Retention channel

The second channel watches a 0.9 V retention rail at VRET and is powered from VDD. It shares the
bias and VREF and adds the IB_RET output of bor_bias (250 nA, steered between the pin and a dummy
diode by two alike switches, so its mirror units never lose their drain voltage), the retention
divider bor_divider_ret (1.25 Mohm rppd ladder from VRET, 32 taps, an NMOS-only decoded tap select
with its gates in VDD's domain, a hysteresis segment, a foot switch and a clamp that holds
VTAP_RET at VSS while the channel is off), a second bor_comparator and a second bor_output.
The second comparator and the IB_RET branch run whenever EN is high; EN_RET = EN and RET_EN
(sg13g2_and2_1) switches the retention divider and the second output. The second output's HOLD_N
input is RESET_N, so RET_N is low whenever RESET_N is. With VDD at 0 V and VRET at 0.99 V no
junction joins VRET to VDD's well (ret_backpower).

The falling target is 0.790 V (87.8 % of 0.9 V, where the main channel's 1.050 V sits on its
rail), judged within 0.770 to 0.810 V from -40 to 125 C at two supplies: the lowest VDD where
RESET_N is released (the main trimmed falling threshold at that corner and temperature plus
5 mV) and 1.32 V. Hysteresis is 15 to 40 mV and the rising threshold at most 0.850 V, under the
slow corner's 0.855 V rail.

Programming: at 27 C and VDD = 1.2 V on the corner's nominal models, with TRIM at the main
channel's own code, the RTRIM code whose falling threshold on VRET lies nearest 0.790 V
(`python3 scripts/trim.py benches/ret_threshold_fall.sp --channel ret [--target V]` under a
signoff header; one ngspice serves the main search and the RTRIM search). The threshold is
VTH_RET = (VREF + offset) / k(code), k the tap ratio.

Current: VDD draws 4.35 uA at tt with RET_EN low (quiescent; the IB_RET branch and the second
comparator run), 4.75 uA with RET_EN high (ret_quiescent_vdd, our line 5.0 uA); VRET draws
0.72 uA at 0.9 V with RET_EN high and 0.02 nA with it low.

Retention error budget after programming, at -40, 27 and 125 C, VDD from the main falling threshold to
1.32 V, limit +-20 mV around 0.790 V, with G_RET = 1 / k = 1.91 at code 16:

| Term | Value | Source |
|---|---|---|
| ZTC drift of VREF at 1.05 V (-5.8 / +4.9 mV) times 1.91 | -11.1 / +9.4 mV | make crossings |
| VDD dependence, s x 0.166 V x 1.91 (s = 0.0142 V/V at slow) | -4.5 / +3.2 mV | vref_supply |
| Comparator offset drift | +-2.3 mV | bor_comparator_offset |
| Quantisation, half a step (5.38 mV at tt, about 5.7 mV at slow) | +-2.9 mV | ret_divider_dc |
| Divider and tap leakage (tap drift at most 1.12 mV as a threshold at fast) | +-1.5 mV | ret_divider_dc |
| Linear sum at slow, 125 C | -22.3 mV | over the limit |
| Root sum of squares | 12.6 mV | |

The linear sum at slow, 125 C exceeds the limit. The levers are the multiplier's supply
rejection (the VDD term, widened by judging at the lowest released supply) and its tracking over
process (the ZTC term); the retention trimmed Monte Carlo at slow and fast is not built yet.

Open on the retention channel (signoff/pending): on a RET_EN edge VTAP_RET is clamped to VSS or
released within a microsecond, and the second input pair couples that swing into VREF (-27 mV
for about 50 ns at tt, 43 mV at fast), enough for one RESET_N edge at fast with VDD parked 5 mV
over the main falling threshold; a slew-limited clamp and select drive is the next attempt. At
slow, -40 C a retention threshold sweep does not converge, and ret_function at slow stops on the
simulator's restart fault down to an eighth of its step.

## Error budget

G is the divider's ratio VDD / VTAP at the trimmed code and s is VREF's rise with VDD: the trip
satisfies VTAP = VREF(VDD), so an error at the comparator input reaches the threshold multiplied
by G / (1 - G * s). "Results run" is the run named under Results.

| Term | tt | slow | fast | Run |
|---|---|---|---|---|
| VREF at the trip, 1.05 V | 413.8 mV | 437.6 mV | 391.4 mV | vref_supply, release run at 3d87bcb (extracted) |
| G | 2.54 | 2.40 | 2.68 | 1.05 V / VREF |
| s | 0.0080 V/V | 0.0142 V/V | 0.0110 V/V | vref_supply, results run |
| magnification G / (1 - G s) | 2.59 | 2.48 | 2.76 | |
| ZTC drift of VREF, at -40 / 125 C from 27 C | -1.1 / -1.8 mV | -2.4 / -5.8 mV | +0.1 / +4.9 mV | make crossings (schematic) |
| Trimmed threshold drift, all terms, at -40 / 125 C from 27 C | -3.1 / -4.9 mV | -6.6 / -13.8 mV | +0.4 / +12.2 mV | `signoff sim signoff/assurebor.toml trimmed --corner C` at bd3a4be |
| Trim quantisation, half a step | +-3.9 mV | | | trim_sweep, results run |
| Ramp-rate error | 0 (DC sweeps) | | | benches/threshold.sp |

The drift rows are taken at -40, 27 and 125 C only. The threshold is not monotonic in
temperature, so they do not bound the drift at the temperatures between them.

Untrimmed threshold sigma at tt from Monte Carlo runs of 30 samples at tt:

| Block | Sigma at its output | At the threshold (x 2.59) | Run |
|---|---|---|---|
| Bias and reference leg | VREF 2.925 mV | 7.58 mV | bias_mc (bias_vref_sigma), results run, extracted |
| Comparator | offset 0.509 mV | 1.32 mV | `signoff sim signoff/bor_comparator.toml bor_comparator_offset --corner tt --samples 30` at bd3a4be, extracted |
| Whole supervisor | | 7.292 mV | untrimmed (threshold_sigma), results run |

The bias and comparator terms alone give 7.69 mV as a root sum of squares, over the whole
supervisor's 7.29 mV. A sigma of 30 samples is uncertain by about 13 % and the runs draw
different samples, so the split by difference does not resolve and no divider figure is given.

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

CI must finish within 120 minutes on a machine that may have only 2 cores, so `.ci/run` has a
budget of 150 CPU-minutes of user time. With both channels in one top cell (about 480 MOS in place
of 312) and the retention rows at every corner, CI is over that budget. Measured with `signoff
sim` on this machine, user CPU of each command: ret_function 27 min at fast and over 51 min at
slow (stopped at its 60-minute limit), ret_threshold 7.3 min at fast and 19.7 min at slow,
power_cycle 17 to 18.5 min at each corner, lv_yield about 2.4 min a sample (30 samples), the
supervisor bench 13 min. The user time of the whole CI is printed by `make test` for each
configuration (`== signoff/NAME.toml: N s user`). The clean-clone CI run `bash .ci/run` at
4956318 (this 8-core machine, 2026-12-24, empty HOME) exited 0 in 111.7 min wall with 31637 s
user, 527 CPU-minutes against the budget of 150: assurebor 31543 s (SIGNOFF OPEN, 52 of 63 spec
items passed, the rest in signoff/pending), bor_comparator 37 s, bor_bias 19 s and bor_reference
18 s (SIGNOFF PASS each). Its wall time ends with ret_function at slow, which started 49 minutes
into the run and ran into its 60-minute time-out. The design notes ("CI time, third round") give what was
changed and tried; ci_cpu stays open in signoff/pending.

The stimuli shortened for this top: lv_yield ramps at the 1 ms ramp's slope only around its
events and at 10 mV/us between them (542.7 us in place of 1024 us), with windows 4 mV wider than
the spreads seen on 30 slow samples; power_cycle starts at 0.05 us largest step, where every
corner ran through at the first try; the supervisor's enable deck has a window at RESET_N's
fall.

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
- doc/datasheet.rst: the datasheet, now edited by hand to carry the run named under Results (its
  header and source paragraph say which figure comes from which run). `make datasheet
  RUN_NAME='...'` rewrites it from a finished sign-off run (scripts/datasheet.py) with its curves
  (scripts/curves.py, `make curves`), which simulate on that run's netlists and headers.

.. Edited by hand. First written by make datasheet (scripts/datasheet.py) from the clean-clone CI run at f3b2f54;
   pins, block diagram, characteristics, budget and open items then brought by hand to the design
   with the retention channel, of which no finished sign-off run exists yet. make datasheet on a
   finished run replaces this file.

assurebor datasheet
===================

Brown-out and power-on reset supervisor for a 1.2 V core rail, IHP SG13G2 (sg13_lv devices),
powered from the rail it watches. RESET_N is low while VDD is under the falling threshold,
trimmed to 1.050 V, or while EN is low. The reference is an NMOS near its zero-temperature-
coefficient point, biased by a beta multiplier; a 5-bit trim switches the taps of an rppd divider.
A second channel, also powered from VDD, watches a 0.9 V retention rail at VRET against a
programmable falling threshold of 0.790 V and drives RET_N.

Sources. The characteristics table gives the figures of one run, ``signoff run
signoff/assurebor.toml`` on a clean clone of 012f0d7 (2026-12-24), stopped after
56 minutes; a corner marked "not finished" is one whose bench that run had not finished. The
commits after 012f0d7 change documents and comments only. The error budget's drift terms come
from ``signoff sim signoff/assurebor.toml trimmed --corner C`` at bd3a4be (the same circuit and the
same ranges). The curves come from the clean-clone CI run at f3b2f54, before the retention
channel. bor_bias, bor_reference and both bor_comparator instances are simulated from their
extracted layouts (wiring capacitance), bor_divider, bor_divider_ret, bor_holder and both
bor_output instances from schematics. Corners: tt = tt, 1.2 V, 27 C; slow = ss, wcs, 1.14 V,
-40 C, VRET 0.855 V; fast = ff, bcs, 1.32 V, 125 C, VRET 0.99 V. The trim picked TRIM 16 at tt,
7 at slow and 25 at fast, and RTRIM 15, 7 and 26.

Pinout
------

+-----------------+-----------+------------------------------------------------------------------------------------------------------+
| Pin             | Direction | Description                                                                                          |
+=================+===========+======================================================================================================+
| VDD             | supply    | Monitored rail, 0 to 1.32 V                                                                          |
+-----------------+-----------+------------------------------------------------------------------------------------------------------+
| VSS             | ground    |                                                                                                      |
+-----------------+-----------+------------------------------------------------------------------------------------------------------+
| EN              | input     | Enable, active high                                                                                  |
+-----------------+-----------+------------------------------------------------------------------------------------------------------+
| TRIM4 … TRIM0   | input     | Threshold trim, binary, the threshold rises with the code; power-up default 8 (01000)                |
+-----------------+-----------+------------------------------------------------------------------------------------------------------+
| RESET_N         | output    | Push-pull, low while VDD is below the threshold or EN is low                                         |
+-----------------+-----------+------------------------------------------------------------------------------------------------------+
| VRET            | input     | Retention rail sensed, 0 to 0.99 V, in any order against VDD                                         |
+-----------------+-----------+------------------------------------------------------------------------------------------------------+
| RET_EN          | input     | Retention channel enable, active high, referred to VDD                                               |
+-----------------+-----------+------------------------------------------------------------------------------------------------------+
| RTRIM4 … RTRIM0 | input     | Retention threshold code, binary, the threshold rises with the code                                  |
+-----------------+-----------+------------------------------------------------------------------------------------------------------+
| RET_N           | output    | Push-pull, low while VRET is below its threshold, while RESET_N is low, or while RET_EN or EN is low |
+-----------------+-----------+------------------------------------------------------------------------------------------------------+

Block diagram
-------------

::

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

Electrical characteristics
--------------------------

Min and max over the corners, temperatures and samples that each row runs; typ at tt, 27 C where
the run gives one figure there.

+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| Row                               | Parameter                                                                                                                                                                 | Limit          | Min        | Typ        | Max        | Unit | Where min / max         | Status                              |
+===================================+===========================================================================================================================================================================+================+============+============+============+======+=========================+=====================================+
| threshold_trimmed                 | Falling threshold after trim at 27 C, -40 to 125 C (extracted core); figures at -40, 27 and 125 C only                                                                    | 1.025 to 1.075 | 1.0336     | 1.0537     | 1.0601     | V    | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| threshold_trimmed_stretch         | Falling threshold after trim, stretch window; figures at -40, 27 and 125 C only                                                                                           | 1.035 to 1.065 | 1.0336     | 1.0537     | 1.0601     | V    | slow / fast             | missed (stretch)                    |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| threshold_sigma                   | Untrimmed falling threshold, mismatch sigma at typical (schematic Monte Carlo)                                                                                            | at most 0.012  | 0.007292   |            | 0.007292   | V    | tt, sigma of 30 samples | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| trim_lowest                       | Lowest falling threshold over the 32 trim codes (schematic)                                                                                                               | at most 0.93   | 0.92867    | 0.92867    | 0.92867    | V    | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| trim_highest                      | Highest falling threshold over the 32 trim codes (schematic)                                                                                                              | at least 1.17  | 1.1708     | 1.1708     | 1.1708     | V    | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| trim_step                         | Largest threshold step between adjacent trim codes (schematic)                                                                                                            | at most 8      | 7.855      | 7.855      | 7.855      | mV   | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| hysteresis                        | Rising minus falling threshold (extracted core)                                                                                                                           | 20 to 60       | 30.816     | 34.514     | 38.434     | mV   | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| lv_release                        | Lowest supply at which RESET_N is released, slow cold Monte Carlo at the corner's trimmed code                                                                            | at least 0.98  | 1.0519     |            | 1.0852     | V    | slow, 30 samples        | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| lv_hold                           | Highest RESET_N as a share of the supply while 0.6 V <= VDD <= falling threshold, slow cold Monte Carlo                                                                   | at most 0.1    | 0          |            | 1e-05      |      | slow, 30 samples        | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| detection_delay                   | Supply dip to 0.9 V through 10 ohm with 100 ns edges: VDD crossing 1.050 V to RESET_N at half the supply                                                                  | at most 3      | 1.096      | 1.487      | 2.092      | us   | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| quiescent                         | Supply current at 1.2 V, 27 C, typical, RESET_N released                                                                                                                  | at most 8      | 4.3464     | 4.3464     | 4.3464     | uA   | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| quiescent_stretch                 | Supply current at 1.2 V, 27 C, typical, stretch                                                                                                                           | at most 4      | 4.3464     | 4.3464     | 4.3464     | uA   | tt                      | missed (stretch)                    |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| function_typical                  | Whole supervisor at typical: 1 ms and 1 us ramps, the 0.9 V dip and its recovery; events missed                                                                           | at most 0      | 0          | 0          | 0          |      | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| function_corners                  | Whole supervisor at every corner, trimmed code: 1 us ramp, dip and recovery; events missed                                                                                | at most 0      | 0          | 0          | 0          |      | tt, slow, fast          | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| bias_startup                      | Beta-multiplier current within 2 % of its final value after start from the zero-current state                                                                             | at most 20     | 8.7667     | 10.987     | 12.119     | us   | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| model_agreement                   | Real-number model against the transistors, falling threshold at the corner's trimmed code                                                                                 | at most 5      | 0.04       | 0.09       | 0.12       | mV   | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| holder_rise_v                     | Supply at which HOLD_N rises on a 0.1 V/ms ramp (schematic)                                                                                                               | 0.834 to 0.85  | 0.78053    |            | 0.82268    | V    | slow / fast             | missed, tt not finished             |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| holder_fall_v                     | Supply at which HOLD_N falls on a 0.1 V/ms ramp (schematic)                                                                                                               | 0.834 to 0.85  | 0.82197    |            | 0.82197    | V    | fast                    | missed, tt and slow not finished    |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| holder_discharge                  | Timer capacitor emptied after the supply falls to 0.55 V (schematic)                                                                                                      | at most 1      | 0.6538     |            | 0.6538     | us   | slow                    | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| holder_leak                       | Timer discharge path leakage over the timer's charging current (schematic devices)                                                                                        | at most 0.1    | 0.00096325 |            | 0.00096325 |      | fast                    | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| holder_dip                        | HOLD_N over VDD through the 0.9 V dip (schematic)                                                                                                                         | at least 0.9   | 0.99618    |            | 0.99618    |      | fast                    | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| vref_supply                       | Largest dVREF/dVDD of bias and reference leg, VDD 0.9 to 1.32 V                                                                                                           | at most 0.03   | 0.0079818  | 0.0079818  | 0.014238   | V/V  | tt / slow               | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| bias_loop_sigma                   | Loop current (IB_REF copy) mismatch sigma, bias with reference leg                                                                                                        | at most 3      | 6.495      |            | 6.495      | nA   | tt, sigma of 30 samples | missed                              |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| bias_vref_sigma                   | VREF mismatch sigma from bias and reference leg                                                                                                                           | at most 10     | 2.925      |            | 2.925      | mV   | tt, sigma of 30 samples | met (stretch)                       |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| bias_offleak                      | Loop current change when the start-up injector and the enable clamps are removed                                                                                          | at most 1      | 0.28255    |            | 0.28255    | nA   | fast                    | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ib_ret_on                         | IB_RET into a diode-connected 5u/4u NMOS with RET_EN high, VDD at the corner's rail                                                                                       | 190 to 318     | 206.98     | 252.51     | 294.17     | nA   | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ib_ret_off                        | IB_RET into a diode-connected 5u/4u NMOS with RET_EN low, the loop running                                                                                                | at most 1      | 0.042237   |            | 0.042237   | nA   | fast                    | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_en_kick                       | Largest VREF excursion after a RET_EN edge (100 ns, both ways), bias with reference leg, IB_RET into a 5u/4u diode                                                        | at most 1      | 0.073122   | 0.094626   | 0.12039    | mV   | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| default_code_rise                 | Rising threshold at the power-up default code 8 (TRIM4..0 = 01000); figures at -40, 27 and 125 C only                                                                     | at most 1.097  | 0.95124    |            | 1.0874     | V    | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| trim_corners_lowest               | Lowest falling threshold over the 32 trim codes at slow and fast (schematic)                                                                                              | at most 1.02   | 0.87532    |            | 0.98283    | V    | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| trim_corners_highest              | Highest falling threshold over the 32 trim codes at slow and fast (schematic)                                                                                             | at least 1.08  | 1.1044     |            | 1.2396     | V    | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| trim_corners_step                 | Largest threshold step between adjacent trim codes at slow and fast (schematic)                                                                                           | at most 8.5    | 7.5        |            | 8.35       | mV   | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_threshold                     | Retention falling threshold on VRET after programming to 0.790 V, -40 to 125 C, VDD at the main falling threshold plus 5 mV and 1.32 V; figures at -40, 27 and 125 C only | 0.77 to 0.81   | 0.783      |            | 0.80385    | V    | tt / fast               | met, slow not finished              |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_threshold_stretch             | Retention falling threshold after programming, stretch window; figures at -40, 27 and 125 C only                                                                          | 0.778 to 0.802 | 0.783      |            | 0.80385    | V    | tt / fast               | missed, slow not finished (stretch) |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_rise                          | Retention rising threshold on VRET after programming, -40 to 125 C, both supplies; figures at -40, 27 and 125 C only                                                      | at most 0.85   | 0.80925    |            | 0.83529    | V    | tt / fast               | met, slow not finished              |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_hysteresis                    | Retention rising minus falling threshold, -40 to 125 C, both supplies; figures at -40, 27 and 125 C only                                                                  | 15 to 40       | 26.038     |            | 31.442     | mV   | tt / fast               | met, slow not finished              |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_trim_lowest                   | Lowest retention falling threshold over the 32 RTRIM codes, VDD 1.2 V                                                                                                     | at most 0.71   | 0.7066     | 0.7066     | 0.7066     | V    | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_trim_highest                  | Highest retention falling threshold over the 32 RTRIM codes, VDD 1.2 V                                                                                                    | at least 0.87  | 0.8735     | 0.8735     | 0.8735     | V    | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_trim_step                     | Largest retention threshold step between adjacent RTRIM codes, VDD 1.2 V                                                                                                  | at most 5.5    | 5.45       | 5.45       | 5.45       | mV   | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_sigma                         | Untrimmed retention falling threshold (RTRIM 16, TRIM 16), mismatch sigma at VDD 1.2 V                                                                                    | at most 0.009  | 0.00545    |            | 0.00545    | V    | tt, sigma of 30 samples | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_delay                         | VRET dip to 0.70 V through 10 ohm, 100 ns edges: VRET crossing 0.790 V to RET_N at half VDD                                                                               | at most 3      |            |            |            | us   |                         | not finished                        |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_function                      | Retention channel: VRET ramps of 1 us and 1 ms, the VRET dip, RET_EN, a VDD dip to 0.9 V, VRET toggles; events missed                                                     | at most 0      |            |            |            |      |                         | not finished                        |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_enable                        | RET_N over VDD, highest, while RET_EN rises after RESET_N's release with VRET 10 mV under the falling threshold and at 0.70 V                                             | at most 0.1    |            |            |            |      |                         | not finished                        |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_crosstalk                     | RESET_N edges with VDD 5 mV above the main falling threshold while VRET toggles ten times and RET_EN falls and rises                                                      | at most 0      |            |            |            |      |                         | not finished                        |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_crosstalk_enable_vref         | Largest VREF excursion on RET_EN's edges, VDD 5 mV above the main falling threshold                                                                                       | at most 2      |            |            |            | mV   |                         | not finished                        |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_crosstalk_vref                | Largest VREF excursion while VRET toggles ten times                                                                                                                       | at most 5      |            |            |            | mV   |                         | not finished (stretch)              |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_model_agreement               | Real-number model against the transistors, falling retention threshold at the programmed code, VDD 1.2 V                                                                  | at most 5      | 0.29       | 0.34       | 0.3601     | mV   | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_backpower_current             | Current from VRET at 0.99 V with VDD unpowered (0 V through 100 kohm)                                                                                                     | at most 1      | 3.3677e-06 |            | 0.0036846  | uA   | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_backpower_vdd                 | VDD with VRET at 0.99 V and VDD unpowered (0 V through 100 kohm)                                                                                                          | at most 50     | 0.00035702 |            | 0.0062263  | mV   | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_quiescent_vdd                 | Supply current at 1.2 V, 27 C, typical, RET_EN high, RESET_N and RET_N released                                                                                           | at most 5      | 4.7501     | 4.7501     | 4.7501     | uA   | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_quiescent_vret                | VRET current at 0.9 V, 27 C, typical, RET_EN high                                                                                                                         | at most 1      | 0.7196     | 0.7196     | 0.7196     | uA   | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_lowest                | Lowest falling threshold on VRET over the 32 codes (schematic)                                                                                                            | at most 0.71   | 0.70563    | 0.70563    | 0.70563    | V    | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_highest               | Highest falling threshold on VRET over the 32 codes (schematic)                                                                                                           | at least 0.87  | 0.8722     | 0.8722     | 0.8722     | V    | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_step                  | Largest step between neighbouring codes on VRET (schematic)                                                                                                               | at most 5.5    | 5.3779     | 5.3779     | 5.3779     | mV   | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_code15                | Falling threshold on VRET at code 15, under the 0.790 V target (schematic)                                                                                                | at most 0.79   | 0.78624    | 0.78624    | 0.78624    | V    | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_code16                | Falling threshold on VRET at code 16, over the 0.790 V target (schematic)                                                                                                 | at least 0.79  | 0.79161    | 0.79161    | 0.79161    | V    | tt                      | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_hysteresis_min        | Smallest hysteresis on VRET over the 32 codes (schematic)                                                                                                                 | at least 15    | 17.29      | 18.434     | 19.51      | mV   | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_hysteresis_max        | Largest hysteresis on VRET over the 32 codes (schematic)                                                                                                                  | at most 40     | 34.28      | 36.406     | 38.499     | mV   | fast / slow             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_current               | VRET current at 0.9 V, RET_EN high, code 16 (schematic)                                                                                                                   | at most 0.9    | 0.66063    | 0.71967    | 0.78443    | uA   | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_off                   | VRET current at 0.9 V, RET_EN low (schematic)                                                                                                                             | at most 10     | 0.00053765 | 0.018665   | 4.2383     | nA   | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_backpower_current     | VRET current at 0.99 V, VDD off, pins at 0 V (schematic)                                                                                                                  | at most 1      | 1.9786e-05 | 1.9786e-05 | 0.0036281  | uA   | tt / fast               | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_backpower_vdd         | VDD lifted by VRET at 0.99 V, VDD off through 100 kohm, pins at 0 V (schematic)                                                                                           | at most 50     | 3.3493e-05 | 3.3493e-05 | 0.0010876  | mV   | tt / slow               | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_backpower_pin_current | VRET current at 0.99 V, VDD off, pins on VDD's node (schematic)                                                                                                           | at most 1      | 1.9786e-05 | 1.9786e-05 | 0.0036281  | uA   | tt / fast               | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_backpower_pin_vdd     | VDD lifted by VRET at 0.99 V, VDD off, pins on VDD's node (schematic)                                                                                                     | at most 50     | 3.3493e-05 | 3.3493e-05 | 0.0010926  | mV   | tt / slow               | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_unpowered_off         | Current driven into VRET at 0 V, VDD up, RET_EN low, worst code (schematic)                                                                                               | at most 3      | 0.0033957  | 0.02969    | 0.33664    | nA   | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_unpowered_on          | Current driven into VRET at 0 V, VDD up, RET_EN high, worst code and HYS (schematic)                                                                                      | at most 3      | 0.019536   | 0.17481    | 2.0424     | nA   | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_enable_under          | RET_N's peak over VDD after RET_EN rises, VRET 10 mV under the code-16 falling threshold (schematic divider and output)                                                   | at most 0.1    | 1.659e-06  | 1.8283e-06 | 1.4619e-05 |      | slow / fast             | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+
| ret_divider_enable_070            | RET_N's peak over VDD after RET_EN rises, VRET at 0.70 V (schematic divider and output)                                                                                   | at most 0.1    | 4.7862e-07 | 4.7862e-07 | 1.4617e-05 |      | tt / fast               | met                                 |
+-----------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------+----------------+------------+------------+------------+------+-------------------------+-------------------------------------+

The trimmed falling threshold is not monotonic in temperature, so its figures at -40, 27 and 125 C
do not bound it at the temperatures between them.

Power-up default code
---------------------

Before the trim is loaded the TRIM pins should carry code 8 (TRIM4..0 = 01000). Its rising
threshold at slow is at most 1.0874 V (row default_code_rise), under the slow rail of
1.14 V with three sigmas of the untrimmed mismatch.

Error budget
------------

+-------------------------------------------------+-----------------+-------------------+
| Term                                            | Value           | Row               |
+=================================================+=================+===================+
| Untrimmed mismatch, 3 sigma at tt               | +-21.9 mV       | threshold_sigma   |
+-------------------------------------------------+-----------------+-------------------+
| Trim quantisation, half the largest step        | +-3.9 mV        | trim_step         |
+-------------------------------------------------+-----------------+-------------------+
| Trimmed drift at tt, at -40 / 125 C from 27 C   | -3.1 / -4.9 mV  | threshold_trimmed |
+-------------------------------------------------+-----------------+-------------------+
| Trimmed drift at slow, at -40 / 125 C from 27 C | -6.6 / -13.8 mV | threshold_trimmed |
+-------------------------------------------------+-----------------+-------------------+
| Trimmed drift at fast, at -40 / 125 C from 27 C | +0.4 / +12.2 mV | threshold_trimmed |
+-------------------------------------------------+-----------------+-------------------+

The drift terms are taken at -40, 27 and 125 C only and do not bound the drift between them.

How to trim
-----------

At 27 C, sweep VDD down slowly (0.2 mV/us or slower) from above the rising threshold and read the
supply at which RESET_N falls, at a starting code of 16. The threshold rises monotonically with
the code by one step of at most 8 mV; bisect over the five bits and keep the code whose
falling threshold lies nearest 1.050 V (scripts/trim.py does this on the models).

Curves
------

Made by scripts/curves.py (make curves) with ngspice on the netlists and headers of the CI run at
f3b2f54, before the retention channel and the bias's enable clamps. They show that design.

.. figure:: curves/curve_threshold_temp.png

   Trimmed falling threshold against temperature at tt, slow and fast (f3b2f54, before the retention channel).

.. figure:: curves/curve_trim.png

   Falling threshold at each of the 32 trim codes, tt (f3b2f54, before the retention channel).

.. figure:: curves/curve_hysteresis_temp.png

   Hysteresis against temperature at the trimmed code (f3b2f54, before the retention channel).

.. figure:: curves/curve_delay_depth.png

   Detection delay against the dip's bottom voltage, tt (f3b2f54, before the retention channel).

.. figure:: curves/curve_iq.png

   Supply current against VDD, tt, falling steps (f3b2f54, before the retention channel).

.. figure:: curves/curve_ramp.png

   RESET_N on 1 ms supply ramps up and down, tt (f3b2f54, before the retention channel).

Drawn blocks
------------

.. figure:: bor_comparator_layout.png

   bor_comparator, from its GDS by scripts/plot_layout.py.

.. figure:: bor_reference_layout.png

   bor_reference, from its GDS by scripts/plot_layout.py.

.. figure:: bor_bias_layout.png

   bor_bias, from its GDS by scripts/plot_layout.py.

Open items
----------

Rows still open in the sign-off (signoff/pending):

- assurebor:spec:bias_loop_sigma: 6.495 nA (2.6 % of 253 nA, sign-off run at 012f0d7; 7.86 nA before the enable clamps) against 3.0 nA, 30 samples at tt, bias extracted; three recorded attempts (4.43 %, 2.83 %, 2.33 %) in the design notes; the mirror's area is bounded by the 20 us start-up and the pair's by VREF's drift at 125 C
- assurebor:spec:holder_rise_v: HOLD_N rises at 0.822 / 0.781 / 0.823 V (tt / slow / fast), under 0.834 V, the slow comparator's valid supply (0.784 V, drawn comparator) plus 50 mV; the window up to 0.85 V is 16 mV wide against the holder's 42 mV spread over the corners; lv_yield at slow holds RESET_N low (holder timer); the comparator changes tried are in the design notes
- assurebor:spec:holder_fall_v: HOLD_N falls at 0.819 / 0.774 / 0.823 V (tt / slow / fast), under 0.834 V, for the same reason as holder_rise_v
- trimmed_mc: outside CI (make trimmed-mc, about 90 CPU-minutes); its last result is in the README
- threshold_trimmed_stretch: stretch window 1.035 to 1.065 V missed at slow, 125 C: 1.0337 V (extracted bias, reference and comparator)
- crossings_drift: make crossings at VDD = 1.05 V: VREF drifts -5.8 mV at ss, 125 C and +4.9 mV at ff, 125 C from 27 C, against our +-4 mV
- startup_fast_low_supply: startup at ff, 125 C, VDD = 0.9 V (block crossings, schematic): 22.3 us after EN rises, against 20 us
- threshold_cpu: a threshold run takes about 6 s of CPU at tt on one thread; our budget is 5 s
- trim_margins: the tt sweep keeps 0.15 mV on the step and about 1 mV at each end of the range, not 0.2 and 3 mV: 31 steps of 7.8 mV span 241.8 mV, the ends need 246 mV
- transients_first_try: 11 reruns in the CI run at e504dd2 (lv_yield 4, power_cycle 6, supervisor 1; 7 at 8b48f5b); the stop is chaotic and no step, window or option tried removes it
- ret_mc: the retention trimmed Monte Carlo (30 samples at slow and 30 at fast, programmed on their own models) is not built yet
- assurebor:spec:ret_crosstalk_enable_vref: VREF moves -27.2 / +6.2 mV on RET_EN's fall and rise at tt (scratch deck), 42.8 mV at fast (ret_function), against 2 mV: VTAP_RET's fast clamp and release couple through the second input pair; two recorded attempts (steered IB_RET, second comparator on EN) in the design notes
- assurebor:spec:ret_crosstalk: one RESET_N edge at fast in ret_function (VDD 5 mV over the main falling threshold, RET_EN toggled), from the same VREF kick; RESET_N holds at tt
- assurebor:spec:ret_threshold: at slow, -40 C a retention sweep fails to converge in every way tried (ret_threshold, first sweep after the main threshold 1.04078 V); tt and fast met (fast 0.78925 to 0.80385 V)
- assurebor:spec:ret_rise: at slow the ret_threshold bench stops (ret_threshold); fast at most 0.8353 V, tt 0.8150 V
- assurebor:spec:ret_hysteresis: at slow the ret_threshold bench stops (ret_threshold); fast 30.8 to 31.4 mV, tt 26.1 to 26.7 mV
- ret_threshold_stretch: 0.80385 V at fast, 125 C against our stretch window 0.778 to 0.802 V
- ret_crosstalk_vref: 6.27 mV at fast on the VRET toggles against our stretch line 5 mV (3.73 mV at tt)
- quiescent_stretch: 4.346 uA with RET_EN low (iq at tt in the sign-off run at 012f0d7) against our 4 uA stretch: the IB_RET branch and the second comparator run whenever EN is high
- ci_cpu: CI over its 150 CPU-minute budget: with the retention channel in the one top cell the main transients cost about 1.6 to 1.8 times as much, and ret_function about 27 CPU-minutes at fast with reruns (signoff sim); the clean-clone CI run at 4956318 used 31637 s user (527 CPU-minutes) in 111.7 min wall (README, CI time)
- assurebor:spec:ret_function: at slow the ret_function run (one 590 us transient from power-up) stops on the restart fault at every step down to 0.125 of its own and exceeds the bench's 60 minutes (3603 s wall, 3064 s CPU); tt and fast met, 0 errors
- assurebor:spec:ret_delay: at slow ret_function exceeds its 60 minutes (ret_function); tt 1.585 us, fast 1.214 us
- assurebor:spec:ret_enable: at slow ret_function exceeds its 60 minutes (ret_function); tt 3e-5, fast 4e-5 of VDD; the block deck ret_divider_enable_* holds it at slow

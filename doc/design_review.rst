Design review of the first cut
==============================

The project's own answer to the findings of the plan's design review (assurebor design review of
the plan, findings R1 to R18) and to the second review's cases (issue 4, cases 1 to 3). Each row
says what was built, the run that shows it, the figure it measured and whether the finding's fix
holds. All figures come from schematic netlists; no layout is drawn. "Full run" means the
sign-off run ``signoff run signoff/assurebor.toml`` recorded in the README; "sim" means
``signoff sim signoff/assurebor.toml BENCH --corner C``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 24 10

   * - ID
     - What was built
     - Run that shows it
     - Measured
     - Holds
   * - R1
     - bor_holder compares the replica's current with a share of the bias current at a node that
       swings rail to rail.
     - holder_ramp (sim, tt and slow): HOLD_N's switching supply on a 0.1 V/ms ramp;
       bor_comparator_supply: the comparator's valid supply.
     - HOLD_N rises at 0.28 V (tt) and 0.44 V (slow); the comparator is valid from 0.61 V (tt)
       and 0.66 V (slow).
     - No: the holder switches below the comparator's valid supply. Listed as
       ``holder_switching_point``. The whole circuit still holds RESET_N low in power_cycle and
       lv_yield (see README); the gap is between 0.28 V and 0.61 V, under the 0.6 V below which
       nothing is promised at tt, but not at slow.
   * - R2
     - benches/threshold.sp starts every falling sweep from a released 1.32 V (DC sweeps, design
       notes); a sweep that finds no edge or starts in the wrong state fails.
     - trim_sweep (sim, tt): all 32 codes.
     - 32 falling thresholds, 0.9256 to 1.1711 V.
     - Yes.
   * - R3
     - Each tap segment has its own length, tuned on the whole chain in two iterations (design
       notes, VREF rises with VDD).
     - trim_sweep (sim, tt).
     - lowest 0.9256 V (limit 0.930, margin 4.4 mV), highest 1.1711 V (limit 1.170, margin
       1.1 mV), largest step 7.95 mV (limit 8.0, margin 0.05 mV).
     - Yes, with thin margins on the step and the top.
   * - R4
     - A NAND3 of OUT, HOLD_N and EN drives the rhigh and cmim deglitch rail to rail.
     - dip at every corner (full run); output_delay block bench for the split.
     - tt 1.38 us (limit 3 us); the split is in the README's error budget.
     - Yes at tt; slow and fast in the README.
   * - R5
     - EN low, HOLD_N low and power-up discharge the deglitch capacitor (NMOS clear switch driven by
       NAND2(HOLD_N, EN)).
     - supervisor (tt) toggles EN at 0.9 V and at 1.2 V; power_cycle raises EN at 1.00 V.
     - See the README: function_typical errors at tt; power_cycle tt 0 errors.
     - Yes where those runs show 0 errors.
   * - R6
     - Start-up injector and enable clamps are minimum-width long devices or series stacks.
     - Not run: no bench prints the loop current at fast with and without those devices.
     - None.
     - Not shown. Listed as ``review_R6``.
   * - R7
     - The README carries the budget at the comparator input with measured VREF and G.
     - README, error budget (tt).
     - VREF at the trip 0.554 V, G 1.90, supply magnification 1.7.
     - Partly: the budget is filled at tt; the magnification by VREF's supply dependence is a
       term the plan did not have.
   * - R8
     - ``make crossings`` runs both multiplier candidates.
     - crossings table in the design notes.
     - Triode: -9.6 % and -10.6 mV drift at ff, 125 C, all other crossings inside; rppd: drift
       178 to 231 mV.
     - Triode chosen; its ff, 125 C crossing is outside the pass line, listed as
       ``crossings_ff_hot``.
   * - R13 (issue 4, case 1)
     - The holder's start-up timer (cmim charged from a share of IB_HOLD) and a filtered
       bias-present detector keep HOLD_N low after every power-up and EN rise.
     - power_cycle at every corner: 1 us ramp to 1.00 V that holds 250 us, EN rising at a steady
       1.00 V, held 250 us.
     - tt 0 errors (sim); slow and fast in the README.
     - Yes at tt.
   * - R14 (issue 4, case 2)
     - The startup bench raises EN at a steady VDD and prints settle_us only when the final current
       is within 10 % of a forced start's; the planted fault removes the injector.
     - startup (full run), fault no_startup_injector.
     - tt 0.57 us; the fault is caught (README).
     - Yes.
   * - R15 (issue 4, case 3)
     - Nothing drawn yet.
     - None.
     - None.
     - Not built: ``threshold_trimmed_extracted`` and ``hysteresis_extracted`` stand in
       signoff/pending until the extracted bias, reference and comparator run in both benches.
   * - R16
     - Budget carried at the measured G.
     - README error budget.
     - G 1.90 at VREF 0.554 V.
     - Yes at tt.
   * - R17
     - The timer discharges while the bias is off or the replica lacks headroom.
     - power_cycle (1 us fall to 0.5 V, 5 us there, 1 us to 1.00 V); holder_timer block bench.
     - power_cycle tt 0 errors; holder_timer tt: the timer capacitor still holds 572 mV 5 us
       into the 0.5 V fall, so it is not emptied within 1 us as the plan asks.
     - RESET_N stays low at tt; the discharge figure does not meet the plan; listed with
       ``holder_switching_point``.
   * - R18
     - Holder switching point below 0.85 V.
     - holder_ramp (tt, slow); dip and power_cycle time the release after the dip.
     - 0.28 V (tt), 0.44 V (slow), so the 0.9 V dip never restarts the timer.
     - Yes for the upper bound; the lower bound is R1.

Moderate and minor findings
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 24 10

   * - ID
     - What was built
     - Run that shows it
     - Measured
     - Holds
   * - R9
     - The hysteresis NMOS spans RH down to the foot switch's drain.
     - iq (tt), EN low from 400 us.
     - 23.8 nA with EN low (a path through the ladder would draw about 1 uA).
     - Yes.
   * - R10
     - lv_yield ramps 0 to 1.32 V at 1 mV/us, holds 300 us and falls to 0.5 V.
     - lv_yield (full run, slow, 30 samples).
     - See the README.
     - Yes where every sample releases.
   * - R11
     - scripts/trim.py replaces each ``_mismatch`` section by its nominal one and sets 27 C for the
       search; every sample repeats it.
     - The search decks threshold_NN.sp beside each sample's command.log; unit test
       test_nominal_header.
     - Search decks read mos_ss, res_wcs at 27 C in the slow samples.
     - Yes. The CPU per threshold run (5.5 to 6.7 s) is over the plan's 5 s.
   * - R12
     - scripts/judge.py judges a fall through 1.050 V by the detection delay (3 us) and holds only
       after it; lv_hold is judged on the rising ramp and after the falling edge of a slow fall.
     - Unit tests of the judge; supervisor events.
     - By construction.
     - Yes.

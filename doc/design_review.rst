Design review findings
======================

One row a finding, by its ID: the failing case, its severity, what we did about it, the test or
run that covers it and the figure it measured. Unless a row names another run, figures come from
the release sign-off run ``signoff run signoff/assurebor.toml --release`` of 2026-12-23 at commit
3d87bcb, with bor_bias, bor_reference and bor_comparator extracted (parasitics "c") and the other
blocks on schematics; "sim" means ``signoff sim signoff/assurebor.toml BENCH --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Measured
   * - R1
     - A holder that senses the replica's drain switches near 1.2 V, above the threshold.
     - serious
     - A supply-level detector (8 Mohm rhigh divider, NMOS against PMOS at a rail-to-rail node,
       taps held by a capacitive copy of the divider) replaces the current comparison.
     - holder_ramp (rows holder_rise_v, holder_fall_v), bor_comparator_supply (sim)
     - HOLD_N rises at 0.822 / 0.781 / 0.823 V (tt / slow / fast), falls at 0.819 / 0.774 /
       0.823 V; the drawn comparator is valid at 0.784 V at slow, so the line of 0.834 V is
       missed; the rows stay open (design notes, "Comparator valid supply at slow").
   * - R2
     - Threshold runs from 1.2 V never release the top codes.
     - serious
     - Every falling sweep starts released at 1.32 V.
     - trim_sweep (tt)
     - 32 codes, 0.92877 to 1.17088 V.
   * - R3
     - Code 31 at or below 1.169 V.
     - serious
     - Centred taps, each segment its own length, tuned on the whole chain
       (scripts/tune_divider.py).
     - trim_sweep (tt)
     - lowest 0.92877 V, highest 1.17088 V, step 7.852 mV; margins below those aimed for
       (``trim_margins``).
   * - R4
     - The comparator's 200 nA cannot slew the deglitch capacitor in time.
     - serious
     - A gate in bor_output drives the RC rail to rail; the comparator's second stage resized
       for VREF at 0.41 V (M5 2u/0.5u, more tail and sink current).
     - dip, output_delay, bor_comparator_step
     - dip 1.466 / 2.070 / 0.963 us (tt / slow / fast, limit 3 us).
   * - R5
     - EN rising at a low supply released RESET_N from a charged capacitor.
     - serious
     - EN low, HOLD_N low and power-up discharge the capacitor.
     - supervisor (tt), power_cycle
     - function_typical 0 errors; power_cycle 0 errors at tt, slow and fast, with EN low at a steady 1.00 V.
   * - R6
     - Off devices leaking 10 nA into the loop at fast, 125 C move VREF by about 9 mV.
     - serious
     - Injector as three 0.15u/0.13u devices in series returned to vn; no vn clamp.
     - offleak (fast), row bias_offleak
     - 0.114 nA with the bias extracted (limit 1 nA).
   * - R7, R16
     - The budget carried at the wrong G.
     - serious
     - Budget carried at the measured G and magnification (README).
     - README error budget
     - G 2.54, magnification 1.02 at tt.
   * - R8
     - rppd in the multiplier leaves the trim's reach at the crossings.
     - serious
     - Triode sg13_lv_nmos kept; rppd candidate kept in the run.
     - make crossings
     - triode within -6.6 % and +6.4 %; rppd drifts 48 to 78 mV over -40 to 125 C.
   * - R9
     - The hysteresis NMOS at VSS bypassed the foot switch.
     - moderate
     - It spans the segment down to the foot switch's drain.
     - iq with EN low (first cut)
     - 23.8 nA with EN low (first cut, not rerun).
   * - R10, R11, R12
     - lv_yield's ramp, its trim on nominal models, and fast falls judged by lv_hold.
     - moderate, minor
     - Ramp 0 to 1.32 V and back; nominal sections for the search; fast falls judged by delay.
     - lv_yield (slow, 30 samples)
     - release 1.0588 V lowest (limit 0.98 V), hold ratio 0.
   * - R13
     - RESET_N rising at 1.00 V while the bias is still starting.
     - serious
     - Start-up timer in bor_holder.
     - power_cycle
     - no release at 1.00 V at tt, slow or fast.
   * - R14
     - A start-up row that passes a bias stuck at zero.
     - serious
     - startup needs the final current within 10 % of a forced start; planted fault.
     - startup, fault no_startup_injector
     - 9.34 / 10.32 / 10.74 us (tt / slow / fast, extracted); the fault is caught.
   * - R15
     - Trimmed threshold and hysteresis judged on schematics only.
     - serious
     - bor_bias, bor_reference and bor_comparator drawn; every bench simulates them extracted.
     - trimmed, hysteresis
     - trimmed 1.0337 to 1.0610 V; hysteresis 30.8 to 38.6 mV.
   * - R17
     - The timer not emptied after a short fall to 0.5 V.
     - serious
     - The supply-level detector empties the timer; minimum-size inverter on its decision node.
     - holder_timer (row holder_discharge), power_cycle (0.5 V held 100 us)
     - emptied 0.654 us after the fall to 0.55 V at slow (limit 1 us); leakage 0.00096 of the
       charge at fast (row holder_leak).
   * - R18
     - The 0.9 V dip restarting the timer.
     - serious
     - The holder switches at or below 0.85 V, and its tap capacitors hold the ratio through a
       100 ns edge.
     - holder_timer (row holder_dip, fast), power_cycle
     - HOLD_N / VDD 0.996 through the dip at fast (limit 0.9).
   * - R19
     - VREF rising 0.22 V/V with VDD magnified every input error by 1.7.
     - serious
     - MT's gate from a diode fed by a copy of the loop current.
     - vref_supply (row)
     - s 0.0080 / 0.0142 / 0.0109 V/V (limit 0.03); threshold_sigma 10.12 mV (limit 12, clean-clone CI run).
   * - R20
     - Loop current mismatch of 4 to 5 %.
     - serious
     - Unit pair devices, K units repeated, loop gain lowered, two-unit mirror.
     - bias_mc (row bias_loop_sigma)
     - 3.1 % against 1.2 % after three attempts; open in signoff/pending.
   * - R21
     - The fast corner at the top code, no room for mismatch.
     - serious
     - Spread reduced and taps re-centred.
     - trimmed (codes), trimmed_mc
     - codes 16 / 7 / 25 (tt / slow / fast); 3 sigma is 3.9 codes; trimmed_mc outside CI
       (``make trimmed-mc``): 57 of 60 samples from 1.0315 to 1.0692 V in the release run,
       three stopped in the deck; the row stays open.
   * - R22
     - The flat point set at 1.2 V, not at the trip.
     - serious
     - Leg sized at VDD = 1.05 V.
     - make crossings, trimmed
     - drift within -5.8 and +4.9 mV (``crossings_drift``); trimmed met at every corner.
   * - R23
     - Holder detectors built from IB_HOLD switch only near zero bias.
     - serious
     - Supply-level detector independent of IB_HOLD (see R1).
     - holder_ramp, holder_timer, power_cycle
     - See R1 and R17.
   * - R24
     - An untrimmed slow part never releases.
     - moderate
     - Power-up default code 8.
     - default_code (slow, row default_code_rise)
     - rising threshold 1.0805 V at slow (limit 1.097 V).
   * - R25
     - Whole-circuit transients stop on a too small time step.
     - moderate, simulator
     - No circuit change; shorter stimuli, fine-step windows around the events, benches rerun
       from the start at smaller steps; cause in the design notes.
     - every whole-circuit bench
     - every whole-circuit bench gives a figure at every corner; 7 reruns in the run at 8b48f5b
       (5 at b8d7019, 96 at 143ec8e).
   * - R26
     - The holder's small detector devices mismatch by about 14 mV sigma; a slow part could
       release on a supply lingering between the bias's start and the comparator's valid supply.
     - serious if it fails (estimate)
     - Not done yet: the detector's larger devices and 30-sample holder_ramp runs belong to the
       holder's settling before it is drawn.
     - holder_ramp (nominal part only)
     - not measured; holder_rise_v and holder_fall_v stay pending.
   * - R27
     - After a short EN pulse vg keeps its charge, the injector stays off and the loop returns
       late (16.2 us after a 3 us pulse at tt).
     - moderate
     - EN low clamps vg (MC2) and vn (MC3 to MC5 in series) to VSS.
     - startup: EN pulses of 1, 3 and 10 us besides the cold starts, every corner (bias_startup)
     - worst start 11.18 / 12.30 / 8.92 us (tt / slow / fast, bias extracted); the holder timer's
       margin 37.9 / 72.0 / 26.4 us; offleak 0.276 nA at fast (limit 1 nA).
   * - R28
     - The trim steps at slow exceed the 8 mV stated at tt.
     - moderate
     - Trim rows stay at tt; range and step printed at slow and fast with our own reach and step
       lines (trim_corners_lowest at most 1.020 V, trim_corners_highest at least 1.080 V,
       trim_corners_step at most 8.5 mV); the budget carries each corner's half step.
     - trim_sweep at slow and fast (schematic divider)
     - slow 0.9828 to 1.2396 V, step 8.305 mV; fast 0.8761 to 1.1052 V, step 7.50 mV.
   * - R29
     - default_code judged only at slow, -40 C.
     - minor
     - default_code_rise at -40, 27 and 125 C at every corner.
     - default_code
     - highest 1.0874 V at slow, 27 C; 1.0206 V at tt, 0.9623 V at fast (CI run at e504dd2).
   * - R30
     - A 0.850 V retention target leaves no room to release on a 0.855 V rail.
     - serious
     - Target 0.790 V, hysteresis 15 to 40 mV, rising threshold at most 0.850 V.
     - ret_threshold (rows ret_rise, ret_hysteresis), ret_function at slow, in CI
     - rising at most 0.8150 V at tt and 0.8353 V at fast; slow open (R36).
   * - R31
     - At VDD = 1.05 V RESET_N is often low and the retention rows find no edge.
     - serious
     - Rows reached from 1.32 V with RESET_N released, programming at 1.2 V, a sweep where
       RESET_N falls fails; the low supply is now the main trimmed falling threshold plus 5 mV
       (R36) at the trimmed code, the main latch's released state kept by a tie whose current
       must stay under 1 uA.
     - ret_threshold, every sweep checks RESET_N
     - tt 0.7830 to 0.7883 V, fast 0.78925 to 0.80385 V over -40 to 125 C at both supplies.
   * - R32
     - The retention budget carried too little ZTC drift.
     - serious (budget)
     - Target 0.790 V, G_RET 1.91, steps of at most 5.5 mV; the linear sum stated at the limit.
     - README retention budget; ret_divider_dc; retention trimmed Monte Carlo not built
     - step 5.38 mV at tt (divider table); budget -22.3 mV linear with R36's supply term, 12.6 mV
       root sum of squares.
   * - R33
     - IB_RET flows with RET_EN low and costs the quiescent stretch.
     - moderate
     - First a series switch on RET_EN; that switch caused R34, so the branch is now steered to a
       dummy diode and, since R34's second attempt, runs with the second comparator whenever EN
       is high. The stretch is given up for a defined, kick-free bias.
     - iq (RET_EN both ways), ib_ret (ib_ret_off at fast)
     - IB_RET 252.5 nA on at tt, 0.042 nA off at fast (bias extracted, ib_ret); quiescent 4.002 uA
       with RET_EN low before the comparator moved to EN (limit 8 uA, stretch 4 uA missed),
       4.750 uA with RET_EN high (our line 5.0 uA).
   * - R34
     - RET_EN's edges moved VREF by 5.5 mV and dropped RESET_N with VDD 5 mV over the main
       falling threshold: the series switch on IB_RET let the mirror units lose their drain
       voltage and dump channel charge on vp.
     - serious
     - IB_RET steered between the pin and a dummy 5u/4u diode by two alike switches from
       cross-coupled NORs (never both off); the second comparator and the branch enabled by EN,
       so RET_EN no longer switches a bias. Still open: VTAP_RET's fast clamp and release couple
       through the second input pair into VREF.
     - ret_en_kick (bor_bias and reference, row at most 1 mV); ret_function with RET_EN both ways,
       rows ret_crosstalk (no RESET_N edge) and ret_crosstalk_enable_vref (at most 2 mV)
     - ret_en_kick at most 0.12 mV at every corner (extracted, 6.32 mV before at tt); whole
       supervisor -27.2 / +6.2 mV at tt (scratch deck), 42.8 mV and one RESET_N edge at fast
       (ret_function): open.
   * - R35
     - RET_EN rising with VRET under its threshold released RET_N for 0.76 to 2.1 us: the
       disabled tap, VTAP_RET and the second comparator's inner nodes floated.
     - serious
     - VTAP_RET clamped to VSS by two stacked NMOS while EN_RET is low; the comparator's d1 to VDD,
       f6 to VSS and ft joined to the tail while its EN is low (no static current); the second
       comparator now runs with EN, so only the tap moves on RET_EN.
     - ret_divider_enable_under and ret_divider_enable_070 (block deck, every corner);
       ret_enable in ret_function (whole supervisor)
     - RET_N at most 1.5e-5 of VDD (block deck, fast); ret_enable 3e-5 at tt and 4e-5 at fast
       (line 0.1); release 0.91 / 1.66 / 0.52 us after RET_EN with VRET at the rail (block deck).
   * - R36
     - The retention rows were judged at 1.08 V, above the lowest supply where RET_N is defined.
     - moderate (estimate)
     - ret_threshold, ret_rise and ret_hysteresis at the main trimmed falling threshold plus 5 mV
       (found by the same command) and at 1.32 V; the budget carries the 4.5 mV supply term.
     - ret_threshold at -40, 27 and 125 C, both supplies
     - tt 0.7830 to 0.7883 V; fast 0.78925 to 0.80385 V (rising at most 0.8353 V, hysteresis 30.8
       to 31.4 mV); slow open (a sweep does not converge at -40 C). Budget -22.3 mV linear at slow,
       125 C, 12.6 mV root sum of squares.
   * - R37
     - Datasheet, sigma split and drift figures predated the retention channel and enable clamps.
     - minor
     - Brought to the design on main; temperatures named.
     - documents
     - threshold_sigma 7.292 mV, quiescent 4.3464 uA (run at 012f0d7).

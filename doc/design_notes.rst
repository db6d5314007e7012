Design notes
============

Each entry says what failed, why, and what was done. Figures name the run that made them; all
come from schematic netlists (no layout is drawn yet) unless an entry says otherwise.

Multiplier resistor (review finding R8)
---------------------------------------

Command: ``make crossings`` (benches/crossings/crossings.py), run on 2026-12-22 on the schematic
netlists. Each bias candidate drives bor_reference at 1.2 V; the other two bias outputs go into
ideal 0.6 V sinks. The pass line is the plan's (Architecture, Budgets: VREF within -8 % and
+10.8 % of its tt value, which replaced the earlier -9 % and +11.5 %) and the ZTC budget at the
comparator input (VREF(T) - VREF(27 C) within +-4 mV).

Triode sg13_lv_nmos (bor_bias, kept)::

   bor_bias: VREF at tt, 27 C = 581.2 mV
   corner   T(C)  VREF(mV)  IB(nA)  drift(mV)  dVtt(%)
   tt/typ   -40     578.3   281.6      -2.8    -0.49
   tt/typ    27     581.2   245.3       0.0     0.00
   tt/typ   125     579.1   202.5      -2.1    -0.36
   ss/wcs   -40     614.8   261.1      -3.3     5.78
   ss/wcs    27     618.1   230.1       0.0     6.35
   ss/wcs   125     617.5   192.8      -0.6     6.25
   ff/bcs   -40     537.4   294.3       1.4    -7.53
   ff/bcs    27     536.0   249.6       0.0    -7.78
   ff/bcs   125     525.4   198.7     -10.6    -9.60
   ss/bcs   -40     614.8   261.1      -3.3     5.78
   ss/bcs    27     618.1   230.1       0.0     6.35
   ss/bcs   125     617.5   192.8      -0.6     6.25
   ff/wcs   -40     537.4   294.3       1.4    -7.53
   ff/wcs    27     536.0   249.6       0.0    -7.78
   ff/wcs   125     525.4   198.7     -10.6    -9.60
   bor_bias: outside the pass line (-8 % to +10.8 %, drift +-4 mV)

rppd (bor_bias_rppd, rejected)::

   bor_bias_rppd: VREF at tt, 27 C = 591.3 mV
   corner   T(C)  VREF(mV)  IB(nA)  drift(mV)  dVtt(%)
   tt/typ   -40     528.8   202.4     -62.5   -10.57
   tt/typ    27     591.3   258.7       0.0     0.00
   tt/typ   125     726.8   354.4     135.5    22.91
   ss/wcs   -40     558.3   177.0     -57.3    -5.59
   ss/wcs    27     615.6   227.1       0.0     4.10
   ss/wcs   125     735.8   306.3     120.2    24.43
   ff/bcs   -40     501.1   232.3     -68.9   -15.25
   ff/bcs    27     570.0   297.2       0.0    -3.60
   ff/bcs   125     732.5   426.9     162.5    23.88
   ss/bcs   -40     587.6   218.5     -69.0    -0.62
   ss/bcs    27     656.7   280.4       0.0    11.05
   ss/bcs   125     799.3   378.2     142.7    35.18
   ff/wcs   -40     472.9   189.5     -56.8   -20.02
   ff/wcs    27     529.7   241.4       0.0   -10.41
   ff/wcs   125     674.4   354.1     144.6    14.05
   bor_bias_rppd: outside the pass line (-8 % to +10.8 %, drift +-4 mV)

Decision: the triode sg13_lv_nmos stays. With rppd the loop current rises steeply with
temperature and VREF drifts by 178 to 231 mV from -40 to 125 C at every crossing, some fifty times
the ZTC budget. The triode multiplier tracks the reference's NMOS: its worst crossing, ff at
125 C, is -9.6 % from tt (outside both the -8 % line and the earlier -9 % line by 0.6 to 1.6
points) and drifts -10.6 mV from 27 C, where the budget allows 4 mV. That crossing is open: it
stands in signoff/pending as ``crossings_ff_hot``. At the locked corners the trimmed threshold
carries it (see the README's results).

VREF rises with VDD (first whole-chain run)
-------------------------------------------

Seen: the first whole-supervisor threshold run at code 16, tt, gave a falling threshold of
0.974 V where the divider had been designed for 1.054 V, a hysteresis of 60 mV and steps of about
12.5 mV (threshold runs at codes 16, 20, 22, 23, 24).

Cause: the triode device MT of the multiplier has its gate at VDD, so its resistance, and with it
the bias current and VREF, rise with the supply: VREF moves 0.22 V/V (518 mV at 0.9 V, 598 mV at
1.32 V, bor_comparator_step and the DC sweep in scripts). The comparator trips where
k * VDD = VREF(VDD), so every ratio error is magnified by 1 / (1 - G * s) = 1.7 at G = 1.90,
s = 0.2165. Gating MT from a copy of the reference instead (tried in the previous session) gives
a loop gain near one and the current runs away, so that was not kept.

Fix: the divider was retuned on the whole chain's own transfer. From a 32-code sweep of the
threshold at tt, k(VDD) was fitted (cubic, residual 1e-5) and each tap length set for thresholds
0.9255 + 7.92 mV * code; two iterations gave (trim_sweep, tt) 0.9256 to 1.1711 V, steps 7.90 to
7.95 mV, hysteresis 30.8 to 45.5 mV. The hysteresis segment RH went from 96.61 um to 56.24 um.
Open: a bias whose current does not follow VDD would remove the magnification and with it a
factor of 1.7 on every error at the comparator input; that is later work.

Too small time step in whole-circuit transients
-----------------------------------------------

Seen: ngspice stops with "Timestep too small ... trouble with node vdd" in whole-supervisor
transients at 1 us and at 0.2 us largest step, each time at the moment a regenerative stage
flips (the comparator's second stage, the output Schmitt trigger, the holder's comparison
node). Tried without a cure on the whole chain: method gear and trap, reltol 1e-3 and 1e-4,
abstol, vntol, chgtol, trtol, gmin, rshunt, KLU, pivtol, maxord 1 and 2, a 10 pF decoupling
capacitor on VDD, resistor pin drives instead of controlled sources. The failure moves from
event to event with any of these, which points at the device models rather than one node. In a
reduced deck (bias, reference, divider, comparator, output stage) linear resistors in place of
the kit's rppd model cured it, but not in the whole chain, so the kit's resistors stay.

Cause: the simulator, not the netlist. One large step spans a regenerative flip and Newton fails
with absurd iterates (VDD near 200 V). ngspice-45 then starts the shorter retry from that failed
iterate, not from the last accepted time point; the OSDI PSP103 model returns NaN there (the
square root of a negative number) and every smaller retry starts from NaN, so the run stops
however small the step becomes. A run restarted from the beginning at a smaller largest step
never visits that iterate, which is why rerunning the whole deck works where ngspice's own step
cut does not. We keep the circuit as it is.

Fix: whole-circuit transients run at a largest step of 0.1 us, and scripts/trim.py runs a deck
again from the start at 0.7, 0.5, 0.35, 0.25, 0.18 and 0.125 of that step when ngspice stops this
way, printing each retry; a run that still stops fails. The retry is kept only for this
simulator cause; an integrator who simulates assurebor in ngspice should expect the same stop at
RESET_N edges and rerun at a smaller largest step. The threshold itself is taken from DC sweeps (next entry), which never
meet the problem. A whole-circuit transient costs about 3 ms of CPU per time point.

The supply's series resistance is part of it: the dip deck that stops at 0.1 us with the
specified 10 ohm runs through with 1 mohm (tt, code 16, direct ngspice runs); the benches keep
10 ohm. The supervisor sequence in one 5.9 ms run stopped even at 0.0125 us and ran into
signoff's 30-minute limit, so the supervisor bench is four runs (1 ms ramp up; 1 ms ramp down;
1 us ramps and the dip; EN toggled at 0.9 V and at 1.2 V), each from 0 V, judged together; in the
sign-off run of 2026-12-22 each went through at 0.1 us.

DC threshold sweeps jump early near the edge
--------------------------------------------

Seen: in a 32-code threshold sweep the steps between codes scattered from 4.9 to 9.5 mV; code 3
gave 0.94874 V where a sweep that approached slowly gave 0.94717 V.

Cause: a DC sweep carries the released state down through the hysteresis band only while each
step starts close to the solution; a 10 mV step that lands within a millivolt of the fold lets
Newton converge on the reset branch early.

Fix: benches/threshold.sp slows down before every edge: 10 mV steps to 12 mV before it, 0.5 mV
steps from there, 0.05 mV steps for the final falling edge. Every sweep starts where the state is
unique and checks that state. CPU per threshold run at tt: 5.5 to 6.7 s on one thread (the budget
is 5 s; about 1.1 s of it is loading the models); the budget is missed and listed as
``threshold_cpu`` in signoff/pending.

Measurement bugs found while bringing the benches up
----------------------------------------------------

- An empty ``* figures:`` line let the pattern run on to the next line and read ``@HEADER@`` as
  a figure; the pattern now stops at the end of the line, with a unit test.
- The event judge read a transient that had stopped early and reported no error for its first
  part. Each command bench now passes ``--end-us`` and a shorter run fails, with a unit test.
- ngspice's smallest steps printed the same time twice in a wrdata file, and the judge refused the
  power_cycle run at fast as "time does not rise"; it now keeps the later of two equal times and
  still fails on a time that falls, with a unit test.
- The crossings script first ran ngspice without the kit's start-up file, so the OSDI models were
  missing; each run now gets its own folder with that file and one thread.

Block notes from the first cut
------------------------------

- bor_bias: the multiplier's K = 8 side is one device with m=8, which gives all eight units one
  mismatch draw (tool notes). Eight repeated devices were tried (a clean-clone CI run of
  2026-12-22): the nominal thresholds were unchanged and the untrimmed sigma read 19.3 mV, but
  power_cycle at slow then stopped on the too small time step at every retry, so the change was
  taken back and the m=8 device stands, listed as ``bias_m8``.

- bor_divider: long sg13_lv_nmos leak more than short ones here (reverse short-channel effect),
  so the hysteresis switch is at minimum length; the PMOS halves of the tap transmission gates
  are narrow to keep well leakage small; a short NMOS alone does not pass VREF-level taps at
  0.9 V, hence full transmission gates. Tap leakage at ff, 125 C, code 31 moves VTAP by
  +0.73 mV (bor_divider_dc, block bench), over the 0.5 mV aimed for; open in the budget.
- bor_comparator: tail headroom at the dip 344 mV (bor_comparator_step, tt). The first version
  of this note said that the pair sees a larger overdrive at the dip because VREF falls with VDD.
  That was wrong: with VREF following VDD at 0.22 V/V, VREF falls by about 63 mV while VTAP falls
  by some 160 mV on the 1.2 to 0.9 V dip, so the overdrive at 0.9 V is about 44 mV, half the
  85 mV that a VREF independent of VDD would give. The bias that replaced the first cut's no
  longer follows VDD (entry "Bias independent of the supply").
- bor_holder: its supply-valid decision switches HOLD_N at 0.28 V at tt and 0.44 V at slow on a
  0.1 V/ms ramp (holder_ramp), below the comparator's valid supply (0.61 V tt, 0.66 V slow), where
  the plan asks for a switching point above it (R1, R18). The timer (49.5 us at tt, holder_timer)
  and the restart from EN work; the whole-circuit power_cycle bench at tt holds RESET_N low in all
  three starts at 1.00 V. Open and listed as ``holder_switching_point``.

Untrimmed threshold mismatch (threshold_sigma)
----------------------------------------------

Attempt 1 (sign-off run of 2026-12-22, schematic, tt, code 16, 30 samples): mean 1.0536 V,
sigma 18.0 mV, range 1.0141 to 1.0931 V; the limit is 12 mV. Referred to the comparator input
through G = 1.90 and the supply magnification of 1.7 (entry "VREF rises with VDD") this is
5.6 mV, twice the plan's 2.9 mV. Cause, not yet split by source: the magnification alone takes
the plan's 2.9 mV to 9.4 mV at the threshold. Next attempts: a bias whose current does not follow
VDD, then larger reference and comparator input devices. Open in signoff/pending.

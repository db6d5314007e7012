Design notes
============

Each entry says what failed, why, and what was done. Figures name the run that made them and
say whether they come from schematic or extracted netlists. Entries about the first cut keep its
figures; the sections from "Bias independent of the supply" on describe the present design.

Multiplier resistor (first cut, review finding R8)
--------------------------------------------------

Command: ``make crossings`` (benches/crossings/crossings.py), run on 2026-12-22 on the first cut's
schematic netlists. Each bias candidate drives bor_reference at 1.2 V; the other two bias outputs
go into ideal 0.6 V sinks. Our pass line: VREF within -8 % and +10.8 % of its tt value (the
trim's reach of -10.4 % to +13.1 % less three sigmas of mismatch) and a ZTC budget at the
comparator input of VREF(T) - VREF(27 C) within +-4 mV.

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
points) and drifts -10.6 mV from 27 C, where the budget allows 4 mV. The present bias replaced this one
(entry "Bias independent of the supply").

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
The bias that replaced it does not follow VDD (entry "Bias independent of the supply"), and the
divider was tuned again for it (entry "Divider tuned on the whole chain").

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

Fix: scripts/trim.py runs a deck again from the start at 0.7, 0.5, 0.35, 0.25, 0.18 and 0.125 of
its largest step when ngspice stops this way, printing each retry; a run that still stops fails.
The largest step was 0.1 us at first; the entry "CI time and whole-circuit transients that run
through" replaces it by shorter stimuli and fine windows. The retry is kept only for this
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
unique and checks that state. CPU per threshold run at tt: 5.5 to 6.7 s on one thread (our budget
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

- bor_bias: the multiplier's K = 8 side was one device with m=8, which gives all eight units one
  mismatch draw. Eight repeated devices were tried (a clean-clone CI run of 2026-12-22): the
  nominal thresholds were unchanged and the untrimmed sigma read 19.3 mV, but power_cycle at slow
  then stopped on the too small time step at every retry. The present bias has sixteen repeated
  units on its K side.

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
  we need a switching point above it (R1, R18). The timer (49.5 us at tt, holder_timer)
  and the restart from EN work; the whole-circuit power_cycle bench at tt holds RESET_N low in all
  three starts at 1.00 V. Open and listed as ``holder_switching_point``.

Untrimmed threshold mismatch (threshold_sigma)
----------------------------------------------

Attempt 1 (sign-off run of 2026-12-22, schematic, tt, code 16, 30 samples): mean 1.0536 V,
sigma 18.0 mV, range 1.0141 to 1.0931 V; the limit is 12 mV. Referred to the comparator input
through G = 1.90 and the supply magnification of 1.7 (entry "VREF rises with VDD") this is
5.6 mV, twice the 2.9 mV of our budget. Cause: the magnification alone takes 2.9 mV to 9.4 mV at
the threshold, and the loop current mismatched by 4 to 5 %.

Attempt 2 (first bias independent of VDD, entry below; ``signoff sim signoff/assurebor.toml
untrimmed --corner tt``, 30 samples, schematic): 14.2 mV. The magnification is gone (s = 0.018
V/V), but VREF's sigma from bias and leg was 5.1 mV (loop current 4.4 %).

Attempt 3 (the present bias, MB's source on vr and a two-unit mirror, entry "Bias mismatch";
same command, bias, reference leg and comparator extracted): 9.81 mV, met. Mean 1.0526 V, range
1.0352 to 1.0732 V.

Bias independent of the supply
------------------------------

The triode degeneration MT (1u/20u) takes its gate from a diode MB (1u/100u) fed by a mirror copy
of the loop current, with MB's source on vr, the top of MT. MB sits near VT + 0.3 V above vr, so
MT's conductance goes as the square root of mu * I and VT cancels, because both have the same
width. The K side (sixteen 4u/8u units against two on the 1 side) is cascoded by MK (10u/4u),
whose gate comes from a diode MKD (2u/4u) stacked on the unit leg, so M1 and M2 see nearly equal
drain voltages whatever the supply. The loop current is 253 nA at tt, 1.2 V; bias and leg draw
1.10 uA. Our pass lines: s = dVREF/dVDD at most 0.03 V/V from 0.9 to 1.32 V at tt, slow and fast;
loop current sigma at most 1.2 % (3.0 nA of 253 nA); off-device leakage into the loop under 1 nA at fast
(10 nA there would move VREF by about 9 mV).

- We first sized the pair as 2 x 8u/4u (W/L 4). At ff, 125 C vn fell to 45 mV, M1 left saturation
  and VREF rose 180 mV from 27 to 125 C. We moved to 4u/8u units (unit W/L 0.5 per unit leg).
- s read 0.42 V/V on the first run. The start-up sense device, sized for the first cut's 2u/2u
  leg, let its node rise to 0.37 V, so the injector conducted. Once that was fixed, the K side's
  weak-inversion DIBL was left (40 %/V at L = 4u, 8 %/V at L = 16u), and we cascoded it.
- We first took the cascode gate from vg. At ss, -40 C this starved M2 at low current and gave a
  second operating point near 100 nA (the DC sweep jumped). At ff, 125 C and 0.9 V it ran out of
  headroom. The level-shifted gate from MKD removed both.
- A long narrow NMOS leaks more than a minimum-length one at ff, 125 C, VGS = 0, in this kit:
  0.15/10 leaks 3.9 nA, 0.15/2 11.6 nA, 0.15/0.13 1.4 nA. The first injector and clamps moved the
  loop current by 5.4 nA. The injector is now three 0.15u/0.13u devices in series returned to vn
  (VGS = -vn once running), and the vn clamp is gone.
- The start-up sense device 8u/1u on vn leaked more than the 110 nA pull-up at ff, 125 C, so the
  injector never turned on and the bias started on leakage in 45 us. The sense is now a stack of
  two 0.3u/0.5u devices on vg.

Results, bias and reference leg extracted (``signoff sim signoff/assurebor.toml BENCH --corner
C``; the schematic gives the same to three digits unless stated):

=========  =================  ============  ===================================
corner     VREF, 1.05 V (mV)  s (V/V)       settle_us (schematic in brackets)
=========  =================  ============  ===================================
tt         413.8              0.0080        9.34 (7.78)
slow       437.6              0.0142        10.32 (8.06)
fast       391.4              0.0109        10.74 (9.14)
=========  =================  ============  ===================================

offleak at fast (the extracted bias against a schematic copy without the injector's top device
and the enable clamp): 0.114 nA; both schematic 0.086 nA.

Bias mismatch
-------------

The untrimmed threshold sees VREF's sigma times G / (1 - G s), about 2.6, plus the comparator and
the divider. We gave bias and leg 3.5 mV at VREF. VREF moves about 115 mV per unit of ln(IB), and
the leg's own mismatch is 0.5 mV, so that is about 3 % of loop current.

MT's conductance is beta (Vov - VDS/2). With MB's source on VSS the loop gain at the operating
point was (Vov/2) / (Vov - vr/2) plus the pair's share, about 0.68, so every offset in the loop
was multiplied by 3.1. With MB's source on vr, MT's overdrive gains vr/2 instead of losing it and
the gain falls to about 0.5. MT now carries the loop current plus MB's copy and is 20u long
instead of 33u.

=========================================================  ==========  ========  ===================
bias (bias_mc, 30 samples at tt, schematic)                loop sigma  VREF      note
=========================================================  ==========  ========  ===================
MB on VSS, pair 4u/8u, mirror 2u/8u                        4.43 %      5.10 mV   start-up 9 to 16 us
MB on vr, MT 1u/20u, mirror two 2u/12u units a device      2.83 %      3.30 mV   kept
the same with pair units 8u/16u                            2.33 %      2.71 mV   VREF +15 mV at ff,
                                                                                 125 C; not kept
=========================================================  ==========  ========  ===================

Contributions in the kept bias (one group's mismatch on at a time, 100 samples at tt, nA of loop
current): M1 4.1, MT 2.9, M4 2.4, M2 1.7, M3 1.5, MB 1.4, M5 1.0, MK and MKD 0.3, the rest under
0.03. Extracted, 30 samples: loop 7.86 nA (3.1 %), VREF 3.61 mV. The loop current row (1.2 %) is
missed by a factor of 2.5 and stays in signoff/pending; the threshold row it protects is met
(entry "Untrimmed threshold mismatch").

Failed on the way:

- A longer mirror as single devices (2u/16u, then 2u/12u) lifted s at slow to 0.062 and 0.043
  V/V: at 0.9 V, ss, -40 C the higher VSG of M4 left the cascode MK with 15 mV of VDS. Two
  parallel units keep W/L, and with it the headroom.
- A larger mirror at the same W/L (units 4u/24u, 3u/18u, 2.5u/15u) slowed start-up to 22.9, 16.3
  and 17.0 us, from the capacitance on vp; 8u/32u single devices took over 30 us.
- A shorter MB (1u/50u, 1u/30u, MT retuned) raised the loop sigma: the smaller area costs more
  than the lower loop gain gains.

Reference leg flat point at the trip
------------------------------------

The leg is five 1.6u/10u units in series, its flat point placed at VDD = 1.05 V. ``make
crossings`` (bias and leg at VDD = 1.05 V, schematic, other outputs into ideal sinks)::

   corner   T(C)  VREF(mV)  IB(nA)  drift(mV)  dVtt(%)
   tt/typ   -40     412.7   235.5      -1.1    -0.25
   tt/typ    27     413.8   251.4       0.0     0.00
   tt/typ   125     412.0   261.4      -1.8    -0.44
   ss/wcs   -40     437.6   206.3      -2.4     5.76
   ss/wcs    27     440.1   228.7       0.0     6.35
   ss/wcs   125     434.2   236.1      -5.8     4.94
   ff/bcs   -40     386.5   261.8       0.1    -6.59
   ff/bcs    27     386.5   271.6       0.0    -6.60
   ff/bcs   125     391.4   290.7       4.9    -5.41

ss/bcs prints the same as ss/wcs and ff/wcs as ff/bcs: the bias carries no resistor, and the
reference's only rppd passes no DC current. Every crossing lies within -6.6 % and +6.4 % of tt
(pass line -8 % to +10.8 %). The drift misses our +-4 mV at ss, 125 C (-5.8 mV) and ff, 125 C
(+4.9 mV), listed as ``crossings_drift``. The leg's width trades ss-hot against ff-hot; their
spread of about 11 mV cannot fit a +-4 mV window whichever width is chosen. At the threshold the
trimmed row still holds with margin (README).

Divider tuned on the whole chain
--------------------------------

scripts/tune_divider.py reads a 32-code trim_sweep of the whole supervisor, fits F(VDD) = VDD *
k(code) (VREF and offset, both depending slightly on VDD) with a quadratic, and sets each tap
segment for thresholds 0.9289 V + 7.81 mV * code; the hysteresis segment RH is set for 35 mV at
code 16. rppd at w = 0.5 um is taken as 507.8 ohm/um plus 140 ohm (ngspice op at 5, 50 and
127.31 um). Two passes on the present bias (the first from a hand estimate of F, the second from
the measured tt sweep with bias, reference and comparator extracted) gave 0.92887 to 1.17098 V in
steps of at most 7.85 mV (``signoff sim signoff/assurebor.toml trim_sweep --corner tt``).

We wanted 0.2 mV of margin on the step and 3 mV at both ends of the range. Both cannot hold: 31
steps of 7.8 mV span 241.8 mV, and the ends need 246 mV. The measured steps also scatter by
0.05 mV, the final resolution of the threshold sweep. We kept 0.15 mV on the step and about 1 mV
at each end.

Operating point at ss, -40 C
----------------------------

Seen: the threshold deck stopped at its first point (VDD = 1.32 V) with "The operating point could
not be simulated successfully ... trouble with node en" at slow, -40 C, code 7, and in one sample
of the slow trimmed Monte Carlo. gminsteps, srcsteps, itl1, reltol, gmin, abstol and vntol did
not help. Cause: several nodes of the supervisor carry only pA at ss, -40 C, so the matrix is
nearly singular there. Fix: ``rshunt=1e12`` (1 pA at 1 V from every node to ground) in
benches/threshold.sp. A first try with 1e15 ohm cured the nominal slow deck but left seven of the
60 trimmed Monte Carlo samples stopping; four of those rerun with 1e12 ohm pass. The shunt moves
a threshold by about 0.04 mV. Still open: in the clean-clone CI run with 1e12 ohm, 7 of the 60
samples (five fast, two slow, others than before) still stop in the DC sweeps, on a too small
step or with the first point at 1.32 V in the reset state (signoff/pending, trimmed_mc).

The seven were then read one by one (their decks rerun by hand with ngspice in a scratch folder).
In the one that stopped with RESET_N low at 1.32 V, HOLD_N sat at 2 uV at the first point while
VREF, VTAP and OUT were where they belong: the holder's timer capacitor is open in DC, so an
operating point found from scratch may settle on the holder's held state. The others stopped
later, in a sweep that began in the wrong state or with "Timestep too small ... trouble with node
en" inside a DC sweep; where their logs show it, gmin and source stepping had failed on a sweep's
first point and ngspice had fallen back on a transient operating point. Fix: ``.nodeset v(xdut.hold_n)=1.32`` in
benches/threshold.sp, the state after power-up. A node set only starts Newton there; the deck's
check that RESET_N is released at 1.32 V stays. Five of the seven failing decks rerun with it gave
thresholds (fast samples 7, 23, 25, 30 and slow sample 16 at -40 C); the nominal tt trim is
unchanged (code 15, 1.04608 V, ``signoff sim signoff/assurebor.toml trimmed --corner tt``).

Drawn blocks
------------

bor_comparator, bor_reference and bor_bias are drawn in Magic Tcl (layout/CELL.tcl), each with a
configuration of its own (signoff/CELL.toml: DRC, LVS, extraction and one row on the block), and
every bench in signoff/assurebor.toml simulates them extracted with their wiring capacitance.

- bor_comparator: the input pair as a cross-quad (each device two 4u/4u units on a diagonal,
  dummies at both ends of both rows); the mirror in one row as dummy, M3, M4, M4, M3, dummy.
  The kit's generator with ``guard 1`` draws w = 0.3 um devices whose gate via sits 0.18 um from
  the drain via (V1.b 0.22 um); we draw the short devices without a ring, with one gate contact
  on the channel side. With full-width metal2 trunks, node o2 carried 37 fF and the extracted
  offset split to +3.55 / -2.21 mV (rise / fall) against +1.36 / -0.12 mV on the schematic; the
  trunks now end at their last tap: o2 17.7 fF, 221 fF in all, offset 0.627 mV (schematic
  0.618 mV). Large-step delay 0.33 / 0.59 us against 0.22 / 0.48 us (bor_comparator_step, tt).
- bor_reference: dummy, MR1 to MR5, dummy, then the rppd RO. Magic writes rppd without EXTBlock
  (111/0), so LVS found no resistor; scripts/gds_extblock.py, run by ``make layout``, adds it over
  the resistor's poly widened by 0.18 um.
- bor_bias: the pair's 2 + 16 units of 4u/8u in two rows with dummies, M1A and M1B in the centre
  column of each row, so both sides share one centroid; the PMOS row is dummy, M3A M5A MBPA M4A
  M4B MBPB M5B M3B, dummy. Under w = 0.3 um the generator's dog-bone contacts and full-length gate
  via broke M1.b, M2.b and the n-well; narrow long devices take ``polycov 40 viagate 40`` and grown
  pads. 233 x 40.6 um, 712 fF of wiring.
- offleak took devices out by their schematic instance names, which the flat extracted netlist
  does not have. The Makefile now writes bor_bias_bare, the schematic netlist less the injector's
  top device and the enable clamp, and the deck compares the extracted bias with it, so the
  difference also holds the layout's own leakage (dummies, drawn junctions).
- The planted start-up fault removed the injector from the schematic only, which no longer
  changes a simulation of the extracted bias. It now removes it from the layout script too and
  builds with ``make netlists layout``.

Block benches at the crossings
------------------------------

Each block's shortest bench, run once outside the sign-off on schematic netlists with the
present bias, at the crossings that the specification's ranges allow: slow and cold, fast and hot
at the lowest supply the blocks meet in use (0.9 V, the dip), and the resistor corners against
the MOS corners. Command: ``signoff sim benches/crossings/blocks.toml BENCH --corner C`` for each
bench and corner (the corners are defined in that file).

==============  =====================  ==================  ==================  ==================
corner          startup settle_us      comparator delay,   output_delay        output_delay
                (limit 20)             large step fall /   release / assert    idd with RESET_N
                                       rise (us)           (us)                released (nA)
==============  =====================  ==================  ==================  ==================
tt, 1.2 V       7.78                   0.80 / 0.38         0.66 / 0.98         1.2
ss wcs -40 C    8.06                   0.99 / 0.50         1.10 / 1.48         2.8
ff bcs 125 C,   22.33 (missed)         0.62 / 0.28         stopped on the      stopped
0.9 V                                                      time step           
ss bcs -40 C    8.06                   0.99 / 0.50         0.56 / 0.73         0.1
ff wcs 125 C,   22.33 (missed)         0.62 / 0.28         0.64 / 1.12         113.9
0.9 V
==============  =====================  ==================  ==================  ==================

The comparator's tail keeps 190 mV of VDS at the dip at ss, -40 C (bor_comparator_step). The
bias at ff, 125 C starts from EN at 0.9 V in 22.3 us, over the 20 us of the start-up row; from a
supply ramp it takes 11.0 us. This case stays listed as ``startup_fast_low_supply``. The output
stage's run at ff, bcs, 125 C, 0.9 V stopped on the simulator's too small time step; the same deck
at ff, wcs runs through. bor_divider_dc's threshold figures still assume the first cut's
reference and are not used; its tap-leakage drift is.

Detection delay on the extracted core
-------------------------------------

Seen (sign-off run of 2026-12-23 on main before the final CI run, bias, reference and
comparator extracted): the dip's delay is 2.35 us at tt and 1.72 us at fast; at slow the dip deck
stops on the too small time step at every retry, and power_cycle at slow finds RESET_N still high
at 453.04 to 453.20 us, just past the 3 us that the judge allows after VDD crosses 1.050 V. The
first cut gave 1.38 us at tt on schematics. Most of the rise is the comparator's: its large-step
fall delay went from 0.22 us in the first cut to 0.80 us at tt with the present bias
(bor_comparator_step, schematic), and the extracted wiring adds about 0.1 us. VREF fell from
0.58 to 0.41 V with the new bias, so the pair's common mode and the tail's VDS at the dip fell too
(244 mV instead of 344 mV at tt, 190 mV at ss, -40 C); we have not yet resized the comparator for
the lower VREF. Mended by the resize in the entry "Comparator resized for VREF at 0.41 V": in the
clean-clone CI run of 2026-12-23 the dip's delay is 1.466 / 2.070 / 0.963 us at tt / slow / fast
and power_cycle finds 0 errors at every corner.

Real-number model
-----------------

model/assurebor.sv models the supervisor in SystemVerilog with real VDD and VSS and the top
cell's pins. The falling threshold solves VDD * ratio_low(code) = VREF0 + s * (VDD - VDD0) +
offset_fall with VDD0 = 1.050 V; the rising one uses ratio_high(code), the divider's ratio while
HYS is set (RESET_N low). The detection delay is the comparator's delay, then the RC deglitch
with the Schmitt, then the driver, each an inertial delay with its own rise and fall. The holder
has its DC switching points and a start-up timer that restarts on every rise of the supply-valid
decision or of EN. RESET_N starts low, is never X or Z (an unknown EN or TRIM bit reads as low)
and is held low below the holder's switching point. The parameters are module parameters plus a
divider table file; their defaults are placeholders that the model bench always overrides.

The command bench ``model`` (scripts/model_bench.py) runs the trim search and the threshold deck
at the corner's code, then the block decks at the same corner: benches/model/reference.sp (VREF
at 1.05 V, s from 1.04 and 1.06 V), benches/model/divider.sp (VTAP / VDD at the 32 codes, HYS low
and high, at 1.05 V), benches/model/comparator.sp (DC offset at 1.05 V, VTAP swept down and up in
0.05 mV steps), bor_comparator_step (delay), benches/model/output.sp (OUT to good, good to
RESET_N, EN to RESET_N), benches/model/holder.sp (DC switching points) and holder_timer. Last, it
sweeps the model in Icarus in 0.01 mV steps held for 20 us each, from 1.32 V down to 0.85 V and
back. It fails on any missing, garbled, duplicated-but-different or out-of-range figure and on
any failed run. Our pass line is the specification's: 5 mV on the falling threshold at each
corner.

First run, on the first cut's holder (``signoff sim signoff/assurebor.toml model --corner C``;
bias, reference and comparator extracted, divider, holder and output stage schematic):

==========  ====  ======================  ======================  ==============
corner      code  transistors fall/rise   model fall/rise         fall error
==========  ====  ======================  ======================  ==============
tt          15    1.04608 / 1.08037 V     1.04602 / 1.08049 V     0.06 mV
slow        7     1.04073 / 1.07160 V     1.04071 / 1.07144 V     0.02 mV
fast        25    1.06188 / 1.10066 V     1.06200 / 1.10115 V     0.12 mV
==========  ====  ======================  ======================  ==============

- The holder's switching points first came from holder_ramp (a 27 ms transient). At fast its
  falling ramp stopped on the too small time step (entry on the time step) and passed only at
  0.125 of the step after 10 minutes, so the bench takes them from DC supply sweeps
  (benches/model/holder.sp, 4 to 25 s).
- On a slow ramp HOLD_N rises later than at DC, because the timer runs slowly at a low supply.
  The model's timer is fixed at its full-supply value and does not follow this.
- Two reused decks print a figure twice, from ``meas`` and from ``print``, at different
  precision. The bench accepts copies that agree within 1e-5 and keeps the longer one.
- Without ``as_printed = ["fall_error_mv"]`` on the bench, signoff read the 0.06 mV figure as one
  printed without its unit prefix.

The testbench tests/model/tb_assurebor.sv (``make model-test``, part of ``make unit``) runs the
model at codes 0, 16 and 31 on its placeholder parameters, with expected thresholds from the
model's own equation: 1 us and 1 ms power-up ramps, a 1 ms ramp down, the dip to 0.9 V, a dip to
1.10 V (which must not trip at codes 0 and 16 and must trip at code 31, whose falling threshold
is 1.171 V), and EN toggled at 0.9 V and at the rail. It fails on RESET_N unknown, high below the
holder's switching point or more than 3 us below the falling threshold, a release under the
rising threshold or before the timer, and a missed assertion or release. Three deliberate model
bugs (hysteresis removed, an X output, a 3.9 us deglitch) each made it fail.

Supply-level detector in bor_holder, attempt 3
-----------------------------------------------

The holder's detector is an 8 Mohm rhigh divider whose taps (dv3 at 0.375 VDD, dv5 at 0.406
VDD) drive an NMOS (MVN) against a PMOS (MVP) meeting at node valid; an inverter drives the
timer's discharge and HOLD_N. Our pass lines: HOLD_N switches above the slow comparator's lowest
valid supply plus 50 mV (0.71 V) and at or below 0.85 V, under the 0.9 V dip; the timer is empty
within 1 us after a fall to 0.55 V at ss, -40 C; the dip at fast leaves HOLD_N high; the
discharge path leaks under a tenth of the timer's charge at ff, 125 C.

Seen (attempt 2, schematic): after the 1 us fall to 0.55 V at ss, -40 C the timer capacitor took
9.11 us to empty, 19.70 us once the bias was simulated extracted (``signoff sim
signoff/assurebor.toml holder_timer --corner slow``); the limit is 1.0 us.

Cause: not the discharge devices, which empty CT in about 0.3 us with 0.55 V on their gates.
The delay was node valid. After the fall MVN (0.15/22, gate at 0.375 VDD = 0.21 V) sinks some
20 to 50 pA, 1/230 of its current at the trip point, and valid had to fall from 0.63 V to the
inverter's threshold through about 10 fF, most of it the gates of the 0.15/4 invalid inverter.
The tap capacitors to VDD made it worse: on the 1 us fall they over-compensated the divider,
so dv3 dropped to 0.327 VDD at slow (0.349 at tt) and came back with the divider's time
constant, leaving MVN weaker still for microseconds. Wider comparison devices do not help: a
few nA at 0.55 V, ss, -40 C would cost some 20 uA at 1.2 V, tt, and the extra drain and gate
capacitance ate the gain (1.5 times the width was slower in a detector-only run).

Fix: the invalid inverter is minimum size (0.15/0.13 both), so that valid carries little more
than its own drains: with ideal taps the detector alone flips 0.45 us after the fall (4.9 us
with 0.15/1, 18.9 us with 0.15/4). A wider PMOS for a higher inverter threshold was slower
(2.9 us at 0.5/0.13), again from its gate. The tap capacitors became a capacitive copy of the
divider: CV3 (10.75 um square) to VDD with CV3B (12.2 um square) to VSS on dv3, CV5 (11.5 um)
with CV5B (12.2 um) on dv5, about four times the rhigh's own capacitance to the substrate, so
that on a fast edge the ratio rests on MIM against MIM rather than on MIM against the
resistor's parasitics, which move differently with the corners. Tap ratio on a fast edge
(detector divider alone, 1 us fall to 0.55 V / 100 ns fall to 0.9 V): dv3 0.375 to 0.376 at
slow, up to 0.382 / 0.379 at tt and 0.387 / 0.382 at fast; with the former 6 um caps to VDD
only, 0.327 at slow. The balance is fine: 8 % less area on CV3 and CV5 raised the tt peak from
0.382 to 0.400, and 5 um caps to VDD alone let the fast dip pull valid down to 0.43 V and drop
HOLD_N. Currents are unchanged: holder 425 nA at tt (holder_timer), of which the detector is
the 8 Mohm divider (150 nA) and MVN (94 nA).

Figures (schematic holder, extracted bias, reference and the earlier comparator;
``signoff sim signoff/assurebor.toml BENCH --corner C``):

==========================  ==============  ==============  ==============  =============
figure                      tt              slow            fast            pass line
==========================  ==============  ==============  ==============  =============
HOLD_N rise / fall (V)      0.822 / 0.819   0.781 / 0.774   0.823 / 0.823   0.71 to 0.85
discharge at 0.55 V (us)    0               0.654           0               1.0, slow
dip ratio HOLD_N / VDD      0.998           0.999           0.996           0.9, fast
timer / EN restart (us)     49.2 / 49.1     84.4 / 83.1     35.4 / 37.2     about 50 tt,
                                                                            >= 30
restart at 1.00 V (us)      28.5            49.1            26.6
holder supply (nA)          425             228             1876
==========================  ==============  ==============  ==============  =============

Discharge path leakage (bench holder_leak, the timer devices with dis low, ff, 125 C, 1.32 V,
t from 0.3 to 1.1 V): 7.3 pA worst against 7.60 nA of charge, ratio 0.00096 (limit 0.1). The
deck repeats the timer devices of the schematic and must be kept in step with them.

power_cycle (whole supervisor, now with a fall to 0.5 V held 100 us and a 1 us ramp to 1.00 V
that holds): at slow it ran through at 0.125 of the largest step (code 7) with one error, RESET_N
high 453.05 to 453.18 us, the comparator's detection delay at the dip (entry "Detection delay on
the extracted core"); the three starts at 1.00 V and the 100 us fall to 0.5 V held RESET_N low.
At tt it ran through at 0.18 of the step (code 15) and at fast at 0.25 (code 25), both with 0
errors. The time-step stops moved with the change, as the entry "Too small time step in
whole-circuit transients" says they do; we found no holder node that they follow.

Comparator resized for VREF at 0.41 V
-------------------------------------

Seen: with the present bias (VREF 0.41 V) the comparator's large-step fall delay was 0.80 us
at tt, 0.99 us at slow (bor_comparator_step, schematic), and the dip at slow stopped on the time
step (entry "Detection delay on the extracted core"). Cause: with OUT high, d2 rests near 0.28 V,
so M5 (8u/4u) sat in strong inversion with about 0.44 pF of gate on d2; d2 had to climb 0.3 V on
the tail's 200 nA. The tail's VDS at the dip (190 mV at ss, -40 C) was not the limit. On the
schematic the offset sigma also read 1.40 mV (30 samples at tt), over our 1.0 mV (the error
budget gives the comparator 2.0 mV).

Fix: M5 2u/0.5u; pair 16u/8u (a cross-quad of 8u/8u units) and mirror 16u/4u (8u/4u units) for
the offset; tail MT 6u/4u and sink M6 5u/4u, because the drawn comparator's wiring doubled the
schematic's delay. The offset bench now uses the present VREF of 0.41 V. Sizings tried
(bor_comparator_step delay_fall / delay_small_fall in us at tt, slow, fast; offset sigma at tt,
30 samples; schematic unless marked):

=======================================  =====================  ==================  =======  ===========================
sizing                                   delay_fall (us)        small fall (us)     sigma    note
=======================================  =====================  ==================  =======  ===========================
first: pair 8/4, mirror 8/4, M5 8/4      0.80 / 0.99 / 0.66     3.71 / 4.46 / 2.96  1.40 mV  supply valid 0.753 V slow
M5 2u/0.5u                               0.11 / 0.12 / 0.11     0.38 / 0.44 / 0.33
M5 1u/0.5u                               0.09 / 0.10 / 0.09     0.30 / 0.35 / 0.25  1.38 mV
 + pair 16u/4u                                                                      1.05 mV
 + mirror 4u/16u                                                                    1.26 mV
 + mirror 16u/4u                                                                    1.32 mV
 + pair 32u/4u, mirror 16u/4u            0.16 / 0.16 / 0.15     0.65 / 0.74 / 0.52  0.75 mV
 + pair 16u/8u, mirror 16u/4u            0.14 / 0.13 / 0.16     0.57 / 0.62 / 0.47  0.77 mV  nominal offset 1.09 mV
the same, M5 2u/0.5u (kept)              0.16 / 0.15 / 0.17     0.68 / 0.73 / 0.58  0.77 mV  nominal 0.67 mV
the same, M6 8u/4u                       0.14 / 0.13 / 0.16     0.61 / 0.65 / 0.50           +0.49 uA, not kept
kept, drawn, MT 4u/4u (extracted)        0.31 / 0.33 / 0.31     1.15 / 1.28 / 0.97
drawn, MT 6u/4u (extracted)              0.23 / 0.24 / 0.24     0.77 / 0.80 / 0.72  0.54 mV  power_cycle slow stopped
drawn, MT 6u/4u, M6 5u/4u (extracted)    0.21 / 0.22 / 0.22     0.74 / 0.76 / 0.68  0.63 mV  kept; 0.77 mV schematic
=======================================  =====================  ==================  =======  ===========================

Commands: ``signoff sim signoff/assurebor.toml bor_comparator_step --corner C`` (``--schematic``
for the schematic rows); ``signoff sim signoff/bor_comparator.toml bor_comparator_offset --corner
tt --samples 30``. On the extracted deck a smaller pair (6u units) gave 0.316 us and a smaller
mirror (4u units) 0.288 us at tt, against 0.308 us; the tail current sets the slew of d2.

Results on the drawn comparator (bias, reference and comparator extracted, the first cut's
holder): iq at tt, 1.2 V 3.528 uA (3.273 uA before, within the 0.3 uA we allowed it); dip delay
2.033 us at slow (code 7), 1.467 us at tt (code 16); power_cycle at slow 0 errors, through on the
third retry (0.35 of the largest step). With M6 4u/4u the same power_cycle stopped at every retry,
at the first RESET_N release. ``signoff run signoff/bor_comparator.toml`` passes: 4291.5 um2,
231 fF of wiring, offset 0.608 / 0.547 / 0.837 mV at tt / slow / fast.

The comparator's lowest valid supply at slow rose from 0.753 to 0.784 V (bor_comparator_supply,
extracted). While the bias is off or starting, the comparator that sees VTAP = VREF - 30 mV gives
OUT high from about 0.5 to 0.78 V: with M5's small gate, d2 follows only about 0.47 of VDD on the
ramp, so M5 leaks more than M6. Every smaller M5 we tried (0.5u/4u to 4u/4u) gave 0.780 to
0.784 V; the old 8u/4u gives 0.53 V but is slow. The holder holds RESET_N low below 0.78 V at
slow and for its timer (84 us at slow) after it rises, which covers the bias's start; lv_yield
(slow, cold Monte Carlo) judges the whole chain there.

Comparator valid supply at slow
-------------------------------

Seen: bor_comparator_supply at slow (drawn comparator, extracted) gives valid_v 0.784 V
(valid_up 0.520, valid_down 0.580, low_bad 0.784); tt 0.580 V, fast 0.536 V. Our pass line puts
HOLD_N at least 50 mV above the slow comparator's valid supply, so the holder would need 0.834 V
or more, and we looked for a comparator valid at 0.72 V or lower at slow.

Cause, from d1, d2, o2, IB and VREF on the rising ramp at slow: below about 0.745 V the bias is
off (IB 0.057 V at 0.70 V, 0.116 V at 0.72 V; VREF 0.048 V at 0.72 V). The comparator then has
neither tail nor sink current; d2 rests near half the supply in both comparators (0.337 V with
VTAP = VREF + 30 mV, 0.361 V with VREF - 30 mV) and M5 outruns M6, so both outputs read high.
From 0.75 to 0.78 V VREF rises at about 50 mV/us; the pair turns on while d1 (about 1.5 pF of
mirror gate) lags, M4 sources less than M2 sinks, and d2 of the VREF - 30 mV comparator dips to
0.10 V for about 4 us. The bench asks for correct decisions with VREF between 0.03 and 0.3 V.

Tried (extracted comparator netlist with devices added by hand, without their wiring; slow
valid_v unless marked):

==============================================================  ===========  ================================
change                                                          valid_v (V)  note
==============================================================  ===========  ================================
none                                                            0.784
o2 sink without IB, 0.15u/100u gate EN                          0.783        first stage does not decide
weak d2 pull-up, PMOS 0.15u/100u gate VSS                       0.770        XA low until the bias starts;
                                                                             about 10 mV systematic offset
output inverter skewed (MA4 1u/0.13u, MA3 0.3u/0.5u)            0.784        o2 swings fully wrong
tail path and o2 sink, 0.15u/100u gate VDD                      0.777        start-up dip remains
 + mirror units 4u/2u                                           0.765
d2 to d1 capacitor 100 fF                                       0.777        XA wrong while unbiased
d2-gated NMOS on o2 (2u/0.5u) + filter                          0.546        fast 1.140: d2's low level 0.35 V
                                                                             at ff, 125 C turns it on
tail and o2 sink 0.15u/200u (EN), o3 filter (MA2 + 0.15u/200u   0.663        tt 0.579, fast 0.651; see below
limiter, 8u/8u MOS capacitor), MA1 1u/0.13u
==============================================================  ===========  ================================

The last row gives delay_fall 0.296 / 0.313 / 0.268 us (tt / slow / fast) and supervisor iq
3.701 uA at tt (+0.173 uA). But at fast the limiter cannot hold o3 low against MA1's leakage
(4.49 uA in the comparator); the MOS capacitor's gate leakage with o3 high raises the EN-low
current to 33.7 nA at tt (334 nA for the comparator at fast); and the filter's 4 us on OUT
rising moves the nominal offset from 0.61 to 1.24 mV. With 0.15u/100u paths the delay is 0.31 us
but iq rises 0.35 uA. A bias-off detector (PMOS 0.15u/100u against an IB mirror) gating these
paths gave 0.768 V: at slow the bias current stays at a few nA until about 0.78 V.

Decision: the comparator stays as drawn, valid at 0.784 V at slow. The holder's rows now carry
the line 0.834 V (0.784 + 0.05 V) to 0.85 V at every corner and miss it (HOLD_N 0.78 to 0.82 V);
a 16 mV window cannot hold the holder's 42 mV spread over the corners, so the rows stay open.
What the line protects is judged at the supervisor: lv_yield at slow (cold Monte Carlo, 1 ms
ramps) keeps RESET_N under 0.1 VDD from 0.6 V to the threshold, because HOLD_N's timer (84 us at
slow) runs after HOLD_N rises and the bias is up by 0.78 V.

Threshold deck operating point, second node
-------------------------------------------

Seen (release run of 2026-12-23 at 3d87bcb, with the node set on HOLD_N only): untrimmed sample
28 at tt stopped with RESET_N low at 1.32 V, and three slow trimmed Monte Carlo samples (8, 16
and 27) stopped at code 16. In sample 28 Newton, gmin and source stepping all failed on the first
point, ngspice fell back on a transient operating point, and that one starts the holder's timer
capacitor empty, so HOLD_N came out low whatever the node set said. Fix: the node set also
starts the timer node (``v(xdut.xhold.t)=1.32``), the state after power-up; with it the first
point converges by dynamic gmin stepping. Rerun by hand, sample 28's deck gives 1.06008 V, and the
stopped decks of trimmed samples 8 and 27 give thresholds; sample 16's still stops, with the
0.5 mV falling sweep, which starts 20 mV above the coarse rising edge, beginning in the wrong
state. The nominal tt trim is unchanged (code 16, 1.05374 V at 27 C).

trimmed_mc costs about 90 CPU-minutes of the release run's 466, so it runs outside CI (``make
trimmed-mc``); its last result is in the README and the row stays on our own open list until
every sample gives a figure. A sturdier deck would start every released sweep at 1.32 V, where
the first point is checked, at the cost of about 20 more points a sweep.

CI time and whole-circuit transients that run through
-----------------------------------------------------

Seen: the sign-off of the whole supervisor took 20478 s of user CPU (341 CPU-minutes; ``signoff
run signoff/assurebor.toml`` at 143ec8e on this 8-core machine, 2026-12-23, 54 min wall), far
over the 150 CPU-minutes that CI may use on a 2-core machine. By the span of each bench's run
folders, lv_yield took 253 min (30 samples, the longest 28 min, 26 samples rerun 71 times in
all), power_cycle 39 (11 reruns), supervisor 15 (9 reruns), holder_ramp 15, model 10, trimmed 8,
dip 6 (5 reruns), trim_sweep 6, untrimmed 4, holder_timer 3 and hysteresis 3.

What we tried, each deck run by hand with ngspice on the netlists of that run (power_cycle at tt
code 16 unless named; lv_yield at slow code 7 on its own mismatch samples):

- Options on power_cycle at 0.1 us: itl4 3, 5 and 100, gmin 1e-9 and a 1 mohm supply stop at
  the same 50.69 us as the deck; rshunt 1e12, 1e11, 1e10 and 1e9 and method trap only move the
  stop (700, 451, 3.4 and 2750 us). That itl4 changes nothing means the first Newton solve of the
  failing step diverges at once; the retry from its iterate is the restart fault of the entry
  above.
- The largest step on power_cycle: 1, 0.5, 0.2, 0.1, 0.05 and 0.025 us stop (at 3.2, 3.2, 50, 51,
  451 and 700 us); 0.0125 us runs through in 790 s.
- cshunt 1 fF and 10 fF, absdv/reldv, KLU and reltol 1e-3 on lv_yield: stops move from sample to
  sample, no setting runs every sample through. KLU costs the same per point.
- A bench-side step governor (a sine of 1 to 50 MHz on its own 1 pF, gated by the output stage's
  deglitch node or by a set of holder and output nodes) forces steps of a few ns. It passes the
  events it watches, but lv_yield still stopped at 0.66 V with 104000 points, so a small step
  alone does not cure the stop.
- lv_yield with the shorter stimulus below and one largest step, 16 slow samples each: 0.5 us,
  16 stop; 0.1 us, 14 stop (about 50 s a run); 0.05 us, 12 stop; 0.025 us, 10 stop (about 180 s);
  0.0125 us, 1 of 8 stops (about 290 s). Every stop lies where the holder or RESET_N switches:
  0.76 to 0.80 V and 1.05 to 1.08 V on the way up, 1.03 to 1.05 V and 0.75 to 0.79 V on the way
  down.

Fix, in three parts.

- Shorter stimuli: each deck simulates only what its judges read. lv_yield rises to 0.55 V in
  20 us, then at the 1 ms ramp's 1.2 mV/us to 1.15 V, at 10 mV/us to 1.32 V, and falls from 1.13
  to 0.58 V at 1.2 mV/us (1024 us in place of 2440 us). power_cycle keeps every event (1 us
  ramps, the dip, the three starts at 1.00 V held at least 170 us, twice the slowest timer of
  84 us) with holds at the supply of 150 us (1640 us in place of 3200 us); the judge's settle time
  drops from 300 us to 120 us, a stricter gate, since the slowest release comes 90 us after a
  start. dip keeps both dips 100 us apart (290 us); the four supervisor runs keep their 1 us and
  1 ms ramps, the dip and the EN pulses with 150 us holds (3580 us in place of 6600 us, settle
  120 us in place of 400 us); holder_ramp ramps at 0.1 V/ms only from 0.6 to 0.95 V (7.4 ms in
  place of 27 ms).
- Fine windows: the largest step is 0.2 us (0.24 mV on a 1 ms ramp) except in windows around the
  events, where current-source pulses on their own 1 ohm load put a breakpoint every 50 ns (the
  deck's ``.param fine``) and ngspice's step stays near 12 ns. In lv_yield the windows lie at
  0.70 to 0.90 V and 1.03 to 1.11 V up and 1.08 to 1.00 V and 0.84 to 0.72 V down; in the other
  decks 8 us after each supply or EN edge and 20 to 100 us after each start, where a timer ends.
  In two trials of such windows (the first a little narrower), lv_yield ran through at the first
  try in 18 of 24 slow samples at about 120 s each.
- Retries: a run that stops is run again from the start with the largest step and the fine
  spacing both scaled by 0.7, 0.5, 0.35, 0.25, 0.18 and 0.125, so that the retry meets a new step
  sequence inside the windows as well. The trim search runs a falling-only deck
  (benches/threshold_fall.sp, every sweep started released at 1.32 V), which also serves trimmed,
  untrimmed and trim_sweep; its thresholds agree with the full deck's within 0.02 mV (tt code 16,
  1.05372 against 1.05374 V).

Not reached: a first-try run for every deck and sample. The stop is chaotic: which sample stops
changes with any change of the step sequence, and no setting we tried removes it. The reruns stay
as the last resort and the README counts them.

Measured, ``signoff run signoff/assurebor.toml`` on this machine, before at 143ec8e and after at
b8d7019 (2026-12-23), minutes by the span of each bench's run folders (one thread a run):
lv_yield 253.1 and 85.8, power_cycle 38.7 and 12.1, supervisor 14.9 and 6.6, holder_ramp 14.8
and 6.5, model 9.6 and 9.7, trimmed 8.4 and 7.6, dip 5.6 and 5.8, trim_sweep 5.5 and 4.0,
untrimmed 4.3 and 4.1, the rest 7.2 and 7.1. User CPU of the whole command: 20478 s and 8987 s.
Reruns: 96 and 5. holder_ramp at 0.1 us stopped at tt and slow on the shorter ramp and runs at
0.07 us (tt, slow and fast ran through by hand, switching points within 0.01 mV of the old
deck's). The lowest lv_release moved from 1.0497 to 1.0503 V with the steeper 1 ms ramp; the fast
detection delay moved from 0.963 to 1.073 us, and the new deck repeats 1.067 to 1.074 us with a
0.05 us largest step, a 20 ns fine spacing or the old dip times, so we take the old figure as the
coarser step's.

CI time, second round: one simulator per search, windows on each sample
-----------------------------------------------------------------------

Seen: the clean-clone CI run at fd286f6 took 10279 s user (171.3 CPU-minutes) against our budget
of 150, and lv_yield alone 85.8 of the 150 minutes of the sign-off run at b8d7019. Each of its 30
samples repeated the corner's trim search (five or six threshold runs of 6 to 7 s, about 30 s
together at slow, nominal models, the same code 7 every time) and spent 30000 of its 36000 time
points in fixed fine windows 367 us long, which had to hold every sample's events.

What we measured first (ngspice in pipe mode, slow nominal models, 27 C, one thread): starting
ngspice and reading the models costs about 1.3 s; every ``dc`` command costs about 1.2 to 1.5 s
for its first point (ngspice solves it from scratch with gmin stepping), the further points 4 to
20 ms each. A threshold run of three sweeps is thus mostly its three first points.

Changes, in the order we made them:

- The search runs in one ngspice (scripts/trim.py, ``Session``): the pin resistors are altered for
  each code; a bisection step is one sweep from 1.32 V to 1.050 V that asks whether RESET_N is
  still released; only the two codes beside the target get the deck's three-stage sweeps. At slow
  the search took 30.5 s with five runs and takes 17.4 s, with the same code 7 and the same
  thresholds (1.047423 and 1.055723 V); at tt the hysteresis bench repeats 1.05374 / 1.08875 V and
  35.014 mV. A version that decided between the two neighbours on the deck's 0.5 mV stage saved
  only 1 s a code (the fine stage is mostly its one first point) and cost two more runs where the
  neighbours lie almost equally far from the target; we did not keep it.
- trim_sweep's 32 codes run in the same way in one ngspice (230 s at tt, the same range and
  step, 0.92877 / 1.17088 V and 7.852 mV).
- holder_timer: every event 100 us after the one before, 750 us in place of 1.2 ms at 14 ns
  (135 to 84 s at slow, 126 to 71 s at fast; every figure within 0.01 %).
- lv_yield: a DC deck on the sample's own models (benches/lv_events.sp, 5 mV steps, about 6 s)
  gives HOLD_N's DC point hold_v and RESET_N's edges rise_v and fall_v; trim.py sets them into the
  transient deck (``--events``), whose windows sit on them. Trials on the 30 slow samples at code
  7 (one run each, seven or eight at once on this machine, CPU of the whole sample without the
  search):

  - the fixed windows (367 us): 3 samples rerun once (12, 21, 26), about 180 s each;
  - windows on the timer's end (+35 to +85 mV from hold_v), RESET_N's edges (+-15 mV) and
    HOLD_N's fall (+10 to -20 mV): 11 of 22 samples rerun. The four stops we looked at lay on the
    way up at 2 to 6 mV above hold_v (sample 1: 0.771 V against hold_v 0.7675 V; 2: 0.764 and
    0.7625; 5: 0.758 and 0.7525; 6: 0.809 and 0.8075), where the holder's timer starts;
  - the same with a window at the timer's start (-10 to +15 mV), 129 us in all: 3 samples rerun
    (1 twice, 12, 29), 116 s a sample;
  - the windows narrowed to the transient's spread about the DC levels (-6 to +14 mV at the
    timer's start, +45 to +75 at its end, -8 to +12 about rise_v, +6 to -14 about fall_v, +5 to
    -15 about hold_v on the way down; 92 us in all): 5 samples rerun once (3, 8, 15, 23, 26),
    72 s a sample. We keep these: the reruns cost less than the wider windows' points.

  Which sample stops still changes with any change of the step sequence: the same deck with the
  levels rounded to four decimals instead of six digits ran samples 1 and 12 through at the first try.
  The release itself repeats to about 2 mV between such runs of one sample (sample 17: 1.0912 V
  with the fixed windows, 1.0933 V with placed ones; 25 of 30 samples within 0.03 mV); the
  lowest sample, 29, gives 1.0503 V in every trial.

Measured, ``signoff run signoff/assurebor.toml`` on this 8-core machine (2026-12-23), at b8d7019
before (8987 s user) and at 8b48f5b after (6146 s user, 102.4 CPU-minutes, 14.6 min wall),
minutes by the span of each bench's run folders: lv_yield 85.8 and 48.7, power_cycle 12.1 and
10.3, model 9.7 and 6.6, holder_ramp 6.5 and 6.1, supervisor 6.6 and 5.9, trimmed 7.6 and 4.8,
dip 5.8 and 4.7, untrimmed 4.1 and 4.3, trim_sweep 4.0 and 4.2, holder_timer 2.1 after (in the
rest before), the rest 7.1 and 2.9. Reruns 5 and 7 (lv_yield samples 3, 8, 15, 23 and 26,
power_cycle at slow, dip at tt). Every figure of the results table repeated: thresholds to
0.01 mV, lv_release's lowest 1.0503 V, detection delays 1.4717 / 2.0755 / 1.0729 us, model
agreement 0.01 / 0.12 / 0.03 mV.

CI time, third round: the main transients with the retention channel running
-----------------------------------------------------------------------------

Seen: with both channels in one top cell (about 480 MOS in place of 312) the main channel's
transients run with RET_EN high and VRET at the corner's vret, and cost far more, mostly in reruns
after the restart fault. ``signoff sim signoff/assurebor.toml BENCH --corner C`` at fdf4952
(2026-12-24, this machine shared with other runs), user CPU of the whole command:

- power_cycle tt: 1741 s, stopped at a largest step of 0.2 us (1030.6 us), 0.7, 0.5 and 0.35 of
  it (51.2 us both), through at 0.25, 0 errors. Slow stopped at 1, 0.7 (85.0 us) and 0.5
  (680.06 us), fast at 1 (881.4 us), 0.7 and 0.5 (320.4 us); we ended both in their fourth try
  after 1250 s each. Before the retention channel the three corners took 29 min together.
- dip tt: 375 s, through at 0.5 after two stops, delay 1.4871 us.
- supervisor tt: 2094 s, 0 errors; ramp_1ms_up stopped once, enable five times (the last at
  201.5 us, RESET_N's fall on the 3 mV/us ramp to 0.9 V, which had no window) and ran through at
  0.18 of the step.
- lv_yield slow samples 1 and 2: 339.5 s, both through at the first try; 41 s of each sample is
  the corner's trim search and 12 s lv_events.

Changes:

- lv_yield ramps at the 1 ms ramp's 1.2 mV/us only where something switches (0.55 V to 90 mV over
  hold_v on the way up, 23 mV past the latest timer end seen; rise_v -25 to +20 mV; 20 mV either
  side of fall_v and of hold_v on the way down) and at 10 mV/us between, where RESET_N is held or
  released and nothing switches. The judge still sees every supply level from 0.6 V to the
  falling threshold both ways. The run ends at 542.7 us in place of 1024 us.
- lv_yield's windows now add 4 mV either side of the spreads seen on 30 slow samples (70 us of
  windows in place of 92 us); the timer's start keeps its -6 to +14 mV, where runs stopped.
- power_cycle starts at a quarter of the step (0.05 us, windows every 12.5 ns), the scale at
  which every corner ran through; the retries scale down from there.
- The supervisor's enable deck gets a window from 190 to 210 us (1.08 to 1.02 V) at RESET_N's
  fall on the way to 0.9 V.

Measured after (same command, with the decks of a3bad6c and 0b23a93):

- lv_yield, first try of slow sample 1: 13172 time points and 116 s with the old deck, 8982 and
  88 s with both changes; the ramps alone gave 10771 points and 91 s (sample 2, levels rounded to
  four decimals, by hand). release_v 1.07701 / 1.07657 V (samples 1 / 2) before, 1.07702 /
  1.07659 V after; hold_ratio 0 in all. Sample 2 stopped three times with both new decks (at
  hold_v - 1.3 mV on the way down, inside its window, at the first try) and ran through at 0.35;
  samples 1 and 2 took 456.8 s together.
- power_cycle: tt 1014 s, slow 1108 s and fast 1047 s, each through at the first try, 0 errors.
- supervisor tt: 790 s, 0 errors; enable through at the first try, ramp_1ms_up stopped once as
  before.
- lv_yield, three further slow samples (``--seed 11``): 435.6 s together; samples 1 and 3
  stopped once each and ran through at 0.7, sample 2 at the first try; release_v 1.05969 to
  1.07484 V, hold_ratio 0. Over the five samples with the new decks, 5 reruns; whether the rerun
  rate differs from the old deck's needs a 30-sample run of both.

Not kept: starting dip, power_cycle (split into five decks) and two supervisor decks at the
operating point at the supply, which would skip the power-up and its 80 us timer window. The
operating point with RET_EN high failed at tt and slow (gmin and source stepping; the transient
fallback left RESET_N low at tt, which the decks' own check caught), also with a 1e12 ohm node
shunt and node sets on the holder and both output stages. With RET_EN low, the shunt and the
holder's node set it converged at tt and slow, but RET_EN's rise then stopped the run at tt
(2.03 us, at 1 and 0.35 of the step), and a 5 us RET_EN ramp stopped at slow (5.22 us).

Retention divider (bor_divider_ret)
-----------------------------------

Ladder: 1.250 Mohm of rppd at w = 0.5 um from VRET to the foot (8 top units of 126.7 um, 31 tap
segments of 10.68 to 6.99 um, 10 bottom units of 107.90 um, RH of 87.39 um), 0.72 uA at 0.9 V and tt.
Tap tree: five levels of 0.5u/0.5u sg13_lv_nmos, gates from NOR gates on VDD (RTRIMk and RET_EN,
its complement and RET_EN), so no p+ region touches a ladder node and RET_EN low opens every
switch. Foot: two 2u/0.13u NMOS stacked on RET_EN. Lengths from scripts/tune_divider_ret.py on
the ret_divider_dc table (two passes), with VREF 0.4146 V (tt, 1.2 V) and 0.6 mV comparator
offset, for falling thresholds 0.70661 + 5.38 mV x code on VRET and 27 mV of hysteresis at code 16.

Figures, ``signoff sim signoff/assurebor.toml ret_divider_dc`` and ``ret_backpower`` at each
corner (schematic of the divider, drawn bias and reference), 2026-12-23, offset left out:

- tt: 0.70559 to 0.87210 V, steps 5.369 to 5.375 mV, code 15 0.78617 V, code 16 0.79154 V;
  with the 0.6 mV offset 1.0 to 1.3 mV higher.
- hysteresis 18.4 to 36.4 mV (tt), 19.5 to 38.5 (slow), 17.2 to 34.0 (fast); line 15 to 40 mV.
- VRET current at 0.9 V: 0.720 / 0.661 / 0.782 uA (tt / slow / fast) with RET_EN high;
  0.02 / 0.14 / 3.35 nA with RET_EN low.
- VDD off through 100 kohm, VRET at 0.99 V: 0.2 / 3.5 nA from VRET and 7.6 / 1.2 uV on VDD
  (slow / fast), pins at 0 V or on VDD's node alike.
- VRET at 0 V under a running core: 0.35 nA at most with RET_EN low; 26.7 nA at fast with
  RET_EN high (open, below).

Single foot leaks (first choice). Seen: a single 4u/0.13u foot (as in bor_divider) draws 32 nA
from VRET at ff, 125 C with RET_EN low; 4u at L = 0.5 or 1 um leaks 170 to 200 nA, because the
minimum length has the highest threshold here. Fix: two 2u/0.13u in series, 3.3 nA at ff, 125 C
and 0.8 kohm at ss, -40 C, 0.06 % of the ladder.

Gate tunnelling into an unpowered VRET. Seen: with VRET at 0 V and VDD up, the first tree (1u/1u
switches, gates from plain inverters) drove 88 nA into VRET at ff, 125 C. Cause: gate current of
the 31 switches that are on, about 6 nA per square micron at 1.32 V, into the ladder. Fix: the
switches shrunk to 0.5u/0.5u (0.24 V of overdrive at ss, -40 C, 1.08 V, tap at 0.42 V) and gated
by RET_EN, and MH shrunk to 1u/0.13u: 0.35 nA with RET_EN low. Open: with RET_EN high the 31 on
switches still give 26.7 nA at fast; the decoded select of the next section closes it.

Solver noise. With vntol 1e-9 and abstol 1e-15 the DC sweeps print about 1700 rppd "vmax"
warnings from Newton's iterates (results unchanged to 1e-7); the benches use vntol 1e-7 and
abstol 1e-13 (0.2 ppm of the tap ratio). About 1400 still appear in the signoff run (fewer in a
bare ngspice run of the same deck); the figures do not move.

Model: retention channel
------------------------

Retention level held from time zero (model testbench). The first cut of the retention comparator
read VRET through ``always @(VRET or VSS)``. A testbench whose VRET starts at 0.9 V by its
declaration makes no event at time zero, so the model saw 0 V until VRET first moved, and RET_N
stayed low above its rising threshold (12927 failed checks in ``make model-test``). Fix: VRET - VSS
is a continuous assignment. VDD keeps its event form, because every bench ramps it from 0 V.

Check of the retention model against the chain (scratch, tt, schematic, nominal models at 27 C,
VDD = 1.2 V, code 16, retention divider from its branch's netlist): the model's VRET sweep falls at
0.79177 V (table equation 0.79178 V), a DC sweep of bias, reference, comparator, retention divider
and output stage at 0.1 mV steps at 0.79145 V, +0.32 mV. Of this, +0.18 mV is VREF taken by its
slope at 1.05 V to 1.2 V (0.41470 V against 0.41460 V simulated, times 1.91). The same decks on the
mismatch sections (seed 1) differ by +3.6 mV, because each block deck draws its own mismatch; the
corner header that sign-off gives the bench holds the nominal sections (seen in the model
bench's run folder at tt), so the bench compares like with like.


Enable clamps and the retention bias output
-------------------------------------------

**Slow return after a short EN pulse.** After EN was low for 1, 3 or 10 us at 1.2 V, a settled
loop came back within 2 % only 21.2, 16.9 and 2.0 us after EN rose (tt, schematic). Cause: with vp clamped to VDD nothing discharged vg (0.45, 0.30 and
0.19 V at the end of the pulse) or vn, and the injector, which senses vg, stayed off while the loop
crept up from a state neither off nor running. Fix: NMOS switches on enb pull vg (MC2) and vn
(MC3, MC4, MC5) to VSS while EN is low, so every start begins in the zero-current state that the
injector detects. Minimum-length NMOS leak least here (0.15u/0.13u: 1.75 nA at ff, 125 C, 0.8 V
across; 0.15u/0.5u: 16.5 nA). A leak on vn lowers the loop current almost one for one, so the vn
clamp is three in series: the loop moves by -0.92 nA with one device, -0.46 with two, -0.31 with
three; the vg clamp moves it by +0.14 nA. The Makefile's bor_bias_bare drops MC1 to MC5 with MS3;
offleak at fast: 0.256 nA (schematic), 0.276 nA with the bias extracted (signoff sim
signoff/assurebor.toml offleak --corner fast), against our 1 nA.

**Start-up bench.** benches/startup.sp now starts five copies at the same edge (25 us): EN rising
from zero, a 1 us supply ramp, and EN pulses low of 1, 3 and 10 us from a loop forced and settled
at the start of the run. Each settle time runs from EN's rising edge (the ramp's end) to the last
crossing of 2 % of the forced copy's current; a start outside the band at the end of the 50 us run,
or a pulse that leaves an unsettled loop, prints no figure. ``signoff sim signoff/assurebor.toml
startup --corner X``, bias extracted, in us:

====== ===== ===== ===== ===== ====== ======= ========= ======
corner EN    ramp  1 us  3 us  10 us  worst   timer_us  margin
====== ===== ===== ===== ===== ====== ======= ========= ======
tt     11.16 10.58 11.18 11.18 11.18  11.18   49.11     37.9
slow   12.27 11.68 12.28 12.29 12.30  12.30   84.31     72.0
fast   8.92  2.01  8.91  8.92  8.92   8.92    35.33     26.4
====== ===== ===== ===== ===== ====== ======= ========= ======

timer_us is the holder timer at each corner (``signoff sim signoff/assurebor.toml holder_timer
--corner X``); the margin is the timer less the worst start. Without the clamps the same deck
gives 19.7 us for the 1 us pulse at tt (schematic), so it catches the fault. The EN start at tt
moved from 9.34 to 11.18 us: the clamps add 0.3 us (schematic, 7.79 to 8.06) and the two IB_RET
units' gates on vp 1.2 us (schematic, 9.29 with them, 8.08 without).

**IB_RET.** Two more 2u/12u units in the mirror row (M8A, M8B, one at each end) feed a PMOS switch
MR1 gated by RET_EN through its own inverter (MI3, MI4). PMOS leak least at long L (0.15u/0.13u:
2.3 nA, 0.15u/2u: 0.11 nA at ff, 125 C, 1 V across), so MR1 is 0.3u/2u. ``signoff sim
signoff/assurebor.toml ib_ret --corner X``, bias extracted, into a diode-connected 5u/4u NMOS:
252.5 / 207.0 / 294.1 nA on and 0.0006 / 0.00003 / 0.223 nA off (tt / slow / fast). Rows:
ib_ret_on 190 to 318 nA (the schematic's corner values, about 8 % each way) and ib_ret_off at most
1.0 nA at fast. The top held RET_EN low and tied IB_RET to VSS until the retention channel was
wired; at tt the trimmed threshold stays at code 16, 1.0505 / 1.0536 / 1.0488 V at -40 / 27 /
125 C (1.0506 / 1.0537 / 1.0491 V before; ``signoff sim signoff/assurebor.toml trimmed --corner
tt``).

**Layout.** ``signoff run signoff/bor_bias.toml``: SIGNOFF PASS, 12425 um2 and 831 fF of wiring
(9453 um2 and 712 fF before); the loop current 253.1 / 207.8 / 294.4 nA (tt / slow / fast).


Retention channel on the whole supervisor
-----------------------------------------

The top cell gains the second channel: an sg13g2_and2_1 makes EN_RET from EN and RET_EN, which
gates the bias's IB_RET switch, the retention divider's foot, the second comparator and the second
bor_output; the second output's HOLD_N input is RESET_N and its HYS output (HYS_RET) drives the
retention divider's hysteresis switch. The main benches tie RET_EN and RTRIM low and hold VRET at
the corner's vret. The wiring estimate on VREF went from 10 to 20 fF for the second comparator's
input.

**First point of a DC sweep at 1.32 V.** With the retention decks built like the main threshold
decks (first point at VDD = 1.32 V, solved from nothing), the operating point failed at some codes
(tt: codes 1 and 8 one time, code 16 another; slow, -40 C: three codes of eleven), ending in
"Transient op failed" with "trouble with node trim2". Which codes failed moved with every change
we tried (node sets on VREF and the bias nodes, node shunt 1e9 to 1e12, pivrel, itl1, gminsteps,
klu), also with the retention channel disabled, so we found no single cause; `op` at the same
point converged where `dc` did not. Two faults of our own made it worse and are mended: the
supply's B source divided by a source (a NaN under source stepping) and held a constant 1.32 V that
source stepping could not scale. Fix: scripts/trim.py drives the retention sweeps itself
(Session.ret_threshold) and runs a sweep whose first point fails again with the node shunt at
1.1e12 and 0.9e12 ohm (about 0.004 mV on a threshold), and last with the supply raised from 0 V in
DC continuation, which always converged but costs 4 s at tt and over 30 s at slow, -40 C per
sweep; raising the supply from 0 V on every sweep made one retention threshold cost 62 s at tt
and 3.5 min at slow.

**The main channel's state across the retention flip.** At VDD = 1.08 V the trimmed main channel
sits inside its own hysteresis band at tt (falling 1.054 V, rising about 1.088 V at 27 C). In the
DC sweeps of VRET, RESET_N fell at the very step where RET_N flipped (tt, 27 C and -40 C, with
0.05 mV steps; VTAP moved by the hysteresis step, 13.4 mV), and raising itl2 to 100, 200 or 400
did not keep it. A real supervisor holds its state there; the transient bench ret_crosstalk,
VDD 5 mV above the main edge while VRET toggles, shows no RESET_N edge. Fix: the retention
threshold rows run with TRIM six codes (about 47 mV) under the trimmed code, so 1.08 V lies above
the main rising threshold at every corner; the retention path shares no device with the main
divider.

**Sign sweep.** The programming search's question (is RET_N still released at 0.790 V?) at slow
answered "no" for a code whose measured threshold was 0.78615 V: a 10 mV step that lands close to
the edge flipped RET_N 4 mV early. The sign sweep now slows to 0.5 mV steps over its last 12 mV.

**Path dependence.** The same code's falling threshold differs with the sweep's start: code 16 at
tt, 27 C, 1.2 V gave 0.79140 V when every sweep raised the supply from 0 V and 0.79255 V when the
first point was solved at 1.32 V (codes 15: 0.78600 and 0.78715 V). The 1.15 mV offset is the
same for both codes, so some node that DC leaves undetermined (a floating node of the tap trees
or the holder's timer) settles differently; we have not found which. It is far inside the rows'
20 mV, but it bounds what the model row can show to about 1 mV.

**Cost.** ret_function at tt (three decks from power-up, 250, 260 and 400 us, two reruns of one
deck) took 646 s of CPU; the programming search about 1 min at tt and 3 min at slow; one
retention threshold with all five sweeps from 0 V 62 s at tt and 3.5 min at slow, -40 C. The
whole-supervisor retention benches therefore run outside CI (make retention).

**The main decks with the retention channel in the top.** A trial of CI with the retention channel
in top/assurebor.spice (disabled, RET_EN low) failed on DC decks of the main channel: the first
points of trimmed at tt, -40 C, of trim_sweep at tt and slow and of lv_events for slow samples 3
and 17 did not converge ("trouble with node en"), and the tt sweep found equal thresholds at codes
10 and 11. The failed trimmed deck at tt, -40 C converged with the retention instances removed
(1.05047 V) and failed again with a 1 Gohm load on VTAP_RET, so the floating input of the
disabled comparator is not the whole story. The model's comparator deck failed likewise at slow
from bor_bias alone; the inner nodes of the series vn clamp touch only off devices there, and a
1e12 ohm node shunt (as in the threshold decks) mended it, and bor_bias's IB_RET now goes to VSS in
the block decks. Until the DC decks converge with both channels, the retention channel's top
level is top/assurebor_ret.spice (subckt assurebor_ret, the macro's full port list), used by iq
(so the locked quiescent row is measured on the whole IP with RET_EN low) and by the retention
benches; the main channel's benches keep top/assurebor.spice, with bor_bias's RET_EN and IB_RET at
VSS. This stays open in signoff/pending.

**lv_events after the enable clamps.** The first CI run with the new bor_bias stopped lv_events for
slow samples 2 and 28: its falling sweep's first point, solved at 1.32 V from nothing, did not
converge ("trouble with node en"). The deck now runs one sweep from 0.6 V up to 1.32 V and back to
0.92 V in 5 mV steps, so the state at 1.32 V comes by continuation: samples 2, 28, 1 and 15 give
their levels (1 and 15 exactly as before), and a sample's deck takes about 4 s instead of 65 s.


Steered IB_RET (review finding R34)
-----------------------------------

**VREF kick at a RET_EN edge.** With the series switch MR1 alone, the IB_RET units M8A and M8B
had no drain voltage while RET_EN was low, and at each edge their channel charge moved onto vp,
the gate of every mirror output. benches/bor_bias/ret_en_kick.sp (bias and reference leg at the
corner's rail, IB_RET into a diode-connected 5u/4u NMOS, RET_EN edges of 100 ns both ways) prints
VREF's largest excursion after each edge; our line is 1.0 mV. Before the fix, rising / falling:
7.60 / 7.27 mV at tt, 5.95 / 5.68 mV at slow, 9.93 / 9.51 mV at fast (schematic), 6.32 / 4.90 mV
at tt with the bias extracted. Slowing MR1's gate does not cure it: an ideal 10 us ramp on the
gate still left 4.7 mV at tt and a 40 us ramp 2.1 mV (schematic), since the loop needs longer
than that to return the charge.

Fix: the units' current is steered, never stopped. MR2, sized as MR1 (0.3u/2u), passes it to a
diode-connected 5u/4u NMOS MRD (the same load as the comparator's input diode) while RET_EN is
low, and MR1 passes it to the pin while RET_EN is high, so ir sits near the same voltage in both
states. The switch gates come from two cross-coupled NOR gates (MG1 to MG8, 0.5u/0.5u): a gate
rises only once the other is low, so on either edge both switches are briefly on and the branch
is never open. Driving MR1 from retb and MR2 from RET_EN directly leaves a short gap with both
off on the rising edge, 0.14 mV at tt and 0.23 mV at slow (schematic).

``signoff sim signoff/assurebor.toml ret_en_kick --corner X``, rising / falling edge, in mV:

====== ============= =============
corner schematic     bias extracted
====== ============= =============
tt     0.060 / 0.017 0.094 / 0.095
slow   0.061 / 0.022 0.117 / 0.120
fast   0.040 / 0.006 0.073 / 0.071
====== ============= =============

**Layout of the switch drive.** With the new trunks drawn at the top of each channel, the
extracted bench gave 4.81 mV at tt: gd's trunk ran beside vp's for about 110 um (12 fF). With gd
moved, 0.49 / 1.06 mV remained. VREF's node reacts to a few hundredths of a femtofarad from a full
swing, and the drive's link columns crossed the IB_REF trunk; enb, kicked by gd and rd, ran
beside IB_REF (7 fF). The drive trunks now sit between rd and EN at the top of channel N, ir at
the top of channel P, and the drive's link columns right of the port column, so none crosses
IB_REF.

**Other figures** (bias extracted unless noted): ib_ret 252.5 / 207.0 / 294.2 nA on and
0.00019 / 0.00002 / 0.042 nA off (tt / slow / fast; 0.223 nA off at fast before, since MR1 now
sees ir near 0.6 V instead of the full supply); startup 10.99 / 12.12 / 8.77 us; offleak at fast
0.283 nA; vref_supply at tt 0.0080 V/V; ``signoff run signoff/bor_bias.toml`` SIGNOFF PASS,
14931 um2 (12425 um2 before), loop current 253.2 / 207.8 / 294.6 nA.

**Cost.** MRD draws the branch's current whenever the bias runs with RET_EN low: iq at tt gives
4.002 uA with RET_EN low (3.748 uA before), under the 8 uA limit and 1.9 nA over our 4 uA
stretch line; 4.750 uA with RET_EN high, unchanged.

**Inner nodes of the vn clamp.** cn and co touch only off devices while EN is high. Every tie to a
defined node that we found shortens the stack: an NMOS on EN from cn to VSS raised offleak at
fast from 0.256 to 0.868 nA (schematic), against our 1 nA. They stay as they are, and the DC
decks keep their node shunt.

Disabled retention channel: clamps and tap select
--------------------------------------------------

**Floating nodes of the disabled channel (R35).** Seen (review, whole supervisor at tt and fast):
with EN_RET low the tap tree, VTAP_RET and the second comparator's tail, ft, f6 and d1 float, and
RET_N was released for 2.1 us (tt, VTAP_RET bootstrapped to 1.74 V) and 0.76 us (fast, 125 C,
from power-up) when RET_EN rose with VRET under its threshold. Fix, comparator: with EN low d1 to
VDD (MC1, 0.3u/0.5u PMOS, the twin of MCD on d2), f6 to VSS (MC6) and ft joined to the tail (MCT),
so the input pair works as two followers into off devices and sets the tail. We did not take ft
or the tail to VSS. A tail at VSS lets M1 conduct from VDD with VREF live; ft at VSS removes the
stack under MT. Disabled comparator alone, VREF 0.414 V, VTAP 0 V (scratch, schematic), VDD
current: as before 0.13 nA at tt and 19.7 nA at ff, 125 C; with ft to VSS 1.58 and 113 nA; with
ft joined to the tail 0.15 and 21.6 nA (tail at 0.53 V). Fix, divider: VTAP to VSS through two
stacked 0.3u/0.13u NMOS on enb (MCV1, MCV2), so a disabled tap reads under the threshold and
approaches its level from below when RET_EN rises. The select's inner nodes are not clamped:
with the foot open the ladder rests at VRET, and a clamp to VSS would draw VRET current through
every off switch; they touch no gate.

**Tap clamp against the last switches.** Seen: with the clamp and the five-level tree,
ret_divider_off at fast rose from 3.35 to 14.85 nA (line 10 nA). Cause: the two last switches
(0.5u/0.5u) hold VRET's full 0.99 V from their inner node to the clamped VTAP, 22.7 nA each at
ff, 125 C (scratch); a stack of two leaks 7.4 nA. Fix: the last stage is two 0.5u/0.13u in
series, 0.74 nA at 0.99 V (minimum length has the highest threshold here): 4.24 nA at fast.

**Gate tunnelling into an unpowered VRET, closed.** Gate current and on-resistance of single
switches (scratch: gate current at ff, 125 C, 1.32 V on the gate, channel at 0 V; resistance at
ss, -40 C, gate 1.03 V, tap 0.45 V; threshold at VSB 0.42 V and 100 nA W/L):

=============  ===============  ===========  ==========  ======================
switch         gate current     31 on        resistance  overdrive, 1.08 V
=============  ===============  ===========  ==========  ======================
0.5u/0.5u      1.70 nA          52.7 nA      21 kohm     0.235 V
0.3u/0.3u      0.58 nA          17.8 nA      42 kohm     0.184 V
0.15u/0.3u     0.30 nA          9.4 nA       76 kohm     0.187 V
0.2u/0.2u      0.16 nA          5.1 nA       107 kohm    0.127 V
0.15u/0.18u    0.07 nA          2.3 nA       150 kohm    0.116 V
0.5u/0.13u     0.15 nA          4.5 nA       171 kohm    0.06 V
=============  ===============  ===========  ==========  ======================

Gate current follows the channel charge, so with 31 switches on no size keeps both 3 nA (about
half of it reaches VRET) and 0.15 V of overdrive. Fix: a decoded select. RTRIM2..0 drive eight
NOR4 lines (with enb), each the gate of four 0.3u/0.3u switches, one per group of eight taps;
RTRIM3 picks one of two group nodes in each half (0.3u/0.3u), RTRIM4 one half (the stacked
0.5u/0.13u pair). 4 + 2 + 1 switches are on instead of 31; the decoder adds 64 devices and removes
24. The stacked minimum-length pair in the last stage has 0.06 V of overdrive at ss, -40 C,
1.08 V, under the 0.15 V we aimed at; scratch at ss, -40 C, VDD 1.04 V, VRET 0.9 to 0.70 V in
100 ns with the 16u/8u load: VTAP crosses code 16's level 0.594 us after the dip starts, 0.517 us
with the five-level tree.

Figures, ``signoff sim signoff/assurebor.toml BENCH --corner C`` (divider and output schematic,
bias, reference and comparator extracted), 2026-12-24 on branch clamps:

- ret_divider_backpower, VRET at 0 V under a running core, RET_EN high: 0.175 / 0.020 / 2.04 nA
  (tt / slow / fast; 26.7 nA before); RET_EN low 0.030 / 0.003 / 0.337 nA. VDD off, VRET at
  0.99 V: 0.02 / 0.21 / 3.6 nA from VRET, VDD lifted 0.03 / 1.1 / 0.2 uV.
- ret_divider_dc at tt: 0.70557 to 0.87213 V, steps up to 5.377 mV, code 15 0.78618 V, code 16
  0.79154 V (0.79141 V before: the ladder is unchanged, so the tap tuning was not rerun);
  hysteresis 18.4 to 36.4 / 19.5 to 38.5 / 17.3 to 34.3 mV; VRET 0.720 uA on, RET_EN low
  0.019 / 0.0005 / 4.24 nA.
- Tap drift as a threshold (ret_divider_dc): fast +1.12 mV at code 0 and +0.33 mV at code 31
  (+0.62 / -0.58 mV before), slow -0.11 / +0.22 mV; inside the budget's 1.5 mV. The clamp gives
  0.16 mV of it; changing the select's sizes or removing its off switches (scratch) moved code 0
  by under 0.06 mV, and we have not found the rest.
- ret_enable_block (new): RET_EN rising at 40 us, HOLD_N high, code 16. RET_N's peak over VDD
  with VRET 10 mV under this corner's falling threshold (0.78146 / 0.8267 / 0.74112 V):
  4.6e-7 / 1.6e-6 / 1.5e-5; at 0.70 V: 4.5e-7 / 6.1e-7 / 1.5e-5 (line 0.1). VTAP peaks 17 mV
  under VREF at tt. With VRET at the corner's rail RET_N rises 0.91 / 1.66 / 0.52 us after
  RET_EN (at slow 0.855 V is only just over code 16's rising threshold). The clamps hold RET_N
  low alone; the output needed no delayed enable.

**Comparator figures with the clamps** (drawn, extracted): offset 0.608 / 0.545 / 0.709 mV
(signoff run signoff/bor_comparator.toml, SIGNOFF PASS); bor_comparator_step delay_fall 0.219 /
0.226 / 0.232 us, small fall 0.760 / 0.780 / 0.714 us, EN-low current 0.20 / 0.06 / 20.1 nA;
bor_comparator_ramp at tt offset 0.607 mV, no chatter; bor_comparator_supply valid_v 0.579 /
0.794 / 0.535 V. The slow figure was 0.784 V in the section on the comparator's valid supply; the
same extracted netlist with MC1, MC6 and MCT taken out gives 0.794 V as well, so the 10 mV come
from elsewhere (the bias has changed since), not from the clamps.

**Planted fault.** ret_tree_transmission_gate.patch now puts the PMOS beside the first switch of
the select (t0 to p0). At 0.3u/0.3u it lifted VDD 51.9 mV at fast (line 50 mV), too close; at
1u/0.3u 57.9 mV at fast and 36.7 mV at tt (ret_backpower), so the fault is caught at fast.

**The top's operating point with RET_EN low.** Scratch .op of top/assurebor_ret (EN high, RET_EN
low, code 16, VRET 0.9 V, schematic divider and output, extracted bias, reference and comparator,
-40 C): at tt it converges by gmin stepping with VTAP_RET at 0 V and the second tail at 0.48 V;
with the earlier divider and without the three comparator clamps VTAP_RET rests at 0.82 V, above
its threshold. At ss it still needs ngspice's transient fallback, so the clamps alone do not
settle ret_in_main_top; it stays open.

One top cell with both channels
-------------------------------

top/assurebor.spice now holds both channels (the README's full port list) and every bench
instantiates it: the main transients (supervisor, power_cycle, dip, lv_yield) with RET_EN high,
VRET at the corner's vret through 10 ohm and RTRIM 16; iq and the main DC decks (threshold,
threshold_fall, lv_events, the trim search) with RET_EN low. The retention rows run in
signoff/assurebor.toml; benches/retention/retention.toml and ``make retention`` are gone.

**Main DC decks with the disabled channel.** Seen: ``signoff sim ... trim_sweep --corner slow``
stopped at code 4's first point (1.32 V): gmin and source stepping failed, then the transient
fallback ("trouble with node en"); at tt codes 10 and 11 gave the same 1.0146 V. The same deck at
slow, code 4, converged in 5 s with 1 Gohm from the disabled second comparator's tail to VSS and
with nothing else (its ft, f6 and VTAP_RET loads not needed), so the floating node is that tail
(bor_comparator, the retention instance). On branch clamps (MCT joins ft to the tail, the input
pair sets it as two followers into off devices) trim_sweep at slow still stopped, at code 13's
first point; 1 Gohm on the tail again made it converge in 5 s. Open: the tail needs a DC path in
bor_comparator. In the benches we added a node set on the main output stage's released state
(vc, sb, HYS, RESET_N), beside the holder's: it let code 4 converge, not code 13.

**Main latch at the retention flip.** Seen: the retention sweeps at VDD = 1.05868 V (tt, 27 C,
main falling threshold 1.05368 V plus 5 mV): where RET_N flips (VRET 0.78607 to 0.78602 V),
Newton failed, ngspice solved the point again from nothing and landed with RESET_N low, in each
of the four ways tried (node shunt 1e12, 1.1e12, 0.9e12 ohm and the rise from 0 V). At -40 C the
same sweeps kept RESET_N. Cause: at that supply the main channel is bistable (inside its
hysteresis band), and a point solved from nothing does not know the history. Fix: below 1.2 V,
from the start of the VRET leg, the script ties the main output's HYS to 0 V, its released level,
through a 1 ohm switch and requires the tie's current under 10 nA at every point, so the
released state is a solution of the free circuit; the tie only keeps the fallback from the other
one. A first version tied HYS from the sweep's first point at every supply: the sweeps at
1.32 V and -40 C then failed to converge in every way tried. Sweeps that needed the transient
fallback, or lost RESET_N anyway, are run again the next way.

**Cost of the retention rows.** Programming (main search and RTRIM search in one ngspice) took
about 4 min of CPU at tt; ret_threshold's six thresholds several minutes more; ret_function, one
590 us transient from power-up, about 5 min at tt, and it stopped twice on the restart fault
(186.6 us at RET_N's flip after the 1 us VRET ramp, 541.6 us in the toggles).

**First tt runs on the one top** (``signoff sim signoff/assurebor.toml BENCH --corner tt``,
branches bias and clamps merged; divider, holder and output schematic, bias, reference and
comparator extracted; main code 16, RTRIM 15). ret_threshold: falling 0.7837 / 0.7860 / 0.7830 V
at the low supply (1.0556 / 1.0587 / 1.0538 V) and 0.7861 / 0.7883 / 0.7863 V at 1.32 V
(-40 / 27 / 125 C), rising at most 0.8150 V, hysteresis 26.1 to 26.7 mV; 16.6 CPU-min.
ret_function: errors 0, delay 1.585 us, enable_ratio 3e-5, RET_N released 0.991 us after RET_EN
at the rail, RESET_N edges 0, VREF 3.73 mV on the VRET toggles; 40.9 CPU-min, four reruns on the
restart fault (stops at 186.6, 541.6 and 265.4 us; it ran through at 0.25 of the step).
Seen: VREF falls 29.5 mV for under 0.5 us at RET_EN's fall and rises 8.0 mV at its rise (1 us
over 2 mV in all), so ret_crosstalk_enable_vref misses its 2 mV; RESET_N held. Open: the kick
comes with the disabled channel's switching (bias or comparator clamps); not yet located.

Second comparator enabled with EN
---------------------------------

**Floating tail and VREF kicks on RET_EN.** Seen: with the second comparator and bor_bias's
IB_RET branch enabled by EN_RET, trim_sweep at slow on the one top stopped at code 13's first
point (a 1 Gohm tie from the disabled comparator's tail to VSS made it converge), and
ret_function at tt gave VREF -29.5 / +8.0 mV on RET_EN's fall and rise. Cause: with EN_RET low
the tail is set only by the input pair as followers into off devices, which DC does not resolve
at ss, -40 C; and on each RET_EN edge the pair's tail moves by tenths of a volt and couples into
VREF through M1's gate (16u/8u). Fix: the second comparator's EN and bor_bias's RET_EN input
take EN, so the comparator runs whenever the supervisor does and RET_EN gates only the retention
divider (foot, tap select, VTAP_RET clamp) and the second output. trim_sweep at slow then gives
all 32 codes (0.98283 to 1.23958 V, step 8.35 mV) and trimmed at slow and fast repeats the figures
before (``signoff sim`` at this commit). Cost: the branch's 250 nA and the comparator's second
stage flow with RET_EN low too; the steering in bor_bias stays, driven by EN, and now only
switches with the supervisor's enable.

**VREF on RET_EN edges, second attempt.** A scratch deck at tt (whole top, VDD 1.2 V, VRET 0.9 V,
code 16, RTRIM 15, RET_EN toggled with 100 ns edges) gave VREF +6.2 mV on RET_EN's rise and
-27.2 mV for about 50 ns on its fall (-9.8 / -30.3 mV with the comparator on EN_RET). The
remaining kick comes from VTAP_RET itself: the clamp pulls it from about 0.47 V to 0 V in
nanoseconds and the enable lets it rise within about 0.5 us, and the pair couples that swing into
VREF. A slew-limited clamp and select drive (VTAP_RET crossing VREF's +-50 mV in 5 us or more)
would be the next attempt; ret_crosstalk_enable_vref stays open with these figures.

Run history of the earlier README
---------------------------------

Moved here from the README when the top cell took both channels; the figures are those runs'.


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


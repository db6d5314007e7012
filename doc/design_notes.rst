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
the lower VREF. Open, listed under detection_delay and function_corners.

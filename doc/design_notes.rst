Design notes
============

No circuit has been simulated yet, so this file holds no design failures so far.

Multiplier resistor
-------------------

The choice between rppd and a triode sg13_lv_nmos in the beta multiplier is open. The crossings run (tt, ss with wcs, ff with bcs, ss with bcs and ff with wcs, each at -40, 27 and 125 C) has not been made yet.

* Toy supervisor for the search tests: RESET_N falls where VDD passes 0.93 V + 7.9 mV * code.
* Written for these tests; no kit models.
.param thr0=0.93
.subckt assurebor vdd vss en trim4 trim3 trim2 trim1 trim0 reset_n
Bcode code vss V = 16 * u(V(trim4) - 0.5 * V(vdd)) + 8 * u(V(trim3) - 0.5 * V(vdd))
+ + 4 * u(V(trim2) - 0.5 * V(vdd)) + 2 * u(V(trim1) - 0.5 * V(vdd)) + u(V(trim0) - 0.5 * V(vdd))
Brst reset_n vss V = V(vdd) * u(V(vdd) - thr0 - 0.0079 * V(code))
Rhold vdd hold_n 1k
Xhold vdd t toy_holder
.ends
.subckt toy_holder vdd t
Rt vdd t 1k
.ends
.subckt sg13g2_buf_4 x a vdd vss
Rx x vss 1meg
.ends

* Toy supervisor for the search tests: RESET_N falls where VDD passes 0.93 V + 7.9 mV * code, and
* RET_N, while RESET_N is high, where VRET passes 0.70 V + 5.3 mV * retention code.
* Written for these tests; no kit models.
.param thr0=0.93 rthr0=0.70
.subckt assurebor vdd vss en trim4 trim3 trim2 trim1 trim0 reset_n vret ret_en rtrim4 rtrim3
+ rtrim2 rtrim1 rtrim0 ret_n
Bcode code vss V = 16 * u(V(trim4) - 0.5 * V(vdd)) + 8 * u(V(trim3) - 0.5 * V(vdd))
+ + 4 * u(V(trim2) - 0.5 * V(vdd)) + 2 * u(V(trim1) - 0.5 * V(vdd)) + u(V(trim0) - 0.5 * V(vdd))
Brst reset_n vss V = V(vdd) * u(V(vdd) - thr0 - 0.0079 * V(code))
Brcode rcode vss V = 16 * u(V(rtrim4) - 0.5 * V(vdd)) + 8 * u(V(rtrim3) - 0.5 * V(vdd))
+ + 4 * u(V(rtrim2) - 0.5 * V(vdd)) + 2 * u(V(rtrim1) - 0.5 * V(vdd)) + u(V(rtrim0) - 0.5 * V(vdd))
Bret ret_n vss V = V(vdd) * u(V(reset_n) - 0.5 * V(vdd)) * u(V(vret) - rthr0 - 0.0053 * V(rcode))
Rhold vdd hold_n 1k
Xhold vdd t toy_holder
.ends
.subckt toy_holder vdd t
Rt vdd t 1k
.ends
.subckt sg13g2_buf_4 x a vdd vss
Rx x vss 1meg
.ends

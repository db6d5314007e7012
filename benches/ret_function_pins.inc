* Pins and loads of the retention function deck (ret_function). EN and each
* code pin are tied to VDD or VSS through 1 kohm; an open side is 1 Tohm.
Ren vdd en 1k
Rreten ren_src ret_en 1k
Rt4h vdd trim4 {trim4 > 0 ? 1k : 1T}
Rt4l trim4 0 {trim4 > 0 ? 1T : 1k}
Rt3h vdd trim3 {trim3 > 0 ? 1k : 1T}
Rt3l trim3 0 {trim3 > 0 ? 1T : 1k}
Rt2h vdd trim2 {trim2 > 0 ? 1k : 1T}
Rt2l trim2 0 {trim2 > 0 ? 1T : 1k}
Rt1h vdd trim1 {trim1 > 0 ? 1k : 1T}
Rt1l trim1 0 {trim1 > 0 ? 1T : 1k}
Rt0h vdd trim0 {trim0 > 0 ? 1k : 1T}
Rt0l trim0 0 {trim0 > 0 ? 1T : 1k}
Rr4h vdd rtrim4 {rtrim4 > 0 ? 1k : 1T}
Rr4l rtrim4 0 {rtrim4 > 0 ? 1T : 1k}
Rr3h vdd rtrim3 {rtrim3 > 0 ? 1k : 1T}
Rr3l rtrim3 0 {rtrim3 > 0 ? 1T : 1k}
Rr2h vdd rtrim2 {rtrim2 > 0 ? 1k : 1T}
Rr2l rtrim2 0 {rtrim2 > 0 ? 1T : 1k}
Rr1h vdd rtrim1 {rtrim1 > 0 ? 1k : 1T}
Rr1l rtrim1 0 {rtrim1 > 0 ? 1T : 1k}
Rr0h vdd rtrim0 {rtrim0 > 0 ? 1k : 1T}
Rr0l rtrim0 0 {rtrim0 > 0 ? 1T : 1k}
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ ret_n assurebor
Xload load reset_n vdd 0 sg13g2_buf_4
Xloadr loadr ret_n vdd 0 sg13g2_buf_4
Cwire reset_n 0 0.5p
Cwirer ret_n 0 0.5p


.subckt comp_bank holdp holdn t15 t25 t35 t45 t55 t65 cclk c0 c1 c2 c3 c4 c5 vdd vss

* FLASH
* comparator j trips at 48 + 32j LSB: the tap pair is (t15, t65) for j = 0 up to (t65, t15)
Xc0 holdp holdn t15 t65 cclk c0 vdd vss comp_coarse
Xc1 holdp holdn t25 t55 cclk c1 vdd vss comp_coarse
Xc2 holdp holdn t35 t45 cclk c2 vdd vss comp_coarse
Xc3 holdp holdn t45 t35 cclk c3 vdd vss comp_coarse
Xc4 holdp holdn t55 t25 cclk c4 vdd vss comp_coarse
Xc5 holdp holdn t65 t15 cclk c5 vdd vss comp_coarse
.ends comp_bank

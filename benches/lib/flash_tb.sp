* PIN SOURCES
* idle, for the pin cells that stand ahead of the flash as in the converter bench
Vclk clk_src 0 0
Vrst rst_src 0 0
Vpd pd_src 0 0
Vlisten listen_src 0 0

* FLASH
Xflash vdd 0 vrefp vrefn vinp vinn pd_core listen_core sample cclk topp topn
+ c0 c1 c2 c3 c4 c5 mousa_flash

* LOADS
* Each top plate carries its array half with every bottom plate at vrefp, as while
* tracking: 128 units, the route and the fine comparator's gate, about 0.83 pF.
XCtp topp vrefp cap_cmim w=23.5u l=23.5u
XCtn topn vrefp cap_cmim w=23.5u l=23.5u
* controller input cells
Xic0 c0_in c0 vdd 0 sg13g2_buf_1
Xic1 c1_in c1 vdd 0 sg13g2_buf_1
Xic2 c2_in c2 vdd 0 sg13g2_buf_1
Xic3 c3_in c3 vdd 0 sg13g2_buf_1
Xic4 c4_in c4 vdd 0 sg13g2_buf_1
Xic5 c5_in c5 vdd 0 sg13g2_buf_1

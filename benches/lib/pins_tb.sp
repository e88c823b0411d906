* DIGITAL PINS
* every pin comes in through 50 ohm and a kit buffer, the IP's own input cell
Rclk clk_src clk_pad 50
Xclk clk_in clk_pad vdd 0 sg13g2_buf_1
Rrst rst_src rst_pad 50
Xrst rst_in rst_pad vdd 0 sg13g2_buf_1
Rpd pd_src pd_pad 50
Xpd pd_in pd_pad vdd 0 sg13g2_buf_1
Rlis listen_src listen_pad 50
Xlis listen_in listen_pad vdd 0 sg13g2_buf_1

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0
Rrn vrn_src vrefn 50

* INPUT
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

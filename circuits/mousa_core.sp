.subckt mousa_core vdd vss vrefp vrefn vinp vinn pd_core listen_core sample cclk fclk msbp0 msbp1 msbp2 msbp3 msbp4 msbp5 msbn0 msbn1 msbn2 msbn3 msbn4 msbn5 lsbp0 lsbp1 lsbp2 lsbp3 lsbp4 lsbn0 lsbn1 lsbn2 lsbn3 lsbn4 c0 c1 c2 c3 c4 c5 f

* SAMPLERS, LADDER AND FLASH
Xflash vdd vss vrefp vrefn vinp vinn pd_core listen_core sample cclk topp topn c0 c1 c2 c3 c4 c5 mousa_flash

* ARRAY
Xdac topp topn msbp0 msbp1 msbp2 msbp3 msbp4 msbp5 msbn0 msbn1 msbn2 msbn3 msbn4 msbn5 lsbp0 lsbp1 lsbp2 lsbp3 lsbp4 lsbn0 lsbn1 lsbn2 lsbn3 lsbn4 vrefp vrefn vdd vss cdac

* BIAS
Xbias pd_core vbias vdd vss bias

* FINE COMPARATOR
Xf topp topn fclk vbias f vdd vss comp_fine

* WIRE LOADS
XWfc fclk vss cparasitic c=5f
XWvb vbias vss cparasitic c=5f
.ends mousa_core

* The flash path on its own, so that the trip search can run without the array and the fine loop.
.subckt mousa_flash vdd vss vrefp vrefn vinp vinn pd_core listen_core sample cclk topp topn c0 c1 c2 c3 c4 c5

* SAMPLERS
Xsp vinp topp holdp sample vdd vss sampler
Xsn vinn topn holdn sample vdd vss sampler

* LADDER
Xlad vrefp vrefn listen_core pd_core t15 t25 t35 t45 t55 t65 vdd vss ladder

* FLASH
Xbank holdp holdn t15 t25 t35 t45 t55 t65 cclk c0 c1 c2 c3 c4 c5 vdd vss comp_bank

* WIRE LOADS
XWsa sample vss cparasitic c=10f
.ends mousa_flash

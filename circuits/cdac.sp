.subckt cdac topp topn msbp0 msbp1 msbp2 msbp3 msbp4 msbp5 msbn0 msbn1 msbn2 msbn3 msbn4 msbn5
+ lsbp0 lsbp1 lsbp2 lsbp3 lsbp4 lsbn0 lsbn1 lsbn2 lsbn3 lsbn4 vrefp vrefn vdd vss

* INPUT BUFFERS
Xbuf_msbp0 msbp0_buf msbp0 vdd vss sg13g2_buf_1
Xbuf_msbp1 msbp1_buf msbp1 vdd vss sg13g2_buf_1
Xbuf_msbp2 msbp2_buf msbp2 vdd vss sg13g2_buf_1
Xbuf_msbp3 msbp3_buf msbp3 vdd vss sg13g2_buf_1
Xbuf_msbp4 msbp4_buf msbp4 vdd vss sg13g2_buf_1
Xbuf_msbp5 msbp5_buf msbp5 vdd vss sg13g2_buf_1
Xbuf_lsbp4 lsbp4_buf lsbp4 vdd vss sg13g2_buf_1
Xbuf_lsbp3 lsbp3_buf lsbp3 vdd vss sg13g2_buf_1
Xbuf_lsbp2 lsbp2_buf lsbp2 vdd vss sg13g2_buf_1
Xbuf_lsbp1 lsbp1_buf lsbp1 vdd vss sg13g2_buf_1
Xbuf_lsbp0 lsbp0_buf lsbp0 vdd vss sg13g2_buf_1
Xbuf_msbn0 msbn0_buf msbn0 vdd vss sg13g2_buf_1
Xbuf_msbn1 msbn1_buf msbn1 vdd vss sg13g2_buf_1
Xbuf_msbn2 msbn2_buf msbn2 vdd vss sg13g2_buf_1
Xbuf_msbn3 msbn3_buf msbn3 vdd vss sg13g2_buf_1
Xbuf_msbn4 msbn4_buf msbn4 vdd vss sg13g2_buf_1
Xbuf_msbn5 msbn5_buf msbn5 vdd vss sg13g2_buf_1
Xbuf_lsbn4 lsbn4_buf lsbn4 vdd vss sg13g2_buf_1
Xbuf_lsbn3 lsbn3_buf lsbn3 vdd vss sg13g2_buf_1
Xbuf_lsbn2 lsbn2_buf lsbn2 vdd vss sg13g2_buf_1
Xbuf_lsbn1 lsbn1_buf lsbn1 vdd vss sg13g2_buf_1
Xbuf_lsbn0 lsbn0_buf lsbn0 vdd vss sg13g2_buf_1

* BOTTOM-PLATE DRIVERS
* the PMOS source sits at vrefp, so a 1.2 V gate keeps it off with 0.4 V to spare
* 0.5u/1u settles a 16-unit group in well under 1 ns at the slow corner
* the PMOS has only 0.8 V of gate drive, so no group gets less than 0.6u: a 0.3u one
* left a 4-unit group short of vrefp 8 ns after its return in a slow mismatch sample
Xdn_msbp0 botp_m0 msbp0_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbp0 botp_m0 msbp0_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbp1 botp_m1 msbp1_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbp1 botp_m1 msbp1_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbp2 botp_m2 msbp2_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbp2 botp_m2 msbp2_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbp3 botp_m3 msbp3_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbp3 botp_m3 msbp3_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbp4 botp_m4 msbp4_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbp4 botp_m4 msbp4_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbp5 botp_m5 msbp5_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbp5 botp_m5 msbp5_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_lsbp4 botp_l4 lsbp4_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_lsbp4 botp_l4 lsbp4_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_lsbp3 botp_l3 lsbp3_buf vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdp_lsbp3 botp_l3 lsbp3_buf vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdn_lsbp2 botp_l2 lsbp2_buf vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xdp_lsbp2 botp_l2 lsbp2_buf vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdn_lsbp1 botp_l1 lsbp1_buf vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xdp_lsbp1 botp_l1 lsbp1_buf vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdn_lsbp0 botp_l0 lsbp0_buf vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xdp_lsbp0 botp_l0 lsbp0_buf vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdn_msbn0 botn_m0 msbn0_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbn0 botn_m0 msbn0_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbn1 botn_m1 msbn1_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbn1 botn_m1 msbn1_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbn2 botn_m2 msbn2_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbn2 botn_m2 msbn2_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbn3 botn_m3 msbn3_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbn3 botn_m3 msbn3_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbn4 botn_m4 msbn4_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbn4 botn_m4 msbn4_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_msbn5 botn_m5 msbn5_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_msbn5 botn_m5 msbn5_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_lsbn4 botn_l4 lsbn4_buf vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdp_lsbn4 botn_l4 lsbn4_buf vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1
Xdn_lsbn3 botn_l3 lsbn3_buf vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdp_lsbn3 botn_l3 lsbn3_buf vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdn_lsbn2 botn_l2 lsbn2_buf vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xdp_lsbn2 botn_l2 lsbn2_buf vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdn_lsbn1 botn_l1 lsbn1_buf vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xdp_lsbn1 botn_l1 lsbn1_buf vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdn_lsbn0 botn_l0 lsbn0_buf vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xdp_lsbn0 botn_l0 lsbn0_buf vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u ng=1

* ARRAY P
* unit of 2 um square, about 6.3 fF with its fringe
Xcp_m0_00 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_01 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_02 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_03 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_04 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_05 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_06 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_07 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_08 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_09 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_10 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_11 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_12 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_13 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_14 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m0_15 topp botp_m0 cap_cmim w=2u l=2u
Xcp_m1_00 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_01 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_02 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_03 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_04 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_05 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_06 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_07 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_08 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_09 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_10 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_11 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_12 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_13 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_14 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m1_15 topp botp_m1 cap_cmim w=2u l=2u
Xcp_m2_00 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_01 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_02 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_03 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_04 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_05 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_06 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_07 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_08 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_09 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_10 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_11 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_12 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_13 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_14 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m2_15 topp botp_m2 cap_cmim w=2u l=2u
Xcp_m3_00 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_01 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_02 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_03 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_04 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_05 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_06 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_07 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_08 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_09 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_10 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_11 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_12 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_13 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_14 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m3_15 topp botp_m3 cap_cmim w=2u l=2u
Xcp_m4_00 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_01 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_02 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_03 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_04 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_05 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_06 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_07 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_08 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_09 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_10 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_11 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_12 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_13 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_14 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m4_15 topp botp_m4 cap_cmim w=2u l=2u
Xcp_m5_00 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_01 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_02 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_03 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_04 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_05 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_06 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_07 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_08 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_09 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_10 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_11 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_12 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_13 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_14 topp botp_m5 cap_cmim w=2u l=2u
Xcp_m5_15 topp botp_m5 cap_cmim w=2u l=2u
Xcp_l4_00 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_01 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_02 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_03 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_04 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_05 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_06 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_07 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_08 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_09 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_10 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_11 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_12 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_13 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_14 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l4_15 topp botp_l4 cap_cmim w=2u l=2u
Xcp_l3_00 topp botp_l3 cap_cmim w=2u l=2u
Xcp_l3_01 topp botp_l3 cap_cmim w=2u l=2u
Xcp_l3_02 topp botp_l3 cap_cmim w=2u l=2u
Xcp_l3_03 topp botp_l3 cap_cmim w=2u l=2u
Xcp_l3_04 topp botp_l3 cap_cmim w=2u l=2u
Xcp_l3_05 topp botp_l3 cap_cmim w=2u l=2u
Xcp_l3_06 topp botp_l3 cap_cmim w=2u l=2u
Xcp_l3_07 topp botp_l3 cap_cmim w=2u l=2u
Xcp_l2_00 topp botp_l2 cap_cmim w=2u l=2u
Xcp_l2_01 topp botp_l2 cap_cmim w=2u l=2u
Xcp_l2_02 topp botp_l2 cap_cmim w=2u l=2u
Xcp_l2_03 topp botp_l2 cap_cmim w=2u l=2u
Xcp_l1_00 topp botp_l1 cap_cmim w=2u l=2u
Xcp_l1_01 topp botp_l1 cap_cmim w=2u l=2u
Xcp_l0_00 topp botp_l0 cap_cmim w=2u l=2u
Xcp_dummy topp vrefn cap_cmim w=2u l=2u

* ARRAY N
* unit of 2 um square, about 6.3 fF with its fringe
Xcn_m0_00 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_01 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_02 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_03 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_04 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_05 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_06 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_07 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_08 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_09 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_10 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_11 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_12 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_13 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_14 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m0_15 topn botn_m0 cap_cmim w=2u l=2u
Xcn_m1_00 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_01 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_02 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_03 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_04 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_05 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_06 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_07 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_08 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_09 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_10 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_11 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_12 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_13 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_14 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m1_15 topn botn_m1 cap_cmim w=2u l=2u
Xcn_m2_00 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_01 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_02 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_03 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_04 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_05 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_06 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_07 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_08 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_09 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_10 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_11 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_12 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_13 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_14 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m2_15 topn botn_m2 cap_cmim w=2u l=2u
Xcn_m3_00 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_01 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_02 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_03 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_04 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_05 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_06 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_07 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_08 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_09 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_10 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_11 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_12 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_13 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_14 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m3_15 topn botn_m3 cap_cmim w=2u l=2u
Xcn_m4_00 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_01 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_02 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_03 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_04 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_05 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_06 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_07 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_08 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_09 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_10 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_11 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_12 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_13 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_14 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m4_15 topn botn_m4 cap_cmim w=2u l=2u
Xcn_m5_00 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_01 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_02 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_03 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_04 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_05 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_06 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_07 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_08 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_09 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_10 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_11 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_12 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_13 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_14 topn botn_m5 cap_cmim w=2u l=2u
Xcn_m5_15 topn botn_m5 cap_cmim w=2u l=2u
Xcn_l4_00 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_01 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_02 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_03 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_04 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_05 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_06 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_07 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_08 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_09 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_10 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_11 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_12 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_13 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_14 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l4_15 topn botn_l4 cap_cmim w=2u l=2u
Xcn_l3_00 topn botn_l3 cap_cmim w=2u l=2u
Xcn_l3_01 topn botn_l3 cap_cmim w=2u l=2u
Xcn_l3_02 topn botn_l3 cap_cmim w=2u l=2u
Xcn_l3_03 topn botn_l3 cap_cmim w=2u l=2u
Xcn_l3_04 topn botn_l3 cap_cmim w=2u l=2u
Xcn_l3_05 topn botn_l3 cap_cmim w=2u l=2u
Xcn_l3_06 topn botn_l3 cap_cmim w=2u l=2u
Xcn_l3_07 topn botn_l3 cap_cmim w=2u l=2u
Xcn_l2_00 topn botn_l2 cap_cmim w=2u l=2u
Xcn_l2_01 topn botn_l2 cap_cmim w=2u l=2u
Xcn_l2_02 topn botn_l2 cap_cmim w=2u l=2u
Xcn_l2_03 topn botn_l2 cap_cmim w=2u l=2u
Xcn_l1_00 topn botn_l1 cap_cmim w=2u l=2u
Xcn_l1_01 topn botn_l1 cap_cmim w=2u l=2u
Xcn_l0_00 topn botn_l0 cap_cmim w=2u l=2u
Xcn_dummy topn vrefn cap_cmim w=2u l=2u

.ends cdac

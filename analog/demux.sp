* Two-stage 1:4 demultiplexer

.subckt demux d clk4 clk2 q0 q1 q2 q3 vdd vss

* Invert the clocks locally
Nmclk4bp clk4b clk4 vdd vdd pmos_lvt nfin=2  $ drives ten latch clock gates
Nmclk4bn clk4b clk4 vss vss nmos_lvt nfin=2  $ drives ten latch clock gates
Nmclk2bp clk2b clk2 vdd vdd pmos_lvt nfin=3  $ drives twenty latch clock gates
Nmclk2bn clk2b clk2 vss vss nmos_lvt nfin=3  $ drives twenty latch clock gates

* Sample even bits on the rising clk4 edge
* A latch is transparent while the clock on its nMOS input switch is high.
Nmeven_master_pd even_master_pin d vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_master_pe even_master_m clk4 even_master_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_master_ne even_master_m clk4b even_master_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_master_nd even_master_nin d vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_master_po even_mid even_master_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_master_no even_mid even_master_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_master_pkq even_master_pkeep even_mid vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_master_pke even_master_m clk4b even_master_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_master_nke even_master_m clk4 even_master_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_master_nkq even_master_nkeep even_mid vss vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_slave_pd even_slave_pin even_mid vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_slave_pe even_slave_m clk4b even_slave_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_slave_ne even_slave_m clk4 even_slave_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_slave_nd even_slave_nin even_mid vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_slave_po even even_slave_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_slave_no even even_slave_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_slave_pkq even_slave_pkeep even vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_slave_pke even_slave_m clk4 even_slave_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_slave_nke even_slave_m clk4b even_slave_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_slave_nkq even_slave_nkeep even vss vss nmos_lvt nfin=1  $ keeper, minimum

* Sample odd bits on the falling clk4 edge and hold them to the rising edge
* Both 4 Gb/s streams then change together, which gives the 2 GHz stage a 250 ps window.
Nmodd_master_pd odd_master_pin d vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_master_pe odd_master_m clk4b odd_master_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_master_ne odd_master_m clk4 odd_master_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_master_nd odd_master_nin d vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_master_po odd_mid odd_master_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_master_no odd_mid odd_master_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_master_pkq odd_master_pkeep odd_mid vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_master_pke odd_master_m clk4 odd_master_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_master_nke odd_master_m clk4b odd_master_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_master_nkq odd_master_nkeep odd_mid vss vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_slave_pd odd_slave_pin odd_mid vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_slave_pe odd_slave_m clk4 odd_slave_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_slave_ne odd_slave_m clk4b odd_slave_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_slave_nd odd_slave_nin odd_mid vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_slave_po odd_early odd_slave_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_slave_no odd_early odd_slave_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_slave_pkq odd_slave_pkeep odd_early vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_slave_pke odd_slave_m clk4b odd_slave_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_slave_nke odd_slave_m clk4 odd_slave_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_slave_nkq odd_slave_nkeep odd_early vss vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_align_pd odd_align_pin odd_early vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_align_pe odd_align_m clk4b odd_align_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_align_ne odd_align_m clk4 odd_align_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_align_nd odd_align_nin odd_early vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_align_po odd odd_align_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_align_no odd odd_align_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_align_pkq odd_align_pkeep odd vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_align_pke odd_align_m clk4 odd_align_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_align_nke odd_align_m clk4b odd_align_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_align_nkq odd_align_nkeep odd vss vss nmos_lvt nfin=1  $ keeper, minimum

* Split the even stream on the rising clk2 edge
Nmeven_rise_master_pd even_rise_master_pin even vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_master_pe even_rise_master_m clk2 even_rise_master_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_master_ne even_rise_master_m clk2b even_rise_master_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_master_nd even_rise_master_nin even vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_master_po even_rise_mid even_rise_master_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_master_no even_rise_mid even_rise_master_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_master_pkq even_rise_master_pkeep even_rise_mid vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_rise_master_pke even_rise_master_m clk2b even_rise_master_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_rise_master_nke even_rise_master_m clk2 even_rise_master_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_rise_master_nkq even_rise_master_nkeep even_rise_mid vss vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_rise_slave_pd even_rise_slave_pin even_rise_mid vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_slave_pe even_rise_slave_m clk2b even_rise_slave_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_slave_ne even_rise_slave_m clk2 even_rise_slave_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_slave_nd even_rise_slave_nin even_rise_mid vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_rise_slave_po q3 even_rise_slave_m vdd vdd pmos_lvt nfin=2  $ drives the 2 fF output load
Nmeven_rise_slave_no q3 even_rise_slave_m vss vss nmos_lvt nfin=3  $ one fin more than the pullup to match the edges
Nmeven_rise_slave_pkq even_rise_slave_pkeep q3 vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_rise_slave_pke even_rise_slave_m clk2 even_rise_slave_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_rise_slave_nke even_rise_slave_m clk2b even_rise_slave_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_rise_slave_nkq even_rise_slave_nkeep q3 vss vss nmos_lvt nfin=1  $ keeper, minimum

* Split the even stream on the falling clk2 edge and retime it to the rising edge
Nmeven_fall_master_pd even_fall_master_pin even vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_master_pe even_fall_master_m clk2b even_fall_master_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_master_ne even_fall_master_m clk2 even_fall_master_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_master_nd even_fall_master_nin even vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_master_po even_fall_mid even_fall_master_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_master_no even_fall_mid even_fall_master_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_master_pkq even_fall_master_pkeep even_fall_mid vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_master_pke even_fall_master_m clk2 even_fall_master_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_master_nke even_fall_master_m clk2b even_fall_master_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_master_nkq even_fall_master_nkeep even_fall_mid vss vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_slave_pd even_fall_slave_pin even_fall_mid vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_slave_pe even_fall_slave_m clk2 even_fall_slave_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_slave_ne even_fall_slave_m clk2b even_fall_slave_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_slave_nd even_fall_slave_nin even_fall_mid vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_slave_po even_fall even_fall_slave_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_slave_no even_fall even_fall_slave_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_slave_pkq even_fall_slave_pkeep even_fall vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_slave_pke even_fall_slave_m clk2b even_fall_slave_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_slave_nke even_fall_slave_m clk2 even_fall_slave_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_slave_nkq even_fall_slave_nkeep even_fall vss vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_align_pd even_fall_align_pin even_fall vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_align_pe even_fall_align_m clk2b even_fall_align_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_align_ne even_fall_align_m clk2 even_fall_align_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_align_nd even_fall_align_nin even_fall vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmeven_fall_align_po q1 even_fall_align_m vdd vdd pmos_lvt nfin=2  $ drives the 2 fF output load
Nmeven_fall_align_no q1 even_fall_align_m vss vss nmos_lvt nfin=3  $ one fin more than the pullup to match the edges
Nmeven_fall_align_pkq even_fall_align_pkeep q1 vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_align_pke even_fall_align_m clk2 even_fall_align_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_align_nke even_fall_align_m clk2b even_fall_align_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmeven_fall_align_nkq even_fall_align_nkeep q1 vss vss nmos_lvt nfin=1  $ keeper, minimum

* Split the odd stream on the rising clk2 edge
Nmodd_rise_master_pd odd_rise_master_pin odd vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_master_pe odd_rise_master_m clk2 odd_rise_master_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_master_ne odd_rise_master_m clk2b odd_rise_master_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_master_nd odd_rise_master_nin odd vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_master_po odd_rise_mid odd_rise_master_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_master_no odd_rise_mid odd_rise_master_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_master_pkq odd_rise_master_pkeep odd_rise_mid vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_rise_master_pke odd_rise_master_m clk2b odd_rise_master_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_rise_master_nke odd_rise_master_m clk2 odd_rise_master_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_rise_master_nkq odd_rise_master_nkeep odd_rise_mid vss vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_rise_slave_pd odd_rise_slave_pin odd_rise_mid vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_slave_pe odd_rise_slave_m clk2b odd_rise_slave_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_slave_ne odd_rise_slave_m clk2 odd_rise_slave_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_slave_nd odd_rise_slave_nin odd_rise_mid vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_rise_slave_po q2 odd_rise_slave_m vdd vdd pmos_lvt nfin=2  $ drives the 2 fF output load
Nmodd_rise_slave_no q2 odd_rise_slave_m vss vss nmos_lvt nfin=3  $ one fin more than the pullup to match the edges
Nmodd_rise_slave_pkq odd_rise_slave_pkeep q2 vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_rise_slave_pke odd_rise_slave_m clk2 odd_rise_slave_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_rise_slave_nke odd_rise_slave_m clk2b odd_rise_slave_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_rise_slave_nkq odd_rise_slave_nkeep q2 vss vss nmos_lvt nfin=1  $ keeper, minimum

* Split the odd stream on the falling clk2 edge and retime it to the rising edge
Nmodd_fall_master_pd odd_fall_master_pin odd vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_master_pe odd_fall_master_m clk2b odd_fall_master_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_master_ne odd_fall_master_m clk2 odd_fall_master_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_master_nd odd_fall_master_nin odd vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_master_po odd_fall_mid odd_fall_master_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_master_no odd_fall_mid odd_fall_master_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_master_pkq odd_fall_master_pkeep odd_fall_mid vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_master_pke odd_fall_master_m clk2 odd_fall_master_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_master_nke odd_fall_master_m clk2b odd_fall_master_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_master_nkq odd_fall_master_nkeep odd_fall_mid vss vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_slave_pd odd_fall_slave_pin odd_fall_mid vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_slave_pe odd_fall_slave_m clk2 odd_fall_slave_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_slave_ne odd_fall_slave_m clk2b odd_fall_slave_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_slave_nd odd_fall_slave_nin odd_fall_mid vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_slave_po odd_fall odd_fall_slave_m vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_slave_no odd_fall odd_fall_slave_m vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_slave_pkq odd_fall_slave_pkeep odd_fall vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_slave_pke odd_fall_slave_m clk2b odd_fall_slave_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_slave_nke odd_fall_slave_m clk2 odd_fall_slave_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_slave_nkq odd_fall_slave_nkeep odd_fall vss vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_align_pd odd_fall_align_pin odd_fall vdd vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_align_pe odd_fall_align_m clk2b odd_fall_align_pin vdd pmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_align_ne odd_fall_align_m clk2 odd_fall_align_nin vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_align_nd odd_fall_align_nin odd_fall vss vss nmos_lvt nfin=1  $ minimum, enough at 4 GHz
Nmodd_fall_align_po q0 odd_fall_align_m vdd vdd pmos_lvt nfin=2  $ drives the 2 fF output load
Nmodd_fall_align_no q0 odd_fall_align_m vss vss nmos_lvt nfin=3  $ one fin more than the pullup to match the edges
Nmodd_fall_align_pkq odd_fall_align_pkeep q0 vdd vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_align_pke odd_fall_align_m clk2 odd_fall_align_pkeep vdd pmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_align_nke odd_fall_align_m clk2b odd_fall_align_nkeep vss nmos_lvt nfin=1  $ keeper, minimum
Nmodd_fall_align_nkq odd_fall_align_nkeep q0 vss vss nmos_lvt nfin=1  $ keeper, minimum

* Load every local net with wire
Cw_clk4b clk4b vss {cwire}
Cw_clk2b clk2b vss {cwire}
Cw_even_master_m even_master_m vss {cwire}
Cw_even_master_pin even_master_pin vss {cwire}
Cw_even_master_nin even_master_nin vss {cwire}
Cw_even_master_pkeep even_master_pkeep vss {cwire}
Cw_even_master_nkeep even_master_nkeep vss {cwire}
Cw_even_slave_m even_slave_m vss {cwire}
Cw_even_slave_pin even_slave_pin vss {cwire}
Cw_even_slave_nin even_slave_nin vss {cwire}
Cw_even_slave_pkeep even_slave_pkeep vss {cwire}
Cw_even_slave_nkeep even_slave_nkeep vss {cwire}
Cw_odd_master_m odd_master_m vss {cwire}
Cw_odd_master_pin odd_master_pin vss {cwire}
Cw_odd_master_nin odd_master_nin vss {cwire}
Cw_odd_master_pkeep odd_master_pkeep vss {cwire}
Cw_odd_master_nkeep odd_master_nkeep vss {cwire}
Cw_odd_slave_m odd_slave_m vss {cwire}
Cw_odd_slave_pin odd_slave_pin vss {cwire}
Cw_odd_slave_nin odd_slave_nin vss {cwire}
Cw_odd_slave_pkeep odd_slave_pkeep vss {cwire}
Cw_odd_slave_nkeep odd_slave_nkeep vss {cwire}
Cw_odd_align_m odd_align_m vss {cwire}
Cw_odd_align_pin odd_align_pin vss {cwire}
Cw_odd_align_nin odd_align_nin vss {cwire}
Cw_odd_align_pkeep odd_align_pkeep vss {cwire}
Cw_odd_align_nkeep odd_align_nkeep vss {cwire}
Cw_even_mid even_mid vss {cwire}
Cw_even even vss {cwire}
Cw_odd_mid odd_mid vss {cwire}
Cw_odd_early odd_early vss {cwire}
Cw_odd odd vss {cwire}
Cw_even_rise_master_m even_rise_master_m vss {cwire}
Cw_even_rise_master_pin even_rise_master_pin vss {cwire}
Cw_even_rise_master_nin even_rise_master_nin vss {cwire}
Cw_even_rise_master_pkeep even_rise_master_pkeep vss {cwire}
Cw_even_rise_master_nkeep even_rise_master_nkeep vss {cwire}
Cw_even_rise_slave_m even_rise_slave_m vss {cwire}
Cw_even_rise_slave_pin even_rise_slave_pin vss {cwire}
Cw_even_rise_slave_nin even_rise_slave_nin vss {cwire}
Cw_even_rise_slave_pkeep even_rise_slave_pkeep vss {cwire}
Cw_even_rise_slave_nkeep even_rise_slave_nkeep vss {cwire}
Cw_even_fall_master_m even_fall_master_m vss {cwire}
Cw_even_fall_master_pin even_fall_master_pin vss {cwire}
Cw_even_fall_master_nin even_fall_master_nin vss {cwire}
Cw_even_fall_master_pkeep even_fall_master_pkeep vss {cwire}
Cw_even_fall_master_nkeep even_fall_master_nkeep vss {cwire}
Cw_even_fall_slave_m even_fall_slave_m vss {cwire}
Cw_even_fall_slave_pin even_fall_slave_pin vss {cwire}
Cw_even_fall_slave_nin even_fall_slave_nin vss {cwire}
Cw_even_fall_slave_pkeep even_fall_slave_pkeep vss {cwire}
Cw_even_fall_slave_nkeep even_fall_slave_nkeep vss {cwire}
Cw_even_fall_align_m even_fall_align_m vss {cwire}
Cw_even_fall_align_pin even_fall_align_pin vss {cwire}
Cw_even_fall_align_nin even_fall_align_nin vss {cwire}
Cw_even_fall_align_pkeep even_fall_align_pkeep vss {cwire}
Cw_even_fall_align_nkeep even_fall_align_nkeep vss {cwire}
Cw_even_rise_mid even_rise_mid vss {cwire}
Cw_even_fall_mid even_fall_mid vss {cwire}
Cw_even_fall even_fall vss {cwire}
Cw_odd_rise_master_m odd_rise_master_m vss {cwire}
Cw_odd_rise_master_pin odd_rise_master_pin vss {cwire}
Cw_odd_rise_master_nin odd_rise_master_nin vss {cwire}
Cw_odd_rise_master_pkeep odd_rise_master_pkeep vss {cwire}
Cw_odd_rise_master_nkeep odd_rise_master_nkeep vss {cwire}
Cw_odd_rise_slave_m odd_rise_slave_m vss {cwire}
Cw_odd_rise_slave_pin odd_rise_slave_pin vss {cwire}
Cw_odd_rise_slave_nin odd_rise_slave_nin vss {cwire}
Cw_odd_rise_slave_pkeep odd_rise_slave_pkeep vss {cwire}
Cw_odd_rise_slave_nkeep odd_rise_slave_nkeep vss {cwire}
Cw_odd_fall_master_m odd_fall_master_m vss {cwire}
Cw_odd_fall_master_pin odd_fall_master_pin vss {cwire}
Cw_odd_fall_master_nin odd_fall_master_nin vss {cwire}
Cw_odd_fall_master_pkeep odd_fall_master_pkeep vss {cwire}
Cw_odd_fall_master_nkeep odd_fall_master_nkeep vss {cwire}
Cw_odd_fall_slave_m odd_fall_slave_m vss {cwire}
Cw_odd_fall_slave_pin odd_fall_slave_pin vss {cwire}
Cw_odd_fall_slave_nin odd_fall_slave_nin vss {cwire}
Cw_odd_fall_slave_pkeep odd_fall_slave_pkeep vss {cwire}
Cw_odd_fall_slave_nkeep odd_fall_slave_nkeep vss {cwire}
Cw_odd_fall_align_m odd_fall_align_m vss {cwire}
Cw_odd_fall_align_pin odd_fall_align_pin vss {cwire}
Cw_odd_fall_align_nin odd_fall_align_nin vss {cwire}
Cw_odd_fall_align_pkeep odd_fall_align_pkeep vss {cwire}
Cw_odd_fall_align_nkeep odd_fall_align_nkeep vss {cwire}
Cw_odd_rise_mid odd_rise_mid vss {cwire}
Cw_odd_fall_mid odd_fall_mid vss {cwire}
Cw_odd_fall odd_fall vss {cwire}

.ends demux

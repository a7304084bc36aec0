* Flop lines of build/sequencer/sequencer.spice as make sequencer wrote it on
* commit 0e77e5b, a test input of the states case.

.subckt sequencer clk rst_n mirror_en precharge park ref_sel row0 row1 row2 row3 strobe load0 load1
+ load2 load3 ready vvdd vss
X38 clk n62 rst_n vss vss vvdd vvdd step_0 sky130_fd_sc_hd__dfrtp_1
X39 clk n61 rst_n vss vss vvdd vvdd step_1 sky130_fd_sc_hd__dfrtp_1
X40 clk n63 rst_n vss vss vvdd vvdd step_2 sky130_fd_sc_hd__dfrtp_1
X41 clk n59 rst_n vss vss vvdd vvdd step_3 sky130_fd_sc_hd__dfrtp_1
X42 clk vvdd rst_n vss vss vvdd vvdd armed sky130_fd_sc_hd__dfrtp_1
X43 clk n41 rst_n vss vss vvdd vvdd row0 sky130_fd_sc_hd__dfrtp_1
X44 clk n49 rst_n vss vss vvdd vvdd row1 sky130_fd_sc_hd__dfrtp_1
X45 clk n48 rst_n vss vss vvdd vvdd row2 sky130_fd_sc_hd__dfrtp_1
X46 clk n43 rst_n vss vss vvdd vvdd row3 sky130_fd_sc_hd__dfrtp_1
X47 clk armed rst_n vss vss vvdd vvdd started sky130_fd_sc_hd__dfrtp_1
X48 clk armed rst_n vss vss vvdd vvdd started_park sky130_fd_sc_hd__dfrtp_1
X49 clk n50 rst_n vss vss vvdd vvdd ready sky130_fd_sc_hd__dfrtp_1
X50 clk n45 rst_n vss vss vvdd vvdd strobe_rise sky130_fd_sc_hd__dfrtp_1
X51 clk strobe_rise rst_n vss vss vvdd vvdd strobe_fall sky130_fd_sc_hd__dfrtn_1
X52 clk ready rst_n vss vss vvdd vvdd deselected sky130_fd_sc_hd__dfrtn_1
X53 clk n23 rst_n vss vss vvdd vvdd load_open_0 sky130_fd_sc_hd__dfrtn_1
X54 clk n31 rst_n vss vss vvdd vvdd load_open_1 sky130_fd_sc_hd__dfrtn_1
X55 clk n30 rst_n vss vss vvdd vvdd load_open_2 sky130_fd_sc_hd__dfrtn_1
X56 clk n32 rst_n vss vss vvdd vvdd load_open_3 sky130_fd_sc_hd__dfrtn_1
X57 clk load_open_0 rst_n vss vss vvdd vvdd load_shut_0 sky130_fd_sc_hd__dfrtp_1
X58 clk load_open_1 rst_n vss vss vvdd vvdd load_shut_1 sky130_fd_sc_hd__dfrtp_1
X59 clk load_open_2 rst_n vss vss vvdd vvdd load_shut_2 sky130_fd_sc_hd__dfrtp_1
X60 clk load_open_3 rst_n vss vss vvdd vvdd load_shut_3 sky130_fd_sc_hd__dfrtp_1
.ends sequencer

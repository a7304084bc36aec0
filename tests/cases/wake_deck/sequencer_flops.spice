* Flops of the synthesised sequencer, a test input of the states case.

.subckt sequencer clk rst_n mirror_en precharge park ref_sel row0 row1 row2 row3 strobe load0 load1
+ load2 load3 ready vvdd vss
X30 clk n50 rst_n vss vss vvdd vvdd entering_0 sky130_fd_sc_hd__dfrtp_1
X31 clk n49 rst_n vss vss vvdd vvdd entering_1 sky130_fd_sc_hd__dfrtp_1
X32 clk n47 rst_n vss vss vvdd vvdd entering_2 sky130_fd_sc_hd__dfrtp_1
X33 clk n52 rst_n vss vss vvdd vvdd entering_3 sky130_fd_sc_hd__dfrtp_1
X34 clk vvdd rst_n vss vss vvdd vvdd sync_0 sky130_fd_sc_hd__dfrtp_1
X35 clk sync_0 rst_n vss vss vvdd vvdd active sky130_fd_sc_hd__dfrtp_1
X36 clk n38 rst_n vss vss vvdd vvdd mirror_en sky130_fd_sc_hd__dfrtp_1
X37 clk n41 rst_n vss vss vvdd vvdd precharge sky130_fd_sc_hd__dfrtp_1
X38 clk n41 rst_n vss vss vvdd vvdd park sky130_fd_sc_hd__dfrtp_1
X39 clk n38 rst_n vss vss vvdd vvdd ref_sel sky130_fd_sc_hd__dfrtp_1
X40 clk n36 rst_n vss vss vvdd vvdd row0 sky130_fd_sc_hd__dfrtp_1
X41 clk n35 rst_n vss vss vvdd vvdd row1 sky130_fd_sc_hd__dfrtp_1
X42 clk n31 rst_n vss vss vvdd vvdd row2 sky130_fd_sc_hd__dfrtp_1
X43 clk n29 rst_n vss vss vvdd vvdd row3 sky130_fd_sc_hd__dfrtp_1
X44 clk n37 rst_n vss vss vvdd vvdd ready sky130_fd_sc_hd__dfrtp_1
X45 clk n45 rst_n vss vss vvdd vvdd strobe_rise sky130_fd_sc_hd__dfrtp_1
X46 clk n33 rst_n vss vss vvdd vvdd load0 sky130_fd_sc_hd__dfrtn_1
X47 clk n46 rst_n vss vss vvdd vvdd load1 sky130_fd_sc_hd__dfrtn_1
X48 clk n27 rst_n vss vss vvdd vvdd load2 sky130_fd_sc_hd__dfrtn_1
X49 clk n44 rst_n vss vss vvdd vvdd load3 sky130_fd_sc_hd__dfrtn_1
X50 clk strobe_rise rst_n vss vss vvdd vvdd strobe_fall sky130_fd_sc_hd__dfrtn_1
.ends sequencer

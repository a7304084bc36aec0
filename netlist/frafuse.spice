* ==============================================================================
* frafuse.spice: 64-bit eFuse read macro, top level
* ==============================================================================
* Fuse pin of row r, column c is fuse(16r+c). margin1 margin0 is the read mode:
* 00 and 11 normal, 01 margin read of intact fuses, 10 of blown fuses.

.subckt frafuse vdd vss pd clk margin0 margin1 ibias
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ fuse16 fuse17 fuse18 fuse19 fuse20 fuse21 fuse22 fuse23 fuse24 fuse25 fuse26 fuse27 fuse28 fuse29 fuse30 fuse31
+ fuse32 fuse33 fuse34 fuse35 fuse36 fuse37 fuse38 fuse39 fuse40 fuse41 fuse42 fuse43 fuse44 fuse45 fuse46 fuse47
+ fuse48 fuse49 fuse50 fuse51 fuse52 fuse53 fuse54 fuse55 fuse56 fuse57 fuse58 fuse59 fuse60 fuse61 fuse62 fuse63
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ load0 load1 load2 load3 ready

* ------------------------------------------------------------------------------
* Power-down header and sequencer
* ------------------------------------------------------------------------------

Xheader vdd vvdd vss pd rst_n reset pd_header

Xsequencer clk rst_n margin0 margin1 mirror_en precharge park_q latch_en_q ref_sel_q ref_low_q ref_high_q
+ row0_q row1_q row2_q row3_q strobe_q load0_q load1_q load2_q load3_q ready_q vvdd vss sequencer

* line drivers
Xdrive_park   park_q     vss vss vvdd vvdd park         sky130_fd_sc_hd__buf_4
Xdrive_enable latch_en_q vss vss vvdd vvdd latch_en     sky130_fd_sc_hd__buf_4
Xdrive_ref    ref_sel_q  vss vss vvdd vvdd ref_sel      sky130_fd_sc_hd__buf_4
Xdrive_low    ref_low_q  vss vss vvdd vvdd ref_sel_low  sky130_fd_sc_hd__buf_4
Xdrive_high   ref_high_q vss vss vvdd vvdd ref_sel_high sky130_fd_sc_hd__buf_4
Xdrive_row0   row0_q     vss vss vvdd vvdd row0         sky130_fd_sc_hd__buf_4
Xdrive_row1   row1_q     vss vss vvdd vvdd row1         sky130_fd_sc_hd__buf_4
Xdrive_row2   row2_q     vss vss vvdd vvdd row2         sky130_fd_sc_hd__buf_4
Xdrive_row3   row3_q     vss vss vvdd vvdd row3         sky130_fd_sc_hd__buf_4
Xdrive_strobe strobe_q   vss vss vvdd vvdd strobe       sky130_fd_sc_hd__buf_4
Xdrive_load0  load0_q    vss vss vvdd vvdd load0        sky130_fd_sc_hd__buf_4
Xdrive_load1  load1_q    vss vss vvdd vvdd load1        sky130_fd_sc_hd__buf_4
Xdrive_load2  load2_q    vss vss vvdd vvdd load2        sky130_fd_sc_hd__buf_4
Xdrive_load3  load3_q    vss vss vvdd vvdd load3        sky130_fd_sc_hd__buf_4
Xdrive_ready  ready_q    vss vss vvdd vvdd ready        sky130_fd_sc_hd__buf_4

* Output clamps while the reset holds. Each outlasts a buf_4's pull-up at any
* vvdd, and is off before the first load.
XMclamp_ready ready reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_load0 load0 reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_load1 load1 reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_load2 load2 reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_load3 load3 reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bias and sense columns
* ------------------------------------------------------------------------------

Xmirror vvdd vss ibias mirror_en precharge vbp vbc mirror_bias

* bias trunk wire estimates, 16 column pitches
Cvbp_wire vbp vss 40f
Cvbc_wire vbc vss 40f

Xcolumn0  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse0  fuse16 fuse32 fuse48 data0  sense_column
Xcolumn1  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse1  fuse17 fuse33 fuse49 data1  sense_column
Xcolumn2  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse2  fuse18 fuse34 fuse50 data2  sense_column
Xcolumn3  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse3  fuse19 fuse35 fuse51 data3  sense_column
Xcolumn4  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse4  fuse20 fuse36 fuse52 data4  sense_column
Xcolumn5  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse5  fuse21 fuse37 fuse53 data5  sense_column
Xcolumn6  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse6  fuse22 fuse38 fuse54 data6  sense_column
Xcolumn7  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse7  fuse23 fuse39 fuse55 data7  sense_column
Xcolumn8  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse8  fuse24 fuse40 fuse56 data8  sense_column
Xcolumn9  vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse9  fuse25 fuse41 fuse57 data9  sense_column
Xcolumn10 vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse10 fuse26 fuse42 fuse58 data10 sense_column
Xcolumn11 vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse11 fuse27 fuse43 fuse59 data11 sense_column
Xcolumn12 vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse12 fuse28 fuse44 fuse60 data12 sense_column
Xcolumn13 vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse13 fuse29 fuse45 fuse61 data13 sense_column
Xcolumn14 vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse14 fuse30 fuse46 fuse62 data14 sense_column
Xcolumn15 vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse15 fuse31 fuse47 fuse63 data15 sense_column
.ends frafuse

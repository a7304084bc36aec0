* ==============================================================================
* sense_latch.spice: PMOS-input StrongARM with NAND SR latch
* ==============================================================================

.include sizes.spice

.subckt sense_latch vvdd vss inp inn strobe enable data

* ------------------------------------------------------------------------------
* Strobe phases
* ------------------------------------------------------------------------------

* small, the strobe line carries 16 columns
XMphase1_p strobe_n   strobe   vvdd vvdd sky130_fd_pr__pfet_01v8 w=1   l=0.15
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMphase1_n strobe_n   strobe   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMphase2_p strobe_d   strobe_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=1   l=0.15
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
XMphase2_n strobe_d   strobe_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* drives the tail and the resets
XMphase3_p evaluate_n strobe_d vvdd vvdd sky130_fd_pr__pfet_01v8 w=3   l=0.15
+ ad=0.87  as=0.87  pd=6.58 ps=6.58
XMphase3_n evaluate_n strobe_d vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Input capacitors
* ------------------------------------------------------------------------------
* The inputs are wired straight to the pair. The kick of the tail lands
* hardest on the side behind the larger resistance, which is the side that a
* correct decision needs higher for either fuse state. These capacitors, equal
* on both sides, damp it. Without them the flip points at ff move from +59
* and -23 mV to +92 and -54 mV, while the offset sigma stays the same.

* inverted PMOS, as large as the pair
XMhold_p vvdd inp vvdd vvdd sky130_fd_pr__pfet_01v8 w={pair_width} l=0.5
+ ad={0.29*pair_width} as={0.29*pair_width} pd={2*pair_width+0.58} ps={2*pair_width+0.58}
XMhold_n vvdd inn vvdd vvdd sky130_fd_pr__pfet_01v8 w={pair_width} l=0.5
+ ad={0.29*pair_width} as={0.29*pair_width} pd={2*pair_width+0.58} ps={2*pair_width+0.58}

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
* The side whose gate sits lower conducts more and wins, so inn drives the set
* side and out_set rises when inp is above inn.

* A stronger tail decides faster at ss but drives the pair harder at ff, where
* the pair's gain and so the offset suffer. A tail of W = 1, L = 1 um halved
* the cross-coupled share of the offset but decided in 3.4 ns at ss.
XMtail tail evaluate_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair, long for matching
XMin_p drain_clear inp tail vvdd sky130_fd_pr__pfet_01v8 w={pair_width} l=0.5
+ ad={0.29*pair_width} as={0.29*pair_width} pd={2*pair_width+0.58} ps={2*pair_width+0.58}
XMin_n drain_set   inn tail vvdd sky130_fd_pr__pfet_01v8 w={pair_width} l=0.5
+ ad={0.29*pair_width} as={0.29*pair_width} pd={2*pair_width+0.58} ps={2*pair_width+0.58}

* The decision is taken within about 100 ps, so the pair gains only about
* three before the cross-coupled devices regenerate, and their threshold
* mismatch reaches the input divided by little more than that. The PMOS are
* wide at minimum length, which keeps their gain and lowers their mismatch.
* The NMOS regenerate only after the outputs have risen and can be longer.
XMcross_pc out_clear out_set   drain_clear vvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcross_ps out_set   out_clear drain_set   vvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcross_nc out_clear out_set   vss         vss  sky130_fd_pr__nfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcross_ns out_set   out_clear vss         vss  sky130_fd_pr__nfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output reset while strobe is low, small to load the outputs little
XMreset_clear out_clear evaluate_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMreset_set   out_set   evaluate_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* The pair's drains are reset too. Left floating they kept the last decision's
* levels, about 40 mV apart, and kicked the next one towards it.
XMreset_drain_clear drain_clear evaluate_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMreset_drain_set   drain_set   evaluate_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Active-low set and clear
* ------------------------------------------------------------------------------

* Equal loads on both outputs. The NMOS are the wider, so that set_n and
* clear_n fall early. The losing output stays below 0.7 V in a 50 mV read.
XMinvert_cp clear_n out_clear vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvert_cn clear_n out_clear vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinvert_sp set_n   out_set   vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvert_sn set_n   out_set   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* NAND SR latch and output buffer
* ------------------------------------------------------------------------------

* A high data passes three stages (q rising, q_n falling, data rising), so
* the devices on that path are the wider ones.

* q = nand(set_n, q_n)
XMq_p1  q      set_n   vvdd   vvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq_p2  q      q_n     vvdd   vvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq_n1  q      set_n   q_mid  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_n2  q_mid  q_n     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* q_n = nand(clear_n, q, enable)
* A low enable holds q_n high and data low, also while vvdd ramps, where the
* NAND latch would otherwise power up set.
XMqn_p1 q_n    clear_n vvdd   vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqn_p2 q_n    q       vvdd   vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqn_p3 q_n    enable  vvdd   vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqn_n1 q_n    clear_n qn_mid vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqn_n2 qn_mid q       qn_low vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqn_n3 qn_low enable  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* drives the data line to the macro edge
XMout_p data q_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout_n data q_n vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sense_latch

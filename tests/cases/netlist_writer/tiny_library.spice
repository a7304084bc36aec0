* Hand-written cell library for tests/test_netlist_writer.py. The pin orders
* differ from the kit's on purpose.

.subckt sky130_fd_sc_hd__inv_1 Y VPWR A VGND VNB VPB
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 Q RESET_B VGND VNB
+ VPB VPWR D CLK
.ends

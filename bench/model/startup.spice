* ==============================================================================
* startup.spice: leg current through the precharge, and the row edges
* ==============================================================================
* Included after the corner's header and cells. The sequence runs as in the
* column bench up to row 1's select, with the rails up 85 ns before enable, and
* the run ends where the sequence disables the mirror.

.param t_enable = 100n
.param period   = 20n
.param edge     = 0.2n
.csparam stop_time = {t_enable + 9*period}

* ------------------------------------------------------------------------------
* Supplies and bias sink
* ------------------------------------------------------------------------------

Vvvdd  vvdd  0 PWL(0 0 5n 0 15n {vdd})
Vbench bench 0 PWL(0 0 5n 0 15n {vdd})

Iref bench sink_gate PWL(0 0 10n 0 40n 50u)
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
Cibias_wire ibias 0 50f

* ------------------------------------------------------------------------------
* Sequence through the bench's kit buffers
* ------------------------------------------------------------------------------

Vmirror_en mirror_en_in 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd})
Vprecharge precharge_in 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+ {t_enable+period} {vdd} {t_enable+period+edge} 0)
Vpark      park_in      0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+ {t_enable+period} {vdd} {t_enable+period+edge} 0)
Vrow0      row0_in      0 PWL(0 0 {t_enable+period} 0 {t_enable+period+edge} {vdd}
+ {t_enable+3*period} {vdd} {t_enable+3*period+edge} 0)
Vrow1      row1_in      0 PWL(0 0 {t_enable+3*period} 0 {t_enable+3*period+edge} {vdd})

Xbuffer_mirror_en mirror_en_in 0 0 bench bench mirror_en sky130_fd_sc_hd__buf_4
Xbuffer_precharge precharge_in 0 0 bench bench precharge sky130_fd_sc_hd__buf_4
Xbuffer_park      park_in      0 0 bench bench park      sky130_fd_sc_hd__buf_4
Xbuffer_row0      row0_in      0 0 bench bench row0      sky130_fd_sc_hd__buf_4
Xbuffer_row1      row1_in      0 0 bench bench row1      sky130_fd_sc_hd__buf_4

* gates and wires of the 15 other columns on each line
Crow0_others row0 0 {15*(1.8f*select_width+2f)}
Crow1_others row1 0 {15*(1.8f*select_width+2f)}
Cpark_wire   park 0 {15*2f}

* ------------------------------------------------------------------------------
* Column and loads
* ------------------------------------------------------------------------------

Xmirror vvdd 0 ibias mirror_en precharge vbp vbc mirror_bias
Cvbp_wire vbp 0 40f
Cvbc_wire vbc 0 40f

Xcolumn vvdd 0 vbp vbc park bench bench 0 0 row0 row1 0 0 0 fuse0 fuse1 fuse2 fuse3 data
+ sense_column
Rfuse0 fuse0 0 300
Rfuse1 fuse1 0 5k
Rfuse2 fuse2 0 300
Rfuse3 fuse3 0 5k

* leg current probed in the reference output of load 1
Xload1  vvdd 0 vbp vbc load_bl1  probe1     park leg_source
Vprobe probe1 load_ref1 0
Xload2  vvdd 0 vbp vbc load_bl2  load_ref2  park leg_source
Xload3  vvdd 0 vbp vbc load_bl3  load_ref3  park leg_source
Xload4  vvdd 0 vbp vbc load_bl4  load_ref4  park leg_source
Xload5  vvdd 0 vbp vbc load_bl5  load_ref5  park leg_source
Xload6  vvdd 0 vbp vbc load_bl6  load_ref6  park leg_source
Xload7  vvdd 0 vbp vbc load_bl7  load_ref7  park leg_source
Xload8  vvdd 0 vbp vbc load_bl8  load_ref8  park leg_source
Xload9  vvdd 0 vbp vbc load_bl9  load_ref9  park leg_source
Xload10 vvdd 0 vbp vbc load_bl10 load_ref10 park leg_source
Xload11 vvdd 0 vbp vbc load_bl11 load_ref11 park leg_source
Xload12 vvdd 0 vbp vbc load_bl12 load_ref12 park leg_source
Xload13 vvdd 0 vbp vbc load_bl13 load_ref13 park leg_source
Xload14 vvdd 0 vbp vbc load_bl14 load_ref14 park leg_source
Xload15 vvdd 0 vbp vbc load_bl15 load_ref15 park leg_source
Rload_bl1  load_bl1  0 {ref_resistance}
Rload_bl2  load_bl2  0 {ref_resistance}
Rload_bl3  load_bl3  0 {ref_resistance}
Rload_bl4  load_bl4  0 {ref_resistance}
Rload_bl5  load_bl5  0 {ref_resistance}
Rload_bl6  load_bl6  0 {ref_resistance}
Rload_bl7  load_bl7  0 {ref_resistance}
Rload_bl8  load_bl8  0 {ref_resistance}
Rload_bl9  load_bl9  0 {ref_resistance}
Rload_bl10 load_bl10 0 {ref_resistance}
Rload_bl11 load_bl11 0 {ref_resistance}
Rload_bl12 load_bl12 0 {ref_resistance}
Rload_bl13 load_bl13 0 {ref_resistance}
Rload_bl14 load_bl14 0 {ref_resistance}
Rload_bl15 load_bl15 0 {ref_resistance}
Rload_ref1  load_ref1  0 {ref_resistance}
Rload_ref2  load_ref2  0 {ref_resistance}
Rload_ref3  load_ref3  0 {ref_resistance}
Rload_ref4  load_ref4  0 {ref_resistance}
Rload_ref5  load_ref5  0 {ref_resistance}
Rload_ref6  load_ref6  0 {ref_resistance}
Rload_ref7  load_ref7  0 {ref_resistance}
Rload_ref8  load_ref8  0 {ref_resistance}
Rload_ref9  load_ref9  0 {ref_resistance}
Rload_ref10 load_ref10 0 {ref_resistance}
Rload_ref11 load_ref11 0 {ref_resistance}
Rload_ref12 load_ref12 0 {ref_resistance}
Rload_ref13 load_ref13 0 {ref_resistance}
Rload_ref14 load_ref14 0 {ref_resistance}
Rload_ref15 load_ref15 0 {ref_resistance}

.control
set num_threads=1
save v(mirror_en) v(precharge_in) v(row0) i(vprobe) v(row0_in)
tran 0.02n $&stop_time
wrdata startup.txt v(mirror_en) v(precharge_in) v(row0) i(vprobe) v(row0_in)
.endc

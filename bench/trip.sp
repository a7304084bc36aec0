trip: fuse resistance at which one column's read changes, three modes
* ==============================================================================
* trip.sp: trip resistance of each read mode, by bisection
* ==============================================================================

.include ../netlist/sizes.spice
.include ../netlist/mirror_bias.spice
.include ../netlist/leg_source.spice
.include ../netlist/sense_column.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* Row 0 stays selected while the mirror runs, and the latch decides at every
* strobe. Each mode takes reads cycles: steps bisection reads on a log scale
* between range_low and range_high, then a 300 ohm and a 5 kohm read. The
* post-processor (frafuse.trip) holds the same schedule.

.param t_enable   = 100n
.param period     = 20n
.param edge       = 0.2n
.param t_first    = {t_enable + 2*period}
.param steps      = 12
.param reads      = {steps + 2}
.param range_low  = 400
.param range_high = 10k
.param x_centre   = {0.5*(ln(range_low) + ln(range_high))}
.param x_half     = {0.5*(ln(range_high) - ln(range_low))}
.param t_low      = {t_first + (reads - 1)*period + 7n}
.param t_high     = {t_first + (2*reads - 1)*period + 7n}
.csparam stop_time = {t_first + (3*reads - 1)*period + 15n}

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
* Sequence
* ------------------------------------------------------------------------------
* Cycle 0 precharges and parks as in a read. The reference select moves from
* the normal branch to the low and then the high one 7 ns after the strobe of
* the last read of each mode.

Vmirror_en  mirror_en_in 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd})
Vprecharge  precharge_in 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+ {t_enable+period} {vdd} {t_enable+period+edge} 0)
Vpark       park_in      0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+ {t_enable+period} {vdd} {t_enable+period+edge} 0)
Venable     enable_in    0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd})
Vnormal     normal_in    0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd} {t_low} {vdd} {t_low+edge} 0)
Vlow        low_in       0 PWL(0 0 {t_low} 0 {t_low+edge} {vdd} {t_high} {vdd} {t_high+edge} 0)
Vhigh       high_in      0 PWL(0 0 {t_high} 0 {t_high+edge} {vdd})
Vrow0       row0_in      0 PWL(0 0 {t_enable+period} 0 {t_enable+period+edge} {vdd})
Vstrobe     strobe_in    0 PULSE(0 {vdd} {t_first} {edge} {edge} {period/2-edge} {period})

Xbuffer_mirror_en mirror_en_in 0 0 bench bench mirror_en    sky130_fd_sc_hd__buf_4
Xbuffer_precharge precharge_in 0 0 bench bench precharge    sky130_fd_sc_hd__buf_4
Xbuffer_park      park_in      0 0 bench bench park         sky130_fd_sc_hd__buf_4
Xbuffer_latch_en  enable_in    0 0 bench bench latch_en     sky130_fd_sc_hd__buf_4
Xbuffer_ref_sel   normal_in    0 0 bench bench ref_sel      sky130_fd_sc_hd__buf_4
Xbuffer_low       low_in       0 0 bench bench ref_sel_low  sky130_fd_sc_hd__buf_4
Xbuffer_high      high_in      0 0 bench bench ref_sel_high sky130_fd_sc_hd__buf_4
Xbuffer_row0      row0_in      0 0 bench bench row0         sky130_fd_sc_hd__buf_4
Xbuffer_strobe    strobe_in    0 0 bench bench strobe       sky130_fd_sc_hd__buf_4

* unselected rows
Vrow1 row1 0 0
Vrow2 row2 0 0
Vrow3 row3 0 0

* gates and wires of the 15 other columns on each line
Crow0_others    row0         0 {15*(1.8f*select_width+2f)}
Cref_sel_others ref_sel      0 {15*(1.8f*select_width+2f)}
Clow_others     ref_sel_low  0 {15*(1.8f*select_width+2f)}
Chigh_others    ref_sel_high 0 {15*(1.8f*select_width+2f)}
Cenable_others  latch_en     0 {15*7f}
Cstrobe_others  strobe       0 {15*7f}
Cpark_wire      park         0 {15*2f}

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------

Xmirror vvdd 0 ibias mirror_en precharge vbp vbc mirror_bias
Cvbp_wire vbp 0 40f
Cvbc_wire vbc 0 40f

Xcolumn vvdd 0 vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse0 fuse1 fuse2 fuse3 data sense_column

Rfuse1 fuse1 0 300
Rfuse2 fuse2 0 300
Rfuse3 fuse3 0 300

Xshadow data 0 0 0 bench bench shadow sky130_fd_sc_hd__dlxtp_1
Cdata_wire data 0 20f

* ------------------------------------------------------------------------------
* Bench-side fuse
* ------------------------------------------------------------------------------
* Row 0's fuse is exp(v(x)) ohm. In a window from 6 to 8 ns after each strobe,
* once the latch has decided, x steps down by x_half/2^(k+1) after read k of a
* mode that read blown and up after one that read intact. After the last
* bisection read it is forced to 300 ohm, then to 5 kohm, then back to the
* centre for the next mode. A 1 Tohm leak to the centre gives x its operating
* point and moves it by microvolts over the run.

.param x_cap       = 1p
.param window      = 2n
.param force_g     = 10m

Vwindow window 0 PULSE(0 1 {t_first+6n} 0.1n 0.1n {window-0.2n} {period})
Bcycle  cycle  0 V = floor((time - {t_first})/{period} + 1e-6)
Bread   read   0 V = v(cycle) - {reads}*floor(v(cycle)/{reads} + 1e-6)
Btarget target 0 V = v(read) < {steps - 1.5} ? {x_centre}
+                  : (v(read) < {steps - 0.5} ? {ln(300)}
+                  : (v(read) < {steps + 0.5} ? {ln(5000)} : {x_centre}))
Bx 0 x I = v(window) * (v(read) < {steps - 1.5}
+          ? {x_cap/(window - 0.1n)*x_half}*pow(0.5, v(read) + 1)*(v(data) > {vdd/2} ? -1 : 1)
+          : {force_g}*(v(target) - v(x)))
Cx x 0 {x_cap}
Vcentre centre 0 {x_centre}
Rleak x centre 1e12

Bfuse fuse0 0 I = v(fuse0)/exp(v(x))

* ------------------------------------------------------------------------------
* Leg loads of the 15 other columns
* ------------------------------------------------------------------------------

Xload1  vvdd 0 vbp vbc bitline1  reference1  park leg_source
Xload2  vvdd 0 vbp vbc bitline2  reference2  park leg_source
Xload3  vvdd 0 vbp vbc bitline3  reference3  park leg_source
Xload4  vvdd 0 vbp vbc bitline4  reference4  park leg_source
Xload5  vvdd 0 vbp vbc bitline5  reference5  park leg_source
Xload6  vvdd 0 vbp vbc bitline6  reference6  park leg_source
Xload7  vvdd 0 vbp vbc bitline7  reference7  park leg_source
Xload8  vvdd 0 vbp vbc bitline8  reference8  park leg_source
Xload9  vvdd 0 vbp vbc bitline9  reference9  park leg_source
Xload10 vvdd 0 vbp vbc bitline10 reference10 park leg_source
Xload11 vvdd 0 vbp vbc bitline11 reference11 park leg_source
Xload12 vvdd 0 vbp vbc bitline12 reference12 park leg_source
Xload13 vvdd 0 vbp vbc bitline13 reference13 park leg_source
Xload14 vvdd 0 vbp vbc bitline14 reference14 park leg_source
Xload15 vvdd 0 vbp vbc bitline15 reference15 park leg_source

Rbitline1  bitline1  0 {ref_resistance}
Rbitline2  bitline2  0 {ref_resistance}
Rbitline3  bitline3  0 {ref_resistance}
Rbitline4  bitline4  0 {ref_resistance}
Rbitline5  bitline5  0 {ref_resistance}
Rbitline6  bitline6  0 {ref_resistance}
Rbitline7  bitline7  0 {ref_resistance}
Rbitline8  bitline8  0 {ref_resistance}
Rbitline9  bitline9  0 {ref_resistance}
Rbitline10 bitline10 0 {ref_resistance}
Rbitline11 bitline11 0 {ref_resistance}
Rbitline12 bitline12 0 {ref_resistance}
Rbitline13 bitline13 0 {ref_resistance}
Rbitline14 bitline14 0 {ref_resistance}
Rbitline15 bitline15 0 {ref_resistance}
Rreference1  reference1  0 {ref_resistance}
Rreference2  reference2  0 {ref_resistance}
Rreference3  reference3  0 {ref_resistance}
Rreference4  reference4  0 {ref_resistance}
Rreference5  reference5  0 {ref_resistance}
Rreference6  reference6  0 {ref_resistance}
Rreference7  reference7  0 {ref_resistance}
Rreference8  reference8  0 {ref_resistance}
Rreference9  reference9  0 {ref_resistance}
Rreference10 reference10 0 {ref_resistance}
Rreference11 reference11 0 {ref_resistance}
Rreference12 reference12 0 {ref_resistance}
Rreference13 reference13 0 {ref_resistance}
Rreference14 reference14 0 {ref_resistance}
Rreference15 reference15 0 {ref_resistance}

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* frafuse.trip reads the strobes, the selects, the decisions and the fuse from
* trip_record.txt, on a 0.1 ns grid.

.control
save v(strobe) v(data) v(x) v(ref_sel) v(ref_sel_low) v(ref_sel_high) v(xcolumn.bl) v(xcolumn.ref)
tran 0.1n $&stop_time

set record_plot = $curplot
let record_end = time[length(time) - 1]
compose record_time start=0 stop=$&record_end step=0.1n
setplot new
let time = {$record_plot}.record_time
setscale time
let strobe = interpolate({$record_plot}.v(strobe))
let data = interpolate({$record_plot}.v(data))
let fuse = exp(interpolate({$record_plot}.v(x)))
let normal = interpolate({$record_plot}.v(ref_sel))
let low = interpolate({$record_plot}.v(ref_sel_low))
let high = interpolate({$record_plot}.v(ref_sel_high))
let bl = interpolate({$record_plot}.v(xcolumn.bl))
let ref = interpolate({$record_plot}.v(xcolumn.ref))
set wr_singlescale
set wr_vecnames
wrdata trip_record.txt strobe data fuse normal low high bl ref
unset wr_singlescale
unset wr_vecnames
setplot $record_plot
.endc

.end

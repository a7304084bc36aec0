column: sense column read from mirror enable, both fuse states
* ==============================================================================
* column.sp: sense column read from mirror enable
* ==============================================================================

.include ../netlist/sizes.spice
.include ../netlist/mirror_bias.spice
.include ../netlist/leg_source.spice
.include ../netlist/sense_column.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* Cycle k of the sequence starts at t_enable + k*period.

.param t_enable = 100n
.param period   = 20n
.param edge     = 0.2n
.csparam stop_time = {t_enable + 10*period + 15n}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Both rails ramp up from 0 V as after power-down, so the floating bitline
* starts discharged.
Vvvdd  vvdd  0 PWL(0 0 5n 0 15n {vdd})
Vbench bench 0 PWL(0 0 5n 0 15n {vdd})

* ------------------------------------------------------------------------------
* Bias sink
* ------------------------------------------------------------------------------
* The host's 50 uA sink, an NMOS mirror with its own compliance, settled
* 50 ns before mirror enable.

Iref bench sink_gate PWL(0 0 10n 0 40n 50u)
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
Cibias_wire ibias 0 50f

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Sequencer edges at the inputs of kit buffers on the bench supply.

Vmirror_en  mirror_en_in 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+ {t_enable+9*period} {vdd} {t_enable+9*period+edge} 0)
Vprecharge  precharge_in 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+ {t_enable+period} {vdd} {t_enable+period+edge} 0)
Vpark       park_in      0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+ {t_enable+period} {vdd} {t_enable+period+edge} 0)
Vref_sel    ref_sel_in   0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+ {t_enable+9.5*period} {vdd} {t_enable+9.5*period+edge} 0)
Vlow        low_in       0 0
Vhigh       high_in      0 0
Vrow0       row0_in      0 PWL(0 0 {t_enable+period} 0 {t_enable+period+edge} {vdd}
+ {t_enable+3*period} {vdd} {t_enable+3*period+edge} 0)
Vrow1       row1_in      0 PWL(0 0 {t_enable+3*period} 0 {t_enable+3*period+edge} {vdd}
+ {t_enable+5*period} {vdd} {t_enable+5*period+edge} 0)
Vrow2       row2_in      0 PWL(0 0 {t_enable+5*period} 0 {t_enable+5*period+edge} {vdd}
+ {t_enable+7*period} {vdd} {t_enable+7*period+edge} 0)
Vrow3       row3_in      0 PWL(0 0 {t_enable+7*period} 0 {t_enable+7*period+edge} {vdd}
+ {t_enable+9*period} {vdd} {t_enable+9*period+edge} 0)
Vstrobe     strobe_in    0 PWL(0 0
+ {t_enable+2*period} 0 {t_enable+2*period+edge} {vdd} {t_enable+2.5*period} {vdd} {t_enable+2.5*period+edge} 0
+ {t_enable+4*period} 0 {t_enable+4*period+edge} {vdd} {t_enable+4.5*period} {vdd} {t_enable+4.5*period+edge} 0
+ {t_enable+6*period} 0 {t_enable+6*period+edge} {vdd} {t_enable+6.5*period} {vdd} {t_enable+6.5*period+edge} 0
+ {t_enable+8*period} 0 {t_enable+8*period+edge} {vdd} {t_enable+8.5*period} {vdd} {t_enable+8.5*period+edge} 0)

Xbuffer_mirror_en mirror_en_in 0 0 bench bench mirror_en sky130_fd_sc_hd__buf_4
Xbuffer_precharge precharge_in 0 0 bench bench precharge sky130_fd_sc_hd__buf_4
Xbuffer_park      park_in      0 0 bench bench park      sky130_fd_sc_hd__buf_4
Xbuffer_latch_en  ref_sel_in   0 0 bench bench latch_en  sky130_fd_sc_hd__buf_4
Xbuffer_ref_sel   ref_sel_in   0 0 bench bench ref_sel   sky130_fd_sc_hd__buf_4
Xbuffer_low       low_in       0 0 bench bench ref_sel_low  sky130_fd_sc_hd__buf_4
Xbuffer_high      high_in      0 0 bench bench ref_sel_high sky130_fd_sc_hd__buf_4
Xbuffer_row0      row0_in      0 0 bench bench row0      sky130_fd_sc_hd__buf_4
Xbuffer_row1      row1_in      0 0 bench bench row1      sky130_fd_sc_hd__buf_4
Xbuffer_row2      row2_in      0 0 bench bench row2      sky130_fd_sc_hd__buf_4
Xbuffer_row3      row3_in      0 0 bench bench row3      sky130_fd_sc_hd__buf_4
Xbuffer_strobe    strobe_in    0 0 bench bench strobe    sky130_fd_sc_hd__buf_4

* gates and wires of the 15 other columns on each line
Crow0_others    row0    0 {15*(1.8f*select_width+2f)}
Crow1_others    row1    0 {15*(1.8f*select_width+2f)}
Crow2_others    row2    0 {15*(1.8f*select_width+2f)}
Crow3_others    row3    0 {15*(1.8f*select_width+2f)}
Cref_sel_others ref_sel 0 {15*(1.8f*select_width+2f)}
Clow_others     ref_sel_low  0 {15*(1.8f*select_width+2f)}
Chigh_others    ref_sel_high 0 {15*(1.8f*select_width+2f)}
Cenable_others  latch_en 0 {15*7f}
Cstrobe_others  strobe  0 {15*7f}
Cpark_wire      park    0 {15*2f}

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------
* Rows 0 and 2 hold intact fuses, rows 1 and 3 blown ones.

Xmirror vvdd 0 ibias mirror_en precharge vbp vbc mirror_bias
Cvbp_wire vbp 0 40f
Cvbc_wire vbc 0 40f

Xcolumn vvdd 0 vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high row0 row1 row2 row3 strobe
+ fuse0 fuse1 fuse2 fuse3 data sense_column

Rfuse0 fuse0 0 300
Rfuse1 fuse1 0 5k
Rfuse2 fuse2 0 300
Rfuse3 fuse3 0 5k

* host shadow latch input
Xshadow data 0 0 0 bench bench shadow sky130_fd_sc_hd__dlxtp_1
Cdata_wire data 0 20f

* ------------------------------------------------------------------------------
* Leg loads of the 15 other columns
* ------------------------------------------------------------------------------
* Leg current is probed in the reference output of load 1.

Xload1  vvdd 0 vbp vbc bitline1  probe1    park leg_source
Vprobe probe1 reference1 0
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
* Measurements
* ------------------------------------------------------------------------------

.control
save v(mirror_en) v(precharge) v(row0) v(row1) v(row2) v(row3) v(strobe) v(data) v(vvdd)
+ v(xcolumn.bl) v(xcolumn.ref) v(vbp) v(vbc) v(ibias) i(vprobe)
tran 0.1n $&stop_time

let half = vecmax(v(vvdd))/2
meas tran t_enable when v(mirror_en)=$&half rise=1
meas tran t_disable when v(mirror_en)=$&half fall=1
meas tran t_select0 when v(row0)=$&half rise=1
meas tran t_select1 when v(row1)=$&half rise=1
meas tran t_select2 when v(row2)=$&half rise=1
meas tran t_select3 when v(row3)=$&half rise=1
meas tran t_strobe0 when v(strobe)=$&half rise=1
meas tran t_strobe1 when v(strobe)=$&half rise=2
meas tran t_strobe2 when v(strobe)=$&half rise=3
meas tran t_strobe3 when v(strobe)=$&half rise=4

* sense differential, positive for a right decision
let blown_diff = v(xcolumn.bl) - v(xcolumn.ref)
meas tran diff0 find blown_diff at=$&t_strobe0
meas tran diff1 find blown_diff at=$&t_strobe1
meas tran diff2 find blown_diff at=$&t_strobe2
meas tran diff3 find blown_diff at=$&t_strobe3
let margin = vector(4)
let margin[0] = -diff0
let margin[1] = diff1
let margin[2] = -diff2
let margin[3] = diff3
let differential_mv = 1000*vecmin(margin)

* Settling: last time outside 5 mV of the level just before deselect, looked
* for up to the strobe, or up to deselect for a row still unsettled then.
let t_deselect = vector(4)
let t_deselect[0] = t_select1
let t_deselect[1] = t_select2
let t_deselect[2] = t_select3
let t_deselect[3] = t_disable
let t_select = vector(4)
let t_select[0] = t_select0
let t_select[1] = t_select1
let t_select[2] = t_select2
let t_select[3] = t_select3
let t_strobe = vector(4)
let t_strobe[0] = t_strobe0
let t_strobe[1] = t_strobe1
let t_strobe[2] = t_strobe2
let t_strobe[3] = t_strobe3
let settle = vector(4)
let row = 0
while row < 4
  let t_final = t_deselect[row] - 0.5n
  meas tran final find blown_diff at=$&t_final
  let outside = abs(blown_diff - final) gt 5m
  let window = (time ge t_select[row]) * (time le t_strobe[row])
  let settle[row] = vecmax(outside*window*time) - t_select[row]
  let t_check = t_strobe[row]
  meas tran at_strobe find blown_diff at=$&t_check
  if abs(at_strobe - final) gt 5m
    let late_window = (time ge t_select[row]) * (time le t_final)
    let settle[row] = vecmax(outside*late_window*time) - t_select[row]
  end
  let row = row + 1
end
let settling_ns = 1e9*vecmax(settle)

* mirror start-up: last time the probed leg is outside 2% of its final current
let t_final = t_disable - 1n
meas tran leg_final find i(vprobe) at=$&t_final
let leg_outside = abs(i(vprobe)/leg_final - 1) gt 0.02
let leg_window = (time ge t_enable) * (time le t_final)
let mirror_start_ns = 1e9*(vecmax(leg_outside*leg_window*time) - t_enable)

* Precharge landing: peak leg current over final, and its distance from final
* as the precharge ends. The precharge buffer can cross half vdd while the
* supply ramps, so the edge is looked for from mirror enable on.
let leg_overshoot_pct = 100*(vecmax(i(vprobe)*leg_window)/leg_final - 1)
meas tran t_precharge_end when v(precharge)=$&half fall=1 td=$&t_enable
meas tran leg_landed find i(vprobe) at=$&t_precharge_end
let leg_landing_pct = 100*abs(leg_landed/leg_final - 1)

* Highest bitline level over the read. The bitline floats before cycle 0 and
* the supply ramp lifts it, so the first nanosecond of park is left out.
let read_window = (time ge t_enable + 1n) * (time le t_disable)
let bitline_max_v = vecmax(v(xcolumn.bl)*read_window)

* latch output half a cycle after each strobe, expected 0 1 0 1
let errors = 0
let row = 0
while row < 4
  let t_sample = t_strobe[row] + 15n
  meas tran sampled find v(data) at=$&t_sample
  let expected = row - 2*floor(row/2)
  if (sampled gt half) ne expected
    let errors = errors + 1
  end
  let row = row + 1
end
let data_errors = errors

echo "differential_mv = $&differential_mv"
echo "settling_ns = $&settling_ns"
echo "mirror_start_ns = $&mirror_start_ns"
echo "leg_overshoot_pct = $&leg_overshoot_pct"
echo "leg_landing_pct = $&leg_landing_pct"
echo "bitline_max_v = $&bitline_max_v"
echo "data_errors = $&data_errors"

* Waveforms for the datasheet, on a 0.2 ns grid in the run folder. The grid
* gets a plot of its own, and the tran plot and wrdata's defaults are restored
* afterwards for any lines added below.
set waveform_plot = $curplot
let waveform_end = time[length(time) - 1]
compose waveform_time start=0 stop=$&waveform_end step=0.2n
setplot new
let time = {$waveform_plot}.waveform_time
setscale time
let bl = interpolate({$waveform_plot}.v(xcolumn.bl))
let ref = interpolate({$waveform_plot}.v(xcolumn.ref))
let strobe = interpolate({$waveform_plot}.v(strobe))
let data = interpolate({$waveform_plot}.v(data))
set wr_singlescale
set wr_vecnames
wrdata column_waveforms.txt bl ref strobe data
unset wr_singlescale
unset wr_vecnames
setplot $waveform_plot
.endc

.end

column_dc: leg output flatness and ibias pin level
* ==============================================================================
* column_dc.sp: leg current against bitline level, ibias pin voltage
* ==============================================================================

.include ../netlist/sizes.spice
.include ../netlist/sense_column.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* The mirror is enabled at t_enable with the full column load. From t_sweep
* the bitline of one load leg steps from 0 to 0.4 V in 50 mV steps, and its
* current is sampled at the end of each step.

.param t_enable = 100n
.param period   = 20n
.param edge     = 0.2n
.param t_sweep  = 200n
.param dwell    = 40n
.csparam t_sweep = {t_sweep}
.csparam dwell   = {dwell}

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
* Controls
* ------------------------------------------------------------------------------
* Enable and precharge as in cycles 0 and 1, with the reference selected.

Vmirror_en  mirror_en_in 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd})
Vprecharge  precharge_in 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd}
+ {t_enable+period} {vdd} {t_enable+period+edge} 0)
Vref_sel    ref_sel_in   0 PWL(0 0 {t_enable} 0 {t_enable+edge} {vdd})

Xbuffer_mirror_en mirror_en_in 0 0 bench bench mirror_en sky130_fd_sc_hd__buf_4
Xbuffer_precharge precharge_in 0 0 bench bench precharge sky130_fd_sc_hd__buf_4
Xbuffer_ref_sel   ref_sel_in   0 0 bench bench ref_sel   sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Mirror and column load
* ------------------------------------------------------------------------------

Xmirror vvdd 0 ibias mirror_en precharge vbp vbc mirror_bias
Cvbp_wire vbp 0 40f
Cvbc_wire vbc 0 40f

* row 0 held on, so the column's own fuse leg conducts as in a read
Xcolumn vvdd 0 vbp vbc 0 ref_sel ref_sel 0 0 vvdd 0 0 0 0
+ fuse0 fuse1 fuse2 fuse3 data sense_column
Rfuse0 fuse0 0 300
Rfuse1 fuse1 0 5k
Rfuse2 fuse2 0 300
Rfuse3 fuse3 0 5k

* ------------------------------------------------------------------------------
* Leg under test and the other loads
* ------------------------------------------------------------------------------

Xload1  vvdd 0 vbp vbc swept     reference1  0 leg_source
Vswept swept 0 PWL(0 0 {t_sweep} 0
+ {t_sweep+1*dwell} 0    {t_sweep+1*dwell+edge} 0.05
+ {t_sweep+2*dwell} 0.05 {t_sweep+2*dwell+edge} 0.1
+ {t_sweep+3*dwell} 0.1  {t_sweep+3*dwell+edge} 0.15
+ {t_sweep+4*dwell} 0.15 {t_sweep+4*dwell+edge} 0.2
+ {t_sweep+5*dwell} 0.2  {t_sweep+5*dwell+edge} 0.25
+ {t_sweep+6*dwell} 0.25 {t_sweep+6*dwell+edge} 0.3
+ {t_sweep+7*dwell} 0.3  {t_sweep+7*dwell+edge} 0.35
+ {t_sweep+8*dwell} 0.35 {t_sweep+8*dwell+edge} 0.4)
Xload2  vvdd 0 vbp vbc bitline2  reference2  0 leg_source
Xload3  vvdd 0 vbp vbc bitline3  reference3  0 leg_source
Xload4  vvdd 0 vbp vbc bitline4  reference4  0 leg_source
Xload5  vvdd 0 vbp vbc bitline5  reference5  0 leg_source
Xload6  vvdd 0 vbp vbc bitline6  reference6  0 leg_source
Xload7  vvdd 0 vbp vbc bitline7  reference7  0 leg_source
Xload8  vvdd 0 vbp vbc bitline8  reference8  0 leg_source
Xload9  vvdd 0 vbp vbc bitline9  reference9  0 leg_source
Xload10 vvdd 0 vbp vbc bitline10 reference10 0 leg_source
Xload11 vvdd 0 vbp vbc bitline11 reference11 0 leg_source
Xload12 vvdd 0 vbp vbc bitline12 reference12 0 leg_source
Xload13 vvdd 0 vbp vbc bitline13 reference13 0 leg_source
Xload14 vvdd 0 vbp vbc bitline14 reference14 0 leg_source
Xload15 vvdd 0 vbp vbc bitline15 reference15 0 leg_source

Rreference1  reference1  0 {ref_resistance}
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
save v(ibias) i(vswept)
let t_stop = t_sweep + 9*dwell
tran 0.1n $&t_stop

let level = vector(9)
let row = 0
while row < 9
  let t_sample = t_sweep + (row + 1)*dwell - 1n
  meas tran sample find i(vswept) at=$&t_sample
  let level[row] = sample
  let row = row + 1
end
let leg_flatness_pct = 100*(vecmax(level) - vecmin(level))/abs(mean(level))
let t_bias = t_sweep - 5n
meas tran ibias_level find v(ibias) at=$&t_bias
let ibias_pin_v = ibias_level

echo "leg_flatness_pct = $&leg_flatness_pct"
echo "ibias_pin_v = $&ibias_pin_v"
.endc

.end

* ==============================================================================
* nodes.spice: sense nodes, select and leg current at the read point
* ==============================================================================
* Included after the corner's header and cells. The column reads a blown fuse
* on row 1 with the mirror on, loaded by the 15 other columns' legs.

* ------------------------------------------------------------------------------
* Supply, bias sink and static sequence
* ------------------------------------------------------------------------------

Vvvdd vvdd 0 {vdd}

Iref vvdd sink_gate 50u
XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

Von   on   0 {vdd}
Voff  off  0 0
Vpark park 0 0
Vrow1 row1 0 {vdd}
Vref_sel      ref_sel      0 {vdd}
Vref_sel_low  ref_sel_low  0 0
Vref_sel_high ref_sel_high 0 0

* ------------------------------------------------------------------------------
* Column and loads
* ------------------------------------------------------------------------------

Xmirror vvdd 0 ibias on off vbp vbc mirror_bias
Xcolumn vvdd 0 vbp vbc park on ref_sel ref_sel_low ref_sel_high off row1 off off off
+ fuse0 fuse1 fuse2 fuse3 data sense_column
Rfuse0 fuse0 0 300
Rfuse1 fuse1 0 5k
Rfuse2 fuse2 0 300
Rfuse3 fuse3 0 5k

Xload1  vvdd 0 vbp vbc load_bl1  load_ref1  off leg_source
Xload2  vvdd 0 vbp vbc load_bl2  load_ref2  off leg_source
Xload3  vvdd 0 vbp vbc load_bl3  load_ref3  off leg_source
Xload4  vvdd 0 vbp vbc load_bl4  load_ref4  off leg_source
Xload5  vvdd 0 vbp vbc load_bl5  load_ref5  off leg_source
Xload6  vvdd 0 vbp vbc load_bl6  load_ref6  off leg_source
Xload7  vvdd 0 vbp vbc load_bl7  load_ref7  off leg_source
Xload8  vvdd 0 vbp vbc load_bl8  load_ref8  off leg_source
Xload9  vvdd 0 vbp vbc load_bl9  load_ref9  off leg_source
Xload10 vvdd 0 vbp vbc load_bl10 load_ref10 off leg_source
Xload11 vvdd 0 vbp vbc load_bl11 load_ref11 off leg_source
Xload12 vvdd 0 vbp vbc load_bl12 load_ref12 off leg_source
Xload13 vvdd 0 vbp vbc load_bl13 load_ref13 off leg_source
Xload14 vvdd 0 vbp vbc load_bl14 load_ref14 off leg_source
Xload15 vvdd 0 vbp vbc load_bl15 load_ref15 off leg_source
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

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* Unit AC currents into the two sense nodes, switched on one at a time.

Iprobe_bl  0 xcolumn.bl  dc 0 ac 0
Iprobe_ref 0 xcolumn.ref dc 0 ac 0

.csparam gate_low  = {0.75*vdd}
.csparam gate_high = {vdd}

.control
set num_threads=1

* read point, row 1 fully on
op
let bitline_v = v(xcolumn.bl)
let fuse_v = v(fuse1)
let reference_v = v(xcolumn.ref)
echo "bitline_v = $&bitline_v"
echo "fuse_v = $&fuse_v"
echo "reference_v = $&reference_v"

* node admittances at 100 MHz
alter iprobe_bl acmag=1
ac lin 1 100meg 100meg
let z = v(xcolumn.bl)
let bitline_z_real = real(z)
let bitline_z_imag = imag(z)
echo "bitline_z_real = $&bitline_z_real"
echo "bitline_z_imag = $&bitline_z_imag"
alter iprobe_bl acmag=0
alter iprobe_ref acmag=1
ac lin 1 100meg 100meg
let z = v(xcolumn.ref)
let reference_z_real = real(z)
let reference_z_imag = imag(z)
echo "reference_z_real = $&reference_z_real"
echo "reference_z_imag = $&reference_z_imag"
alter iprobe_ref acmag=0

* row 1 gate to bitline, selected
alter vrow1 acmag=1
ac lin 1 100meg 100meg
let z = v(xcolumn.bl)
let row_bitline_real = real(z)
let row_bitline_imag = imag(z)
echo "row_bitline_real = $&row_bitline_real"
echo "row_bitline_imag = $&row_bitline_imag"
alter vrow1 acmag=0

* each margin branch in place of the normal one
alter vref_sel dc=0
alter vref_sel_low dc=$&gate_high
op
let reference_low_v = v(xcolumn.ref)
let reference_low_fuse_v = v(fuse1)
echo "reference_low_v = $&reference_low_v"
echo "reference_low_fuse_v = $&reference_low_fuse_v"
alter vref_sel_low dc=0
alter vref_sel_high dc=$&gate_high
op
let reference_high_v = v(xcolumn.ref)
let reference_high_fuse_v = v(fuse1)
echo "reference_high_v = $&reference_high_v"
echo "reference_high_fuse_v = $&reference_high_fuse_v"
alter vref_sel_high dc=0
alter vref_sel dc=$&gate_high

* select at three quarters of its gate drive
alter vrow1 dc=$&gate_low
op
let gate_low_bitline_v = v(xcolumn.bl)
let gate_low_fuse_v = v(fuse1)
echo "gate_low_bitline_v = $&gate_low_bitline_v"
echo "gate_low_fuse_v = $&gate_low_fuse_v"

* park alone
alter vrow1 dc=0
alter vpark dc=$&gate_high
op
let park_bitline_v = v(xcolumn.bl)
echo "park_bitline_v = $&park_bitline_v"
.endc

* ==============================================================================
* mirror_bias.spice: low-voltage cascode bias with gate-line precharge
* ==============================================================================

.include sizes.spice

.subckt mirror_bias vvdd vss ibias mirror_en precharge vbp vbc

* ------------------------------------------------------------------------------
* Diode branch
* ------------------------------------------------------------------------------
* bias_p is taken from the cascode drain, so the diode sits at the same
* source-drain voltage as every leg.

* W/L = 48 keeps ibias above 0.3 V at sf, -20 C
XMdiode diode_mid bias_p vvdd vvdd sky130_fd_pr__pfet_01v8 w={diode_width} l=0.5
+ ad={0.29*diode_width} as={0.29*diode_width} pd={2*diode_width+0.58} ps={2*diode_width+0.58}
XMdiode_cascode bias_p bias_c diode_mid vvdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
* under 20 mV at 50 uA
XMbias_switch bias_p mirror_en ibias vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* A standard-threshold diode against the lvt cascodes leaves about 0.5 V across
* each mirror device. vbc lands within 0.1 V of vbp at every corner, which the
* precharge relies on.

* 11 to 26 uA through 33 kohm
XMcascode_diode bias_c bias_c vvdd vvdd sky130_fd_pr__pfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XRcascode bias_c cascode_tail vss sky130_fd_pr__res_high_po w=0.35 l=32.15
XMcascode_switch cascode_tail mirror_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Park while disabled
* ------------------------------------------------------------------------------

XMpark_vbp vbp mirror_en vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_vbc vbc mirror_en vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Precharge sequence
* ------------------------------------------------------------------------------
* At the end of the cycle the lines first rejoin the bias nodes (join), then
* leave the boost (boost_on falls), and only then is the boost current stopped
* (sink_off), so no line is left floating or pulled by a released boost.

XMjoin_p join precharge vvdd vvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMjoin_n join precharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMboost_on_p boost_on join vvdd vvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMboost_on_n boost_on join vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink_off_p sink_off boost_on vvdd vvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_off_n sink_off boost_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Line switches
* ------------------------------------------------------------------------------
* The lines leave bias_p and bias_c for the precharge cycle. The diode branch
* then settles on its own small nodes within a few ns and is the replica that
* the boost copies.

XMjoin_vbp_n vbp join bias_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMjoin_vbp_p vbp precharge bias_p vvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMjoin_vbc_n vbc join bias_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMjoin_vbc_p vbc precharge bias_c vvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Boost current
* ------------------------------------------------------------------------------
* A double copy of the diode branch carries 100 uA into a 1:8 NMOS mirror.

XMcopy copy_mid bias_p vvdd vvdd sky130_fd_pr__pfet_01v8 w=48 l=0.5
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XMcopy_cascode sink_gate copy_gate copy_mid vvdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35
+ ad=13.92 as=13.92 pd=96.58 ps=96.58

* The copy is stopped at its cascode gate, because a switch in its drain would
* squeeze the cascode at ss.
XMcopy_switch copy_gate boost_on bias_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy_off copy_gate boost_on vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink_clear sink_gate sink_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* The sink's drain sits at the line level, 0.36 to 0.95 V, against about 0.8 V
* on the diode. L = 1 holds the ratio within 4% over that range.
XMsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=14 l=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58
XMsink boost sink_gate vss vss sky130_fd_pr__nfet_01v8 w=112 l=1
+ ad=32.48 as=32.48 pd=224.58 ps=224.58

* ------------------------------------------------------------------------------
* Boost
* ------------------------------------------------------------------------------
* Sixteen-fold copy of the diode branch, carrying sixteen times ibias, so it
* holds both lines at the diode's own current density for the precharge cycle.

XMboost_diode boost_mid boost vvdd vvdd sky130_fd_pr__pfet_01v8 w=384 l=0.5
+ ad=111.36 as=111.36 pd=768.58 ps=768.58
XMboost_cascode boost boost boost_mid vvdd sky130_fd_pr__pfet_01v8_lvt w=384 l=0.35
+ ad=111.36 as=111.36 pd=768.58 ps=768.58

* Wider switches kick vbp harder as they open, 1% of leg current for each mV.
XMshort_vbp_n boost boost_on vbp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMshort_vbp_p boost sink_off vbp vvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMshort_vbc_n boost boost_on vbc vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMshort_vbc_p boost sink_off vbc vvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends mirror_bias

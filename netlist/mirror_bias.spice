* ==============================================================================
* mirror_bias.spice: low-voltage cascode bias with gate-line precharge
* ==============================================================================

.subckt mirror_bias vvdd vss ibias mirror_en precharge vbp vbc

* ------------------------------------------------------------------------------
* Diode branch
* ------------------------------------------------------------------------------
* vbp is taken from the cascode drain, so the diode sits at the same
* source-drain voltage as every leg.

* W/L = 48 keeps ibias above 0.3 V at sf, -20 C
XMdiode diode_mid vbp vvdd vvdd sky130_fd_pr__pfet_01v8 w=24 l=0.5
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
XMdiode_cascode vbp vbc diode_mid vvdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
* under 20 mV at 50 uA
XMbias_switch vbp mirror_en ibias vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* A standard-threshold diode against the lvt cascodes leaves about 0.5 V across
* each mirror device. vbc lands within 0.1 V of vbp at every corner, which the
* precharge relies on.

* 11 to 26 uA through 33 kohm
XMcascode_diode vbc vbc vvdd vvdd sky130_fd_pr__pfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XRcascode vbc cascode_tail vss sky130_fd_pr__res_high_po w=0.35 l=32.15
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
* Precharge
* ------------------------------------------------------------------------------
* Eight-fold copy of the cascode bias branch, at the same current density, tied
* to vbp and vbc for the precharge cycle only.

XMhelper_diode helper helper vvdd vvdd sky130_fd_pr__pfet_01v8 w=48 l=0.5
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
* 33 kohm / 8
XRhelper helper helper_tail vss sky130_fd_pr__res_high_po w=0.35 l=3.17
XMhelper_switch helper_tail precharge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

XMshort_vbp helper precharge vbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMshort_vbc helper precharge vbc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mirror_bias

* ==============================================================================
* ref_leg.spice: three reference branches on the reference node
* ==============================================================================

.include sizes.spice

.subckt ref_leg ref ref_sel ref_sel_low ref_sel_high vss

* ------------------------------------------------------------------------------
* Normal branch
* ------------------------------------------------------------------------------

XMselect ref ref_sel ref_bottom vss sky130_fd_pr__nfet_01v8 w={select_width} l=0.15
+ ad={0.29*select_width} as={0.29*select_width} pd={2*select_width+0.58} ps={2*select_width+0.58}
XRreference ref_bottom vss vss sky130_fd_pr__res_high_po w=0.69 l={ref_length}

* ------------------------------------------------------------------------------
* Margin branches
* ------------------------------------------------------------------------------
* Each is a replica select on a res_high_po of its own, so the trip follows the
* branch's resistance at every corner. They take the places of two of the
* dummy selects.

XMselect_low ref ref_sel_low low_bottom vss sky130_fd_pr__nfet_01v8 w={select_width} l=0.15
+ ad={0.29*select_width} as={0.29*select_width} pd={2*select_width+0.58} ps={2*select_width+0.58}
XRlow low_bottom vss vss sky130_fd_pr__res_high_po w=0.69 l={ref_low_length}

XMselect_high ref ref_sel_high high_bottom vss sky130_fd_pr__nfet_01v8 w={select_width} l=0.15
+ ad={0.29*select_width} as={0.29*select_width} pd={2*select_width+0.58} ps={2*select_width+0.58}
XRhigh high_bottom vss vss sky130_fd_pr__res_high_po w=0.69 l={ref_high_length}

* ------------------------------------------------------------------------------
* Dummy select
* ------------------------------------------------------------------------------
* With it the reference node carries four select drains, as the bitline does,
* so kickback lands alike on both inputs.

XMdummy ref vss vss vss sky130_fd_pr__nfet_01v8 w={select_width} l=0.15
+ ad={0.29*select_width} as={0.29*select_width} pd={2*select_width+0.58} ps={2*select_width+0.58}

.ends ref_leg

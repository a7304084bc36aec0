* ==============================================================================
* ref_leg.spice: replica select and poly reference resistor
* ==============================================================================

.include sizes.spice

.subckt ref_leg ref ref_sel vss

* ------------------------------------------------------------------------------
* Replica select and reference
* ------------------------------------------------------------------------------

XMselect ref ref_sel ref_bottom vss sky130_fd_pr__nfet_01v8 w={select_width} l=0.15
+ ad={0.29*select_width} as={0.29*select_width} pd={2*select_width+0.58} ps={2*select_width+0.58}
XRreference ref_bottom vss vss sky130_fd_pr__res_high_po w=0.69 l={ref_length}

* ------------------------------------------------------------------------------
* Dummy selects
* ------------------------------------------------------------------------------
* Three off devices give the reference node the drain load of the three
* unselected fuse cells on the bitline, so kickback lands alike on both inputs.

XMdummy1 ref vss vss vss sky130_fd_pr__nfet_01v8 w={select_width} l=0.15
+ ad={0.29*select_width} as={0.29*select_width} pd={2*select_width+0.58} ps={2*select_width+0.58}
XMdummy2 ref vss vss vss sky130_fd_pr__nfet_01v8 w={select_width} l=0.15
+ ad={0.29*select_width} as={0.29*select_width} pd={2*select_width+0.58} ps={2*select_width+0.58}
XMdummy3 ref vss vss vss sky130_fd_pr__nfet_01v8 w={select_width} l=0.15
+ ad={0.29*select_width} as={0.29*select_width} pd={2*select_width+0.58} ps={2*select_width+0.58}

.ends ref_leg

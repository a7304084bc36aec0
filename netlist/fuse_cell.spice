* ==============================================================================
* fuse_cell.spice: row-select device of one fuse
* ==============================================================================

.include sizes.spice

.subckt fuse_cell bl row fuse vss
* minimum length for the lowest on-resistance
XMsel bl row fuse vss sky130_fd_pr__nfet_01v8 w={select_width} l=0.15
+ ad={0.29*select_width} as={0.29*select_width} pd={2*select_width+0.58} ps={2*select_width+0.58}
.ends fuse_cell

* ==============================================================================
* leg_source.spice: fuse and reference current legs with bitline park
* ==============================================================================

.include sizes.spice

.subckt leg_source vvdd vss vbp vbc bl ref park

* ------------------------------------------------------------------------------
* Fuse leg
* ------------------------------------------------------------------------------

* L = 0.5 for matching, 7.2 um2 at 30 uA
XMfuse_mirror fuse_mid vbp vvdd vvdd sky130_fd_pr__pfet_01v8 w={leg_width} l=0.5
+ ad={0.29*leg_width} as={0.29*leg_width} pd={2*leg_width+0.58} ps={2*leg_width+0.58}
* lvt for headroom at slow and cold
XMfuse_cascode bl vbc fuse_mid vvdd sky130_fd_pr__pfet_01v8_lvt w={leg_width} l=0.35
+ ad={0.29*leg_width} as={0.29*leg_width} pd={2*leg_width+0.58} ps={2*leg_width+0.58}

* ------------------------------------------------------------------------------
* Reference leg
* ------------------------------------------------------------------------------

XMref_mirror ref_mid vbp vvdd vvdd sky130_fd_pr__pfet_01v8 w={leg_width} l=0.5
+ ad={0.29*leg_width} as={0.29*leg_width} pd={2*leg_width+0.58} ps={2*leg_width+0.58}
XMref_cascode ref vbc ref_mid vvdd sky130_fd_pr__pfet_01v8_lvt w={leg_width} l=0.35
+ ad={0.29*leg_width} as={0.29*leg_width} pd={2*leg_width+0.58} ps={2*leg_width+0.58}

* off copy of the park, so both latch inputs see the same drain load
XMref_park ref vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bitline park
* ------------------------------------------------------------------------------

* sinks the leg current at under 0.1 V while no row is selected
XMpark bl park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends leg_source

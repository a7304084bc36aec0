* ==============================================================================
* sense_column.spice: one column of four fuses with its sense path
* ==============================================================================

.include leg_source.spice
.include fuse_cell.spice
.include ref_leg.spice
.include sense_latch.spice

.subckt sense_column vvdd vss vbp vbc park latch_en ref_sel ref_sel_low ref_sel_high
+ row0 row1 row2 row3 strobe fuse0 fuse1 fuse2 fuse3 data

* ------------------------------------------------------------------------------
* Legs, cells and reference
* ------------------------------------------------------------------------------

Xlegs vvdd vss vbp vbc bl ref park leg_source

Xcell0 bl row0 fuse0 vss fuse_cell
Xcell1 bl row1 fuse1 vss fuse_cell
Xcell2 bl row2 fuse2 vss fuse_cell
Xcell3 bl row3 fuse3 vss fuse_cell

Xreference ref ref_sel ref_sel_low ref_sel_high vss ref_leg

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

Xlatch vvdd vss bl ref strobe latch_en data sense_latch

.ends sense_column

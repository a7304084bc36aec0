trip: divider standing in for the trip bench
.include ../../../netlist/sizes.spice
Vsupply supply 0 1
Rtop supply middle 2k
Rbottom middle 0 1k
.control
op
wrdata trip_record.txt v(middle)
.endc
.end

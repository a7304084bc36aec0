* The cells of bench header
* pd_header
.subckt pd_header vdd vvdd vss
.ends

* The cells of bench column
* sense_column, extracted by Magic
.subckt sense_column vvdd vss
.ends

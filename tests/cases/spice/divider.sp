divider bench for the kept simulator
.param top = 1k
.param bottom = 1k
Vsupply supply 0 1
Rtop supply middle {top}
Rbottom middle 0 {bottom}
Cmiddle middle 0 1p
.control
save v(middle)
+ v(supply)
tran 1n 20n
meas tran level find v(middle) at=19n
echo "middle_mv = $&level"
.endc
.end

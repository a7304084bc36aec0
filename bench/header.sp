header: power-down header, rail ramp and reset hold
* ==============================================================================
* header.sp: header drop, off current, rail ramp and reset hold
* ==============================================================================

.include ../netlist/sizes.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* pd falls at 200 ns and pulses high for 5 ns at 600 ns. The load is the read
* current of 32 legs, the bias and the latches with the sequencer.

.param load_current = {32*read_current + 50u + 200u}
.param t_release    = 200n
.param t_pulse      = 600n

* ------------------------------------------------------------------------------
* Supplies and pd from the host
* ------------------------------------------------------------------------------

Vsupply vdd   0 {vdd}
Vhost   vhost 0 {vdd}

Vpd_host pd_host 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 200p} 0
+ {t_pulse} 0 {t_pulse + 200p} {vdd} {t_pulse + 5n} {vdd} {t_pulse + 5.2n} 0)
Xpd_drive pd_host 0 0 vhost vhost pd sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Header and the gated domain
* ------------------------------------------------------------------------------

Xheader vdd vvdd 0 pd rst_n reset pd_header

Rload   vvdd 0 {vdd/load_current}
* gated domain: legs, latches, sequencer and lines
Cdomain vvdd 0 20p

* sequencer flops on rst_n, the rest of its reset tree as wire
Xflop1 0 0 rst_n 0 0 vvdd vvdd state1 sky130_fd_sc_hd__dfrtp_1
Xflop2 0 0 rst_n 0 0 vvdd vvdd state2 sky130_fd_sc_hd__dfrtp_1
Crst_tree rst_n 0 40f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(vdd) v(pd) v(vvdd) v(rst_n) i(vsupply)
tran 20p 800n 0 100p
let vsupply_level = v(vdd)[0]
let half = 0.5 * vsupply_level
let rail_good = 0.9 * vsupply_level
set half = "$&half"
set rail_good = "$&rail_good"

* power-down current, quiet window before release
meas tran off_current avg i(vsupply) from=50n to=190n
let header_off = -1e9 * off_current

* release
meas tran rail_up trig v(pd) val=$half fall=1 targ v(vvdd) val=$rail_good rise=1
meas tran reset_release trig v(pd) val=$half fall=1 targ v(rst_n) val=$half rise=1
meas tran vvdd_loaded avg v(vvdd) from=500n to=590n
let header_drop = 1000 * (vsupply_level - vvdd_loaded)
let rail_up_time = 1e9 * rail_up
let reset_release_time = 1e9 * reset_release

* 5 ns pulse at t_pulse: rst_n must fall, then release no sooner than a full
* hold after the pulse ends, with the rail up
meas tran pulse_low min v(rst_n) from=600n to=606n
meas tran pulse_release trig v(pd) val=$half fall=2 targ v(rst_n) val=$half rise=2
meas tran pulse_rail find v(vvdd) when v(rst_n)=$half rise=2
let pulse_release_time = 1e9 * pulse_release
let pulse_ok = (pulse_low lt 0.1 * vsupply_level) and (pulse_release_time ge 50) and (pulse_rail ge rail_good)

echo "header_drop_mv = $&header_drop"
echo "header_off_na = $&header_off"
echo "rail_up_ns = $&rail_up_time"
echo "reset_release_ns = $&reset_release_time"
echo "pulse_release_ns = $&pulse_release_time"
echo "pulse_reset_ok = $&pulse_ok"
.endc

.end

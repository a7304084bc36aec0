* ==============================================================================
* latch_sweep.spice: sense latch driven by strobes, offset sweep
* ==============================================================================

.include ../netlist/sizes.spice

* ------------------------------------------------------------------------------
* Sweep settings
* ------------------------------------------------------------------------------
* Strobe k rises at 5 ns + k x 20 ns. Strobe 0 presets the latch against the
* fuse state that the source impedance stands for, and strobe 1 times the edge
* of a read of that state with 50 mV. From strobe 3 on the input differential
* ramps by sweep_step a strobe, starting at sweep_start. The coarse sweep spans
* -100 to +120 mV, because the tail's kick moves the flip point by tens of mV
* when the two inputs sit behind unequal resistances.

.param period       = 20n
.param strobe_count = 44
.param sweep_start  = -100m
.param sweep_step   = 5m
.param preset       = 150m
.param drive        = -50m
.param fuse_res     = 600
.param t_sweep      = {5n + 3*period}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vlatch vvdd  0 {vdd}
Vbench vbench 0 {vdd}
Vhost  vhost 0 {vdd}

* ------------------------------------------------------------------------------
* Strobe through the sequencer's line driver
* ------------------------------------------------------------------------------

Vclock clock 0 pulse(0 {vdd} 5n 200p 200p {period/2 - 200p} {period})
Xstrobe_drive clock 0 0 vbench vbench strobe sky130_fd_sc_hd__buf_4
* line estimate: 15 other latches and 16 column pitches of wire
Cstrobe_line strobe 0 130f

* ------------------------------------------------------------------------------
* Bitline and reference node
* ------------------------------------------------------------------------------
* Each node is fed by a leg current into its resistance, as in the column. The
* fuse side returns through a source that sets the input differential, so the
* differential is v(shift) + read_current x (ref_resistance - fuse_res).

Ifuse vbench inp {read_current}
Rfuse inp shift {fuse_res}
Cbitline inp 0 28f
Vshift shift 0 pwl(0 {read_current*(ref_resistance - fuse_res) + preset}
+ {5n + 0.75*period}        {read_current*(ref_resistance - fuse_res) + preset}
+ {5n + 0.75*period + 200p} {read_current*(ref_resistance - fuse_res) + drive}
+ {5n + 1.75*period}        {read_current*(ref_resistance - fuse_res) + drive}
+ {5n + 1.75*period + 200p} {read_current*(ref_resistance - fuse_res) + sweep_start - 0.25*sweep_step}
+ {t_sweep - 0.25*period}   {read_current*(ref_resistance - fuse_res) + sweep_start - 0.25*sweep_step}
+ {t_sweep + strobe_count*period} {read_current*(ref_resistance - fuse_res) + sweep_start + strobe_count*sweep_step})

Iref vbench inn {read_current}
Rref inn 0 {ref_resistance}
Creference inn 0 28f

* ------------------------------------------------------------------------------
* Latch and the host's shadow latch
* ------------------------------------------------------------------------------

Xlatch vvdd 0 inp inn strobe data sense_latch
* data line to the macro edge
Cdata_line data 0 20f
Xshadow data vhost 0 0 vhost vhost shadow_q sky130_fd_sc_hd__dlxtp_1

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(strobe) v(data) v(vvdd)
let stop_time = 5n + (3 + 44) * 20n
set decisions = ( )
set offsets = ( )
foreach case 1 2
  * an intact fuse side at 0.6 kohm read low, a blown one at 5.3 kohm read high
  if $case = 1
    alterparam fuse_res = 600
    alterparam preset = 150m
    alterparam drive = -50m
  else
    alterparam fuse_res = 5300
    alterparam preset = -150m
    alterparam drive = 50m
  end

  * coarse pass, 5 mV a strobe
  alterparam sweep_start = -100m
  alterparam sweep_step = 5m
  reset
  tran 50p $&stop_time 0 50p
  let vmid = 0.5 * v(vvdd)[0]
  set vmid = "$&vmid"
  if $case = 1
    meas tran decision_time trig v(strobe) val=$vmid rise=2 targ v(data) val=$vmid fall=1 td=20n
  else
    meas tran decision_time trig v(strobe) val=$vmid rise=2 targ v(data) val=$vmid rise=1 td=20n
  end
  meas tran flip_time when v(data)=$vmid rise=1 td=60n
  let strobe_index = floor((flip_time - 5n) / 20n) - 3
  let coarse = -100m + 5m * (strobe_index - 0.5)
  let fine_start = coarse - 4m
  set decisions = ( $decisions "$&decision_time" )
  set fine_start = "$&fine_start"

  * fine pass, 0.25 mV a strobe around the coarse result
  alterparam sweep_start = $fine_start
  alterparam sweep_step = 0.25m
  reset
  tran 50p $&stop_time 0 50p
  meas tran flip_time when v(data)=$vmid rise=1 td=60n
  let strobe_index = floor((flip_time - 5n) / 20n) - 3
  let offset = $fine_start + 0.25m * (strobe_index - 0.5)
  set offsets = ( $offsets "$&offset" )
end

let offset_low = 1000 * $offsets[1]
let offset_high = 1000 * $offsets[2]
let offset = 0.5 * (offset_low + offset_high)
let decision = 0
foreach value $decisions
  if $value > decision
    let decision = $value
  end
end
let decision = 1e9 * decision
echo "offset_low_mv = $&offset_low"
echo "offset_high_mv = $&offset_high"
echo "offset_mv = $&offset"
echo "decision_ns = $&decision"
.endc

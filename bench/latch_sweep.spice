* ==============================================================================
* latch_sweep.spice: sense latch flip points by strobed bisection
* ==============================================================================

.include ../netlist/sizes.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* Strobe k rises at 5 ns + k x 20 ns. Strobe 0 presets the latch against the
* fuse state that the source impedance stands for, and strobe 1 times the edge
* of a read of that state with 50 mV. From strobe 2 on, each strobe tests one
* input differential of a bisection over -100 to +120 mV, because the tail's
* kick moves the flip point by tens of mV when the two inputs sit behind
* unequal resistances. Ten tests leave a bracket of 0.21 mV.

.param period     = 20n
.param test_count = 10
.param range_low  = -100m
.param range_high = 120m
.param preset     = 150m
.param drive      = -50m
.param fuse_res   = 600
.param t_first    = {5n + 2*period}
.param move_rate  = {(range_high - range_low)/2/4n}

.csparam period     = {period}
.csparam test_count = {test_count}
.csparam t_first    = {t_first}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vlatch vvdd   0 {vdd}
Vbench vbench 0 {vdd}
Vhost  vhost  0 {vdd}

* ------------------------------------------------------------------------------
* Strobe through the sequencer's line driver
* ------------------------------------------------------------------------------

Vclock clock 0 pulse(0 {vdd} 5n 200p 200p {period/2 - 200p} {period})
Xstrobe_drive clock 0 0 vbench vbench strobe sky130_fd_sc_hd__buf_4
* line estimate: 15 other latches and 16 column pitches of wire
Cstrobe_line strobe 0 130f

* ------------------------------------------------------------------------------
* Bisection of the input differential
* ------------------------------------------------------------------------------
* The applied differential is a base level plus a correction. The base holds
* the preset and the drive levels, then the middle of the range. Once the
* strobe of a test has fallen, a 4 ns window moves the correction by half the
* previous move, down when data read high and up when it read low, and leaves
* the inputs 5 ns to settle. Data is read 8.5 ns after the strobe, because
* within 0.1 mV of the flip point the latch can take 4 ns to resolve at ss.
* Only the levels found at the strobes are used, so the window's exact area
* does not enter a result.

Vbase base 0 pwl(0 {preset}
+ {5n + 0.75*period} {preset}
+ {5n + 0.75*period + 200p} {drive}
+ {5n + 1.75*period} {drive}
+ {5n + 1.75*period + 200p} {(range_low + range_high)/2})

* Braces in a B source are pasted in without parentheses, so each holds one
* parameter.
Vwindow window 0 pulse(0 1 {t_first + 11n} 100p 100p 3.9n {period})
Bcorrection 0 correction i = v(window) * {move_rate}
+ * pow(0.5, floor((time - {t_first})/{period}) + 1)
+ * (v(data) > 0.5*{vdd} ? -1 : 1)
Ccorrection correction 0 1
Rcorrection correction 0 1T

Bapplied applied 0 v = v(base) + v(correction)

* ------------------------------------------------------------------------------
* Bitline and reference node
* ------------------------------------------------------------------------------
* Each node is fed by a leg current into its resistance, as in the column. The
* fuse side returns through a source that sets the input differential, so the
* differential is v(applied).

Ifuse vbench inp {read_current}
Rfuse inp shift {fuse_res}
Cbitline inp 0 28f
Bshift shift 0 v = v(applied) + {read_current*(ref_resistance - fuse_res)}

Iref vbench inn {read_current}
Rref inn 0 {ref_resistance}
Creference inn 0 28f

* ------------------------------------------------------------------------------
* Latch and the host's shadow latch
* ------------------------------------------------------------------------------

Xlatch vvdd 0 inp inn strobe enable data sense_latch
* data line to the macro edge
Cdata_line data 0 20f
Xshadow data vhost 0 0 vhost vhost shadow_q sky130_fd_sc_hd__dlxtp_1

* ------------------------------------------------------------------------------
* Enable through its line driver
* ------------------------------------------------------------------------------
* Placed last, because each mismatch draw follows the order of the devices in
* the deck, so the latch keeps the samples that it had before enable existed.

Venable enable_in 0 pwl(0 0 1n 0 1.2n {vdd})
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__buf_4
Cenable_line enable 0 130f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Every figure is taken from the run just made. A level is read only where the
* run holds samples in its window and data sits within 10% of a rail there,
* and a figure that lacks one prints as void.

.control
save v(strobe) v(data) v(vvdd) v(applied)
let stop_time = t_first + (test_count - 1) * period + 10n
set decisions = ( )
set flips = ( )
set valids = ( )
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
  reset

  * A decision takes about 100 ps at ff. The default tolerances with a 50 ps
  * step placed the flip points up to 8 mV off, so the tolerances are
  * tightened and the step is left to them. These settings agree with a 10 ps
  * step within one step of the bisection.
  option reltol=2e-4 trtol=3
  tran 200p $&stop_time 0 200p

  let valid = 1
  let high = 0.9 * v(vvdd)[0]
  let low = 0.1 * v(vvdd)[0]
  let vmid = 0.5 * v(vvdd)[0]
  set vmid = "$&vmid"

  * preset level before strobe 1, drive level after it
  let span = (time ge 5n + period - 2n) * (time le 5n + period)
  let before = vecmin(v(data) * span + 10 * (1 - span))
  if mean(span) = 0
    let valid = 0
  end
  let span = (time ge 5n + period + 4n) * (time le 5n + period + 5n)
  let after = vecmax(v(data) * span)
  if mean(span) = 0
    let valid = 0
  end
  if $case = 1
    if before < high
      let valid = 0
    end
    if after > low
      let valid = 0
    end
  else
    let before = vecmax(v(data) * (time ge 5n + period - 2n) * (time le 5n + period))
    let after = vecmin(v(data) * span + 10 * (1 - span))
    if before > low
      let valid = 0
    end
    if after < high
      let valid = 0
    end
  end

  * decision time of the drive strobe
  let decision_time = -1
  if $case = 1
    meas tran decision_time trig v(strobe) val=$vmid rise=2 targ v(data) val=$vmid fall=1 td=20n
  else
    meas tran decision_time trig v(strobe) val=$vmid rise=2 targ v(data) val=$vmid rise=1 td=20n
  end
  if decision_time le 0
    let valid = 0
  end

  * each test: the level at its strobe and the level of data 8.5 ns on
  let read_low = -1
  let read_high = 1
  let k = 0
  while k < test_count
    let t_test = t_first + k * period
    let span = (time ge t_test - 2n) * (time le t_test + 2n)
    let level = vecmax(v(applied) * span - 10 * (1 - span))
    let spread = level - vecmin(v(applied) * span + 10 * (1 - span))
    if mean(span) = 0
      let valid = 0
    end
    if spread > 1u
      let valid = 0
    end
    let span = (time ge t_test + 8.5n) * (time le t_test + 9.5n)
    let top = vecmax(v(data) * span)
    let bottom = vecmin(v(data) * span + 10 * (1 - span))
    if mean(span) = 0
      let valid = 0
    end
    if bottom > high
      if level < read_high
        let read_high = level
      end
    else
      if top < low
        if level > read_low
          let read_low = level
        end
      else
        let valid = 0
      end
    end
    let k = k + 1
  end

  * the bracket must hold both readings, in order, and be fine enough
  if read_low < -0.5
    let valid = 0
  end
  if read_high > 0.5
    let valid = 0
  end
  if read_high - read_low > 0.25m
    let valid = 0
  end
  if read_high - read_low < 0
    let valid = 0
  end
  let flip = 500 * (read_low + read_high)
  let decision = 1e9 * decision_time
  set flips = ( $flips "$&flip" )
  set decisions = ( $decisions "$&decision" )
  set valids = ( $valids "$&valid" )
end

* a void side voids the mean and the worst decision time
let offset_low = $flips[1]
let offset_high = $flips[2]
let offset = 0.5 * (offset_low + offset_high)
let decision = $decisions[1]
if $decisions[2] > decision
  let decision = $decisions[2]
end
if $valids[1] = 1
  echo "offset_low_mv = $&offset_low"
else
  echo "offset_low_mv = void"
end
if $valids[2] = 1
  echo "offset_high_mv = $&offset_high"
else
  echo "offset_high_mv = void"
end
if $valids[1] + $valids[2] = 2
  echo "offset_mv = $&offset"
  echo "decision_ns = $&decision"
else
  echo "offset_mv = void"
  echo "decision_ns = void"
end
.endc

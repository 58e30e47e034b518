Drawn quadrature divider alone: phase, speed and adjust range

vsup vdd 0 {vdd}

* operating point aid
* A 1 Tohm shunt on every node, as in the divider bench. Without it the first
* operating point failed at sf, 1.14 V and -40 C with best-case passives.
.option rshunt=1e12

* bias with the pump and corrector mirrors as its loads
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdcc_diode ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 50 % clock through 100 ohm a side
* The sines have the 0.35 V swing of the oscillator buffer's divider output.
.param fclk=5.2g
vclkp srcp 0 dc {vdd-0.175} sin({vdd-0.175} 0.175 {fclk} 0 0 0)
vclkn srcn 0 dc {vdd-0.175} sin({vdd-0.175} 0.175 {fclk} 0 0 180)
rclkp srcp inp 100
rclkn srcn inn 100

* adjust input
* dcc_ctl is follow times vmid plus level, so a case can sit at an offset from vmid or at
* a fixed voltage.
.param follow=1 level=0
bdcc dcc_ctl 0 v = {follow}*v(vmid) + {level}

* divider and its output buffers, enabled
vqdiv vdd vdd_qdiv 0
xqdiv inp inn dcc_ctl vmid ip in qp qn vcml vdd_qdiv 0 qdiv
xout_i ip in out_en hold i_p i_n vdd 0 outbuf
xout_q qp qn out_en hold q_p q_n vdd 0 outbuf
ven out_en 0 {vdd}
vhold hold 0 0
cload_ip i_p 0 30f
cload_in i_n 0 30f
cload_qp q_p 0 30f
cload_qn q_n 0 30f

* force 1 ps steps over the measured window
.param tmeas=8n tstop=14n
vtick tick 0 pulse(0 1 {tmeas-0.5n} 0.5p 0.5p 0 1p)
rtick tick 0 1k

.control
let sentinel = 1e99
let tmeas = 8e-9
let tstop = 14e-9
let edges = 12
let minimum_swing = 0.2

* Cases: nominal at 5.2 GHz, fast at 5.74 GHz, the adjust's ends (vmid -/+ 0.25 V, inside the
* corrector's output range) and their reference at 5.22 GHz, and dcc_ctl at 0 and at vdd.
compose freqs values 5.2e9 5.74e9 5.22e9 5.22e9 5.22e9 5.2e9 5.2e9
compose follows values 1 1 1 1 1 0 0
* A bare negative value would be read as a subtraction from the one before it.
compose levels values 0 0 0 (-0.25) 0.25 0 0
let supply_case = 6
let ratios = vector(7)
let swings = vector(7)
let phases = vector(7)
let passed = vector(7)

let case = 0
while case < 7
  * set the case
  let f = freqs[case]
  let follow = follows[case]
  let level = levels[case]
  * alterparam takes a word, not an expression
  set value = "$&f"
  alterparam fclk = $value
  set value = "$&follow"
  alterparam follow = $value
  set value = "$&level"
  if case = supply_case
    set value = $supply
  end
  alterparam level = $value
  reset

  * run past start-up
  tran 3.8p 14n
  if vecmax(time) < 0.999 * tstop
    echo "qdiv_open: case $&case stopped early"
    quit 1
  end
  * keep the supply as a word, since each run starts a new plot
  if case = 0
    let supply_level = v(vdd)[0]
    set supply = "$&supply_level"
    let current = sentinel
    meas tran current avg i(vqdiv) from=$&tmeas to=$&tstop
    if current = sentinel
      echo "qdiv_open: divider current not measured"
      quit 1
    end
    let power_mw = current * supply_level * 1e3
    set power = "$&power_mw"
  end

  * swing of both outputs
  * A measure that fails keeps its old value, so each starts at the sentinel.
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let swing_i = sentinel
  let swing_q = sentinel
  meas tran swing_i pp vi from=$&tmeas
  meas tran swing_q pp vq from=$&tmeas
  if swing_i = sentinel
    echo "qdiv_open: case $&case I swing not measured"
    quit 1
  end
  if swing_q = sentinel
    echo "qdiv_open: case $&case Q swing not measured"
    quit 1
  end
  let swings[case] = swing_i
  if swing_q < swing_i
    let swings[case] = swing_q
  end

  * time the rising crossings of I and the Q crossing after each
  * An output that does not toggle leaves the case with no ratio.
  let ratios[case] = 0
  let phases[case] = 0
  if swings[case] > 0.05
    let ri = vector(edges + 1)
    let lag = vector(edges)
    let timed = 1
    let k = 1
    while k <= edges + 1
      let t = sentinel
      meas tran t when vi=0 rise=$&k from=$&tmeas
      if t = sentinel
        let timed = 0
        break
      end
      let ri[k - 1] = t
      if k <= edges
        let ti = t
        let t = sentinel
        meas tran t when vq=0 rise=1 from=$&ti
        if t = sentinel
          let timed = 0
          break
        end
        let lag[k - 1] = t - ti
      end
      let k = k + 1
    end
    if timed = 1
      let period = (ri[edges] - ri[0]) / edges
      let ratios[case] = f * period
      let phases[case] = mean(lag) / period * 360 - 90
    end
  end
  let ok = 0
  if abs(ratios[case] - 2) < 0.02
    if swings[case] >= minimum_swing
      let ok = 1
    end
  end
  let passed[case] = ok
  let case = case + 1
end

* report each case
let value = ratios[0]
echo "ratio_nominal = $&value"
let value = swings[0]
echo "swing_nominal_v = $&value"
let value = ratios[1]
echo "ratio_fast = $&value"
let value = swings[1]
echo "swing_fast_v = $&value"
let value = ratios[3]
echo "ratio_low_end = $&value"
let value = swings[3]
echo "swing_low_end_v = $&value"
let value = ratios[4]
echo "ratio_high_end = $&value"
let value = swings[4]
echo "swing_high_end_v = $&value"
let value = ratios[5]
echo "ratio_dcc_zero = $&value"
let value = swings[5]
echo "swing_dcc_zero_v = $&value"
let value = ratios[6]
echo "ratio_dcc_vdd = $&value"
let value = swings[6]
echo "swing_dcc_vdd_v = $&value"

* the row figures
* The adjust range is the smaller shift of the two ends, signed so that a reversed
* adjust reads negative.
let phase_error_deg = phases[0]
let shift_low_deg = phases[2] - phases[3]
let shift_high_deg = phases[4] - phases[2]
let adjust_range_deg = shift_low_deg
if shift_high_deg < shift_low_deg
  let adjust_range_deg = shift_high_deg
end
let divides_fast = vecmin(passed)
echo "phase_error_deg = $&phase_error_deg"
echo "shift_low_deg = $&shift_low_deg"
echo "shift_high_deg = $&shift_high_deg"
echo "adjust_range_deg = $&adjust_range_deg"
echo "divides_fast = $&divides_fast"
echo "power_mw = $power"
rusage time
.endc
.end

Output buffer runt pulses

* supply
vsup vdd 0 {vdd}

* divider output stages, I and Q
* The clocks run a quarter period apart from t = 0. Each pair is driven like the divider's
* output stage, from latch levels 0.41 vdd below vdd, and its tail sits on a replica of the
* bias block's vcml loop, so the swing follows the corner as the divider's does.
.param fout=2.6g tper={1/fout} gate_low={0.59*vdd} clock_edge=40p
vgip gip 0 pulse({gate_low} {vdd} 0 {clock_edge} {clock_edge} {tper/2-clock_edge} {tper})
vgin gin 0 pulse({vdd} {gate_low} 0 {clock_edge} {clock_edge} {tper/2-clock_edge} {tper})
vgqp gqp 0 pulse({gate_low} {vdd} {tper/4} {clock_edge} {clock_edge} {tper/2-clock_edge} {tper})
vgqn gqn 0 pulse({vdd} {gate_low} {tper/4} {clock_edge} {clock_edge} {tper/2-clock_edge} {tper})
xrip vdd ip 0 rppd w=2u l=6.5u b=0
xrin vdd in 0 rppd w=2u l=6.5u b=0
xmip ip gin it 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmin in gip it 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmit it vcml 0 0 sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrqp vdd qp 0 rppd w=2u l=6.5u b=0
xrqn vdd qn 0 rppd w=2u l=6.5u b=0
xmqp qp gqn qt 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmqn qn gqp qt 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmqt qt vcml 0 0 sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
cw_ip ip 0 15f
cw_in in 0 15f
cw_qp qp 0 15f
cw_qn qn 0 15f

* replica bias for vcml
* The servo is ideal but starts from 0.6 V and is clamped to the rails, so the operating point
* cannot settle on the branch where the tail gate runs negative.
vswing swing_ref 0 {vdd*17/24}
xrrep vdd rep 0 rppd w=1u l=6.5u b=0
xmrep rep vdd rept 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrept rept vcml 0 0 sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
bcml vcml_drive 0 v=max(0, min(v(vdd), 0.6 + 20*(v(rep)-v(swing_ref))))
rcml vcml_drive vcml 1k
ccml vcml 0 2p

* buffers under test with their sampler loads
xout_i ip in out_en hold i_p i_n vdd 0 outbuf
xout_q qp qn out_en hold q_p q_n vdd 0 outbuf
cload_ip i_p 0 30f
cload_in i_n 0 30f
cload_qp q_p 0 30f
cload_qn q_n 0 30f

* event schedule
* Toggles sit 8 periods apart. The coarse sweep steps out_en by a sixteenth of a period per
* pulse, the hold sequences by a quarter, and the fine sweeps by 1 ps. A start of 1 s keeps a
* sweep out of a run, and the second run moves the fine sweeps onto the windows found.
.param slot=8 edge=50p steps=33
.param tcoarse={52*tper} tseq={312*tper} trun={8.25*tper} tcycle={26*tper}
.param tfine_i=1 tpulse_i={8*tper} tfine_q=1 tpulse_q={8*tper}

* out_en from four sources in series, never high together
* The logic drives out_en and hold through 1 kohm with 50 ps edges. Each edge is centred on
* its scheduled time. In the hold sequences hold rises one logic cycle after out_en falls and
* falls one cycle before out_en rises again.
ven_coarse en1 0 pulse(0 {vdd} {tcoarse-edge/2} {edge} {edge} {slot*tper-edge} {(2*slot+1/16)*tper} 16)
ven_seq en2 en1 pulse(0 {vdd} {tseq-edge/2} {edge} {edge} {trun-edge} {trun+3*tcycle} 5)
ven_fine_i en3 en2 pulse(0 {vdd} {tfine_i-edge/2} {edge} {edge} {tpulse_i-edge} {2*slot*tper+1p} {steps})
ven_fine_q en4 en3 pulse(0 {vdd} {tfine_q-edge/2} {edge} {edge} {tpulse_q-edge} {2*slot*tper+1p} {steps})
ren en4 out_en 1k

* hold released at 5 ns, then raised in each sequence
vhold_start hd1 0 pwl(0 {vdd} {5n-edge/2} {vdd} {5n+edge/2} 0)
vhold_seq hd2 hd1 pulse(0 {vdd} {tseq+trun+tcycle-edge/2} {edge} {edge} {tcycle-edge} {trun+3*tcycle} 4)
rhold hd2 hold 1k

.save v(vdd) v(ip) v(in) v(qp) v(qn) v(out_en) v(hold) v(i_p) v(i_n) v(q_p) v(q_n)
.save v(xout_i.s1) v(xout_q.s1)

.control
let sentinel = 1e99
let tper = 1 / 2.6e9
let slot = 8
let half = 16
let steps = 2 * half + 1
let tstep = 1e-12
let tcoarse = 52 * tper
let tseq = 312 * tper
let tstop = 676 * tper
let fine_start = vector(2)
let fine_start[0] = 52 * tper
let fine_start[1] = 582 * tper
let fine_stop = 1112 * tper
let rise_window = vector(2)
let fall_window = vector(2)
let fine_width = vector(2)
set wr_singlescale
set wr_vecnames

* run the coarse phases and the hold sequences
tran 5p $&tstop 0 10p
if vecmax(time) < 0.999 * tstop
  echo "outbuf bench: coarse run stopped early"
  quit 1
end
let vhalf = v(vdd)[0] / 2
wrdata outbuf_coarse.txt v(i_p) v(i_n) v(q_p) v(q_n) v(out_en) v(hold)

* read the input swing
let diff_i = v(ip) - v(in)
let diff_q = v(qp) - v(qn)
let swing_i_v = sentinel
let swing_q_v = sentinel
meas tran swing_i_v pp diff_i from=$&tcoarse to=$&tseq
meas tran swing_q_v pp diff_q from=$&tcoarse to=$&tseq
if swing_i_v = sentinel
  echo "outbuf bench: I input swing not measured"
  quit 1
end
if swing_q_v = sentinel
  echo "outbuf bench: Q input swing not measured"
  quit 1
end

* locate each first flip-flop's window from the coarse phases
* As out_en moves later by a sixteenth of a period, s1 follows it sooner, until out_en misses
* the clock edge and s1 comes a period later. The window lies between the two phases with the
* largest rise of the lag. Near the window the flip-flop resolves slowly, so the period may
* be split over two steps, and either holds the window within the fine steps' reach.
let side_index = 0
foreach probe xout_i.s1 xout_q.s1
  let rise_lag = vector(16)
  let fall_lag = vector(16)
  let k = 0
  while k < 16
    let ton = tcoarse + k * (2 * slot + 1 / 16) * tper
    let toff = ton + slot * tper
    let t = sentinel
    meas tran t when v($probe)=$&vhalf rise=1 from=$&ton
    if t = sentinel
      echo "outbuf bench: $probe does not rise after coarse step $&k"
      quit 1
    end
    let rise_lag[k] = t - ton
    let t = sentinel
    meas tran t when v($probe)=$&vhalf fall=1 from=$&toff
    if t = sentinel
      echo "outbuf bench: $probe does not fall after coarse step $&k"
      quit 1
    end
    let fall_lag[k] = t - toff
    let k = k + 1
  end

  * take the largest rise of each lag, wrapping from the last phase to the first
  let rise_jump = -1
  let fall_jump = -1
  let k = 0
  while k < 16
    let before = k - 1
    if k = 0
      let before = 15
    end
    if rise_lag[k] - rise_lag[before] > rise_jump
      let rise_jump = rise_lag[k] - rise_lag[before]
      let rise_window[side_index] = (before + 0.5) * tper / 16
    end
    if fall_lag[k] - fall_lag[before] > fall_jump
      let fall_jump = fall_lag[k] - fall_lag[before]
      let fall_window[side_index] = (before + 0.5) * tper / 16
    end
    let k = k + 1
  end
  if rise_jump < tper / 4
    echo "outbuf bench: $probe rising window not located over the coarse phases"
    quit 1
  end
  if fall_jump < tper / 4
    echo "outbuf bench: $probe falling window not located over the coarse phases"
    quit 1
  end
  let side_index = side_index + 1
end

* place the fine steps across the windows found
* Each pulse rises across the rising window and falls a slot later across the falling one.
let k = 0
while k < 2
  let lead = fall_window[k] - rise_window[k]
  if lead >= tper / 2
    let lead = lead - tper
  end
  if lead < -tper / 2
    let lead = lead + tper
  end
  let fine_width[k] = slot * tper + lead
  let fine_start[k] = fine_start[k] + rise_window[k] - half * tstep
  let k = k + 1
end
let start_i = fine_start[0]
let start_q = fine_start[1]
let width_i = fine_width[0]
let width_q = fine_width[1]
alterparam tcoarse = 1
alterparam tseq = 1
alterparam tfine_i = $&start_i
alterparam tpulse_i = $&width_i
alterparam tfine_q = $&start_q
alterparam tpulse_q = $&width_q
reset

* run the fine steps
tran 5p $&fine_stop 0 10p
if vecmax(time) < 0.999 * fine_stop
  echo "outbuf bench: fine run stopped early"
  quit 1
end
let vhalf = v(vdd)[0] / 2
wrdata outbuf_fine.txt v(i_p) v(i_n) v(q_p) v(q_n) v(out_en) v(hold)

* check that the fine steps cross each window
* The window lies at the largest rise of the lag from one step to the next, and the lag must
* gain half a period or more from the first step to the last. The slowdown is how much later
* s1 settled than at the first step, less the 1 ps a step that out_en moved.
let window_ps = vector(4)
let slowdown = 0
let side_index = 0
foreach probe xout_i.s1 xout_q.s1
  let rise_lag = vector(steps)
  let fall_lag = vector(steps)
  let k = 0
  while k < steps
    let ton = fine_start[side_index] + k * (2 * slot * tper + tstep)
    let toff = ton + fine_width[side_index]
    let t = sentinel
    meas tran t when v($probe)=$&vhalf rise=1 from=$&ton
    if t = sentinel
      echo "outbuf bench: $probe does not rise after fine step $&k"
      quit 1
    end
    let rise_lag[k] = t - ton
    let t = sentinel
    meas tran t when v($probe)=$&vhalf fall=1 from=$&toff
    if t = sentinel
      echo "outbuf bench: $probe does not fall after fine step $&k"
      quit 1
    end
    let fall_lag[k] = t - toff
    let k = k + 1
  end

  let edge_index = 0
  foreach edge rising falling
    let lag = rise_lag
    let centre = rise_window[side_index]
    if edge_index = 1
      let lag = fall_lag
      let centre = fall_window[side_index]
    end
    if lag[steps - 1] - lag[0] < tper / 2
      echo "outbuf bench: $probe $edge window not inside the fine steps"
      quit 1
    end
    let jump = -1
    let jump_at = 0
    let k = 1
    while k < steps
      if lag[k] - lag[k - 1] > jump
        let jump = lag[k] - lag[k - 1]
        let jump_at = k
      end
      let k = k + 1
    end
    let k = 0
    while k < jump_at
      if lag[k] - lag[0] + k * tstep > slowdown
        let slowdown = lag[k] - lag[0] + k * tstep
      end
      let k = k + 1
    end
    let window = centre + (jump_at - half - 0.5) * tstep
    if window < 0
      let window = window + tper
    end
    if window >= tper
      let window = window - tper
    end
    let window_ps[2 * side_index + edge_index] = window * 1e12
    let edge_index = edge_index + 1
  end
  let side_index = side_index + 1
end

let window_i_rise_ps = window_ps[0]
let window_i_fall_ps = window_ps[1]
let window_q_rise_ps = window_ps[2]
let window_q_fall_ps = window_ps[3]
let ff1_slowdown_ps = slowdown * 1e12
echo "window_i_rise_ps = $&window_i_rise_ps"
echo "window_i_fall_ps = $&window_i_fall_ps"
echo "window_q_rise_ps = $&window_q_rise_ps"
echo "window_q_fall_ps = $&window_q_fall_ps"
echo "ff1_slowdown_ps = $&ff1_slowdown_ps"
rusage time
.endc
.end

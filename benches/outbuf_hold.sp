Output buffer power-up hold

* supply ramps in 200 ns with hold asserted
.param tramp=200n tclk=250n thold=260n ten=270n fout=2.6g
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vhold hold 0 pwl(0 0 {tramp} {vdd} {thold} {vdd} {thold+50p} 0)
ven out_en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})

* CML source, two units like the divider's output stage
* The pair stays static until tclk, so the inputs sit at their CML levels through the
* load resistors, then a 2.6 GHz differential clock with 40 ps edges starts.
vtail tailg 0 pwl(0 0 {tramp} 0.65)
vsp sp 0 pulse(0 {vdd} {tclk} 40p 40p {0.5/fout-40p} {1/fout})
vsn sn 0 pulse({vdd} 0 {tclk} 40p 40p {0.5/fout-40p} {1/fout})
xrsp vdd inp 0 rppd w=2u l=6.5u b=0
xrsn vdd inn 0 rppd w=2u l=6.5u b=0
xmsp inp sn st 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmsn inn sp st 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmst st tailg 0 0 sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
cw_inp inp 0 15f
cw_inn inn 0 15f

* buffer under test with its sampler loads
vsense vdd vdd_dut 0
xdut inp inn out_en hold outp outn vdd_dut 0 outbuf
cload_p outp 0 30f
cload_n outn 0 30f

.control
let sentinel = 1e99
let tramp = 200e-9
let ten = 270e-9
let tper = 1 / 2.6e9
let tstop = ten + 24 * tper
tran 5p $&tstop
if vecmax(time) < 0.999 * tstop
  echo "outbuf_hold bench: run stopped early"
  quit 1
end
let vfull = v(vdd)[length(time) - 1]

* highest output level after the supply is up, clock running only from 250 ns
let mp = sentinel
let mn = sentinel
meas tran mp max v(outp) from=$&tramp to=$&ten
meas tran mn max v(outn) from=$&tramp to=$&ten
if mp = sentinel
  echo "outbuf_hold bench: outp level not measured"
  quit 1
end
if mn = sentinel
  echo "outbuf_hold bench: outn level not measured"
  quit 1
end
let hold_max_v = mp
if mn > mp
  let hold_max_v = mn
end

* both outputs must swing fully within two flip-flop periods plus four clock periods
* From out_en rising, each then gives one pulse a period, none narrower than 90% of a half
* period, and the last six pulses hold a duty cycle between 48% and 52%.
let tdead = ten + 6 * tper
let tend = tdead + 6 * tper
let vhi = 0.9 * vfull
let vlo = 0.1 * vfull
let vhalf = vfull / 2
let hold_release_ok = 1
let duty = vector(2)
let side = 0
foreach out outp outn
  let tr = sentinel
  meas tran tr when v($out)=$&vhi rise=1 from=$&ten
  if tr > tdead
    echo "outbuf_hold bench: $out not toggling by two flip-flop periods plus four clock periods"
    let hold_release_ok = 0
  end
  let hi = sentinel
  let lo = sentinel
  meas tran hi max v($out) from=$&tdead to=$&tend
  meas tran lo min v($out) from=$&tdead to=$&tend
  if hi = sentinel
    echo "outbuf_hold bench: $out swing not measured"
    quit 1
  end
  if lo = sentinel
    echo "outbuf_hold bench: $out swing not measured"
    quit 1
  end
  if hi < vhi
    let hold_release_ok = 0
  end
  if lo > vlo
    let hold_release_ok = 0
  end

  * time the first twelve pulses and the rising edge after them
  let rises = vector(13)
  let widths = vector(12)
  let k = 1
  while k <= 13
    let t = sentinel
    meas tran t when v($out)=$&vhalf rise=$&k from=$&ten
    if t = sentinel
      echo "outbuf_hold bench: $out rising edge $&k after out_en not found"
      quit 1
    end
    let rises[k - 1] = t
    if k <= 12
      let tf = sentinel
      meas tran tf when v($out)=$&vhalf fall=1 from=$&t
      if tf = sentinel
        echo "outbuf_hold bench: $out falling edge $&k after out_en not found"
        quit 1
      end
      let widths[k - 1] = tf - t
    end
    let k = k + 1
  end
  if abs(rises[12] - rises[0] - 12 * tper) > 0.01 * tper
    echo "outbuf_hold bench: $out does not give one pulse a period after out_en"
    let hold_release_ok = 0
  end
  if vecmin(widths) < 0.45 * tper
    echo "outbuf_hold bench: $out gives a pulse narrower than 90% of a half period"
    let hold_release_ok = 0
  end
  let high = widths[6] + widths[7] + widths[8] + widths[9] + widths[10] + widths[11]
  let duty[side] = high / (rises[12] - rises[6]) * 100
  if abs(duty[side] - 50) > 2
    echo "outbuf_hold bench: $out duty cycle outside 48% to 52%"
    let hold_release_ok = 0
  end
  let side = side + 1
end
let duty_p_pct = duty[0]
let duty_n_pct = duty[1]

* supply power of the buffer over the measured periods
let isup = sentinel
meas tran isup avg i(vsense) from=$&tdead to=$&tend
if isup = sentinel
  echo "outbuf_hold bench: supply current not measured"
  quit 1
end
let power_mw = isup * vfull * 1000

echo "hold_max_v = $&hold_max_v"
echo "hold_release_ok = $&hold_release_ok"
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "power_mw = $&power_mw"
rusage time
.endc
.end

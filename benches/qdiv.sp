Quadrature path at 5.2 GHz after correction

* supplies, one a block for the power figures
vdd_bias vdd_bias 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_qdiv vdd_qdiv 0 {vdd}
vdd_out vdd_out 0 {vdd}
vdd_dcc vdd_dcc 0 {vdd}

* oscillator tank through its source impedance
.param fosc=5.2g
vtankp srcp 0 dc {vdd/2} sin({vdd/2} 0.5 {fosc} 0 0 0)
vtankn srcn 0 dc {vdd/2} sin({vdd/2} 0.5 {fosc} 0 0 180)
rtankp srcp tankp 100
rtankn srcn tankn 100

* bias, buffers, divider, corrector, outputs
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd_bias 0 bias
xvcobuf tankp tankn prp prn clkp clkn vcml vdd_buf 0 vcobuf
xqdiv clkp clkn dcc_ctl vmid ip in qp qn vcml vdd_qdiv 0 qdiv
xout_i ip in out_en hold i_p i_n vdd_out 0 outbuf
xout_q qp qn out_en hold q_p q_n vdd_out 0 outbuf
xdcc i_p q_p dcc_en dcc_ctl vmid ib_dcc vdd_dcc 0 dcc

* loads of the blocks left out
* The pump's diode takes ib_cp, and the prescaler clock pairs load prp and prn.
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cpresp prp 0 25f
cpresn prn 0 25f
cload_ip i_p 0 30f
cload_in i_n 0 30f
cload_qp q_p 0 30f
cload_qn q_n 0 30f

* wire loads between blocks, as at the top level
cw_tankp tankp 0 9f
cw_tankn tankn 0 9f
cw_prp prp 0 12f
cw_prn prn 0 12f
cw_ib_cp ib_cp 0 20f
cw_ib_dcc ib_dcc 0 20f
cw_vmid_lo vmid_lo 0 15f
cw_vmid_hi vmid_hi 0 15f

* qdiv's port nets, less the wiring that its extracted layout already carries
cw_clkp clkp 0 16.1f
cw_clkn clkn 0 16.1f
cw_ip ip 0 13.3f
cw_in in 0 13.3f
cw_qp qp 0 13.3f
cw_qn qn 0 13.3f
cw_dcc_ctl dcc_ctl 0 10.9f
cw_vmid vmid 0 23.1f
cw_vcml vcml 0 69.7f

* control levels
* hold falls at 2 ns and out_en rises at 3 ns. The corrector leaves its parked state at
* 60 ns, once its sense filters have settled on the running outputs, and the 20 output
* cycles are measured from 360 ns.
.param ten=60n tmeas=360n tstop=370n
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
ven out_en 0 pwl(0 0 3n 0 3.05n {vdd})
vdccen dcc_en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})

* KLU solves this extracted netlist about 7% faster than the default solver, and device
* bypass saves another 9% with every waveform unchanged to the last digit (30 ns at ss_hot).
.options klu bypass=1

* Keep only the measured vectors. Every node of 370 ns would hold about 2 GB a sample.
.save v(i_p) v(i_n) v(q_p) v(q_n) v(dcc_ctl) v(vdd_out) i(vdd_qdiv) i(vdd_out) i(vdd_dcc)

* Force 1 ps steps over the measurement window
vtick tick 0 pulse(0 1 {tmeas-1n} 1p 1p 0 2p)
rtick tick 0 1k

.control
let sentinel = 1e99
let fout = 2.6e9
let tper = 1 / fout
let tmeas = 360e-9
let tstop = 370e-9

* run the corrector from its parked start
tran 3.8p 370n
if vecmax(time) < 0.999 * tstop
  echo "qdiv bench: run stopped early"
  quit 1
end
let vhalf = v(vdd_out)[0] / 2
let vtop = 0.9 * v(vdd_out)[0]
let vbottom = 0.1 * v(vdd_out)[0]

* check that every output swings
* The divider starts with no kick, so an output left at mid-rail means it never left its
* balance point.
foreach out i_p i_n q_p q_n
  let hi = sentinel
  let lo = sentinel
  meas tran hi max v($out) from=$&tmeas to=$&tstop
  meas tran lo min v($out) from=$&tmeas to=$&tstop
  if hi = sentinel
    echo "qdiv bench: $out swing not measured"
    quit 1
  end
  if lo = sentinel
    echo "qdiv bench: $out swing not measured"
    quit 1
  end
  if hi < vtop
    echo "qdiv bench: $out does not toggle"
    quit 1
  end
  if lo > vbottom
    echo "qdiv bench: $out does not toggle"
    quit 1
  end
end

* time 21 rising and 20 falling edges of each output
let ri = vector(21)
let rq = vector(21)
let fi = vector(20)
let fq = vector(20)
let k = 1
while k <= 21
  let t = sentinel
  meas tran t when v(i_p)=$&vhalf rise=$&k from=$&tmeas
  if t = sentinel
    echo "qdiv bench: i_p rising edge $&k not timed"
    quit 1
  end
  let ri[k - 1] = t
  let ti = ri[k - 1]
  let t = sentinel
  meas tran t when v(q_p)=$&vhalf rise=1 from=$&ti
  if t = sentinel
    echo "qdiv bench: q_p rising edge after i_p edge $&k not timed"
    quit 1
  end
  let rq[k - 1] = t
  if k <= 20
    let ti = ri[k - 1]
    let tq = rq[k - 1]
    let t = sentinel
    meas tran t when v(i_p)=$&vhalf fall=1 from=$&ti
    if t = sentinel
      echo "qdiv bench: i_p falling edge $&k not timed"
      quit 1
    end
    let fi[k - 1] = t
    let t = sentinel
    meas tran t when v(q_p)=$&vhalf fall=1 from=$&tq
    if t = sentinel
      echo "qdiv bench: q_p falling edge $&k not timed"
      quit 1
    end
    let fq[k - 1] = t
  end
  let k = k + 1
end

* average the phase error and the duty cycles
let tend = ri[20]
let tbeg = ri[0]
let per = (tend - tbeg) / 20
if abs(per - tper) > 0.01 * tper
  echo "qdiv bench: output period is not 1/2.6 GHz"
  quit 1
end
let lag = 0
let hi_i = 0
let hi_q = 0
let k = 0
while k < 20
  let lag = lag + rq[k] - ri[k]
  let hi_i = hi_i + fi[k] - ri[k]
  let hi_q = hi_q + fq[k] - rq[k]
  let k = k + 1
end
let phase_error_deg = lag / 20 / per * 360 - 90
let duty_i_pct = hi_i / 20 / per * 100
let duty_q_pct = hi_q / 20 / per * 100

* check that the corrector has settled
* A sample fails when dcc_ctl, averaged over 5 ns to remove its ripple, moves by more than
* 2 mV (about 0.15 degree) over the last 50 ns before the measured cycles.
let tsettle = tmeas - 50e-9
let tsettle_end = tsettle + 5e-9
let tlate = tmeas - 5e-9
let cearly = sentinel
let clate = sentinel
meas tran cearly avg v(dcc_ctl) from=$&tsettle to=$&tsettle_end
meas tran clate avg v(dcc_ctl) from=$&tlate to=$&tmeas
let c0 = sentinel
let c1 = sentinel
meas tran c0 find v(dcc_ctl) at=$&tbeg
meas tran c1 find v(dcc_ctl) at=$&tend
if cearly = sentinel
  echo "qdiv bench: dcc_ctl not read"
  quit 1
end
if clate = sentinel
  echo "qdiv bench: dcc_ctl not read"
  quit 1
end
if c0 = sentinel
  echo "qdiv bench: dcc_ctl not read"
  quit 1
end
if c1 = sentinel
  echo "qdiv bench: dcc_ctl not read"
  quit 1
end
let settle_drift_mv = (clate - cearly) * 1000
let dcc_drift_mv = (c1 - c0) * 1000
echo "settle_drift_mv = $&settle_drift_mv"
let iq = sentinel
let io = sentinel
let id = sentinel
meas tran iq avg i(vdd_qdiv) from=$&tbeg to=$&tend
meas tran io avg i(vdd_out) from=$&tbeg to=$&tend
meas tran id avg i(vdd_dcc) from=$&tbeg to=$&tend
if iq = sentinel
  echo "qdiv bench: supply current not measured"
  quit 1
end
if io = sentinel
  echo "qdiv bench: supply current not measured"
  quit 1
end
if id = sentinel
  echo "qdiv bench: supply current not measured"
  quit 1
end
let vs = v(vdd_out)[0]
let power_qdiv_mw = -iq * vs * 1000
let power_outbuf_mw = -io * vs * 1000
let power_dcc_mw = -id * vs * 1000
let power_mw = power_qdiv_mw + power_outbuf_mw + power_dcc_mw
let dcc_ctl_v = c1

echo "phase_error_deg = $&phase_error_deg"
echo "duty_i_pct = $&duty_i_pct"
echo "duty_q_pct = $&duty_q_pct"
echo "dcc_drift_mv = $&dcc_drift_mv"
echo "dcc_ctl_v = $&dcc_ctl_v"
echo "power_qdiv_mw = $&power_qdiv_mw"
echo "power_outbuf_mw = $&power_outbuf_mw"
echo "power_dcc_mw = $&power_dcc_mw"
echo "power_mw = $&power_mw"
if abs(settle_drift_mv) > 2
  echo "qdiv bench: dcc_ctl still moves over the 50 ns before the measurement"
  quit 1
end
rusage time
.endc
.end

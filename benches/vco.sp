vco band edges, band overlap, gain and power

* supplies, the oscillator on its own source for power
vsup vdd 0 {vdd}
vvco vdd_vco 0 {vdd}

* band code and control voltage, set by the control section
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vctl vctrl 0 0.6

* oscillator with its buffer as the real load
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xdut outp outn vctrl b0 b1 b2 b3 vdd_vco 0 vco
xbuf outp outn pp pn qp qn vcml vdd 0 vcobuf

* load the bias outputs like the pump and corrector inputs
xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcc_diode ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads as in the top level, buffer outputs with a prescaler or divider input
cw_tankp outp 0 9f
cw_tankn outn 0 9f
cw_prp pp 0 32f
cw_prn pn 0 32f
cw_clkp qp 0 38f
cw_clkn qn 0 38f

* kick the tank once at the start of every run
ikick outn outp pulse(0 2m 10p 10p 10p 40p)

.csparam vdd_value={vdd}
.options method=trap klu

.control
* Each point starts from rest, runs 12 ns at a 3.5 ps step (50 steps a cycle up
* to 5.7 GHz) and times 16 cycles from 8 ns. The frequency is within 0.1% of its
* settled value about 4 ns after the kick and within 0.05% by 8 ns. The two
* halves of the window must agree within drift_limit, or the bench stops.
let vlow = 0.30
let vhigh = vdd_value - 0.30
let vmid = vdd_value/2
let fwin_low = 4.98
let fwin_high = 5.22
let drift_limit = 0.003
let step_gain = 0.05
let sentinel = -1

* results per band, sentinel until simulated
let ftop = vector(16)*0 + sentinel
let fbot = vector(16)*0 + sentinel
let fcen = vector(16)*0 + sentinel
let pcen = vector(16)*0 + sentinel
let fmin = sentinel
let fmax = sentinel

* lock points for N = 26 and N = 25
let target = vector(2)
let target[0] = 5.2
let target[1] = 5.0
let lock_band = vector(2)*0 + sentinel
let lock_v = vector(2)*0 + sentinel
let fgain_low = vector(2)*0 + sentinel
let fgain_high = vector(2)*0 + sentinel
let kvco = vector(2)*0

* Phases: 0 the f_min point, 1 the f_max point, 2 walk down from the start
* band and 3 walk up from the band above it while bands reach the window,
* 4 to 7 the gain points around each lock point, 8 done. A walking band runs
* the edge that faces the window first (slot 0), then its other edge and vmid.
* Band 9 sits near 5.2 GHz at tt.
let phase = 0
let start_band = 9
let band = 0
let slot = 0

* Loop variables live in the const plot, so they must exist before the first
* run. The measured values must not, or a failed meas would find them there.
let vset = vmid
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let fnow = 0
let pnow = 0
let vpp = 0
let drift = 0
let drift_max = 0
let walk_done = 0
let best = 0
let code = 0
let k = 0
let k1 = 0
let point = 0
let half_span = vmid - vlow
let offset = 0
let slope = 0
let curve = 0
let discriminant = 0
let shift = 0
let reach_low = 0
let reach_high = 0
let pair = 0
let overlap = 0
let pairs = 0
save v(outp) v(outn) i(vvco)
echo pt band vctrl_v f_ghz vpp_diff_v p_vco_mw

while phase < 8
  * pick the point
  if phase = 0
    let band = 0
    let vset = vhigh
  end
  if phase = 1
    let band = 15
    let vset = vlow
  end
  if phase = 2
    let vset = vlow
    if slot = 1
      let vset = vhigh
    end
  end
  if phase = 3
    let vset = vhigh
    if slot = 1
      let vset = vlow
    end
  end
  if (phase = 2 or phase = 3) and slot = 2
    let vset = vmid
  end
  if phase > 3
    let point = floor((phase - 4)/2)
    let band = lock_band[point]
    let vset = lock_v[point] - step_gain
    if phase = 5 or phase = 7
      let vset = lock_v[point] + step_gain
    end
  end

  * apply the band code and control voltage
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alter vb0 dc = bit0*vdd_value
  alter vb1 dc = bit1*vdd_value
  alter vb2 dc = bit2*vdd_value
  alter vb3 dc = bit3*vdd_value
  alter vctl dc = vset

  * run and measure the point
  * Each meas writes to /dev/null, so the log carries no stray name = number.
  tran 3.5p 12n 0 3.5p
  let vdiff = v(outp) - v(outn)
  let tfirst = sentinel
  let thalf = sentinel
  let tlast = sentinel
  let vdmax = sentinel
  let vdmin = 1
  let ivco = 1
  meas tran tfirst when vdiff=0 rise=1 td=8n > /dev/null
  meas tran thalf when vdiff=0 rise=9 td=8n > /dev/null
  meas tran tlast when vdiff=0 rise=17 td=8n > /dev/null
  if tfirst <= 0 or thalf <= tfirst or tlast <= thalf
    echo vco bench error: no oscillation at band $&band and vctrl $&vset
    quit 1
  end
  meas tran vdmax max vdiff from=$&tfirst to=$&tlast > /dev/null
  meas tran vdmin min vdiff from=$&tfirst to=$&tlast > /dev/null
  meas tran ivco avg i(vvco) from=$&tfirst to=$&tlast > /dev/null
  if vdmax <= 0 or vdmin >= 0 or ivco >= 0
    echo vco bench error: no oscillation at band $&band and vctrl $&vset
    quit 1
  end
  let fnow = 16/(tlast - tfirst)/1e9
  let drift = abs(8/(tlast - thalf) - 8/(thalf - tfirst))/1e9
  if drift > drift_max
    let drift_max = drift
  end
  if drift > drift_limit
    echo vco bench error: band $&band at vctrl $&vset still drifts $&drift GHz
    quit 1
  end
  let pnow = -ivco*vdd_value*1000
  let vpp = vdmax - vdmin
  echo pt $&band $&vset $&fnow $&vpp $&pnow
  destroy all

  * store the point
  if phase = 0
    let fmin = fnow
  end
  if phase = 1
    let fmax = fnow
  end
  if phase = 4 or phase = 6
    let fgain_low[point] = fnow
  end
  if phase = 5 or phase = 7
    let fgain_high[point] = fnow
  end
  if phase = 2 or phase = 3
    if vset = vlow
      let ftop[band] = fnow
    end
    if vset = vhigh
      let fbot[band] = fnow
    end
    if vset = vmid
      let fcen[band] = fnow
      let pcen[band] = pnow
    end
  end

  * choose the next point
  let walk_done = 0
  if phase = 2 or phase = 3
    let slot = slot + 1
    if phase = 2 and slot = 1 and fnow < fwin_low
      let walk_done = 1
    end
    if phase = 3 and slot = 1 and fnow > fwin_high
      let walk_done = 1
    end
    if slot = 3
      let slot = 0
      if phase = 2
        let band = band - 1
        if band < 0
          let walk_done = 1
        end
      else
        let band = band + 1
        if band > 15
          let walk_done = 1
        end
      end
    end
  end
  if phase = 2 and walk_done = 1
    let phase = 3
    let band = start_band + 1
    let slot = 0
  else
    if phase = 3 and walk_done = 1
      let phase = 4
    else
      if phase < 2 or phase > 3
        let phase = phase + 1
        let band = start_band
        let slot = 0
      end
    end
  end

  * find each lock point once the walk is done
  * The band is the one whose vmid frequency lies nearest the target, as the
  * logic picks it, and vctrl comes from a parabola through its three points.
  if phase = 4 and lock_band[0] < 0
    let point = 0
    while point < 2
      let best = 1e9
      let code = 0
      while code < 16
        if fcen[code] > 0 and abs(fcen[code] - target[point]) < best
          let best = abs(fcen[code] - target[point])
          let lock_band[point] = code
        end
        let code = code + 1
      end
      if lock_band[point] < 0
        echo vco bench error: no band reaches the window
        quit 1
      end
      let code = lock_band[point]
      let offset = fcen[code] - target[point]
      let slope = (fbot[code] - ftop[code])/(2*half_span)
      let curve = (fbot[code] + ftop[code] - 2*fcen[code])/(2*half_span*half_span)
      if slope >= 0
        echo vco bench error: band $&code tunes the wrong way
        quit 1
      end
      let discriminant = slope*slope - 4*curve*offset
      let shift = -offset/slope
      if discriminant >= 0
        let shift = 2*offset/(sqrt(discriminant) - slope)
      end
      let lock_v[point] = vmid + shift
      let k = lock_v[point]
      let k1 = target[point]
      echo band $&code holds $&k1 GHz at vctrl $&k V
      let point = point + 1
    end
  end
end

* Overlap of bands k and k+1, both reaching into 4.98 to 5.22 GHz within the
* vctrl window: (f_top(k) - f_bottom(k+1)) / (f_mid(k+1) - f_mid(k)) * 100,
* where f_top(k) is band k at vctrl = 0.30 V, f_bottom(k+1) is band k+1 at
* vctrl = vdd - 0.30 V and f_mid is the band at vdd/2. The figure is the
* smallest over all such pairs.
let overlap = 1e9
let pairs = 0
let k = 0
while k < 15
  let reach_low = ftop[k] >= fwin_low and fbot[k] > 0 and fbot[k] <= fwin_high
  let k1 = k + 1
  let reach_high = ftop[k1] >= fwin_low and fbot[k1] > 0 and fbot[k1] <= fwin_high
  if reach_low and reach_high and fcen[k] > 0 and fcen[k1] > fcen[k]
    let pair = (ftop[k] - fbot[k1])/(fcen[k1] - fcen[k])*100
    echo overlap of bands $&k and $&k1 is $&pair percent
    if pair < overlap
      let overlap = pair
    end
    let pairs = pairs + 1
  end
  let k = k + 1
end
if pairs = 0
  echo vco bench error: no adjacent pair reaches the window
  quit 1
end

* print the figures
let kvco = (fgain_high - fgain_low)/(2*step_gain)*1000
let k = lock_band[0]
let power = pcen[k]
let kvco_n26 = kvco[0]
let kvco_n25 = kvco[1]
echo largest drift within a window $&drift_max GHz
echo f_min_ghz = $&fmin
echo f_max_ghz = $&fmax
echo overlap_pct = $&overlap
echo kvco_n26_mhz_per_v = $&kvco_n26
echo kvco_n25_mhz_per_v = $&kvco_n25
echo power_mw = $&power
rusage time
.endc
.end

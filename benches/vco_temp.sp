vco band reach over temperature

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

* read the circuit temperature back
btemperature temperature 0 v = temper

.csparam vdd_value={vdd}
.options method=trap klu

.control
* The logic picks the band once at power-up, and the die may then warm or cool
* across the whole range. Each target's band is therefore chosen at the
* corner's own temperature, which for ss_hot and ff_cold is one end of the
* range, and the band's vctrl window is then read at both ends.
let vlow = 0.30
let vhigh = vdd_value - 0.30
let vmid = vdd_value/2
let drift_limit = 0.003
let sentinel = -1

let target = vector(2)
let target[0] = 5.2
let target[1] = 5.0
let sweep = vector(2)
let sweep[0] = -40
let sweep[1] = 125
let fcen = vector(16)*0 + sentinel
let lock_band = vector(2)*0 + sentinel
let ftop = vector(4)*0 + sentinel
let fbot = vector(4)*0 + sentinel

* Stage 0 searches each target's band at vmid as the logic does (binary search
* on the code, then the nearer neighbour). Stage 1 runs edge 0 to 7 as
* temperature, target and vctrl. Stage 2 is done. Loop variables live in the
* const plot, so they must exist before the first run.
let stage = 0
let point = 0
let low = 0
let high = 15
let middle = 0
let edge = 0
let pending = 0
let band = 0
let vset = vmid
let tnow = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let fnow = 0
let drift = 0
let slot = 0
let margin = 0
let reach = 1e9
let k = 0
let k1 = 0

* find the calibration temperature
let calibration = 0
op
let calibration = v(temperature)
let tnow = calibration
destroy all
echo bands chosen at $&calibration C
save v(outp) v(outn)
echo pt temp_c band vctrl_v f_ghz

while stage < 2
  * pick the next point that needs a run
  let pending = 0
  while pending = 0 and stage < 2
    if stage = 0
      if low < high
        let middle = floor((low + high)/2)
        if fcen[middle] > 0
          if fcen[middle] < target[point]
            let low = middle + 1
          else
            let high = middle
          end
        else
          let band = middle
          let pending = 1
        end
      else
        let band = low
        if low > 0
          if fcen[low - 1] < 0
            let band = low - 1
          end
        end
        if fcen[band] < 0
          let pending = 1
        else
          let lock_band[point] = low
          if low > 0
            if abs(fcen[low - 1] - target[point]) < abs(fcen[low] - target[point])
              let lock_band[point] = low - 1
            end
          end
          let k = lock_band[point]
          let k1 = target[point]
          echo band $&k is nearest $&k1 GHz at vmid
          let point = point + 1
          let low = 0
          let high = 15
          if point = 2
            let stage = 1
          end
        end
      end
      let vset = vmid
    else
      if edge < 8
        let tnow = sweep[floor(edge/4)]
        let slot = floor(edge/2) - 2*floor(edge/4)
        let band = lock_band[slot]
        let vset = vlow
        if edge - 2*floor(edge/2) = 1
          let vset = vhigh
        end
        let pending = 1
      else
        let stage = 2
      end
    end
  end
  if stage = 2
    break
  end

  * apply the temperature, band code and control voltage
  * option temp holds for every later run, and the kit's models and the coil's
  * tc1 follow it like a .temp line.
  option temp = $&tnow
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alter vb0 dc = bit0*vdd_value
  alter vb1 dc = bit1*vdd_value
  alter vb2 dc = bit2*vdd_value
  alter vb3 dc = bit3*vdd_value
  alter vctl dc = vset

  * run and time 16 cycles from 8 ns, as on the vco bench
  tran 3.5p 12n 0 3.5p
  let vdiff = v(outp) - v(outn)
  let tfirst = sentinel
  let thalf = sentinel
  let tlast = sentinel
  meas tran tfirst when vdiff=0 rise=1 td=8n > /dev/null
  meas tran thalf when vdiff=0 rise=9 td=8n > /dev/null
  meas tran tlast when vdiff=0 rise=17 td=8n > /dev/null
  if tfirst <= 0 or thalf <= tfirst or tlast <= thalf
    echo vco_temp bench error: no oscillation at band $&band, vctrl $&vset and $&tnow C
    quit 1
  end
  let fnow = 16/(tlast - tfirst)/1e9
  let drift = abs(8/(tlast - thalf) - 8/(thalf - tfirst))/1e9
  if drift > drift_limit
    echo vco_temp bench error: band $&band at vctrl $&vset and $&tnow C still drifts $&drift GHz
    quit 1
  end
  echo pt $&tnow $&band $&vset $&fnow
  destroy all

  * store the point
  if stage = 0
    let fcen[band] = fnow
  else
    let k = floor(edge/2)
    if vset = vlow
      let ftop[k] = fnow
    else
      let fbot[k] = fnow
    end
    let edge = edge + 1
  end
end

* Margin of each target inside its band's window at each end of the range,
* positive while the target lies between the band at vdd - 0.30 V and at 0.30 V.
let k = 0
while k < 4
  let slot = k - 2*floor(k/2)
  let tnow = sweep[floor(k/2)]
  let margin = 1000*(ftop[k] - target[slot])
  if 1000*(target[slot] - fbot[k]) < margin
    let margin = 1000*(target[slot] - fbot[k])
  end
  let k1 = target[slot]
  let band = lock_band[slot]
  echo $&k1 GHz on band $&band at $&tnow C: $&margin MHz inside the window
  if margin < reach
    let reach = margin
  end
  let k = k + 1
end

* print the figure
echo temp_reach_mhz = $&reach
rusage time
.endc
.end

vco tuning curves of every band across the vctrl window

* supplies, the oscillator on its own source as in the vco bench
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
* Every point is timed as in the vco bench. It starts from rest, runs 12 ns at
* a 3.5 ps step and times 16 cycles from 8 ns, and the two halves of that
* window must agree within drift_limit.
let vlow = 0.30
let vhigh = vdd_value - 0.30
let points = 5
let drift_limit = 0.003
let sentinel = -1

* Loop variables live in the const plot, so they must exist before the first
* run. The measured values must not, or a failed meas would find them there.
let band = 0
let point = 0
let vset = vlow
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let fnow = 0
let drift = 0
let drift_max = 0
save v(outp) v(outn)

* name the control voltage of each point
while point < points
  let vset = vlow + (vhigh - vlow)*point/(points - 1)
  echo vctrl_v$&point = $&vset
  let point = point + 1
end
echo pt band vctrl_v f_ghz

while band < 16
  * apply the band code
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alter vb0 dc = bit0*vdd_value
  alter vb1 dc = bit1*vdd_value
  alter vb2 dc = bit2*vdd_value
  alter vb3 dc = bit3*vdd_value

  let point = 0
  while point < points
    * run the point
    let vset = vlow + (vhigh - vlow)*point/(points - 1)
    alter vctl dc = vset
    tran 3.5p 12n 0 3.5p

    * time 16 cycles and check the drift
    * Each meas writes to /dev/null, so the log carries no stray name = number.
    let vdiff = v(outp) - v(outn)
    let tfirst = sentinel
    let thalf = sentinel
    let tlast = sentinel
    meas tran tfirst when vdiff=0 rise=1 td=8n > /dev/null
    meas tran thalf when vdiff=0 rise=9 td=8n > /dev/null
    meas tran tlast when vdiff=0 rise=17 td=8n > /dev/null
    if tfirst <= 0 or thalf <= tfirst or tlast <= thalf
      echo vco tuning error: no oscillation at band $&band and vctrl $&vset
      quit 1
    end
    let fnow = 16/(tlast - tfirst)/1e9
    let drift = abs(8/(tlast - thalf) - 8/(thalf - tfirst))/1e9
    if drift > drift_max
      let drift_max = drift
    end
    if drift > drift_limit
      echo vco tuning error: band $&band at vctrl $&vset still drifts $&drift GHz
      quit 1
    end
    echo pt $&band $&vset $&fnow

    * print the point
    if band < 10
      echo f_b0{$&band}_v$&point = $&fnow
    else
      echo f_b{$&band}_v$&point = $&fnow
    end
    destroy all
    let point = point + 1
  end
  let band = band + 1
end

echo largest drift within a window $&drift_max GHz
rusage time
.endc
.end

phase detector reset, lock window and dead zone

.param skew=0

* supplies, the detector on its own source
vsup vdd 0 {vdd}
vsup_pfd vdd_pfd 0 {vdd}

* two 200 MHz clocks through 50 ohm, b delayed by skew ps
vsrc_a source_a 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vsrc_b source_b 0 pulse(0 {vdd} {1n + skew * 1p} 50p 50p 2.45n 5n)
rsrc_a source_a a 50
rsrc_b source_b b 50

* clear the lock-window latch over the first edge pair
vclear pe_clear 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)

xdut a b up upb dn dnb pe_flag pe_clear vdd_pfd 0 pfd

* load with the pump, filter and bias, preset to vmid at the start
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xdcc_diode ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcml_load vcml 0 cap_cmim w=25.8u l=25.8u
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
ven cp_en 0 {vdd}
vpreset preset 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vptap0 ptap0 0 0
vptap1 ptap1 0 0
xcp up upb dn dnb vctrl icp0 icp1 cp_en ib_cp vc_lo vc_hi vdd 0 cp
xlf vctrl preset ptap0 ptap1 ib_cp vmid vmid_lo vmid_hi vdd 0 lf

* wires between the blocks
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_vctrl vctrl 0 30f

* logic input on pe_flag
xflag_n flag_in pe_flag 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xflag_p flag_in pe_flag vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_flag pe_flag 0 15f

.control
* analyses switch plots, so results are carried in variables
* Every run starts from the detector's defined initial state, so the first
* edge pair at 1 ns is measured. A 1.5 ps step is used because ngspice
* stalls at 2 ps on two source breakpoints a few ps apart.
let sentinel = 1e99

* zero skew: reset pulse, net width offset, power over one period
tran 1.5p 5.45n 0 1.5p
let half = vecmax(v(vdd)) / 2
set half = "$&half"
let wup = sentinel
let wdn = sentinel
let area = sentinel
let psup = sentinel
meas tran wup trig v(up) val=$half rise=1 td=0.5n targ v(up) val=$half fall=1 td=0.5n
meas tran wdn trig v(dn) val=$half rise=1 td=0.5n targ v(dn) val=$half fall=1 td=0.5n
let skew_on = sentinel
let skew_off = sentinel
meas tran skew_on trig v(xcp.up_onb) val=$half fall=1 td=0.5n targ v(xcp.dn_on) val=$half rise=1 td=0.5n
meas tran skew_off trig v(xcp.up_onb) val=$half rise=1 td=0.5n targ v(xcp.dn_on) val=$half fall=1 td=0.5n
let net = (v(up) - v(dn)) / (2 * half)
meas tran area integ net from=0.45n to=5.45n
let supply_power = -2 * half * i(vsup_pfd)
meas tran psup avg supply_power from=0.45n to=5.45n
let missing = (vecmax(time) lt 5.44e-9) + (wup eq sentinel) + (wdn eq sentinel)
let missing = missing + (area eq sentinel) + (psup eq sentinel)
let missing = missing + (skew_on eq sentinel) + (skew_off eq sentinel)
if missing > 0
  echo "pfd bench: $&missing measures missing at zero skew"
  quit 1
end
let reset = (wup + wdn) / 2 * 1e12
let offset = area * 1e12
let power = psup * 1e6
set reset_ps = "$&reset"
set offset = "$&offset"
set pfd_power_uw = "$&power"
let skew_on_abs = abs(skew_on)
let skew_off_abs = abs(skew_off)
let skew = ((skew_on_abs gt skew_off_abs) * skew_on_abs + (skew_on_abs le skew_off_abs) * skew_off_abs) * 1e12
set gate_skew_ps = "$&skew"
echo "pump switch gates: dn on $&skew_on s after up, off $&skew_off s after up"
echo "zero skew: net width offset $offset ps"
destroy all

* lock window: 150 ps must set the flag, 20 ps must not
set pe_ok = 1
foreach s 150 -150 20 -20
  alterparam skew = $s
  reset
  tran 5p 10.5n 0 5p
  let before = sentinel
  let after = sentinel
  meas tran before find v(pe_flag) at=5.5n
  meas tran after find v(pe_flag) at=10.45n
  let missing = (vecmax(time) lt 10.49e-9) + (before eq sentinel) + (after eq sentinel)
  if missing > 0
    echo "pfd bench: flag measures missing at skew $s ps"
    quit 1
  end
  let cleared = before lt $half
  let wide = abs($s) gt 100
  let set_now = after gt $half
  let right = cleared * (set_now eq wide)
  if right < 1
    set pe_ok = 0
  end
  echo "skew $s ps: flag $&before V after clear, $&after V after the next edge"
  destroy all
end

* dead zone: walk down from 50 ps on each side while the net width tracks
* The zero-skew net width is a static offset, not a dead zone, so it is
* taken off first. A side that fails at 50 ps reports 100.
set dead_zone = 0
foreach side 1 -1
  set tracking = 1
  set last_ok = 100
  foreach s 50 20 10 5 2 1
    if $tracking > 0
      let skew_now = $side * $s
      set skew_now = "$&skew_now"
      alterparam skew = $skew_now
      reset
      tran 1.5p 5.45n 0 1.5p
      let area = sentinel
      let net = (v(up) - v(dn)) / (2 * $half)
      meas tran area integ net from=0.45n to=5.45n
      let missing = (vecmax(time) lt 5.44e-9) + (area eq sentinel)
      if missing > 0
        echo "pfd bench: net width missing at skew $skew_now ps"
        quit 1
      end
      let gain = (area * 1e12 - $offset) / $skew_now
      echo "skew $skew_now ps: net width $&gain of skew"
      let miss = abs(gain - 1) gt 0.2
      if miss > 0
        set tracking = 0
        let worse = $last_ok gt $dead_zone
        if worse > 0
          set dead_zone = $last_ok
        end
      else
        set last_ok = $s
      end
      destroy all
    end
  end
end

* report
echo "reset_ps = $reset_ps"
echo "pe_set_ok = $pe_ok"
echo "dead_zone_ps = $dead_zone"
echo "pfd_power_uw = $pfd_power_uw"
echo "gate_skew_ps = $gate_skew_ps"
rusage time
.endc
.end

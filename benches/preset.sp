loop filter preset step and off leakage

* supplies, the filter on its own source
vsup vdd 0 {vdd}
vsup_lf vdd_lf 0 {vdd}

* bias, with the corrector's input and the cml tail gates as loads
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xdcc_diode ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcml_load vcml 0 cap_cmim w=25.8u l=25.8u

* pump in its idle state, branches on the dump node and vctrl floating
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
ven cp_en 0 0
xcp up upb dn dnb vctrl icp0 icp1 cp_en ib_cp vc_lo vc_hi vdd 0 cp
xlo_n lo_in vc_lo 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlo_p lo_in vc_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi_n hi_in vc_hi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhi_p hi_in vc_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* varactor input network of the oscillator, tank nodes held at their mean
vtank tank 0 {vdd/2}
xcva tank va cap_cmim w=27u l=27u
xcvb tank vb cap_cmim w=27u l=27u
xrva va vctrl 0 rppd w=0.5u l=4u b=0
xrvb vb vctrl 0 rppd w=0.5u l=4u b=0
xrm1 vdd vvar 0 rppd w=0.5u l=20u b=0
xrm2 vvar 0 0 rppd w=0.5u l=3.55u b=0
xcf vvar 0 cap_cmim w=70u l=70u
xva0 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva1 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva2 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva3 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva4 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva5 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva6 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva7 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva8 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva9 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva10 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xva11 vvar va vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb0 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb1 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb2 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb3 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb4 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb5 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb6 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb7 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb8 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb9 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb10 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xvb11 vvar vb vvar 0 sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* logic drive through two inverters, tap code 01, 10 at 20 ns, 01 at 200 ns
* The second source in series with preset pulls it low for the leakage sweep.
vpre preset_src preset_low pwl(0 {vdd} 320n {vdd} 320.05n 0)
vpre_off preset_low 0 0
vtap0 ptap0_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 200n 0 200.05n {vdd})
vtap1 ptap1_src 0 pwl(0 0 20n 0 20.05n {vdd} 200n {vdd} 200.05n 0)
xpre1p preset_mid preset_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre1n preset_mid preset_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre2p preset preset_mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre2n preset preset_mid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtap01p ptap0_mid ptap0_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtap01n ptap0_mid ptap0_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtap02p ptap0 ptap0_mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtap02n ptap0 ptap0_mid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtap11p ptap1_mid ptap1_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtap11n ptap1_mid ptap1_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtap12p ptap1 ptap1_mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtap12n ptap1 ptap1_mid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* filter, its vctrl pin through a probe
xdut vctrl_pin preset ptap0 ptap1 ib_cp vmid vmid_lo vmid_hi vdd_lf 0 lf
vprobe vctrl_pin vctrl 0

* hold vctrl for the leakage sweep
* The resistor is 1 Tohm during the transient and is set to 1 ohm for the sweep.
rhold vctrl hold 1e12
vhold hold 0 {vdd/2}

* wires between the blocks
cw_vctrl vctrl 0 30f
cw_ib_cp ib_cp 0 20f
cw_vmid vmid 0 30f
cw_vmid_lo vmid_lo 0 15f
cw_vmid_hi vmid_hi 0 15f
cw_preset preset 0 6f
cw_ptap0 ptap0 0 6f
cw_ptap1 ptap1 0 6f

.control
* analyses switch plots, so results are carried in variables
let sentinel = 1e99

* step the tap code both ways with preset high
* A 0.2 ns step limit follows the switches' edges, where a 1 ns limit let the
* step collapse at ff_cold when a plate switch closed onto a parked driver.
tran 0.1n 360n 0 0.2n
let half = vecmax(v(vdd)) / 2
set half = "$&half"
let t_up = sentinel
let t_down = sentinel
meas tran t_up when v(ptap1)=$half rise=1
meas tran t_down when v(ptap1)=$half fall=1
if t_up eq sentinel
  echo "preset bench: ptap1 never rose"
  quit 1
end
if t_down eq sentinel
  echo "preset bench: ptap1 never fell"
  quit 1
end
let check_up = t_up + 100n
let check_down = t_down + 100n
set check_up = "$&check_up"
set check_down = "$&check_down"

* errors 100 ns after each step, against the tap it selects
let err_vctrl_up = abs(v(vctrl) - v(vmid_hi))
let err_n1_up = abs(v(xdut.n1) - v(vmid_hi))
let err_vctrl_down = abs(v(vctrl) - v(vmid_lo))
let err_n1_down = abs(v(xdut.n1) - v(vmid_lo))
let e1 = sentinel
let e2 = sentinel
let e3 = sentinel
let e4 = sentinel
meas tran e1 find err_vctrl_up at=$check_up
meas tran e2 find err_n1_up at=$check_up
meas tran e3 find err_vctrl_down at=$check_down
meas tran e4 find err_n1_down at=$check_down

* last 2 mV crossing of each error, or the whole window if still outside
let up_end = t_down - 1n
let down_end = 318n
set up_end = "$&up_end"
set down_end = "$&down_end"
let s1 = sentinel
let s2 = sentinel
let s3 = sentinel
let s4 = sentinel
let end1 = sentinel
let end2 = sentinel
let end3 = sentinel
let end4 = sentinel
meas tran end1 find err_vctrl_up at=$up_end
meas tran end2 find err_n1_up at=$up_end
meas tran end3 find err_vctrl_down at=$down_end
meas tran end4 find err_n1_down at=$down_end
if end1 < 2m
  meas tran s1 when err_vctrl_up=2m cross=last from=$&t_up to=$up_end
else
  let s1 = up_end
end
if end2 < 2m
  meas tran s2 when err_n1_up=2m cross=last from=$&t_up to=$up_end
else
  let s2 = up_end
end
if end3 < 2m
  meas tran s3 when err_vctrl_down=2m cross=last from=$&t_down to=$down_end
else
  let s3 = down_end
end
if end4 < 2m
  meas tran s4 when err_n1_down=2m cross=last from=$&t_down to=$down_end
else
  let s4 = down_end
end

* buffer current, settled at each tap
let i_lf = -i(vsup_lf)
let i_hi = sentinel
let i_lo = sentinel
meas tran i_hi avg i_lf from=170n to=195n
meas tran i_lo avg i_lf from=290n to=315n

* ladder kick, largest tap excursion after either step
let kick_mid = sentinel
let kick_lo = sentinel
let kick_hi = sentinel
let rest_mid = sentinel
let rest_lo = sentinel
let rest_hi = sentinel
meas tran rest_mid find v(vmid) at=19n
meas tran rest_lo find v(vmid_lo) at=19n
meas tran rest_hi find v(vmid_hi) at=19n
let dev_mid = abs(v(vmid) - rest_mid)
let dev_lo = abs(v(vmid_lo) - rest_lo)
let dev_hi = abs(v(vmid_hi) - rest_hi)
meas tran kick_mid max dev_mid from=19n to=318n
meas tran kick_lo max dev_lo from=19n to=318n
meas tran kick_hi max dev_hi from=19n to=318n

* vmid back within 1 mV after each step
let mid_up = sentinel
let mid_down = sentinel
let back_up = t_up
let back_down = t_down
meas tran mid_up max dev_mid from=$&t_up to=$up_end
meas tran mid_down max dev_mid from=$&t_down to=$down_end
if mid_up > 1m
  meas tran back_up when dev_mid=1m cross=last from=$&t_up to=$up_end
end
if mid_down > 1m
  meas tran back_down when dev_mid=1m cross=last from=$&t_down to=$down_end
end

* vctrl step when preset falls and the switches open
let v_before = sentinel
let v_after = sentinel
meas tran v_before find v(vctrl) at=319n
meas tran v_after find v(vctrl) at=350n

* fail on any missing measure or a short run
let missing = (vecmax(time) lt 359.9n)
let missing = missing + (e1 eq sentinel) + (e2 eq sentinel)
let missing = missing + (e3 eq sentinel) + (e4 eq sentinel)
let missing = missing + (s1 eq sentinel) + (s2 eq sentinel)
let missing = missing + (s3 eq sentinel) + (s4 eq sentinel)
let missing = missing + (i_hi eq sentinel) + (i_lo eq sentinel)
let missing = missing + (rest_mid eq sentinel) + (rest_lo eq sentinel) + (rest_hi eq sentinel)
let missing = missing + (kick_mid eq sentinel) + (kick_lo eq sentinel) + (kick_hi eq sentinel)
let missing = missing + (v_before eq sentinel) + (v_after eq sentinel)
let missing = missing + (end1 eq sentinel) + (end2 eq sentinel)
let missing = missing + (end3 eq sentinel) + (end4 eq sentinel)
let missing = missing + (mid_up eq sentinel) + (mid_down eq sentinel)
if missing > 0
  echo "preset bench: $&missing measures missing"
  quit 1
end
if i_hi < 100u
  echo "preset bench: the buffer drew no current"
  quit 1
end

* combine the step figures
let worst = e1
if e2 > worst
  let worst = e2
end
if e3 > worst
  let worst = e3
end
if e4 > worst
  let worst = e4
end
let error_mv = 1e3 * worst
let settle = s1 - t_up
if s2 - t_up > settle
  let settle = s2 - t_up
end
if s3 - t_down > settle
  let settle = s3 - t_down
end
if s4 - t_down > settle
  let settle = s4 - t_down
end
let settle_ns = 1e9 * settle
let buffer_ua = 1e6 * i_hi
if i_lo > i_hi
  let buffer_ua = 1e6 * i_lo
end
let kick = kick_mid
if kick_lo > kick
  let kick = kick_lo
end
if kick_hi > kick
  let kick = kick_hi
end
let tap_kick_mv = 1e3 * kick
let release_mv = 1e3 * (v_after - v_before)
let vmid_back_ns = 1e9 * (back_up - t_up)
if back_down - t_down > back_up - t_up
  let vmid_back_ns = 1e9 * (back_down - t_down)
end
set vmid_back_ns = "$&vmid_back_ns"
set error_mv = "$&error_mv"
set settle_ns = "$&settle_ns"
set buffer_ua = "$&buffer_ua"
set tap_kick_mv = "$&tap_kick_mv"
set release_mv = "$&release_mv"

* sweep the held vctrl over the pump window with preset low
let vsupply = vecmax(v(vdd))
let preset_off = -vsupply
let vstop = vsupply - 0.3
set preset_off = "$&preset_off"
set vstop = "$&vstop"
alter vpre_off dc = $preset_off
alter rhold = 1
dc vhold 0.3 $vstop 0.01
let points = length(v(vctrl))
if points < 50
  echo "preset bench: leakage sweep incomplete"
  quit 1
end
if vecmax(v(preset)) > 0.05
  echo "preset bench: preset did not go low for the sweep"
  quit 1
end
let off_leak_na = 1e9 * vecmax(abs(i(vprobe)))
let off_supply_na = 1e9 * vecmax(abs(i(vsup_lf)))

* report
echo "preset_error_mv = $error_mv"
echo "settle_ns = $settle_ns"
echo "buffer_ua = $buffer_ua"
echo "off_leak_na = $&off_leak_na"
echo "off_supply_na = $&off_supply_na"
echo "tap_kick_mv = $tap_kick_mv"
echo "vmid_back_ns = $vmid_back_ns"
echo "release_mv = $release_mv"
rusage time
.endc
.end

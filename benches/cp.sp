charge pump current match and trim

* supplies, the pump on its own source
vsup vdd 0 {vdd}
vsup_cp vdd_cp 0 {vdd}

* bias cell feeds ib_cp through a probe
xbias ib_bias ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
vprobe ib_bias ib_cp 0

* load the other bias outputs like the corrector and the filter taps
xdcc_diode ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcml_load vcml 0 cap_cmim w=25.8u l=25.8u

* held logic levels, dump state and trim 01 to start
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
ven cp_en 0 {vdd}

* vctrl held by a source that reads the pump current
vout vctrl 0 {vdd/2}

* comparator outputs drive logic inputs
xlo_n lo_in vc_lo 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlo_p lo_in vc_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi_n hi_in vc_hi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhi_p hi_in vc_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xdut up upb dn dnb vctrl icp0 icp1 cp_en ib_cp vc_lo vc_hi vdd_cp 0 cp

.control
* analyses switch plots, so scalars are carried in variables
let sentinel = 1e99

* read the supply and the bias current in the dump state
op
let vsupply = v(vdd)
let half = vsupply / 2
let vstop = vsupply - 0.3
let vstep = (vsupply - 0.6) / 60
let vtop = vsupply - 0.05
let ib_in = i(vprobe) * 1e6
let static_power = -vsupply * i(vsup_cp) * 1e6
set vs = "$&vsupply"
set half = "$&half"
set vstop = "$&vstop"
set vstep = "$&vstep"
set vtop = "$&vtop"
set ib_cp_ua = "$&ib_in"
set static_power_uw = "$&static_power"
if ib_in < 10
  echo "cp bench: bias did not start, ib_cp = $ib_cp_ua uA"
  quit 1
end

* sweep with the up branch alone
alter vup dc = $vs
alter vupb dc = 0
dc vout 0.3 $vstop $vstep
let iup = i(vout)

* sweep with the down branch alone
alter vup dc = 0
alter vupb dc = $vs
alter vdn dc = $vs
alter vdnb dc = 0
dc vout 0.3 $vstop $vstep
let iup = dc1.iup
let idn = -i(vout)

* check both sweeps reached the end with current flowing
if length(iup) ne 61
  echo "cp bench: up sweep incomplete"
  quit 1
end
if length(idn) ne 61
  echo "cp bench: down sweep incomplete"
  quit 1
end
if vecmin(iup) <= 0
  echo "cp bench: up branch gave no current"
  quit 1
end
if vecmin(idn) <= 0
  echo "cp bench: down branch gave no current"
  quit 1
end

* worst mismatch over the window, and the current at vmid
let mismatch = abs(iup - idn) / ((iup + idn) / 2) * 100
let worst = vecmax(mismatch)
let icp_mid = (iup[30] + idn[30]) / 2 * 1e6
set match_pct = "$&worst"
set icp_ua = "$&icp_mid"

* measure trim 00 at vmid, down then up
alter vout dc = $half
alter vicp0 dc = 0
op
let idn00 = -i(vout)
set idn00 = "$&idn00"
alter vup dc = $vs
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vs
op
let iup00 = i(vout)
set iup00 = "$&iup00"

* measure trim 11 at vmid, up then down
alter vicp0 dc = $vs
alter vicp1 dc = $vs
op
let iup11 = i(vout)
set iup11 = "$&iup11"
alter vup dc = 0
alter vupb dc = $vs
alter vdn dc = $vs
alter vdnb dc = 0
op
let idn11 = -i(vout)
let i00 = ($idn00 + $iup00) / 2
let i11 = ($iup11 + idn11) / 2
if i00 <= 0
  echo "cp bench: no current at trim 00"
  quit 1
end
let ratio = i11 / i00
set icp_trim_ratio = "$&ratio"

* check that cp_en low floats vctrl with both inputs high
alter ven dc = 0
alter vup dc = $vs
alter vupb dc = 0
op
let leak = abs(i(vout)) * 1e9
set off_leak_na = "$&leak"

* find the comparator trip points in the dump state
alter ven dc = $vs
alter vup dc = 0
alter vupb dc = $vs
alter vdn dc = 0
alter vdnb dc = $vs
alter vicp1 dc = 0
dc vout 0.05 $vtop 0.002
let lo_trip = sentinel
let hi_trip = sentinel
meas dc lo_trip when v(vc_lo)=$half fall=1
meas dc hi_trip when v(vc_hi)=$half rise=1
if lo_trip eq sentinel
  echo "cp bench: vc_lo never switched"
  quit 1
end
if hi_trip eq sentinel
  echo "cp bench: vc_hi never switched"
  quit 1
end

* report
echo "match_pct = $match_pct"
echo "icp_ua = $icp_ua"
echo "icp_trim_ratio = $icp_trim_ratio"
echo "ib_cp_ua = $ib_cp_ua"
echo "static_power_uw = $static_power_uw"
echo "off_leak_na = $off_leak_na"
echo "vc_lo_trip_v = $&lo_trip"
echo "vc_hi_trip_v = $&hi_trip"
rusage time
.endc
.end

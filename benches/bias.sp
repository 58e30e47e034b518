bias start-up and operating point

* ramp both supplies from zero in 1 us
vsup vdd 0 pwl 0 0 1u {vdd}
vunit vdd_unit 0 pwl 0 0 1u {vdd}

xdut ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias

* load the outputs like the pump and corrector inputs
vcp ib_cp cp_diode 0
xcp_diode cp_diode cp_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vdcc ib_dcc dcc_diode 0
xdcc_diode dcc_diode dcc_diode 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* add the tail gates and wiring of the cml blocks
xcl vcml 0 cap_cmim w=25.8u l=25.8u

* build a test cml unit with one branch fully on
xunit_load vdd_unit unit_out 0 rppd w=1u l=6.5u b=0
xunit_in unit_out vdd_unit unit_tail 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
vunit_tail unit_tail unit_source 0
xunit_tail unit_source vcml 0 0 sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* probe a filter-type rppd for the Icp*R product
vprobe probe 0 0.1
xprobe probe 0 0 rppd w=1u l=30u b=0

.control
tran 2n 4u

* average the settled values
let sentinel = 1e99
let icp_end = sentinel
let idcc_end = sentinel
let iunit_end = sentinel
let swing = sentinel
let vmid_end = sentinel
let vlo_end = sentinel
let vhi_end = sentinel
let vcml_end = sentinel
let psup = sentinel
let rprobe = sentinel
let kick_end = sentinel
meas tran icp_end avg i(vcp) from=3.5u to=4u
meas tran idcc_end avg i(vdcc) from=3.5u to=4u
meas tran iunit_end avg i(vunit_tail) from=3.5u to=4u
let unit_drop = v(vdd_unit) - v(unit_out)
meas tran swing avg unit_drop from=3.5u to=4u
meas tran vmid_end avg v(vmid) from=3.5u to=4u
meas tran vlo_end avg v(vmid_lo) from=3.5u to=4u
meas tran vhi_end avg v(vmid_hi) from=3.5u to=4u
meas tran vcml_end avg v(vcml) from=3.5u to=4u
let supply_power = -v(vdd) * i(vsup)
meas tran psup avg supply_power from=3.5u to=4u
let probe_r = 0.1 / (-i(vprobe))
meas tran rprobe avg probe_r from=3.5u to=4u
meas tran kick_end avg v(xdut.kick) from=3.5u to=4u

* find excursions after 2 us
let icp_lo = sentinel
let icp_hi = sentinel
let idcc_lo = sentinel
let idcc_hi = sentinel
let iunit_lo = sentinel
let iunit_hi = sentinel
meas tran icp_lo min i(vcp) from=2u to=4u
meas tran icp_hi max i(vcp) from=2u to=4u
meas tran idcc_lo min i(vdcc) from=2u to=4u
meas tran idcc_hi max i(vdcc) from=2u to=4u
meas tran iunit_lo min i(vunit_tail) from=2u to=4u
meas tran iunit_hi max i(vunit_tail) from=2u to=4u

* fail on any missing measure or a short run
let missing = (vecmax(time) lt 3.999e-6)
let missing = missing + (icp_end eq sentinel)
let missing = missing + (idcc_end eq sentinel)
let missing = missing + (iunit_end eq sentinel)
let missing = missing + (swing eq sentinel)
let missing = missing + (vmid_end eq sentinel)
let missing = missing + (vlo_end eq sentinel)
let missing = missing + (vhi_end eq sentinel)
let missing = missing + (vcml_end eq sentinel)
let missing = missing + (psup eq sentinel)
let missing = missing + (rprobe eq sentinel)
let missing = missing + (kick_end eq sentinel)
let missing = missing + (icp_lo eq sentinel)
let missing = missing + (icp_hi eq sentinel)
let missing = missing + (idcc_lo eq sentinel)
let missing = missing + (idcc_hi eq sentinel)
let missing = missing + (iunit_lo eq sentinel)
let missing = missing + (iunit_hi eq sentinel)
if missing > 0
  echo "bias bench: $&missing measures missing"
  quit 1
end

* check start-up within 10 percent by 2 us
let startup = 1
if icp_lo < 0.9 * icp_end
  let startup = 0
end
if icp_hi > 1.1 * icp_end
  let startup = 0
end
if idcc_lo < 0.9 * idcc_end
  let startup = 0
end
if idcc_hi > 1.1 * idcc_end
  let startup = 0
end
if iunit_lo < 0.9 * iunit_end
  let startup = 0
end
if iunit_hi > 1.1 * iunit_end
  let startup = 0
end

* reject a core that never left the zero-current state
if icp_end < 10u
  let startup = 0
end
if idcc_end < 4u
  let startup = 0
end
if iunit_end < 100u
  let startup = 0
end

* report figures
let ib_cp_ua = icp_end * 1e6
let ib_dcc_ua = idcc_end * 1e6
let unit_ua = iunit_end * 1e6
let power_mw = psup * 1e3
let r30_kohm = rprobe * 1e-3
let icp_r30_mv = icp_end * rprobe * 1e3
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_dcc_ua = $&ib_dcc_ua"
echo "cml_swing_v = $&swing"
echo "cml_unit_ua = $&unit_ua"
echo "vcml_v = $&vcml_end"
echo "vmid_v = $&vmid_end"
echo "vmid_lo_v = $&vlo_end"
echo "vmid_hi_v = $&vhi_end"
echo "startup_ok = $&startup"
echo "power_mw = $&power_mw"
echo "r30_kohm = $&r30_kohm"
echo "icp_r30_mv = $&icp_r30_mv"
echo "startup_kick_v = $&kick_end"
rusage time
.endc
.end

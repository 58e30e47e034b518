reference buffer with pfd and logic loads

vsup vdd 0 {vdd}

* 200 MHz reference through 50 ohm
vsrc source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rsrc source ref 50

xdut ref refclk clk100 vdd 0 refbuf

* pfd input and wire on refclk
xpfd_n pfd_in refclk 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpfd_p pfd_in refclk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xwire_ref refclk 0 cap_cmim w=2.58u l=2.58u

* logic clock input and wire on clk100
xlogic_n logic_in clk100 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlogic_p logic_in clk100 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xwire_clk clk100 0 cap_cmim w=2.58u l=2.58u

* start the divider from a known state
.ic v(xdut.slave_in)=0

.control
tran 5p 90n 0 5p

let sentinel = 1e99
let half = vecmax(v(vdd)) / 2
let low = vecmax(v(vdd)) * 0.1
let high = vecmax(v(vdd)) * 0.9
let rise1 = sentinel
let fall1 = sentinel
let rise2 = sentinel
let edge_rise = sentinel
let edge_fall = sentinel
let delay = sentinel
let div_first = sentinel
let div_last = sentinel
let psup = sentinel

* refclk duty and edges
meas tran rise1 when v(refclk)=$&half rise=1 td=40n
meas tran fall1 when v(refclk)=$&half fall=1 td=40n
meas tran rise2 when v(refclk)=$&half rise=2 td=40n
meas tran edge_rise trig v(refclk) val=$&low rise=1 td=40n targ v(refclk) val=$&high rise=1 td=40n
meas tran edge_fall trig v(refclk) val=$&high fall=1 td=40n targ v(refclk) val=$&low fall=1 td=40n

* input to refclk delay
meas tran delay trig v(ref) val=$&half rise=1 td=40n targ v(refclk) val=$&half rise=1 td=40n

* divider period over four cycles
meas tran div_first when v(clk100)=$&half rise=1 td=40n
meas tran div_last when v(clk100)=$&half rise=5 td=40n

* supply power over four divider cycles
let supply_power = -v(vdd) * i(vsup)
meas tran psup avg supply_power from=40n to=80n

* fail on any missing measure or a short run
let missing = (vecmax(time) lt 89.9e-9) + (rise1 eq sentinel) + (fall1 eq sentinel) + (rise2 eq sentinel)
let missing = missing + (edge_rise eq sentinel) + (edge_fall eq sentinel) + (delay eq sentinel)
let missing = missing + (div_first eq sentinel) + (div_last eq sentinel) + (psup eq sentinel)
if missing > 0
  echo "refbuf bench: $&missing measures missing"
  quit 1
end

* report
let refclk_duty_pct = 100 * (fall1 - rise1) / (rise2 - rise1)
let refclk_rise_ps = edge_rise * 1e12
let refclk_fall_ps = edge_fall * 1e12
let delay_ps = delay * 1e12
let clk100_mhz = 4 / (div_last - div_first) * 1e-6
let power_mw = psup * 1e3
echo "refclk_duty_pct = $&refclk_duty_pct"
echo "refclk_rise_ps = $&refclk_rise_ps"
echo "refclk_fall_ps = $&refclk_fall_ps"
echo "clk100_mhz = $&clk100_mhz"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
rusage time
.endc
.end

feedback divider chain at 5.74 GHz

* operating point aids
* Use the dynamic gmin stepping and a 1 Tohm shunt on every node, which gives the
* floating TSPC nodes a DC path. With 20 fixed gmin steps the operating point search
* ended in NaN after small changes to the divider.
.option gminsteps=1 rshunt=1e12

* Start pout low. At the operating point the stand-in is balanced, so pout can rest
* high, and with their clock high the swallow flip-flops leave x and y to leakage.
* The search then failed at -40 C and at fs, 1.26 V and 125 C.
.ic v(pout)=0

.param fin = 5.74e9
.param tcyc = {1/fin}

* supplies, one per block for its current
vsup vdd 0 {vdd}
vbuf vdd vdd_buf 0
vpre vdd vdd_pre 0
vswa vdd vdd_swa 0
vcnt vdd vdd_cnt 0

* bias with pump and corrector loads
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcc_diode ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* oscillator stand-in, 0.5 V peak a side through 100 ohm
vtankp srcp 0 dc {vdd/2} sin({vdd/2} 0.5 {fin} 0 0 0)
vtankn srcn 0 dc {vdd/2} sin({vdd/2} 0.5 {fin} 0 0 180)
rtankp srcp tankp 100
rtankn srcn tankn 100

* divider chain as wired at the top level
xvcobuf tankp tankn prp prn clkp clkn vcml vdd_buf 0 vcobuf
xpresc prp prn mc pout vcml vdd_pre 0 presc
xswallow pout nsel mc fb vdd_swa 0 swallow
xfcount pout gate clr c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd_cnt 0 fcount

* next-stage loads and wire estimates
cload_clkp clkp 0 20f
cload_clkn clkn 0 20f
cload_fb fb 0 10f
cw_tankp tankp 0 9f
cw_tankn tankn 0 9f
cw_prp prp 0 12f
cw_prn prn 0 12f
cw_clkp clkp 0 18f
cw_clkn clkn 0 18f
cw_pout pout 0 12f
cw_mc mc 0 6f
cw_fb fb 0 15f

* start-up push on mc
* The first run starts from the operating point as it falls. The 5.0 GHz run starts
* with mc pushed high and the 5.2 GHz run with mc pushed low for its first 0.3 ns, so
* the prescaler must start from balanced latches in either modulus.
imc 0 mc pwl(0 0 1 0)

* control levels
* nsel steps to 1 after 115 input cycles. The counter is first counted up, cleared,
* then gated for 150 input cycles and read 7 cycles after the gate closes.
vnsel nsel 0 pwl(0 0 {115*tcyc} 0 {115*tcyc+50p} {vdd})
vgate gate 0 pwl(0 0 {5*tcyc} 0 {5*tcyc+50p} {vdd} {40*tcyc} {vdd} {40*tcyc+50p} 0
+ {65*tcyc} 0 {65*tcyc+50p} {vdd} {215*tcyc} {vdd} {215*tcyc+50p} 0)
vclr clr 0 pwl(0 0 {45*tcyc} 0 {45*tcyc+50p} {vdd} {60*tcyc} {vdd} {60*tcyc+50p} 0)

.control
let sentinel = 1e99
set fmax_ok = 1
set run = 0

* run 5.74 GHz with both moduli, then N = 25 at 5.0 GHz and N = 26 at 5.2 GHz
* The later runs alter only the oscillator and nsel sources, so the counter stimulus
* keeps its 5.74 GHz times. With those times scaled to 5.0 GHz the solver stalled at
* the clear release.
foreach freq 5.74e9 5.0e9 5.2e9
  let fnow = $freq
  let ncyc = 225
  if $run > 0
    * Reset the circuit first, so the operating point search starts afresh and not
    * from the end of the previous run, where it failed to converge at tt.
    reset
    let ncyc = 110
    let vcm = vdd_dc / 2
    alter @vtankp[sin] = [ $&vcm 0.5 $freq 0 0 0 ]
    alter @vtankn[sin] = [ $&vcm 0.5 $freq 0 0 180 ]
    if $run = 1
      let ncyc = 100
      alter @imc[pwl] = [ 0 0 0.02e-9 0.5e-3 0.3e-9 0.5e-3 0.35e-9 0 1 0 ]
    end
    if $run = 2
      alter @vnsel[pwl] = [ 0 $&vdd_dc 1 $&vdd_dc ]
      alter @imc[pwl] = [ 0 0 0.02e-9 -0.5e-3 0.3e-9 -0.5e-3 0.35e-9 0 1 0 ]
    end
  end
  let tstep = 1 / (50 * fnow)
  let tstop = ncyc / fnow
  tran $&tstep $&tstop
  if vecmax(time) < 0.999 * tstop
    echo "divider bench: run at $freq stopped early"
    quit 1
  end
  let vhalf = v(vdd)[0] / 2
  if $run = 0
    let vdd_dc = v(vdd)[0]
    setplot const
    let vdd_dc = tran1.vdd_dc
    setplot tran1
  end

  * count fb rising edges, then time each one
  let fbhi = v(fb) gt vhalf
  let npts = length(fbhi)
  let nrise = floor(mean((fbhi[1,npts-1] - fbhi[0,npts-2]) gt 0.5) * (npts - 1) + 0.5)
  if nrise > 12
    let nrise = 12
  end
  let rises = vector(12)
  let k = 1
  while k <= nrise
    let tr = sentinel
    meas tran tr when v(fb)=$&vhalf rise=$&k
    if tr = sentinel
      echo "divider bench: fb edge $&k not timed"
      quit 1
    end
    let rises[k - 1] = tr
    let k = k + 1
  end

  * count input cycles per fb period
  * A period counts for N = 25 if it ends before the nsel step, for N = 26 if it starts
  * 25 cycles after it. The period furthest from the right count is kept.
  let tswitch = 115 / fnow
  if $run = 1
    let tswitch = 2 * tstop
  end
  if $run = 2
    let tswitch = -25 / fnow
  end
  let worst25 = 25
  let worst26 = 26
  let seen25 = 0
  let seen26 = 0
  let k = 1
  while k < nrise
    let t0 = rises[k - 1]
    let t1 = rises[k]
    let cycles = floor((t1 - t0) * fnow + 0.5)
    if t0 > 30 / fnow
      if t1 < tswitch
        let seen25 = seen25 + 1
        if abs(cycles - 25) > abs(worst25 - 25)
          let worst25 = cycles
        end
      end
      if t0 > tswitch + 25 / fnow
        let seen26 = seen26 + 1
        if abs(cycles - 26) > abs(worst26 - 26)
          let worst26 = cycles
        end
      end
    end
    let k = k + 1
  end
  echo "divider bench: $freq Hz, N = 25 reads $&worst25 over $&seen25 periods, N = 26 reads $&worst26 over $&seen26"

  if $run = 0
    if seen25 < 2
      echo "divider bench: fewer than two fb periods at N = 25"
      quit 1
    end
    if seen26 < 2
      echo "divider bench: fewer than two fb periods at N = 26"
      quit 1
    end
    set count_n25 = "$&worst25"
    set count_n26 = "$&worst26"

    * smallest latch swing after start-up
    let tsw0 = 30 / fnow
    let swing = sentinel
    foreach node map man qap qan mbp mbn qbp qbn
      let vmax = sentinel
      let vmin = sentinel
      meas tran vmax max v(xpresc.$node) from=$&tsw0 to=$&tstop
      meas tran vmin min v(xpresc.$node) from=$&tsw0 to=$&tstop
      if vmax = sentinel
        quit 1
      end
      if vmin = sentinel
        quit 1
      end
      if vmax - vmin < swing
        let swing = vmax - vmin
      end
    end
    set swing_v = "$&swing"

    * read the counter after the clear and after the gate
    let tclear = 58 / fnow
    let tread = 222 / fnow
    let cleared = 0
    let counted = 0
    let weight = 1
    foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
      let vbit = sentinel
      meas tran vbit find v($bit) at=$&tclear
      if vbit = sentinel
        quit 1
      end
      if vbit > vhalf
        let cleared = cleared + weight
      end
      let vbit = sentinel
      meas tran vbit find v($bit) at=$&tread
      if vbit = sentinel
        quit 1
      end
      if vbit > vhalf
        let counted = counted + weight
      end
      let weight = 2 * weight
    end

    * count pout rising edges while the gate is high after the clear
    let hi = v(pout) gt vhalf
    let gated = (v(gate) gt vhalf) * (time gt 62 / fnow)
    let edges = (hi[1,npts-1] - hi[0,npts-2]) gt 0.5
    let expected = floor(mean(edges * gated[1,npts-1]) * (npts - 1) + 0.5)
    if expected < 20
      echo "divider bench: only $&expected pout edges in the gate window"
      quit 1
    end
    * A counter that keeps anything through the clear reads 1000 plus the leftover.
    let error = counted - expected
    if cleared > 0
      let error = 1000 + cleared
    end
    set fcount_error = "$&error"
    set fcount_expected = "$&expected"

    * block currents over the settled part
    let ibuf = sentinel
    let ipre = sentinel
    let iswa = sentinel
    let icnt = sentinel
    let isup = sentinel
    meas tran ibuf avg i(vbuf) from=$&tsw0 to=$&tstop
    meas tran ipre avg i(vpre) from=$&tsw0 to=$&tstop
    meas tran iswa avg i(vswa) from=$&tsw0 to=$&tstop
    meas tran icnt avg i(vcnt) from=$&tsw0 to=$&tstop
    meas tran isup avg i(vsup) from=$&tsw0 to=$&tstop
    if ibuf = sentinel
      quit 1
    end
    if ipre = sentinel
      quit 1
    end
    if iswa = sentinel
      quit 1
    end
    if icnt = sentinel
      quit 1
    end
    if isup = sentinel
      quit 1
    end
    let ima = ibuf * 1e3
    set vcobuf_ma = "$&ima"
    let ima = ipre * 1e3
    set presc_ma = "$&ima"
    let ima = iswa * 1e3
    set swallow_ma = "$&ima"
    let ima = icnt * 1e3
    set fcount_ma = "$&ima"
    let ima = -isup * 1e3
    set total_ma = "$&ima"
  else
    if seen25 + seen26 < 2
      echo "divider bench: fewer than two fb periods at $freq Hz"
      quit 1
    end
    if worst25 ne 25
      set fmax_ok = 0
    end
    if worst26 ne 26
      set fmax_ok = 0
    end
  end

  * trace the last fb edge back to the tank crossing that launched it
  * Each step takes the latest edge of the stage's clock or input before the output edge,
  * which holds because every stage is faster than its own input period.
  if $run = 2
    let tfb = sentinel
    let tfbq = sentinel
    let tx = sentinel
    let tq1 = sentinel
    let tpout = sentinel
    let tqa = sentinel
    let tclk = sentinel
    let ttank = sentinel
    meas tran tfb when v(fb)=$&vhalf rise=LAST
    meas tran tfbq when v(xswallow.fbq)=$&vhalf fall=LAST to=$&tfb
    meas tran tx when v(xswallow.x)=$&vhalf rise=LAST to=$&tfbq
    meas tran tq1 when v(xswallow.q1)=$&vhalf rise=LAST to=$&tx
    meas tran tpout when v(pout)=$&vhalf rise=LAST to=$&tq1
    meas tran tqa when v(xpresc.qap)=v(xpresc.qan) rise=LAST to=$&tpout
    meas tran tclk when v(prp)=v(prn) rise=LAST to=$&tqa
    meas tran ttank when v(tankp)=v(tankn) rise=LAST to=$&tclk
    if tfb + tfbq + tx + tq1 + tpout + tqa + tclk + ttank > 1e90
      echo "divider bench: fb edge not traced back to the tank"
      quit 1
    end
    let delay = (tfb - ttank) * 1e12
    set fb_delay_ps = "$&delay"
  end
  let runs = $run + 1
  set run = "$&runs"
end

* report figures
echo "count_n25 = $count_n25"
echo "count_n26 = $count_n26"
echo "swing_v = $swing_v"
echo "fmax_ok = $fmax_ok"
echo "fb_delay_ps = $fb_delay_ps"
echo "fcount_error = $fcount_error"
echo "fcount_expected = $fcount_expected"
echo "vcobuf_ma = $vcobuf_ma"
echo "presc_ma = $presc_ma"
echo "swallow_ma = $swallow_ma"
echo "fcount_ma = $fcount_ma"
echo "total_ma = $total_ma"
rusage time
.endc
.end

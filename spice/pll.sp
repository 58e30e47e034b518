* narrow-quad top level
.subckt pll ref i_p i_n q_p q_n clk100 fb pe_flag pe_clear vc_lo vc_hi
+ b0 b1 b2 b3 icp0 icp1 nsel cp_en preset ptap0 ptap1
+ gate clr c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 out_en hold dcc_en vdd vss

* bias and reference
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd vss bias
xrefbuf ref refclk clk100 vdd vss refbuf

* phase detector, pump, filter
* The oscillator gain is negative, so fb drives the up input: a lagging
* reference gives up pulses, vctrl rises and the oscillator slows down.
xpfd fb refclk up upb dn dnb pe_flag pe_clear vdd vss pfd
xcp up upb dn dnb vctrl icp0 icp1 cp_en ib_cp vc_lo vc_hi vdd vss cp
xlf vctrl preset ptap0 ptap1 ib_cp vmid vmid_lo vmid_hi vdd vss lf

* oscillator and its buffers
xvco tankp tankn vctrl b0 b1 b2 b3 vdd vss vco
xvcobuf tankp tankn prp prn clkp clkn vcml vdd vss vcobuf

* feedback divider and frequency counter
xpresc prp prn mc pout vcml vdd vss presc
xswallow pout nsel mc fb vdd vss swallow
xfcount pout gate clr c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd vss fcount

* quadrature divider, corrector, output buffers
xqdiv clkp clkn dcc_ctl vmid ip in qp qn vcml vdd vss qdiv
xdcc i_p q_p dcc_en dcc_ctl vmid ib_dcc vdd vss dcc
xoutbuf_i ip in out_en hold i_p i_n vdd vss outbuf
xoutbuf_q qp qn out_en hold q_p q_n vdd vss outbuf

* wire loads between blocks
* Estimates are 0.15 fF/um of routed length, doubled because each net
* crosses between blocks.
cw_tankp tankp vss 9f
cw_tankn tankn vss 9f
cw_prp prp vss 12f
cw_prn prn vss 12f
cw_pout pout vss 12f
cw_mc mc vss 6f
cw_fb fb vss 15f
cw_refclk refclk vss 15f
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
cw_vctrl vctrl vss 30f
cw_ib_cp ib_cp vss 20f
cw_ib_dcc ib_dcc vss 20f
cw_vmid_lo vmid_lo vss 15f
cw_vmid_hi vmid_hi vss 15f

* qdiv's port nets, less the wiring that its extracted layout already carries
cw_clkp clkp vss 16.1f
cw_clkn clkn vss 16.1f
cw_ip ip vss 13.3f
cw_in in vss 13.3f
cw_qp qp vss 13.3f
cw_qn qn vss 13.3f
cw_dcc_ctl dcc_ctl vss 10.9f
cw_vmid vmid vss 23.1f
cw_vcml vcml vss 69.7f
.ends pll

* top level for the loop deck tests
.subckt pll ref fb pe_flag pe_clear preset ptap0 ptap1 vdd vss
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd vss bias
* fb drives the up side
xpfd fb refclk up upb dn dnb pe_flag pe_clear vdd vss pfd
xlf vctrl preset ptap0 ptap1 vmid vmid_lo vmid_hi vdd vss lf
xvco tankp tankn vctrl b0 vdd vss vco
cw_fb fb vss 15f
cw_vctrl vctrl vss 30f
cw_tankp tankp vss 9f
.ends pll

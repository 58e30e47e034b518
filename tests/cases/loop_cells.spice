* blocks for the loop deck tests
.subckt bias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd vss
xr vdd vmid vss rppd w=1u l=10u b=0
.ends bias

.subckt pfd a b up upb dn dnb pe_flag pe_clear vdd vss
xn up a vss vss sg13_lv_nmos w=1u l=0.13u
.ends pfd

* the filter has gained a port since the top level was written
.subckt lf vctrl preset ptap0 ptap1 ib_cp vmid vmid_lo vmid_hi vdd vss
xr1 vctrl n1 vss rppd w=1u l=35u b=0 $ zero resistor
xc1 n1 vss cap_cmim w=67u l=67u
xsw vctrl close drive vss sg13_lv_nmos w=2u l=0.13u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lf

.subckt vco_var g sd vss
xv0 sd g sd vss sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1
.ends vco_var

.subckt vco outp outn vctrl b0 vdd vss
xl outp outn tap coil
xm2a outp xa vss vss sg13_lv_nmos w=100u l=0.26u
xrga xa vb2 vss rppd w=0.5u l=8u b=0
xcva outp va cap_cmim w=27u l=27u
xcvb outn vb cap_cmim w=27u l=27u
xrva va vctrl vss rppd w=0.5u l=8u b=0
xrvb vb vctrl vss rppd w=0.5u l=8u b=0
xva0 va vvar vss vco_var
xvb0 vb vvar vss vco_var
xrm1 vdd vvar vss rppd w=0.5u l=60u b=0
xrm2 vvar vss vss rppd w=0.5u l=11.1u b=0
xk0 outp outn b0 vss vco_cell
.ends vco

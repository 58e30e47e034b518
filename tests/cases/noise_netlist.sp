* two-level netlist for the flattener
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inv

.subckt chain in out vdd vss
.ic v(mid)=0
xi1 in mid vdd vss inv
xi2 mid out vdd vss inv
xr out vss vss rppd w=0.5u l=2u
+ b=0
xc mid vss cap_cmim w=2u l=2u $ load
.ends chain

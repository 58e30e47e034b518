* phase-frequency detector
.subckt pfd a b up upb dn dnb pe_flag pe_clear vdd vss

* input buffers
xia a ab vdd vss pfd_inv
xia2 ab ak vdd vss pfd_inv
xib b bb vdd vss pfd_inv
xib2 bb bk vdd vss pfd_inv

* edge flip-flops
xffa ak ab rstb qa qan vdd vss pfd_ff
xffb bk bb rstb qb qbn vdd vss pfd_ff

* reset with delay
* The reset request comes from the slave nodes, one stage ahead of q, and
* an RC then sets most of the reset pulse. rhigh loses resistance when hot
* and a gate capacitor spreads less than cap_cmim, so the delay moves less
* over corners than the gates around it.
xrn qan qbn rs1 vdd vss pfd_norr
xrr rs1 rx vss rhigh w=0.5u l=1u b=0 $ about 3.9 kohm
xrc vdd rx vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 15 fF, inverted below 0.7 V
xrda rx qan vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties rx as soon as a slave clears
xrdb rx qbn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs rx rstb vdd vss pfd_rinv

* up outputs
xo1up qa up1 vdd vss pfd_inv
xo2up up1 up vdd vss pfd_drv
* pass gate matches the inverter delay of the other path
xtnup upt vdd qa vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpup upt vss qa vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo3up upt upb vdd vss pfd_buf

* down outputs
xo1dn qb dn1 vdd vss pfd_inv
xo2dn dn1 dn vdd vss pfd_drv
xtndn dnt vdd qb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpdn dnt vss qb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo3dn dnt dnb vdd vss pfd_buf

* delay rising edges of up and dn
* Each leading pulse reaches its arbiter through a slow-rise line, and each
* trailing pulse through a fast-rise line, so the arbiter trips when the
* leading pulse is about 80 ps wider than the trailing one (55 to 95 ps over
* corners). The pull-down resistor, not the transistor, sets the slow edge,
* which keeps the threshold steady.
xspup ups1 up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnup ups0 up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrup ups1 ups0 vss rppd w=0.5u l=11u b=0
xscup ups1 vss cap_cmim w=2.5u l=2.5u
xsiup ups1 ups vdd vss pfd_inv
xspdn dns1 dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsndn dns0 dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrdn dns1 dns0 vss rppd w=0.5u l=11u b=0
xscdn dns1 vss cap_cmim w=2.5u l=2.5u
xsidn dns1 dns vdd vss pfd_inv

* stretch falling edges of up and dn
* The stretched trailing pulse falls well after the delayed leading one, so
* the arbiter never trips at the end of a reset.
xfpup upf0 up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfrup upf0 upf1 vss rppd w=0.5u l=50u b=0
xfnup upf1 up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfcup upf1 vss cap_cmim w=2.5u l=2.5u
xfiup upf1 upf vdd vss pfd_inv
xfpdn dnf0 dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfrdn dnf0 dnf1 vss rppd w=0.5u l=50u b=0
xfndn dnf1 dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfcdn dnf1 vss cap_cmim w=2.5u l=2.5u
xfidn dnf1 dnf vdd vss pfd_inv

* arbiters
xaup ups dnf wideupb vdd vss pfd_arb
xadn dns upf widednb vdd vss pfd_arb
xwup wideupb wideup vdd vss pfd_inv
xwdn widednb widedn vdd vss pfd_inv

* lock-window latch
xlc pe_clear clearb vdd vss pfd_inv
xls1 flagb wideup fc vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xls2 flagb widedn fc vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series clear device makes the clear dominant
xls3 fc clearb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlc1 flagb clearb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1 flagb flag vdd vss pfd_inv
* weak keeper
xlk1 flagb flag vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlk2 flagb flag vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* couple flagb to vdd so that the latch powers up clear
xlpu flagb vdd cap_cmim w=2u l=2u
* Hold the latch clear in the transient's operating point, which otherwise
* lands on its metastable point. A .nodeset is lost in gmin stepping.
.ic v(flagb)=1.2 v(flag)=0
xl2 flag flagx vdd vss pfd_inv
xl3 flagx pe_flag vdd vss pfd_inv
.ends pfd

* rising-edge flip-flop with D tied high and active-low reset
* The master disarms as soon as the slave sets, so a reset that ends while
* the clock is still high cannot set the slave again.
.subckt pfd_ff ck ckb rstb q qb vdd vss
* master
xm1 mb qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 mb ckb m1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 m1 qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 mb m vdd vss pfd_inv
xk1 mb m vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk2 mb m vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave, sized for a short reset loop
xs1 qb rstb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2 qb ck s1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs3 s1 m vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* q drives the outputs, so both of its edges are kept short
xs4 q qb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs5 q qb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xk3 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk4 qb q vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* start the transient with both outputs low
* Without it the operating point puts the reset loop at mid-rail, a valid
* but useless solution. A .nodeset is lost in gmin stepping.
.ic v(qb)=1.2 v(q)=0
.ends pfd_ff

* cross-coupled arbiter, x falls when a rises first
.subckt pfd_arb a b x vdd vss
xn1 a y x vdd vss pfd_nand
xn2 b x y vdd vss pfd_nand
.ends pfd_arb

.subckt pfd_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pfd_inv

* output driver for the pump and the lock-window lines
.subckt pfd_drv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
.ends pfd_drv

* output driver of upb and dnb
.subckt pfd_buf a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_buf

* reset request, both slaves set
* The two pmos stacks swap the input order, so both inputs see the same delay.
* They are kept small, because a wide gate loads the slave nodes and then
* resets a simultaneous pair of edges later than a staggered pair, which
* raises the detector gain near zero phase error.
.subckt pfd_norr a b y vdd vss
xpa1 m1 a vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb1 y b m1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb2 m2 b vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa2 y a m2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pfd_norr

* reset driver, trips low so that the RC sets the time
.subckt pfd_rinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn y a vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends pfd_rinv

.subckt pfd_nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb y b vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna y a m vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb m b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends pfd_nand


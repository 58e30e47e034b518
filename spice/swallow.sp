* program and swallow counters

* TSPC flip-flop, o = not d
* The output stage floats while clk is low. Each flop sinks a fraction of a microamp
* from o, so that o has a DC level when the clock stops. At ff and 125 C leakage
* otherwise held o, and mc with it, near mid-rail, and the operating point failed.
.subckt swallow_dff d clk o rest vdd vss
xp1 a1 d vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 x clk a1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 x d vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xp3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 y x a2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn3 a2 clk vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp4 o y vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd o rest vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ rest level, mirrors the rest bias
xn4 o clk a3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5 a3 y vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends swallow_dff

* TSPC flip-flop with doubled devices, o = not d
* It clocks the first stage and drives mc without a buffer.
.subckt swallow_dff_wide d clk o rest vdd vss
xp1 a1 d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ every device twice the plain flip-flop
xp2 x clk a1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xn1 x d vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xp3 y clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 y x a2 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
xn3 a2 clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
xp4 o y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ full-rail q1 at 3 GHz, ss_hot
xpd o rest vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ rest level, mirrors the rest bias
xn4 o clk a3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xn5 a3 y vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
.ends swallow_dff_wide

* TSPC flip-flop, o = a nor b
.subckt swallow_dnor a b clk o rest vdd vss
xp1a a1 a vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp1b a0 b a1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp2 x clk a0 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn1a x a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1b x b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 y x a2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 a2 clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 o y vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpd o rest vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ rest level, mirrors the rest bias
xn4 o clk a3 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn5 a3 y vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends swallow_dnor

.subckt swallow pin nsel mc fb vdd vss

* rest bias
* A narrow pull-down mirror gives each flop output its DC level. A long pull-down
* with its gate at vdd loaded o with its channel and cost the N = 26 count at ss and 125 C.
xrestp rest vss vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.16 to 0.47 uA over the corners
xrestn rest rest vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* first stage, toggles on every prescaler pulse
xq1 q1 pin q1 rest vdd vss swallow_dff_wide
xiq1p q1b q1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ feeds both flags
xiq1n q1b q1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* divide by 3 on q1
* States x y run 00, 10, 01. The unused 11 falls into 01 on the next edge.
xx x y q1 x rest vdd vss swallow_dnor
xixp xb x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xixn xb x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xy xb q1 y rest vdd vss swallow_dff

* divide by 2 on x
xfb fbq x fbq rest vdd vss swallow_dff
* Three inverters, each about three times the last, so that fb reaches the
* detector and the output pin (about 30 fF) with an edge near 25 ps, close
* to the reference's.  A 115 ps edge from one small inverter moved the
* detector's decision by about 25 ps against the reference.
xifbp fbi fbq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on the flop
xifbn fbi fbq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xifb2p fbm fbi vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xifb2n fbm fbi vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xifb3p fb fbm vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ about 30 fF of fb
xifb3n fb fbm vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=9.36u

* early flag, one pin period ahead
* x and fbq change only on the pin edges that raise q1, so a flag gated by q1b
* needs only q1 to settle before the next pin edge.
xe1p earlyb q1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2p earlyb x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe3p earlyb fbq vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1n earlyb q1b ea vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xe2n ea x eb vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xe3n eb fbq vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xearly earlyb pin early rest vdd vss swallow_dff

* swallow decode
* The flag is y and q1b while fb is low, which lasts one pin period, and with nsel
* high also the period before it, taken from the early flag. Neither term waits for
* y to settle after the pin edge that changed it, which at ss_hot took longer than
* one pin period.
xf1p fo y vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series, so twice the width
xf2p fo fbq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf3p fo q1b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf4p flagb nsel fo vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf5p flagb early fo vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf1n flagb y fa vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf2n fa fbq fc vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf3n fc q1b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf4n flagb nsel fd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf5n fd early vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* modulus register on pin
* mc comes straight from the register, because the two buffer inverters put it past
* the prescaler's next decision at ss_hot.
xmc flagb pin mc rest vdd vss swallow_dff_wide
.ends swallow

* cascoded charge pump with replica dump path
.subckt cp up upb dn dnb vctrl icp0 icp1 cp_en ib_cp vc_lo vc_hi vdd vss

* Units of 25 uA: 6 always on, 2 with icp0, 4 with icp1. Every unit has its
* own cascode, so the cascode current density, and with it the source-device
* Vds, does not change with the trim code.

* input, wide-swing cascode (1 unit)
* The gate of the source device sits on ib_cp, so the input device sees the
* same Vds as every output source device.
xmin_c ib_cp nbc nin vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xmin_s nin ib_cp vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* pmos bias diode
xmd_n pd ib_cp vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmd_p pd pd vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u

* nmos cascode bias, Vdsat replica
* One sixth of the cascode width at unit current puts the source devices at
* about their own Vdsat, which leaves the rest of 0.30 V to the cascode and
* the switch. The input copies that Vds, so the ratio holds even if a source
* device slips into triode.
xmrn_p nbc pd vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xmrn_n nbc nbc vss vss sg13_lv_nmos w=2.67u l=0.5u as=0.908p ad=0.908p ps=6.02u pd=6.02u

* pmos cascode bias, Vdsat replica (one eighth width)
xmrp_n pbc ib_cp vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmrp_p pbc pbc vdd vdd sg13_lv_pmos w=3.75u l=0.5u as=1.275p ad=1.275p ps=8.18u pd=8.18u

* pmos reference, cascoded nmos unit into a wide-swing pmos input
xmref_s nref ib_cp vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmref_c pb nbc nref vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xmpin_c pb pbc pin vdd sg13_lv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.1p ps=61.36u pd=30.68u
xmpin_s pin pb vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u

* trim gate switches
* Idle units have their gates parked at the rail, so they carry no current.
xi0 icp0 icp0b vdd vss cp_inv
xi1 icp1 icp1b vdd vss cp_inv
xt0n ng0 icp0 ib_cp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt0p ng0 icp0b ib_cp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0n ng0 icp0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt1n ng1 icp1 ib_cp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt1p ng1 icp1b ib_cp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1n ng1 icp1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2n pg0 icp0 pb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2p pg0 icp0b pb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0p pg0 icp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt3n pg1 icp1 pb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt3p pg1 icp1b pb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1p pg1 icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* down current source, 6 + 2 + 4 units
* Long sources for output resistance and matching, wide for low Vdsat.
xmdn_s6 nx6 ib_cp vss vss sg13_lv_nmos w=120u l=1u ng=12 as=23.8p ad=20.4p ps=144.76u pd=124.08u
xmdn_c6 ndn nbc nx6 vss sg13_lv_nmos w=96u l=0.5u ng=12 as=19.04p ad=16.32p ps=116.76u pd=100.08u
xmdn_s2 nx2 ng0 vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xmdn_c2 ndn nbc nx2 vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xmdn_s4 nx4 ng1 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
xmdn_c4 ndn nbc nx4 vss sg13_lv_nmos w=64u l=0.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u

* up current source, 6 + 2 + 4 units
xmup_s6 px6 pb vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u
xmup_c6 pup pbc px6 vdd sg13_lv_pmos w=180u l=0.5u ng=12 as=35.7p ad=30.6p ps=214.76u pd=184.08u
xmup_s2 px2 pg0 vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
xmup_c2 pup pbc px2 vdd sg13_lv_pmos w=60u l=0.5u ng=4 as=15.3p ad=10.2p ps=92.04u pd=61.36u
xmup_s4 px4 pg1 vdd vdd sg13_lv_pmos w=160u l=1u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u
xmup_c4 pup pbc px4 vdd sg13_lv_pmos w=120u l=0.5u ng=8 as=25.5p ad=20.4p ps=153.4u pd=122.72u

* steering switches
xsdn vctrl dn_on ndn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ smallest that keeps pump_match at ss_hot
xsdd dump dn_off ndn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xsup vctrl up_onb pup vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ wider by the hole mobility
xsud dump up_offb pup vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* dummy switches, half size on the opposite phase
* Each dummy takes back the channel charge and gate feedthrough of its
* switch. The dump side has dummies too, so both gate lines of a pair see
* the same load and switch at the same time.
xmdn vctrl dn_off vctrl vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmdd dump dn_on dump vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmup vctrl up_offb vctrl vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmud dump up_onb dump vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* switch drive with enable
* Both branches take the same path, a gate with cp_en and then one split
* into both phases, so the up pair runs on the split's in-phase output and
* the down pair on its complement. upb and dnb stay unused, because a pair
* driven from two lines would skew. With cp_en low both branches stay on
* the dump node.
xgu up cp_en su vdd vss cp_gate
xgd dn cp_en sd vdd vss cp_gate
xpu su upm upbm vdd vss cp_split
xpd sd dnbm dnm vdd vss cp_split
xdu1 upm up_onb vdd vss cp_drive
xdu2 upbm up_offb vdd vss cp_drive
xdd1 dnbm dn_off vdd vss cp_drive
xdd2 dnm dn_on vdd vss cp_drive

* extra gate load on the nmos lines
* It slows them to the pmos lines, so the up and down switches turn on and
* off within a few ps of each other.
xldn vss dn_on vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xldf vss dn_off vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* dump buffer, unity gain with complementary input pairs
* Both pairs drive the dump node, so one of them works wherever vctrl sits.
xbtn tn ib_cp vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xb1 o1n vctrl tn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xb2 dump dump tn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xb3 o1n o1n vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xb4 dump o1n vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xbtp tp pd vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xb5 o1p vctrl tp vdd sg13_lv_pmos w=24u l=1u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
xb6 dump dump tp vdd sg13_lv_pmos w=24u l=1u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
xb7 o1p o1p vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb8 dump o1p vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1.35 pF holds the dump node during short single-branch pulses
xcd dump vss cap_cmim w=30u l=30u

* threshold divider, about 12 uA
* The 70 : 94 : 66 split is skewed from 7 : 10 : 7 to cancel the comparator
* offset at tt, so the trip points land on 0.35 V and vdd - 0.35 V.
xr1 vdd vrh vss rppd w=0.5u l=66u b=0
xr2 vrh vrl vss rppd w=0.5u l=94u b=0
xr3 vrl vss vss rppd w=0.5u l=70u b=0

* low comparator, pmos pair
xlt tl pd vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl1 la vrl tl vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 lo vctrl tl vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 la la vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 lo la vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl5 lo lob vdd vss cp_inv
xl6 lob vc_lo vdd vss cp_inv

* high comparator, nmos pair
xht th ib_cp vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xh1 ha vctrl th vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh2 ho vrh th vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh3 ha ha vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh4 ho ha vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh5 ho hob vdd vss cp_inv
xh6 hob vc_hi vdd vss cp_inv
.ends cp

.subckt cp_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cp_inv

* both phases of one input, ahead of the gate drivers
* The pass gate stands in for an inverter's delay, and the weak cross-coupled
* pair pulls both inner nodes through mid-rail together. The up pair turns
* on and off with rising lines and the down pair with falling ones, so the
* pass gate's pmos is sized to make the two pulses equally wide at the
* switches at trim codes 0 and 1, which the oscillator gain calls for.
.subckt cp_split a y yb vdd vss
xi1 a inv vdd vss cp_pre
xtn pass vdd a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp pass vss a vdd sg13_lv_pmos w=1.75u l=0.13u as=0.595p ad=0.595p ps=4.18u pd=4.18u
xk1 inv pass vdd vss cp_weak
xk2 pass inv vdd vss cp_weak
xby pass y vdd vss cp_pre $ y is the inverse of a, ahead of the drivers
xbyb inv yb vdd vss cp_pre
.ends cp_split

* enable gate, strong enough to drive the split
.subckt cp_gate a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb y b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xna y a m vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb m b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cp_gate

* predriver, a third of the driver
.subckt cp_pre a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cp_pre

* switch gate driver
.subckt cp_drive a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xn y a vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
.ends cp_drive

.subckt cp_weak a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends cp_weak


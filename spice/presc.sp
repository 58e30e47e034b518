* divide-by-2/3 prescaler

* plain latch
* Loads of 1.75 units per unit of tail set a 0.61 V swing at tt, because at ss_hot a
* pair holding the 0.35 V replica swing reaches a loop gain of only about 1.4.
.subckt presc_latch dp dn ck ckb qp qn vcml vdd vss
xrp vdd qp vss rppd w=2u l=11.4u b=0 $ 1.75 units of load on 2 of tail
xrn vdd qn vss rppd w=2u l=11.4u b=0
xdp qn dp st vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ narrow, the swing gives the gain
xdn qp dn st vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xhp qn qp sh vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ twice the data pair, regenerates at ss_hot
xhn qp qn sh vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xct st ck tl vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ light load on the vcobuf driver
xch sh ckb tl vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xtail tl vcml vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ 2 units
.ends presc_latch

* latch with a force-low input
.subckt presc_flatch dp dn f ck ckb qp qn vcml vdd vss
xrp vdd qp vss rppd w=2u l=11.4u b=0 $ 1.75 units of load on 2 of tail
xrn vdd qn vss rppd w=2u l=11.4u b=0
xdp qn dp st vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ narrow, the swing gives the gain
xdn qp dn st vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xf qp f st vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ twice the data device, wins a tie
xhp qn qp sh vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ twice the data pair, regenerates at ss_hot
xhn qp qn sh vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xct st ck tl vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ light load on the vcobuf driver
xch sh ckb tl vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xtail tl vcml vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ 2 units
.ends presc_flatch

.subckt presc inp inn mc pout vcml vdd vss

* clock
* inp and inn come straight from the clock driver in vcobuf, which swings 0.7 V
* below vdd, so the clock pairs switch fully.

* modulus control
xmcp mcb mc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn mcb mc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* divider core
* qa follows not(qa) and not(qb): qb forces the first master low. qb follows
* qa while mc is high, and mcb forces the second master low otherwise.
xma qan qap qbp inn inp map man vcml vdd vss presc_flatch
xsa map man inp inn qap qan vcml vdd vss presc_latch
xmb qap qan mcb inn inp mbp mbn vcml vdd vss presc_flatch
xsb mbp mbn inp inn qbp qbn vcml vdd vss presc_latch

* output amplifier
* A mirror-loaded pair turns qa into a single-ended level without coupling
* capacitors, because coupling capacitors let the 1/3 duty of divide-by-3 cycles
* shift the trip point and drop pulses. With the 0.6 V latch swing its output
* reaches within 0.2 V of both rails.
xap so qap ta vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
xan sm qan ta vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
xat ta vcml vss vss sg13_lv_nmos w=6u l=0.26u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ 1.5 units, sets the mc timing margin
xlm sm sm vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ small mirror pole
xlo so sm vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* output inverters
* pout rises a converter delay after qa rises. mc launched by that edge must change
* after the decision on this qa pulse closes, 0.05 ns (ss_hot) to 0.13 ns (ff_cold)
* after qa rises, and before the next one closes two input periods later. It arrives
* 0.20 ns (ff_cold) to 0.35 ns (ss_hot) after qa, so keep the converter on qa.
xi1p s2 so vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trips near mid-rail
xi1n s2 so vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2p s3 s2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
xi2n s3 s2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xi3p pout s3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u $ drives the counters and 12 fF of wire
xi3n pout s3 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.53p ad=1.02p ps=11.04u pd=7.36u
.ends presc

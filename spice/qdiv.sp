* Quadrature divider with duty adjust
.subckt qdiv inp inn dcc_ctl vmid ip in qp qn vcml vdd vss

* 5 GHz clock buffer, 3 units
xrb1 vdd ckn vss rppd w=3u l=6.5u b=0
xrb2 vdd ckp vss rppd w=3u l=6.5u b=0
xmb1 ckn inp bt vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmb2 ckp inn bt vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmbt bt vcml vss vss sg13_lv_nmos w=12u l=0.26u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 3 units

* Duty adjust pair
* Raising dcc_ctl pulls ckn down, so ckp stays high longer and Q moves later.
* At ss_hot vmid is 0.57 V and the tail needs 0.25 V, so the pair must sit near weak inversion,
* and a pair that wide on the clock lines stops the divider starting there. The cascodes keep
* its drains off ckp and ckn.
xmc1 ckn vdd an vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ keeps an above 0.58 V at ss_hot, so the pair stays saturated
xmc2 ckp vdd ap vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xma1 an dcc_ctl at vss sg13_lv_nmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u $ wide and longer than minimum, where vth is lowest, so that at stays above 0.27 V
xma2 ap vmid at vss sg13_lv_nmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u
* tail in two halves, one at each end of the row
xmat1 at vcml vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ minimum length has the highest vth, so vdsat is only 0.25 V at ss_hot (95 uA for both)
xmat2 at vcml vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Master latch, tracks while ckp is high, 6 units
xrm1 vdd mn vss rppd w=6u l=6.5u b=0
xrm2 vdd mp vss rppd w=6u l=6.5u b=0
xmmt1 mn sn ms1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmmt2 mp sp ms1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* At ss_hot a hold device gives 4.6 mS at 0.49 mA against 3.0 mS for 1/R, so tau = C/(gm - 1/R)
* is 6 ps for every 10 fF on an output, and the 87 ps half period at 5.74 GHz allows one tau up to
* 140 fF. With 24 fF of wiring on each output the extracted divider stops between 5.35 and 5.5 GHz.
xmmh1 mn mp ms2 vss sg13_lv_nmos w=31.22u l=0.13u ng=4 as=8.273p ad=5.932p ps=48.95u pd=32.74u $ 20 nm wider than xmmh2, so the latches leave balance the same way at power-up
xmmh2 mp mn ms2 vss sg13_lv_nmos w=31.2u l=0.13u ng=4 as=8.268p ad=5.928p ps=48.92u pd=32.72u
xmmc1 ms1 ckp mt vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ switch, runs in triode
xmmc2 ms2 ckn mt vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmmtt mt vcml vss vss sg13_lv_nmos w=24u l=0.26u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* Slave latch, tracks while ckn is high, 6 units
xrs1 vdd sn vss rppd w=6u l=6.5u b=0
xrs2 vdd sp vss rppd w=6u l=6.5u b=0
xmst1 sn mp ss1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmst2 sp mn ss1 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmsh1 sn sp ss2 vss sg13_lv_nmos w=31.2u l=0.13u ng=4 as=8.268p ad=5.928p ps=48.92u pd=32.72u
xmsh2 sp sn ss2 vss sg13_lv_nmos w=31.2u l=0.13u ng=4 as=8.268p ad=5.928p ps=48.92u pd=32.72u
xmsc1 ss1 ckn st vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmsc2 ss2 ckp st vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmstt st vcml vss vss sg13_lv_nmos w=24u l=0.26u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* I output buffer, 2 units
xri1 vdd in vss rppd w=2u l=6.5u b=0
xri2 vdd ip vss rppd w=2u l=6.5u b=0
xmi1 in mp it vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmi2 ip mn it vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmit it vcml vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Q output buffer, 2 units
xrq1 vdd qn vss rppd w=2u l=6.5u b=0
xrq2 vdd qp vss rppd w=2u l=6.5u b=0
xmq1 qn sp qt vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmq2 qp sn qt vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmqt qt vcml vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends qdiv

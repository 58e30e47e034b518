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
xma1 ckn dcc_ctl at vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xma2 ckp vmid at vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* half-unit tail, 100 uA
xmat at vcml vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Master latch, tracks while ckp is high, 3 units
xrm1 vdd mn vss rppd w=3u l=6.5u b=0
xrm2 vdd mp vss rppd w=3u l=6.5u b=0
xmmt1 mn sn ms1 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmmt2 mp sp ms1 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmmh1 mn mp ms2 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ wide, loop gain above 1.5 at ss_hot
xmmh2 mp mn ms2 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmmc1 ms1 ckp mt vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ switch, runs in triode
xmmc2 ms2 ckn mt vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmmtt mt vcml vss vss sg13_lv_nmos w=12u l=0.26u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* Slave latch, tracks while ckn is high, 3 units
xrs1 vdd sn vss rppd w=3u l=6.5u b=0
xrs2 vdd sp vss rppd w=3u l=6.5u b=0
xmst1 sn mp ss1 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmst2 sp mn ss1 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmsh1 sn sp ss2 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmsh2 sp sn ss2 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmsc1 ss1 ckn st vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmsc2 ss2 ckp st vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmstt st vcml vss vss sg13_lv_nmos w=12u l=0.26u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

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

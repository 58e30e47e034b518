* Quadrature divider with duty adjust
.subckt qdiv inp inn dcc_ctl vmid ip in qp qn vcml vdd vss

* Couple the clock in
* The buffer's gates sit on vbp and vbn, near 0.95 V at ss_hot, so the input pair and its
* vcml tail both keep their headroom whatever the oscillator buffer's level.
xccp inp gp cap_cmim w=9u l=9u $ 122 fF, six times the input pair's gate
xccn inn gn cap_cmim w=9u l=9u
xrgp gp vbp vss rhigh w=0.5u l=20u b=0 $ about 60 kohm, 8 ns with the coupling cap
xrgn gn vbn vss rhigh w=0.5u l=20u b=0

* Mirror low-headroom biases from vcml
* A vcml tail needs 0.3 V at ss_hot. The latch tails on vlt run at a quarter of the unit's
* current density and need under 0.2 V, which leaves the clock switches room to steer.
xmr1 cref vcml vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of the unit, 100 uA
xmr2 cref cref vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmr3 vlt cref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 50 uA
xmr4 vlt vlt vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr5 vcv cref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 25 uA
xmr6 vcv vcv vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Convert dcc_ctl to a bias offset
* The pair steers its whole tail, so the offset is monotonic and bounded at about 80 mV for any
* dcc_ctl from 0 to vdd. xmcvk is in triode up to dcc_ctl = vmid, with under 0.13 V across it.
* Above vmid the pair's source follows dcc_ctl, xmcvk saturates and holds the tail's drain
* within 40 mV, so the tail current changes little at the high end.
xmcv1 vbn dcc_ctl cs vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ weak inversion, full steer 0.15 V from vmid
xmcv2 vbp vmid cs vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmcvk cs vmid ct vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ triode at vmid, cascode above it
xmcvt ct vcv vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 25 uA
xrcs vdd vtop vss rppd w=0.5u l=12u b=0 $ sets the common level near 0.95 V at ss_hot
xrcp vtop vbp vss rppd w=0.5u l=6.6u b=0 $ 80 mV at full steer, a 30 ps change of the clock's high time
xrcn vtop vbn vss rppd w=0.5u l=6.6u b=0

* Clock buffer, first stage, 3 units
* Raising dcc_ctl lowers vbn, so the input's crossing point moves and ckp stays high longer.
xra1 vdd bn vss rppd w=3u l=8.2u b=0 $ 0.45 V swing
xra2 vdd bp vss rppd w=3u l=8.2u b=0
xma1 bn gp at vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xma2 bp gn at vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmat at vcml vss vss sg13_lv_nmos w=12u l=0.26u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* Clock buffer, second stage, 7 units
* The latches' clock switches must see 0.45 V a side to turn fully off at ss_hot.
xrb1 vdd ckn vss rppd w=7u l=8.2u b=0
xrb2 vdd ckp vss rppd w=7u l=8.2u b=0
xmb1 ckn bp bt vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xmb2 ckp bn bt vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xmbt bt vcml vss vss sg13_lv_nmos w=28u l=0.26u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u

* Master latch, tracks while ckp is high, 5 units
* Loads of 1.4 times the unit give 0.5 V of swing, so the hold pair's gain stays near 2 at
* ss_hot. The tail on vlt leaves the clock switches 0.15 V more than a vcml tail would.
xrm1 vdd mn vss rppd w=4u l=9.1u b=0
xrm2 vdd mp vss rppd w=4u l=9.1u b=0
xmmt1 mn sn ms1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmmt2 mp sp ms1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmmh1 mn mp ms2 vss sg13_lv_nmos w=20.02u l=0.13u ng=4 as=5.305p ad=3.804p ps=32.15u pd=21.54u $ 20 nm wider than xmmh2, so the divider leaves balance the same way
xmmh2 mp mn ms2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ narrower hold pairs lose the state at 2 GHz, wider ones pull the divider to its own frequency
xmmc1 ms1 ckp mt vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ switch, in triode while on
xmmc2 ms2 ckn mt vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmmtt mt vlt vss vss sg13_lv_nmos w=80u l=0.26u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ 20 x xmr4, 1 mA

* Slave latch, tracks while ckn is high, 5 units
xrs1 vdd sn vss rppd w=4u l=9.1u b=0
xrs2 vdd sp vss rppd w=4u l=9.1u b=0
xmst1 sn mp ss1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmst2 sp mn ss1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmsh1 sn sp ss2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmsh2 sp sn ss2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmsc1 ss1 ckn st vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmsc2 ss2 ckp st vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmstt st vlt vss vss sg13_lv_nmos w=80u l=0.26u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* I output stage, 2 units
xri1 vdd in vss rppd w=2u l=6.5u b=0
xri2 vdd ip vss rppd w=2u l=6.5u b=0
xmi1 in mp it vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmi2 ip mn it vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmit it vcml vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Q output stage, 2 units
xrq1 vdd qn vss rppd w=2u l=6.5u b=0
xrq2 vdd qp vss rppd w=2u l=6.5u b=0
xmq1 qn sp qt vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmq2 qp sn qt vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmqt qt vcml vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends qdiv

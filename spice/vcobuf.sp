* oscillator buffers

.subckt vcobuf inp inn pp pn qp qn vcml vdd vss

* input coupling
xcinp inp gp cap_cmim w=6.5u l=6.5u $ about 63 fF in series with the gates
xcinn inn gn cap_cmim w=6.5u l=6.5u
xrbp gp vbi vss rppd w=0.5u l=40u b=0 $ about 21 kohm, corner near 100 MHz
xrbn gn vbi vss rppd w=0.5u l=40u b=0

* gate bias at 0.8 vdd
xrbt vdd vbi vss rppd w=0.5u l=20u b=0
xrbb vbi vss vss rppd w=0.5u l=80u b=0 $ about 20 uA in the divider

* prescaler clock driver
* Loads of two units per unit of tail give 0.7 V, twice the usual swing, because the
* prescaler clock pairs, driven without coupling capacitors, must switch fully at ss_hot.
xrpp vdd pp vss rppd w=8u l=13u b=0
xrpn vdd pn vss rppd w=8u l=13u b=0
xmpp pn gp tp vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u $ limits on the full tank swing
xmpn pp gn tp vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xmtp tp vcml vss vss sg13_lv_nmos w=32u l=0.26u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u $ 8 units, 1.6 mA

* quadrature divider clock buffer
xrqp vdd qp vss rppd w=4u l=6.5u b=0
xrqn vdd qn vss rppd w=4u l=6.5u b=0
xmqp qn gp tq vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xmqn qp gn tq vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xmtq tq vcml vss vss sg13_lv_nmos w=16u l=0.26u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u $ 4 units, 0.8 mA
.ends vcobuf

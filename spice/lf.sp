* loop filter with preset
.subckt lf vctrl preset ptap0 ptap1 vmid vmid_lo vmid_hi vdd vss

* zero resistor, about 9 kohm
xr1 vctrl n1 vss rppd w=1u l=35u b=0

* integrating capacitor, 4 x 6.75 pF
xc1a n1 vss cap_cmim w=67u l=67u
xc1b n1 vss cap_cmim w=67u l=67u
xc1c n1 vss cap_cmim w=67u l=67u
xc1d n1 vss cap_cmim w=67u l=67u

* ripple capacitor, 1.8 pF
xc2 vctrl vss cap_cmim w=34.6u l=34.6u

* decode tap select
* A code of 11 selects vmid, like 00, so that preset always ties vctrl
* to a defined level.
xi0 ptap0 ptap0b vdd vss lf_inv
xi1 ptap1 ptap1b vdd vss lf_inv
xip preset presetb vdd vss lf_inv
xdlo preset ptap0 ptap1b enlob vdd vss lf_nand3
xdhi preset ptap1 ptap0b enhib vdd vss lf_nand3
xilo enlob enlo vdd vss lf_inv
xihi enhib enhi vdd vss lf_inv
xdmid presetb enlo enhi enmid vdd vss lf_nor3
ximid enmid enmidb vdd vss lf_inv

* tap switches
* 2 um / 4 um gives about 1 kohm, small against R1
xtmn vctrl enmid vmid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmp vctrl enmidb vmid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtln vctrl enlo vmid_lo vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtlp vctrl enlob vmid_lo vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xthn vctrl enhi vmid_hi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthp vctrl enhib vmid_hi vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lf

.subckt lf_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lf_inv

.subckt lf_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna y a m1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb m1 b m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc m2 c vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lf_nand3

.subckt lf_nor3 a b c y vdd vss
xpa m1 a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb m2 b m1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc y c m2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lf_nor3

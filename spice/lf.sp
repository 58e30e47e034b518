* loop filter with preset
.subckt lf vctrl preset ptap0 ptap1 ib_cp vmid vmid_lo vmid_hi vdd vss

* zero resistor
xr1 vctrl n1 vss rppd w=1u l=20u b=0 $ 5.2 kohm, zero near 380 kHz with C1

* integrating capacitor, 10 x 8 pF
xc1a n1 vss cap_cmim w=73u l=73u
xc1b n1 vss cap_cmim w=73u l=73u
xc1c n1 vss cap_cmim w=73u l=73u
xc1d n1 vss cap_cmim w=73u l=73u
xc1e n1 vss cap_cmim w=73u l=73u
xc1f n1 vss cap_cmim w=73u l=73u
xc1g n1 vss cap_cmim w=73u l=73u
xc1h n1 vss cap_cmim w=73u l=73u
xc1i n1 vss cap_cmim w=73u l=73u
xc1j n1 vss cap_cmim w=73u l=73u

* ripple capacitor
* The oscillator's varactor network hangs about 2.7 pF on vctrl behind 1.1 kohm
* and serves as most of the ripple capacitor. The pole it makes with R1 sets the
* margin at the highest loop gain, so C2 only rounds it off.
xc2 vctrl vss cap_cmim w=10u l=10u $ 0.15 pF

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

* buffer enable and output switch drive
* The buffer turns on ahead of the output switches and off after them, so
* the switches never connect the filter to an unpowered output.
xdl1 presetb late vdd vss lf_slow
xdl2 late onb vdd vss lf_slow
xdl3 onb on vdd vss lf_inv
xdcl preset on closeb vdd vss lf_nand2
xicl closeb close vdd vss lf_inv

* tap select
* The taps see only the buffer's gate, and with preset low every switch is open.
xtmn target enmid vmid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps the charge kicked onto the ladder low
xtmp target enmidb vmid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtln target enlo vmid_lo vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtlp target enlob vmid_lo vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthn target enhi vmid_hi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthp target enhib vmid_hi vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer tail, four pump units from ib_cp
* The gate stays on ib_cp and a drain switch turns the tail off, so the pump's
* bias line sees no step when preset changes.
xbt tail_source ib_cp vss vss sg13_lv_nmos w=80u l=1u ng=8 as=17.0p ad=13.6p ps=103.4u pd=82.72u $ four times the pump's unit device, three were too slow at ss, 1.14 V, -40 C
xbts tail on tail_source vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u

* input pair, feedback from C1's plate
* Sensing n1 rather than the output puts the output switch inside the loop, so
* its resistance adds no time constant on C1.
xb1 fold_a n1 tail vss sg13_lv_nmos w=64u l=0.35u ng=16 as=12.24p ad=10.88p ps=78.12u pd=69.44u $ low current density, most gm per current
xb2 fold_b target tail vss sg13_lv_nmos w=64u l=0.35u ng=16 as=12.24p ad=10.88p ps=78.12u pd=69.44u

* output mirrors, 1 : 6, low-voltage cascodes on both sides
* The diodes are cascoded like the outputs, so every mirror device sees the
* same drain voltage and the ratio holds even when the device leaves saturation.
xb3 fold_a_c fold_a vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u
xb3c fold_a vbp fold_a_c vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u
xb4 fold_b_c fold_b vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u
xb4c fold_b vbp fold_b_c vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u
xb5 sink_p fold_a vdd vdd sg13_lv_pmos w=144u l=1u ng=36 as=25.84p ad=24.48p ps=164.92u pd=156.24u $ three tail currents, six when the pair is fully switched
xb5c sink vbp sink_p vdd sg13_lv_pmos w=144u l=0.5u ng=36 as=25.84p ad=24.48p ps=164.92u pd=156.24u $ wide, stays saturated at the top tap at 1.14 V
xb6 drive_p fold_b vdd vdd sg13_lv_pmos w=144u l=1u ng=36 as=25.84p ad=24.48p ps=164.92u pd=156.24u
xb6c drive vbp drive_p vdd sg13_lv_pmos w=144u l=0.5u ng=36 as=25.84p ad=24.48p ps=164.92u pd=156.24u
xb7c sink vbn sink_n vss sg13_lv_nmos w=64u l=0.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
xb7 sink_n sink vss vss sg13_lv_nmos w=32u l=1u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u
xb8c drive vbn drive_n vss sg13_lv_nmos w=64u l=0.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
xb8 drive_n sink vss vss sg13_lv_nmos w=32u l=1u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u

* cascode bias, 12.5 uA a branch
* Without the cascodes the output mirrors' drain voltages follow the output,
* and the offset reaches 6 mV at the top tap.
xbn1 vbp_src ib_cp vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ half a pump unit
xbn1s vbp on vbp_src vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four times the cascode's current density, one vdsat of headroom
xbp2 vbn vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn2 vbn vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, leaves about 0.2 V on the mirror

* park the mirrors while off
xbpa fold_a on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpb fold_b on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpc vbp on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpn sink onb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpd vbn onb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output park
* While off, a follower holds the output near vdd - 0.6 V. Left floating, the
* output stack's leakage pulls it near vss, and the nmos switches then leak
* up to 80 nA onto the filter when fast and hot.
xpark vdd onb drive vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* plate switch
xsnn n1 close drive vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ three times wider gained 0.1 mV at ss_hot and more than doubled the off leakage
xsnp n1 closeb drive vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u

* vctrl switch across R1
* vctrl is tied to C1's plate, not to the buffer output. While C1 charges, the
* output runs ahead of the plate by the charging current times the plate
* switch's resistance (over 100 mV at ss, 1.14 V, -40 C), and vctrl followed it.
xsvn vctrl close n1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ about balances the pmos's release charge
xsvp vctrl closeb n1 vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ both junctions leak onto the filter when hot, so no wider
.ends lf

.subckt lf_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lf_inv

.subckt lf_slow a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, about 100 ps a stage
xn y a vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lf_slow

.subckt lf_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna y a m1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb m1 b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lf_nand2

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

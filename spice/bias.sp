* bias and cml replica
.subckt bias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd vss

* weak-inversion core
* Both core devices sit in weak inversion, so I*R = VT*ln(8) and the current is PTAT over rppd.
* The follower lifts drain1 above the gate and the cascodes hold both drains alike, because
* DIBL at unequal vds adds a term that is not PTAT and vgs falls to 60 mV when fast and hot.
xmn1 drain1 ngate vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ unit, weak inversion at 2.5 uA
xmn2 drain2 ngate nsource vss sg13_lv_nmos w=320u l=2u ng=32 as=57.8p ad=54.4p ps=351.6u pd=330.9u $ eight units
xmn1c ncasc ncasc drain1 vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ cascode pair at 1:8
xmn2c pgate ncasc drain2 vss sg13_lv_nmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xmfol vdd ncasc ngate vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, lifts drain1 by about 0.2 V
xmsink ngate tail_ref vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 uA follower load
xrcore nsource vss vss rppd w=1u l=96.4u b=0 $ sets 25 uA on ib_cp at tt
xmp3 pgate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ long for mirror match
xmp4 ncasc pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* start-up
* The sense device copies the core current, at least four times the pull-up's at every corner,
* so kick rests within 10 mV of vss once the core runs.
xmsu1 pullup vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two long devices, under 0.5 uA
xmsu1b kick vss pullup vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsu2 kick ngate vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ copy of xmn1
xmsu3 pgate kick ncasc vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* current outputs
* The pump takes half its current from the core and half from the reference below,
* so that Icp*R1 stays flat over temperature and the loop gain with it.
xmcp ib_cp pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u $ 10 fingers, 12.5 uA PTAT
xmdcc ib_dcc pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u $ 8 fingers, 10 uA
xmtr tail_ref pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ 4 fingers, 5 uA
xmntr tail_ref tail_ref vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vgs over rppd for the pump
* The loop holds xmc1's vgs, which falls about 0.7 mV/K in weak inversion, across xrc.
* xmc2 follows it onto xrc, and the mirror returns 4/11 of that current to xmc1.
xmc1 cb ca vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ weak inversion at 5 uA
xrc ca vss vss rppd w=1u l=72u b=0 $ about 14 uA at tt
xmc2 cc cb ca vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ narrow, lifts cb off xmc1's triode edge when fast and hot
xmcd cc cc vdd vdd sg13_lv_pmos w=22u l=2u ng=11 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ 11 core fingers
xmcb cb cc vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xmco ib_cp cc vdd vdd sg13_lv_pmos w=20u l=2u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u $ 10 fingers, 12.5 uA
xccb cb cc cap_cmim w=10u l=10u $ Miller, dominant pole; to vss it stalled the first step of a pump deck

* start-up of the vgs loop
* This loop also rests at zero current, and the core's kick ends too early in the supply
* ramp for it, so it has its own. csense sits near vdd while the mirror runs.
xmss csense cc vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ 2.5 uA copy
xmsp csense vdd vss vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, well under the copy at every corner
xmsk cb csense vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica amplifier
xmtail ota_tail tail_ref vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ 10 uA
xmi1 ota_mirror swing_ref ota_tail vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, keeps ota_tail low
xmi2 ota_out replica ota_tail vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml1 ota_mirror ota_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml2 ota_out ota_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcc vdd ota_out cap_cmim w=30u l=30u $ dominant pole, 1.35 pF

* vcml driver
* vcml is a diode node, so the tail gates see a low impedance and the loop pole there stays
* far above the crossover at ota_out.
xmpo vcml ota_out vdd vdd sg13_lv_pmos w=50u l=2u ng=10 as=10.2p ad=8.5p ps=64.08u pd=53.4u $ holds ota_out near ota_mirror
xmdio vcml vcml vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter unit, about 50 uA
xcdec vcml vss cap_cmim w=36u l=36u $ 2 pF

* cml replica unit
xrload vdd replica vss rppd w=1u l=6.5u b=0
xmin replica vdd replica_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ input device, fully on
xmrt replica_tail vcml vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* divider ladder
* 24 equal units of vdd/24, with the swing reference 7 units below vdd. About 37 uA flows,
* so a tap (8 kohm) recharges the loop filter preset quickly.
xr1 vss ladder1 vss rppd w=1u l=5u b=0 $ unit, about 1.4 kohm
xr2 ladder1 ladder2 vss rppd w=1u l=5u b=0
xr3 ladder2 ladder3 vss rppd w=1u l=5u b=0
xr4 ladder3 ladder4 vss rppd w=1u l=5u b=0
xr5 ladder4 ladder5 vss rppd w=1u l=5u b=0
xr6 ladder5 ladder6 vss rppd w=1u l=5u b=0
xr7 ladder6 ladder7 vss rppd w=1u l=5u b=0
xr8 ladder7 ladder8 vss rppd w=1u l=5u b=0
xr9 ladder8 ladder9 vss rppd w=1u l=5u b=0
xr10 ladder9 vmid_lo vss rppd w=1u l=5u b=0
xr11 vmid_lo ladder11 vss rppd w=1u l=5u b=0
xr12 ladder11 vmid vss rppd w=1u l=5u b=0
xr13 vmid ladder13 vss rppd w=1u l=5u b=0
xr14 ladder13 vmid_hi vss rppd w=1u l=5u b=0
xr15 vmid_hi ladder15 vss rppd w=1u l=5u b=0
xr16 ladder15 ladder16 vss rppd w=1u l=5u b=0
xr17 ladder16 swing_ref vss rppd w=1u l=5u b=0
xr18 swing_ref ladder18 vss rppd w=1u l=5u b=0
xr19 ladder18 ladder19 vss rppd w=1u l=5u b=0
xr20 ladder19 ladder20 vss rppd w=1u l=5u b=0
xr21 ladder20 ladder21 vss rppd w=1u l=5u b=0
xr22 ladder21 ladder22 vss rppd w=1u l=5u b=0
xr23 ladder22 ladder23 vss rppd w=1u l=5u b=0
xr24 ladder23 vdd vss rppd w=1u l=5u b=0
xcref vdd swing_ref cap_cmim w=10u l=10u $ carries vdd ripple onto the reference
.ends bias

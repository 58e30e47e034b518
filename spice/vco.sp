* stacked Colpitts oscillator
.subckt vco outp outn vctrl b0 b1 b2 b3 vdd vss

* tank coil
* The tank sits between the Colpitts pair and the gm cell, so both carry the same
* current. The centre tap carries none and only sets the gm cell's gate level.
xl outp outn tap coil

* Colpitts core
* Gates cross-couple to the opposite tank node. Minimum length keeps the pair's
* capacitance within the tank budget at the gm that ss_hot start-up needs.
* The source resistors are rhigh, which falls by about 30% from -40 to 125 C.
* The stack current then rises with temperature, and the extra current offsets
* most of the rise in frequency that the rest of the tank shows as it heats.
xm1a outp outn sa vdd sg13_lv_pmos w=200u l=0.13u ng=40 as=35.7p ad=34p ps=224.3u pd=213.6u $ shares the gm cell current
xm1b outn outp sb vdd sg13_lv_pmos w=200u l=0.13u ng=40 as=35.7p ad=34p ps=224.3u pd=213.6u
xc1a outp sa cap_cmim w=14u l=14u $ C1, drain to source, 0.29 pF
xc1b outn sb cap_cmim w=14u l=14u
xc2a sa vdd cap_cmim w=26u l=26u $ C2, about 3.4 C1
xc2b sb vdd cap_cmim w=26u l=26u
xrsa vdd sa vss rhigh w=10u l=1.3u b=0 $ 195 ohm at tt, limits the current at full swing
xrsb vdd sb vss rhigh w=10u l=1.3u b=0

* gm cell
* The gate resistors return to the coil's centre tap, so the gates sit at the
* tank's own DC level and follow it at once when the pairs start to rectify.
* Gates biased from a fixed node kept the old level on the coupling capacitors
* and the frequency crept for about 40 ns after every start or band change.
xm2a outp xa vss vss sg13_lv_nmos w=100u l=0.26u ng=20 as=18.7p ad=17p ps=117.5u pd=106.8u $ 1.15 mA at rest at tt, moderate inversion
xm2b outn xb vss vss sg13_lv_nmos w=100u l=0.26u ng=20 as=18.7p ad=17p ps=117.5u pd=106.8u
xcca outn xa cap_cmim w=34u l=34u $ 1.7 pF, 13 times the gate
xccb outp xb cap_cmim w=34u l=34u
xrga xa tap vss rppd w=0.5u l=4u b=0 $ 2.2 kohm, the gate's own rectified charge clears in about 4 ns
xrgb xb tap vss rppd w=0.5u l=4u b=0

* varactor
* Gates follow vctrl through xrva/xrvb, so capacitance rises and frequency falls
* as vctrl rises. The channels sit on vvar, which puts the capacitance step near
* vmid.
xcva outp va cap_cmim w=27u l=27u $ 1.1 pF, 3 times the varactor
xcvb outn vb cap_cmim w=27u l=27u
xrva va vctrl vss rppd w=0.5u l=4u b=0 $ 2.2 kohm, 3.3 ns with the coupling capacitor and varactor
xrvb vb vctrl vss rppd w=0.5u l=4u b=0
xva0 va vvar vss vco_var
xva1 va vvar vss vco_var
xvb0 vb vvar vss vco_var
xvb1 vb vvar vss vco_var

* varactor channel bias
* A fixed share of vdd, 0.16, lets the frequency drift less with temperature
* than a bias that tracked the threshold. The varactors pump about 40 fC into
* vvar as the swing builds up, so xcf holds that to a few millivolts.
xrm1 vdd vvar vss rppd w=0.5u l=20u b=0
xrm2 vvar vss vss rppd w=0.5u l=3.55u b=0 $ 1.9 kohm, 0.19 V at tt with 0.1 mA in the divider
xcf vvar vss cap_cmim w=70u l=70u $ 7.4 pF

* band bank
* A cell adds capacitance while its bit is low, so a higher code is a higher
* frequency. Bit k has 2^k cells.
xip0 bb0 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin0 bb0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip1 bb1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin1 bb1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip2 bb2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin2 bb2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip3 bb3 b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin3 bb3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk0_0 outp outn b0 bb0 vss vco_cell
xk1_0 outp outn b1 bb1 vss vco_cell
xk1_1 outp outn b1 bb1 vss vco_cell
xk2_0 outp outn b2 bb2 vss vco_cell
xk2_1 outp outn b2 bb2 vss vco_cell
xk2_2 outp outn b2 bb2 vss vco_cell
xk2_3 outp outn b2 bb2 vss vco_cell
xk3_0 outp outn b3 bb3 vss vco_cell
xk3_1 outp outn b3 bb3 vss vco_cell
xk3_2 outp outn b3 bb3 vss vco_cell
xk3_3 outp outn b3 bb3 vss vco_cell
xk3_4 outp outn b3 bb3 vss vco_cell
xk3_5 outp outn b3 bb3 vss vco_cell
xk3_6 outp outn b3 bb3 vss vco_cell
xk3_7 outp outn b3 bb3 vss vco_cell
.ends vco

* band cell
* The plates are biased from the bit itself, so an open switch sees vdd on both
* junctions and adds the least capacitance.
.subckt vco_cell p n bit bitb vss
xcp p na cap_cmim w=6.1u l=6.1u $ 56 fF, 40 fF of tuning
xcn n nb cap_cmim w=6.1u l=6.1u
xs na bitb nb vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ Q near 55 when on
xra na bit vss rppd w=0.5u l=40u b=0
xrb nb bit vss rppd w=0.5u l=40u b=0
.ends vco_cell

* varactor cell
* The kit's rf model puts a fixed gate resistance in every instance, so the
* varactor is split into 8 um devices to keep Q near 20.
.subckt vco_var g sd vss
xv0 sd g sd vss sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xv1 sd g sd vss sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xv2 sd g sd vss sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xv3 sd g sd vss sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xv4 sd g sd vss sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xv5 sd g sd vss sg13_lv_nmos w=8u l=0.26u ng=4 rfmode=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u
.ends vco_var

* CML to CMOS output buffer with gated enable
.subckt outbuf inp inn out_en hold outp outn vdd vss

* Bias the first three stages' pmos gates
* With both gates on one node a stage settles at vdd/2, where at ss, 1.14 V, -40 C both devices
* sit near threshold with about 14 uA and the stage has no gain at 2.6 GHz. So the pmos gates of
* stages 1 to 3 are coupled on their own and mirror a resistor reference, and each nmos still
* sets its stage's output level through its feedback resistor.
xpbias pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ quarter of a stage pmos
xrbias pbias vss vss rppd w=0.5u l=71.0u b=0 $ about 37 kohm, 17 uA at tt and 12 uA at ss, 1.14 V, -40 C
xcbias vdd pbias cap_cmim w=6.0u l=6.0u $ holds pbias on vdd through supply steps

* Couple and bias, side p
* Side p starts from inp, so four inverting stages and the two square-up stages put kp in phase
* with inp. Four stages give full swing at ss_hot from the divider's 0.16 V.
xc1p inp a1p cap_cmim w=8.0u l=8.0u $ 96 fF, about ten gate loads
xr1p b1p a1p vss rppd w=0.5u l=100.0u b=0 $ about 52 kohm, restores the bias within a few ns
xn1p b1p a1p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ self-biased, sets the stage output level
xc1pg inp g1p cap_cmim w=8.0u l=8.0u $ own coupling, the pmos gate rests on pbias
xr1pg pbias g1p vss rppd w=0.5u l=100.0u b=0
xp1p b1p g1p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ four times the bias device, about 45 uA at ss, 1.14 V, -40 C

xc2p b1p a2p cap_cmim w=6.0u l=6.0u
xr2p b2p a2p vss rppd w=0.5u l=100.0u b=0
xn2p b2p a2p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc2pg b1p g2p cap_cmim w=6.0u l=6.0u
xr2pg pbias g2p vss rppd w=0.5u l=100.0u b=0
xp2p b2p g2p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

xc3p b2p a3p cap_cmim w=6.0u l=6.0u
xr3p b3p a3p vss rppd w=0.5u l=100.0u b=0
xn3p b3p a3p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc3pg b2p g3p cap_cmim w=6.0u l=6.0u
xr3pg pbias g3p vss rppd w=0.5u l=100.0u b=0
xp3p b3p g3p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

xc4p b3p a4p cap_cmim w=8.0u l=8.0u $ twice the gate load of the stages before
xr4p cp a4p vss rppd w=0.5u l=100.0u b=0
xn4p cp a4p vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ doubled to drive the square-up stage at fanout 1
xp4p cp a4p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Square up outp clock
xndp dp cp vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ fanout near 1.5, within the 3 mW budget
xpdp dp cp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnkp kp dp vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpkp kp dp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Tap clock for the flip-flops
* fp comes from dp rather than from ep, so the flip-flops capture with kp rising and not two
* inverter delays later. That delay is what the enable path lacked at ss_hot.
xn5p ep kp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout near 2 into the flip-flop clocks
xp5p ep kp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn6p fp dp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp6p fp dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Couple and bias, side n
xc1n inn a1n cap_cmim w=8.0u l=8.0u
xr1n b1n a1n vss rppd w=0.5u l=100.0u b=0
xn1n b1n a1n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc1ng inn g1n cap_cmim w=8.0u l=8.0u
xr1ng pbias g1n vss rppd w=0.5u l=100.0u b=0
xp1n b1n g1n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

xc2n b1n a2n cap_cmim w=6.0u l=6.0u
xr2n b2n a2n vss rppd w=0.5u l=100.0u b=0
xn2n b2n a2n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc2ng b1n g2n cap_cmim w=6.0u l=6.0u
xr2ng pbias g2n vss rppd w=0.5u l=100.0u b=0
xp2n b2n g2n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

xc3n b2n a3n cap_cmim w=6.0u l=6.0u
xr3n b3n a3n vss rppd w=0.5u l=100.0u b=0
xn3n b3n a3n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc3ng b2n g3n cap_cmim w=6.0u l=6.0u
xr3ng pbias g3n vss rppd w=0.5u l=100.0u b=0
xp3n b3n g3n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

xc4n b3n a4n cap_cmim w=8.0u l=8.0u
xr4n cn a4n vss rppd w=0.5u l=100.0u b=0
xn4n cn a4n vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp4n cn a4n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Square up outn clock
xndn dn cn vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpdn dn cn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnkn kn dn vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpkn kn dn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Match the tap load on side n
xn5n en kn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp5n en kn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn6n fn dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp6n fn dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Invert hold
xnh holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xph holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Retime enable, stage 1
* The slave drives its output through a plain inverter and is cleared on its storage node,
* so no stacked reset gate sits in the path that must settle within half a period.
xnf1m f1xm ep out_en vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass devices four times the keepers
xpf1m f1xm fp out_en vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnf1na f1ym f1xm f1nm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stack doubled, settles within half a period at ss_hot
xnf1nb f1nm holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf1na f1ym f1xm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf1nb f1ym holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf1fma f1xm fp f1fmn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf1fmb f1fmn f1ym vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpf1fma f1xm ep f1fmp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpf1fmb f1fmp f1ym vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnf1s f1xs fp f1ym vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf1s f1xs ep f1ym vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnf1q s1 f1xs vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the next master through its pass devices
xpf1q s1 f1xs vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpf1c f1xs holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears only, the keeper is cut off while hold is high
xnf1fsa f1xs ep f1fsn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf1fsb f1fsn s1 f1fsc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf1fsc f1fsc holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpf1fsa f1xs fp f1fsp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpf1fsb f1fsp s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Retime enable, stage 2
xnf2m f2xm ep s1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf2m f2xm fp s1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnf2na f2ym f2xm f2nm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf2nb f2nm holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf2na f2ym f2xm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf2nb f2ym holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf2fma f2xm fp f2fmn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf2fmb f2fmn f2ym vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpf2fma f2xm ep f2fmp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpf2fmb f2fmp f2ym vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnf2s f2xs fp f2ym vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf2s f2xs ep f2ym vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnf2q s2 f2xs vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the next master, as stage 1 does
xpf2q s2 f2xs vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpf2c f2xs holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnf2fsa f2xs ep f2fsn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf2fsb f2fsn s2 f2fsc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf2fsc f2fsc holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpf2fsa f2xs fp f2fsp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpf2fsb f2fsp s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Retime enable, stage 3
* The first stage can take most of a period to resolve when out_en lands in its window, and
* the second then samples late. This stage gives that a whole period more before the enable
* latch, which must settle before kp rises.
xnf3m f3xm ep s2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf3m f3xm fp s2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnf3na f3ym f3xm f3nm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf3nb f3nm holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf3na f3ym f3xm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf3nb f3ym holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf3fma f3xm fp f3fmn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf3fmb f3fmn f3ym vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpf3fma f3xm ep f3fmp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpf3fmb f3fmp f3ym vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnf3s f3xs fp f3ym vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf3s f3xs ep f3ym vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnf3q s3 f3xs vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives both enable latches
xpf3q s3 f3xs vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpf3c f3xs holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnf3fsa f3xs ep f3fsn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf3fsb f3fsn s3 f3fsc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf3fsc f3fsc holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpf3fsa f3xs fp f3fsp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpf3fsb f3fsp s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Enable latch for outp, open while kp is low
* The pass devices write enp directly, which drives the output gate with no inverter between.
xnlp enp dp s3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ settles enp before kp rises at ss_hot
xplp enp kp s3 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnlpc enp hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlpy lpy enp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ also feeds the outn latch
xplpy lpy enp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnlpfa enp kp lpfn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnlpfb lpfn lpy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xplpfa enp dp lpfp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplpfb lpfp lpy lpfc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplpfc lpfc hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate and drive outp
* The clock takes the upper stack device, so the gate adds the least delay on the clock path.
xngpa op kp gpm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stack doubled, balances the duty
xngpb gpm enp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpgpa op kp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ widened against the stack, duty near 50%
xpgpb op enp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only holds op high while disabled, light load on enp
xnop outp op vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 30 fF load
xpop outp op vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u

* Enable latch for outn, open while kn is low
* This latch takes the outp latch output, which is steady while kp is high. Fed from s3 it would
* have only half a period at ss_hot. outn is therefore enabled and disabled half a period after
* outp, and both outputs give the same number of pulses.
xnlna lna lpy vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnlnb enn dn lna vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ clock devices load dn and kn like the outp latch
xplna lnb lpy vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xplnb enn kn lnb vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnlnc enn hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlny lny enn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xplny lny enn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlnfa enn kn lnfn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnlnfb lnfn lny vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xplnfa enn dn lnfp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplnfb lnfp lny lnfc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplnfc lnfc hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate and drive outn
xngna on kn gnm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xngnb gnm enn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpgna on kn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpgnb on enn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnon outn on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpon outn on vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
.ends outbuf

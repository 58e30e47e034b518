# Loop: at ss_hot the in-lock run starts farther from the whole loop's rest than the settling run says

With the restart drift gone (`loop-in-lock-ff-cold.md`, attempt 4), the in-lock run at ss_hot (N = 26, `signoff sim` run `sim-loop-v2-ss_hot-1`, schematic) started 20.02 ps late of the settling run's static offset of +3.38 ps and ended its 10 cycles at +8.81 ps from that offset, against +12.16 ps from the model. That is 27.5% apart, so `locked` is 0 at ss_hot. The transistor loop moved 11.2 ps in 10 cycles where the model moved 7.9 ps, and fb walked only 1.04 ps over the same window with the pump held off.

The pump's charge in each cycle of that run was read from C1's plate and vctrl before each reference edge, with the fitted filter, node and varactor capacitances. It falls on a straight line of the cycle's error with a slope of 163.1 uA, against the fitted pulse gain of 162.5 uA, and crosses zero at -4.4 ps. The whole transistor loop therefore rests 7.8 ps earlier than the settling run at ss_hot, near the -3.30 ps static phase error that the `pfdcp` bench gives there. The in-lock run so starts 27.8 ps from the whole loop's rest, and from that distance the model predicts +16.66 ps against +16.56 ps measured (0.6% apart, model deck run on the same fit outside the bench).

At tt the same reading gives a rest of +2.0 ps against the settling run's +3.33 ps (`sim-loop-v2-tt-1`, slope 136 uA against the fitted 128 uA). At ff_cold the errors span only 4.5 ps, and the fitted slope (100 uA against 144 uA) and its zero are too poorly held to use. With the fitted pulse gain instead, the ff_cold rest reads +1.1 ps against the settling run's +0.29 ps. Before attempt 4 the falling frequency after the restart made every corner's transistor loop look slower, which hid the ss_hot start, and the ss_hot result agreed with the model within 1.5%.

Part of the offset is fb's edge. The swallow counter's fb takes 32 ps from 10 to 90% at tt, 44 ps at ss_hot and 24 ps at ff_cold (open runs of the same benches), while the settling run's fitted oscillator gives about 28 ps at every corner (`FB_WIDTH`). A slower fb makes the detector decide later than the mid-supply crossing at which the bench reads the error, so the whole loop rests with fb earlier.

The next step is a settling run whose fb edge follows the whole loop's at each corner, or an in-lock judgement from the whole loop's own rest.

## Fix

The fit now times fb's 10-to-90% rise on the swallow counter's output, with the detector's input and the pin as its load, and the settling run's oscillator gives its fb that same rise (`fb_width` in `benches/loop.py`). The fit read 31.9 ps at tt, 44.0 ps at ss_hot and 23.8 ps at ff_cold. The settling run's static offset moved to +2.01, −1.82 and +1.54 ps at tt, ss_hot and ff_cold (N = 26), within 2.6 ps of the whole loop's rest read from the pump charge above. With the redrawn divider in the whole loop (`signoff sim` runs of the `loop` bench on the commit that adds this section, schematic blocks with the divider extracted with capacitance only), the in-lock run ended:

| point | after 10 cycles: transistors / model | apart | settling `step_error_pct` | in-lock CPU |
|---|---|---|---|---|
| tt, N = 26 | +14.40 / +15.10 ps | 4.6% | 9.97 | 1031 s |
| ss_hot, N = 26 | +11.30 / +12.25 ps | 7.8% | 9.21 | 949 s |
| ff_cold, N = 26 | +15.14 / +15.94 ps | 5.0% | 9.51 | 1205 s |

`locked` is 1 at all three, and `i_p` and `q_p` swing rail to rail with 130 rising edges in every run.

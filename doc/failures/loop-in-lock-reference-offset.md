# Loop: at ss_hot the in-lock run started farther from the whole loop's rest than the settling run said

## Symptom

With the restart drift gone (`loop-in-lock-ff-cold.md`), the in-lock run at ss_hot (N = 26, `loop` bench, schematic) started 20.02 ps late of the settling run's static offset of +3.38 ps and ended its 10 cycles at +8.81 ps from that offset, against +12.16 ps from the model. That is 27.5% apart, so `locked` was 0. The transistor loop moved 11.2 ps in 10 cycles where the model moved 7.9 ps, and fb walked only 1.04 ps over the same window with the pump held off.

## Cause

The pump's charge in each cycle, read from C1's plate and vctrl before each reference edge with the fitted filter, node and varactor capacitances, falls on a straight line of the cycle's error with a slope of 163.1 uA, against the fitted pulse gain of 162.5 uA, and crosses zero at −4.4 ps. The whole transistor loop therefore rested 7.8 ps earlier than the settling run at ss_hot, near the −3.30 ps static phase error of the `pfdcp` bench there, and the in-lock run started 27.8 ps from that rest. At tt the same reading gave a rest of +2.0 ps against the settling run's +3.33 ps.

Most of the offset is fb's edge. The swallow counter's fb rises in 32 ps from 10 to 90% at tt, 44 ps at ss_hot and 24 ps at ff_cold (the fit's timing below), while the settling run's fitted oscillator gave about 28 ps at every corner. A slower fb makes the detector decide later than the mid-supply crossing at which the bench reads the error, so the whole loop rests with fb earlier.

## Fix

The fit times fb's 10-to-90% rise on the swallow counter's output, with the detector's input and the pin as its load, and the settling run's oscillator gives its fb that same rise (`fb_width` in `benches/loop.py`). In the clean-clone CI run of commit 93ea42c the fit read 31.9 ps at tt, 44.1 ps at ss_hot and 23.8 ps at ff_cold (`model` bench, schematic), and the in-lock runs of the `loop` bench, with the redrawn divider, ended as below, `locked` was 1 at every point, and `i_p` and `q_p` swung rail to rail.

| point | settling run's offset | after 10 cycles, transistors and model | apart | settling `step_error_pct` |
|---|---|---|---|---|
| tt, N = 26 | +2.01 ps | +14.77 and +15.47 ps | 4.5% | 9.74 |
| ss_hot, N = 26 | −1.84 ps | +11.56 and +12.38 ps | 6.6% | 8.96 |
| ff_cold, N = 26 | +1.54 ps | +14.13 and +14.91 ps | 5.2% | 9.50 |

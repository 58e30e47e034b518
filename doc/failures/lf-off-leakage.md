# Filter: switch leakage from a floating buffer output

## Symptom

At ff, 1.14 V, 125 °C the preset switches leaked 79 nA onto the filter with preset low, against about 1 nA for the earlier ladder switches (leakage sweep of the `preset` bench on the filter as it then was). A longer switch (l=0.26u) made it worse, 153 nA, because the kit's longer devices leak more at this bias.

## Cause

With preset low, the buffer's output node floated between the open switches. The off output stack pulled it to about 20 mV, so the nmos halves of the output switches held the whole filter voltage at a gate-source voltage near zero.

## Fix

A small nmos follower holds the output near vdd − 0.6 V while the buffer is off, so both switch types are reverse biased. `signoff sim signoff/pll.toml preset --corner tt,ss_hot,ff_cold` and `signoff sim signoff/crossings.toml preset --corner ff_hot_low` at commit dea9ca9 give a worst leakage over vctrl from 0.3 V to vdd − 0.3 V (`off_leak_na`) of 0.042 nA at tt, 2.27 nA at ss_hot, 0.099 nA at ff_cold and 3.02 nA at ff_hot_low. At ss_hot that is about 0.04 ps of static phase offset at 300 uA.

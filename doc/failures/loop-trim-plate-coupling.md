# Loop: the open-loop trim took four or five whole-loop runs

## Symptom

At tt (N = 25, `loop` bench, schematic) the in-lock trim took four open runs of about 200 s each, against a limit of five. In the second open run vctrl moved by +6 mV and C1's plate by −12.5 mV, and the frequency moved by only 0.1 MHz.

## Cause

The trim moved vctrl for the frequency and C1's plate for the plate's mismatch with vctrl, each by its own gain. The lower plate pulled vctrl lower through the counting window and sped the oscillator by about as much as the vctrl step slowed it.

## Fix

Each step moves vctrl for the frequency error left after the plate's own correction. The trim works out the plate drop, the varactor bias preset and the vctrl step from the fitted filter and varactor network (`network_gains` and `trim_step` in `benches/loop.py`), so that one step normally lands within the tolerances and another open run is taken only when a step misses. In the clean-clone CI run of commit e430890 the in-lock run passed at every point.

# Loop: the open-loop trim took four or five whole-loop runs

The in-lock trim moves vctrl for the frequency and C1's plate for the plate's mismatch with vctrl, each by its own gain. At tt (N = 25, schematic, `loop` bench) the second open run moved vctrl by +6 mV and the plate by -12.5 mV, and the frequency moved by only 0.1 MHz, because the lower plate pulled vctrl lower through the counting window and sped the oscillator by about as much as the vctrl step slowed it. It took four open runs of about 200 s each; the limit was five.

Each step now moves vctrl for the frequency error left after the plate's own correction, with the plate's pull on the frequency taken as 0.36 of Kvco per volt of drop at first and then read from each pair of runs (`trim_step` in `benches/loop.py`). On the tt figures of that run, the first step lands within 0.3 MHz.

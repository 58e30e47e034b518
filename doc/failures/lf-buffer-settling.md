# Filter: preset buffer slowed by its output switch

## Symptom

With the buffer's feedback taken from its own output, the 0.2 V tap step settled with a time constant near 42 ns and was 20 mV short after 100 ns at tt (`preset` bench on that circuit, which is not in the repository).

## Cause

C1 charged through the output switch, outside the loop. At mid-rail that switch measured about 700 ohm at tt, which adds 19 ns on C1.

## Fix

The buffer senses C1's plate, so the switch sits inside the loop and adds no time constant on C1. With the smaller C1 of that time, ss_hot was still 2.6 mV short, because the 16 um input pair ran in moderate inversion with too little gm for its current and a wide n1 switch (48 um pmos) slowed the loop with its output capacitance. A 64 um pair and a 16 um pmos switch cured it. C1 has since grown to 80 pF, and the buffer has a tail of four pump units and 1:6 mirrors (`lf-varactor-load.md`, `lf-cold-preset.md`).

`signoff sim signoff/pll.toml preset --corner tt,ss_hot,ff_cold` at commit dea9ca9 gives these figures. The buffer runs only while preset is high.

| corner | preset_error_mv | settle_ns (within 2 mV) | buffer_ua |
|---|---|---|---|
| tt | 0.46 | 52.7 | 841 |
| ss_hot | 0.87 | 84.1 | 926 |
| ff_cold | 0.48 | 55.7 | 805 |

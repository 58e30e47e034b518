# Output buffer: duty error from partial-swing stages

## Symptom

The first output buffer had one AC-coupled self-biased inverter followed by DC-coupled inverters. Its output duty came out 39% to 45% at tt (the divider into two buffers, in a test deck of that circuit, which is not in the repository).

## Cause

The second inverter saw a slow waveform of about 0.7 V whose mean was not its own trip point. Weak cross-coupled inverter pairs between the two sides pulled the duty back towards 50% at tt, but at ss_hot they latched and stopped the clock.

## Fix

Every partial-swing node is AC-coupled and self-biased, so that it is centred on the trip point of the stage that it drives, and the cross-coupled pairs are gone. The buffer now has four coupled stages (`outbuf-ss-hot-duty.md`). `signoff sim signoff/pll.toml outbuf_hold --corner tt,ss_hot,ff_cold` at commit dea9ca9 gives a duty of 49.3 to 49.7% on both outputs at every corner.

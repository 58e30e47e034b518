# Output buffer: too little gain at ss_hot

## Symptom

With three coupled stages of w=2u/4u, the buffer toggled at ss_hot but with an output duty near 55% (the divider into two buffers, in a test deck of that circuit, which is not in the repository).

## Cause

At ss_hot a self-biased inverter of w=2u/4u carries only about 30 uA and has a gain of about 1.3 at 2.6 GHz with its next stage as load. The divider output swings about 0.2 V at that corner, so three coupled stages bring it to only about 0.4 V, and the first DC-coupled inverter adds the duty error of a partial swing.

## Fix

A fourth coupled stage (`outbuf-ss-hot-duty.md`) and a faster enable retiming (`outbuf-ss-hot-release.md`). `signoff sim signoff/pll.toml outbuf_hold --corner tt,ss_hot,ff_cold` at commit dea9ca9 prints `hold_release_ok = 1` at every corner, with duties of 49.3 to 49.7%. That flag needs full swing within six periods and 48% to 52% duty.

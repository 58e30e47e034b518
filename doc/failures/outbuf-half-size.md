# Output buffer: half-size coupled stages lose ss_hot

## Symptom

Each output buffer draws 3.05 mW at tt and 2.47 mW at ss_hot in `signoff sim signoff/pll.toml outbuf_hold --corner tt,ss_hot` at commit dea9ca9, and about 2.6 mW at tt in the in-lock run of the `loop` bench. The 30 fF load takes only about 0.1 mW at 2.6 GHz. Nearly all of the power goes into the self-biased stages, the square-up stages and the enable flip-flops. A trial buffer with the four coupled stages halved (1.5u/3u, and 3u/6u for the fourth) and coupling capacitors of half the area, which is not in the repository, failed `outbuf_release` at ss_hot, because `outp` never reached 90% of vdd after `out_en` rose.

## Cause

The stage gain at ss_hot is already near its limit (`outbuf-ss-hot-gain.md`), and the fixed parasitics of the coupling capacitors and feedback resistors do not scale with the devices.

## Fix

None. The buffer is unchanged. A smaller buffer needs the chain scaled by less than two with each step checked at ss_hot, or more divider swing into the first stage.

# Output buffer: too little gain at ss_hot

At ss_hot a self-biased inverter of w=2u/4u carries only about 30 uA and has a gain of about 1.3 at 2.6 GHz with its next stage as load (AC analysis in plain ngspice, schematic). The divider output swings about 0.2 V at 2.6 GHz at that corner, so three coupled stages bring it to only about 0.4 V and the first DC-coupled inverter adds the duty error of a partial swing. The buffer toggles at ss_hot but with an output duty near 55% (plain ngspice, divider into two buffers, schematic).

This is open. More input swing (a faster divider or a larger output stage in the divider) or more coupled stages are the candidates.

Answered by a fourth coupled stage and a faster enable retiming (`outbuf-ss-hot-release.md`): the row `outbuf_release`, which needs full swing within six periods and 48% to 52% duty, is met at tt, ss_hot and ff_cold in the clean-clone CI run of 2026-12-23 (schematic).

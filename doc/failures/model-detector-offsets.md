# Model fit: detector offsets too narrow at ff_cold

## Symptom

With nine fb offsets (0, ±25, ±75, ±125 and ±175 ps from the source edge, plus an 80 ps guess of the reference buffer's delay), the ff_cold fit of the `model` bench failed with one fb-leading cycle where it needs two.

## Cause

The reference buffer was faster than the guess at ff_cold and slower at ss_hot. In that fit it took 66 ps at ff_cold, so every offset landed 14 ps later at the detector than planned and the −125 ps cycle led by only 96 ps, inside the 100 ps that the timing fit asks for. At ss_hot the same shift goes the other way.

## Fix

The fit runs eleven offsets, out to ±225 ps, so that two cycles lead by more than 100 ps on either side at every corner. The charge fit still takes only the four cycles within 100 ps. The buffer's delay spreads widely over the corners. `signoff sim signoff/pll.toml refbuf --corner tt,ss_hot,ff_cold` at commit dea9ca9 prints `delay_ps` of 69.0, 93.5 and 53.8 ps with the bench's own load, against the 105 ps at ss_hot and 66 ps at ff_cold of that fit. In the clean-clone CI run of commit e430890 the fit completed at tt, ss_hot and ff_cold.

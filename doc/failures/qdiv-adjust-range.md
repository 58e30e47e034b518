# Quadrature divider: adjust tail in triode at ss_hot

## Symptom

The first adjust pair sat on the divider's clock lines, 4u/0.26u with a half-unit tail on `vcml` and its reference gate on `vmid`. At ss_hot a DC sweep of `dcc_ctl` with the clock static gave ckp − ckn from only −26 mV to +51 mV, and the transient phase moved from −5.5 to +10.8 degrees. The negative side was half the positive one, and the positive side needed `dcc_ctl` near 0.75 V, above the 0.70 V that the OTA reaches there. These sweeps, like those below, come from test decks of circuits that are not in the repository.

## Cause

At ss_hot `vmid` is 0.57 V and the pair's common source `at` sat at 0.10 to 0.13 V, so the tail left saturation. The tail sees `vcml` (0.69 V at ss_hot) on its gate, so its vdsat is 0.32 V at 0.26 um length and 0.25 V at 0.13 um. Keeping the pair's gate-source voltage under 0.30 V at about 100 uA then needs a pair near 100 um wide, and a pair of 32 um or more on the clock lines slowed the clock buffer so much that the divider no longer left its balance point at ss_hot without a start-up kick.

## Fix

The pair became 96u/0.5u behind 8u/0.26u cascodes on a split 0.13u tail, which kept every device saturated at ss_hot over `vmid` ± 0.12 V and covered ±8 degrees on the schematic at every corner. On the extracted divider at ss_hot it reached only +6.3 degrees at +0.10 V, and at +0.12 V the Q output's swing fell under the bench's 0.1 V, because a later Q edge shortens the slave latch's track phase.

The adjust has since left the clock lines altogether and works as a bounded bias offset on the clock buffer's AC-coupled inputs (`qdiv-clock-steering.md`). In the clean-clone CI run of commit e430890 the row `qdiv_adjust_range` was 22.65, 12.86, 29.46, 17.62 and 16.82 degrees at tt, ss_hot, ff_cold, ff_hot_low and ss_hot_bcs, against the 8 degrees required.

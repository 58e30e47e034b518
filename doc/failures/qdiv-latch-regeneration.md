# Quadrature divider: latches too weak to regenerate

## Symptom

The first master-slave divider never left its balance point, and its outputs moved by only 15 mV at 5.2 GHz (tt, an ideal-edged CML source into the schematic divider, in a test deck that is not in the repository).

## Cause

Its hold pairs were w=4u l=0.13u in three-unit latches. At the balance point each hold device carried about 250 uA with 0.37 V of overdrive, so the loop gain, gm times the 583 ohm load, was about 0.8.

## Fix

The hold pairs went to w=16u and the track and clock pairs to w=12u, and the divider then toggled at tt and at ss_hot. Narrower pairs (8u to 10u) and four-unit latches without wider pairs failed the same way. The latches have been resized twice since, for the drawn layout and for the clock steering (`qdiv-layout-wire-load.md`, `qdiv-clock-steering.md`). In the clean-clone CI run of commit e430890 the extracted divider divided at all five corners of `signoff/qdiv.toml` with a differential swing of 0.525 V or more at 5.2 GHz (`qdiv_swing`).

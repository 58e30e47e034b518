# Bias: start-up device stayed on at ff_cold

## Symptom

At ff_cold the first start-up circuit's `kick` node rested at 0.38 V with the core running, so the kick transistor conducted and shifted the operating point (operating point of that circuit in a test deck that is not in the repository).

## Cause

The sense transistor was a quarter of `xmn1` and the pull-up a single w=0.15u l=10u PMOS, which was strong enough at ff_cold to hold `kick` up.

## Fix

The sense transistor is a full copy of `xmn1` and the pull-up is two such PMOS in series, so the sense device sinks at least 4.7 times the pull-up current. The kick transistor is needed, because without it the core stayed at 0.14 nA at ss, 1.14 V, −40 °C after a 1 us supply ramp (test deck). `signoff sim signoff/pll.toml bias --corner tt,ss_hot,ff_cold` and `signoff sim signoff/crossings.toml bias --corner ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs` at commit dea9ca9 print `startup_ok = 1` at all seven corners after a 1 us ramp from zero, with `kick` resting at 2.4 to 9.2 mV (`startup_kick_v`).

# Prescaler: clock too weak through coupling capacitors

## Symptom

The prescaler divided by 2 but lost divide-by-3 cycles at 5.74 GHz, with the clock at the latch gates about 0.12 V a side at tt (`divider` bench, and a test deck that is not in the repository, on the prescaler as it then was).

## Cause

The vcobuf driver fed the clock pairs through coupling capacitors, whose divider with about 90 fF of clock gates and the driver resistance cut the swing to a third.

## Fix

The vcobuf prescaler driver uses two units of load per unit of tail (0.7 V swing), the prescaler takes it without coupling capacitors, and the clock devices were halved. The clock then reached about 0.25 V a side at tt in that test deck. `signoff sim signoff/pll.toml divider --corner tt,ss_hot,ff_cold` at commit dea9ca9 counts 25 and 26 cycles at 5.74 GHz at every corner.

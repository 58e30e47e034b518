# Prescaler: output dropped pulses after divide-by-3 cycles

## Symptom

`pout` missed pulses or stuck high after one or two divide-by-3 cycles, so fb periods read 27 or 38 input cycles at tt and 5.74 GHz (`divider` bench on the prescaler as it then was).

## Cause

The CML-to-CMOS stage was AC-coupled. A feedback resistor from the inverter output divided the bias resistance by the inverter gain and made the input a differentiator, and with a replica bias the 1/3 duty of divide-by-3 cycles still moved the trip point enough to lose the narrow pulse that follows.

## Fix

A DC-coupled mirror-loaded pair converts qa to a single-ended level, and an inverter chain squares it (`presc-output-ss-hot.md` gives its present sizes). `pout` rises after qa rises, so an mc launched by a `pout` edge acts on the decision after next. `signoff sim signoff/pll.toml divider --corner tt,ss_hot,ff_cold` at commit dea9ca9 counts 25 and 26 cycles at 5.74 GHz at every corner.

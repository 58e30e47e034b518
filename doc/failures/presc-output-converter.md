# Prescaler output dropped pulses after divide-by-3 cycles

Symptom: pout missed pulses or stuck high after one or two divide-by-3 cycles, so fb periods
read 27 or 38 input cycles at tt and 5.74 GHz (divider bench, tt).

Cause: the CML-to-CMOS stage was AC-coupled. A feedback resistor from the inverter output
divided the bias resistance by the inverter gain and made the input a differentiator, and
with a replica bias the 1/3 duty of divide-by-3 cycles still moved the trip point enough
to lose the narrow pulse that follows.

Fix: a DC-coupled mirror-loaded pair converts qa to a single-ended level between about
0.5 V and vdd, and an inverter with a strong pull-up trips near 0.8 V. pout now rises after
qa rises, so mc launched by a pout edge acts on the decision after next.

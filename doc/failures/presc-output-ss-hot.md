# Prescaler: output stage too slow at ss_hot

## Symptom

Once the latches divided at ss_hot, `pout` still did not follow divide-by-2 at 5.74 GHz. The converter output swung from 0.25 V to 1.0 V at 2.87 GHz, but the inverter chain after it stayed near vdd (a test deck of the prescaler with an ideal clock, which is not in the repository).

## Cause

The first inverter had a 4u pull-up and a 0.5u pull-down, sized to trip near 0.8 V on a converter output that stopped at 0.5 V. Its falling edge was too slow for a 2.87 GHz output, and the 16u mirror added a slow pole at `sm`.

## Fix

With the 0.6 V latch swing the converter output reaches within 0.2 V of both rails, so the first inverter is 2u/1u and trips near mid-rail, and the mirror is 6u. In that test deck the qa to `pout` delay became 150 ps at ff_cold to 250 ps at ss_hot at 5.74 GHz. `signoff sim signoff/pll.toml divider --corner tt,ss_hot,ff_cold` at commit dea9ca9 counts 25 and 26 cycles at 5.74 GHz at every corner, with an oscillator-to-fb delay (`fb_delay_ps`) of 676, 910 and 520 ps.

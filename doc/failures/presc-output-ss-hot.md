# Prescaler output stage too slow at ss_hot

Symptom: once the latches divided at ss_hot, pout still did not follow divide-by-2 at 5.74 GHz. The converter output swung from 0.25 V to 1.0 V at 2.87 GHz, but the inverter chain after it stayed near vdd (plain ngspice, prescaler with an ideal clock, ss_hot, schematic).

Cause: the first inverter had a 4u pull-up and a 0.5u pull-down, sized to trip near 0.8 V on a converter output that stopped at 0.5 V. Its falling edge was too slow for a 2.87 GHz output, and the 16u mirror added a slow pole at sm.

Fix: with the 0.6 V latch swing the converter output reaches within 0.2 V of both rails, so the first inverter is now 2u/1u and trips near mid-rail, and the mirror is 6u. The qa to pout delay is then 150 ps (ff_cold) to 250 ps (ss_hot) at 5.74 GHz (plain ngspice, schematic).

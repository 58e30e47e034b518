# Corrector: OTA offset sets the phase sigma

## Symptom

The corrected phase error is the sensor and OTA offset divided by the sensed slope. With the OTA's 8u/1u input pair and 2u/2u mirror load, the kit's Pelgrom coefficients (threshold, sg13_lv_pmos 2.2 mV um, sg13_lv_nmos 3.9 mV um) give 1.1 mV across the pair and 2.8 mV across the load, which adds 1.4 to 1.9 mV referred to the input through gm at 1 uA. At the 1.5 mV a degree sensed at ss_hot (`dcc-ss-hot-sensor.md`) that is more than a degree of sigma.

## Cause

The pair and the load are small for a circuit whose whole error budget is a fraction of a degree, and the sensor's halves do not both work at ss_hot, which halves the slope.

## Fix

None yet. A hand estimate from the model files, with the pair at 32u/1u and the load at 8u/8u and a slope of vdd/360 (3.3 mV a degree, a sensor whose two halves work), gives the sigma below. No mismatch run was made, because the sensor's own offset at ss_hot moves the corrected phase by far more than this. The OTA keeps its 8u/1u pair and 2u/2u load until the sensor is fixed.

| source | sigma | degrees |
|---|---|---|
| input pair, 32u/1u | 0.55 mV | 0.17 |
| mirror load, 8u/8u, referred to the input | 0.35 mV | 0.11 |
| weighting legs, rppd 0.5u/160u (1.5 % um) | 0.52 mV | 0.16 |
| leg drivers, 1u/2u, edge timing | 0.37 mV | 0.11 |
| NOR and NAND inputs, 1.5u/3u, edge timing | 0.8 mV | 0.25 |
| total | 1.21 mV | 0.37 |

# Corrector: sensor loses its NAND pulse at ss_hot

## Symptom

In the quad bench, which preceded the `qdiv` bench and ran the schematic divider, the corrector settled at −0.80 degree at tt with `dcc_ctl` at 0.585 V. At ss_hot it ended at +6.17 degrees with `dcc_ctl` at 0.727 V and still rising, and at ff_cold at −7.16 degrees with `dcc_ctl` at 0.507 V and still falling. With the wider adjust pair and OTA of a trial that is not in the repository, ss_hot settled at −9.29 degrees with `dcc_ctl` at 0.592 V, inside its range, so the adjust range was not the cause. In the clean-clone CI run of commit e430890 the `qdiv` bench's ten samples at ss_hot, on the extracted divider, ended 13.8 to 22.2 degrees from quadrature.

## Cause

With the corrector's loop opened (the OTA output cut from `dcc_ctl`, and `dcc_ctl` forced from 0.25 to 0.95 V in 15 ns steps at ss_hot), the sensed difference sp − sn stayed between −95 and −62 mV while the phase moved from −5.5 to +10.8 degrees. It never crosses zero, so the OTA integrates towards its upper output limit. Near the null the slope is 1.5 mV a degree, half of the vdd/360 that two working halves give.

At ss_hot the outputs rise in about 60 ps, and the sensor's input inverters take 60 to 150 ps to switch. The NAND half sees `ibuf` one inverter later than `qb`, so its pulse is one inverter delay narrower than a quarter period. It never falls below 0.60 V, the legs that it drives stay low, and sp sits at vdd/4 (0.285 V) instead of 0.375 vdd. Only the NOR half works.

The sweep and the variants below come from test decks that are not in the repository (the sensor alone with ideal 2.6 GHz I and Q, 50 ps edges through two inverters and 30 fF, Q at exactly 90 degrees).

| sensor variant | sp − sn at ss_hot | at tt | at ff_cold |
|---|---|---|---|
| unchanged | −91 mV | −18 mV | +24 mV |
| input inverters 3u/6u | −71 mV | +19 mV | +24 mV |
| transmission gates for the true inputs | −102 mV | | |
| complementary outputs (`i_n`, `q_n`) into one inverter each | −19 mV | +27 mV | +27 mV |

The slope is 3.2 to 6.7 mV a picosecond in these runs, so every variant leaves 3 to 30 ps of offset at some corner. A rising-edge sensor built from a NOR and a NAND relies on equal rise and equal fall delays in the two gates, and with 60 ps input edges against a 96 ps pulse that balance changes sign between corners.

## Fix

None yet. The sensor needs another structure, for example edge-triggered flip-flops with a reset path fast enough at ss_hot, or a sensed pulse several periods long. The half-rate detector that was tried is in `dcc-half-rate-sensor.md`. The rows `iq_phase`, `duty_i` and `duty_q` and the item `quad_corrector` stay in `signoff/pending`.

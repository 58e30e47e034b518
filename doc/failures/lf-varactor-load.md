# Filter: the varactor network is most of the ripple capacitor

The filter was first sized from the pump and the oscillator gain alone, as R1 = 9.06 kohm, C1 = 27 pF and C2 = 1.8 pF. The oscillator's varactor input network also loads vctrl, with about 2.73 pF behind 1.1 kohm, and the pump and wiring add 0.19 pF. Near the crossover that capacitance acts in parallel with C2, so the third pole fell close to the crossover. The fitted model bench gave 2.0 MHz and 45.6 degrees of phase margin at tt, against the 55 degrees required (schematic, `build/sim-model-model-tt`).

The filter now counts the varactor network as part of C2. R1 is 7.0 kohm, C1 is 64 pF (eight 8 pF cells) and C2 is only 0.3 pF. The model bench at tt fits R1 = 7.007 kohm, C1 = 64.13 pF and C2 = 0.306 pF from the netlist and gives 1.59 MHz and 63.7 degrees (schematic, `build/sim-lf-model-tt`). That bandwidth uses the detector's pulse gain of 129.5 uA, against a DC pump current of 153 uA. With the same ratio at ff_cold the linear loop lands at 1.51 MHz, close to the 1.5 MHz floor, so the pump trim there may need the next code.

## Preset buffer on the larger C1

With 64 pF on C1's plate, the old buffer (50 uA tail, 1:4 mirrors) was still 15.8 mV from the tap 100 ns after the step at ss_hot (preset bench, schematic, `build/sim-lf-c64-base-ss_hot`). Its 200 uA of output current slewed C1 too slowly.

A 75 uA tail with 1:6 mirrors cut the error to 1.38 mV at ss_hot, but the output mirrors ran at a higher current density and left the pmos stack barely saturated at the top tap at 1.14 V. The static error there rose to 0.89 mV. The output mirrors and cascodes are now 144 um wide with 24 um diodes, which keeps the 1:6 ratio at the old density. The ss_hot error then fell to 0.79 mV, of which 0.46 mV is static.

Two other changes were tried and dropped. Widening the n1 switch to 48 um gained 0.08 mV at ss_hot and more than doubled the off leakage at 125 C. A 50 uA tail with the 1:6 mirrors saved 0.22 mA at ss_hot but left 1.60 mV there.

The final figures come from the preset bench on the schematic, with the oscillator's current varactor network on vctrl (runs in `build/sim-lf-c64-final-<corner>`).

| Corner | preset_error_mv | settle_ns | buffer_ua | off_leak_na | off_supply_na | tap_kick_mv | release_mv |
|---|---|---|---|---|---|---|---|
| tt | 0.34 | 77.5 | 644 | 0.04 | 7.0 | 71.8 | 1.34 |
| ss_hot | 0.79 | 76.0 | 710 | 1.95 | 103.7 | 57.3 | 1.19 |
| ff_cold | 0.31 | 63.1 | 615 | 0.10 | 2.8 | 87.6 | 1.31 |

The buffer runs only while preset is high, so its 0.62 to 0.71 mA flows during calibration alone.

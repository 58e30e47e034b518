# Model: the pump's DC currents gave the wrong static offset and gain

## Symptom

The first fitted model drove its pump with the DC currents (205.0 uA up, 203.5 uA down at tt) behind the detector's output delays (242.4 ps up, 235.8 ps down), which put its static offset near −5 ps. The transistor settling run from the same fit (tt, N = 26, the circuit of that time) stayed near +10.9 ps over its last cycles, and its vctrl moved only 0.74 times as far as the model's. After a 30.8 ps start the two trajectories ended 28 ps apart.

## Cause

The transistor pump delivers a different charge in short pulses than its DC current suggests. Switch injection and the steps that the pulses make on vctrl shift the balance point, and the pump's match changes over the vctrl ripple. With vctrl held by a source the detector and pump gave 214 uA per unit of error and no charge at +11.4 ps. With vctrl on the filter and the varactor path they gave 197 uA and +16.1 ps, over errors within 100 ps that alternate in sign so that vctrl stays near its lock level.

## Fix

The fit measures that pulse gain and offset (`pump_gain`, `pump_offset`) from the charge of each cycle with vctrl on its real load, and the model deck runs its pump at that gain on both sides, with the up path set to balance at the offset. The same tt case then followed the transistor settling run within 1.3 ps over all 40 cycles. In the clean-clone CI run of commit e430890 the fit gave pulse gains of 127.9, 162.5 and 143.6 uA at tt, ss_hot and ff_cold (`doc/datasheet.md`), and `model_agreement` was 9.85, 8.71 and 9.50%.

That read took its cycles from errors that alternate in sign, which gave 10 to 18% less gain than a steady error. Commit c68ee39 reads the gain from runs that hold one error in every cycle (`loop-margin-reachable-trims.md`).

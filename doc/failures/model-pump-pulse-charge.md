# Model: the pump's DC currents gave the wrong static offset and gain

The first fitted model drove its pump with the DC currents (205.0 uA up, 203.5 uA down at tt) behind the detector's output delays (242.4 ps up, 235.8 ps down). That put its static offset near -5 ps. The transistor settling run from the same fit (tt, N = 26, run `build/sim-model-loop-tt`) stayed near +10.9 ps over its last cycles, and its vctrl moved only 0.74 times as far as the model's. After a 30.8 ps start the two trajectories ended 28 ps apart.

The transistor pump delivers a different charge in short pulses than its DC current suggests. Switch injection and the steps that the pulses make on vctrl shift the balance point, and the pump's match changes over the vctrl ripple. With vctrl held by a source the detector and pump gave 214 uA per unit of error and no charge at +11.4 ps. With vctrl on the filter and the varactor path they gave 197 uA and +16.1 ps, over errors within 100 ps that alternate in sign so that vctrl stays near vlock.

The fit now measures that pulse gain and offset (`pump_gain`, `pump_offset`) from the charge of each cycle with vctrl on its real load, and the model deck runs its pump at that gain on both sides, with the up path set to balance at the offset. The same tt case then follows the transistor settling run within 1.3 ps over all 40 cycles.

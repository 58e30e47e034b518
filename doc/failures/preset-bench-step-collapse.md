# Preset bench: the run aborted at ff_cold with the plate switch swapped

With the deliberate test bug `lf_swapped_plate_switch` planted, the `preset` bench gave 447 mV at tt and 404 mV at ss_hot, but at ff_cold ngspice stopped at 320 ns, where preset falls, with "Timestep too small" at the inner node of a varactor-path capacitor (clean-clone CI run of the sign-off, faults check). The swapped switch then closes C1's plate onto the parked buffer output in 50 ps, and with a 1 ns step limit the integrator collapsed on that edge. A bench that aborts gives no value, so the fault was not caught at that corner.

The bench now limits the step to 0.2 ns. The planted bug then gives 485 mV at ff_cold, 447 mV at tt and 404 mV at ss_hot, and the design without it gives 0.64, 1.07 and 0.37 mV at tt, ss_hot and ff_cold (scratch reruns of the CI decks), within the row's 2 mV.

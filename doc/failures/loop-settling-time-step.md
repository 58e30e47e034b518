# Loop: the settling run's trajectory moved with the step limit

## Symptom

The settling run was tried with 25 ps and 50 ps step limits, to let ngspice take long steps between the reference edges. Against a run at 5 ps (tt, N = 26, schematic blocks with the fitted oscillator, the 40-cycle deck of that time), the first phase error moved by 1.2 ps at either limit, before the loop had acted, and at 50 ps the error grew to 13 ps by cycle 40.

## Cause

The first error comes from interpolating the fb crossing across a step as long as its edge. The growth comes from the oscillator's phase integral and the pump charge taken over long steps.

## Fix

The step limit is 10 ps (`SETTLING_MAX_STEP` in `benches/loop.py`). In the same comparison it stayed within 0.3 ps of the 5 ps run over all 40 cycles (0.007 ps a cycle, far inside the 0.5 ps trend of `locked`) and took about 100 s of CPU at tt, against 180 s at 5 ps. The oscillator output still gets about ten points a half cycle, so its cycles per fb period are counted from it.

# Loop: the second open-loop deck at ss_hot never started

## Symptom

In CI the `loop` bench ran past its 60-minute limit at ss_hot (N = 26, schematic). The in-lock run's first open-loop deck converged after dynamic gmin stepping, but the second failed gmin stepping and source stepping and then spent more than 15 CPU minutes in ngspice's transient operating point. Its tank and filter nodes were held 1 to 8 mV away from the first deck's.

## Cause

A whole-loop deck with its tank and filter nodes held finds its operating point only from a good start, and each deck searched from nothing.

## Fix

Each whole-loop deck after the first takes the operating point that ngspice printed for the deck before it (its "Initial Transient Solution") as a `.nodeset` for every node that no `.ic` holds. The failing deck then converged with no stepping in 5 s. The first deck still finds its own operating point. In the clean-clone CI run of commit e430890 the `loop` bench at ss_hot finished in 1681 s of CPU with `locked` 1.

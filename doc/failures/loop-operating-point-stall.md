# Loop: the second open-loop deck at ss_hot never started

At ss_hot (N = 26, schematic, `loop` bench) the in-lock run's first open-loop deck converged after dynamic gmin stepping, but the second, whose tank and filter nodes were held 1 to 8 mV away from the first's, failed gmin stepping and source stepping and then spent more than 15 CPU minutes in ngspice's transient operating point (scratch rerun of that deck cut to 20 ps). In CI the same bench ran past its 60-minute limit at ss_hot.

Each whole-loop deck after the first now takes the operating point that ngspice printed for the deck before it (its "Initial Transient Solution") as a `.nodeset` for every node that no `.ic` holds. The failing deck then converged with no stepping in 5 s (scratch run). The first deck still finds its own operating point.

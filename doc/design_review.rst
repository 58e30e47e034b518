Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and it was fixed where they showed a fault. The
table keeps each failing case, its severity, the fix and the run or test that
covers it. A run named as "not run yet" belongs to a part that is not built,
and its row stays in ``signoff/pending`` until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band search counted fb for 128 reference periods, so one count was
       40.6 MHz at the oscillator and the search could keep a band a full step
       plus 40 MHz from the target.
     - high
     - ``fcount`` counts the prescaler output for 64 periods (6.8 MHz a
       count), and a neighbour count keeps the nearer band. ``vmid`` sits at
       vdd/2.
     - ``divider`` bench prints ``fcount_error`` at every corner. The logic
       bench cases and the ``lock_time`` row have not run yet.
   * - 2
     - SETTLE had no exit, so a pump pinned at a rail left the logic waiting
       with the outputs held and no status.
     - high
     - 3 us time-out, ``vc_lo`` and ``vc_hi`` comparators in ``cp``, one
       retry, then FAIL with ``cal_fail``.
     - Comparators are in ``cp``. The logic bench case has not run yet.
   * - 3
     - A strong-inversion constant-gm current scales with mobility, so Icp
       moved from 131 to 327 uA over corners and both loop rows failed.
     - high
     - Weak-inversion bias core, so Icp·R1 follows absolute temperature, plus
       a 2-bit pump trim set from the measured oscillator gain.
     - ``bias`` bench prints the pump reference at every corner. The
       ``bandwidth`` and ``phase_margin`` rows have not run yet.
   * - 4
     - Pump compliance of 0.30 V held at tt only, leaving about 67 MHz of each
       band usable at ss_hot.
     - high
     - Pump sized for 2·Vdsat ≤ 0.30 V at ss_hot with a Vdsat-replica
       cascode bias.
     - Row ``pump_match`` (``cp`` bench, every corner).
   * - 5
     - CML swing from constant-gm tails grew to 0.74 V at ss_hot and pushed
       the divider latches out of saturation.
     - high
     - CML tails set by a replica loop that holds 0.35 V.
     - Rows ``divider_n25`` and ``divider_n26`` (``divider`` bench, 5.74 GHz
       input, every corner), which also prints ``swing_v``.
   * - 6
     - A lost reference froze the logic with ``lock`` and ``out_en`` set.
     - high
     - Reference monitor in the fb domain asserts ``ref_lost``.
     - Logic bench cases, not run yet.
   * - 7
     - At power-up the output retimers had no reset and could pass runt
       pulses while the oscillator started.
     - high
     - Static ``hold`` input clears the enable stages and forces the outputs
       low with no clock.
     - Row ``outbuf_hold`` (``outbuf_hold`` bench). The Icarus reset test of
       the logic has not run yet.
   * - 8
     - ``out_en`` reached the retimer at a fixed phase, and half an output
       period did not resolve metastability.
     - high
     - Two rising-edge flip-flops and a latch transparent while the clock is
       low.
     - Row ``runt_free``, not run yet.
   * - 9
     - An XOR sensor nulled pulse centres, so duty errors moved the rising
       edges by 1.62 degrees.
     - medium
     - Rising-edge sensor (I AND NOT Q) nulled against 25%.
     - Rows ``iq_phase``, ``duty_i`` and ``duty_q``, not run yet.
   * - 10
     - CPU time near 400 core-minutes put CI at risk of its time limit.
     - medium
     - qdiv starts near its settled state, the loop fits only the bands it
       needs, faults aim at short benches.
     - CI prints the CPU time of every bench.

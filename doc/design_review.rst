Design review
=============

The plan was reviewed before design work from the specification and the plan
alone, and it was fixed wherever the review showed a fault. The table keeps each
failing case, its severity, the fix and the run or test that covers it. A row
that is not met stays in ``signoff/pending`` until it is.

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
     - ``divider`` bench prints ``fcount_error`` at every corner. Logic bench
       cases with the target on a band's count of 768 and midway between two
       bands at N = 25 and 26 keep the nearer band, and the ``lock_time`` row
       runs the model with the logic at every corner.
   * - 2
     - SETTLE had no exit, so a pump pinned at a rail left the logic waiting
       with the outputs held and no status.
     - high
     - 3 us time-out, ``vc_lo`` and ``vc_hi`` comparators in ``cp``, one
       retry, then FAIL with ``cal_fail``.
     - Comparators are in ``cp``. Logic bench cases with references that no
       band reaches (175 and 225 MHz) end in FAIL with ``cal_fail`` set and the
       outputs held.
   * - 3
     - A strong-inversion constant-gm current scales with mobility, so Icp
       moved from 131 to 327 uA over corners and both loop rows failed.
     - high
     - Bias from a weak-inversion core and, for half the pump current, a
       vgs-over-rppd reference, so Icp·R1 stays nearly flat over temperature,
       plus a 2-bit pump trim set from the measured oscillator gain.
     - ``bias`` bench prints the pump reference at every corner. Rows
       ``bandwidth`` and ``phase_margin`` (``model`` bench, every corner).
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
     - Logic bench case ``reference_stop``: ``ref_lost`` within 16 fb cycles,
       ``lock`` and ``cp_en`` low, ``hold`` high, relock after the reference
       returns.
   * - 7
     - At power-up the output retimers had no reset and could pass runt
       pulses while the oscillator started.
     - high
     - Static ``hold`` input clears the enable stages and forces the outputs
       low with no clock.
     - Row ``outbuf_hold`` (``outbuf_hold`` bench) and row ``logic_reset``
       (Icarus reset test of ``pll_ctrl``).
   * - 8
     - ``out_en`` reached the retimer at a fixed phase, and half an output
       period did not resolve metastability.
     - high
     - Rising-edge flip-flops and a latch transparent while the clock is
       low. Two flip-flops left a 74% pulse at ss_hot when the first resolved
       late, so the buffer has three (``doc/failures/outbuf-enable-window.md``).
     - Row ``runt_free`` (``outbuf`` bench, 16 phases and 1 ps steps across
       each first flip-flop's window): narrowest pulse 97.1, 95.3 and 97.5% of
       a half period at tt, ss_hot and ff_cold in the clean-clone CI run of
       commit dde6f16.
   * - 9
     - An XOR sensor nulled pulse centres, so duty errors moved the rising
       edges by 1.62 degrees.
     - medium
     - Rising-edge sensor (I AND NOT Q) nulled against 25%.
     - Rows ``iq_phase``, ``duty_i`` and ``duty_q`` (``qdiv`` bench), run
       but pending (finding 21).
   * - 10
     - CPU time near 400 core-minutes put CI at risk of its time limit.
     - medium
     - qdiv starts near its settled state, the loop fits only the bands it
       needs, faults aim at short benches.
     - CI prints the CPU time of every command bench and the elapsed time of
       every deck run. The clean-clone run of commit dde6f16 took 4687 s
       (78.1 minutes), and its main configuration took 4520 s (benches 3946 s,
       faults 573 s), with no run reading another's outputs (README, CI time).

Review of the revised plan
--------------------------

After the first closed loop, the plan was revised (loop set by the product
Icp·Kvco, a kick-free closing, a defined tank common mode, the two-run split
and a tighter ``locked``) and read once more by hand calculation, with no
simulation. The figures in the last column come from the schematic runs named
there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The preset tap was a node of the bias ladder behind a 1 kohm switch and
       charged C1 through R1, a time constant near 0.5 us, so a count 100 ns
       after a tap change read Kvco at about 0.6 of its value.
     - high
     - A unity-gain buffer drives the chosen tap onto vctrl and C1's plate
       through low-resistance switches, sensing the plate.
     - Row ``preset_step`` (``preset`` bench, every corner), and the fault
       ``lf_swapped_plate_switch``. The model takes Kvco from points read
       after the varactor gates settle.
   * - 12
     - A settling run with XSPICE dividers needs a 0.25 ps step for its
       bridge, an hour or more a corner.
     - high
     - The settling run's oscillator is Verilog-A (``model/vco.va``) and gives
       fb as a smooth function of its phase, fed to the transistor detector
       with no bridge.
     - ``loop`` bench, settling run at every corner, with its CPU time
       printed. ``tests/test_model_vco.py`` checks fb against a known
       frequency step.
   * - 13
     - Started at the settled phase, ten transistor cycles have nothing to
       correct, so a sign slip in ``pll.sp`` passes.
     - medium
     - The in-lock run moves the reference 20 ps from the settled phase and
       passes only within 20% of the model's prediction from the same start.
     - Rows ``lock_typical`` and ``lock_corners``.
   * - 14
     - ``locked`` bounded spread and trend but not the mean, so a loop that
       the sequencer would never declare locked passed.
     - medium
     - ``pe_flag`` is cleared once the error has settled and must stay low
       over the last 8 cycles.
     - Rows ``lock_typical`` and ``lock_corners``, and the stretch row
       ``static_phase_error`` (``pfdcp`` bench).
   * - 15
     - The whole transistor loop took 30 to 39 CPU minutes a corner and set a
       floor of about 48 minutes on CI.
     - medium
     - The two-run split serves at every point, tt with N = 25 included. The
       whole run is ``make loop-whole``, outside CI.
     - CPU time of each command bench printed by ``.ci/run``, whole run
       recorded in the README.

Repairs after the first loop
----------------------------

The first loop was read as at a design review, and these faults were found in
its runs and netlists. Each was repaired at its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tt loop had not settled at cycle 40. The loop bench read Kvco as
       −165 MHz/V at band 5 from points taken before the varactor gates had
       settled, against about −280 MHz/V settled, and Icp was fixed at
       200 uA. Enabling the pump kicked vctrl.
     - high
     - The fit reads Kvco after vctrl and the varactor gates settle, and
       sets the trim from it so that Icp·Kvco lies near 85 uA·GHz/V. The
       pump runs into its dump path while preset holds vctrl, and ``cp_en``
       only steers it through matched gates.
     - ``model`` and ``loop`` benches print the Kvco and trim used. The
       ``pfdcp`` bench prints ``enable_kick_mv``.
   * - R2
     - The preset charged C1 with a 0.5 us time constant (finding 11).
     - high
     - Preset buffer, see finding 11.
     - Row ``preset_step``.
   * - R3
     - ``locked`` did not include the trend or ``pe_flag``.
     - medium
     - ``locked`` follows the plan: spread, trend, counts and ``pe_flag``.
     - ``tests/test_waves.py``, rows ``lock_typical`` and ``lock_corners``.
   * - R4
     - The whole transistor run took over 30 minutes a corner.
     - medium
     - Two-run split (findings 12 and 15).
     - ``loop`` bench at every corner.
   * - R5
     - vctrl jumped 20 to 30 mV at every reference edge, from switch charge
       injection and up/down skew.
     - high
     - Smaller steering switches (6 um and 16 um) with half-size dummies,
       equal up and down drive paths, and a reset pulse held within 150 to
       250 ps.
     - Row ``ref_spur`` and stretch row ``static_phase_error`` (``pfdcp``
       bench, every corner).
   * - R6
     - The prescaler did not divide at ss_hot, and the outputs did not
       release at ss_hot.
     - high
     - Latch loads set for more swing and regeneration, a registered swallow
       flag, mc straight from a register. Faster enable retiming and a fourth
       coupled stage in the output buffer.
     - Rows ``divider_n25``, ``divider_n26`` and ``outbuf_release``.
   * - R7
     - The tank common mode settled in about 40 ns and moved the frequency up
       to 1.2%.
     - high
     - The gm cell's gates return to a centre tap of the coil, so they follow
       the tank's own level. The frequency settles within 0.1% in about 4 ns.
     - ``vco`` bench reads after settling and fails if its window drifts over
       3 MHz. Row ``vco_temperature_reach`` holds a band over −40 to 125 °C.
   * - R8
     - The varactor network loads vctrl with about 2.7 pF behind 1.1 kohm.
       Counted in the loop, it left 45.6 degrees of margin at tt with the
       first filter.
     - high
     - R1 = 5.2 kohm, C1 = 80 pF and C2 = 0.15 pF, with the varactor network
       serving as most of the pole capacitance.
     - Rows ``bandwidth`` and ``phase_margin`` (``model`` bench), and the
       fault ``lf_half_r1``.
   * - R9
     - The whole loop rested about 25 ps from the settling run's phase at tt,
       so the in-lock run at N = 25 ended 7.85 ps from its settled phase
       against 13.16 ps from the model.
     - high
     - fb's edge took 115 ps from one small inverter; a three-inverter
       buffer gives 32 ps, and the settling run's fb edge matches it.
     - Row ``lock_typical``.
   * - R10
     - The in-lock run's second open-loop deck at ss_hot never found its
       operating point, and the bench ran past its 60-minute limit in CI.
     - high
     - Each whole-loop deck starts its operating point from the one before
       (``.nodeset``), and the trim counts the plate's pull on the frequency,
       so three open runs serve at every corner.
     - Rows ``lock_corners`` and ``model_agreement``, and the CPU time of the
       ``loop`` bench.
   * - R11
     - With its steady pump gain and reachable trims, ss_hot kept 48.6
       degrees. PTAT pump current spread loop gain 3.6 times.
     - high
     - Flat pump current, 64-cycle gain counts, R1 5.2 kohm.
     - Loop rows at both N.

The rows that cover findings 11 to 15 and repairs R1 to R11 stood as below in the
clean-clone CI run of commit dde6f16 (schematic blocks, divider extracted, the
``bandwidth`` and ``phase_margin`` rows from the fitted model, the lowest over the
trims that the logic can reach). The divider rows and ``outbuf_release`` were met at
every corner, ``lock_typical`` was 1, the ``loop`` bench took 1997 to 2206 CPU seconds
a point, and the same run caught the faults ``lf_swapped_plate_switch`` and
``lf_half_r1``. ``static_phase_error`` is a stretch row.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
   * - ``preset_step`` (mV)
     - 0.47
     - 1.30
     - 0.46
   * - ``bandwidth`` (MHz)
     - 2.092
     - 2.630
     - 1.865
   * - ``phase_margin`` (degrees)
     - 64.7
     - 60.2
     - 65.7
   * - ``ref_spur`` (dBc)
     - −81.0
     - −77.8
     - −85.7
   * - ``static_phase_error`` (ps)
     - +6.38
     - +3.21
     - +5.07
   * - ``lock_corners``
     - 1
     - 1
     - 1
   * - ``model_agreement`` (%)
     - 2.12
     - 1.91
     - 5.33

Review of sequencing and outputs
--------------------------------

A reading of the sequencing and output rules found five more cases. None was
simulated in that reading. Each case below held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - SETTLE starts from an arbitrary phase. A 3 ns lag drives 200 uA into
       the filter and lifts vctrl by about 0.3 V, past ``vc_hi``, so a good
       band is abandoned and a second trip ends in FAIL.
     - high
     - The sequencer ignores ``vc_lo`` and ``vc_hi`` for the first 1.5 us of
       SETTLE.
     - Logic bench cases from eight starting phases across a reference
       period: each locks with one settling and no band change, and the
       comparators fire inside the blanking in seven of them (tt fit,
       ``logic`` bench in the clean-clone CI run of commit dde6f16).
   * - 17
     - The qdiv bench measured 50 ns after a start near the settled value,
       about 0.7 of the corrector's time constant, so half of a sensor offset
       went unseen.
     - high
     - Every mismatch sample runs the corrector at least 300 ns before it
       measures and fails while ``dcc_ctl`` still drifts.
     - The ``qdiv`` bench (extracted divider) parks the corrector until 60 ns,
       measures from 360 ns and fails a run whose 5 ns average of ``dcc_ctl``
       moves more than 2 mV over the last 50 ns. In the clean-clone CI run
       of commit dde6f16, 5 of the 10 samples at ss_hot failed that check,
       so the rows ``iq_phase``, ``duty_i`` and ``duty_q`` stay pending.
   * - 18
     - ``ref_lost`` held the register block in reset, so a short loss of the
       reference returned ``nsel`` to its default and the PLL relocked at the
       wrong frequency.
     - high
     - ``ref_lost`` resets the sequencer only. Registers and ``lol`` are
       reset by ``rst_n``.
     - Logic bench case ``reference_stop`` at N = 25: the loop relocks at
       N = 25, CTRL reads back unchanged and ``lol`` is set.
   * - 19
     - A band that spans only 1.5 steps leaves about 0.25 step of reach after
       the search, and the coil's loss alone moves the oscillator by about
       0.55% from −40 to 125 °C, so lock is lost as the die heats.
     - high
     - Every band spans about 2.5 to 3 steps inside the pump window at every
       corner. The varactor channels sit on an rppd divider instead of a
       threshold-tracking follower, and the varactor is 20% wider, which
       halved the drift. The coil model carries the metal's temperature
       coefficient, so Q falls from 14.6 at −40 °C to 8.1 at 125 °C.
     - Row ``vco_temperature_reach`` (``vco_temp`` bench), 48.22, 31.56
       and 26.07 MHz at tt, ss_hot and ff_cold in the clean-clone CI run of
       commit dde6f16. Before the centre-tap bias, transients of the
       oscillator of that time with the band fixed and heated from −40 to
       125 °C gave a drift of 0.42 step at tt, 0.96 step at ff and 0.09 step
       at ss, with the locked frequency still inside the window (test
       decks that are not in the repository,
       ``doc/failures/vco-temperature-drift.md``).
   * - 20
     - One enable latch per output pair, transparent while the true clock is
       low, opens exactly when ``i_n`` rises on disable and leaves a runt of
       about a quarter of a half period on ``i_n`` and ``q_n``.
     - high
     - Each output has its own enable latch, transparent while its own clock
       phase is low.
     - Row ``runt_free`` on all four outputs (``outbuf`` bench), met at
       every corner with 95.3% of a half period or more in the clean-clone
       CI run of commit dde6f16.

Review of the quadrature path
-----------------------------

The quadrature path (divider, corrector, output buffers and their bench) was read
again once the loop and the logic had landed. Each finding below is repaired or open,
with the run that shows it. Runs are schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The corrector does not correct at ss_hot (the quad bench of that time
       ended +6.2 degrees from quadrature) or ff_cold (−7.2 degrees).
     - high
     - Partly repaired. A half-rate phase detector (both pulses rise through
       the same flop and fall on one reset) replaces the NOR/NAND sensor
       (``doc/failures/dcc-half-rate-sensor.md``), and the adjust pair is
       96u/0.5u behind cascodes on a split 0.13u tail, saturated at ss_hot over
       vmid ±0.12 V (``doc/failures/qdiv-adjust-range.md``). The corrector now
       pulls the phase towards quadrature at every corner but ends −1.8 degrees
       at tt and −6.1 degrees at ss_hot (commit 8eafebb), from the OTA's
       systematic offset of 2 to 3 mV and the detector's residual. It also kept
       the whole loop's operating point from converging at ff_cold, so the
       NOR/NAND sensor is back in ``spice/dcc.sp``. Open.
     - ``qdiv`` bench on the extracted divider, whose ten samples at ss_hot
       ended 12.0 to 25.2 degrees from quadrature in the clean-clone CI run
       of commit dde6f16. Rows ``iq_phase``, ``duty_i`` and ``duty_q`` are
       pending.
   * - 22
     - The OTA's 8u/1u pair and 2u/2u load give about a degree of phase sigma.
     - medium
     - Open. With the half-rate detector the pair was 64u/2u and the load
       16u/16u, 0.27 and 0.34 degree of estimated sigma at the sensed 1.0 mV a
       degree (commit 8eafebb), and the systematic offset above was larger. The
       kept corrector has its 8u/1u pair and 2u/2u load.
     - Hand estimate from the kit's mismatch coefficients. The mismatch run
       fails its settling check, so no sample figure is judged yet.
   * - 23
     - The divider can rest at its balance point, and no bench checked that
       the outputs toggle.
     - high
     - One master hold device is 20 nm wider than its partner, so the divider
       starts from power-up with no kick. The ``qdiv`` and ``qdiv_open``
       benches start with no kick and fail when an output does not swing.
     - ``signoff run signoff/qdiv.toml`` (extracted, every corner), the ``qdiv``
       bench, and the loop bench's in-lock run, which now fails when ``i_p`` or
       ``q_p`` does not swing rail to rail at N × 100 MHz (passed at every
       point in the clean-clone CI run of commit dde6f16).
   * - 24
     - Each output buffer draws about 2.6 mW for a 30 fF load.
     - medium
     - Open. Halving the four coupled stages fails ``outbuf_release`` at
       ss_hot (``doc/failures/outbuf-half-size.md``).
     - ``signoff sim signoff/pll.toml outbuf_hold --corner tt,ss_hot`` at
       commit dea9ca9, 3.05 mW at tt and 2.47 mW at ss_hot for one buffer.
   * - 25
     - On the drawn divider, about 20 fF of wiring on each latch output
       stopped it dividing at ss_hot.
     - high
     - Repaired by the redesign of finding 29. Each latch's outputs and the
       gates they drive meet in one channel, with no device ring beside a
       drain, and the latch outputs carry 10.6 to 11.7 fF
       (``doc/failures/qdiv-clock-steering.md``).
     - Rows ``qdiv_divides_fast``, ``qdiv_swing`` and ``qdiv_open_phase`` in
       ``signoff/qdiv.toml`` (extracted, five corners).

Review of the quadrature revision
---------------------------------

The rewritten plan for the quadrature path (a sensor of identical halves,
output buffers that keep their duty, an adjust off the clock lines) was reviewed
by hand and with short scripts on ideal sources.
Findings 26 to 29 are that review's four findings. Those on the sensor and the
output buffers belong to the corrector, which is not rebuilt yet, and stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Two AC-coupled stages from the divider's 0.35 V at ss_hot leave a
       partial swing at the first DC-coupled inverter, whose threshold
       mismatch gives 0.45 to 0.9% duty sigma per buffer against a 0.1%
       budget.
     - high
     - The stage count follows a swing rule: the first DC-coupled input swings
       at least 0.9·vdd at ss_hot. The divider now gives 0.525 V or more at
       5.2 GHz at every corner (row ``qdiv_swing``, extracted, clean-clone CI
       run of commit dde6f16).
     - Open. The output buffer's swing print and its mismatch run are not
       built.
   * - 27
     - Half of each buffer's p-to-n skew enters ``iq_phase``, a term that the
       error budget did not carry.
     - high
     - A p-to-n skew term in the budget and coupled stages sized for delay
       matching.
     - Open. The output buffer's mismatch run is not built, and rows
       ``iq_phase``, ``duty_i`` and ``duty_q`` stay pending.
   * - 28
     - With the outputs held low the integrating OTA walks on its own offset
       far enough to push ``dcc_ctl`` to where Q stops toggling.
     - high
     - The sequencer asserts ``dcc_hold`` whenever ``out_en`` is low, and the
       divider must divide for any ``dcc_ctl`` from 0 to vdd.
     - The divider part is met: row ``qdiv_divides_fast`` divides 5.2 GHz with
       ``dcc_ctl`` at 0 and at vdd on the extracted cell at five corners. The
       hold itself is open: ``pll_ctrl`` has no ``dcc_hold`` yet and the
       ``qdiv`` bench has no 6 us hold case.
   * - 29
     - The adjust asked 5.74 GHz at either end of a ±8 degree range, and the
       remedy of more current through the same devices lowers gm·R and slows
       the latch.
     - medium
     - 5.74 GHz with the adjust at vmid and 5.22 GHz at its ends. The adjust
       is a bounded bias offset on AC-coupled inputs of a two-stage clock
       buffer, off the clock lines. The latches' tails moved to a
       low-headroom mirror, so that 0.45 V of clock a side steers them, and
       they run 1 mA into 1.4 times the unit load with wider devices at the
       same current density.
     - Rows ``qdiv_divides_fast``, ``qdiv_adjust_range`` (12.86 degrees at
       ss_hot, the least) and ``qdiv_power`` (5.69 mW at tt) in
       ``signoff/qdiv.toml``, extracted, five corners, in the clean-clone CI
       run of commit dde6f16.

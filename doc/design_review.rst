Design review of the Korwa plan
===============================

The plan was reviewed before design work by reviewers who had only the specification and the
plan. A second reading of the plan and specification added three cases (R10 to R12). Each row
gives the failing case, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow (2.7 V, -40 C) an npn follower cannot reach the bases of Q4, Q5 and Q7 within
       0.5 V of VCC; mid would saturate Q3.
     - serious
     - HV PMOS source followers fed from VCC drive vb_cb, vtune, vb_cas and vb_bcas; the DC
       table is built from VCC down.
     - ``dc`` bench at every corner: ``headroom_v`` (project row, at least 0.3 V) and
       ``vce_v`` (project row, at most 1.5 V).
   * - R2
     - Filter capacitors charged by 100 uA mirror branches take about 180 ns, ten times the
       20 ns wake-up limit.
     - serious
     - Each long filter has a fast-charge copy at 20 times its reference current, joined to the
       filter node only during fast charge; vb_ce and vb_buf carry no long filter, since their
       followers set the noise at 1 MHz. The supply decoupling is damped.
     - ``wakeup`` bench: ``settle_ns`` and each filter node's error at the end of fast charge
       and at 20 ns.
   * - R3
     - Pulling the bases to ground leaves mid, ctr, e4 and e5 at 1.5 V, reverse-biasing the
       Q4/Q5 emitter junctions beyond BVEBO.
     - serious
     - HV NMOS switches discharge ctr and the buffer's cascode node on the same edge as the base
       pull-downs.
     - ``powerdown`` bench: ``vbe_min_v`` of every npn (project row, at least -0.5 V).
   * - R4
     - No locked corner held the slowest HBT (wcs at 125 C), about 4 to 5 dB below typical.
     - serious
     - Fourth corner ``slow_hot``; the gain chain is centred with margin for it.
     - ``harmonics`` and ``wakeup`` at ``slow_hot``.
   * - R5
     - A 4 ns window after a cold start sees about half of the self-heating and misreads 4f0.
     - moderate
     - Harmonic windows are judged only once the last two windows agree within 0.1 dB and
       1 degree.
     - ``harmonics``: ``p4_last_step_db`` and ``phase4_last_step_deg`` (project rows).
   * - R6
     - Base current through a 50 kohm filter leaves a millivolt offset that decays over
       hundreds of nanoseconds.
     - moderate
     - Every filter drives a MOS gate, so no filter resistor carries DC current.
     - ``wakeup``: each bias node's error at 20 ns against the always-on run.
   * - R7
     - With DC-coupled emitters the Vtune split turns the 2f0 phase by about a degree.
     - moderate
     - Vtune and vb_cb share one filtered gate, and the trim sets the vtune follower's current
       through a five-segment string; a fixed MIM on e4 compensates the balun.
     - ``make trim``: the complex 2f0 residual at quad and the emitter 2f0 phase for every code
       (recorded in ``doc/trim_search.txt``). The locus passes within 1 mV of zero at code 18,
       but the phase moves only -5.1 degrees down to code 0 and +10.5 degrees up to code 31, so
       the authority either way is still open.
   * - R8
     - ready at a fixed count can rise before 4f0 has settled, and the enable phase moves it.
     - moderate
     - ready is counted to follow settling, and both enable phases are run.
     - ``wakeup``: ``ready_margin_ns`` for both phases (project row, at least 0 ns).
   * - R9
     - The CI estimate left out the command benches, the faults and the mismatch run.
     - moderate
     - Harmonic records stop once the windows agree; the wake-up reference is a short
       always-on run.
     - CPU and wall time of each bench, recorded in the design notes.
   * - R10
     - The reference current is off in power-down; if it returns with enable, the mirror rail
       starts at 0 V and the mirrors are not up before the shortest fast charge ends.
     - serious
     - iref returns at the enable edge in the wake-up bench; a beta helper charges the mirror
       rail within a nanosecond, and an NMOS holds iref low in power-down, which also breaks
       a latch between the helper and the saturated reference.
     - ``wakeup`` (iref off until enable) and ``powerdown``.
   * - R11
     - Nothing discharges cas_e, so grounding Q3's base with cas_e still high reverse-biases
       Q3's emitter junction.
     - serious
     - vb_ce is pulled down only once vb_cas is below about 0.5 V, so Q1 and Q2 drain cas_e.
     - ``powerdown``: ``vbe_min_v_q3`` within the project row at every corner.
   * - R12
     - PMOS followers pull their bypassed bases up with 0.2 mA, about 22 ns for 2 pF.
     - moderate
     - Each PMOS follower output gets a second pull-up during fast charge; the bypass MIMs are
       1 pF.
     - ``wakeup``: output errors at the end of fast charge and at 20 ns.

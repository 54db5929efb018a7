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

Review of the first whole circuit
---------------------------------

The landed netlists, the slow_hot records and a clean-clone CI run of the first whole circuit
were read once it worked at typical (R13 to R21).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At slow_hot 4f0 was -17.5 dBm against -8 dBm. The CB pair is current-driven and makes
       4f0 only by cutting off; its emitter 2f0 current was about equal to each device's DC
       (typical 3.6 mA against 5.2 mA), the series balun gave no current gain, and the linear
       buffer passed the loss through.
     - serious
     - Series balun stepped down 3:1 in inductance with its primary tuned near 2f0 and de-Qed;
       the CE pair's idle held over process by a reference from the iref mirror; the buffer's
       idle held by 35 ohm of degeneration against a matched reference; interstage and output
       inductors re-centred on 76 to 81 GHz. See the design notes for the three attempts.
     - ``pout``, ``rejection`` and ``function`` at every corner and frequency.
   * - R14
     - The trim string set the Vtune follower's current, so 32 codes moved Vtune by 135 mV and
       the emitter 2f0 phase by -5.1 and +10.5 degrees about the chosen code.
     - moderate
     - Vtune is an offset from a follower beside vb_cb, set by a resistor network and five
       binary current sinks (about 10 mV a code), centred so that the chosen code sits near
       the middle with the Q4/Q5 split near balance.
     - ``trim`` bench: ``trim_authority_down`` and ``trim_authority_up`` (at least 10 degrees).
   * - R15
     - One mismatch sample gave 19.9 dBc at 5f0; bias noise was 14.7 of 15 nV/rtHz; power-down
       current was 4.6 of 5 uA, read on a tail that was still 27.9 uA at slow_hot.
     - moderate
     - The tuned primary rejects the f0 leak of the input pair at mid. The vb_buf replica takes
       its current from the filtered vb_cb gate instead of the iref rail, and the vb_buf and
       vb_bcas followers were doubled, for 20% noise margin. In power-down the megohm filters
       are pulled down within a few ns, so the supply current settles well inside a frame
       gap; the entry time is printed at every corner.
     - ``rejection_mismatch`` with its ten seeds, ``bias_noise``, ``powerdown_current``, and the
       project rows ``powerdown_entry`` (every corner) and ``powerdown_current_margin``.
   * - R16
     - Nothing showed that the 78 GHz cascode buffer cannot oscillate. With the kit's RF MIM
       model at Q7's base (about 13 pH), mu fell to -0.81 at 124 GHz (fast) and the buffer
       oscillated at 94 GHz into a passive 15 ohm and 22 fF load.
     - serious
     - Q7's large base MIM is damped by 21 ohm and a minimum-size RF MIM grounds the base at
       high frequency; Q6's emitter bypass is eight small RF MIMs.
     - ``stability`` bench (S-parameters 1 to 240 GHz, every corner): ``buffer_stability``,
       mu at least 1.
   * - R17
     - 20 ns after enable the filter nodes sat 10 to 159 mV off their settled values, so the
       woken 4f0 stayed 0.35 to 0.5 dB and about 2 degrees off the always-on run for much of
       a frame.
     - moderate
     - Output pull-ups released before the copies' switches open, switch charge cancelled by
       dummies, copies switched off after the switches.
     - ``wakeup``: the woken 4f0 at the end of the record against the always-on run
       (``wakeup_end_power``, ``wakeup_end_phase``) and the filter-node error at 20 ns
       (``filter_charge_error``, still missed by a few mV and on the pending list).
   * - R18
     - At slow Q1/Q2 sat at 0.50 V DC and 0.36 V driven VCE, and the vb_cas reference sink at
       about 0.08 V, so the replica no longer set vb_cas.
     - serious
     - vb_cas raised about 0.13 V with the sink given at least 0.3 V; vb_cb and vtune raised
       about 0.11 V so Q3 keeps its VCE.
     - ``dc``: Q1/Q2 DC VCE and every replica sink's VCE (project rows); ``harmonics``:
       ``driven_vce_q12`` and ``driven_vce_least``.
   * - R19
     - The trim search chose the least 2f0 at quad, while the rows judge rejection at rf_out,
       and its table predated the landed netlist.
     - moderate
     - The search is rerun on the current netlist and chooses the best worst-case output
       rejection among codes within 1 dB of the strongest 4f0.
     - ``make trim`` (``doc/trim_search.txt``), the ``trim`` bench and the rejection rows.
   * - R20
     - The 2f0 trap's inductor ignored the MIM's edge capacitance, so at +-10% capacitance it
       moved to 37.2 or 41.0 GHz and its impedance at a band edge reached 12.5 ohm.
     - moderate
     - A wider trap (110 pH, 130 fF) with a pole MIM across the inductor that keeps its 4f0
       load, sized with the edge capacitance counted.
     - ``trap`` bench (AC of the interstage, every corner): ``trap_2f0``, at most 8.7 ohm at
       38, 39.25 and 40.5 GHz.
   * - R21
     - The power-down bench has no clocked sequencer. Seven flops held in reset but clocked at
       400 MHz draw about 50 uA from vddd with the kit's flops.
     - serious
     - The locked row now counts every supply and the power-down bench counts vddd. The
       sequencer's clock gate and its gate-level netlist in the power-down bench come with
       the logic's own work and stand on the pending list until then.
     - ``powerdown_current`` at fast with every supply.

Review of the re-centred doubler chain
--------------------------------------

The change for R13 was written up as a plan and read by one reviewer who had only the
specification and that plan, working cases by arithmetic, the kit's model cards and small
decks of its own (R22 to R29).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The plan's own table gave 60 to 66 mW at typical with ideal bias, before the bias
       generator's current; the buffer drew 4 to 5 mA of compression current for 12 to 14 dB
       more output than needed.
     - serious
     - The CE pair idles at 75 uA a unit at every corner (a reference from the iref mirror
       instead of a resistor from the rail, whose idle spread 18 to 1 over the corners), and
       the buffer idles near 6.5 mA with its DC set by its degeneration.
     - ``dc_power`` at typical with the bias generator in.
   * - R23
     - The primary's circulating 2f0 current returned through the ctr bypass; with 10 pH of
       strap inductance a 6 pF bypass put 2f0 at ctr in common mode on both emitters and the
       2f0 rejection fell to 18.5 dBc at typical.
     - serious
     - The tuning MIM sits across the primary (mid to ctr), the ctr bypass stays 2 pF and its
       8 pH strap is modelled, so it series-resonates near 2f0.
     - ``rejection`` at every corner and frequency.
   * - R24
     - mid's 2f0 swing (0.6 to 1.1 V) left Q3 saturating at each trough, and the stack split
       at 2.7 V left no room for it.
     - serious
     - 325 ohm de-Q across the primary; vb_cb and vtune raised about 0.11 V.
     - ``driven_vce_least`` (at least 0.3 V) at every corner and frequency.
   * - R25
     - A 10 mV code moves the Q4/Q5 current ratio by 1.47 times at 27 C and differently at the
       temperature extremes, so a code chosen at typical drifts.
     - moderate
     - The chosen code puts the split near balance (Vtune within about 10 mV of vb_cb at every
       corner), where the ratio stays near 1 whatever the temperature; simulated 2f0
       rejection at the code holds at slow and slow_hot.
     - ``trim`` bench and the rejection rows at every corner.
   * - R26
     - At 3.0 V the extra supply was taken to land on Q4/Q5, with peaks near 2.4 V VCE and
       reversed base current.
     - moderate
     - None needed: vb_cb follows VCC, so Q3 takes the extra supply; simulated Q4/Q5 peak VCE
       stays under 1.4 V at fast. A peak-VCE row guards it.
     - ``driven_vce_peak`` (at most 2.5 V) at every corner and frequency.
   * - R27
     - A 6 pF ctr bypass would discharge three times slower than the bases in power-down and
       reverse-bias Q4/Q5 by up to 0.68 V.
     - moderate
     - The ctr bypass stays at 2 pF (R23).
     - ``reverse_vbe`` at every corner.
   * - R28
     - Taking vb_ce's reference from the iref mirror could make it wait on a filtered node.
     - moderate
     - The mirror rail has no long filter and comes up within about a nanosecond with the
       beta helper; vb_ce keeps only its RF decoupling.
     - ``wakeup`` at every corner.
   * - R29
     - Q1/Q2 class-C peaks reach 4 to 6 mA a Nx=1 unit, beyond the model card's fitted range
       of 3 mA.
     - minor
     - Not changed: more units a side would add input capacitance and a new layout for a
       model-range question; the driven VCE rows hold the units out of saturation.
     - ``driven_vce_q12``.

Review of the model, sequencer and flow plan
--------------------------------------------

The plan for the Verilog-A model, the clock gate, the sequencer's bench and reset test, the
OpenROAD flow, the power-down run with the synthesised sequencer and the phase-noise estimate
was read by one reviewer who had only the specification, the requirements of these parts and
the plan. The reviewer worked cases in Icarus, OpenVAF, ngspice and the stock flow (R30 to R38).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - With the planned AND clock gate, enable in the clock's high phase passes a runt that
       counts as the first synchroniser edge. Fast charge then ends 8.8 to 11.2 ns and ready
       rises 18.8 to 21.2 ns after enable, so the two wake-up phases no longer hold the extremes
       and the shorter fast charge is never run on the transistors.
     - serious
     - The gate holds the clock high while enable or reset is low (the kit's OR cell on clk and
       the inverted clear), so wake-up starts on a whole rising edge. Fast charge ends 10.0 to
       12.5 ns and ready rises 20.0 to 22.5 ns after enable (Icarus sweep of the enable phase),
       as the plan's table has it, and the wake-up bench's two phases again hold the extremes.
       A run of the AND gate at slow with enable 0.05 ns before a falling edge ended fast
       charge at 8.9 ns and missed the project row on the woken 4f0 phase (1.08 deg).
     - ``wakeup``, ``ready_after_settle``, ``wakeup_end_phase`` at every corner;
       ``sequencer_bench``.
   * - R31
     - In the RTL, flops that start unknown with enable low see no falling edge on their clear
       when reset is pulled low, so the reset test reports unknown outputs on a correct design.
     - moderate
     - The reset test runs on the synthesised netlist with the kit's cell models, where the
       clear is level-sensitive, and watches the outputs for ten cycles after enable.
     - ``sequencer_reset``.
   * - R32
     - An envelope of sqrt(2 LP(v^2)) stops ngspice at zero drive, and a first-order envelope
       filter of three periods leaves 1.3% ripple that turns into spurious 2f0 and 6f0 at
       -31.5 dBc, close to the real rejection.
     - moderate
     - Floored square roots and a quadrature envelope in the model.
     - ``model`` bench at every corner; the model sweeps.
   * - R33
     - The tanks' centres and Q cannot come from a networks-only AC run, because the extracted
       core's capacitances tune them, and a fit that includes the 0 dBm point makes the
       agreement row true by construction.
     - moderate
     - The tanks are fitted from an AC run of the biased macro with the extracted core; the
       drive fit uses other input powers and the agreement is judged at 0 dBm.
     - ``model_agreement`` at every corner.
   * - R34
     - The plan's CPU budget left out the model fault's reruns and underrated the standard
       cells in the power-down run (322 PSP devices, +64% on a power-down corner), for about
       287 CPU-minutes, near 42 min on 8 cores.
     - serious
     - The model's fit drives run on the RF blocks alone, fed from the whole macro's operating
       point, and bias settling comes from a short coarse-step run (3.2 to 4 CPU-min a
       corner); the power-down record is cut from 30 to 22 ns and its rows start first. The
       power-down bench runs the sequencer's cells alone and then the macro fed with their
       outputs, which cut a corner from about 20 to 5.5 min with the same figures, and both
       sign-off configurations start at once. The clean-clone CI run of commit bfe14bf took
       29.1 min on 8 cores (design notes, CPU time).
     - The clean-clone CI run's wall time.
   * - R35
     - A step inside a running transient sits in the stack's thermal drift (about 0.07 deg/ns
       after 8 ns), so before-and-after windows carry close to 100% error.
     - moderate
     - One run a node with the offset held from the start, against an unstepped run in the same
       window, which also counts the thermal response that belongs at 1 MHz.
     - ``phase_noise`` (stretch).
   * - R36
     - The operating point with enable high leaves the sequencer's flops in a wake-up state, so
       power-down would start from inside fast charge.
     - moderate
     - The sequencer's power-down run sets every flop and its outputs to the ready state.
     - ``powerdown_entry`` and ``reverse_vbe`` at every corner.
   * - R37
     - Yosys's write_spice writes cell pins in Liberty order with no supplies, which miswires the
       kit's subcircuits.
     - minor
     - A script writes the netlist in the kit's subcircuit pin order and fails on an unknown
       cell or an undriven pin.
     - ``powerdown`` at every corner; the script's own test.
   * - R38
     - The flow had no floorplan (the stock power grid stops on a small die) and no stated way
       of reading parasitics; the routed block also holds clock and port buffers that the
       synthesised netlist of the power-down run lacks.
     - minor
     - A fixed die with the core on whole rows; the timing script reads the flow's SPEF with one
       library corner at a time. The routed buffers are static in power-down and add leakage
       only, so the power-down run keeps the synthesised netlist.
     - ``sequencer_routed``, ``sequencer_setup``, ``sequencer_hold``.
   * - R39
     - Split at the output buffers' inputs, a power-down run of the sequencer and one of the
       macro could double-count or drop a current, and a copy of the sequencer's outputs could
       lose what the clock couples onto them.
     - moderate
     - The sequencer's run has the buffers' inputs as its load and counts their charge; the
       buffers themselves sit in the macro's run, fed with a PWL copy within 2 mV of the
       outputs; each supply's current is the sum of the two runs. At fast the split gives
       3.0832 uA (CI run of commit bfe14bf) against 3.0837 uA from the single run with the
       cells beside the macro.
     - ``powerdown_current`` and ``powerdown_current_margin`` at fast; ``powerdown_entry`` and
       ``reverse_vbe`` at every corner.
   * - R40
     - At fast (3.0 V, 125 C) the stack carries 7.47 mA DC. The core's DC paths were single
       narrow tracks (the quad ladder on Metal1 0.4 um, the e4 and e5 chains on Metal3 0.4 um
       with single vias, cas_e and mid on narrow Metal1 and Metal4), which a mesh of the drawn
       shapes with the fast currents put at 18.7 (quad), 12.9 (cas_e), 9.1 and 9.6 (e4, e5) and
       4.9 (gnd) times half the kit's limits, with the emitter potentials of parallel units
       spread by 44 to 61 mV. Capacitance-only extraction hid both.
     - serious
     - Every DC path of the core is drawn on Metal2 to Metal5 stacks and TopMetal1 straps with
       via arrays, sized for the fast current at 125 C against half the kit's limits, with equal
       branches to the units. The worst ratio is 0.782 at fast (e5's Metal5 at its join) and
       the spread of potential among parallel units at most 0.35 mV (CI run of 2481696). The wider metal couples Q3's collector to its emitter,
       and the least driven VCE of Q3 reads 0.290 V at typical and 81 GHz against the project's
       0.3 V, on the pending list after three layouts.
     - ``em_ratio`` (bench ``em``: widths and via counts read from the GDS, currents from a
       driven run, fast and slow_hot) with the planted fault ``em_narrow_quad``; DRC, LVS and
       ``core_pout`` in the drawn core's configuration; ``pout``, ``rejection`` and
       ``rejection_mismatch`` on the strapped core.
   * - R41
     - With VCC up and vddd absent the level-shifter latches are undefined. At fast the macro
       drew 17.1 mA with Q7 at 1.75 V VCE.
     - serious
     - Open. A VCC-domain sense of vddd that forces power-down was simulated, and with it no
       biased operating point of the whole macro solved (design notes, Supply order, a late
       reference and a stopped clock).
     - Pending row ``R41``.
   * - R42
     - iref 30 ns late leaves the filter nodes 0.4 to 0.5 V off for microseconds while ready
       rises 20 ns after enable.
     - serious
     - Open. An iref-present flag that holds the sequencer's release was simulated on the bias
       blocks and in the sequencer's benches, and waits for the operating point of R41.
     - Pending row ``R42``.
   * - R43
     - fast_charge ends only on a count of clock edges, so with the clock stopped the copies stay
       on, about 6 mA more at fast.
     - moderate
     - Open. An analog timer that ends fast charge 16 to 22 ns after the flag was simulated on
       the bias blocks, and waits for the operating point of R41.
     - Pending row ``R43``.
   * - D1
     - 30 fF on iref latched power-down at 0.5 mA (fast): the beta helper, collector on VCC
       beyond BVCEO, held the pin up by avalanche.
     - serious
     - Helper's collector on an enable-gated NMOS follower.
     - ``powerdown_pin``; ``powerdown`` with 1 pF; ``wakeup_after_frame``.
   * - D2
     - 1 pF on iref: the returning 50 uA charges it for 33 ns, past the 20 ns wake-up.
     - moderate
     - A limit of use: the port tables allow the pin 100 fF; the power-down bench keeps 1 pF.
     - ``wakeup_after_frame`` (100 fF).

# Korwa design notes

These notes keep each design failure met while building the first circuit, with its cause and
fix, and the figures that the plan asked the first runs to record. Runs named here are
`signoff sim signoff/korwa.toml BENCH --corner CORNER` unless another command is given.

## Core and networks

- **Kit resistor with two terminals.** A `rsil` instance in the supply decoupling was written
  with two nodes, and ngspice reported an unknown subcircuit. The kit's poly resistors have a
  third (bulk) terminal; every instance now names it.
- **Mismatch of the kit's HBT.** The kit draws one area error of 10% sigma for each npn13G2
  instance, whatever its Nx. With Q1 and Q2 as single Nx=4 devices, the input pair's imbalance
  leaked f0 into mid, where the CB pair mixed it into 3f0 and 5f0, and the mismatch run fell to
  10 dBc. Q1, Q2, Q4 and Q5 are now four Nx=1 units each, so the errors average to 5%. The
  worst sample then rose to about 16 dBc with ideal bias; the row is still open.
- **Missing RF ground at vb_buf.** The interstage's shunt inductor returns to vb_buf, which had
  only its follower. The bias line carried a 4f0 swing of 70 mV and 4f0 fell by 4 dB against a
  run with ideal bias. A 1 pF MIM now grounds the cold end of the inductor.
- **Balun sign.** With the e5 half of the series balun wound the wrong way, 4f0 rose by 3 dB
  and 2f0 rejection fell to 15 dBc (ideal-bias run), so the swapped sign is caught by a
  rejection row, not by the output-power rows. The specification's rejection rows still miss at
  slow_hot and in one mismatch sample, so the planted fault is aimed at the project's row on the
  plan's 26 dBc rejection budget at the trim point (typical, 78.5 GHz).

## Bias, Vtune and power-down

- **Simulation cost of the bias system.** The first bias generator used about 230 MOS devices
  (eightfold copies of every reference, nine copies of the trim string). A whole-macro
  transient then cost 56 s of CPU for each nanosecond, which would have put CI far over its
  budget. PSP devices cost about 6 us each an iteration against about 4 us for an npn13G2.
  The generator was rebuilt with about 80 MOS devices, at 16 s for each nanosecond.
- **Mirror gates too slow to swing.** PMOS mirror masters at 25 uA could not pull the gates of
  the fast-charge copies (several picofarads) down within the fast-charge pulse, so no copy
  ever turned on. The references and their copies now hang from resistors on switched rails,
  so each copy sits at its reference's voltage by ratio alone.
- **Level shifter too slow.** The cross-coupled shifter's 2 um pull-ups took 2 ns to swing the
  switch gates. Each shifter now drives inverters sized for its load.
- **PMOS switch that did not conduct.** A fast-charge switch passing a 1.3 V filter node, with
  its well on VCC, had almost no overdrive, and the filter of vb_cb stayed at 0.4 V. NMOS
  switches gated at VCC level now join the copies to the vb_cas, vb_cb and vb_bcas filters.
- **Output tied to the copy's tap.** Joining a PMOS follower's output to its copy's top node
  let the follower, its gate still low, drag the copy and its own filter down together. The
  outputs now get a second pull-up resistor during fast charge instead.
- **Copy collapsing before its switch opened.** The copies turned off on the same edge as
  their switches, and the filter of vb_bcas lost 150 mV as its copy collapsed. The copies' rails
  now follow the switches through a 1 ns RC.
- **Trim gates on a megohm edge.** The trim level shifters' pull-ups hung from a switched
  rail, so a cleared bit's segment switch turned off through 1 Mohm and Vtune was still 40 mV
  off 17 ns after enable. The pull-ups now stay on VCC, and the pull-downs of set bits are
  gated by the enable instead, so power-down still draws nothing.
- **Power-down latch.** With iref off, the beta helper and the saturated reference held each
  other on: the reference's forward collector junction lifted iref, the helper lifted the
  rail, and 119 uA flowed at typical. An NMOS now holds iref low in power-down.
- **Followers holding the bases up.** The NMOS followers' gates kept their charge in
  power-down and fought the base pull-downs (950 uA at typical). Their gates are now pulled to
  ground as well.
- **Mirror noise at the cascode bases.** The vb_cas and vb_bcas followers fed from a PMOS
  mirror gave 28 nV/rtHz at 1 MHz. Resistor sources from VCC brought both to about 8 nV/rtHz.
- **Long filters where they do not help.** At 1 MHz the vb_ce and vb_buf followers and their
  sinks set the noise (8.0 nV/rtHz with a 4.8 Mohm filter, 8.4 nV/rtHz without it), while
  their 4f0 is the most sensitive to a millivolt offset (about 1.2 dB for 10 mV on vb_ce). They
  now keep only an RF decoupling RC, so they need no fast-charge copy and settle within 3 ns of
  their reference. This departs from the plan, which filters every bias node; the other four
  nodes keep their long filters and copies.
- **Shared Vtune gate.** Vtune's follower shares the filtered gate of vb_cb, and the trim sets
  its current through the five-segment string. A common-mode error on the pair moves neither
  4f0 nor 2f0 rejection (ideal-bias sweep), so a fast-charge error on that filter is harmless.

## Thermal settling and run lengths

- A 27 ns run with ideal bias at typical gave 4f0 in 16-period windows of -3.15 dBm at 2 ns,
  -3.18 dBm at 4 ns and -3.29 dBm at 27 ns, with the phase 3 degrees apart between 4 ns and
  27 ns. A 4 ns window would have been 0.1 dB and 3 degrees off.
- Waiting for two successive windows to agree within 0.1 dB and 1 degree is the cheaper of the
  two rules: the harmonic records stop at 8 ns instead of 27 ns, and the last two windows have
  agreed within 0.024 dB and 0.06 degrees at every corner (project rows
  `thermal_settling_power` and `thermal_settling_phase`).

## Sequencer and benches

- **One Icarus co-simulation a process.** A second `d_cosim` instance in one ngspice process
  stops with "This VVP simulation has already run and can not be reused", and so would a
  `reset`. The wake-up bench is therefore a command bench that runs the always-on reference and
  each enable phase as separate ngspice processes.
- **XSPICE and the time step.** Any XSPICE device lowers `trtol` from 7 to 1 for the whole
  circuit; the wake-up decks set `xtrtol=7` so that their RF steps match the other benches.
- **Bridge thresholds.** A gap between `adc_bridge`'s low and high thresholds passes x into the
  RTL on every edge; both thresholds sit at vddd/2.
- **Port order.** `d_cosim` with Icarus maps ports by declaration order, so the module's port
  order is fixed by the bench.
- **Cold npn13G2 and the time step.** The wake-up run at the slow corner (-40 C) stopped at
  20.4 ns with "timestep too small" in one unit of Q2. The same deck ran through with any of
  `gmin=1e-11`, `abstol=1e-10`, `rshunt=1e12` or `vntol=1e-5`. The wake-up decks now set
  `rshunt=1e12`, which loads no node measurably.
- **Power-down tail.** At fast (3.0 V, 125 C) the VCC current after enable falls was 47 uA at
  12 ns, 10 uA at 16 ns and 4.4 uA at 24 ns, so a window from 14 to 24 ns read 7.8 uA while the
  power-down operating point draws 0.96 uA. The record now runs to 36 ns and the window covers
  its last 200 input periods.
- **Slow corners.** At slow_hot 4f0 is 15 dB under typical rather than the 4 to 5 dB of the
  plan's estimate. Runs of 3 ns at 78.5 GHz split the loss: the wcs HBT alone costs 6.4 dB, 125 C
  alone 4.4 dB, the MIM corner nothing. 2f0 at the CB emitters falls by only 1.3 dB while 4f0 at
  quad falls by 9.7 dB, so the CB doubler's conversion is what is lost. Feeding 1.4 mA into ctr
  from VCC gained 1 dB; bleeding 2.5 mA from ctr to ground cost 2 to 3 dB, so the CB pair wants
  a larger emitter swing, not more current. That part stays open.
- **Buffer bias over supply.** The vb_buf reference was fed through a resistor from VCC, so its
  current followed the 0.5 to 1.1 V left above the reference. Q6 idled at 1.2 mA at slow, 4.7 mA
  at typical and 11.5 mA at fast. A PMOS mirror from the npn rail now feeds it: Q6 idles at 4.6,
  5.6, 7.5 and 6.9 mA at slow, typical, slow_hot and fast, and 4f0 in 3 ns runs at 78.5 GHz rose
  from -14.6 to -7.0 dBm at slow and from -19.3 to -15.0 dBm at slow_hot.

## CPU time

The whole `signoff run signoff/korwa.toml` on 8 cores took 17 min of wall time and 117 min of
CPU: 16 min for the specification's rows and 2 min for the two planted faults. A harmonics run (8 ns) takes 1 to 2 min, a wake-up
corner about 9 min (its three decks run side by side), a power-down corner about 11 min (36 ns),
and the noise and operating-point benches under a minute. On 2 cores the same run needs about
60 min of wall time, inside the plan's 110 min.

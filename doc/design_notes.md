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

## Bias generator, second pass

These notes come from the bias generator's rework for the re-centred chain: the fast-charge
sequence, the Vtune offset DAC and the reference for the CE pair.

- **Saturated reference at wake-up.** With a 16 uA bleed on the iref rail, the charge that the
  copies' and the DAC's collectors pushed into the rail saturated the reference, iref
  collapsed and the rail ran 110 mV high until 11 ns after enable at fast. The bleed is now
  70 uA.
- **Fast-charge release.** The filter switches and the copies used to turn off on one ramp:
  the copies' supply switches weakened while the filter switches were still closing, and the
  filters followed the copies down (the vb_bcas filter lost 150 mV). The switches now open on
  a sharp edge a nanosecond after fast charge ends and the copies 2 ns later, each filter node
  has a dummy, and the output pull-ups run for the first 5 ns of fast charge alone. Released
  together with the switches, the followers' falling outputs had dragged the megohm filters
  down through their gate capacitance.
- **Filter error at 20 ns.** The project row holds each megohm filter within 3 mV of its
  settled value 20 ns after enable. The least error reached was 4.35 mV at fast and 3.18 mV at
  slow_hot (gf_cas and gf_bc). Tried: a slower closing edge, half and full dummies, 4 um
  switches, a 6 um latch. The row stays in the pending list.
- **Vtune DAC.** The trim string set the follower's current, so 32 codes moved Vtune by only
  135 mV (R14). Vtune is now the vb_cb follower's twin plus an offset from five binary npn
  sinks into a resistor pair, which scale like the drop that sets vb_cb: code 16 sits 12 mV
  above vb_cb at typical (operating point of the final netlist), at about 9.7 mV a code. A switch in a sink's base
  left a set bit's sink on for tens of nanoseconds after enable, while its base discharged
  through a megohm pull-down; the switches now sit in the emitters, scaled with their sinks.
  A set bit's emitter then floated in power-down and was left 0.69 V above its falling base
  at slow; bleeds of about 20 kohm on the two large bits pull those emitters down within 1 ns.
- **Trim gates.** Through its megohm pull-up alone a set bit's gate was still at half of VCC
  32 ns after enable fell and drew a tail of a few microamps; the gates return to VCC through
  a switch.
- **Power-down tail.** The current was read on a tail (R15). pd_n, at vddd level, now turns
  the iref rail off first and the VCC-level pd_v drives every pull-down; the power-down bench
  prints the entry time and reads the current 16.8 ns after enable falls, where every corner
  had settled (entry 10 to 11 ns in the bias generator's own runs).
- **CE idle over corners.** A reference hung from a resistor on the switched rail gave the CE
  pair 0.23 to 4.1 mA of idle over the corners. A PMOS copy of the vb_buf mirror now sets it
  at 150 uA. At that current the reference took 12 ns to charge its gates after enable; a
  pull-up in the first 5 ns of fast charge brings vb_ce within 11 mV by 12 ns at fast.
- **Noise at vb_buf.** Holding the buffer's idle with 35 ohm under Q6 gave the replica 0.35 V of
  degeneration, and vb_buf rose from 14.6 to 29.6 nV/rtHz at fast (20.0 at typical). A noise
  run with each device's share at fast named the iref rail: its reference resistor gave 19.4,
  its npn 9.5 and the mirror's two sinks 8.7 each, all as the rail's fractional noise times
  the replica's drop. Three designs were simulated:
  - A megohm filter on the follower's gate, as on vb_cas and vb_cb, with a tenfold
    fast-charge copy: 10.9 nV/rtHz at fast. Hung on the mirror's gate, the copy's 640 um of
    PMOS held that gate 15 ns from its value, so vb_buf never woke (940 mV low at 20 ns, fast)
    and vb_ce came 103 mV low. With its own master on the fast-charge rail, a fivefold copy
    left the filter 166 mV short and a tenfold one 46 mV short through a 20 um switch; 60 um
    took it to 1 mV at fast (bias-only wake-up runs, drive off). Behind a rail switch the copy
    had no headroom at slow_hot; straight from VCC with short channels it charged the filter
    35 mV high there, since the replica's own mirror is near triode at slow_hot and the short
    copy was not. The switch's charge and the copy's speed moved fast and slow_hot in opposite
    directions, and the whole wake-up bench left the filter 11 to 15 mV off at fast and 20 to
    105 mV off at slow_hot: 0.23 dB of woken 4f0 error at fast, and no settling at slow_hot
    within 20 ns. Left floating while the copy was off, the copy's tap also stopped the
    operating point at slow_hot.
  - The replica's current from a PMOS on the vb_cb filter's gate, which carries a few nV, at
    400 uA through an eighth of that reference's resistor: 11.9 nV/rtHz at fast with the
    follower doubled and the RF decoupling resistor halved. With its switch at the drain, the
    extra gate on the vb_cb filter left that filter 8 mV low after fast charge at fast and the
    woken 4f0 0.137 dB off; in power-down VCC fed the gate's discharge through the channel
    (27 uA 13 ns after enable fell, fast, drive off; 22.5 uA on the power-down bench).
  - The same at 200 uA: 14.2 nV/rtHz at fast, woken 4f0 within 0.03 dB.
  The second design with its switch moved to the supply side is kept: 11.9 nV/rtHz at fast,
  woken 4f0 within 0.036 dB at fast, wake-up settled in 10.2 ns.
- **Power-down tail.** The megohm filters were pulled down by 1 um devices and took about
  30 ns to fall; meanwhile every PMOS whose gate sits on them and whose channel reaches VCC
  drew current, and the row read 4.6 uA at fast, 17 ns after enable fell (1 uA settled).
  4 um pull-downs bring the drive-off tail at that point from 6.3 to 1.9 uA; off, they leak
  0.6 to 0.8 mV into the filters at fast, the same in the always-on reference.
- **Noise at vb_bcas.** Q7's base shot noise into the follower's output impedance set 10 of
  12.7 nV/rtHz at slow_hot; a follower of twice the width and current brought it to 7.9.
- **Headroom of vb_cb.** Raising vb_cb by 0.11 V for the CB pair at slow_hot left its driver
  0.295 V below VCC at fast, under the 0.3 V row; vb_cb came down 16 mV (0.305 V at fast). The
  crossings below then gave 0.277 V for Vtune with bcs resistors and slow transistors at
  -40 C, and 0.294 V at fast and 125 C on 2.7 V, so vb_cb and Vtune came down another
  10 to 16 mV (the reference's resistor from 22.6 to 25 um, its copies with it): 0.316 V at
  fast, 0.285 V for Vtune at that crossing.

## Re-centred doubler chain

The first whole circuit gave -17.5 dBm at slow_hot. Runs of the whole macro at 78.5 GHz with
the emitter currents of the CB pair read through the series balun's secondary halves showed
the cause:

| Corner | Q4 DC | Q5 DC | Q4 2f0 | Q5 2f0 | 4f0 at quad | 4f0 out |
|---|---|---|---|---|---|---|
| typical | 5.17 mA | 3.28 mA | 3.61 mA | 3.36 mA | 69 mV | -4.2 dBm |
| slow_hot | 2.79 mA | 1.38 mA | 1.95 mA | 1.47 mA | 24 mV | -15.8 dBm |

A current-driven CB pair is linear until a device cuts off, so it makes 4f0 only from the
part of the 2f0 cycle in which each emitter current would go negative. Only half of the
primary's 2f0 current reached the secondary, because the secondary's leakage reactance was
comparable with the emitters' resistance. The stack current also halved at slow_hot, because
the CE pair's idle followed the reference's resistor corner and the supply: from an operating
point with ideal bias we found 0.23, 1.28, 0.61 and 4.1 mA of idle at slow, typical, slow_hot
and fast.

These exploration runs drove every bias node from a voltage source through 100 ohm at the
value of the real bias generator at that corner, to turn a run around in 20 s instead of 4
minutes. A run with the real bias generator gave 1 to 2 dB less 4f0 at slow_hot.

- **Attempt 1, step-up balun with a tuned primary.** Primary 220 pH, secondary 55 pH, 35 fF
  from mid to ground. 4f0 at slow_hot and 78.5 GHz rose from -13.6 to -0.4 dBm (ideal bias),
  but mid swung 1.1 V at 2f0 and Q3 saturated at every trough, the buffer's compression
  current put DC power at typical at 66 mW, and 2f0 at the output rose as the overdriven
  buffer mixed 6f0 with 4f0 (2f0 rejection 22 dBc at typical).
- **Attempt 2, de-Q and held idles.** Primary 165 pH with a 325 ohm de-Q, the tuning MIM across
  the primary, CE idle held at 75 uA a unit by a reference from the iref mirror, buffer idle
  held by 35 ohm of degeneration. The plan of this attempt was reviewed (R22 to R29). A 6 pF
  ctr bypass with 10 pH of strap inductance dropped 2f0 rejection to 18.5 dBc at typical, so
  the bypass stays 2 pF with its 8 pH strap resonating near 2f0. With the real bias
  generator, 4f0 was -6.8 dBm at slow_hot and 76 GHz: met, but short of the 2 dB design margin.
- **Attempt 3, re-centred 4f0 networks.** The interstage and output inductors were tuned high:
  both band edges gained when they grew. The choke at quad went from 100 to 106 pH, the
  interstage shunt from 80 to 94 pH and the output shunt from 70 to 90 pH, which gave about
  1.8 dB at 76 GHz and 1 dB at 81 GHz at slow_hot. With the real bias generator and the trim
  near balance, 4f0 came to -4.6 dBm at slow_hot and 76 GHz, +3.4 dBm at typical and
  +3.6 dBm at fast and 81 GHz, at 50.3 mW of DC power at typical.

The trim search found the Q4/Q5 split best balanced with Vtune within about 10 mV of vb_cb,
where the 2f0 rejection peaks sharply (43 dBc at typical against 33 dBc 15 mV away, ideal
bias). Near balance the current ratio stays near 1 at every temperature, so the code chosen
at typical holds at the other corners.

- **A kit resistor as a stand-in for an open circuit.** An exploration deck parked an unused
  de-Q resistor as a 2 mm rppd strip. Its distributed capacitance, tens of picofarads, shorted
  the tuned primary and 4f0 fell to -23 dBm. Unused kit devices are removed, never made
  large.
- **RF MIMs.** The kit's cap_cmim carries no inductance. The buffer's bypasses now use
  cap_rfcmim, whose model carries the plate and feed inductance (R16). The core's three base
  bypasses stay cap_cmim, as drawn: their inductance is not extracted.

## Drawn core

The core is drawn by `layout/stack_core.py` from the kit's own PCells (npn13G2, cmim, ptap1,
via_stack) in 93.6 by 54.4 um. Q1/Q2 stand in two rows of four as a checkerboard, and Q4/Q5
as a cross-coupled quad (AABB over BBAA), both about one centroid and mirror images about
the axis through Q3. Each block's collectors face a ladder in the channel between its rows,
and the base feeds cross over on the axis. The quad arrangement lets e4 and e5 change rows
once, on the axis, which took them from 7.3 to 4.8 fF. The extraction (capacitance only,
`signoff run signoff/stack_core.toml --only drc,lvs,pex`) gives, in fF:

| Net | Former estimate | Extracted | Of which the kit cells' own metal |
|---|---|---|---|
| cas_e | 4 | 10.7 | 6.1 |
| mid | 4 | 2.7 | 2.3 |
| quad | 5 | 5.7 | 2.3 |
| e4 | 3 | 4.8 | 2.6 |
| e5 | 3 | 4.7 | 2.6 |

- **Transformations.** `db.DTrans(x, y)` with integers is read as a rotation and a mirror, so
  every instance landed at the origin and the DRC errors looked like PCell faults. The script
  places with `DTrans(DVector(x, y))`.
- **Pin layers.** Removing the npn PCell's pin layers breaks DRC (nSDB.e), because the kit's
  deck recognises the device by them. They stay.
- **Unit pitch.** npn13G2 outlines must not overlap; below 6.7 um the rows gave CntB, Act.b
  and substrate shorts. The units abut at 6.7 um.
- **Ideal capacitors.** LVS refuses the schematic's wire-load capacitors, so stack_core.sp
  lost them when the core was drawn; the extraction stands in for them.
- **Odd counts.** With an odd number of units a side, the centre column landed on the base
  crossover and shorted vb_cb to vtune. The crossover moves half a pitch for odd counts, and
  2 to 6 units a side and Q3 of Nx=6 to 10 all pass DRC and LVS.
- **Input-side coupling.** Moving the b1 and b2 tracks apart (0.4 to 0.7 um) cut their
  coupling from 3.8 to 2.5 fF and moved 4f0 by 0.4 dB, so the output is sensitive to the
  input side's capacitance.

## Buffer stability and the 2f0 trap

- **The stability bench.** `benches/stability.sp` takes S-parameters of the biased macro from
  1 to 240 GHz, port 1 on quad through a bench DC block and port 2 in place of the 50 ohm
  load, and prints the Edwards-Sinsky mu. A 6 dB resistive pad gave mu = 3.98 against 4 in
  theory. With cap_cmim, which has no inductance, mu stayed above 1 at every corner; with the
  kit's cap_rfcmim at Q7's base (about 13.5 pH) it fell to -0.56 at 117 GHz at typical and
  -0.81 at 124 GHz at fast, and a kick into a passive 15 ohm and 22 fF load grew into an
  oscillation at 94 GHz. A series base resistor alone (5 to 80 ohm) left mu between -0.26
  and 0.18. The fix is a 21 ohm rsil damping the large MIM and a minimum-size RF MIM at the
  base. The least mu sits at 1 GHz, where the networks are nearly lossless and mu tends to
  1/|S22|; the bench also prints the least mu where |S21| exceeds 1.
- **The trap.** The kit's cap_cmim has 1.5 fF/um2 of area capacitance (+-10% at the corners)
  and 40 aF/um of edge capacitance that does not move with the corner. The former 60 fF trap
  was really 61 fF and 55 to 67 fF at the corners, and resonated at 37.1 to 41.0 GHz. The
  new trap has about half the characteristic impedance (110 pH, 130 fF), and a small MIM
  across its inductor makes a pole near 107 GHz that keeps its 4f0 load near the old one.
  `benches/trap.sp` prints its impedance at 38, 39.25 and 40.5 GHz: 3.1 to 6.8 ohm over the
  corners against 5.8 to 12.5 ohm before.
- **gnd in subcircuits.** ngspice treats every node named gnd as ground, a subcircuit pin
  too, so the trap bench drives vcc and b6 with the same AC voltage as quad instead of
  reading the trap's current in series.

## Clock gate and the clocked sequencer in power-down

- **The kit's clock gate in power-down.** The plan gated the 400 MHz clock with the kit's
  integrated clock gate while enable is low. A run of sg13g2_slgcp_1 alone (ngspice, ff MOS,
  125 C, vddd 1.32 V, clock through 50 ohm with 20 ps edges, GATE and SCE low) drew 5.6 uA from
  vddd, because its two clock inverters toggle whatever GATE is. That alone exceeds the 5 uA
  limit. A NAND2 with one input held low drew 3.4 nA in the same run, so the clock is stopped
  at its root by a plain gate.
- **Runts from an AND gate.** The first gate was the kit's AND2 on clk and the clear. Enable
  landing in the clock's high phase then passes a runt that counts as the first synchronizer
  edge: fast charge ended 8.8 to 11.2 ns after enable instead of 10.0 to 12.5 ns. At slow, a
  wake-up run with enable 0.05 ns before a falling edge ended fast charge at 8.9 ns, left the
  vb_cas filter 4.6 mV off at 20 ns and the woken 4f0 1.08 deg off the always-on run, which
  misses the project row of 1 deg. The gate is now the kit's OR2 on clk and the inverted clear,
  which holds the clock high while enable or reset is low, so wake-up starts on a whole rising
  edge. The same run at slow then gave fast charge ending at 10.17 and 12.52 ns, settling at
  11.0 ns and 0.90 deg, as before the gate.
- **Operating point with the gate-level sequencer.** With the synthesised sequencer driving
  bias_en and fast_charge, the power-down deck found no operating point at fast (dynamic and
  true gmin stepping and source stepping failed, NaN in the HBT self-heating). The same deck
  with the sequencer present but not driving the macro solved at once. Setting the flops' state
  alone did not help; setting the sequencer's outputs and the macro's control inputs as well
  (`.ic`, released at the start of the transient) did. The run starts awake and ready, with
  every flop at 1.
- **Clock edges and the time step.** With 20 ps clock edges the power-down run at fast stopped
  at 5.42 ns, the end of a rising clock edge, with the time step collapsing in a core npn that
  was cooling after power-down. `rshunt`, `gmin`, `abstol` and `vntol` did not help; 50 ps
  edges did.
- **Supply current with a clock.** The vddd current carries the clock edges, so its average
  over one input period left the 5 uA band at every clock edge and the entry time read the end
  of the record. vddd is now averaged over two whole clock periods and its settled value over
  the last four.
- **Power-down current.** With the synthesised sequencer clocked at 400 MHz the power-down
  current at fast is 2.46 uA over the last 10 ns of a 30 ns record (1.44 uA from VCC and
  1.02 uA from vddd, mostly the cells' leakage at 125 C), against 1.61 uA from the analog part
  alone. With the record cut to 22 ns for CI time (CPU time, below) it reads 3.08 uA, because
  the VCC tail is still falling in the shorter window (2.05 uA).

## Model, phase noise and flow

- **Bias of the model's fit runs.** The model's drive runs simulate the RF blocks alone, with
  each bias node fed from the whole macro's operating point at that corner. With the nodes held
  by stiff sources the model came out 1.4 dB high at slow_hot against the whole macro, because
  the bias sags under drive. Each node is now fed through the bias blocks' own output
  resistance, measured at 1 kHz on the same netlist, and the agreement at 0 dBm is within
  0.1 to 0.5 dB at every corner (model bench).
- **Envelope at zero drive.** The model's amplitude detector divides by the envelope; without a
  floor under every square root ngspice stopped at the start of the drive. The detector is a
  quadrature envelope (u^2 plus the slope's square over the measured frequency squared), which
  also leaves no 2f0 ripple to turn into spurious harmonics.
- **Unwanted harmonics in the model.** The first model carried odd leakage only through a weak
  mid-to-quad path, and its rejection at rf_out was 6 to 44 dB more optimistic than the
  transistors' at 0 dBm. Each of f0, 2f0, 3f0 and 5f0 now has an output current fitted against
  drive from the same block runs, less what the chain itself puts out; at 0 dBm the model's
  rejection is within 0.1 to 3.1 dB of the whole macro's at typical and slow_hot. These paths
  are fitted at 78.5 GHz only, so over frequency they follow drive alone (model sweeps).
- **Phase sensitivity by a step in one run.** A 2 mV step on vb_ce at 4 ns moved the 4f0 phase
  by -0.77 deg 4 ns later and -0.82 deg 8.5 ns later, because the stack heats or cools after
  the step, and the unstepped phase still drifted about 0.05 deg/ns at 13 ns. The bench now
  runs each node in its own run with a 1 mV offset held from the start, against an unstepped
  run in the same window; a 2 mV offset from the start gave -0.818 deg on vb_ce, the settled
  value of the in-run step. The thermal response belongs in the figure at 1 MHz.
- **Added phase noise.** The estimate is -146.1 dBc/Hz at 1 MHz at typical, against the
  stretch row's -150 dBc/Hz. vb_ce alone gives -146.2 dBc/Hz (8.05 nV/rtHz at a sensitivity of
  -8.6 rad/V); the other five nodes lie at -165 dBc/Hz or below. vb_ce is the class-C base
  bias of the CE pair and sets its conduction angle. Reversing all six offsets
  together moved the phase 5.6% less than the six single-node figures predict, so the sum is
  slightly pessimistic. The row gates nothing and is left as measured.
- **Flow report hang.** The clock tree builder added a dummy load whose output is unconnected,
  and the flow's final clock picture then never finished (GUI-0111). The tree is built with the
  stock arguments and `-dont_use_dummy_load`.
- **Core snapped below 100 um.** The floorplan snapped the core's lower edge up to whole rows and
  left it 98.28 um tall, which the power ring refuses. Die and core edges now sit on the site,
  track and row grids.

## Crossings

Outside CI, the operating-point and harmonics benches (78.5 GHz) and the noise and power-down
benches ran once at the crossings that the specification's ranges allow, on the schematic
netlists with the kit's model sections swapped in the decks that signoff wrote at typical
(a script outside the project; the runs are not repeated by CI). The slow corner is already
slow and cold.

| Crossing | 4f0 | Worst rejection | DC power | Least bias headroom | Least Q1/Q2 VCE |
|---|---|---|---|---|---|
| ff, bcs passives, 125 C, 2.7 V | 3.06 dBm | 33.2 dBc (2f0) | 46.9 mW | 0.302 V | 0.76 V |
| tt, wcs passives, 27 C, 2.85 V | 4.46 dBm | 43.0 dBc (2f0) | 55.4 mW | 0.350 V | 0.73 V |
| ff, wcs passives, 125 C, 3.0 V | 4.94 dBm | 40.7 dBc (2f0) | 59.6 mW | 0.375 V | 0.84 V |
| ss, bcs passives, -40 C, 2.7 V | 1.36 dBm | 37.0 dBc (2f0) | 44.2 mW | 0.285 V | 0.68 V |
| ss, bcs passives, 125 C, 2.7 V | -3.74 dBm | 34.4 dBc (2f0) | 33.5 mW | 0.307 V | 0.74 V |

The harmonics figures come from the netlist before the last change of vb_cb (see the
bias generator's notes); the headroom and VCE columns come after it. Every row of the
specification holds at every crossing. The project's headroom row (0.3 V) misses at ss with
bcs passives and -40 C, where Vtune sits 15 mV above vb_cb and 0.285 V below VCC; it is on the
pending list. Three changes were simulated at that crossing with the operating-point bench
(the deck of the slow corner with the passives swapped to bcs): the vb_cb and Vtune follower
feeds at 25 um, the quarter density of the reference (Vtune 0.294 V below VCC, vb_cb 0.317 V);
a 6% larger vb_cb reference drop with its copy (0.290 V, 0.310 V); and trim code 15 in place of
16 (0.291 V, 0.300 V). None reaches 0.3 V alone. The first two together would add about 15 mV
and land near 0.300 V; each moves vb_cb, Vtune and the Q4/Q5 split at every corner, so neither
was taken without running the whole bias chain, the trim search and the harmonic rows again. The noise at 1 MHz stayed at or under 11.5 nV/rtHz at every crossing. The
power-down bench ran at the three hot crossings, where the leakage is largest: 1.3 to 1.6 uA
from every supply, entry within 9.5 to 10.0 ns, and no base-emitter junction below -0.25 V.

## CPU time

The clean-clone CI run of this design on commit cf06f00 (`.ci/run` on 8 cores, 22 December
2026) took 46.7 min of wall time and 257 min of CPU, against the aim of about 30 min.
The run before it, on commit de5c986 with a 30 ns power-down record, took 52.8 min and
268 min of CPU, where the previous design's CI run had taken 28.5 min and 193 min. The power-down
runs set the wall time. With the synthesised sequencer in them (322 PSP devices clocked at
400 MHz) a power-down corner took 20 to 26 min beside the other jobs, against about 10 min
before, and signoff starts the corners of the project's power-down rows only once the
specification's rows have started their runs. The record is now 22 ns, with the settled
current read over the last 100 input periods (VCC) and two clock periods (vddd), and those rows
come first among the project's rows. The new benches cost: the model bench 3.2 to 4 CPU-min a
corner (its 8 ns whole-macro reference 2.7 of them) and the same again for its planted fault,
the phase-noise bench 9.6 CPU-min at typical (nine runs side by side), the flow 40 to 95 s,
and the sequencer's Icarus bench a few seconds. `make model-sweeps` took 13.7 min (30 CPU-min,
four processes).
The aim of about 30 min was missed by about 17 min. The power-down corners, not the total CPU,
set it: 257 CPU-min would fill 8 cores in about 32 min.

### The power-down bench in two runs

- **Where the time went.** The fast corner's single run, stopped after its first 4 ns (ngspice
  `rusage`, idle machine), took 234 s for 17,800 accepted time points, 180 s of it in device
  evaluation. The same 4 ns with the sequencer's outputs held by sources in place of its cells
  took 73 s for the same time points: the 19.6 GHz drive sets the step (about 0.23 ps), not the
  clock, and a maximum step four times longer left both the count and the time within 6%. Each
  time point cost three times as much with the 322 PSP devices of the cells in the matrix.
- **The split.** The sequencer meets the macro only at the inputs of its three output buffers,
  and both sit on ideal supplies. The bench (`benches/powerdown.py`) now runs the sequencer
  alone first, clock running and the buffers' inputs as its load, and then the macro with the
  drive on and its buffers fed with a PWL copy of the sequencer's outputs; every supply's
  current is the sum of the two runs. The macro's operating point now solves without `.ic`,
  since the buffers' inputs are defined from the start.
- **Breakpoints.** The first PWL copy followed the outputs within 0.2 mV, which kept the
  clock's feed-through (up to 6 mV on bias_en_q) as breakpoints 5 to 40 ps apart. At fast the
  macro's time step collapsed at one of them, 6.683 ns, in a core npn (time step 3e-25 s).
  Within 2 mV, far below any threshold of the buffers, the copy keeps the edges and a few
  feed-through steps before the clock is gated (20 to 40 points an output), and the run passes.
- **Result at fast.** 3.0848 uA from every supply (2.053 uA VCC, 0.780 uA the sequencer's
  vddd, 0.252 uA the macro's vddd), against 3.0837 uA from the single run on the same record;
  entry 9.02 ns; the same base-emitter minima to four digits. The run took 5.5 min on an idle
  machine (the sequencer's part 1.1 min, the macro's 4.4 min), against about 20 min. The
  sequencer's part now takes 2 ps steps: its settled current read 0.7785 uA, against 0.7801 uA
  with 1 ps steps, in 42 s.
- **CI.** The clean-clone CI run on commit 29b3d94 with the split bench (23 December 2026,
  `.ci/run` on 8 cores) took 31.1 min: the specification's and project's rows 25.3 min, the
  planted faults 3.5 min, then the drawn core's configuration 2.3 min. The project's power-down
  corners started at 17.7 min and ended last, at 25.3 min, with five cores idle from 21.7 min.
  `make check` now starts both configurations at once, so the drawn core's 2.3 min no longer
  follow the macro's run. Its first form named each configuration's target in `.PHONY` and
  gave them one pattern rule; make searches no implicit rule for a phony target, so a clean-clone
  CI run printed "Nothing to be done", ran no sign-off and exited 0. Each target now has a static
  pattern rule, and `make check` stops when `signoff/` holds no configuration. The next run
  (commit 068da0b, 28.3 min) failed on the flow bench: the stock flow's make inherited
  `MAKEFLAGS` from `make check -j 2 --output-sync` through signoff and stopped with no rule for
  2_1_floorplan.sdc. The flow bench now runs the stock flow without the calling make's flags.
  The clean-clone CI run on commit bfe14bf (23 December 2026) then exited 0 in 29.1 min:
  `signoff/stack_core.toml` SIGNOFF PASS, `signoff/korwa.toml` SIGNOFF OPEN with
  filter_charge_error its one failure, the macro's rows done at 25.8 min and its planted faults
  at 29.0 min. Power-down reads 3.0832 uA at fast. Two later clean-clone runs of the same
  benches exited 0 in 30.9 min (3125c8f, docs only) and 36.8 min (d1c59df, the trim search and
  make sim on the shared ngspice run); in the last every bench ran slower alike (a wake-up corner
  20 min against 15, the fast power-down corner 15 min against 12), so the wall time on this
  machine varies by about a quarter from run to run.

## The sequencer waits for the reference

The sequencer now holds its release until iref_ok, the bias generator's reference-present flag,
is up, so that fast charge cannot end and ready cannot rise while the reference is late or
absent. This is the fix of the late-reference case of the design review, where iref 30 ns late
at fast left the filter nodes 0.39 to 0.51 V off while ready was already high.

- **Logic.** One flop (iref_seen) samples iref_ok on every gated edge from the second on, which
  is the edge that releases the synchroniser, and keeps it once seen. The counter's release is
  sync[1] & iref_seen. A flag that is up before that edge, which holds for every flag up within
  a clock period of enable, keeps the timing of the datasheet's wake-up table: release 2.5 to
  5.0 ns, end of fast charge 10.0 to 12.5 ns and ready 20.0 to 22.5 ns after enable. A later
  flag moves the release to the first edge after it, so fast charge ends 7.5 to 10.0 ns and
  ready rises 17.5 to 20.0 ns after the flag. The flop is enabled by sync[0], so on the first
  edge, which can come just after the clear is lifted, its D equals its cleared state. A second
  flop on the flag would delay by one period every wake-up whose flag is not up by the first
  edge, which can come just after enable, and put ready past 22.5 ns, so there is one.
- **Resolution time.** In the routed block at the slow library corner (1.08 V, 125 C) the worst
  path from iref_seen (to ready) has 1.215 ns of setup slack after the flop's 0.31 ns clock to
  output, so an unresolved flop has about 1.5 ns before the counter samples it. We measured the
  kit's sg13g2_dfrbpq_1 in ngspice with a one-off deck outside the project, not repeated by CI
  (mos_ss, 1.08 V, Q loaded by an a21o and a nand3b input, the D edge bisected against the clock
  edge to 2e-17 s, reltol 1e-4). At 125 C its clock to output grew by 180 to 250 ps for each
  decade that D came closer to the balance point, a time constant of 80 to 110 ps, and reached
  1.5 ns 1e-16 s from it. At -40 C the time constant scattered between 68 and 201 ps and 1.5 ns
  was reached about 7e-15 s from the balance point. The last decades lie near the bisection's
  and the simulator's precision, so these are rough figures. With the flag's phase spread evenly
  over the 2.5 ns period and the same 1.5 ns, the flop is still unresolved at the next edge in
  about one wake-up in 1e7 at 125 C and one in 2e5 at -40 C. That case is harmless. While the
  count is 0, count[0] is the only flop whose next state depends on iref_seen (in the
  synthesised netlist every other next-state gate has a controlling input from a bit of the
  count at 0), so the first count comes on one of the two edges that a resolved flop would give.
  iref_seen itself is then held at 1 by the flag. A count[0] that in turn did not resolve would
  need a second such event in a row. The RTL's first comment on this flop took a 30 ps constant
  and a whole period to resolve, and it now gives this argument instead of a probability.
- **Fast charge after a late flag.** The bias generator passes fast charge on only while its
  flag is up, so the charge that counts starts at the flag. The sequencer gives at least 7.5 ns
  of it (flag just before the edge that samples it), for a flag that rises between the first
  and second edge after enable as for every later one, against at least 10.0 ns from enable.
  Whether the filters charge in 7.5 ns has not been simulated here. The wake-up runs with a late
  reference will show it. Should they need more, a flag seen after the second edge can be given
  one more edge before the count without changing the on-time timing. The bench's stand-in
  takes the 7.5 ns as its minimum.
- **Bench.** The self-checking bench drives iref_ok as the bias generator does: it rises at the
  episode's delay after enable, or 0 to 2.4 ns after bias_en when the reference is already
  there (after a reset), and falls 0 to 1.5 ns after bias_en, so a shorter power-down leaves it
  up. It never changes on a rising clock edge, which would be a race in zero-delay RTL. The
  bench's edge model takes the release edge as the first edge from the second on with the flag
  up, and check 2 holds the release and the end of fast charge to it. Check 7 holds ready to
  22.5 ns after enable or 20.0 ns after a later flag. A new check 8 requires bias_en and
  fast_charge high, ready low and no release after every clock edge before the flag is seen.
  The stand-in settles 11.01 ns after the later of bias_en and the flag, once fast charge has
  lasted 10.0 ns in all and 7.5 ns with the flag up. The episodes (seed 1222, 2400 episodes):

| iref_ok after enable | Episodes |
|---|---|
| at once | 247 |
| 1 ps to 2.4 ns | 840 |
| 15, 30 or 100 ns (each up to 2.5 ns later), or 2.5 to 40 ns | 618 |
| 1, 2 or 10 ps before or after a clock edge 2.5 to 40 ns on | 347 |
| never, enable up for as long as 120 ns | 348 |

  Enable fell 416 times and reset came 210 times while the sequencer waited for the flag, 613
  releases came on a late flag (202 of them with a ready check), and 134 flags landed just
  before an edge and 153 just after one. The reset test gives iref_ok 0, 1 and x in reset, and
  in the wake-up one copy gets it with enable, one three periods later and one never.
- **Bench results.** `signoff sim signoff/korwa.toml sequencer`: failures 0, unknown_outputs 0,
  1.8 s of CPU. On copies of the RTL, the flag ignored (released = sync[1]) gave 18909 failures,
  the flag used unsampled (released = sync[1] & iref_ok) 983, and a flag flop one edge later
  (enabled by sync[1]) 1070. The planted fault sequencer_count_before_release still applies
  (`patch -p1 --dry-run`, hunk moved to the new lines) and gave 18094 failures on a patched copy.
- **Flow.** `signoff sim signoff/korwa.toml flow`: 0 violations after detailed routing, setup
  slack 0.927 ns at slow and 1.543 ns at fast, hold slack 0.294 ns at slow and 0.123 ns at fast
  (the README gives 1.012 to 1.588 ns of setup and 0.124 to 0.292 ns of hold slack for the
  previous RTL). iref_ok is bounded like enable and rst_n by one
  period, with no hold check, and its path to iref_seen has 2.054 ns of slack at slow. The
  worst setup path is still enable to fast_charge, now through one placement buffer on the
  clear, which drives one more flop. The flow took 74 s (3.5 CPU-min, 116 s and 5.2 CPU-min in
  a first run beside other jobs).
- **Power-down.** `signoff sim signoff/korwa.toml powerdown --corner fast` ran the sequencer's
  part with iref_ok held up, and its macro part stopped, because the korwa subcircuit now has
  the iref_ok port that `benches/powerdown.sp` does not give yet. Read from the sequencer's
  record as the bench reads it (last two clock periods), the sequencer's vddd current is
  0.8686 uA at fast, against 0.7785 uA for the previous netlist and deck run with the same
  header and steps. With iref_ok falling 1 ns after enable it is 0.8637 uA. The 0.09 uA is the
  leakage of the added flop and gate at 125 C. With the last macro figures (2.053 uA from VCC,
  0.252 uA from the macro's vddd) the total would be about 3.17 uA against 5 uA, which the
  macro's own run has to confirm. The call took 50 s of CPU, nearly all of it the sequencer's
  part.

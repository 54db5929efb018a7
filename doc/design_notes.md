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

Outside CI, the operating-point and harmonics benches (78.5 GHz) ran at the crossings that the
specification's ranges allow, on the decks that signoff wrote at typical with the kit's model
sections, temperature and supplies swapped (a script outside the project; the runs are not
repeated by CI). The HBT sections follow the MOS ones; with the HBT sections following the
passives instead, the headroom figures moved by at most 0.7 mV. The slow corner is already slow
and cold. The figures are from the generator of the section Power-down with charge on the iref
pin, at code 15, with the drawn core extracted, before the helper's collector decoupling, which
moves no operating point.

| Crossing | 4f0 | Worst rejection | DC power | Least bias headroom | Least Q1/Q2 VCE |
|---|---|---|---|---|---|
| ff, bcs passives, 125 C, 2.7 V | 3.59 dBm | 32.3 dBc (2f0) | 47.6 mW | 0.301 V | 0.76 V |
| tt, wcs passives, 27 C, 2.85 V | 4.90 dBm | 52.9 dBc (5f0) | 56.4 mW | 0.355 V | 0.72 V |
| ff, wcs passives, 125 C, 3.0 V | 5.26 dBm | 42.2 dBc (2f0) | 59.8 mW | 0.369 V | 0.86 V |
| ss, bcs passives, -40 C, 2.7 V | 1.95 dBm | 41.4 dBc (2f0) | 45.0 mW | 0.292 V | 0.68 V |
| ss, bcs passives, 125 C, 2.7 V | -2.99 dBm | 33.6 dBc (2f0) | 33.4 mW | 0.306 V | 0.74 V |

Every row of the specification holds at every crossing. The project's headroom row (0.3 V)
misses at ss with bcs passives and -40 C, where Vtune sits 0.292 V below VCC and vb_cb 0.301 V;
it is on the pending list. On an earlier bias, with Vtune 0.285 V below VCC there, three changes
were simulated at that crossing with the operating-point bench: the vb_cb and Vtune follower
feeds at 25 um, the quarter density of the reference (Vtune 0.294 V below VCC, vb_cb 0.317 V);
a 6% larger vb_cb reference drop with its copy (0.290 V, 0.310 V); and trim code 15 in place of
16 (0.291 V, 0.300 V). None reached 0.3 V alone. The noise and power-down benches were run at
the crossings on an earlier generator (1 MHz noise at or under 11.5 nV/rtHz; power-down at the
three hot crossings 1.3 to 1.6 uA, entry within 9.5 to 10.0 ns, no base-emitter junction below
-0.25 V) and not again on this one.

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

## Current density in the drawn core

Every DC path of the drawn core runs on wide straps of the upper metals with via arrays, sized
for its worst DC current at 125 C against half the kit's limits: 0.5 mA/um on Metal1, 1 mA/um on
Metal2 to Metal5, 7.5 mA/um on TopMetal1, 0.2 mA a via on Via1 to Via4 and 0.7 mA on TopVia1.
The worst case is fast (3.0 V, 125 C), where the stack carries 7.47 mA: 3.63 mA through Q4 and
e4, 3.84 mA through Q5 and e5, and 0.91 to 0.96 mA through each Nx=1 unit. The straps, and the
worst ratio of current to the halved limit on each net at fast:

| Net | Current at fast | Straps | Vias | Worst at fast |
|---|---|---|---|---|
| quad, cas_e (collectors) | 0.93 mA a unit | Metal1 pad 2.3 um wide on each bar, Metal2 2.3 um across the channel, a Metal2-5 tower 1.85 by 2.4 um at each column, TopMetal1 2.1 um along the channel | 8 or 10 Via1 a unit, 20 of each of Via2-4 and 4 TopVia1 a column | 0.67 (a column's TopVia1) |
| cas_e (to Q3) | 7.47 mA | two TopMetal1 feeds 2 um wide, Metal2 on Q3's emitter bar (14.8 um), Metal3-5 and TopMetal1 1.64 um from it over the base side | 70 Via2, 140 each of Via3-4, 17 TopVia1 | within the net's 0.67 |
| mid | 7.47 mA | Metal1 and Metal2 along Q3's collector bar, a Metal2-5 tower 14.8 by 1.1 um, TopMetal1 1.64 um | 70 each of Via1-4, 17 TopVia1 | 0.65 (TopVia1) |
| gnd | 0.93 mA a unit, 7.49 mA in all | Metal2 1.55 um along each CE row, Metal2-5 between the inner units, TopMetal1 2.1 by 8 um over each row and a 2.1 um spine on the axis | 142 each of Via2-4, 18 TopVia1 a row | 0.68 (Metal2, where the outer units' current joins the stack) |
| e4, e5 | 3.63, 3.84 mA | Metal2-5 over each emitter, Metal4-5 (outer) and Metal3-5 (inner) along each pair, a Metal3-5 link 1.85 um wide between the rows, TopMetal1 crossings 2.1 um (e4) and 1.64 um (e5) | 12 Via2 a unit, 12 (e4) and 8 (e5) TopVia1 | 0.86, 0.87 (Metal5 of the links) |

The bases (b1, b2, vb_cb, vtune) carry under 10 uA and stay on their former tracks (ratio under
0.01), and vb_cas reads 0.09. The Via1 lattice puts 10 cuts on each inner column's pads and 8 on
the outer ones. Each of Q1, Q2, Q4 and Q5 has two units of each, so the two sides see the same
collector resistance.

### The em bench

`benches/em.py` (bench `em`, row `em_ratio`, at most 1 at fast and slow_hot) reads the GDS with
klayout.db. Each net is found by its port label, each npn13G2 terminal by the PCell's pin shapes,
and the devices on each net must match the schematic. The wiring of each net becomes a mesh of
0.1 um tiles on every metal, with the sheet and via resistances of the kit's typical ITF file
(`tools/em_mesh.py`). Widths and via counts are therefore taken from the drawn shapes, never from
the layout script's constants. The currents come from a 5 ns driven run of the harmonics deck at
78.5 GHz on the extracted core, with a 0 V source in series with every collector and emitter,
averaged over the last 16 input periods (the stack current then changes by 0.12% from the window
before at fast). The net's port (the metal within 2 um of its label) is held at 0 V. The bench
prints `em_ratio` once for each net, the worst layer of each net, the via counts, the spread of
potential among parallel units (`em_dv_NET_mv`) and the net and place of the worst ratio.

| Corner | Stack current | em_ratio | Worst place | CPU time |
|---|---|---|---|---|
| fast | 7.47 mA | 0.866 | e5, Metal5 of its link at (2.2, 20.4) um | 93 s (89 s ngspice, 2.4 s mesh) |
| slow_hot | 4.79 mA | 0.567 | e5, Metal5 at the same place | 74 s |

Both from `signoff sim signoff/korwa.toml em --corner CORNER` on commit 9e0c004. The planted
fault `em_narrow_quad` (the quad strap drawn as one Metal2 track 0.4 um wide) reads 8.81 at fast
on quad's Metal2, from the same command on a patched copy. The unit tests (`tests/test_em.py`)
check a strap, a narrow line, a via array and a single via against figures worked by hand.

The former core, meshed with the same fast currents (a script outside the project), read 18.7 on
quad's Metal1 ladder, 12.9 on cas_e's Metal1, 9.1 and 9.6 on the e4 and e5 Metal3 chains and 4.9
on gnd's Metal5. Its emitter potentials spread by 44 mV (e4), 46 mV (e5) and 61 mV (gnd) among
the units. The strapped core spreads by 1.39 mV (e4), 1.03 mV (e5) and 0.35 mV (gnd) at fast.
The e4 and e5 spread is left because each side's upper pair reaches its port through the link,
up to about 4% of a unit's current at 125 C. gnd's spread is between the inner and outer units,
which each of Q1 and Q2 has alike.

### Harmonics on the strapped core

Every row of the harmonics bench was run on commit 9e0c004 at the four corners
(`signoff sim signoff/korwa.toml harmonics --corner CORNER`, 10 mismatch samples at 78.5 GHz in
each):

| Corner | 4f0 at 76, 78.5, 81 GHz | Worst rejection | Worst under mismatch | Least driven VCE (Q3 to Q7) | CPU time |
|---|---|---|---|---|---|
| typical | 4.27, 5.23, 5.72 dBm | 39.1 dBc (2f0, 81 GHz) | 32.9 dBc | 0.293 V (Q3, 81 GHz), missed | 35 min |
| slow_hot | -2.55, -2.59, -3.32 dBm | 35.5 dBc (2f0, 81 GHz) | 31.2 dBc | 0.562 V | 23 min |
| fast | 3.76, 4.95, 6.01 dBm | 32.0 dBc (2f0, 76 GHz) | 29.9 dBc | 0.267 V (Q4, 81 GHz), missed | 34 min |
| slow | 1.09, 1.44, 1.44 dBm | 24.9 dBc (2f0, 81 GHz) | 24.2 dBc | 0.404 V | 29 min |

pout, rejection and rejection_mismatch hold at every corner, and so do the other rows of the
bench except driven_vce_least. The drawn core's own configuration (`signoff run
signoff/stack_core.toml`, 2.8 min, 9.5 CPU-min) passes on the same commit: no DRC violation,
LVS matched (20 devices, 10 ports), the planted core_base_strap caught by LVS, and core_pout
5.23, 1.44, -2.59 and 4.95 dBm at typical, slow, slow_hot and fast.

The straps add capacitance on every net that they widen (extraction, capacitance only, each
net's total to all others):

| Net | Former core | Strapped core (9e0c004) |
|---|---|---|
| cas_e | 10.7 fF | 23.9 fF |
| mid | 2.7 fF | 13.8 fF |
| quad | 5.7 fF | 16.6 fF |
| e4 | 4.8 fF | 15.9 fF |
| e5 | 4.7 fF | 17.4 fF |

- **Least driven VCE.** With the first strapped drawing (commit 54051e6) the row
  driven_vce_least (at least 0.3 V) failed at typical, where Q3 reached 0.284 V at 81 GHz and
  0.297 V at 78.5 GHz, and at fast, where Q4 reached 0.264 V at 81 GHz. The straps raised the
  extracted couplings across Q3 (cas_e to mid, 1.2 to 7.1 fF) and across Q4 and Q5 (e4 and e5
  to quad, 0.7 to 5.7 and 5.1 fF, and e4 to e5, 0.7 to 5.6 fF). We found the cause with the
  typical deck at 81 GHz that signoff wrote, with the core's extracted netlist swapped (runs
  outside CI). The former core gave 0.315 V on Q3 and 0.470 V on Q4, and the strapped core 0.284
  and 0.364 V. Setting only cas_e to mid back to 1.2 fF gave Q3 0.305 V. Setting every coupling
  of e4, e5 and quad back gave Q4 0.423 V and Q3 0.289 V.
- **Attempt, stepped Q3 straps.** cas_e's Metal3-5 and TopMetal1 over Q3 were moved down over
  its base side and mid's tower up by 0.5 um (commit 9e0c004). cas_e to mid fell to 6.1 fF, Q3
  rose to 0.293 V and Q4 to 0.381 V at typical and 81 GHz, and Q4 reached 0.267 V at fast.
  Extraction of mid cut down to its Metal1 and Metal2 along the collector bar still gave 4.3 fF
  to cas_e. That metal must stay, because the bar's 7.47 mA on 14.8 um of Metal1 alone would be
  0.505 mA/um, over the halved limit.
- **Bias check.** With vb_cas 20 mV lower at the core (an ideal source in series, typical,
  81 GHz, first drawing), Q3 reached 0.300 V and the least VCE of Q1 and Q2 fell from 0.566 to
  0.554 V.
- **Fast.** The fast deck at 81 GHz, with the core swapped the same way, gave Q4 0.267 V on the
  stepped drawing (as signoff's run), 0.367 V with every coupling of e4, e5 and quad set back
  to the former core's, and 0.443 V on the former core. Keeping the e4 and e5 links on Metal5
  alone would cut e4 to e5 from 5.6 to 3.1 fF and each to quad by about 1.3 fF (extraction
  only), but a link then carries 3.8 mA on 1.85 um of Metal5, twice the halved limit.

The row stays missed at typical (Q3, 81 GHz) and at fast (Q4 and Q5, 81 GHz). Closing it needs
either a CB block whose e4 and e5 paths leave the quad channel (the links now run between the
inner collector columns and under the quad strap), or a bias change that gives Q3 and the CB
pair more VCE, which moves every harmonic row and the trim. Neither was made here.

- **SciPy.** The em bench's mesh solve needs SciPy, which a fresh machine's python3 did not
  have. It is in requirements.txt, and `pip install -r requirements.txt` brought it.

### Joined e4 and e5, and Q3's cas_e tower

The second and third attempts at driven_vce_least redrew the CB block and Q3. Each was checked
with signoff's 81 GHz harmonics decks (typical and fast) with only the core's extracted netlist
swapped, run outside CI (about 3 CPU-min a run).

- **CB block in halves.** Q4 now takes the left half of both CB rows and Q5 the right half, so
  Q5 is still Q4 mirrored about Q3's axis, and neither emitter net has to change rows. e4 and e5
  run on Metal3-5 along each row's pair and out past the block's end, where a TopMetal1 join
  2.4 um wide (12.8 to 15.2 um from the axis) ties the two rows and carries the port label.
  Nothing of e4 or e5 runs in the channel or under the quad strap. The cross-coupled quad is
  given up, so a linear gradient across the block now reaches Q4 and Q5 unequally and must be
  trimmed out by vtune like any other mismatch.
- **cas_e below Q3's base bar.** The emitter bar's Metal2 continues down past the base bar,
  and cas_e's Metal2-5 tower (70 each of Via2-4), 17 TopVia1 and TopMetal1 stand below it.
  Nothing of cas_e above Metal2 comes within 2.3 um of mid.
- **mid's Metal2 at the top of the collector bar.** Q3 moved down by 0.15 um, so the lower row
  of the cell's Via1 lattice sits at the top of Q3's collector bar, and mid's Metal2 starts
  0.2 um further from the emitter bar (70 Via1 still, in two rows).

The first cut of the joins read em_ratio 1.04 at fast (e5's Metal5 just before the TopVia1s,
where each row's pair of units meets its join). The pad under each join's TopVia1s was made
2.35 um tall, with six TopVia1, which gave 0.813. The strap table above still gives the stepped
drawing's e4, e5 and cas_e straps at Q3. In the joined drawing e4 and e5 read 0.81 at fast, on
Metal5 where the lower row's outer unit meets the join's pad. cas_e at Q3 has 70 each of Via2
to Via4 and 17 TopVia1, and mid 70 each of Via1 to Via4 and 17 TopVia1.

Extracted couplings (fF) and the least driven VCE at 81 GHz from the swapped decks:

| Drawing | cas_e-mid | e4-e5 | e4-quad, e5-quad | mid to vb_cb, vtune, e5 | Q3 at typical | Q4, Q5 at fast | em_ratio at fast |
|---|---|---|---|---|---|---|---|
| former core | 1.23 | 0.66 | 0.74, 0.74 | 0.07, 0.08, 0.00 | 0.315 V | 0.443, 0.427 V | |
| stepped Q3 straps (9e0c004) | 6.14 | 5.60 | 5.68, 5.13 | 1.79, 1.87, 1.18 | 0.293 V | 0.267, 0.275 V | 0.866 |
| halves and cas_e tower (6f9ffdd) | 5.46 | 0.13 | 2.95, 2.95 | 0.26, 0.26, 0.14 | 0.286 V | 0.343, 0.340 V | 0.813 |
| and Q3 moved down (71a1ffc) | 4.48 | 0.13 | 2.95, 2.95 | 0.25, 0.25, 0.14 | 0.289 V | 0.349, 0.346 V | 0.813 |

The halves cleared the fast corner, but Q3 at typical fell. We found why on the same typical
deck, with single couplings of the 6f9ffdd extraction changed (Q3's least VCE, from 0.286 V):

| Change | Q3 at typical |
|---|---|
| cas_e-mid 5.46 to 1.2 fF | 0.303 V |
| mid to vb_cb, vtune and e5 back to 1.79, 1.87 and 1.18 fF | 0.296 V |
| mid to vb_cb and vtune alone | 0.291 V |
| e5-mid alone | 0.288 V |
| gnd-mid 3.52 to 7.1 fF | 0.292 V |
| cas_e-vb_cas 1.34 fF and gnd-mid 2.43 fF | 0.285 V |
| cas_e-gnd 15.2 to 7.4 fF | 0.286 V |

Mid's capacitance to ground (vb_cb and vtune are held by their bypass MIMs) raises Q3's least
VCE by about 1.7 mV a femtofarad. The stepped drawing had about 4.8 fF of it. By the geometry
it came from the CB block's far base tracks on Metal2, which reached under the edge of mid's
TopMetal1 and are not drawn in halves (not checked by extraction). The
cas_e-mid coupling lowers it by about 4 mV a femtofarad. Even at the former core's 1.2 fF the
halves would reach only 0.303 V, so the rest of the loss is in the other couplings of the
strapped core.

Extraction alone showed where the remaining cas_e-mid coupling sits. With mid's Metal2 band
left out of the 71a1ffc drawing (mid then splits), the collector bar with its Metal1 pad and
Via1 read 2.60 fF to cas_e and the tower with its TopMetal1 1.78 fF. Moving the band's lower
edge by 0.05 um saved 0.38 fF, but moving the tower 0.5 um further up saved only 0.17 fF.

The row stays missed at typical, 0.289 V on Q3 at 81 GHz by the swapped deck, with the three
recorded attempts used. What is left to try is a mid-to-ground capacitance made on purpose
(about 6 fF by the slope above), which moves every harmonic row and the trim.

### Checks on the joined drawing

On commit b933594 (layout as 71a1ffc):

| Check | Result | CPU time |
|---|---|---|
| `signoff run signoff/stack_core.toml` | DRC clean, LVS matched (20 devices, 10 ports), core_base_strap caught, core_pout 4.85, 1.26, -2.33 and 4.42 dBm at typical, slow, slow_hot and fast | 8.4 min (2.4 min wall) |
| `signoff sim signoff/korwa.toml em --corner fast` | em_ratio 0.813, worst e5's Metal5 at (10.88, 22.42) um | 86 s |
| the same on a copy with em_narrow_quad applied | em_ratio 8.98 on quad's Metal2 | 84 s |
| `signoff sim signoff/korwa.toml em --corner slow_hot` | em_ratio 0.534, at the same place | 70 s |
| `python3 -m pytest -q tests` | 53 passed | 3 s |

Harmonics on the joined drawing (`signoff sim signoff/korwa.toml harmonics --corner CORNER`):

| Corner | 4f0 at 76, 78.5, 81 GHz | Worst rejection | Worst under mismatch | DC power | Least driven VCE (Q3 to Q7) | CPU time |
|---|---|---|---|---|---|---|
| typical | 3.74, 4.85, 5.61 dBm | 40.3 dBc (2f0, 81 GHz) | 31.7 dBc | 55.8 mW | 0.289 V (Q3, 81 GHz), missed | 31 min |
| fast | 3.24, 4.42, 5.54 dBm | 31.5 dBc (2f0, 76 GHz) | 30.9 dBc | 56.6 mW | 0.346 V (Q5, 81 GHz) | 28 min |
| slow_hot | -2.81, -2.33, -2.54 dBm | 38.1 dBc (2f0, 76 GHz) | 31.1 dBc | 33.1 mW | 0.550 V | 21 min |
| slow | 0.69, 1.26, 1.56 dBm | 26.7 dBc (2f0, 81 GHz) | 25.1 dBc | 43.8 mW | 0.404 V | 26 min |

Every other row of the bench holds at the four corners. Against the stepped drawing, 4f0 fell by
about 0.5 dB at 76 GHz at both corners, and by 0.4 dB (typical) and 0.5 dB (fast) at 78.5 GHz.

## Supply order, a late reference and a stopped clock

These three guards were designed and simulated on the bias blocks, but they are not in the
macro yet, because with them the whole macro's biased operating point did not solve at every
corner. The work stands in the project's history as two lines of commits, the circuits and
analog benches and the sequencer's logic, which merge fc4e813 joins to main while taking none
of their changes (its second and third parents), and the rows R41 to R43 of the pending list
say what is open.

- **Supply order.** A VCC-domain sense of vddd in pd_switch gated the level shifters' buffers
  and lifted pd_n, so VCC without vddd held power-down. The sense was a ratioed copy of one
  latch side that held itself through its own output. With it the supply-order bench read
  0.29, 0.50 and 1.03 uA from every supply at slow, slow_hot and fast while vddd was absent
  (limit 5 uA). The dc bench then failed its operating point at slow_hot, and with fast charge
  held on at typical. The sense sits near its own fold at 1.08 V of vddd by design, and the
  solver's gmin path crosses it. Simulator options, node sets and supply ramps did not help.
- **Late reference.** A 50 uA sense unit with an NMOS cascode on the mirror rail raised a flag,
  `iref_ok`, 1.7 to 2.0 ns after iref at every corner (bias blocks alone), through a thick-oxide
  inverter on vddd to the sequencer. The sequencer's RTL held its count until the flag was
  seen, with the timing unchanged for a flag within one clock period of enable. Its
  self-checking bench (flag on time, 15, 30 and 100 ns late, next to a clock edge and never),
  the reset test and the OpenROAD flow passed (setup slack 0.927 ns, hold 0.123 ns). With the
  reference 15 to 100 ns late, ready followed iref by 20.1 ns and fast charge ended 10.1 ns
  after it at every corner, as with iref on time. The filter error at ready was the same as
  with iref on time, 3.1 to 4.9 mV at typical, slow_hot and fast, so the late-reference row
  (ready no earlier than every megohm filter within 3 mV) missed where filter_charge_error
  misses, and met at slow.
- **Stopped clock.** A timer (a 9.5 by 9.5 um MIM discharged by a sink unit once fast charge
  is asked for with the flag up, then a Schmitt stage) ended fast charge 17.9 to 21.8 ns after
  enable with the clock held low or high, and the VCC current then matched the always-on run
  within 3.7 uA at every corner, with ready low throughout.
- **Bistable sense.** Swept alone (VCC fixed, vddd up and down), the latch copy let go at 0.96,
  0.98, 0.965 and 0.925 V of vddd (typical, slow, slow_hot, fast) and came back only at 0.525,
  0.64, 0.47 and 0.36 V, so it had two states over most of the range and sat 0.1 V from its
  fold at slow. One level-shifter latch is written from 0.79, 0.88, 0.76 and 0.63 V. A plain
  ratioed inverter with no feedback (a 0.3/6 um input against a 0.3/25 um leak, 8 by 8 um from
  its output to VCC) lets go at 0.93, 0.97, 0.85 and 0.87 V with no hysteresis, between the
  latches' write level and 1.08 V at every corner, for 0.27 uA from VCC at fast. A weak pull-up
  after it (0.3/2 um) lost to the large shunts at the start of gmin stepping; at 1 um the
  supply-order change alone gave main's dc figures at slow_hot.
- **Beta helper.** With the non-latching sense and the reference sense (its cascode removed,
  since it saturated the sense unit) the dc bench passed at typical and slow, and failed at
  slow_hot and fast on a NaN from the self-heating of the mirror's beta helper xq_help, whose
  collector was then on VCC, at 2.3 V of VCE at fast. An ideal 4 kohm in its collector let the dc
  bench pass at both (fast: headroom 0.308 V, idle 10.21 mA); an rppd of 1 kohm, or of 4 kohm
  with a 40 by 40 um MIM to keep the rail's rise, did not. With the earlier sense the dc bench
  met its rows at every corner (fast: headroom 0.31557 V, VCE 1.3031 V, idle 10.486 mA), and
  the wake-up bench at typical met every row but filter_charge_error (3.52 mV against main's
  3.34 mV), with settling at 10.29 ns against 8.97 ns and ready margins 9.81 and 12.16 ns. The
  power-down bench at fast read 3.81 uA against the project's 4 uA, of which the flag's
  inverters, the sense and the sequencer's added flop take about 0.7 uA over main's 3.08 uA.
  Those runs are `signoff sim` runs of the branch, and none of them is part of CI.
- **Vtune DAC sinks.** The supply-order bench judges the DC VCE of every npn in the macro, and
  it found that the Vtune DAC's binary sinks hold vtune across collector and emitter in every
  biased state: 2.24 V at slow, 2.22 V at slow_hot and 2.58 V at fast, above the 1.5 V rule.
  The dc bench's VCE row covers the seven levels of the stack and the buffer only. Each sink's
  base sits on the mirror rail, a low impedance, which keeps it off the open-base BVCEO of
  1.4 V, but the rule is not met. The sinks need a cascode or a lower collector node. The beta
  helper above was a second such npn; its collector now hangs from a follower (Power-down with
  charge on the iref pin). The bias generator's npns have not been surveyed for it as a whole.
  This is on the pending list.
- **CPU time.** Per corner, from /usr/bin/time around `signoff sim` on a machine shared with two
  other jobs: late reference 215 to 230 s, stopped clock 168 to 192 s, supply order 34 to 53 s.

## CI time with the strapped core

The clean-clone CI run on commit e830460 (`.ci/run` on 8 cores with nothing else running, timed
by /usr/bin/time) exited 0 in 30.6 min with 214 CPU-min (12,752 s user, 92 s system), against
the aim of under 200 CPU-min. `signoff/stack_core.toml` ended SIGNOFF PASS and
`signoff/korwa.toml` SIGNOFF OPEN with filter_charge_error and driven_vce_least as its only
failures, both on the pending list. The em bench adds about 1.5 CPU-min a corner at fast and
slow_hot, and its planted fault the same again. The run before it, on commit 190994d with the
same benches, shared the machine with other simulations for its first 25 min and took 41.9 min
and 230 CPU-min, so the CPU time grows by about 7% on a loaded machine. No CPU time was given
back in the wake-up bench yet. Moving its enable edge from 3.01 to about 1.01 ns would save
about 4 CPU-min, and was not made, because the woken 4f0 phase row already reads 0.895 deg
against its 1 deg limit at slow and the earlier start could move it.

## Power-down with charge on the iref pin

- **The latch.** The power-down bench fed iref from an ideal current source with nothing else on
  the pin, so the pin followed the mirror rail down within half a nanosecond of entry and the
  bench read the low state. With capacitance on the pin (the powerdown_pin bench: biased, enable
  falling through the kit buffer, iref leaving with it, drive off, every supply read 20 to 25 ns
  after entry) the generator before this change drew 1.54 uA at fast with none or 10 fF, 525 uA
  with 30 or 100 fF and 547 uA with 1 pF, the pin held at 1.17 to 1.21 V; with 1 pF, 391 uA at
  typical, 247 uA at slow and 196 uA at slow_hot. The power-down bench with 1 pF on the pin read
  547.7 uA at fast, entry 18.7 ns. Woken by the sequencer after a settled frame and 10 ns of that
  state (100 fF on the pin), 4f0 settled in 12.69 ns at fast, with 523.6 uA from VCC just before
  enable returned; that row met even then.
- **Cause.** The mirror's beta helper xq_help had its collector on VCC, 2.27 V of VCE at fast,
  beyond BVCEO: biased, avalanche drove 2.3 uA out of its base. When pd_n pulled the rail down
  while the pin's charge held iref up, the helper conducted from VCC into the rail and its
  avalanche current kept the pin up against xm_iref_off. With the helper's collector opened in
  power-down (below) the same runs read the low state, which confirms the path.
- **Fix.** The helper's collector hangs from an NMOS follower (4/0.45 um) on the VCC-level enable
  en_v. Biased, the helper's VCE is 0.49 V at slow, 0.77 V at typical, 0.65 V at slow_hot and
  1.11 V at fast (the dc bench's operating point), out of avalanche; in power-down the follower's
  gate is low, so the helper has no collector supply. Mending the helper rather than the pin's
  pull-down also takes it under the kit's BVCEO in every biased state.
- **Collector decoupling.** With only the follower and 5 fF on the collector, the wake-up bench
  at slow read the woken 4f0 phase 1.64 deg off the always-on run at the end of the record
  (row limit 1 deg; 0.89 deg before the change, same bench). Runs of the after_edge deck with the
  rail, the collector and en_v saved showed the cause 19.5 ns after enable, when the fast-charge
  copies let go of the rail: the collector fell 0.45 V, the rail 67 mV, and the DAC sinks and the
  vb_ce reference's mirror carried the dip into Vtune (+5 mV) and gf_ce (-4.8 mV), which took
  most of the record to recover. Three collectors were simulated at slow (same deck, on the
  generator with only the helper changed, at code 16; woken phase at the end against the
  always-on run): 1 pF of MIM on the 4 um follower, 0.64 deg (rail
  dip 11 mV); a 16 um follower with 0.5 pF, 0.63 deg; an 8 um follower with 1 pF, 0.62 deg. The
  first is kept, since it leaves every operating point as it was.
- **What the avalanche had hidden.** Without the helper's avalanche current the reference's
  collector no longer gets 2.3 uA extra at fast, and every sink there carries about 5% less
  (idle 10.43 to 9.94 mA from VCC, dc bench at code 16). The VCC-referred biases rose with it:
  Vtune's headroom at fast fell from 0.3156 to 0.3023 V, at the crossing of fast transistors and
  bcs passives at 125 C and 2.7 V from 0.302 to 0.296 V, and at the listed crossing (slow, bcs,
  -40 C) from 0.2851 to 0.2843 V; Q3's DC VCE at typical fell from 0.9693 to 0.9684 V, which
  would have moved the listed driven_vce_least miss. The operating-point deck at the four corners
  and five crossings (the script of the crossings below) measured each knob alone: 1% on the
  reference's resistor gave 1.9 to 2.4 mV of Vtune headroom, +0.7 mV of Q3 VCE at typical and
  -3.6 mV of Q1/Q2 VCE at slow; 2% on the vb_cb resistor and its copy gave 1.6 to 2.0 mV of
  Vtune headroom and -2.6 mV of Q3 VCE; 0.93% off vb_cas's lower resistor and its copy gave
  +3.2 mV of Q3 VCE and -2.6 mV of Q1/Q2 VCE at slow. 4% on the vb_cb pair left the operating
  point at the fast and wcs crossing unsolved (NaN in a self-heating node). 2% on the reference's
  resistor alone restored every crossing and Q3 (0.9698 V) but left Q1/Q2 0.602 V at slow.
- **Trim code.** The trim search (`make trim`) on the mended generator chose code 15 where it had
  chosen 16: worst output rejection 40.21 against 40.16 dBc, with the 2f0 residual at quad at
  0.08 mV against 0.65 mV. At code 15 Vtune sits about 6 mV lower and Q3's DC VCE at typical
  another 3.5 mV lower. The reference's resistor is now 0.5% longer than the units' ratio
  (15.38 um) and vb_cas's lower resistor 1.2% shorter (105.7 um, its copy 105.1 um), and the
  trim search, run again on that netlist, kept code 15. A wake-up run at slow at code 16 on this
  generator read the same phase error as at code 15 (1.68 against 1.63 deg, before the collector
  decoupling), so the code did not cause it. Operating-point bench, drive off, before the change
  (code 16) and now (code 15); the crossings take the HBT sections with the MOS ones:

  | Corner or crossing | Vtune headroom | vb_cb headroom | Q1/Q2 VCE | Q3 VCE |
  |---|---|---|---|---|
  | typical | 0.3201 to 0.3246 V | 0.3324 to 0.3306 V | 0.7635 to 0.7619 V | 0.9693 to 0.9693 V |
  | slow | 0.3432 to 0.3524 V | 0.3591 to 0.3599 V | 0.6084 to 0.6040 V | 0.8818 to 0.8803 V |
  | slow_hot | 0.3661 to 0.3681 V | 0.3841 to 0.3802 V | 0.6600 to 0.6616 V | 0.9707 to 0.9698 V |
  | fast | 0.3156 to 0.3072 V | 0.3214 to 0.3082 V | 0.9267 to 0.9409 V | 1.0702 to 1.0682 V |
  | ff, bcs, 125 C, 2.7 V | 0.3019 to 0.3011 V | 0.3141 to 0.3092 V | 0.7608 to 0.7638 V | 0.9510 to 0.9512 V |
  | tt, wcs, 27 C, 2.85 V | 0.3495 to 0.3553 V | 0.3623 to 0.3607 V | 0.7253 to 0.7235 V | 0.9783 to 0.9776 V |
  | ff, wcs, 125 C, 3.0 V | 0.3753 to 0.3697 V | 0.3820 to 0.3694 V | 0.8443 to 0.8572 V | 1.0933 to 1.0907 V |
  | ss, bcs, -40 C, 2.7 V | 0.2850 to 0.2917 V | 0.3001 to 0.3006 V | 0.6821 to 0.6779 V | 0.8660 to 0.8660 V |
  | ss, bcs, 125 C, 2.7 V | 0.3068 to 0.3064 V | 0.3247 to 0.3204 V | 0.7409 to 0.7432 V | 0.9484 to 0.9486 V |

  The fast corner keeps 7 mV of the 0.3 V row where it kept 16 mV with the helper in avalanche,
  and Q1/Q2 at slow 4 mV of the 0.6 V row where they kept 8 mV. At code 15 four of the DAC's
  bits are set, and a set bit's emitter floats in power-down: before the collector decoupling
  bit 1 saw 0.29 V of reverse base-emitter voltage at slow on the power-down edge; with it bit 2
  sees 0.22 V there and Q1's 0.25 V stays the largest (project row, at most 0.5 V).
- **Model fit at fast.** With the bias change, the model bench's buffer fit at fast passed under
  the transistors' 4f0 at 3 dBm of drive (0.53 dB below it; the 4f0 peaks there and falls at
  6 dBm), and the fit stopped, since the CB doubler's weights are found through the fitted
  buffer. Where that happens the buffer is now fitted again with its ceiling held 2% above the
  strongest 4f0; at fast the model then reads 0.115 dB from the transistors. At the other corners
  the free fit clears the ceiling and is kept as before.
- **Result.** In the clean-clone CI run on commit 2481696: power-down 2.42 uA at fast with 1 pF on
  the pin (VCC 1.37 uA, entry 9.7 ns); the pin swept from none to 1 pF at most 1.58 uA at fast,
  0.77 uA at typical, 0.57 uA at slow and 1.20 uA at slow_hot; woken after a settled frame,
  6.57 ns at fast and 8.20 ns at typical; wake-up 7.9 to 10.3 ns, woken 4f0 phase at the end
  at most 0.80 deg (slow); filter_charge_error at most 5.10 mV (slow_hot; 3.56 typical, 4.12
  slow, 4.95 fast); driven_vce_least 0.2898 V; bias headroom 0.307 V at fast.
- **Run time.** A whole `signoff run signoff/korwa.toml` on 8 cores with these benches, before
  the collector decoupling and the longer time-outs, took 50 min and 330 CPU-min; in it the wake-up corners took 23 to 30 min
  each and the typical one hit the 30 min time-out, and the fast power-down corner 25 min. The
  same before_edge deck alone took 10.6 CPU-min. The wake-up and power-down benches now allow
  60 min. The after-frame runs add about 10 CPU-min at each of fast and typical, the longer
  power-down record about a quarter of that bench, and the pin sweep about 1 CPU-min a corner.
  The clean-clone CI run on commit 2481696 (`.ci/run` on 8 cores with nothing else running,
  timed by /usr/bin/time) exited 0 in 37.4 min with 264 CPU-min (15,759 s user, 74 s system),
  against 30.6 min and 214 CPU-min before: `signoff/stack_core.toml` SIGNOFF PASS and
  `signoff/korwa.toml` SIGNOFF OPEN with filter_charge_error (5.10 mV at slow_hot) and
  driven_vce_least (0.2898 V at typical, 81 GHz) its only failures, both on the pending list. On
  a machine of 2 cores that CPU time would not fit the 120 min that CI is given; the aim of
  30 min is missed by 7 min here.

## The iref pin's capacitance at wake-up

- **The limit.** The wake-up bench has no capacitance on the iref pin and the after-frame row has
  100 fF, so no bench wakes the macro with the 1 pF that the power-down benches put on the pin.
  The returning 50 uA must charge the pin to its biased level before the mirror rail is up:
  1.64 V at typical and 1.80 V at slow (operating point of the wake-up bench's always-on deck at
  code 15, drive off, and the same deck on the slow corner's models), 33 and 36 ns from 0 V
  with 1 pF, 3.3 and 3.6 ns with 100 fF. Fast charge ends 10 to 12.5 ns after enable.
- **The run.** The after-frame case at typical (commit 484296c's netlists, `signoff sim` of the
  wake-up bench on a copy with `cpin iref 0 1p` in benches/wakeup_frame.sp) read 21.5 ns, the
  whole record after enable, against the 20 ns row. Its macro deck, run again to 40 ns after
  enable with the bias nodes saved: 10 ns of power-down left the pin at 0.76 V; it was within
  2% of 1.635 V 18.4 ns after enable and the rail within 2% of 0.85 V at 19.4 ns. 4f0 against
  the always-on run: 1.7 dB low and 11.6 deg off at 8 ns, 4.2 dB and 10.6 deg at 15 ns, 41 dB
  and 70 deg at 20 ns, 14.8 dB and 21.7 deg at 40 ns. At 40 ns gf_cas, gf_cb and gf_bc were
  0.53, 0.44 and 0.44 V high, vb_cas 0.41 V high and vb_buf 0.34 V low: the copies set the
  filters while the rail was low, and the megohm filters hold that error after fast charge ends.
- **What changed.** Nothing in the circuit. The port tables give iref at most 100 fF to ground,
  the capacitance with which the after-frame row is met, and the datasheet's power-down section
  names 1 pF as the benches' condition and says that the macro misses the wake-up with it.

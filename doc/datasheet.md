# Korwa W-band LO quadrupler

Korwa is a local-oscillator quadrupler macro on IHP SG13G2 for an automotive radar
transceiver. It takes the 19 to 20.25 GHz chirp of the synthesizer and delivers 76 to 81 GHz
into the 50 ohm LO port of the mixers. Two push-push doublers share one supply current: a
class-C common-emitter pair with a 2f0 reflector and a cascode makes 2f0, and a series balun
drives it into the emitters of a common-base pair stacked on top, which makes 4f0. A cascode
buffer drives the output near compression, so the output is levelled over corners. The macro
powers down between radar frames and wakes within 20 ns under a 400 MHz sequencer.

```
 rf_in ─ input balun ─┬─ Q1 ┐                           ┌ Q4 ┐ (vb_cb)
  (f0)   ct1 (vb_ce)  └─ Q2 ┘─ cas_e ─ Q3 ─ mid ─ series ┤    ├─ quad ─ interstage ─ Q6/Q7 ─ output ─ rf_out
         2f0 reflector  class C      (vb_cas)  balun    └ Q5 ┘ (vtune)            buffer    network   (4f0)
                                                  ctr ─ centre tap, bypassed
 iref ─ bias_gen ─ vb_ce, vb_cas, vb_cb, vb_buf, vb_bcas      trim[4:0] ─ vtune_dac ─ vtune
 clk, rst_n, enable ─ wake_sequencer ─ bias_en, fast_charge ─ pd_switch ─ every base; ready
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| rf_in | in | 0 dBm, 50 ohm | f0, 19 to 20.25 GHz |
| rf_out | out | at least -8 dBm into 50 ohm | 4f0, 76 to 81 GHz |
| vcc | supply | 2.7 to 3.0 V | stack, buffer, bias |
| vddd | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| gnd | supply | 0 V | one ground for RF, bias and logic |
| iref | in | 50 uA, at most 100 fF to ground | bias reference, off in power-down and back with enable |
| clk | in | 400 MHz, 1.2 V CMOS | sequencer clock |
| rst_n | in | 1.2 V CMOS | asynchronous reset, low active |
| enable | in | 1.2 V CMOS | frame enable, asynchronous |
| trim[4:0] | in | 1.2 V CMOS, static | Vtune code, 15 for this design |
| ready | out | 1.2 V CMOS | 4f0 has settled |

## Operating conditions

| Corner | MOS | HBT, resistors, capacitors | VCC | vddd | Temperature |
|---|---|---|---|---|---|
| typical | tt | typ | 2.85 V | 1.2 V | 27 C |
| slow | ss | wcs | 2.7 V | 1.08 V | -40 C |
| slow_hot | ss | wcs | 2.7 V | 1.08 V | 125 C |
| fast | ff | bcs | 3.0 V | 1.32 V | 125 C |

The input is driven with 0 dBm available from 50 ohm and the output loaded with 50 ohm. VCC is
fed through 0.5 nH and 0.2 ohm of bond wire and pad in the benches. Baluns, chokes and matching
networks are lumped models with inductor Q of 12 and balun coupling of 0.75.

## Results

The figures come from the clean-clone CI run of 24 December 2026 (`.ci/run`, `signoff run
signoff/korwa.toml` and `signoff run signoff/stack_core.toml` on commit 2481696). In every
transistor row the stacked doubler core is its capacitance-only extraction from the drawn
layout and the other blocks are their transistor schematics with estimated wire loads. The
sequencer is its RTL in co-simulation in the wake-up runs and its synthesised netlist on the
kit's cells in the power-down runs.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| 4f0 output at 76, 78.5 and 81 GHz | at least -8 dBm | -2.82 dBm | slow_hot, 76 GHz | transistors |
| f0, 2f0, 3f0, 5f0 below 4f0 | at least 20 dBc | 29.9 dBc | slow, 81 GHz | transistors |
| the same under mismatch, 10 samples | at least 20 dBc | 31.7 dBc | typical, 78.5 GHz | transistors |
| DC power, driven | at most 60 mW | 55.7 mW | typical, 78.5 GHz | transistors |
| power-down current, every supply, sequencer clocked | at most 5 uA | 2.42 uA | fast | transistors and cells |
| wake-up, 4f0 within 1 dB and 10 deg | at most 20 ns | 10.3 ns | fast | transistors and RTL |
| 4f0 woken from power-down | at least -8 dBm | -2.36 dBm | slow_hot | transistors and RTL |
| spot noise at each bias and Vtune node, 1 MHz | at most 15 nV/rtHz | 12.1 nV/rtHz | slow_hot | transistors |
| model against transistors, 4f0 at 78.5 GHz | at most 1 dB | 0.51 dB | slow_hot | model and transistors |
| sequencer self-checking bench | 0 failures | 0 | | RTL |
| unknown outputs after reset | 0 | 0 | | synthesised netlist |
| routed sequencer, DRC violations | 0 | 0 | | routed block |
| setup slack, slow and fast libraries, 5% derate | at least 0 ns | 1.01 ns | slow library | routed block |
| hold slack, slow and fast libraries, 5% derate | at least 0 ns | 0.12 ns | fast library | routed block |
| efficiency, Pout/PDC (stretch) | at least 0.5% | 5.4% | typical | transistors |
| added phase noise at 1 MHz (stretch) | below -150 dBc/Hz | -146.1 dBc/Hz, missed | typical | estimate from .noise |

At typical and 78.5 GHz the output is +4.8 dBm for 55.7 mW from both supplies. The drawn core
alone, with the other blocks as schematics, gives at least -2.33 dBm at 78.5 GHz at every corner
(`signoff/stack_core.toml`, which also holds its DRC and LVS). The full table, with the
project's own rows on headroom, stability, the 2f0 trap and thermal settling, is in the README.
The added phase noise is an estimate: the spot noise of each bias node from .noise times the
4f0 phase sensitivity to that node from transient runs, summed in power as if the nodes were
uncorrelated. vb_ce gives nearly all of it.

## Wake-up

The sequencer raises bias_en and fast_charge with enable, without waiting for the clock, so
the filter nodes start charging at once. Enable and reset also release the clock, which is held
high while either is low; a two-flop synchroniser then releases a counter on the next rising
edges. Fast charge ends on the third clock edge after the release and ready rises on the
seventh. Enable falling, or reset, clears every flop and drops all three outputs at once.

| Event, from enable | Budget | Sequencer (Icarus, every enable phase) | Transistors |
|---|---|---|---|
| bias_en and fast_charge | with enable | at once | |
| synchroniser release | 7.5 ns | 2.5 to 5.0 ns | |
| end of fast charge | 12.5 ns | 10.0 to 12.5 ns | 10.1 to 12.5 ns |
| 4f0 within 1 dB and 10 deg of the always-on run | 20 ns | | 7.9 to 10.3 ns |
| ready | after settling, 22.5 ns | 20.0 to 22.5 ns | 20.1 to 22.5 ns, at least 9.75 ns after settling |

The transistor column comes from the wake-up bench (whole macro, RTL in co-simulation, no
capacitance on the iref pin) with enable 0.1 ns after and 0.05 ns before a rising clock edge,
which are the longest and shortest synchroniser delays. The plot shows the slow corner.

![Wake-up at the slow corner](wakeup.png)

## Trim

Vtune is set by five static trim pins. The code is chosen once at typical and 27 C by the trim
search (`make trim`, table in `doc/trim_search.txt`), which picks the code with the best output
rejection with a floor on 4f0, and is held at every corner and frequency. Code 15 puts the
2f0 residual at quad at 0.08 mV. From code 15 the emitter 2f0 phase moves 18.5 deg down to
code 0 and 17.2 deg up to code 31 in the search, and 24.6 and 24.7 deg in the trim bench on the
extracted core, against the 10 deg each way that the trim needs.

## Power-down

In power-down the bias bases are pulled to ground, the ctr node and the buffer's cascode node
are discharged, iref is off, and the sequencer's clock is stopped at its root by an OR gate,
while the drive stays on. Every supply is counted, and the clock runs at 400 MHz into the
synthesised sequencer. The bench runs the sequencer on the kit's cells first, with the output
buffers' inputs as its load, and then the macro with the drive on and its buffers fed with the
sequencer's outputs; the supply currents of the two runs add. The bench puts 1 pF on the iref
pin, ten times the most that the wake-up allows, which holds only its own charge once the
reference current leaves with enable.

| Corner | From VCC | From vddd, sequencer | From vddd, macro | Total | Entry after enable falls |
|---|---|---|---|---|---|
| typical | 0.76 uA | 0.04 uA | 0.014 uA | 0.81 uA | 9.0 ns |
| slow | 0.57 uA | 0.01 uA | 0.006 uA | 0.59 uA | 9.6 ns |
| slow_hot | 1.19 uA | 0.07 uA | 0.023 uA | 1.28 uA | 11.8 ns |
| fast | 1.37 uA | 0.77 uA | 0.28 uA | 2.42 uA | 9.7 ns |

The current is read over the last 5 ns of a 28.2 ns record, from 20 ns after enable falls. The
vddd current at fast is mostly the sequencer cells' leakage at 125 C.

The pin's capacitance does not change the power-down state: with none, 10 fF, 30 fF, 100 fF or
1 pF on the pin (project row, drive off, every supply 20 to 25 ns after enable falls) the
current is at most 1.58 uA at fast, 0.77 uA at typical, 0.57 uA at slow and 1.20 uA at
slow_hot. Woken by the sequencer after a settled frame and 10 ns of power-down with 100 fF on
the pin, 4f0 is within 1 dB and 10 deg of the always-on run 6.6 ns after enable at fast
and 8.2 ns at typical (limit 20 ns).

With 1 pF on the pin the macro misses the 20 ns wake-up, because the returning 50 uA must
first charge the pin back to its biased level, 1.64 V at typical and 1.80 V at slow (operating
point with bias on): 33 ns from 0 V with 1 pF, at most 3.6 ns with 100 fF. Fast charge ends 10
to 12.5 ns after enable, while the mirror rail is still low, and leaves the filter nodes wrong;
in one run at typical, 4f0 was still 15 dB low 40 ns after enable (design notes, The iref
pin's capacitance at wake-up).

No npn sees more than 0.25 V of reverse base-emitter voltage on the power-down edge or in
the hold (project row, at most 0.5 V).

## Model and sweeps

`model/korwa.va` is a behavioural model of the whole macro in continuous-time Verilog-A,
compiled with OpenVAF. Its chain is the input match, the CE doubler's 2f0 current with
amplitude-dependent weights, a 2f0 tank, the series balun, the CB doubler's 4f0 current, a 4f0
tank, and the buffer's gain and compression, with a first-order bias settling after enable. The
model bench fits every parameter at each corner from block runs on that corner's netlist (the
core extracted) and compares the model with the whole macro at 78.5 GHz and 0 dBm, which is not
a fit point.

| Corner | Model 4f0 | Transistors 4f0 | Difference |
|---|---|---|---|
| typical | 4.68 dBm | 4.82 dBm | 0.14 dB |
| slow | 1.08 dBm | 1.18 dBm | 0.11 dB |
| slow_hot | -2.84 dBm | -2.33 dBm | 0.51 dB |
| fast | 3.95 dBm | 4.06 dBm | 0.12 dB |

The sweeps (`make model-sweeps`, `doc/model_sweeps.md`, run on 24 December 2026 on commit
2481696) run the fitted model at each corner
over input power from -10 to +6 dBm at 78.5 GHz and over 19 to 20.25 GHz at 0 dBm. Against
the transistors, the model's 4f0 stays within 0.1 dB at the fit drives and within 1.5 dB at the
band edges. At 0 dBm and 78.5 GHz its unwanted harmonics lie within 7.6 dB of the whole
macro's (f0 at slow, 74 dBc below 4f0). They are fitted at 78.5 GHz against drive, so over
frequency they follow drive alone and sit up to 23.5 dB from the whole macro's at the band
edges.

![4f0 against input power](model_power_sweep.png)

![4f0 against input frequency](model_frequency_sweep.png)

## Drawn core

The stacked doubler core (Q1 to Q5 with their base bypass MIMs) is drawn by
`layout/stack_core.py` from the kit's own devices, mirror-symmetric about the Q3 axis with equal
e4, e5 and quad routes. It passes the kit's DRC with no errors and matches its schematic in LVS,
and every transistor row of the macro runs on its capacitance-only extraction.

Every DC path of the core (quad, e4, e5, cas_e, mid and the emitters' ground) runs on Metal2 to
Metal5 stacks and TopMetal1 straps with via arrays, sized for the fast corner's 7.5 mA at 125 C
against half of the kit's current-density limits for 11 years at 105 C. The `em` bench reads
the drawn widths and via counts from the GDS and the branch currents from a driven run. Q4 takes
the left half of both CB rows and Q5 the right half, with e4 and e5 joined beyond the block's
ends, so neither emitter net runs under the quad strap.

| Item | Limit | Figure | Where |
|---|---|---|---|
| worst current over half the kit's limit | at most 1 | 0.78 | fast, e5's Metal5 at its join (CI run of 2481696) |
| the same | at most 1 | 0.52 | slow_hot (same run) |
| emitter potential spread among parallel units | | 0.35 mV | fast, gnd (e4 0.12 mV, e5 0.12 mV) |

![Drawn stacked doubler core](stack_core.png)

## Open items

The first three stand in `signoff/pending` with their three recorded attempts, and the fourth as
an open finding; every signoff run prints them. The stretch row gates nothing.

| Item | Limit | Best figure | Note |
|---|---|---|---|
| filter charge error, 20 ns after enable | at most 3 mV (project row) | 5.4 mV at slow_hot | three designs recorded in the design notes; the woken 4f0 meets its own rows (0.03 dB, 0.9 deg) |
| bias headroom at the crossing of slow transistors, bcs passives, -40 C | at least 0.3 V (project row) | 0.285 V (0.294 V with the best of three simulated changes) | run outside CI; the four corners meet it |
| least VCE of Q3 to Q7 under drive | at least 0.3 V (project row) | 0.289 V, Q3 at typical and 81 GHz | the straps couple Q3's collector to its emitter; three layouts recorded in the design notes |
| DC VCE of the Vtune DAC's sinks and the mirror's beta helper | at most 1.5 V (design rule) | 2.58 V at fast | in every biased state; not yet designed out |
| added phase noise (stretch) | below -150 dBc/Hz | -146.2 dBc/Hz | gates nothing |

Three conditions of the transceiver are not yet guarded inside the macro, and the system must
avoid them for now:

- vddd must be present whenever VCC is. With VCC up and vddd absent the level shifters are
  undefined, and the macro can wake by itself with Q7 above its DC VCE rule.
- iref must return with enable. A late reference leaves the filter nodes wrong for
  microseconds while ready rises on its count.
- The clock must run while enable is high. Fast charge ends only on the count, so with the
  clock stopped the fast-charge copies stay on, about 6 mA more at fast.

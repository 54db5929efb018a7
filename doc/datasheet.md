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
| iref | in | 50 uA | bias reference, off in power-down and back with enable |
| clk | in | 400 MHz, 1.2 V CMOS | sequencer clock |
| rst_n | in | 1.2 V CMOS | asynchronous reset, low active |
| enable | in | 1.2 V CMOS | frame enable, asynchronous |
| trim[4:0] | in | 1.2 V CMOS, static | Vtune code, 16 for this design |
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

RESULTS_TABLE

## Wake-up

The sequencer raises bias_en and fast_charge with enable, without waiting for the clock, so
the filter nodes start charging at once. Enable and reset also release the clock, which is held
high while either is low; a two-flop synchroniser then releases a counter on the next rising
edges. Fast charge ends on the third clock edge after the release and ready rises on the
seventh. Enable falling, or reset, clears every flop and drops all three outputs at once.

| Event, from enable | Budget | Sequencer (Icarus, every enable phase) | Transistors |
|---|---|---|---|
| bias_en and fast_charge at the level shifters | 1 ns | at once | WAKE_LS |
| synchroniser release | 7.5 ns | 2.5 to 5.0 ns | |
| end of fast charge | 12.5 ns | 10.0 to 12.5 ns | WAKE_CHARGE |
| 4f0 within 1 dB and 10 deg of the always-on run | 20 ns | | WAKE_SETTLE |
| ready | after settling, 22.5 ns | 20.0 to 22.5 ns | WAKE_READY |

The transistor column comes from the wake-up bench (whole macro, RTL in co-simulation) with
enable 0.1 ns after and 0.05 ns before a rising clock edge, which are the longest and shortest
synchroniser delays. The plot shows the slow corner, where 4f0 settles last.

![Wake-up at the slow corner](wakeup.png)

## Trim

Vtune is set by five static trim pins. The code is chosen once at typical and 27 C by the trim
search (`make trim`, table in `doc/trim_search.txt`), which picks the code with the best output
rejection with a floor on 4f0, and is held at every corner and frequency. Code 16 puts the
2f0 residual at quad at 0.18 mV. TRIM_AUTHORITY

## Power-down

In power-down the bias bases are pulled to ground, the ctr node and the buffer's cascode node
are discharged, iref is off, and the sequencer's clock is stopped at its root by an OR gate,
while the drive stays on. POWERDOWN_FIGURES

## Model and sweeps

`model/korwa.va` is a behavioural model of the whole macro in continuous-time Verilog-A,
compiled with OpenVAF. Its chain is the input match, the CE doubler's 2f0 current with
amplitude-dependent weights, a 2f0 tank, the series balun, the CB doubler's 4f0 current, a 4f0
tank, and the buffer's gain and compression, with a first-order bias settling after enable. The
model bench fits every parameter at each corner from block runs on that corner's netlist (the
core extracted) and compares the model with the whole macro at 78.5 GHz and 0 dBm, which is not
a fit point. MODEL_FIGURES

The model carries the odd-harmonic leakage only through a weak feedthrough, so its rejection
is no estimate of the macro's; the rejection rows come from the transistors alone.

![4f0 against input power](model_power_sweep.png)

![4f0 against input frequency](model_frequency_sweep.png)

## Drawn core

The stacked doubler core (Q1 to Q5 with their base bypass MIMs) is drawn by
`layout/stack_core.py` from the kit's own devices, mirror-symmetric about the Q3 axis with equal
e4, e5 and quad routes. It passes the kit's DRC with no errors and matches its schematic in LVS,
and every row of the macro runs on its capacitance-only extraction.

![Drawn stacked doubler core](stack_core.png)

## Open items

OPEN_ITEMS

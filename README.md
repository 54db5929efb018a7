# Korwa

Korwa is a W-band LO quadrupler macro on IHP SG13G2 for an automotive radar transceiver. It
takes the 19 to 20.25 GHz chirp from the synthesizer and delivers 76 to 81 GHz into the 50 ohm
LO port of the mixers. Two push-push doublers are stacked on one supply current: a class-C
common-emitter pair with a 2f0 reflector and a cascode makes 2f0, and a series balun carries it
into the emitters of a common-base pair stacked on top, which makes 4f0. A cascode buffer drives
the output. A bias generator with a trimmed Vtune, power-down switches with fast charge and a
400 MHz wake-up sequencer let the macro sleep between radar frames.

```
 rf_in ─ input balun ─┬─ Q1 ┐                           ┌ Q4 ┐ (vb_cb)
  (f0)   ct1 (vb_ce)  └─ Q2 ┘─ cas_e ─ Q3 ─ mid ─ series ┤    ├─ quad ─ interstage ─ Q6/Q7 ─ output ─ rf_out
         2f0 reflector  class C      (vb_cas)  balun    └ Q5 ┘ (vtune)            buffer    network   (4f0)
                                                  ctr ─ centre tap, bypassed
 bias_gen, vtune_dac (trim[4:0]) and pd_switch feed every base; wake_sequencer drives bias_en and fast_charge
```

## Blocks

| Block | File | Contents |
|---|---|---|
| stack_core | `circuits/stack_core.sp` | Q1/Q2 class-C CE pair (four Nx=1 units a side), Q3 cascode, Q4/Q5 CB pair, base bypass MIMs |
| output_buffer | `circuits/output_buffer.sp` | Q6 common emitter, Q7 cascode |
| bias_gen | `circuits/bias_gen.sp` | npn mirror rail from iref, resistor-fed references, R-C filters, MOS followers, fast-charge copies, base pull-downs |
| vtune_dac | `circuits/vtune_dac.sp` | Vtune follower on the vb_cb filter, five-segment trim string, static trim level shifters |
| pd_switch | `circuits/pd_switch.sp` | 1.2 V to VCC level shifters for bias_en and fast_charge, ctr and cascode discharge switches |
| networks | `circuits/networks.sp` | lumped baluns (k = 0.75, asymmetric capacitances), chokes, matching, 2f0 reflector and trap, damped decoupling |
| korwa | `circuits/korwa.sp` | top level wiring |
| wake_sequencer | `rtl/wake_sequencer.sv` | SystemVerilog sequencer, 400 MHz |

Inductors are lumped models with Q = 12 at the centre of their own band. Every transistor,
resistor and capacitor of the blocks is a device of the IHP SG13G2 kit.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| rf_in | in | 0 dBm, 50 ohm | f0, 19 to 20.25 GHz |
| rf_out | out | at least -8 dBm, 50 ohm | 4f0, 76 to 81 GHz |
| vcc | supply | 2.7 to 3.0 V | stack, buffer, bias |
| vddd | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| gnd | supply | 0 V | one ground |
| iref | in | 50 uA | bias reference, off in power-down, back with enable |
| clk, rst_n, enable | in | 1.2 V CMOS | sequencer clock, reset, frame enable |
| trim[4:0] | in | 1.2 V CMOS, static | Vtune code |
| ready | out | 1.2 V CMOS | 4f0 is settled |

## Results

RESULTS_TABLE

## Running it

The project needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the `signoff` command, which judges every
row of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off; a run
that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`.

On a fresh machine of this kind, set up and run the whole check, as CI does:

```
bash .ci/run
```

That installs the Python packages and runs the test command, `make check`, which builds the
sequencer, runs the unit tests (`make test`) and then `signoff run` on every configuration in
`signoff/`. Other targets: `make sim` runs the harmonics bench at the typical corner, `make
wakeup` the wake-up bench, and `make trim` the Vtune trim search (not part of CI).

## Layout of the repository

- `circuits/`: one SPICE subcircuit a block, with the reasons for the sizes beside the devices.
- `benches/`: ngspice decks of the benches, and the wake-up command bench.
- `measure/`: the harmonic, wake-up and phase-noise measurement in Python, with its tests in
  `tests/`.
- `rtl/`: the wake-up sequencer.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `tools/trim_search.py`: the Vtune trim search.
- `doc/`: the design review table and the design notes.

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
| stack_core | `circuits/stack_core.sp`, drawn by `layout/stack_core.py` | Q1/Q2 class-C CE pair (four Nx=1 units a side), Q3 cascode, Q4/Q5 CB pair, base bypass MIMs |
| output_buffer | `circuits/output_buffer.sp` | Q6 common emitter, Q7 cascode |
| bias_gen | `circuits/bias_gen.sp` | npn mirror rail from iref, replica references, megohm R-C filters, MOS followers, fast-charge copies, base pull-downs |
| vtune_dac | `circuits/vtune_dac.sp` | Vtune follower on the vb_cb filter, offset from five binary npn sinks into a resistor pair, static trim level shifters |
| pd_switch | `circuits/pd_switch.sp` | 1.2 V to VCC level shifters for bias_en and fast_charge, ctr and cascode discharge switches |
| networks | `circuits/networks.sp` | lumped baluns (k = 0.75, asymmetric capacitances), chokes, matching, 2f0 reflector and trap, damped decoupling |
| korwa | `circuits/korwa.sp` | top level wiring |
| wake_sequencer | `rtl/wake_sequencer.sv` | SystemVerilog sequencer, 400 MHz |

Inductors and baluns are lumped models with Q = 12 at the centre of their own band. Every
transistor, resistor and capacitor of the blocks is a device of the IHP SG13G2 kit; plain
capacitors appear only as marked wire-load estimates and inside the inductor and balun models.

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

The table is signoff's own (`build/signoff/korwa/spec/table.md`) from `signoff run
signoff/korwa.toml` on the schematic netlists, every block as transistors, at the four corners
of the specification (typical, slow, slow_hot, fast). That run ended `SIGNOFF OPEN`: the rows
that miss are on the pending list with their reasons. The specification's rows come first; the
project's own rows start at the ready row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 4f0 output into 50 ohms at 76, 78.5 and 81 GHz, extracted core | at least -8 | -17.474 | dBm | slow_hot fin=19e9 | -17.474 | -2.1045 | missed on the schematic |
| f0, 2f0, 3f0 and 5f0 each below 4f0, extracted core | at least 20 | 15.261 | dBc | slow_hot fin=20.25e9 | 15.261 | 88.414 | missed on the schematic |
| f0, 2f0, 3f0 and 5f0 each below 4f0 at 78.5 GHz, under mismatch | at least 20 | 19.946 | dBc | typical fin=19.625e9 sample 4 | 19.946 | 70.144 | missed on the schematic |
| DC power from every supply, driven, at 78.5 GHz | at most 60 | 46.23 | mW | typical fin=19.625e9 | 46.23 | 46.23 | met on the schematic |
| VCC current in power-down, drive on, reference current off | at most 5 | 4.6293 | uA | fast | 4.6293 | 4.6293 | met on the schematic |
| from enable until 4f0 stays within 1 dB and 10 degrees of an always-on run, with the sequencer | at most 20 | 15.287 | ns | slow | 13.248 | 15.287 | met on the schematic |
| whole macro with the sequencer, woken from power-down, 4f0 at 78.5 GHz | at least -8 | -4.6518 | dBm | typical | -4.6518 | -4.6171 | met on the schematic |
| whole macro with the sequencer, woken from power-down, 4f0 at 78.5 GHz | at least -8 | -16.025 | dBm | slow_hot | -16.025 | -3.9524 | missed on the schematic |
| spot noise at 1 MHz at each bias and Vtune node | at most 15 | 14.677 | nV/rtHz | fast | 4.111 | 14.677 | met on the schematic |
| Verilog-A model against the extracted transistors, 4f0 output at 78.5 GHz | at most 1 |  | dB |  |  |  | not measured |
| self-checking bench of the wake-up sequencer in Icarus | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| violations after detailed routing in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow and fast library corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow and fast library corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| 4f0 output power over DC power at 78.5 GHz | at least 0.5 | 0.83465 | % | typical fin=19.625e9 | 0.83465 | 0.83465 | met on the schematic (stretch) |
| added phase noise at 1 MHz offset, estimated from bias-node noise | at most -150 |  | dBc/Hz |  |  |  | not measured (stretch) |
| ready rises no earlier than 4f0 has settled, for both enable phases | at least 0 | 4.8512 | ns | slow | 4.8512 | 7.8839 | met on the schematic |
| f0, 2f0, 3f0 and 5f0 each at least 26 dBc below 4f0 where the trim code is chosen | at least 26 | 30.841 | dBc | typical fin=19.625e9 | 30.841 | 67.387 | met on the schematic |
| 4f0 power of the last two harmonic windows agree, so the stack has settled thermally | at most 0.1 | 0.02309 | dB | slow_hot fin=19.625e9 | 0.0012342 | 0.02309 | met on the schematic |
| 4f0 phase of the last two harmonic windows agree | at most 1 | 0.071134 | deg | fast fin=19.625e9 | 0.01607 | 0.071134 | met on the schematic |
| each bias driver's headroom to both rails | at least 0.3 | 0.39306 | V | fast | 0.39306 | 1.4879 | met on the schematic |
| DC collector-emitter voltage of every npn | at most 1.5 | 1.4573 | V | fast | 0.50427 | 1.4573 | met on the schematic |
| most negative base-emitter voltage of every npn over the power-down edge and hold | at least -0.5 | -0.48871 | V | slow_hot | -0.48871 | 0.68885 | met on the schematic |

## Running it

The project needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, the klayout Python module (the machine's
`$PYTHON_EXE`) for the drawn core, and the `signoff` command, which judges every
row of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off; a run
that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`.

On a fresh machine of this kind, set up and run the whole check, as CI does:

```
bash .ci/run
```

That installs the Python packages and runs the test command, `make check`, which builds the
sequencer, runs the unit tests (`make test`), draws the stacked doubler core (`make layout`) and
then `signoff run` on every configuration in `signoff/`: `korwa.toml` for the whole macro and
`stack_core.toml` for the drawn core's DRC, LVS, extraction and its own output row.

The main job for a first look is `make sim`: one run of the whole macro at typical, 78.5 GHz and
0 dBm, which prints the output spectrum (f0 to 5f0 in dBm and dBc) and the DC power and leaves
a plot of the output waveform and spectrum in `build/sim/output.png`. Other targets: `make bench
BENCH=name CORNER=corner` runs one bench at one corner through signoff, `make wakeup` the
wake-up bench, `make trim` the whole Vtune trim search (not part of CI; its table is
`doc/trim_search.txt`), and `make layout-png` redraws `doc/stack_core.png`.

## Layout of the repository

- `circuits/`: one SPICE subcircuit a block, with the reasons for the sizes beside the devices.
- `benches/`: ngspice decks of the benches, and the wake-up command bench.
- `measure/`: the harmonic, wake-up and phase-noise measurement in Python, with its tests in
  `tests/`.
- `rtl/`: the wake-up sequencer.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `layout/`: the klayout.db script that draws the stacked doubler core, and its plot script.
- `tools/`: the Vtune trim search and the one-run `make sim` job.
- `doc/`: the design review table and the design notes.

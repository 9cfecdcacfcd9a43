# vibra-phase

vibra-phase is an eight-phase delay-locked loop that clocks the eight-way time-interleaved ADC of a 16 GS/s
receiver. From a 1.8 to 2.2 GHz reference (2 GHz nominal) it delivers eight phases T/8 apart, ck045 to ck360,
one per sub-ADC. The line is eight current-starved delay cells with a 3-bit capacitor bank for bands, between a
front and an end dummy cell. A start-controlled phase-frequency detector built from TSPC flops compares ck360 with
ck000: while start is low the pump presets vctrl to vpre, where the line is shorter than one period, so the loop
only lengthens the line and never locks on a harmonic. Sense-amplifier flops and a bang-bang arbiter check the
lock, a divide-by-4 on the twin path retimes their results for the 500 MHz controller, which runs the band
search, the pump trim and lock detection. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V.

```
 ref ─┬─ preamp ─line── front dummy ─ck000─ cell ─ck045─ … ─ cell ─ck360─ end dummy
      │     │                          │                        │
      │     │                     loop buffer              loop buffer
      │     │                          ├────────── pfd ─────────┤
      │     │                          │      (start, ready)    │
      │     │                          │          up, dn        │
      │     │  ready ─ preset ─ charge_pump (5 + icode units) ─ vctrl ─ bias ─ vbp, vbn ─ every cell
      │     │                          │     Cloop 1 pF         │
      │     │       ck000, ck045, ck360 ─ arbiter (±T/(8K), calibrated) ─ late
      │     └twin─ twin dummy ─ half_cell ─ sampling clock ─ saff ×8 (ck045..ck360) ─ word
      │                └─ phase_buffer ─ dclk ─ divider ÷4 ─ clk4 ─ retime (word, late) ─ controller (rtl/)
      │                                   └─ edge_monitor ─ missing ─ controller
 ck045..ck360 ─ phase_buffer ─ sampler load (10 fF each)
```

## Results

Every figure below comes from the sign-off run of a clean clone of commit c03c893 (`.ci/run`, 8 cores, with the
arbiter grid of `make arbiter-grid` running beside it for its first 20 minutes), from the bench named in the last
column: "schematic" is a transistor run without layout, "model" the per-cycle loop model fitted at that corner
from the model bench's own block runs, "layout" the routed controller. Every device carries its diffusion. The rows
in bold are missed and on `signoff/pending`: the arbiter window at tt and ss_hot, and one 10 MHz point at tt where
the model's band search, on the arbiter's uncalibrated threshold, keeps another band than the bench's band test.
That run ended SIGNOFF FAIL, because the second row was not yet on the list. Only a last line of SIGNOFF PASS is
signed off.

| Figure | tt | ss_hot | ff_cold | Limit | Bench |
|---|---|---|---|---|---|
| lock on the whole transistor deck from the real start-up, 2 GHz | 1 | 1 | 1 | 1 | loop, schematic |
| static phase error \|mean of t(ck360) − t(ck000) − T\| (ps) | 1.06 | 0.29 | 2.10 | 5 (stretch 2) | loop, schematic |
| drift of the error over the last 32 cycles (ps) | 0.02 | -0.14 | 0.06 |  | loop, schematic |
| model against transistors from release, worst of rate, final error and track (%) | 2.3 | 1.8 | 5.6 | 20 | loop, schematic and model |
| power in lock (mW) | 4.97 | 3.81 | 7.06 | 20 at tt | loop, schematic |
| line from a drained vctrl against its vpre delay at the first band vote (ps) | 0.01 | 0.17 | 0.00 | 2 (the project's own row) | loop, schematic |
| lowest / highest reference the search can lock (GHz) | 0.53 / 3.11 | 0.45 / 2.34 | 0.64 / 4.17 | ≤ 1.8 / ≥ 2.2 | delay_line, schematic |
| least band overlap (%) | 83 | 73 | 90 | 20 | delay_line, schematic |
| worst adjacent spacing error, 20 seeds (ps) | 1.90 | 1.75 | 1.87 | 3 | spacing, schematic |
| pump offset at zero skew, worst over window and codes (ps) | 2.81 | 3.69 | 2.99 | 4 | pump, schematic |
| static error from mismatch, worst of 20 seeds (ps) | 4.47 | 4.60 | 4.32 | 5 | pump, schematic |
| self-test wrong words / least sampling margin (ps) | 0 / 11.364 | 0 / 10.176 | 0 / 12.724 | 0 / 10 | selftest, schematic |
| arbiter offset, worst of 20 seeds, untrimmed (ps) | 1.18 | 1.49 | 0.99 | 2 | arbiter, schematic |
| arbiter window edges after calibration, 20 seeds, 2 GHz (ps) | **4.99** to 6.76 | **4.80** to 6.73 | 5.39 to 6.59 | 5 to 7 | arbiter, schematic |
| model's line against the delay-line bench at vpre, worst band (%) | 0.078 | 0.337 | 0.088 | 0.5 (the project's own row) | model and delay_line deck |
| 10 MHz points where the model's search keeps another band than the band test on the bench's line | **1** | 0 | 0 | 0 (the project's own row) | model and delay_line deck |
| loop bandwidth after trim, every 10 MHz from 1.8 to 2.2 GHz (MHz) | 37.1 to 51.1 | 34.0 to 48.7 | 35.3 to 43.4 | 30 to 60 | model |
| lock from reset, band search included (ns) | 169 | 133 | 222 | 1000 | model with the controller RTL |
| harmonic locks | 0 | 0 | 0 | 0 | model with the controller RTL |
| lock vctrl from the window edges, 1.8 to 2.2 GHz in 10 MHz steps (mV) | 77 | 70 | 83 | 50 | model with the controller RTL |
| added random jitter at ck360, 10 kHz to 1 GHz, estimate (ps rms) | 0.88 | 0.92 | 0.71 | 4 | model and noise budget |
| controller cases failed / run, unknown outputs after reset | 0 / 27, 0 |  |  | 0 / at least 6, 0 | logic, RTL in Icarus with the model |
| edge monitor trip after the last edge (ns), false trips | 4.5 to 4.5, 0 | 6.5 to 6.6, 0 | 2.8 to 2.8, 0 | 2 to 10, 0 (the project's own rows) | edge_monitor, schematic |
| controller routed at 550 MHz: worst setup slack (slow corner) / worst hold slack (fast corner), 5% derate (ps) | 50.3 / 23.9 |  |  | ≥ 0 / ≥ 0 | flow, layout |
| controller route violations | 0 |  |  | 0 | flow, layout |
| controller nets over the libraries' slew / capacitance limit, either clock | 0 / 0 |  |  | 0 / 0 (the project's own rows) | flow, layout |
| area of the analog part, estimate from the devices (um²) | 4994 | | | | `python3 -m vibra.area` |

The CI run of a clean clone of 9c5494a (64.7 minutes) is the latest: `doc/results.rst` and `doc/cpu.rst` hold
its figures. It locked the loop at every corner with static errors of 1.07, 0.30 and 2.11 ps and the arbiter's window
at 5.15 to 6.90, 5.02 to 6.55 and 5.05 to 7.42 ps, and it missed the self-test margin at ss_hot (9.69 ps) on
one-stage dummy tap buffers, which the present netlist no longer has. The table above keeps the run of c03c893
until a run of the present netlist replaces it.

Every device carries its source and drain diffusion from one per-fin figure, checked against the kit's extracted
inverters (`make diffusion`, datasheet, Operating conditions). The doubled wire load (`make wire2`) and the crossings
(`make crossings`) were run on the design before those loads and have not been rerun; their tables in the datasheet
say so, and `signoff/pending` lists them with the rows still open. `make loops` ran the loop bench at 1.8 and
2.2 GHz at every corner on the present design (`doc/loops.rst`): every run locked, with agreement 2.1 to 6.6%. The datasheet (`doc/datasheet.rst`) is the
reference manual: ports, registers, sequences, the controller's layout, area, power and the plots; `doc/results.rst`
lists every figure and `doc/cpu.rst` the CPU time of each bench in the same run, and
`doc/failures.rst` every design failure with its cause and fix or its attempts.

![tuning curves at three corners](doc/tuning.png)

![lock from start at tt](doc/lock_tt.png)

![phase noise by source at tt, estimate](doc/phase_noise_tt.png)

![routed controller, layout](doc/controller.png)

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, which the project needs and does not carry. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`. |
| ngspice 45 with OSDI | every bench |
| ASAP7 kit under `PDK_ROOT` | BSIM-CMG models and the INVx2 cell that drives the reference |
| Icarus Verilog 13 and cocotb | the controller's bench around the loop model, and its reset test. Icarus 13 does not support the unpacked array parameter in `rtl/trim.svh`, so these benches compile `controller.sv` with the same table written as constant nets. |
| OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD, Yosys (read_slang) and KLayout | the controller from RTL to a routed layout on the kit's asap7 platform (`flow/run.sh`) and its timing at the slow and fast corners |
| Python 3.11 with numpy, scipy, pytest, cocotb, matplotlib | measurement code, the loop model, benches, tests, plots |

## Use

Set-up, once (both are also done by `make loop` and `make test` on a fresh clone):

```
bash .ci/install
make
```

The main job, the closed loop on transistors at tt from the real start-up, printing its figures (the reference
is 2 GHz unless FREF is given):

```
make loop FREF=2.15e9
```

The tests, pytest and then the whole sign-off:

```
make test
```

`make delay-line` prints the tuning figures at tt, and `make flow` takes the controller through the stock
OpenROAD flow into `build/flow/run` and prints its slack at both corners, its cells, area and power. Outside CI, `make wire2` runs every bench at every corner
with 0.3 fF wire loads into `build/wire2` and writes `doc/wire2.rst`, and `make crossings` runs the block benches
at the crossings into `build/crossings` and writes `doc/crossings.rst` and `doc/crossings_rows.rst` (each about
an hour on 8 cores). After `make test` and `make wire2`, `make report` writes the bench figures, the CPU table,
the margin table at both wire loads, the area estimate, the controller's layout table and the four plots from that
sign-off run.
`python3 -m vibra.model --trim FIT...` regenerates `rtl/trim.svh` from the fits that the model bench writes. Outside
CI, `make loops` runs the loop bench at 1.8 and 2.2 GHz at every corner into `build/loops` and writes
`doc/loops.rst`, and `make diffusion` checks the per-fin diffusion figure against the kit's extracted INVx2 and INVx8.

## Contents

| Folder | What it holds |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parents `delay_line.sp` and `dll.sp` |
| `benches/` | the plain ngspice decks of every bench; each command writes an `include.sp` beside its copy |
| `vibra/` | measurement code, the loop model (`model.py`), the noise budget (`noise.py`) and the command benches |
| `rtl/` | the controller and its generated trim table |
| `flow/` | the flow's configuration, constraints in ps and fF, the script that runs the stock flow and the timing report of the routed block |
| `tests/` | pytest cases, the controller's cocotb cases in `tests/logic/`, planted faults in `tests/faults/`, inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, CPU table, plots |

## Ports of the top (`dll`)

| Port | Direction | Description |
|---|---|---|
| ref | in | 2 GHz reference, full swing |
| start | in | low: detector held, vctrl preset to vpre; high: the loop runs from the next ck000 edge |
| band0..band2 | in | capacitor bank code, band 0 fastest |
| icode0..icode3 | in | pump current, 5 + icode units |
| wsel0, wsel1 | in | arbiter skew: wsel0 +1 stage, wsel1 −1 stage (T/(8K) once calibrated), neither 0 |
| mode0, mode1 | in | arbiter mode: 0 normal, 1 zero (ck000 on both inputs), 2 calibrate |
| kcode0, kcode1 | in | arbiter stages compared with one cell in calibrate mode, K = 9 + kcode |
| step0..step5 | in | arbiter stage trim, 32 at reset |
| offset0..offset4 | in | arbiter offset trim, 16 at reset |
| clear | in | clears the missing-reference latch |
| p045..p360 | out | the eight phases, each buffered for a 10 fF sampler |
| clk4 | out | controller clock, reference divided by 4 |
| word1_r..word8_r | out | self-test word (ck045 first) retimed on the falling edge of clk4 |
| late_r | out | arbiter result retimed on the falling edge of clk4 |
| missing | out | latched when the reference stops for 2 to 10 ns, until clear |
| ready | out | start flop output |
| vctrl | inout | loop control voltage |
| vdd_arbiter_buffers, vdd_arbiter_legs, vdd_arbiter_chains, vdd_arbiter_sampler, vdd_arbiter_bias | supply | the arbiter's tap buffers, source legs, chains, sampler and timer, and bias with trims and decode, each on its own pin so that the loop bench measures its power by group; tied to vdd in the product |
| vdd, vss | supply | 0.70 V ± 5% |

The controller (`rtl/controller.sv`) takes clk4, rst_n, word[7:0] (word[7] is ck045), late and missing, and
drives start, band, icode, wsel, clear_missing, lock, lost and calib_fail. Its registers are listed in the
datasheet. The controller does not drive the arbiter's mode, kcode, step and offset pins yet, so the loop bench
holds them at the arbiter's reset state: normal mode, kcode from the reference, step code 32 and offset code 16.

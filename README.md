# vibra-phase

vibra-phase is an eight-phase delay-locked loop that clocks the eight-way time-interleaved ADC of a 16 GS/s
receiver. From a 2 GHz reference it delivers eight phases 62.5 ps apart, ck045 to ck360, one per sub-ADC. The
line is eight current-starved delay cells with a 3-bit capacitor bank for bands, between a front and an end
dummy cell. A start-controlled phase-frequency detector built from TSPC flops compares ck360 with ck000, so the
loop always starts from the shortest line and locks to one period, never a harmonic. Sense-amplifier flops and a
bang-bang arbiter check the lock, and a divide-by-4 retimes their results for the 500 MHz controller. It is a
pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V.

```
 ref ─┬─ preamp ── front dummy ─ck000─ cell ─ck045─ … ─ cell ─ck360─ end dummy ─ck405
      │                          │                              │                 │
      │                     loop buffer                    loop buffer       loop buffer
      │                          ├──────────── pfd ─────────────┤                 │
      │                          │       (start, ready)         │                 │
      │                          │           up, dn             │                 │
      │     ready ─ preset ─ charge_pump ─ vctrl ─ bias ─ vbp, vbn ─ every cell   │
      │                          │     Cloop 1 pF               │                 │
      │                          └── arbiter (ck360 or ck405, −6/0/+6 ps) ─ late ─┘
      └─ twin ─ twin dummy ─ half_cell ─ sampling clock ─ saff ×8 (ck045..ck360) ─ word
                       ck180 loop buffer ─ divider ÷4 ─ clk4 ─ retime (word, late) ─ controller
 ck045..ck360 ─ phase_buffer ─ sampler load (10 fF each)
```

## Results

Every figure is from the schematic (transistors, no layout), made by the benches named in the last column in
the sign-off run of a clean clone (`.ci/run`). That run ends SIGNOFF OPEN: lock_typical, static_phase_error,
power and the three range rows are met, and every other row is in `signoff/pending`, which CI prints.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| locked (error within ±1 ps of its mean over the last 32 cycles, mean inside ±6 ps, word 00001111) | 1 | 0 | 1 | 1 | loop bench, schematic |
| static phase error, \|mean of t(ck360) − t(ck000) − T\| (ps) | 0.45 | 1.64 | 0.25 | 5 | loop bench, schematic |
| power in lock (mW) | 1.88 | 1.24 | 2.32 | 20 at tt | loop bench, schematic |
| self-test word in lock | 00001111 | 00001111 | 00001111 | 00001111 | loop bench, schematic |
| lowest reference covered (GHz) | 0.81 | 0.74 | 1.34 | 1.8 | delay_line bench, schematic |
| highest reference covered (GHz) | 3.54 | 2.28 | 5.45 | 2.2 | delay_line bench, schematic |
| least band overlap (%) | 86 | 66 | 88 | 20 | delay_line bench, schematic |
| K_d at the 2 GHz lock point (ns/V) | 1.41 | 1.08 | 2.19 | 1.2 to 3 (plan) | delay_line bench, schematic |

The loop bench presets the band that the band search would keep and a vctrl that starts ck360 25 ps early, then
runs 100 reference cycles of the whole transistor deck at icode 7. At ss_hot the loop has not settled within
100 cycles, so lock_corners is pending. The range is measured from the window top down to 0.30 V in 50 mV
steps, not to the window bottom of 0.15 V, where the starved line no longer passes a clock; the lowest reference
is therefore an upper bound. `doc/results.rst` lists every figure of the
sign-off run at every corner, and `doc/cpu.rst` its CPU time.

![tuning curves at tt](doc/tuning_tt.png)

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list. |
| ngspice 45 with OSDI | every bench |
| ASAP7 kit under `PDK_ROOT` | BSIM-CMG models and the INVx2 cell that drives the reference |
| Python 3.11 with numpy, scipy, pytest, cocotb, matplotlib | measurement code, benches, tests, plots |

## Use

Set-up, once:

```
bash .ci/install
make
```

The main job, the closed loop on transistors at tt, printing its figures:

```
make loop
```

The tests, pytest and then the whole sign-off:

```
make test
```

`make delay-line` prints the tuning figures at tt. After `make test`, `make report` writes the bench figures,
the CPU table and `doc/tuning_tt.png` from that sign-off run.

## Contents

| Folder | What it holds |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parents `delay_line.sp` and `dll.sp` |
| `benches/` | check decks of single blocks, and the behavioural detector and pump used to close the first loop |
| `vibra/` | measurement code and the command benches `delay_line` and `loop` |
| `tests/` | pytest cases, with inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, CPU table, plots |

## Ports of the top (`dll`)

| Port | Direction | Description |
|---|---|---|
| ref | in | 2 GHz reference, full swing |
| start | in | low: detector held, vctrl preset to vtop; high: the loop runs from the next ck000 edge |
| band0..band2 | in | capacitor bank code, band 0 fastest |
| icode0..icode2 | in | pump current, 4 + icode units |
| wsel0, wsel1 | in | arbiter skew: wsel0 +6 ps, wsel1 −6 ps, neither 0 |
| band_test | in | arbiter compares ck405 in place of ck360 |
| p045..p360 | out | the eight phases, each buffered for a 10 fF sampler |
| clk4 | out | controller clock, reference divided by 4 |
| word1_r..word8_r | out | self-test word (ck045 first) retimed on the falling edge of clk4 |
| late_r | out | arbiter result retimed on the falling edge of clk4 |
| ready | out | start flop output |
| vctrl | inout | loop control voltage |
| vdd, vss | supply | 0.70 V ± 5% |

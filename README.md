# HAYRET

HAYRET is a 16-word by 16-bit register file for SKY130 (sky130A, 1.8 V devices), with one write
port and one read port, designed at transistor level. Its 8T cell keeps every bit in standby
on an array rail collapsed to 0.6 V, with NMOS reverse body bias applied through a deep n-well
and latch devices drawn at twice the minimum length to narrow the spread of the data retention
voltage ("SRAM Cell Optimization for Ultra-Low Power Standby", Sections 2.2 and 6). The pins,
timing and standby sequence are described in [the datasheet](doc/datasheet.rst).

```
  vdd (always on)                                    vret 0.6 V          vnb -0.4 V
    |                                                    |                   |
  +-+-----------------------------+  ret   +-------------+---+        +------+---------+
  | sequencer (standard cells)    |------->| array header    |        | bias switch    |
  | ready asleep access_en iso_n  |        | PMOS vdd->vdda  |  bias  | pwa->vss       |
  | wl_clamp p_off p_dis bias ret |--------|-----------------|------->| pwa->vnb       |
  +-+-----------------------------+        | NMOS vret->vdda |        +-------+--------+
    | p_off, p_dis                         +--------+--------+                |
  +-+------------------+                            | vdda                    | pwa
  | periphery header   |--- vddp ---+      +--------+-------------------------+--------+
  +--------------------+            |      | 16 x 16 8T array in a deep n-well pocket  |
  wa we clk -> write decoder -------+----->| wwl[15:0]                                 |
  ra re clk -> read decoder  -------+----->| rwl[15:0]                                 |
  d         -> write drivers -------+----->| wbl[15:0] wblb[15:0]                      |
             <- read columns <------+------| rbl[15:0]                                 |
                (precharge, keeper, sense, +-------------------------------------------+
                 latch opened by a replica column)
                     | rdata (vddp)
             output isolation (vdd) -> q[15:0]
```

## Results

Every figure below comes from the transistor schematic (no layout is drawn yet) with junction
areas and estimated wire loads, simulated in ngspice by `signoff sim` at the corner named. A
row's limit is the specification's.

| row | figure | limit | result | run |
|---|---|---|---|---|
| function_typical | rw.errors | 0 bits | 0 | rw, tt, schematic |
| checkerboard | rw.errors | 0 bits at every corner, extracted | 0 at tt, ss, ff, sf and fs | rw, schematic |
| read_access | rw.access_ns | 5 ns at ss 1.62 V, extracted | 2.11 ns at ss (tt 1.37, ff 0.92, sf 1.22, fs 1.75) | rw, schematic |
| startup | startup.errors | 0 checks | 0 at every corner | startup, schematic |
| standby_retention | standby.errors | 0 bits | 0 at every corner | standby, schematic |
| wake_to_read | standby.wake_ns | 200 ns | 111 to 112 ns at every corner | standby, schematic |
| standby_power | power.standby_pct | 20% at tt, 27 and 125 C | 14.9% at 27 C, 13.6% at 125 C | power, schematic |
| read_energy | energy.read_pj | 4 pJ | 2.73 pJ (checkerboard words; all-on words 2.32 pJ) | energy, tt, schematic |
| retention_snm | snm.hold_mv | 50 mV, mean minus 3 sigma, 125 C | 230 mV at tt | snm, schematic, 30 mismatch samples |

The rw and standby figures at ff come from single `signoff sim` runs made after those benches
were changed to start from initial conditions (see `doc/failures.rst`). The other figures come
from the last whole `signoff run`.

Idle power with the clock stopped at tt is 84.9 nW at 27 C and 8.63 uW at 125 C (power bench).
The peak p-well excursion over standby entry and wake is 27 to 37 mV at tt, ss, sf and fs
(standby bench).
The p-well and deep n-well junctions of the array are linear capacitance estimates in these
runs, so their leakage is not in the standby figure (see `signoff/pending`).

The figures at every corner are those of the last `signoff run`, whose table is left in
`build/signoff/hayret/`. The rows not met yet, and the parts not built yet, are listed in
`signoff/pending` with their reasons.

## Setting up and running

The project needs the SKY130 PDK in `$PDK_ROOT`, ngspice, Yosys (with `read_slang`), Python 3
with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every
row of the specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make rw` | builds the netlists and runs the whole circuit writing and reading checkerboard words at tt |
| `make test` | runs the tests of the measurement code |
| `make signoff` | runs every bench at every corner and judges each row |
| `bash .ci/run` | installs what is missing, builds, tests and runs `signoff run` on each configuration |

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits; `array.spice` and `hayret.spice` are typed out by `scripts/gen_netlists.py` |
| `rtl/` | the standby sequencer in SystemVerilog, mapped to the PDK's standard cells by `scripts/synth_sequencer.tcl` and `scripts/netlist_sequencer.py` |
| `benches/` | ngspice decks; `benches/stim/` holds the host programs typed out by `scripts/gen_stimulus.py` from `hayret/stimulus.py`; `benches/blocks/` holds block testbenches run by `make blocks` |
| `hayret/` | host programs and the measurement code that turns waveforms into figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the planted faults |
| `doc/` | datasheet, design review and design failures |

## CPU time of the benches

One ngspice run, with one thread, measured on this machine with four to seven other runs going at
once, after the maximum step was raised to 0.5 ns. About four minutes of each whole-circuit run is the expansion of the netlist
before the analysis starts.

| bench | runs at tt | wall time |
|---|---|---|
| rw | 1 | 8 to 11 min |
| standby | 1 | 15 to 20 min |
| startup | 1 | 8 min |
| power | 2 (27 and 125 C) | 15 min |
| energy | 1 | 12.5 min (before the step change) |
| snm | 30 mismatch samples | 2.4 s |
| skew | 1 | under 1 s |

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

Every row of the specification is met. The datasheet's Results section lists each row with its
worst figure, corner, source (extracted array, schematic, model, RTL or routed layout) and
bench. The array is drawn (`scripts/draw_array.py`) and extracted with its wiring capacitance,
and every whole-circuit bench simulates that extracted array with the other blocks as transistor
schematics. sign-off labels those rows "met on the schematic" because the blocks other than the
array have no layout, while the array in every run is the extracted one. A row's limit is the
specification's.

The array configuration (`signoff/array.toml`, kind analog) passes DRC in KLayout and Magic,
matches the array's schematic in LVS (2048 devices) and meets its own row on the extracted array
(`signoff run signoff/array.toml`, SIGNOFF PASS):

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| read_path | array_read.read_ns | 1.5 ns | 0.781 | 1.196 | 0.561 |

Its planted layout fault, a read bitline via left out of the cell, is caught by LVS. The
planted circuit faults are caught by retention_snm (a pull-up gate tied to its own output) and
by drv_model_error (the nfet bodies of each latch half tied to VSS, error_mv 36.2 to 58.3 mV at
ss, tt and ff), and the planted
logic fault (wake releasing the p-well bias in the same step as the array rail) by
sequencer_bench.

### Crossings

Each block's shortest bench was run once, outside CI, at the crossings of process, temperature
and supply that the locked corners do not reach. The bias switch and the array header now
carry these crossings as rows of their own (`at = {temp = [-40, 125], vdd = [1.62, 1.98]}` at
every corner). The other runs were made by hand with `signoff sim ... --corner P --at temp=T
--at vdd=V`, or with the block testbench edited for that corner.

| block | bench | ss -40 C 1.62 V | ff 125 C 1.62 V | fs 125 C 1.62 V | sf -40 C 1.62 V | sf -40 C 1.98 V |
|---|---|---|---|---|---|---|
| bias switch | bias_switch, entry / wake ns | 4.70 / 4.07 | 4.32 / 3.71 | 5.58 / 4.77 | 3.87 / 3.44 | 2.61 / 2.30 |
| array header | array_header, wake ns / wake kick mV | 16.84 / 48.9 | 8.93 / 105.5 | 11.05 / 123.6 | 14.06 / 41.5 | 8.07 / 77.8 |
| array, extracted | array_read, read_ns | 1.216 | 0.770 | 1.024 | 0.946 | 0.648 |
| pocket | pocket testbench, errors (own card against the PDK's, current balance) | 0 | 0 | 0 | 0 | (no VDD in the bench) |
| bitcell | snm at VRET, mean - 3 sigma of 30 samples, mV | 121.8 | 229.9 | 178.5 | 74.4 | (no VDD in the bench) |
| bitcell | drv, error_mv / worst256_mv, 2 samples, schematic | not measured | 3.2 / 137.0 | 3.1 / 248.7 | not measured | (no VDD in the bench) |
| sequencer | sequencer testbench, errors | 0 | 0 | 0 | 0 | 0 |
| whole circuit | rw, errors / read access ns, extracted array | 0 / 2.37 | 0 / 1.437 | 0 / 1.871 | 0 / 1.846 | 0 / 1.205 |
| whole circuit | standby, errors / wake ns, extracted array | 0 / 112.28 | | | | |
| whole circuit | startup, errors, extracted array | | | | 0 | |

The standby bench at ss -40 C 1.62 V first failed its hold check, because its judged hold
began before the array rail had settled. After the hold was lengthened, as `doc/failures.rst`
describes, it read every word back, woke in 112.28 ns and held VDDA within 0.3 mV of VRET and
PWA at VNB through the judged hold. The startup bench ran at sf -40 C 1.62 V, the crossing at
which the rw bench had misread under trapezoidal integration, with 0 errors. Both runs used
the decks with KLU described under CPU time, and the rw bench, run again with them at the four
1.62 V crossings, gave the same errors and read access times as the table. The empty cells of the whole-circuit rows were not
run.

The crossing runs above were made with the write access devices at minimum length. After
they were lengthened to 0.25 um, the rw bench was run again at fs -40 C 1.62 V, the locked
corner where a write is hardest, and at sf -40 C 1.62 V, with 0 errors and 1.861 and 1.85 ns.
The standby bench at ss -40 C 1.62 V (0 errors, wake 112.28 ns), the startup bench at sf
-40 C 1.62 V (0 errors), and the snm and array_read benches at all four 1.62 V crossings were
also run again, and snm and array_read gave the figures of the table. The drv bench has its
rows at 125 C. At -40 C it fails its own check, because the flips of its VDDA ramp still moved
by more than 1 mV after four halvings of the ramp rate (to a 19.2 s ramp): the leakage that
moves the storage nodes is too small there for a transient ramp. The bias switch, array
header and the other rw crossings were not repeated. The drv bench, whose rows name ss, tt and ff, was
also run at sf and fs at 125 C, where the latch is skewed (the datasheet gives the figures).

The bias switch failed at first (1.4 us entry at ss -40 C 1.62 V and about 30 us at sf -40 C
1.62 V), the array header's wake missed its 20 ns step at ss and sf -40 C 1.62 V, and the
whole circuit misread its first word at sf -40 C 1.62 V through a numerical event in the
trapezoidal integration. The figures above are those after the repairs described in
`doc/failures.rst`. The bias switch and array header figures are from their rows in the CI run
above (schematic), the array figures from `signoff sim` of its configuration with sf and fs
corners added in a scratch copy, the snm, sequencer and pocket figures from hand runs on the
schematic, and the rw
and standby figures from hand runs on the extracted array with gear integration.

## Setting up and running

The project needs the SKY130 PDK in `$PDK_ROOT`, ngspice, Yosys (with `read_slang`), Magic,
Netgen, KLayout, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`, Python 3 with
the packages in `requirements.txt`, and `signoff`, the sign-off
command that judges every row of the specification. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | types out the netlists and host programs, maps the sequencer and draws the array (`build/gds/array.gds`) |
| `make rw` | builds everything and runs the whole circuit writing and reading checkerboard words at tt |
| `make test` | runs the tests of the measurement code, the DRV model and the logic benches' readers |
| `make blocks` | runs the block testbenches in `benches/blocks/` at tt |
| `make records` | runs the same-address read and the power bench at gmin 1e-16 at tt |
| `make plots` | runs the benches behind the datasheet's curves into `build/plots/` and draws them, with the array's layout, into `doc/` |
| `make signoff` | runs every bench at every corner and judges each row |
| `signoff run signoff/array.toml` | DRC, LVS and extraction of the drawn array, its read row and its layout fault |
| `bash .ci/run` | installs what is missing, builds, tests and runs `signoff run` on each configuration |

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits; `array.spice` (flat, from `bitcell.spice`) and `hayret.spice` are typed out by `scripts/gen_netlists.py` |
| `scripts/` | netlist and host-program generators, the array's drawing script (`draw_array.py`, klayout.db), the datasheet's plots and the logic benches |
| `rtl/` | the standby sequencer in SystemVerilog, mapped to the PDK's standard cells by `scripts/synth_sequencer.tcl` and `scripts/netlist_sequencer.py` |
| `tb/` | the sequencer's self-checking Icarus testbench and its reset test, run on the RTL and the mapped netlist by `scripts/sequencer_bench.py` |
| `flow/` | the sequencer's configuration and constraints for the stock OpenROAD flow, run by `scripts/flow_sequencer.py` |
| `model/` | the DRV model of the cell and the drv bench that fits it and compares it with transistors (`python3 -m model.bench`) |
| `benches/` | ngspice decks; `benches/stim/` holds the host programs typed out by `scripts/gen_stimulus.py` from `hayret/stimulus.py`; `benches/blocks/` holds block testbenches run by `make blocks` |
| `hayret/` | host programs and the measurement code that turns waveforms into figures |
| `signoff/` | the sign-off configurations of the whole circuit and of the drawn array, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the DRV model and the logic benches' readers, their inputs (`tests/cases/`) and the planted faults |
| `doc/` | datasheet, design review and design failures |

## CPU time of the benches

The whole `.ci/run` took 35.7 minutes on 8 cores in the run of commit 68db930 (about 165
CPU-minutes). Most of it is the 18 whole-circuit runs, six at once because each holds about
3.1 GB. With ngspice's default solver six at once ran each about 1.8 times slower than one
alone, because they share memory bandwidth. With KLU the rw deck took 4.5 min alone at tt and
4.0 to 5.9 min six at once. The whole-circuit decks solve with KLU (`doc/failures.rst` gives
the timing that led to it), and the power deck starts from initial conditions and steps up to
5 ns in its stopped-clock windows. The run before these changes took 83 minutes (452
CPU-minutes).

| bench | runs | wall time of one run, six at once |
|---|---|---|
| rw | 5 corners | 4.0 to 5.9 min |
| startup | 5 corners | 8.7 to 11.3 min |
| standby | 5 corners | 9.1 to 13.8 min |
| power | 2 (27 and 125 C) | 3.1 and 3.3 min |
| energy | 1 | 14.0 min |
| bias_switch | 5 corners x 4 crossings | 1 s |
| array_header | 5 corners x 4 crossings | 24 to 32 s |
| snm | 5 corners x 30 mismatch samples | under 1 s |
| drv | 3 corners x 2 mismatch samples | 35 to 39 s |
| sequencer | 1 | under 1 s |
| flow | 1 | 52 s |
| planted faults (snm, drv at 3 corners x 2 samples, sequencer) | 3 | 88 s in all |
| array configuration (DRC, LVS, extraction, array_read at 3 corners, fault) | 1 | about 3 min |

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

Every row below comes from the `.ci/run` of commit c6a2214 in a clean clone, with `../shared`
beside it and an empty HOME: `signoff run signoff/hayret.toml` and `signoff run
signoff/array.toml` both ended SIGNOFF PASS, and `signoff/pending` is empty. A row's limit is
the specification's where the specification sets it, and the project's own otherwise.
Whole-circuit rows simulate the extracted array with every other block as a transistor
schematic. sign-off labels them "met on the schematic", because the blocks other than the
array have no layout yet.

| row | figure at the worst corner | limit | corner | source |
|---|---|---|---|---|
| function_typical | 0 bits | 0 | tt | whole circuit, extracted array |
| checkerboard | 0 bits | 0 | every corner | whole circuit, extracted array |
| read_access | 2.357 ns | 5 ns | ss | whole circuit, extracted array |
| startup | 0 checks | 0 | every corner | whole circuit, extracted array |
| standby_retention | 0 bits | 0 | every corner | whole circuit, extracted array |
| wake_to_read | 112.3 ns | 200 ns | ss | whole circuit, extracted array |
| retention_snm | 178.4 mV | at least 50 mV | fs 125 C | schematic bitcell |
| standby_power | 0.69% (0.63% at 125 C) | 20% | tt 27 C | whole circuit, extracted array |
| read_energy | 2.981 pJ | 4 pJ | tt | whole circuit, extracted array |
| drv_model_error | 3.3 mV | 25 mV | ss 125 C | schematic bitcell and model |
| drv_worst_of_256 (stretch) | 167.4 mV | 250 mV | ss 125 C | model |
| sequencer_bench, sequencer_reset | 0, 0 | 0 | | RTL and mapped netlist |
| sequencer_setup_slack, sequencer_hold_slack | 8.092 ns, 0.280 ns | at least 0 | slow, fast | routed sequencer |
| sequencer_route | 0 | 0 | | routed sequencer |
| retention_snm_temperature | 160.8 mV | at least 50 mV | sf -40 C | schematic bitcell |
| retention_snm_tolerance | 123.0 mV | at least 50 mV | sf -40 C, VRET 0.54 V, VNB -0.36 V | schematic bitcell |
| drv_cold_worst_of_256 (stretch) | 230.0 mV | 250 mV | ff -40 C | model |
| drv_cold_bound | 370.0 mV (tt 290.0) | 540 mV | sf -40 C | schematic bitcell |
| bias_entry, bias_wake | 5.206 ns, 4.476 ns | 10 ns | ss 125 C 1.62 V | schematic |
| bias_overlap, bias_errors | 0, 0 | 0 | 20 conditions | schematic |
| header_wake, header_entry | 14.411 ns, 80.866 ns | 20 ns, 100 ns | ss -40 C, ss 125 C, 1.62 V | schematic |
| header_reentry | 80.857 ns | 100 ns | ss 125 C 1.62 V | schematic |
| header_wake_kick, header_entry_kick, header_reentry_kick | 127.5 mV, 26.1 mV, 26.1 mV | 200 mV | fs 125 C 1.98 V | schematic |
| header_droop, header_powerup | 2.86%, 0 mV | 5%, 50 mV | sf -40 C 1.62 V | schematic |
| header_overlap, header_reentry_overlap, header_errors | 0, 0, 0 | 0 | 20 conditions | schematic |
| read_path (array configuration) | 1.120 ns | 1.5 ns | ss | extracted array |
| storage_balance (array configuration) | 1.69% | 10% | every corner | extracted array |
| read_bitline_balance (array configuration) | 0.10% | 10% | every corner | extracted array |

The array configuration also passes DRC in KLayout and Magic and matches the array's schematic
in LVS (2048 devices, 83 ports). The planted faults are all caught: a read bitline via left out
of the cell (LVS), a pull-up gate tied to its own output (retention_snm, -99.5 mV), the nfet
bodies of each latch half tied to VSS (drv_model_error, 42.5 mV) and wake releasing the p-well
bias in the step that raises the array rail (sequencer_bench).

At -40 C the transistors' DRV is bounded from above: each opened cell of two samples of 32 is
held on a VDDA ladder stepped down from VRET in 10 mV levels in one DC sweep at gmin 1e-15,
which only pulls the high node down, so the lowest level that holds lies above the cell's DRV.
Three earlier searches found no figure for every sample (`doc/failures.rst`, `doc/records/`).

### Crossings

The locked corners pair slow with hot and fast with cold. Each block's shortest bench was also
run at the crossings that they leave out. The bias switch, the array header and the cell's
hold SNM carry them as rows of their own, judged in the sign-off run. The other figures come
from `signoff sim ... --corner P --at temp=T --at vdd=V` on the tree of this release, as the
last column says. The bias switch and array header figures are from the `.ci/run` above.

| block | bench, figure | ss -40 C 1.62 V | ff 125 C 1.62 V | fs 125 C 1.62 V | sf -40 C 1.62 V | run |
|---|---|---|---|---|---|---|
| bias switch | bias_switch, entry / wake ns | 4.327 / 3.758 | 3.914 / 3.389 | 4.923 / 4.120 | 3.690 / 3.268 | sign-off rows, schematic |
| array header | array_header, wake ns / re-entry ns | 14.411 / 80.614 | 8.004 / 59.203 | 9.457 / 71.058 | 12.684 / 66.340 | sign-off rows, schematic |
| bitcell | snm, hold SNM at 0.6 V, mean - 3 sigma of 30 samples, mV | 220.0 | 229.8 | 178.4 | 160.8 | sign-off rows at -40 and 125 C, schematic bitcell |
| bitcell | drv, model worst of 256 mV | 197.6 (model only) | 154.2 (125 C row) | 257.5 | the model does not apply | drv_cold_model at -40 C and drv at 125 C, `signoff sim` at fs, schematic bitcell and model |
| array | array_read, read_ns | 1.101 | 0.707 | 0.959 | 0.839 | `signoff sim` of a copy of the array configuration with sf and fs added, extracted array |
| whole circuit | rw, errors / read access ns | 0 / 2.476 | 0 / 1.497 | 0 / 1.923 | 0 / 1.933 | `signoff sim`, extracted array, with the bench settings of this release |
| whole circuit | standby, errors / wake to read ns | 0 / 112.38 | not run | not run | not run | `signoff sim`, extracted array |
| whole circuit | startup, errors | not run | not run | not run | 0 | `signoff sim`, extracted array |

The snm bench has no VDD, so its crossing columns are its temperature ends. The rw figures
come from `signoff sim` on the tree of this release, and are those of the tree before it. The
standby and startup benches take 5 to 8 CPU-minutes a run, so each ran at one crossing, the one
where it had failed before (`doc/failures.rst`), in `signoff sim` on the tree of 681d6ff:
standby at ss -40 C 1.62 V, where its hold check had failed, and startup at sf -40 C 1.62 V,
where the first read after reset had once returned 0x0000. In that standby run the array rail
was 0.2 mV from VRET in the judged hold. They were not run again on this tree, whose changes to
those decks gave the same figures at every locked corner.

## CPU time

Each `.ci/run` below ran in a clean clone with `../shared` beside it and an empty HOME, under
time(1), on one machine, where one rw run at tt alone took 255 s (landed main, `signoff sim`).
A bitcell search of one or two ngspice runs ran beside the first 15 minutes of the run before
the change; nothing else ran beside the others.

| run | tree | cores | wall | CPU, user and system |
|---|---|---|---|---|
| before the change | 6dbc21d | 8 | 41.0 min | 144.8 min |
| after the change | c6a2214 | 8 | 33.3 min | 118.9 min |
| after the change | c6a2214 | 2 (`taskset -c 0,1`) | 69.0 min | 130.8 min |

The change cut the CPU time to 82% of what it was, short of the two thirds aimed at, and the
run fits two cores in 69 minutes. On two cores the same run took 10% more CPU time than on
eight. The whole-circuit benches take node 0 as vss and KLU's default pivot threshold, which
cut rw's analysis at tt from 248 to 173 s with the same iterations. Every row's figure came out
as before, and of the benches' other figures only the last printed digit of a few power and
energy figures moved. The DRV model takes a seventh of its time with the same figures.
drv_cold_bound now runs at five corners, which adds about 6 CPU-minutes. Where the time goes,
and what was tried and not taken, is in `doc/failures.rst`.

| bench | runs | before, min | after, min |
|---|---|---|---|
| standby | 5 corners | 42.7 | 31.4 |
| startup | 5 corners | 33.4 | 28.6 |
| rw | 5 corners | 22.0 | 15.7 |
| power | 2 (27 and 125 C) | 6.8 | 4.9 |
| energy | 1 | 3.9 | 3.3 |
| snm | 900 | 8.4 | 7.7 |
| drv | 3 corners x 2 samples | 5.1 | 3.1 |
| drv_cold_model | 4 corners x 2 samples | 3.3 | 1.7 |
| drv_cold | 2 samples, then 5 corners x 2 samples | 1.4 | 7.2 |
| array_header | 5 corners x 4 crossings | 1.4 | 1.3 |
| flow | 1 | 1.1 | 0.9 |
| planted faults (snm, drv, sequencer) | 3 | 4.8 | 3.1 |

The bench figures are the sums of each run's wall time, with four runs at once, and the faults
are the wall time of their check.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with the
requirements and the plan as their only input. They worked concrete cases through it by
calculation and by reading the PDK's models and Liberty files, and reported only faults that
they could show. The plan was then fixed. A second reading of the plan added the cases S1 to S3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The PDK's sf section is fast NMOS with slow PMOS (fs the reverse), against the comment in
       its library file. A keeper sized at fs 125 C fails at sf 125 C 1.98 V, where fifteen
       conducting-data read stacks droop a held-high read bitline by about 0.5 V in one phase.
       The hard write case (slow NMOS access, fast PMOS pull-up, low supply and cold) ran nowhere.
     - serious
     - sf is 1.98 V 125 C and fs is 1.62 V -40 C. The keeper is sized at sf 125 C. The rw
       bench fills words 2 to 13 with the word that turns every read stack on.
     - skew bench (threshold of each device type at each corner); rw at sf and fs
   * - R2
     - A reset or the supply ramp changes every sequencer output at once, and the two bias
       switches, the array header and retention switch, or the periphery header and discharge
       device can conduct together.
     - serious
     - Break-before-make interlocks inside the bias switch, the array header and the periphery
       header, each driven from one control.
     - startup bench, which counts any interval with both switches of a pair on
   * - R3
     - After the periphery header opens, nothing discharges VDDP, so the standby window sees the
       periphery fed from its decoupling and the header at almost no drain voltage.
     - serious
     - A discharge device pins VDDP at 0 V in standby. The window opens only when C dV/dt of
       VDDA, VDDP and PWA is below 1% of the pin current. Each pin's share is printed.
     - power bench at tt 27 and 125 C (settling figure and VDDP in standby)
   * - R4
     - ngspice's default gmin adds about 1 pA per volt at every junction, more than the real leakage
       at 27 C, and alone reads about 24% for the standby ratio.
     - serious
     - The power deck sets gmin to 1e-15.
     - power bench; the record at gmin 1e-16 (``make records``)
   * - R5
     - Always-on logic leaks the same in idle and standby, and a large sequencer alone would take
       about a quarter of the idle power.
     - serious
     - The sequencer is a step counter with registered outputs, 11 flip-flops and 46 cells.
     - power bench, with each pin's share printed
   * - R6
     - At 125 C a storage node's drain junctions leak about 20 times the body-biased subthreshold
       current, so a model without them misses DRV by 40 to 75 mV.
     - serious
     - The model adds each node's junction current to the current balance, with the cell's own
       junction areas. On transistors the junctions lower DRV rather than raise it, because they
       pull the low node below VSS and starve the opposite pull-down (tt 125 C, sample 1: 111.9
       mV with the junctions, 133.6 mV with every junction area zeroed, both with the write
       access devices at minimum length). Without the term the model's highest DRV was 6 to 31
       mV high. A fault that zeroes the junction areas cannot test the model, because the model
       reads the same areas and follows it (error_mv stayed at 1.3 and 2.4 mV), so the planted
       fault ties the bodies of each latch half's nfets to VSS instead.
     - drv_model_error at ss, tt and ff at 125 C; the model test with and without the junction
       term; the half_bodies_on_vss fault
   * - R7
     - The CPU time of the whole-circuit benches at every corner exceeds the CI aim.
     - serious
     - Clocks stop during holds, time steps are set per bench, background words are placed by
       initial condition, and faults aim at the short snm bench.
     - the CPU table in the README
   * - R8
     - Precharge and the read wordline's fall start together, so precharge fights a conducting
       stack and races the latch.
     - minor
     - Precharge is enabled by clk high and the return of a dummy read wordline, which is loaded
       like a real one. The latch closes from the earlier clock branch.
     - rw and energy benches
   * - R9
     - A read in the cycle that raises sleep lost its data because the outputs were isolated too
       early.
     - minor
     - dout is captured at the clk rise that ends the access. iso_n falls at entry step 3, two
       cycles after ready.
     - standby bench (a read in the cycle that samples sleep)
   * - R10
     - No pin tells that entry is complete.
     - minor
     - asleep rises at the last entry step. clk must run until asleep is high.
     - standby and power benches stop clk only after asleep
   * - R11
     - At wake VDDA rises fast and its junction to the p-well kicks PWA by 0.7 to 1 V.
     - minor
     - The array header turns on in two stages and the bias switch holds PWA within 0.1 V of
       its rail against the coupled current.
     - standby bench (peak PWA excursion printed)
   * - R12
     - The read energy budget undercounted outputs and clocking.
     - minor
     - Budget restated at 3.2 pJ.
     - energy bench, split by supply
   * - R13
     - The bias switch's level shifter set thick pull-ups with 1.62 V of gate drive against
       cross-coupled pull-downs with 2.02 V (VDD - VNB). With 2 pF on PWA it took 1.6 us to pull
       PWA below -0.3 V at ss -40 C 1.62 V and about 30 us at sf -40 C 1.62 V, so the rail
       collapsed with the p-well still at VSS. No locked corner is cold at low supply with slow
       PMOS.
     - serious
     - A level shifter that flips in nanoseconds at every process, -40 and 125 C, 1.62 and
       1.98 V.
     - bias_switch bench, rows bias_entry, bias_wake, bias_overlap and bias_errors at every
       corner and at each crossing of temperature and supply
   * - R14
     - The standby bench judged only read errors and wake time, so a run in which retention was
       never entered (PWA at 0 V and VDDA at VDD, correct data) passed.
     - serious
     - During the hold VDDA must be within 50 mV of VRET and PWA within 50 mV of VNB, or the
       bench fails. The p-well excursion is taken from the rail that PWA should be on at each
       moment.
     - tests of the standby measurement, with that waveform and with a garbled file
   * - R15
     - Reset was applied only at entry step 5, so the reset path through the bias switch and
       array header interlocks with bias and ret high was never exercised.
     - minor
     - The startup program also resets at entry step 8 with the clock stopped.
     - startup bench (overlap and rails after each reset)
   * - R16
     - The pocket junctions were linear capacitors, because a PDK diode placed in the array had
       left the p-well with a current imbalance of about 100 uA. The PDK's p-well to deep n-well
       diode has a series resistance so small that, with its anode away from 0 V, its current
       is below the resolution of the solver, so it is lost or replaced by a rounding error.
     - minor
     - The p-well to deep n-well and substrate to deep n-well junctions, anodes at the p-well
       and the substrate, with areas and perimeters of the drawn pocket, in a block of their own
       outside the array cell. The substrate junction is the PDK's diode, and the p-well junction
       the PDK's card without its series resistance.
     - pocket block testbench (against the PDK's card, and the current balance at -0.4 V),
       standby and power benches
   * - S1
     - A read and a write to the same word in one cycle returns neither the old nor the new data.
     - minor
     - The host must not read the word that it writes in the same cycle, and must forward din
       instead. The datasheet states the rule.
     - not simulated yet (pending)
   * - S2
     - The last access before standby is dropped, because the host samples ready high at the
       rise at which the sequencer samples sleep, and the decoders were gated by ready.
     - serious
     - The decoders are gated by access_en, which falls one cycle after ready. The later entry
       steps moved back by one cycle.
     - standby bench (a write and a read launched at the rise that samples sleep)
   * - S3
     - The energy bench discharged only half the read bitlines, and words with every read stack
       on cost more.
     - serious
     - The energy bench reads checkerboard words in turn and all-on words in turn, and reports
       the larger energy.
     - energy bench

A review of the signed-off design, with the array drawn and extracted, added the cases R17 to
R29 and R36. Its reviewers ran block decks and the array's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - A wake of one cycle, or a short reset in standby, returned ret high before the array
       header's hold delay had recovered, so the re-entry drove the retention switch at full
       strength at once. VRET sank 1.78 mA at sf 125 C and 2.28 mA at ff -40 C (1.98 V), against
       0.37 mA in a normal entry.
     - weakness
     - Two reset devices restore both delay nodes from switch_en on every wake. VRET now sinks
       0.368 and 0.355 mA in the re-entry at those crossings, the same as in the entry.
     - array_header bench: a 20 ns wake and re-entry, rows header_reentry, header_reentry_kick
       and header_reentry_overlap, and the re-entry's VRET sink current held to 1.25 times the
       entry's in header_errors, every corner at -40 and 125 C, 1.62 and 1.98 V
   * - R18
     - No row ran retention below 125 C, and VRET and VNB had no tolerance.
     - minor
     - Rows run the snm bench at every corner at -40 and 125 C, and again with VRET 10% low and
       VNB at either end of -0.36 to -0.44 V. The datasheet states those tolerances.
     - rows retention_snm_temperature and retention_snm_tolerance
   * - R19
     - The datasheet did not require rst_n low while VDD ramps, and flops that power up at
       random can drop the first write.
     - weakness
     - Host rule in the datasheet: rst_n low until VDD is within its range.
     - datasheet, Operation; startup bench (VDD ramp with rst_n low)
   * - R20
     - The plan said that no access can run during a mode change, but access_en stays high for
       the cycle after ready falls and rises with ready at wake.
     - weakness
     - The datasheet says which accesses execute during entry and wake.
     - datasheet, Operation; standby bench (an access launched at the rise that samples sleep)
   * - R21
     - The drawn halves were shifted, not mirrored: q carried 1.01 fF of wiring and qb 3.08 fF.
     - serious
     - The halves are mirror images about the tile's centre. q and qb carry 1.214 and 1.235 fF
       in the least balanced cell.
     - row storage_balance of the array configuration, printed from the extraction by the
       array_read bench
   * - R22
     - The write and read wordlines of a row ran side by side at minimum spacing, 14.15 fF
       apart.
     - minor
     - A VSS strap runs between them. Their coupling is 0.013 fF in the worst row.
     - array_read bench (printed from the extraction)
   * - R23
     - The drawn storage-node junctions were 1.5 to 2 times the schematic's, so the DRV rows ran
       on a cell that was not the drawn one.
     - serious
     - The bitcell carries the drawn cell's areas and perimeters, read from its extraction.
     - drv_model_error and drv_worst_of_256 on the new areas (datasheet, Data retention)
   * - R24
     - Magic keeps other n-wells 4.5 um from a deep n-well, which the KLayout deck does not
       check.
     - serious
     - The array cell's outline is the deep n-well grown by 4.5 um, so a block abutted at its
       edge keeps the distance.
     - Magic DRC of the array configuration
   * - R25
     - The array could not abut its periphery: both wordlines left on one side, the bitlines
       ended over the guard ring and the straps were labelled once.
     - minor
     - Write wordlines leave on the left and read wordlines on the right, the bitlines reach
       the bottom edge, and each strap has a pin at both ends. Every port is drawn on its
       metal's pin purpose, which Magic reads as a port.
     - LVS of the array configuration
   * - R26
     - The read bitline coupled 2.52 fF to wblb and 1.09 fF to wbl.
     - minor
     - The read bitline is centred between the write bitlines: 2.360 and 2.358 fF.
     - row read_bitline_balance of the array configuration
   * - R27
     - 95% of standby power was the pull-up of the 16 output isolation drivers, off with 1.8 V
       across it while q is held low (39 nA a bit at 125 C), and the periphery header's
       interlock devices were standard-Vt too. At 27 C the power window opened while array
       nodes still settled.
     - serious (margin)
     - The isolation pull-ups and the interlock pull-ups that sit off across full VDD are
       high-Vt, at 43 ps of read access at ss. The power bench holds 10 us with the clock
       stopped before the standby window. Standby over idle is 0.79% at 27 C and 0.64% at 125 C.
     - standby_power at tt 27 and 125 C, with each pin's share; rw at ss
   * - R28
     - The array header bench's operating point converged only through ngspice's transient
       fallback, and at ff -40 C 1.98 V it left the bias switch's interlock near mid-rail and PWA
       at -0.08 V.
     - minor
     - The bench starts from initial conditions that set every latch of the header and the bias
       switch. A copy with the opposite start gave the same figures in every digit at tt and at
       ff -40 C 1.98 V.
     - array_header bench; the opposite start is a record, not a row
   * - R29
     - At 125 C the reverse body bias raised the cell's own standby leakage, and the pocket's
       junctions added as much again, which the datasheet did not say.
     - weakness (technique)
     - The datasheet splits standby leakage into cell, pocket and periphery at 27 and 125 C,
       with and without body bias, and names it among the changes from 90 nm. The redrawn tile
       shrank the pocket from 6443 to 4023 um2 of deep n-well.
     - standby leakage block testbench (``make blocks``)
   * - R36
     - The snm bench ran at ngspice's default gmin, which at sf -40 C draws about as much from
       a node as the pull-up conducts, so the cold figure read the simulator.
     - serious
     - The snm bench sets gmin to 1e-15, with a recorded run at 1e-16. The cell keeps its sizes.
     - rows retention_snm_temperature and retention_snm_tolerance; the 1e-16 record
       (``make records``)
   * - R37
     - The standby program wrote only word 0 before entry and word 15 in the cycle that samples
       sleep, with the other fourteen words as initial conditions, so at every corner most of
       the held pattern never passed through the write port and its drivers.
     - weakness
     - Words 0, 5 and 10 are written through the port before entry, besides word 15 in the
       cycle that samples sleep.
     - standby at every corner; a test of the program that decodes the write cycles from its
       pin levels and fails a program that writes fewer words
   * - R38
     - The array header bench said that its truncation tolerance of 0.1 was a tenth of ngspice's
       default, which is 7, so a later change could have "restored" it to 0.7.
     - minor
     - The bench's comment and the failure note give trtol 0.1 against the default of 7.
     - array_header bench (comment only)
   * - R39
     - drv_cold_bound was pending as out of reach, although opened halves of the cell converge
       at -40 C at gmin 1e-15 when each VDDA level starts from the last. The third attempt had
       failed in the operating point of a bisection that started each level from a cold guess.
     - serious (a row left open by its method)
     - A fourth attempt: one DC sweep down a VDDA ladder from VRET in 10 mV levels, the input
       swept at each level, refused if any point falls back to gmin or source stepping. Both
       samples give a bound at every corner, and the row runs at all five.
     - drv_cold_bound at tt, ss, ff, sf and fs, -40 C, two samples each
   * - R40
     - The datasheet did not say how read energy is counted, that the vret sink maximum is
       without mismatch, or that the idle figures are with zeros in the read latches.
     - minor
     - Each is stated beside its figure.
     - datasheet text

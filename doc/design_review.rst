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
     - power bench; the run at 1e-16 that shows the figure moving by less than a point is not
       made yet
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

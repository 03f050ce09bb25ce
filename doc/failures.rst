Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - The sequencer's wl_clamp and p_off flip-flops were merged by synthesis, which left two
       ports of the sequencer subcircuit on one net.
     - Both outputs have the same next-state function.
     - Every flip-flop is marked keep before synthesis.
   * - The first whole-circuit run stopped on an unknown standard cell.
     - A mapped netlist given as a prepared netlist is not searched for the PDK cells it uses,
       so they were never included.
     - The mapped sequencer is given to the sign-off configuration as a schematic.
   * - Read energy at tt was 5.05 pJ per word for back-to-back reads of all-on words, over the
       4 pJ limit (checkerboard words took 2.91 pJ).
     - The read latches opened at clk fall while the bitlines were still precharged, so every
       output that held a one fell and rose again on each read, and all 16 read bitlines
       discharged.
     - A replica read column, loaded like a real one and a little slower, opens the latches only
       once evaluation is done. Each output now moves at most once per read.
   * - The first power run read 123% standby over idle at tt 27 C, with 100 uA flowing from the
       p-well into the vnb pin in standby and currents of tens of microamperes on vdd.
     - Two causes. The PDK's p-well to deep n-well diode model carries a series resistance of
       under a nanoohm, so once its anode sits away from 0 V the current through
       that resistance is below the resolution of the anode's voltage in double precision. The
       solver then leaves the p-well with a current error of up to about 100 uA, or with the
       junction current missing. One such diode of 3000 um2 and 230 um with its anode at -0.4 V
       and its cathode at 0.6 V draws 2.05 nA from the cathode source and nothing from the anode
       source (ngspice operating point, tt, 125 C), and both sources carry it once the anode is
       at 0 V. The polarity of the earlier placement was correct. Second, the power was
       integrated as abs(V I) at every time step, which rectified the trapezoidal integration's
       ringing on the stopped-clock windows.
     - The pocket junctions are in a block of their own, outside the array cell, with the areas
       and perimeters of the drawn pocket. The substrate junction is the PDK's diode. The p-well
       junction uses the PDK's card with the series resistance left out, which gives the PDK's
       current wherever the PDK's card is resolved and keeps the current balance elsewhere
       (pocket block testbench). Each pin's power is taken from its average current, and the
       power deck integrates with the gear method.
   * - With the PDK's p-well diode in the pocket block, the power bench read 108.8 uW in
       standby at tt 27 C, 99.99% of it on the vnb pin.
     - The same lost resolution as above, now in the whole circuit.
     - The p-well junction card without the series resistance, as above.
   * - The first standby run could not give a wake time: no output moved in the first read
       after wake.
     - The latches keep their data until a read opens them, and the first word read after wake
       matched the state in which they woke.
     - The first word read after wake is an all-on word, and a read in which no output moves
       still fails the measurement rather than passing.
   * - The first whole sign-off run lost several whole-circuit runs to the kernel's
       out-of-memory killer.
     - Each whole-circuit ngspice run holds about 3.1 GB, because every PDK transistor instance
       carries its own model card, and eight runs at once exceeded the machine's 23 GB.
     - The CI script bounds the runs at once by memory as well as by cores.
   * - The whole-circuit benches took 12 to 36 minutes each at tt, too long for every corner in
       one CI run.
     - An explicit maximum step of 0.1 to 0.2 ns forced small steps through the quiet half of
       every cycle.
     - The maximum step is 0.5 ns (1 ns for the supply ramp and the stopped-clock windows), and
       the edges are left to ngspice's local error control. The startup bench went from 36 to
       8 minutes and still met its row at tt.
   * - At ff the rw and standby benches spent over half an hour in the operating point, in
       ngspice's dynamic gmin stepping, and never reached the transient.
     - The whole circuit with preloaded words at -40 C and 1.98 V did not converge by plain
       Newton iteration, and gmin stepping over about 3,600 transistors is very slow.
     - Both benches start their transient from initial conditions (uic). The preloaded words are
       initial conditions and the reset cycles settle every other node. rw at ff then ran in
       11 minutes with no errors.
   * - The bias switch took 1.4 us to bring PWA within 50 mV of VNB at ss -40 C 1.62 V, and
       about 30 us at sf -40 C 1.62 V, drawing 29 uA from VDD meanwhile (bias switch bench and a
       long run of the block alone). The standby bench at ss -40 C still printed no errors.
     - The level shifter was ratioed. Its pull-ups, driven only from VSS to VDD, fought latch
       pull-downs that saw VDD - VNB on their gates, and with slow PMOS at low supply the
       pull-downs won.
     - Each pull-down stack has a series device driven by its own branch input, so the rising
       side is never held down, and a long bleed device returns the node inside the stack to VNB
       after each edge. The bias switch bench is a row at every corner and at each crossing of
       -40 and 125 C with 1.62 and 1.98 V (5.875 ns worst, at ss 125 C 1.62 V, in the CI run).
   * - During a 1 us VDD ramp with bias held low, PWA went to VNB and VNB drew 60 to 556 uA at
       tt 27 C, ff -40 C and sf -40 C (the block alone).
     - While VDD was too low for the level shifter, the interlock settled at random and could turn
       on the VNB switch.
     - A third series pfet in the VNB switch's interlock gate, driven by the inverted bias input,
       keeps that switch off until the shifter works. The bias switch bench starts PWA at VNB and
       checks that power-up brings it to VSS.
   * - The whole circuit simulated with the drawn array stopped on its initial conditions.
     - The extraction names a storage node xr3c5_q where the hierarchical schematic had xr3c5.q,
       and the initial conditions live in the generated host programs, which sign-off does not
       rename.
     - The array netlist is typed out flat from the bitcell, so both views name the node
       xr3c5_q.
   * - Once the array was drawn, the replica read column (about 7 fF of wire) was lighter than a
       drawn read bitline (11.3 fF), and the dummy read wordline (about 20 fF) lighter than a
       drawn read wordline with its gates (35.5 fF of wire).
     - Both were sized to the wire estimates of the schematic, 6 fF on a bitline and 8 fF on a
       wordline.
     - The replica's wire is a 2.3 um MIM square (about 12 fF) and the dummy wordline's a 4.8 um
       square (about 50 fF), so the latches still open after the real columns evaluate and
       precharge still waits for the real wordlines to fall.
   * - The array header's wake took 26 ns at ss -40 C 1.62 V and 27 ns at sf -40 C 1.62 V, over
       the 20 ns step before bias falls (array header block testbench run at those crossings).
     - The weak header's only reference, a fully on hvt pfet, gave 3.5 times less current cold at
       1.62 V than hot at 1.98 V, and the ramp had been held slow because the testbench loaded
       the p-well with a 1 kohm stand-in for the bias switch, which showed about three times the
       real kick.
     - The testbenches load the p-well with the bias switch and the pocket junctions. A second
       reference driven from VRET, whose share falls with temperature, feeds the weak header's
       mirror, and the mirror was widened. The slowest wake is 16.8 ns (ss -40 C 1.62 V) and the
       largest kick 177 mV (fs 125 C 1.98 V), both rows at every crossing.
   * - In the whole circuit at sf -40 C 1.62 V the first read after reset returned 0x0000 for
       0x5555 (rw bench). ready, access_en, wl_clamp and bias had risen together about 1 ns
       after rst_n was released, with no clk edge, so the p-well went to VNB and the periphery
       rail collapsed during the reset's settle cycles.
     - A numerical event, not the circuit. With the trapezoidal method and a 0.5 ns step limit,
       ngspice moved 7 of the 11 idle reset flip-flops of the sequencer to their other state in
       one time step while every input was at rest. The sequencer alone does the same under
       those settings, and not with gear integration or a 50 ps step limit.
     - Every whole-circuit deck integrates with the gear method. The sequencer's testbench caps
       its step at 20 ps and takes its limits from its supply, because its fixed 1.62 V level
       had failed correct outputs at a 1.62 V supply. It passes at every process at -40 and
       125 C, 1.62 and 1.98 V.
   * - The standby bench at ss -40 C 1.62 V failed its hold check (the array rail off VRET in
       the hold) although every word read back and the wake took 112 ns.
     - The array rail settles at VRET 86 to 88 ns after ret rises at ss and 1.62 V (array header
       row), and the judged hold began 60 ns after ret rose. VDDA was still at 1.16 V there and
       reached 0.600 V at 430 ns.
     - The clock stays stopped for eight cycles, and the last five are judged, which begin 120 ns
       after ret rises.
   * - The whole ``.ci/run`` took 83 minutes on 8 cores (452 CPU-minutes), over the 50 minutes
       it must stay under.
     - The rw deck at tt with the schematic array, run alone, took 500 s, of which ngspice's
       default sparse solver spent 179 s factoring and 56 s solving the 22,684 equations, and
       device evaluation 228 s. The extracted array adds capacitors but no equations and took
       about as many time points (2,303 against 2,309). Six runs at once slowed each by about 1.8 times, because they share
       memory bandwidth. The power deck also spent over five minutes in its operating point.
     - The whole-circuit decks use KLU with a pivot threshold of 0.1, since at 1e-3 it failed the
       first time point. The rw deck at tt on the extracted array then took 272 s with the same
       time points, and its waveforms moved by at most 1.1 mV. The power deck starts from its
       initial conditions as the others do and steps up to 5 ns in its stopped-clock windows
       (standby_pct 16.28% at tt 27 C, against 16.47% from an operating point).
   * - The drv bench's first transistor DRV search, one DC sweep of VDDA shared by 64 cells, had
       many cells flip at exactly the same VDDA, and one sweep of a single cell took about 20 s.
     - When one cell lost its state, ngspice's gmin stepping at that point knocked over cells
       that still held. With ``ngbehavior=hsa``, which sign-off sets, one sweep took 17,108
       Newton iterations against 1,261 without it.
     - VDDA is ramped down in a transient, and the ramp is run again at half the rate. A cell's
       DRV is kept only if its flip moves by no more than 1 mV. Against a 1 mV DC sweep of one
       cell at a time, the ramp's flips came 0.2 to 1.3 mV lower (tt 125 C, q high).
   * - DRV model, first attempt: error_mv at ss 125 C was 23.2 and 36.4 mV (two samples), over
       the 25 mV limit (tt 10.5 and 12.4, ff 7.9 and 13.1 mV).
     - The devices were fitted with Vgs and Vds from 0 to VRET. The pull-up's subthreshold slope
       flattens above about 0.3 V at 125 C, so the fit overstated its current near DRV by up to
       45% at ss.
     - The fit region ends at VRET / 2, below which every DRV of the model lies. The bench fails
       when a model DRV falls outside it.
   * - DRV model, second attempt: error_mv at ss 125 C was 29.3 and 41.6 mV (tt 2.4 and 2.6, ff
       1.8 and 2.3 mV).
     - The model's search for the stable states began at -20 mV. At ss the low node of a cell
       near DRV sits up to about 90 mV below VSS, pulled down by its junctions to PWA, so the
       model lost the state early.
     - The search reaches down to PWA. error_mv is now 4.7 and 5.8 mV at ss, 2.7 and 2.4 mV at
       tt and 1.8 and 2.3 mV at ff (drv bench, schematic bitcell, 125 C).
   * - The model's worst of 256 cells at sf 125 C was 264.2 mV, over the 250 mV of the stretch
       row, at a corner that the row does not name (ss, tt and ff were 112.9 to 157.3 mV).
     - At sf the minimum-length write access devices are fast and have a threshold sigma of
       56 mV, and they leak each high node to its bitline against the slow pull-up. With their
       offsets set to the tt mean, the same fit gave 164.6 mV.
     - The write access devices are 0.25 um long (sigma 31 mV). The worst of 256 is now 228.2 mV
       at sf, 248.7 mV at fs and at most 137.0 mV at ss, tt and ff, and q still falls through
       half of VDD in 66 ps in a write at fs -40 C 1.62 V (62 ps before).
   * - With the longer access devices, the planted fault that tied only the pull-down bodies to
       VSS was no longer caught: error_mv reached 22.4 mV at ss against the 25 mV limit (it had
       been 30.6 mV).
     - The access devices, now less leaky, no longer add to the skew that the fault causes.
     - The planted fault ties the bodies of both nfets of each latch half to VSS, the slip of a
       cell drawn with its bodies on ground. error_mv is then 36.2 to 58.3 mV at ss, tt and ff.
   * - After a one-cycle wake the array header re-entered standby with the retention switch at
       full strength: VRET sank 1.78 mA at sf 125 C 1.98 V and 2.28 mA at ff -40 C 1.98 V,
       against 0.37 mA in a normal entry, and PWA undershot VNB by up to 133 mV.
     - The hold delay's nodes came back after a wake only through their starved 0.42/4 devices,
       so 20 ns after the wake delay1 was under a quarter of VDD and hold was still asserted.
     - A logic pull-up on delay1 and a minimum nfet on delay2, both driven from switch_en,
       restore the delay within 4 ns of the wake edge (ss -40 C 1.62 V). The re-entry now sinks
       the same current as the entry (0.368 and 0.355 mA at those crossings).
   * - The array header bench at ff -40 C 1.98 V began with the bias switch's interlock near
       mid-rail (gate_s at -0.21 V, gate_n at -0.28 V) and PWA at -0.08 V, and at ss -40 C 1.62 V
       with both switch gates low.
     - The bench's operating point converged only through ngspice's transient fallback.
     - The bench starts with uic from initial conditions that set every latch. Without initial
       conditions on the VNB and VRET nodes, the first step drove the bias switch's nodes about
       0.29 V below VNB, so those rails start at their sources' values.
   * - The redrawn tile's first DRC run failed met1.4 at the array's right edge and licon.8a on
       the read gate contacts.
     - The corner tap contacts sat past the end of the PWA and VDDA rails, and the read gate pads
       had 0.08 um of poly beside the contact on one side only.
     - The rails run 0.3 um past the right edge, and the pads are widened on both sides.
   * - In the first mirrored tile q carried 5.7% more wiring than qb.
     - The read data gate's poly and its coupling to the read wordline load q only.
     - qb's dummy poly stub carries a tail that matches the data gate's poly off the diffusion.
       The least balanced cell differs by 1.69%.
   * - The tile was drawn at 14.07 um2 against an aim of 12 um2.
     - The read stack, with its two gates and the read bitline contact, hangs below the n strip,
       and the data gate must pass under the pull-down gate's end cap, which sets the height of
       4.02 um at a width of 3.5 um.
     - Not mended. The tile is below the 15.0 um2 of the PDK's sky130_fd_sc_hd__dlxtp_1 latch,
       and within the row and column pitches of the floorplan.
   * - With the drawn junction areas in the bitcell, the model's worst of 256 cells at fs 125 C
       rose to 257.5 mV (249.2 mV for the second sample), over the 250 mV of the stretch row, at
       a corner that the row does not name (ss, tt and ff give at most 167.4 mV).
     - The drawn pull-up drain is 0.277 um2 against the 0.122 um2 that the schematic assumed,
       and its junction to the n-well feeds the low node from VDDA. With only that drain set
       back to 0.122 um2, the worst of 256 at fs was 243.7 mV (drv bench, a hand run).
     - Not mended. The pull-up drain is close to the smallest that a contacted diffusion of
       0.84 um allows.
   * - Transistor DRV at -40 C, first attempt: the drv bench's VDDA ramp could not settle. The
       flips still moved by more than 1 mV after four halvings of the ramp rate (19.2 s ramp),
       at ss and sf -40 C.
     - The leakage that moves a storage node near DRV at -40 C is far too small for a
       transient ramp.
     - A DC search of opened cells, whose halves have no feedback to settle.
   * - Transistor DRV at -40 C, second attempt: a DC ladder of opened cells at gmin 1e-15 found
       no inverter at VDDA of 0.2 V and below. A half with its input at 0 V held its output at
       -0.107 V (tt sample 1), below VSS.
     - Near DRV at -40 C the pull-up conducts about 1e-17 A, while gmin (1e-15 S across each
       junction, towards the device's body) pulls the node towards PWA with about 3e-16 A. At
       gmin 1e-17 two sweeps took 1,639,294 Newton iterations against 12,471 (855 s) and still
       read -0.09 V at 0.1 V.
     - Because gmin only pulls the high node down, the lowest VDDA at which an opened cell holds
       at gmin 1e-15 is an upper bound of its DRV.
   * - Transistor DRV at -40 C, third attempt: a bisection of opened cells, each on its own VDDA,
       at gmin 1e-15, gave an upper bound of 305.3 mV at tt (sample 2, model 182.9 mV on the same
       cells), but the first point's operating point failed in dynamic gmin, true gmin and
       source stepping in 3 of 4 runs at tt and ss.
     - The storage nodes' conductances at -40 C are close to gmin, so Newton's method has no
       usable slope from a cold guess, and a guess taken from the previous bisection step did
       not help.
     - Mended by the fourth attempt below.
   * - Transistor DRV at -40 C, fourth attempt: a VDDA ladder of opened cells in one DC sweep at
       gmin 1e-15 gave a bound at every corner, but at a node tolerance (vntol) of 10 uV one
       point of each fs sample did not converge from the one before it. Once source stepping
       had completed it, the ladder sat up to 58 mV from the solution, and 8 of 32 bounds were
       10 to 30 mV high.
     - Where gmin starts to pull a high node down, the node's conductance is close to gmin. A
       cold restart there settles on a point that still carries up to 6e-16 A, and the ladder
       follows it. The bisection's passing run (305.3 mV, tt sample 2) had source stepping at 3
       of its 11 steps; the ladder gives 290 mV on the same cells.
     - Node voltages converge to 100 uV, and a ladder in which any point falls back to gmin or
       source stepping fails. No point fell back at tt, sf, ss, ff or fs -40 C (two samples
       each). The bounds are 280 and 290 (tt), 360 and 370 (sf), 310 and 320 (ss), 260 and 270
       (ff), and 210 and 220 mV (fs), at 51 to 55 CPU-s a sample (``signoff sim``, schematic
       bitcell). drv_cold_bound runs at every corner and is met.
   * - Standby power was 16.25% of idle at 27 C and 13.99% at 125 C, 95% of it drawn by the
       output isolation's pull-ups.
     - The isolation pull-ups and the periphery header's interlock pull-ups were standard-Vt
       and sat off with 1.8 V across them through standby: 39.3 nA a bit at 125 C for the
       isolation pull-up, 2.8 nA for each interlock inverter's.
     - Those pull-ups are high-Vt (33 pA and 8 pA at 125 C). Standby over idle is 0.79% at 27 C
       and 0.64% at 125 C (power bench, tt, extracted array), and the output's rising edge is
       60 ps slower at ss -40 C 1.62 V.
   * - At 27 C the standby window opened while floating nodes still settled: pin power 0.5 us
       into the hold was 3.2 times its value at 11 us.
     - Nodes that standby leaves floating settle through leakage for microseconds.
     - The clock stays stopped for 10 us before the standby window opens, with a 20 ns
       maximum step (0.01 of a point against 5 ns).
   * - The standby leakage testbench found its cells metastable at 27 C, with both storage nodes
       at 0.29 V, and its own state checks failed.
     - A nodeset let the operating point settle on the cells' metastable point.
     - The states are initial conditions, and the figures are read at the end of a 100 ns
       transient. They agree with those at 2 us.
   * - With the redrawn array the power deck at 85 and 125 C ran for more than 40 CPU-minutes
       without ending, where it had taken 6 minutes on the earlier tile.
     - At KLU's pivot threshold of 0.1 the new array's matrix factored so inaccurately at 125 C
       that the first 20 ns took 1325 Newton iterations, against 533 on the earlier tile.
     - The pivot threshold is 0.5, which gives 482 iterations, as the default solver does. The
       power run at tt 125 C takes 6 minutes again, and rw at tt gives the same figures.
   * - The whole .ci/run took 308 CPU-minutes (57.1 minutes on 8 cores), over the 200 within
       which it would land on a machine with two cores. It had taken about 165.
     - The whole-circuit runs take about twice as long as before. In two rw runs at tt side by
       side, both at the pivot threshold of 0.5, the redrawn array took 395 s of analysis
       against 344 s for the earlier one, with the same time points and 153 against 103 s of
       factoring. On the earlier tile at 0.1 the rw deck had taken 4.5 minutes alone. The new
       rows add about 22 CPU-minutes (SNM rows 8.8, cold DRV 8.6, the longer power hold 5).
       Six runs at once also cost more than six runs: of six identical rw runs started
       together, three took 552 to 562 s and three 360 to 362 s, all with the same 10,369
       iterations and about 150 s of device evaluation, the slow three spending 344 to 351 s
       factoring against 143 to 149 s. Four at once took 340 to 358 s each, and one alone
       302 s. The runs share the last-level cache.
     - The standby program writes one word before entry instead of three, stops the clock at
       the rise that raises asleep and keeps it stopped for ten cycles, of which the last five
       are judged from 120 ns after ret rises, as before. The startup program reaches asleep in
       eight clocked cycles and gives its last reset four cycles before the next access, as the
       first reset has. The rw, standby, startup and energy decks bypass devices whose
       terminals have not moved, and step at most 2 ns (4 ns in startup, whose supply ramps
       over 1 us). At tt the standby deck took 658 s of CPU against 880 s and startup 532 s
       against 689 s, and rw took 10,369 Newton iterations against 11,511 with 149 against
       205 s of device evaluation; their figures moved by 0.2% or less. The power deck keeps
       its settings, because bypass moved its standby figure by 7% (0.548 against 0.512 nW).
       CI runs at most four at once. The pivot threshold stays at 0.5: at 0.3 the standby deck
       at tt, beside five other runs, was still running after 18 CPU-minutes, where at 0.5 it
       took 14.7. The whole run then took
       253 CPU-minutes (70.9 minutes on 8 cores), 188 of them whole-circuit runs by the sum of
       their wall times (241 before), and the array header bench 18 at its fixed 50 ps step.
       That bench now steps by its local error at a truncation tolerance (trtol) of 0.1, a
       seventieth of ngspice's default of 7, up to 1 ns. At ff -40 C 1.98 V its kicks and VRET sink current came within 0.5% of a
       25 ps run, where 50 ps came within 1.5%, and its 20 runs take 114 CPU-seconds against
       1056 s. The whole run then took 230 CPU-minutes (65.0 minutes). Not yet under 200:
       four runs at once still slow each other unevenly (rw at ff took 394 s in one run and
       666 s in the next, standby at tt 1054 s and 693 s).
       On another machine the same decks, changed only by moving the bypass option into one
       include, took 119 CPU-minutes (32.7 minutes) with every figure as before: there the rw
       deck at tt took 193 s alone for the same 10,369 iterations that took 302 s on the
       earlier machine. The run is under 200 CPU-minutes on that machine and can be expected to
       miss it on the earlier one; the programs are not yet shorter than above.
   * - The ``.ci/run`` of 6dbc21d took 144.8 CPU-minutes (41.0 minutes on 8 cores) on a machine
       where rw at tt alone took 255 s. On two cores of an earlier machine it had not finished
       after 120 minutes, CI's limit.
     - The 18 whole-circuit runs took 108.8 of those minutes by the sum of their wall times:
       standby 42.7 over five corners, startup 33.4, rw 22.0, power 6.8 and energy 3.9. In rw at
       tt alone the matrix has 22,694 equations. Of 248 s of analysis, device evaluation took
       116 s and factoring 105 s, over 2,301 time points and 10,369 Newton iterations, 4.5 a
       point. The 425 rejected points were rejected by the local error, because an iteration
       limit of 20 or 50 in place of 10 left every count as it was. A clocked cycle takes about
       60 points idle, 100 with a write and 115 to 120 with a read, and a stopped-clock cycle
       10 to 12 (5 in startup's supply ramp). Most of them follow the corners of the host's
       sources, after each of which ngspice cuts the step to a tenth and grows it back at most
       twofold a step. Few cycles are judged by no row: rw's six reset cycles and its 20 ns
       before the first rise hold 436 of its 1,875 points, and the sixteen reads after wake hold
       half of standby's. vss was a node behind a 0 V source, so its row and column of the
       matrix held an entry for every device and for 850 of the array's extracted capacitors.
     - The whole-circuit benches take node 0 as vss, which at tt cut rw's factoring from 105 to
       59 s, and KLU takes its default pivot threshold again, set to 0.5 earlier when the
       default had failed rw's first time point with vss behind its source: 37 s, with the same
       iterations and figures, and rw's analysis took 173 s against 248 s. Tried and not taken:
       twice the default truncation tolerance, which made standby and startup 14 and 16% faster
       but moved rw's read access at fs 125 C 1.62 V from 1.923 to 1.809 ns; a node tolerance
       of 100 uV (rw 6% and standby 4% faster, standby's p-well kick 61.3 against 64.4 mV);
       host sources without breakpoints, which halved rw's time points but moved the clock's
       edges by up to 150 ps and its read access at tt to 0.846 ns; a 2 ns step in the energy
       deck (12% faster, read energy 2.958 against 2.981 pJ); and bypass off (17% slower). The
       DRV model settles most points of its state search from a bracket, with the same figures
       in a seventh of the time. drv_cold_bound now runs at five corners, which adds about 6
       CPU-minutes. The ``.ci/run`` then took 118.9 CPU-minutes (33.3 minutes on 8 cores) with
       every row's figure as before, 82% of the run before it on the same machine and short of
       the two thirds aimed at. Pinned to two cores it took 69.0 minutes and 130.8
       CPU-minutes.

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

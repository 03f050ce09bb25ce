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

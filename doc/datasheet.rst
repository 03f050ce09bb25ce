HAYRET datasheet
================

HAYRET is a 16-word by 16-bit register file with one write port and one read port, built from
transistors on SKY130 (sky130A, 1.8 V devices). Its 8T cell keeps every bit in standby on an
array rail collapsed to the 0.6 V retention pin, with the array's p-well pulled to a negative
bias through a deep n-well. The latch devices are drawn at twice the minimum length to narrow
the spread of the data retention voltage, following "SRAM Cell Optimization for Ultra-Low Power
Standby", Sections 2.2 and 6.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - clk
     - in
     - VDD
     - clock; the access takes place while clk is low
   * - we, wa[3:0], d[15:0]
     - in
     - VDD
     - write port, launched by the host after clk rises
   * - re, ra[3:0]
     - in
     - VDD
     - read port, launched by the host after clk rises
   * - q[15:0]
     - out
     - VDD
     - read data, captured by the host at the clk rise that ends the access; low in standby
   * - sleep
     - in
     - VDD
     - standby request, sampled at clk rise
   * - rst_n
     - in
     - VDD
     - sequencer reset, asserted low, released synchronously
   * - ready
     - out
     - VDD
     - high when the host may start an access
   * - asleep
     - out
     - VDD
     - high once standby entry is complete; clk may stop only after it is high
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - always-on supply
   * - vss
     - ground
     - 0 V
     -
   * - vret
     - supply
     - 0.6 V
     - retention rail; sources the array leakage in standby and sinks the rail's discharge at
       entry
   * - vnb
     - bias
     - -0.4 V
     - NMOS reverse body bias, applied to the array p-well in standby

Operation
---------

The clock period is 20 ns. Inputs are launched 1.5 ns after clk rises. While clk is high the
read bitlines are precharged and the decoders resolve the new addresses. While clk is low the
selected write and read wordlines are high, the write drivers force the write bitlines, and the
read column evaluates. The read latch is transparent while clk is low and closes at clk rise.
The read bitline precharge starts only after clk is high and a dummy read wordline, loaded like
a real one, has returned low, so precharge never fights a conducting read stack.

A write and a read to different words may share a cycle. A read of the word written in the
same cycle is not specified, and the host must forward its write data in that case. The cell is
written while its read stack is evaluating, so the result depends on that race. In the one run
made of it (same_address bench, tt, schematic, `make records`), word 6 held all ones and was
read in the cycle that wrote the checkerboard word into it, and all 16 outputs gave the new data.
It was not run at any other corner.

An access may start only in a cycle that follows a clk rise at which ready was sampled high.
The decoders are enabled by an internal signal that falls one cycle after ready, so an access
launched at the rise that samples sleep still completes.

Standby
-------

The sequencer samples sleep at clk rise and moves one step a cycle. If sleep changes part-way,
the sequencer walks back from the step it has reached.

.. list-table::
   :header-rows: 1

   * - step
     - entry (sleep high)
     - wake (sleep low)
   * - 1
     - ready low
     - array rail to VDD, asleep low
   * - 2
     - decoders disabled
     - p-well to VSS
   * - 3
     - outputs isolated
     - periphery discharge off
   * - 4
     - wordline and bitline clamps on, periphery header off
     - periphery header on, clamps off
   * - 5
     - periphery rail discharged
     - outputs released, decoders enabled, ready high
   * - 6
     - p-well to vnb
     -
   * - 7
     - array rail to vret
     -
   * - 8
     - asleep high
     -

asleep rises one cycle after the array rail starts to fall, not once it has settled. The rail
reaches VRET 50 ns after ret rises at tt 27 C 1.8 V and up to 88 ns after it at ss 1.62 V (array
header row bench, schematic), and the cells hold their data throughout. The p-well reaches VNB
within 6 ns of bias rising at every corner.

Reset sets every switch control to its active state at once. The interlocks inside the bias
switch, the array header and the periphery header turn that into an orderly return with dead
time in each pair. ready rises on the third clk rise after rst_n is released.

Corners
-------

The PDK's sf section is fast NMOS with slow PMOS, and fs the reverse, whatever the comment in
its library file says. The skew bench shows it with the constant-current threshold (100 nA
times W/L at 50 mV of drain voltage) of a 1/0.15 device of each type, at each corner's own
temperature. sf is compared with ss (both at 125 C) and fs with ff (both at -40 C).

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - nfet_01v8 threshold
     - pfet_01v8 threshold
   * - tt
     - 27 C
     - 693 mV
     - 762 mV
   * - ss
     - 125 C
     - 659 mV
     - 601 mV
   * - sf
     - 125 C
     - 568 mV
     - 637 mV
   * - ff
     - -40 C
     - 707 mV
     - 867 mV
   * - fs
     - -40 C
     - 807 mV
     - 814 mV

The read-bitline keeper is sized against the leakage of 15 idle read stacks at sf, and the
write against the pull-up at fs.

Layout
------

The array is one drawn 8T cell of 6.95 um by 3.37 um, stepped 16 by 16 without mirroring
(`scripts/draw_array.py`, built by `make layout`). The two latch halves are the same drawing
shifted by 3.95 um, so each 0.84/0.30 pull-up and pull-down sees the same diffusion, poly and
contacts. The qb node returns to the first half's gate on a metal1 track of its own, so the
two storage nodes carry different wiring loads (1.0 fF on q and 3.1 fF on qb, extracted). Each
row carries vss, vdda, wwl, rwl and pwa on metal1, each column carries wbl, wblb and rbl on
metal2, and every cell taps its own p-well and n-well strips. The deep n-well lies under the
whole array inside an n-well ring on vdda, with a p+ substrate guard ring on vss around it. The
supplies are strapped on metal2 at the left edge, where the wordline ports are labelled, and
the bitline ports are labelled below the array.

.. image:: array_layout.png
   :alt: lower left corner of the drawn array, two by two cells, the pocket's edge and the straps

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cell
     - 6.95 um x 3.37 um (23.4 um2)
   * - array of cells
     - 111.2 um x 53.9 um
   * - array with pocket, rings and straps
     - 7015 um2
   * - read bitline wire
     - 11.3 fF
   * - write bitlines (wbl, wblb)
     - 10.8 fF, 11.5 fF
   * - write and read wordline wire
     - 32.9 fF, 35.5 fF
   * - p-well to deep n-well junction
     - 3989.4 um2, 3641.8 um
   * - deep n-well to substrate junction
     - 6443.4 um2, 340.4 um

The capacitances are totals with coupling, from the capacitance-only extraction of the array
configuration. Each row's write and read wordlines run on adjacent tracks and couple by about
14 fF. The replica read column and the dummy read wordline are sized to these drawn loads.

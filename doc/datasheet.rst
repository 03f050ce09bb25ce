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

Timing
------

Every access takes one clock cycle. The host launches addresses, data and enables 1.5 ns after
a clk rise, the access runs while clk is low, and the host captures q at the next clk rise.

::

                 +---------+         +---------+         +----
    clk          |         |         |         |         |
             ----+         +---------+         +---------+
                 |<-1.5 ns->
    ra, re,      ====X==================================X=======
    wa, we, d        |         |<- read access ->|
    wordlines        __________|+++++++++++++++++|_____________
    q            =================================X============
                                                       ^ capture

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - condition
   * - clock period
     - 20 ns
     - every bench
   * - input launch after clk rise (hold)
     - 1.5 ns
     - every bench, through kit buffers
   * - read access, clk fall to the last q bit at 50%
     - 2.276 ns at most (limit 5 ns)
     - rw bench, ss 125 C 1.62 V, extracted array
   * - first valid read after wake
     - 112.2 ns at most (limit 200 ns)
     - standby bench, every corner, extracted array
   * - ready high after rst_n release
     - third clk rise
     - sequencer bench, RTL and mapped netlist

The read below is from the rw bench at tt 27 C 1.8 V on the extracted array. Word 0 holds
the checkerboard and word 1 its inverse, so q0 and q1 change at each read. The dashed lines
are clk falls, where each access starts, and the dotted lines the clk rises at which the host
captures q.

.. image:: read_waveform.png
   :alt: clk, q0 and q1 through reads of words 0 and 1, tt 27 C 1.8 V

Operation
---------

While clk is high the read bitlines are precharged and the decoders resolve the new addresses. While clk is low the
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

Standby power
-------------

Standby power is the sum of the magnitudes of V I over the vdd, vret and vnb pins, averaged
with the clock stopped after asleep. Idle power is the same sum with the macro active at 1.8 V and the clock
stopped. Each window is the second half of its hold, and the power bench rejects a window
whose rails are off their pins, whose rails are still moving, or whose pin power changes by
more than 10% between its first and last quarter.

.. list-table::
   :header-rows: 1

   * - temperature
     - idle
     - standby
     - standby over idle
     - vdd / vret / vnb share of standby
   * - 27 C
     - 85.8 nW
     - 14.0 nW
     - 16.25%
     - 88.6 / 3.5 / 7.9%
   * - 85 C
     - 1,793 nW
     - 246 nW
     - 13.72%
     - 99.0 / 0.0 / 1.0%
   * - 125 C
     - 8,591 nW
     - 1,202 nW
     - 13.99%
     - 97.2 / 1.7 / 1.1%

These are from the power bench at tt and 1.8 V on the extracted array (``make plots``, the 27
and 125 C runs identical to those of the standby_power row). Most of standby power is drawn
from vdd, which feeds the always-on sequencer, the gate drivers and the two headers. With gmin
lowered from 1e-15 to 1e-16 the ratio did not move (16.25% and 13.99%, a record run by ``make
records`` on the extracted array).

.. image:: power_temperature.png
   :alt: idle and standby power against temperature at tt, with the ratio at each point

At -40 C the bench gives no figure. Its windows open 0.5 us after each hold begins, and at
-40 C the leakage-limited nodes are still settling then, so the standby pin currents fell like
1/t across the window (from 53 to 30 nW between its first and last quarter, in a run made
before the write access devices were lengthened) and the bench rejects it. Standby power at -40 C is not specified, and a longer hold was not run.

Data retention
--------------

In standby the array rail VDDA sits at VRET (0.6 V), the array p-well PWA at VNB (-0.4 V), and
the wordlines and write bitlines at VSS. The pull-up bodies stay on VDDA. The hold butterfly
below is taken at these levels and 125 C, with the two halves of one cell opened at their gates
(snm bench, schematic bitcell, first mismatch sample at each corner). The retention_snm row
takes mean minus three sigma of 30 samples, and its worst corner is fs at 178.5 mV. The
curves of tt, ss and ff lie on one another, because in subthreshold the trip point of each half
is set by the ratio of its pull-up and pull-down currents, which those corners leave alone. The
skewed corners move the trip points, and fs, with the weaker NMOS, has the smaller eye.

.. image:: hold_butterfly.png
   :alt: hold butterfly at VRET 0.6 V and 125 C, one mismatch sample at each corner

The data retention voltage (DRV) of a cell is the lowest VDDA at which it keeps both states
with the standby bias. It is found in two ways by the drv bench at each corner, always at
125 C, from the bitcell schematic:

* on transistors, for a fixed-seed sample of 32 cells, each written both ways. VDDA is ramped
  down from VRET in a transient, and a state's DRV is the VDDA at which it flips. The ramp is
  run again at half the rate, and the bench fails unless every flip moves by 1 mV or less.
* in the model, for the same 32 cells with each device's threshold offset read from the same
  run, and for 256 cells drawn from the fitted spread with a fixed seed.

The model follows "SRAM Cell Optimization for Ultra-Low Power Standby", Sections 2 and 3. Each
device carries the subthreshold current of Eq. 6.3, with the threshold of Eq. 7 (body effect
and DIBL) plus its own mismatch offset. Each storage node's reverse-biased junctions are added
to the current balance of Eq. 1: the pull-up drain to VDDA, and the pull-down drain and the
access device's node-side diffusion to PWA. The balance and the DRV condition of Eq. 2 are
solved numerically, because the closed form of Eq. 6 has no junction term. The device
parameters (n, threshold, body effect, DIBL and the junction saturation currents) are fitted
at the same corner from unit devices of the cell's own sizes and junction areas, on channel
current, with Vgs and Vds up to VRET / 2, and the spread of each device kind is taken from 200
unit devices.

.. list-table::
   :header-rows: 1

   * - corner, 125 C
     - highest DRV of 32 cells, transistors
     - same cells, model
     - model error
     - worst of 256, model
   * - ss
     - 107.6 / 101.8 mV
     - 111.7 / 106.6 mV
     - 4.0 / 4.8 mV
     - 117.1 / 133.1 mV
   * - tt
     - 115.3 / 116.1 mV
     - 118.4 / 119.0 mV
     - 3.1 / 2.9 mV
     - 124.0 / 133.5 mV
   * - ff
     - 125.0 / 125.1 mV
     - 128.0 / 128.3 mV
     - 3.0 / 3.2 mV
     - 134.2 / 137.0 mV
   * - sf
     - 195.6 / 220.3 mV
     - 195.7 / 220.6 mV
     - 0.1 / 0.3 mV
     - 222.0 / 228.2 mV
   * - fs
     - 217.4 / 231.5 mV
     - 220.3 / 234.6 mV
     - 2.9 / 3.1 mV
     - 235.7 / 248.7 mV

Each corner gives two mismatch samples, separated by a slash. The ss, tt and ff rows are the
corners of the drv_model_error and drv_worst_of_256 rows (drv bench, ``make plots``). The sf
and fs rows, where the latch is skewed, were run by hand with ``signoff sim`` on the same
bitcell. The model error is at most 4.8 mV against the 25 mV limit, and the worst of 256 cells
is at most 137.0 mV at the row corners and 248.7 mV at fs, against 250 mV.

.. image:: drv_distribution.png
   :alt: DRV of the mismatch sample at ss, tt and ff, 125 C, transistors against the model

.. list-table::
   :header-rows: 1

   * - device, 125 C
     - n
     - threshold offset sigma
     - junction saturation current
   * - pull-up, pfet_01v8 0.84 / 0.30
     - 1.38
     - 12.5 mV
     - 2.1 pA
   * - pull-down, nfet_01v8 0.84 / 0.30
     - 1.34 to 1.36
     - 13.1 mV
     - 3.8 pA
   * - write access, nfet_01v8 0.42 / 0.25
     - 1.39 to 1.42
     - 31.1 mV
     - 2.6 pA

The junctions lower DRV at 125 C. They pull the low node below VSS, by up to about 90 mV at
ss, and so starve the opposite pull-down. With every junction area of the cell set to zero, the
highest DRV of the first tt sample rose from 111.9 to 133.6 mV on transistors. A model without
the junction term put the highest DRV 6 to 31 mV too high. These two figures were taken with
the write access devices at minimum length (0.15 um).

The write access devices are longer than minimum (0.25 um). At minimum length the fast NMOS of
sf leaked each high node to its bitline against the slow pull-up, and the model's worst of 256
cells at sf was 264.2 mV. With the access devices' offsets set to the tt mean, the same fit gave
164.6 mV, so the access devices, not the latch, set that tail. At 0.25 um the write at fs -40 C
1.62 V still pulls q through half of VDD in 66 ps.

Changes from the 90 nm study
----------------------------

The study's cell, body bias and model were made for an industrial 90 nm process. Each of its
assumptions was checked against SKY130 and carried over or changed.

.. list-table::
   :header-rows: 1

   * - quantity
     - study, 90 nm
     - HAYRET, SKY130
   * - subthreshold slope factor n
     - 1.5
     - 1.34 to 1.44 for the latch devices at 125 C (drv bench fit, five corners)
   * - DRV limit of a matched cell, Eq. 5
     - 50 mV
     - 58.6 mV at 125 C, 44 mV at 27 C with the same n
   * - junction leakage in the retention balance
     - left out, subthreshold current only
     - 2 to 4 pA per diffusion at 125 C, in the model
   * - NMOS body bias in standby
     - VNB to 400 mV reverse, on the array's own body grid
     - VNB -0.4 V on a p-well isolated by a deep n-well
   * - PMOS body bias in standby
     - VPB swept, forward bias lowers DRV
     - none, the n-well stays on VDDA
   * - latch channel length
     - 1 to 3 times standard, 1.5 times in array A7
     - 2 times minimum (0.30 um) at the minimum cell's W/L
   * - standby rail
     - 270 mV, worst DRV plus 100 mV
     - 0.6 V, worst of 256 from the model 137.0 mV (248.7 mV at fs)
   * - threshold mismatch
     - 20% local variation
     - 12.5 and 13.1 mV sigma for the latch devices, 31.1 mV for the access device

The first change is n. Eq. 5 gives DRV = 2 vT ln(1 + n) for a cell without mismatch, access
leakage or P/N imbalance. The study took n = 1.5 and found 50 mV. The long latch devices of
SKY130 have n of about 1.35 at 125 C, so the limit is 58.6 mV there, and the temperature
enters through vT as well as through n. The model therefore fits n at each corner from unit
devices instead of taking the study's value.

The second change is junction leakage. The study's derivation keeps subthreshold current only.
At 125 C the reverse-biased diffusions of SKY130 leak 2 to 4 pA each, enough to pull the low
node of a cell near DRV below VSS, which moves DRV by tens of millivolts. The model adds them
to the balance, with the cell's own junction areas.

The third change is the body-bias range. The study reached its bias through a separate body
grid at no area cost. In SKY130 an NMOS body can only go below VSS inside a deep n-well pocket,
which brings two junctions into standby power (the p-well to deep n-well and the deep n-well
to substrate, about 31 nA together at 125 C from VDDA) and needs thick-oxide switches, because
the switch gates swing from VDD to VNB. VNB is held at -0.4 V, the reverse bias the study
used. PMOS body bias is not used, because the pull-up n-wells share the array rail.

The fourth change is the latch length. The study's array A7, at 1.5 times the standard length,
lowered the worst-case DRV by 50 mV. Here the pull-ups and pull-downs are twice the minimum
length at the W/L of a minimum cell, which sets their threshold sigma near 13 mV, and the
access devices are 0.25 um long, which sets theirs at 31 mV. With VRET at 0.6 V the worst of
256 cells leaves 351 mV of margin at fs and 463 mV at the row corners, where the study ran its
rail 100 mV above the worst cell.

Sequencer logic
---------------

The standby sequencer is the only logic. It is written in SystemVerilog (``rtl/sequencer.sv``),
mapped by Yosys to sky130_fd_sc_hd cells, and simulated as the kit's transistor netlists in the
whole-circuit benches. The SPICE netlist is typed out from the mapped Verilog by
``scripts/netlist_sequencer.py`` rather than by Yosys's ``write_spice``, which writes each
instance's ports in the order of the Liberty or Verilog cell. The kit's SPICE cells list them
in another order (CLK D RESET_B VGND VNB VPB VPWR Q for dfrtp_1, against Q CLK D RESET_B VPWR
VGND VPB VNB in its Verilog model).

.. list-table::
   :header-rows: 1

   * - check
     - result
     - run
   * - self-checking bench around a model of the step table: every entry and wake step, sleep
       dropped and raised at every step, reset at every step, the clock stopped after asleep
     - 0 failures of 5,851 checks, on the RTL and on the mapped netlist
     - sequencer bench, Icarus
   * - reset test, unknown outputs during and after reset, clock running and stopped
     - 0 of 203 samples, on the RTL and on the mapped netlist
     - sequencer bench, Icarus
   * - worst setup slack, 20 ns clock, slow and fast corners, 5% derate
     - 8.092 ns (slow)
     - flow bench, routed
   * - worst hold slack, same conditions
     - 0.280 ns (fast)
     - flow bench, routed
   * - detailed-route and antenna violations
     - 0
     - flow bench, routed

The flow bench runs the kit's stock OpenROAD flow from the RTL to the routed layout on a
50 um by 50 um die. The kit has no standard-cell Liberty at the corners of this datasheet, so
the slow corner uses ss 100 C 1.60 V and the fast corner ff -40 C 1.95 V. One nominal RC
extraction serves both.

Results
-------

Every row of the specification is listed with its worst figure, the corner where it occurs,
what was simulated and the bench. The whole-circuit benches simulate the extracted array with
every other block as a transistor schematic. Every figure comes from the whole ``signoff run``
of ``signoff/hayret.toml`` made by ``.ci/run`` in a clean clone of commit 68db930 (SIGNOFF
PASS), with ``../shared`` beside it and an empty HOME. The project's own rows on
the bias switch and the array header are judged at every process corner and every crossing of
-40 and 125 C with 1.62 and 1.98 V (20 conditions).

.. list-table::
   :header-rows: 1

   * - row
     - condition
     - limit
     - result
     - corner
     - source
     - bench
   * - function_typical
     - checkerboard and inverse, words 0, 1, 14, 15, both ports
     - 0 bits
     - 0
     - tt
     - extracted array
     - rw
   * - checkerboard
     - same, every corner
     - 0 bits
     - 0 at every corner
     - all five
     - extracted array
     - rw
   * - read_access
     - clk fall to the last q bit, 1.62 V
     - 5 ns
     - 2.276 ns (tt 1.470, ff 1.009, sf 1.275, fs 1.861)
     - ss
     - extracted array
     - rw
   * - startup
     - power-up and reset during entry
     - 0 checks
     - 0
     - all five
     - extracted array
     - startup
   * - standby_retention
     - all words held at VRET with body bias
     - 0 bits
     - 0
     - all five
     - extracted array
     - standby
   * - wake_to_read
     - wake to the first valid read
     - 200 ns
     - 112.2 ns (110.9 at best)
     - ss
     - extracted array
     - standby
   * - retention_snm
     - hold SNM at VRET, 125 C, mean minus 3 sigma of 30 samples
     - at least 50 mV
     - 178.5 mV
     - fs
     - schematic bitcell
     - snm
   * - standby_power
     - standby over idle power, clock stopped
     - 20%
     - 16.25% at 27 C, 13.99% at 125 C
     - tt
     - extracted array
     - power
   * - read_energy
     - energy from all supplies per word read
     - 4 pJ
     - 3.030 pJ
     - tt
     - extracted array
     - energy
   * - drv_model_error
     - highest DRV of 32 cells, model against transistors, 125 C
     - 25 mV
     - 4.8 mV (tt 3.1, ff 3.2)
     - ss
     - schematic bitcell and model
     - drv
   * - drv_worst_of_256
     - worst DRV of 256 cells, 125 C (stretch)
     - 250 mV
     - 137.0 mV (ss 133.1, tt 133.5)
     - ff
     - model
     - drv
   * - sequencer_bench
     - failed checks of the self-checking bench
     - 0
     - 0
     - none
     - RTL and mapped netlist
     - sequencer
   * - sequencer_reset
     - unknown outputs after reset
     - 0
     - 0
     - none
     - RTL and mapped netlist
     - sequencer
   * - sequencer_setup_slack
     - worst setup slack, 5% derate
     - at least 0 ns
     - 8.092 ns
     - slow
     - routed sequencer
     - flow
   * - sequencer_hold_slack
     - worst hold slack, 5% derate
     - at least 0 ns
     - 0.280 ns
     - fast
     - routed sequencer
     - flow
   * - sequencer_route
     - detailed-route violations
     - 0
     - 0
     - none
     - routed sequencer
     - flow
   * - bias_entry, bias_wake
     - p-well on its rail after bias moves
     - 10 ns
     - 5.875 and 5.067 ns
     - ss 125 C 1.62 V, worst of 20
     - schematic
     - bias_switch
   * - bias_overlap, bias_errors
     - both switches on; rail checks
     - 0
     - 0
     - 20 conditions
     - schematic
     - bias_switch
   * - header_wake, header_entry
     - array rail on VDD at wake, on VRET at entry
     - 20 ns, 100 ns
     - 16.84 ns (ss -40 C 1.62 V), 88.2 ns (ss 125 C 1.62 V)
     - worst of 20
     - schematic
     - array_header
   * - header_wake_kick, header_entry_kick
     - p-well kick while VDDA moves
     - 200 mV
     - 177.1 mV (fs 125 C 1.98 V), 61.3 mV
     - worst of 20
     - schematic
     - array_header
   * - header_droop, header_powerup, header_overlap, header_errors
     - rail droop, power-up gap, overlap, checks
     - 5%, 50 mV, 0 ns, 0
     - 2.86%, 0.001 mV, 0, 0
     - worst of 20
     - schematic
     - array_header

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

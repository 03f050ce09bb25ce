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
     - 0.6 V, 0.54 to 0.66 V
     - retention rail; sources the array leakage in standby and sinks the rail's discharge at
       entry (at most 0.51 mA over the process corners without mismatch, which can raise it)
   * - vnb
     - bias
     - -0.4 V, -0.44 to -0.36 V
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
     - 2.357 ns at most (limit 5 ns)
     - rw bench, ss 125 C 1.62 V, extracted array
   * - first valid read after wake
     - 112.3 ns at most (limit 200 ns)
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

While clk is high the read bitlines are precharged and the decoders resolve the new addresses.
While clk is low the selected write and read wordlines are high, the write drivers force the
write bitlines, and the read column evaluates. The read latch opens once a replica read column,
loaded like a real one and a little slower, has evaluated, and closes at clk rise. The read
bitline precharge starts only after clk is high and a dummy read wordline, loaded like a real
one, has returned low, so precharge never fights a conducting read stack.

A write and a read to different words may share a cycle. A read of the word written in the
same cycle is not specified, and the host must forward its write data in that case. The cell is
written while its read stack is evaluating, so the result depends on that race. In the one run
made of it (same_address bench, tt, schematic, `make records`), word 6 held all ones and was
read in the cycle that wrote the checkerboard word into it, and all 16 outputs gave the new data.
It was not run at any other corner.

An access may start only in a cycle that follows a clk rise at which ready was sampled high.
The decoders are enabled by an internal signal (access_en) that falls one cycle after ready, so
an access launched at the rise that samples sleep still completes. access_en is not a guard
against the host. An access launched while ready is low and access_en is still high is
executed. That happens at the rise after ready falls at entry, and at the rise at which ready
rises again at wake. Keeping accesses out of those cycles is the host's rule.

rst_n must be held low from power-up until vdd is within its range (1.62 V or more). The
sequencer's flip-flops come up in random states, and a state that reads as a late entry step
with ready high would take the first access and then drop it when access_en falls. The
startup bench ramps vdd over 1 us with rst_n low, then writes and reads a word.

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
reaches VRET 47 ns after ret rises at tt 27 C 1.8 V and up to 81 ns after it at ss 125 C 1.62 V
(array_header bench, schematic), and the cells hold their data throughout. The p-well reaches
VNB within 6 ns of bias rising at every corner.

The rail's discharge at entry is sunk by the vret pin. The retention switch first carries a
current mirrored from a reference, and comes fully on after a hold delay, so the peak current
into vret stays at the mirrored level. Every wake resets the delay, so an entry that follows a
wake of one cycle, or a reset during standby, is an ordinary entry.

.. list-table::
   :header-rows: 1

   * - entry
     - peak current into vret
     - VDDA within 10 mV of VRET
     - largest distance of PWA from VNB
   * - after a completed wake
     - 0.10 to 0.51 mA
     - 80.9 ns at most
     - 26.1 mV at most
   * - 20 ns after a wake of one cycle
     - 0.10 to 0.51 mA, at most 1.003 times the entry's
     - 80.9 ns at most
     - 26.1 mV at most

The figures are the range over every process corner at -40 and 125 C and 1.62 and 1.98 V,
without mismatch (array_header bench, schematic, with the array's load as capacitors and the
pocket's junctions). The largest sink current is at sf -40 C 1.98 V, and the slowest entry at
ss 125 C 1.62 V. Before the delay was reset on wake, the entry after a one-cycle wake sank
1.78 mA at sf 125 C 1.98 V and 2.28 mA at ff -40 C 1.98 V.

Reset sets every switch control to its active state at once. The interlocks inside the bias
switch, the array header and the periphery header turn that into an orderly return with dead
time in each pair. ready rises on the third clk rise after rst_n is released.

Standby power
-------------

Standby power is the sum of the magnitudes of V I over the vdd, vret and vnb pins, averaged
with the clock stopped after asleep. Idle power is the same sum with the macro active at 1.8 V
and the clock stopped. The idle figures are with zeros in the read latches (q low). Reset does
not set the read latches, and ones in them, from power-up or from the last word read, raise
idle power. Each window is the second half of its hold, and the power bench rejects a window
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
     - 74.7 nW
     - 0.512 nW
     - 0.69%
     - 92.9 / 0.1 / 7.0%
   * - 85 C
     - 1,552 nW
     - 3.35 nW
     - 0.22%
     - 71.2 / 11.6 / 17.2%
   * - 125 C
     - 7,441 nW
     - 47.0 nW
     - 0.63%
     - 47.6 / 30.4 / 22.0%

These are from the power bench at tt and 1.8 V on the extracted array (``make plots``, the 27
and 125 C runs identical to those of the standby_power row). The bench holds the clock stopped
for 10 us after entry before its standby window opens, because at 27 C the nodes that standby
leaves floating settle through leakage for microseconds. With gmin lowered from 1e-15 to
1e-16 the ratio stayed at 0.63% at 125 C (a record run by ``make records``). At 27 C the
record was made on the earlier tile, where both gmin settings gave 0.79%.

.. image:: power_temperature.png
   :alt: idle and standby power against temperature at tt, with the ratio at each point

Every always-on device that sits off with the full supply across it in standby is high-Vt:
the output isolation's pull-ups, the interlock pull-ups of both headers and the logic of the
array header. A standard-Vt isolation pull-up alone leaked 39 nA a bit at 125 C and made
standby 14% of idle. The leakage splits by part as below (standby leakage block testbench,
tt, gmin 1e-15, with the p-well at VNB and, for comparison, at VSS).

.. list-table::
   :header-rows: 1

   * - part
     - 27 C, PWA at VNB
     - 27 C, PWA at VSS
     - 125 C, PWA at VNB
     - 125 C, PWA at VSS
   * - cell, a bit
     - 0.012 pW
     - 0.093 pW
     - 48.1 pW
     - 30.5 pW
   * - pocket junctions, a bit
     - 0.001 pW
     - 0.001 pW
     - 52.1 pW
     - 48.3 pW
   * - periphery: isolation, both headers, bias switch
     - 0.137 nW
     - 0.141 nW
     - 16.7 nW
     - 17.1 nW
   * - sequencer, from the power bench's vdd share
     - about 0.35 nW
     -
     - about 4.6 nW
     -

At 125 C the array's 256 cells and the pocket draw 25.6 nW of the 47.5 nW in standby, and the
array header, at 7.7 nW, is the largest periphery term. At 27 C the sequencer's standard cells
are about 60% of standby. The cell figure at 27 C with bias is below the solver's resolution
(0.009 pW at gmin 1e-16). The body bias lowers the cell's leakage at 27 C and raises it at
125 C, where the n+ junctions into the p-well leak more than the subthreshold current saves.

At -40 C the bench was not run. Standby power at -40 C is not specified.

Data retention
--------------

In standby the array rail VDDA sits at VRET (0.6 V), the array p-well PWA at VNB (-0.4 V), and
the wordlines and write bitlines at VSS. The pull-up bodies stay on VDDA. The hold butterfly
below is taken at these levels and 125 C, with the two halves of one cell opened at their gates
(snm bench, schematic bitcell with the drawn junction areas, first mismatch sample at each
corner). The curves of tt, ss and ff lie on one another, because in subthreshold the trip
point of each half is set by the ratio of its pull-up and pull-down currents, which those
corners leave alone. The skewed corners move the trip points.

.. image:: hold_butterfly.png
   :alt: hold butterfly at VRET 0.6 V and 125 C, one mismatch sample at each corner

The hold SNM is judged as mean minus three sigma of 30 mismatch samples at every corner, at
-40 and 125 C, at the nominal pins and at the ends of their tolerance. The snm bench sets gmin
to 1e-15 S, because at sf -40 C the off pull-up conducts about 1.4 pA, which is what ngspice's
default gmin draws from a node. With the default, 300 samples at sf -40 C and 0.6 V read 80.2 mV, against 162.8 mV at
1e-15 S.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.6 V, -0.4 V, -40 C
     - 0.6 V, -0.4 V, 125 C
     - 0.54 V, -40 C, VNB -0.36 / -0.44 V
     - 0.54 V, 125 C, VNB -0.36 / -0.44 V
   * - tt
     - 222.8 mV
     - 230.0 mV
     - 187.2 / 193.7 mV
     - 202.5 / 197.3 mV
   * - ss
     - 220.0 mV
     - 229.8 mV
     - 180.0 / 183.3 mV
     - 202.4 / 197.0 mV
   * - ff
     - 225.5 mV
     - 229.8 mV
     - 190.9 / 199.0 mV
     - 202.2 / 197.1 mV
   * - sf
     - 160.8 mV
     - 222.6 mV
     - 123.0 / 128.8 mV
     - 190.5 / 197.1 mV
   * - fs
     - 243.7 mV
     - 178.4 mV
     - 216.9 / 210.0 mV
     - 152.0 / 143.3 mV

The figures are from the rows retention_snm, retention_snm_temperature and
retention_snm_tolerance (snm bench, schematic bitcell). The retention margin is set by sf at
-40 C, where the slow pull-up is weakest against the fast pull-down, and at 0.54 V with VNB at
-0.36 V it is 123.0 mV against the 50 mV limit. At 125 C the thinner end is fs, where the slow
pull-down meets the fast pull-up. VRET may lie from 0.54 to 0.66 V and VNB from -0.44 to
-0.36 V. The low end of VRET is judged by the rows. At 0.66 V a hand run of the same grid gave
187.1 mV at its weakest point (sf -40 C, VNB -0.36 V). With gmin lowered again to 1e-16,
300 samples at sf -40 C read 164.6 mV at 0.6 V and 134.2 mV at 0.54 V, against 162.8 and
128.5 mV at 1e-15 (a record run by ``make records``), so the rows' figures lie on the safe
side.

The data retention voltage (DRV) of a cell is the lowest VDDA at which it keeps both states
with the standby bias. It is found in two ways by the drv bench at each corner at 125 C, from
the bitcell schematic with the drawn junction areas:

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
     - 157.8 / 153.9 mV
     - 161.1 / 157.3 mV
     - 3.3 / 3.3 mV
     - 166.4 / 167.4 mV
   * - tt
     - 147.9 / 147.0 mV
     - 150.9 / 150.2 mV
     - 3.0 / 3.2 mV
     - 158.6 / 158.2 mV
   * - ff
     - 140.6 / 144.4 mV
     - 143.7 / 147.6 mV
     - 3.1 / 3.2 mV
     - 154.2 / 155.6 mV
   * - sf
     - 219.1 / 197.1 mV
     - 219.3 / 197.6 mV
     - 0.2 / 0.5 mV
     - 229.3 / 226.7 mV
   * - fs
     - 243.8 / 230.4 mV
     - 246.0 / 232.6 mV
     - 2.2 / 2.2 mV
     - 257.5 / 249.2 mV

Each corner gives two mismatch samples, separated by a slash (``signoff sim`` of the drv
bench at all five corners). The ss, tt and ff rows are the corners of the drv_model_error and
drv_worst_of_256 rows. The model error is at most 3.3 mV against the 25 mV limit. The worst of
256 cells is at most 167.4 mV at the row corners, and 257.5 mV at fs, over the stretch row's
250 mV at a corner that the row does not name.

The drawn junction areas raised every DRV. With the areas that the schematic had assumed
before the cell was drawn, the highest DRV of the tt sample was 115.3 mV on transistors, the
worst of 256 was 133.5 mV at tt and 248.7 mV at fs, and the model error was at most 4.8 mV.
The drawn pull-up drain is 0.277 um2 against the 0.122 um2 assumed, and its junction to the
n-well feeds the low node from VDDA. With only that drain set back to 0.122 um2 and 1.13 um,
the tt sample's highest DRV fell to 100.2 and 105.8 mV and the worst of 256 at fs to 243.7 mV
(drv bench, a copy of the bitcell, a hand run).

.. image:: drv_distribution.png
   :alt: DRV of the mismatch sample at ss, tt and ff, 125 C, transistors against the model

.. list-table::
   :header-rows: 1

   * - device, 125 C
     - n
     - threshold offset sigma
     - junction saturation current
   * - pull-up, pfet_01v8 0.84 / 0.30
     - 1.35 to 1.44
     - 12.5 mV
     - 10.9 pA
   * - pull-down, nfet_01v8 0.84 / 0.30
     - 1.34 to 1.36
     - 13.1 mV
     - 4.0 pA
   * - write access, nfet_01v8 0.42 / 0.25
     - 1.39 to 1.42
     - 31.1 mV
     - 5.9 pA

The junctions lower DRV at 125 C where they pull the low node below VSS, by up to about 90 mV
at ss, and so starve the opposite pull-down, and raise it where the pull-up's junction feeds
the low node. A model without the junction term put the highest DRV 6 to 31 mV too high
(schematic areas, access devices at minimum length).

The write access devices are longer than minimum (0.25 um). At minimum length the fast NMOS of
sf leaked each high node to its bitline against the slow pull-up, and the model's worst of 256
cells at sf was 264.2 mV. With the access devices' offsets set to the tt mean, the same fit gave
164.6 mV, so the access devices, not the latch, set that tail. At 0.25 um the write at fs -40 C
1.62 V still pulls q through half of VDD in 66 ps.

DRV when cold
~~~~~~~~~~~~~

At -40 C the transistors' DRV is bounded from above. Near DRV the cell's currents are about
1e-18 A, and the VDDA ramp that works at 125 C does not settle. The cell is opened at its
gates instead, with both halves driven from one input, and VDDA is stepped down from VRET in
10 mV levels, the input swept from 0 to VDDA at each level, all in one DC sweep so that every
point starts from the one before it. A cell's bound is the lowest level at which both curves
invert with a positive hold SNM. ngspice's gmin (1e-15 S to each device's body) only pulls the
high node down, so the bound lies above the cell's DRV. Over two samples of 32 cells the worst
bound is 370.0 mV at sf and 290.0 mV at tt, where the model gives 182.9 mV for the same cells
(drv_cold_bound). The four attempts that led to this search are in the design failures.

The model applies where its DRVs lie inside the region its devices were fitted over, VRET / 2.
At -40 C it balances channel currents alone, because the PDK's junction current there is some
six decades below 125 C and what the unit devices show is gmin's. Its Eq. 5 limit at -40 C is
34.3 mV (tt), against 58.6 mV at 125 C.

.. list-table::
   :header-rows: 1

   * - corner, -40 C
     - worst of 256, model
   * - tt
     - 214.1 / 208.8 mV
   * - ss
     - 197.6 / 192.7 mV
   * - ff
     - 230.0 / 224.4 mV
   * - fs
     - 111.7 / 105.4 mV
   * - sf
     - the model does not apply: its DRVs reach 367 mV, beyond 300 mV

The worst of 256 is higher at -40 C than at 125 C at the typical corners, because a threshold
offset of a given size moves the subthreshold current by more when vT is smaller. The figures
are from the drv_cold_worst_of_256 row (drv bench, model alone, two samples). Retention at
-40 C is judged by the SNM rows above, which hold 123.0 mV at the weakest corner and pins.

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
     - 4 to 11 pA per drawn diffusion at 125 C, in the model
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
     - 0.6 V, worst of 256 from the model 167.4 mV at 125 C (257.5 mV at fs)
   * - what body bias saves in standby
     - subthreshold leakage of the cell
     - the cell's leakage at 27 C, but at 125 C it raises the cell's leakage from 30.5 to
       48.1 pW a bit
   * - threshold mismatch
     - 20% local variation
     - 12.5 and 13.1 mV sigma for the latch devices, 31.1 mV for the access device

The first change is n. Eq. 5 gives DRV = 2 vT ln(1 + n) for a cell without mismatch, access
leakage or P/N imbalance. The study took n = 1.5 and found 50 mV. The long latch devices of
SKY130 have n of about 1.35 at 125 C, so the limit is 58.6 mV there, and the temperature
enters through vT as well as through n. The model therefore fits n at each corner from unit
devices instead of taking the study's value.

The second change is junction leakage. The study's derivation keeps subthreshold current only.
At 125 C the reverse-biased diffusions of the drawn cell leak 4 to 11 pA each, enough to pull
the low node of a cell near DRV below VSS, or to feed it from VDDA through the pull-up's drain,
which moves DRV by tens of millivolts. The model adds them to the balance, with the drawn
cell's junction areas.

The third change is the body-bias range. The study reached its bias through a separate body
grid at no area cost. In SKY130 an NMOS body can only go below VSS inside a deep n-well pocket,
which brings two junctions into standby power (the p-well to deep n-well and the deep n-well
to substrate, 13.3 nA together at 125 C for the drawn pocket) and needs thick-oxide switches,
because the switch gates swing from VDD to VNB. VNB is held at -0.4 V, the reverse bias the study
used. PMOS body bias is not used, because the pull-up n-wells share the array rail.

The fourth change is the latch length. The study's array A7, at 1.5 times the standard length,
lowered the worst-case DRV by 50 mV. Here the pull-ups and pull-downs are twice the minimum
length at the W/L of a minimum cell, which sets their threshold sigma near 13 mV, and the
access devices are 0.25 um long, which sets theirs at 31 mV. With VRET at 0.6 V the worst of
256 cells at 125 C leaves 343 mV of margin at fs and 433 mV at the row corners, where the
study ran its rail 100 mV above the worst cell.

The fifth change is what the body bias buys. In the study reverse body bias lowers the cell's
standby leakage. In SKY130 it does so at 27 C, but at 125 C the n+ junctions into the p-well,
reverse-biased by another 0.4 V, leak more than the subthreshold current saves, and the
cell's own leakage rises from 30.5 to 48.1 pW a bit (tt, drawn junctions). The pocket adds
52.1 pW a bit at 125 C. The bias is kept for the retention margin when cold. At sf -40 C and
0.6 V the hold SNM is 160.8 mV with VNB at -0.4 V and 110.3 mV with the p-well at VSS, because
the bias lowers the pull-downs' off current against the weak pull-up. At fs 125 C it costs
margin instead (178.4 against 223.1 mV), and standby power stays under 1% of idle at both
temperatures (snm bench, 30 samples, schematic bitcell, a hand run for the unbiased figures).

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

Every row is listed with its worst figure, the corner where it occurs, what was simulated and
the bench. The whole-circuit benches simulate the extracted array with every other block as a
transistor schematic. Every figure comes from the whole ``signoff run`` of
``signoff/hayret.toml`` made by ``.ci/run`` in a clean clone of commit c6a2214, with
``../shared`` beside it and an empty HOME, which ended SIGNOFF PASS. The project's own rows on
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
     - 2.357 ns (tt 1.506, ff 1.044, sf 1.319, fs 1.904)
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
     - 112.3 ns (110.98 at best)
     - ss
     - extracted array
     - standby
   * - retention_snm
     - hold SNM at VRET, 125 C, mean minus 3 sigma of 30 samples
     - at least 50 mV
     - 178.4 mV
     - fs
     - schematic bitcell
     - snm
   * - retention_snm_temperature
     - the same at -40 and 125 C
     - at least 50 mV
     - 160.8 mV
     - sf -40 C
     - schematic bitcell
     - snm
   * - retention_snm_tolerance
     - the same at 0.54 V with VNB at -0.36 and -0.44 V, -40 and 125 C
     - at least 50 mV
     - 123.0 mV
     - sf -40 C, VNB -0.36 V
     - schematic bitcell
     - snm
   * - standby_power
     - standby over idle power, clock stopped
     - 20%
     - 0.69% at 27 C, 0.63% at 125 C
     - tt
     - extracted array
     - power
   * - read_energy
     - energy from all supplies per read, mean over four back-to-back reads at a 20 ns period,
       clock and bitline precharge included, the worse of checkerboard and all-on words
     - 4 pJ
     - 2.981 pJ
     - tt
     - extracted array
     - energy
   * - drv_model_error
     - highest DRV of 32 cells, model against transistors, 125 C
     - 25 mV
     - 3.3 mV (tt 3.2, ff 3.2)
     - ss
     - schematic bitcell and model
     - drv
   * - drv_worst_of_256
     - worst DRV of 256 cells, 125 C (stretch)
     - 250 mV
     - 167.4 mV (tt 158.6, ff 155.6)
     - ss
     - model
     - drv
   * - drv_cold_worst_of_256
     - worst DRV of 256 cells, -40 C, where the model applies (stretch)
     - 250 mV
     - 230.0 mV (tt 214.1, ss 197.6, fs 111.7)
     - ff
     - model
     - drv_cold_model
   * - drv_cold_bound
     - upper bound of the transistors' DRV, -40 C
     - 540 mV
     - 370.0 mV (tt 290.0, ss 320.0, ff 270.0, fs 220.0)
     - sf
     - schematic bitcell
     - drv_cold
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
     - 5.206 and 4.476 ns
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
   * - header_wake, header_entry, header_reentry
     - array rail on VDD at wake, on VRET at entry and at the entry after a one-cycle wake
     - 20 ns, 100 ns, 100 ns
     - 14.411 ns (ss -40 C 1.62 V), 80.866 and 80.857 ns (ss 125 C 1.62 V)
     - worst of 20
     - schematic
     - array_header
   * - header_wake_kick, header_entry_kick, header_reentry_kick
     - p-well kick while VDDA moves
     - 200 mV
     - 127.5, 26.1 and 26.1 mV
     - fs 125 C 1.98 V
     - schematic
     - array_header
   * - header_droop, header_powerup, header_overlap, header_reentry_overlap, header_errors
     - rail droop, power-up gap, overlaps, checks
     - 5%, 50 mV, 0 ns, 0 ns, 0
     - 2.86%, 0 mV, 0, 0, 0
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

The array is one drawn 8T cell of 3.50 um by 4.02 um, stepped 16 by 16, with every other row
flipped about the row boundary (``layout/array.py``, built by ``make layout``). The two latch
halves are mirror images about the cell's vertical centre line, so each 0.84/0.30 pull-up and
pull-down sees the same diffusion, poly and contacts. The cross-coupling wires are one local
interconnect shape turned half a turn about the cell's centre, so both are equally long. The
read stack sits on the centre line, below the shared pull-down sources, and its data gate
reaches q. qb carries a matching dummy poly stub, so the two storage nodes see the same wiring.

Each row carries, on metal1 from the bottom, pwa (shared with the row below), rwl, vss, wwl and
vdda (shared with the row above), so a supply strap separates the two wordlines. Each column
carries wbl, rbl and wblb on metal2, with the read bitline centred between the write bitlines.
Flipped rows share their p-well and n-well taps and the pull-up sources. The deep n-well lies
under the whole array inside an n-well ring on vdda, with a p+ substrate guard ring on vss
around it. The write wordlines leave at the left edge and the read wordlines at the right, the
bitlines run to the bottom edge, and the vdda, pwa and vss straps on metal2 have a pin at each
end. Every port is drawn on its metal's pin purpose. The cell's outline is the deep n-well
grown by 4.5 um, the distance that Magic keeps between a deep n-well and any other n-well, so
a block abutted at the edge keeps it. No metal3 is used, which leaves it to the control lines
that run round the array.

.. image:: array_layout.png
   :alt: lower left corner of the drawn array, two by two cells, the pocket's edge and the straps

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cell
     - 3.50 um x 4.02 um (14.07 um2)
   * - array of cells
     - 56.0 um x 64.3 um
   * - array cell with pocket, rings, straps and keep-out
     - 68.4 um x 76.7 um (5248 um2)
   * - q and qb wire, least balanced cell
     - 1.214 fF, 1.235 fF (1.69%)
   * - read bitline wire, and its coupling to wbl and wblb
     - 12.4 fF, 2.360 and 2.358 fF
   * - write bitlines (wbl, wblb)
     - 15.3 fF, 15.4 fF
   * - write and read wordline wire, and their coupling
     - 18.4 fF, 14.4 fF, 0.013 fF
   * - p-well to deep n-well junction
     - 2594.6 um2, 1120.3 um
   * - deep n-well to substrate junction
     - 4022.6 um2, 254.2 um

The capacitances are totals with coupling, from the capacitance-only extraction of the array
configuration, and the array's read bench prints the balance figures from the extraction that
it simulates (rows storage_balance and read_bitline_balance, 10% at most). The cell is 17%
over the 12 um2 that it was aimed at, because the read stack, with its two gates and the read
bitline contact, hangs below the n strip. It is smaller than the PDK's sky130_fd_sc_hd__dlxtp_1
latch (15.0 um2).

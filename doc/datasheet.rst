==================
kearam datasheet
==================

1. Description
==============

kearam is a 16-word by 16-bit radiation-hardened SRAM macro on IHP SG13G2,
the scratchpad of a small satellite's housekeeping processor. It runs from
one supply of 1.08 to 1.32 V on sg13_lv devices, over -40 to 125 C, with a
100 MHz clock.

Each bit is stored in the dual-driven separated-feedback 13T cell of "A
Low-Voltage Radiation-Hardened 13T SRAM Bitcell for Ultralow Power Space
Applications" (sections III and IV). A cell is read single-ended on its read
bitline, which a StrongARM amplifier compares with a reference track shared
by the 16 columns. A replica column fires sense enable and ends the read
wordline, so the sense point follows the cell's own current over process,
voltage and temperature. With the chip enable low the macro enters standby,
in which headers cut the supply of all but the array, the bitline holders,
the wordline clamps and the output latches.

The specification's strike and standby leakage rows are not met by this
design. Section 10 gives them with their figures.

2. Block diagram
================

The floorplan of the macro is shown below. Row 15 and bit 15 are the
critical row and column, farthest from the sense amplifiers and from the
wordline drivers.

::

               bit 0                              bit 15   replica
             +------------------------------------------+----------+
    predecode|  16 x 16 13T cells                       | 4 timing |
    NAND3 and|  rwl, wwl across; rbl, wbl down          | 8 ref    |
    wordline |                                          | 4 load   |
    drivers  |                                          | ref pad  |
    header,  +------------------------------------------+----------+
    write    |  precharge, write driver, sense amp,     | replica  |
    rail     |  output latch (one set a bit)            | inverter,|
             |                                          | SAE tree |
             +------------------------------------------+----------+
             |  controller (sg13g2 cells): input registers, read   |
             |  enable cleared by the replica, write enable        |
             +-----------------------------------------------------+
        clk rst_n ce we addr[3:0] din[15:0]              dout[15:0]

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Contents
   * - Array
     - 256 13T cells, 16 rows of read and write wordlines, 16 columns of
       read and write bitlines
   * - Row decoder
     - 2-to-4 predecoders, a NAND3 a row with the enable last, and an
       inverter driving each wordline
   * - Write rail
     - bootstrap capacitor (kit MIM) and clamp that lift the selected write
       wordline above vdd
   * - Column periphery
     - PMOS precharge, write driver, StrongARM sense amplifier and
       set-reset output latch in each column
   * - Replica column
     - 4 timing cells on the timing bitline, 8 reference cells on the
       reference track with a kit MIM pad, 4 load cells, the replica
       inverter and the sense enable tree
   * - Standby control
     - standby flop, headers on the headed rails, clamps on the wordlines,
       precharge enable and write data enable, isolation of the output
       latches
   * - Controller
     - input registers and the read and write enables, synthesised to
       sg13g2 cells

3. Pins
=======

The pins are listed below. vdd, vdda and vddc are one supply, brought out
apart so that the testbenches can measure the array, periphery and
controller currents.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - clock, 100 MHz
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, clears dout and the enables
   * - ce
     - in
     - 1
     - chip enable, low enters standby and holds every cell
   * - we
     - in
     - 1
     - 1 writes din, 0 reads
   * - addr
     - in
     - 4
     - word address
   * - din
     - in
     - 16
     - write data, taken in write cycles only
   * - dout
     - out
     - 16
     - read data, held until the next read
   * - vdd
     - supply
     - 1
     - periphery, always on, and its headed rails
   * - vdda
     - supply
     - 1
     - array
   * - vddc
     - supply
     - 1
     - controller, through its header
   * - vss
     - supply
     - 1
     - ground

4. Operation and timing
=======================

Inputs are taken at the rising clock edge. The timing that the macro
requires of its inputs, and the load on dout under which its read access is
given, are listed below. Read access, from the clock edge to the last dout
bit, is given per corner in section 5.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Parameter
     - Value
     - Note
   * - Clock frequency
     - 100 MHz
     - duty cycle 40 to 60%, simulated at 50%
   * - Input hold after the rising edge
     - 0.5 ns
     - the clock passes one buffer before the controller's flops
   * - ce setup before the first edge after standby
     - 5 ns
     - headed rails back and the controller out of its wake reset
   * - dout load in the access figures
     - one sg13g2_buf_1 input and 10 fF
     - each bit

4.1 Read
--------

A read starts at a rising edge with ce high and we low. The controller
registers the address and sets the read enable, the decoder raises one read
wordline, and the selected cells and the replica's timing cells discharge
their bitlines. When the timing bitline trips the replica inverter, sense
enable rises, the amplifiers resolve each bitline against the reference
track, and the output latches take the result. Sense enable also ends the
replica wordline and clears the read enable, so the wordline falls soon
after it. Precharge returns only after a tracking wordline, with the data
rows' NAND3 and driver, has fallen. dout holds the word read until the next
read, through writes and standby.

4.2 Write
---------

A write starts at a rising edge with ce and we high. The write drivers put
din on every write bitline for the whole cycle. The write enable is set at
the rising edge and cleared at the falling edge, so the selected write
wordline is high for at least 4 ns. The write rail lifts it above vdd,
because a wordline at vdd passes too little to the cell's a and b nodes at
the cold, 1.08 V corners. din is taken into the controller in write cycles
only, so that a read does not toggle the columns' write data inverters.

4.3 Standby
-----------

A rising edge that finds ce low puts the macro in standby. Headers then
cut the supply of the controller, the decoder, the wordline drivers, the
replica timing and the column periphery. The bitlines stay at vdd, held by
the precharge devices and the write drivers' pull-ups on the unheaded
supply, the wordlines are clamped low, and dout keeps the last word read.

Standby ends as soon as ce rises, with no clock edge needed. The isolation
of the output latches and the controller's reset are released a delay
after ce rises, and ce must rise at least 5 ns before the first edge of an
access. An idle cycle with ce low costs one standby entry and one wake.
The testbenches raise ce 5 ns after the edge that starts standby, and a
rise of ce sooner after that edge was not simulated.

4.4 Reset
---------

rst_n is asynchronous and active low. It clears the read and write enables
and the output latches, so dout is 0 after reset. The controller is also
cleared on every wake from standby by a signal apart from rst_n, which
leaves dout unchanged.

5. Electrical characteristics
=============================

The macro is signed off on the transistors with the drawn core's
extraction in place of column 15, its periphery and the replica column,
and the rest of the macro from the schematic with estimated wire loads
("extracted core" below). The drawn core is also signed off alone, on its
extraction ("extracted layout"). The model's figures are marked as such.

.. datasheet: begin run

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end run

.. datasheet: begin corners

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end corners

Read access runs from clk crossing vdd/2 at the macro's pin to the last
dout bit crossing vdd/2. The read margin is the bitline less the reference
at sense enable, less the amplifier's signed offset found in the same
mismatch sample, for a read of 0 and a read of 1 apart. Read energy is the
charge drawn from vdd and vdda over the 10 ns cycle of one 16-bit read,
times the supply, so the controller's own supply is left out. Standby leakage is the supply current
of the whole macro in standby, controller included, divided by its 256
bits, with every cell at 0 and then at 1.

.. datasheet: begin electrical

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end electrical

.. datasheet: begin leakage

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end leakage

6. Hardening
============

The cell holds its value in q and in two copies of its complement, qb1 and
qb2. q is driven by two inverters, p3 and n3 from qb1 and p4 and n4 from
qb2. qb1 and qb2 are each driven by a PMOS gated by a (p1, p2) and an NMOS
gated by b (n1, n2), and a and b follow q through the weak p5 and n5. A
single struck node is meant to be restored by the nodes that it does not
touch.

The testbenches strike q, qb1, qb2, a and b of cell (15, 15) with a
double-exponential current of 10 ps rise and 200 ps fall, in hold, for both
stored values. A node at 1 is struck down (an NMOS drain junction) and a
node at 0 is struck up (a PMOS drain junction). b has no PMOS junction, so
it is not struck at 0.

In hold, a (holding 0) and b (holding 1) are charged only by leakage and
settle between the rails. With b low in hold 1, n1 and n2 hold qb1 and qb2
barely, so a strike that pulls a down or lifts qb2 flips the cell. Four
attempts at sizing and biasing the cell did not mend these cases at every
corner (doc/notes/strike_sizing.rst).

.. datasheet: begin strike

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end strike

Right after a write of 1, b is near the write wordline's level less a
threshold, and the cell survives the downward strike on a until b has
decayed to its hold level.

.. datasheet: begin hardened

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end hardened

In standby the write bitlines are held at vdd by the write drivers'
pull-ups on the unheaded supply, so a strike on a write bitline cannot
take it below ground and open n6 in every cell of its column.

.. datasheet: begin standby_strike

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end standby_strike

7. Layout
=========

The drawn core is one data column and the replica column, each 16 cells
high, with the data column's precharge, write driver and sense amplifier,
the replica column's precharge devices and the reference pad. It is the
leaf cell kearam_core, drawn by layout/core.py from the kit's PCells with
every device size read from the subcircuit files. The storage cell is drawn
once in two rows with shared diffusions and tiled in both columns, and a
replica cell is the same tile with Via3 ties. qb1's junctions and qb2's sit
at opposite ends of each row, as in section V of the cited paper. The
amplifier's input pair is one shared diffusion closed by a dummy at each
end.

.. figure:: kearam_core.png
   :width: 75%

   The drawn core, with the data column at the left, the replica column
   at the right and row 15 at the top. The periphery and the reference
   pad are below the columns.

.. datasheet: begin layout

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end layout

8. Model
========

model/kearam_model.sv is a real-number SystemVerilog model of the macro
and its controller. Its read access is the sum of the block delays that
the model bench measures at the same corner. A row fires only when both
its address and its enable have arrived, and dout is complete when the
slower of the two sense paths has settled::

    t_access = max(t_address, t_decode) + t_wordline + t_bitline + t_replica
               + max(t_sense0, t_sense1)

The delays are taken between the crossings of vdd/2 listed below. The
block testbenches hold each block between its real neighbours on the same
netlists as the macro (benches/model/), and the transistor access run holds
the whole macro with the drawn core's extraction.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Parameter
     - From
     - To
   * - t_address
     - clk at the macro pin
     - the selected predecoder outputs at the row NAND3s
   * - t_decode
     - clk at the macro pin
     - the read enable at the row NAND3s
   * - t_wordline
     - the read enable at the NAND3s
     - the replica wordline
   * - t_bitline
     - the replica wordline
     - the replica inverter's output (the timing bitline has fallen to
       its trip point)
   * - t_replica
     - the replica inverter's output
     - sense enable at the amplifiers
   * - t_sense0, t_sense1
     - sense enable
     - dout falling for a read of 0, rising for a read of 1
   * - t_write
     - the write enable at the controller's output
     - q of cell (15, 15) within 10% of its new rail, the slower of a write
       of 1 and of 0
   * - leak0, leak1
     - one cell holding 0 or 1, settled, supply and bitlines at vdd
     - the current it draws

The model also takes the write time and the standby leakage of a cell at 0
and at 1 at each corner, and runs long random patterns against a reference
array. A write whose enable is shorter than t_write leaves the bits it was
changing unknown, and an access edge less than the 5 ns ce setup after a
wake leaves the word read or written unknown, so a timing fault shows as
wrong reads. The model's pattern makes 10,000 reads and writes at random
addresses with a fixed seed, half of the writes followed by one or two
reads of the same word, with idle cycles and standby stretches of up to 21
cycles, and checks dout before every rising edge.

.. datasheet: begin model

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end model

9. Controller
=============

The controller, rtl/kearam_ctrl.sv, holds the input registers and the read
and write enables. It is synthesised to sg13g2 cells and simulated in the
macro benches as the kit's transistor netlists. Its self-checking testbench
runs it around the model, its reset test runs in Icarus and fails on any
unknown output, and the stock OpenROAD flow places and routes it and times
it at the kit's slow and fast corners with a 5% derate.

The flow is constrained as the controller sits in the macro. The clock is
100 MHz at clk. The inputs arrive from the processor's registers through
the macro's pins, and rdone comes from the replica column asynchronously.
The outputs feed the decoder and the columns, which take the read access
budget, so addr_q and rd_en must settle within 0.8 ns of the clock edge,
and wr_en and din_q within 1.0 ns, which keeps the write enable at 4 ns or
more. These limits are timed from the edge that launches each output, so
no clock uncertainty is applied to them. Density and fill rules are left to
the chip, and the parasitics come from the platform's one set of
extraction rules at both corners. The flow synthesises the controller
itself and builds a clock tree of two levels, while the macro's transistor
testbenches simulate the netlist of flow/synth_ctrl.tcl, in which one
buffer drives every clock pin.

.. datasheet: begin controller

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end controller

10. Sign-off rows and open items
================================

.. datasheet: begin rows

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end rows

.. datasheet: begin unmet

Written by ``make datasheet`` from a sign-off run.

.. datasheet: end unmet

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
     - duty cycle 50 to 60%, simulated at 50%
   * - Input hold after the rising edge
     - 0.5 ns
     - the clock passes one buffer before the controller's flops
   * - ce setup before the first edge after standby
     - 5 ns
     - headed rails back and the controller out of its wake reset
   * - dout load in the access figures
     - one sg13g2_buf_1 input and 10 fF
     - each bit
   * - Power-up
     - supplies ramped over at least 1 us with rst_n low, first access at
       least 60 ns after the ramp ends
     - wake bench. After a much faster ramp the first writes of 1 were
       seen to fail at ss_cold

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
wordline is high for most of the clock's high phase. At 40% duty a write
of 1 was seen to fail at slow devices, 1.08 V, -40 C with the bcs MIM
under mismatch. The write rail lifts the wordline above vdd,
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
The macro testbench raises ce 5 ns after the edge that starts standby. ce
may also rise sooner after that edge. With ce rising 0.3, 0.6, 1.0 and 2.0
ns after it, every read and write after the standby, and dout through it,
were right at tt, ss_cold, ff_hot and sf_cold (early-ce bench, schematic
with the extracted core, make early-ce-bench of 2026-12-24 23:37). After power-up and
after a 10 us standby the first write, in the first cycle, is right at
every corner (wake bench, section 10).

Power-up: supplies ramped over at least 1 us with rst_n low, first access
at least 60 ns after the ramp ends (wake bench). After a much faster ramp
the first writes of 1 were seen to fail at ss_cold.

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

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

The tables and plots of sections 5 to 10 were written by scripts/datasheet.py
from the clean-clone CI run of 2026-12-25 12:07:
/tmp/ci-clone/build/signoff/kearam (SIGNOFF OPEN) and
/tmp/ci-clone/build/signoff/kearam_core (SIGNOFF PASS). The records of the
design benches in section 6 are named where they are used.

.. datasheet: end run

.. datasheet: begin corners

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

The corners of the sign-off runs are listed below.

=======  =======  ==========  ===============
Corner   Process  Supply (V)  Temperature (C)
=======  =======  ==========  ===============
tt       tt       1.20        27
ss_cold  ss       1.08        -40
ss_hot   ss       1.08        125
ff_hot   ff       1.32        125
sf_cold  sf       1.08        -40
=======  =======  ==========  ===============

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

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

The characteristics below are from the clean-clone CI run of 2026-12-25 12:07.
The read margins are the mean less three sigma of 40 mismatch samples at each
corner, and every other figure is from one run without mismatch. A corner at
which a row is not simulated reads 'not run'. The last column gives the
netlist.

======================================  =====  ===========  ========  ========  ========  ========  ========  ================
Characteristic                          Unit   Limit        tt        ss_cold   ss_hot    ff_hot    sf_cold   Netlist
======================================  =====  ===========  ========  ========  ========  ========  ========  ================
Read access                             ns     at most 5    not run   2.92      2.96      not run   not run   extracted core
Read access, model bench run            ns     none         1.88      3.01      3.03      1.40      2.35      extracted core
Read margin, read 0                     mV     at least 60  178.4     136.7     145.7     192.6     113.5     extracted core
Read margin, read 1                     mV     at least 60  195.0     171.9     154.4     195.4     177.1     extracted core
Read energy, analog macro               pJ     at most 3    2.93      not run   not run   not run   not run   extracted core
Read energy, controller                 pJ     none         0.74      not run   not run   not run   not run   extracted core
Standby leakage a bit, every cell at 0  nA     at most 10   not run   not run   not run   21.4      not run   extracted core
Standby leakage a bit, every cell at 1  nA     at most 10   not run   not run   not run   10.8      not run   extracted core
Wrong reads after 200 fC                reads  at most 0    3 of 9    3 of 9    3 of 9    6 of 27   3 of 9    extracted core
Wrong reads after 500 fC                reads  at most 0    3 of 9    3 of 9    3 of 9    6 of 27   3 of 9    extracted core
Recovery of q after 200 fC              ns     at most 2    15.00     15.00     15.00     15.00     15.00     extracted core
Checkerboard errors                     bits   at most 0    0 of 126  0 of 126  0 of 126  0 of 126  0 of 126  extracted core
Drawn core alone, errors                reads  at most 0    0 of 32   0 of 32   0 of 32   0 of 32   0 of 32   extracted layout
Write time                              ns     none         1.70      3.05      2.81      1.04      2.71      extracted core
======================================  =====  ===========  ========  ========  ========  ========  ========  ================

.. figure:: datasheet_access.png
   :width: 75%

   Read access from the clock edge to the last dout bit over the corners
   (clean-clone CI run of 2026-12-25 12:07). The row's figure is from the
   extracted core, the others from the model bench.

.. figure:: datasheet_margin.png
   :width: 75%

   Read margin, the mean less three sigma of the mismatch samples at each
   corner, for a read of 0 and a read of 1 (readpath bench, extracted core,
   clean-clone CI run of 2026-12-25 12:07).

.. figure:: datasheet_margin_samples.png
   :width: 75%

   Read margins of the 40 mismatch samples at sf_cold, where the read-0 margin
   is lowest (readpath bench, extracted core, clean-clone CI run of 2026-12-25
   12:07). The dotted lines are the mean less three sigma.

.. datasheet: end electrical

.. datasheet: begin leakage

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

The standby current at ff_hot is split by supply below (leakage bench,
extracted core, clean-clone CI run of 2026-12-25 12:07). The periphery part
includes the current that the bitlines feed into the cells.

==========  ==========  ==============  ===============  ============
Cells hold  Array (uA)  Periphery (uA)  Controller (uA)  Per bit (nA)
==========  ==========  ==============  ===============  ============
0           3.159       2.257           0.055            21.4
1           1.862       0.858           0.055            10.8
==========  ==========  ==============  ===============  ============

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

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

Each sensitive node of cell (15, 15) is struck in hold with 200 fC, and the
read of row 15 begins 5.4 ns after the strike (strike bench, extracted core,
clean-clone CI run of 2026-12-25 12:07). A cell of the table gives the read
and, for a right read, the time in ns from the strike's start until q stays
within 10% of its rail.

====  =====  ======  ==========  ==========  ==========  ==========  ==========
Node  Holds  Strike  tt          ss_cold     ss_hot      ff_hot      sf_cold
====  =====  ======  ==========  ==========  ==========  ==========  ==========
q     1      down    right, 1.0  right, 1.0  right, 1.2  right, 1.2  right, 1.0
qb1   1      up      wrong       wrong       wrong       right, 2.6  wrong
qb2   1      up      wrong       wrong       wrong       wrong       wrong
a     1      down    wrong       wrong       wrong       wrong       wrong
b     1      down    right, 0.0  right, 0.0  right, 0.0  right, 0.0  right, 0.0
q     0      up      right, 0.5  right, 0.5  right, 0.5  right, 0.4  right, 0.5
qb1   0      down    right, 0.3  right, 0.9  right, 0.6  right, 0.0  right, 0.9
qb2   0      down    right, 0.9  right, 3.4  right, 1.4  right, 0.0  right, 2.5
a     0      up      right, 0.0  right, 0.0  right, 0.0  right, 0.0  right, 0.0
====  =====  ======  ==========  ==========  ==========  ==========  ==========

At ff_hot each case is also read later, while the struck cell's floating nodes
drift by leakage, as listed below.

====  =====  ======  ==========  ===========
Node  Holds  Strike  After 1 us  After 10 us
====  =====  ======  ==========  ===========
q     1      down    right       right
qb1   1      up      right       right
qb2   1      up      wrong       wrong
a     1      down    wrong       wrong
b     1      down    right       right
q     0      up      right       right
qb1   0      down    right       right
qb2   0      down    right       right
a     0      up      right       right
====  =====  ======  ==========  ===========

.. figure:: datasheet_strike.png
   :width: 75%

   q of cell (15, 15) with q struck down in hold 1, at tt with 200 fC (strike
   bench, extracted core, clean-clone CI run of 2026-12-25 12:07). The strike
   begins at 5 ns and the read of row 15 at 10.4 ns. The dotted lines bound
   q's band of 10% about its rail, and the recovery time is the last time that
   q leaves it, 1.0 ns after the strike for this case.

.. datasheet: end strike

Right after a write of 1, b is near the write wordline's level less a
threshold, and the cell survives the downward strike on a until b has
decayed to its hold level.

.. datasheet: begin hardened

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

A cell stays hardened against a downward strike on a only while b is still
high after its last write. The hardening bench writes 1, strikes a down with
200 fC 10 us or 1 ms later and reads the cell (``make hardened-bench``,
runs/hardened_bench.txt, schematic). Its results are below.

======  ==============  =============  =============  ============
Corner  b at 10 us (V)  Read at 10 us  b at 1 ms (V)  Read at 1 ms
======  ==============  =============  =============  ============
tt      0.69            right          0.55           wrong
ff_hot  0.82            right          0.36           wrong
======  ==============  =============  =============  ============

.. datasheet: end hardened

In standby the write bitlines are held at vdd by the write drivers'
pull-ups on the unheaded supply, so a strike on a write bitline cannot
take it below ground and open n6 in every cell of its column.

.. datasheet: begin standby_strike

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

In standby the write bitline of the critical column is struck with 200 fC, and
ce then rises (``make standby-strike-bench``, runs/standby_strike_bench.txt,
schematic). The table counts the cells of the column whose q changed before
the wake and after it, and gives the time from ce rising to the isolation's
release.

=======  ==============  ===================  ==================  =========
Corner   Lowest wbl (V)  Changed before wake  Changed after wake  Wake (ns)
=======  ==============  ===================  ==================  =========
tt       0.72            0                    0                   1.60
ff_hot   0.98            0                    0                   1.37
ss_cold  0.19            0                    0                   2.11
sf_cold  0.55            0                    0                   1.78
=======  ==============  ===================  ==================  =========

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

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

The drawn core's size and its checks in the clean-clone CI run of 2026-12-25
12:07 are listed below (/tmp/ci-clone/build/signoff/kearam_core, report.json,
and the layout that the run read).

=========================  ============
Item                       Value
=========================  ============
Width                      76.97 um
Height                     112.08 um
Area                       8626 um2
DRC                        pass
LVS                        pass
Verdict of the core's run  SIGNOFF PASS
=========================  ============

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

With no plusargs the model runs on its built-in parameters, the tt column
of the table below. The project's row model_default_access holds its read
access within 10% of the typical transistor access of the same bench.

.. datasheet: begin model

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

The parameters that the model bench measured at each corner (extracted core,
clean-clone CI run of 2026-12-25 12:07) are listed below.

=============  ====  =====  =======  ======  ======  =======  ===========================================
Parameter      Unit  tt     ss_cold  ss_hot  ff_hot  sf_cold  Measures
=============  ====  =====  =======  ======  ======  =======  ===========================================
t_address_ns   ns    0.55   0.87     0.85    0.40    0.67     clock edge to predecoder outputs
t_decode_ns    ns    0.72   1.13     1.12    0.51    0.88     clock edge to wordline enable at the NAND3s
t_wordline_ns  ns    0.22   0.36     0.35    0.15    0.28     enable to replica wordline
t_bitline_ns   ns    0.17   0.29     0.28    0.11    0.22     replica wordline to replica inverter trip
t_replica_ns   ns    0.13   0.20     0.21    0.10    0.17     replica inverter to sense enable
t_sense0_ns    ns    0.53   0.82     0.87    0.41    0.66     sense enable to dout falling
t_sense1_ns    ns    0.68   1.03     1.09    0.53    0.83     sense enable to dout rising
t_write_ns     ns    1.70   3.05     2.81    1.04    2.71     write enable to cell settled
leak0_na       nA    0.46   0.033    0.74    17      0.049    one cell holding 0 in standby
leak1_na       nA    0.073  0.0085   0.17    6.6     0.025    one cell holding 1 in standby
=============  ====  =====  =======  ======  ======  =======  ===========================================

The model's read access is compared below with the short access run of the
same bench on the transistors. The error is held to at most 10% by the row
model_access. The last column counts the model's wrong reads among the
accesses of its random run.

=======  ==========  ================  =========  ===========
Corner   Model (ns)  Transistors (ns)  Error (%)  Wrong reads
=======  ==========  ================  =========  ===========
tt       1.92        1.88              2.1        0 of 10000
ss_cold  3.01        3.01              0.1        0 of 10000
ss_hot   3.05        3.03              0.9        0 of 10000
ff_hot   1.41        1.40              0.8        0 of 10000
sf_cold  2.39        2.35              1.5        0 of 10000
=======  ==========  ================  =========  ===========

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

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

The controller's rows in the clean-clone CI run of 2026-12-25 12:07 are listed below.

===============  ====================  ============  ======
Row              Limit                 Figure        Status
===============  ====================  ============  ======
logic_bench      at most 0 checks      0 checks      met
logic_reset      at most 0 outputs     0 outputs     met
flow_setup_slow  at least 0 ns         0.037 ns      met
flow_hold_slow   at least 0 ns         0.21 ns       met
flow_setup_fast  at least 0 ns         0.37 ns       met
flow_hold_fast   at least 0 ns         0.18 ns       met
flow_violations  at most 0 violations  0 violations  met
===============  ====================  ============  ======

.. datasheet: end controller

10. Sign-off rows and open items
================================

.. datasheet: begin rows

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

Every row of the two sign-off configurations is listed below with its worst
figure in the clean-clone CI run of 2026-12-25 12:07. A read margin's figure
is the mean less three sigma of its samples.

====================  ====================  ============  =============================  ==============
Row                   Limit                 Figure        Where                          Status
====================  ====================  ============  =============================  ==============
function_typical      at most 0 bits        0 bits        tt                             met
checkerboard          at most 0 bits        0 bits        tt                             met
read_access           at most 5 ns          2.96 ns       ss_hot                         met
read_access_stretch   at most 3.5 ns        2.96 ns       ss_hot                         met
read_margin           at least 60 mV        113.5 mV      sf_cold, 3sigma of 40 samples  met
strike                at most 0 reads       6 reads       ff_hot charge=2e-13            unmet, pending
strike_stretch        at most 0 reads       6 reads       ff_hot charge=5e-13            unmet, stretch
standby_leakage       at most 10 nA         21.4 nA       ff_hot                         unmet, pending
read_energy           at most 3 pJ          2.93 pJ       tt                             met
model_access          at most 10%           2.1%          tt                             met
logic_bench           at most 0 checks      0 checks      tt                             met
logic_reset           at most 0 outputs     0 outputs     tt                             met
flow_setup_slow       at least 0 ns         0.037 ns      tt                             met
flow_hold_slow        at least 0 ns         0.21 ns       tt                             met
flow_setup_fast       at least 0 ns         0.37 ns       tt                             met
flow_hold_fast        at least 0 ns         0.18 ns       tt                             met
flow_violations       at most 0 violations  0 violations  tt                             met
read_margin_one       at least 60 mV        154.4 mV      ss_hot, 3sigma of 40 samples   met
strike_recovery       at most 2 ns          15.00 ns      tt charge=2e-13                unmet, pending
model_read_access     at most 5 ns          3.05 ns       ss_hot                         met
model_pattern         at most 0 reads       0 reads       tt                             met
model_default_access  at most 10%           2.3%          tt                             met
wake_errors           at most 0 bits        0 bits        tt                             met
core_function         at most 0 bits        0 bits        tt                             met
====================  ====================  ============  =============================  ==============

.. datasheet: end rows

.. datasheet: begin unmet

.. Written by scripts/datasheet.py from the clean-clone CI run of 2026-12-25 12:07; edit the script, not this block.

The rows below are unmet in the clean-clone CI run of 2026-12-25 12:07. Each
is given with its figure in that run and the reason that signoff/pending
records.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Row
     - Limit
     - Figure in this run
     - Reason
   * - strike
     - at most 0 reads
     - 6 reads at ff_hot charge=2e-13
     - 3 wrong reads of 9 at tt, 200 fC (extracted core, signoff sim of
       2026-12-23); 2 to 3 of 9 at the five crossings at 1.08 V and 6 of 27 at
       ff_hot_cmax with the reads 1 us and 10 us later (crossing run,
       runs/crossings.txt): qb2 struck up and a struck down in hold 1 flip the
       cell at every corner, and qb1 struck up in hold 1 at tt and the cold
       corners, because a and b float at their leakage levels in hold (b at
       0.16 to 0.33 V), so n1 and n2 hold qb1 and qb2 barely; three recorded
       attempts after the first cut, one a file
       (doc/notes/strike_attempt_sizing.rst, strike_attempt_wwl_bias.rst,
       strike_attempt_weak_pullup.rst), summed up with the design review's
       hold-supply runs (R21) in doc/notes/strike_sizing.rst
   * - strike_stretch
     - at most 0 reads
     - 6 reads at ff_hot charge=5e-13
     - stretch goal, missed
   * - standby_leakage
     - at most 10 nA
     - 21.4 nA at ff_hot
     - 21.4 nA a bit with every cell at 0 and 10.9 nA at 1, at ff_hot
       (extracted core, the rest schematic; signoff sim of the leakage bench,
       2026-12-23 13:02, and the same in the CI run of 2026-12-23 21:06):
       array 3.16 uA and 1.86 uA, periphery (with the bitlines' leakage into
       the cells) 2.27 uA and 0.87 uA, controller 55 nA; the cells' own
       subthreshold leakage at 125 C with every off device at its minimum
       useful size; three recorded attempts (cell devices, standby state, cell
       sizing), doc/notes/leakage.rst; with the write rail on iso, 21.37 nA at
       0 and 10.84 nA at 1 under the deck's trapezoidal steps (signoff sim of
       2026-12-24 22:00 and the clean-clone CI run of 2026-12-24 22:04; gear
       steps had stopped the all-0 run at the standby entry,
       doc/notes/standby_wake.rst)
   * - strike_recovery
     - at most 2 ns
     - 15.00 ns at tt charge=2e-13
     - 15 ns (q never back within 10% of its rail after the failing strikes)
       at every corner (extracted core at tt, crossing run): the flipped cases
       of the strike row never recover, and of the cases that read right q
       struck down in hold 1 is slowest (1.01 ns at tt, extracted core,
       signoff sim of 2026-12-24 with the recovery taken before the read; the
       6.3 ns once given for qb1 struck down in hold 0 was the read's own lift
       of q); same cause and attempts as the strike row
       (doc/notes/strike_attempt_sizing.rst, strike_attempt_wwl_bias.rst,
       strike_attempt_weak_pullup.rst; doc/notes/strike_sizing.rst)

The parts of the project that are not built or not met outside the rows are listed below, from signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Reason
   * - write_rail_peak_cold
     - the write rail peaks at 1.68 V in the write bench and 1.69 V in the
       decoder bench at ss, 1.32 V, -40 C (rail with the clamp's gate held
       behind its PMOS switch; signoff sim of the crossing corner, 2026-12-24;
       the same with the start-up branch and with the rail before), over the
       1.5 V device limit: the 0.3 vdd lift that the write of 1 needs at 1.08
       V puts about 50 fC too much on the rail at 1.32 V within the kick's
       rise, and the threshold clamp goes from 1 to 300 uA between 1.35 and
       1.68 V at ss, -40 C; a wider clamp reached 1.47 V only with the 1.08 V
       rail at 1.33 V (write of 1 in 3.9 ns), and two sizes of boost capacitor
       cannot cover 1.08 to 1.32 V; a sharp clamp needs gain and a reference
       that falls by no more than about 1 mV/K, which is not built. The rail
       also passes 1.5 V at 1.32 V and -40 C with typical, fast and skewed
       devices; doc/notes/write_rail.rst
   * - leakage_bench_wake_crossings
     - the leakage bench stops with "timestep too small" in its first standby
       entry or wake at ss, 1.32 V, -40 C (27.0 ns), fs at -40 C (27.5 ns) and
       fs at 125 C (13.6 ns), and at sf 125 C its headed rails do not settle
       in 3 us, so it prints only a lower bound (crossing run of 2026-12-23
       20:30, runs/crossings.txt); the stop moves between crossings with small
       changes of the deck (ff 1.08 V 125 C and ss_cold with minimum MIM in
       the first run); the macro and access benches mend it with 0.1 ns steps,
       which would make the 3 us leakage run too long for CI; under the
       trapezoidal steps that the deck took on 2026-12-24 it still stops at
       ss, 1.32 V, -40 C (11.9 ns, the first wake) and fs at -40 C (7.7 ns,
       the first standby entry), at the same node (signoff sim of those
       crossings, 2026-12-24); the all-0 run at ss, 1.32 V, -40 C went through
       its first 40 ns when the tran command's step was 0.02 ns in place of 2
       ns, with and without 1 fF on rst_i (runs by hand), so steps held small
       through the accesses and the entry, as the wake deck's guide holds
       them, are the lead not yet built; doc/notes/standby_wake.rst
   * - ci_time
     - the clean-clone CI run of 2026-12-25 12:07 took 58.3 minutes, over the
       45 allowed, with macro runs of 26.1 to 28.7 minutes against the 20
       allowed a run (19.3 to 21.5 in the run of 2026-12-25 01:06, 56.5
       minutes, 22.3 to 24.8 in the run of 2026-12-24 22:04, 56.0 minutes, and
       over the bench's former 25-minute time-out at four corners in the run
       of 2026-12-25 00:01); its runs add up to about 450 CPU minutes, of
       which the read margins' 200 runs (40 mismatch samples at five corners)
       take 141 and the five macro runs 139, so eight cores cannot finish
       under about 56 minutes; the runs before: 54.9 (2026-12-24 19:02, red),
       45.2, 46.0, 46.1 and 48.4 minutes; four recorded attempts (strike steps
       and readpath stubs, core steps and no plain Newton start, the aimed
       offset search with trapezoidal core steps and the core at nice 19, and
       the ones not taken: wider macro steps, cshunt, xmu, clock gates,
       nodeset), doc/notes/ci_time.rst
   * - wide_pmos_fingers
     - the kit's PMOS model gives less current above about 12 um in one finger
       at ss (a 32 um device less than an 8 um one, DC run by hand of
       2026-12-24, doc/notes/write_rail.rst); the 16 um single-finger PMOS of
       kearam_wl_header (xmp8) and kearam_replica_timing (xmp3) have not been
       checked against fingered copies or redrawn

.. datasheet: end unmet

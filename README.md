# kearam

kearam is a 16-word by 16-bit radiation-hardened SRAM macro on IHP SG13G2, the
scratchpad of a small satellite's housekeeping processor. It runs from one
supply of 1.08 to 1.32 V on sg13_lv devices, over -40 to 125 C, with a 100 MHz
clock. Each bit is stored in the dual-driven separated-feedback 13T cell, read
single-ended on a read bitline, and sensed by a StrongARM amplifier against a
reference track. A replica column times sense enable and ends the read
wordline, so the sense point follows the cell's own current over process,
voltage and temperature.

## 1. Block diagram

```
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
```

The ports are listed below. Inputs are captured at the rising clock edge and
must be held for 0.5 ns after it, since the controller's clock passes one
buffer before its flops.

A rising edge that finds ce low puts the macro in standby. Headers then cut
the supply of the controller, the decoder, the wordline drivers and the
column periphery, while the bitlines stay at vdd, the wordlines are clamped
low and dout keeps the last word read. Standby ends as soon as ce rises,
with no clock edge needed. ce must rise at least 5 ns before the first edge
of an access (ce setup), so that the headed rails are back and the
controller, which is cleared on wake apart from rst_n, has left its reset.
An idle cycle with ce low costs one standby entry and one wake, and the
macro bench runs every idle cycle that way, with ce rising 5 ns after the
edge that starts standby. A rise of ce sooner after that edge can cut the
isolation pulse short and was not simulated.

| Port      | Dir    | Width | Function                                        |
|-----------|--------|-------|-------------------------------------------------|
| clk       | in     | 1     | 100 MHz clock                                   |
| rst_n     | in     | 1     | asynchronous reset, active low, clears dout     |
| ce        | in     | 1     | chip enable, low holds every cell               |
| we        | in     | 1     | 1 writes din, 0 reads                           |
| addr      | in     | 4     | word address                                    |
| din       | in     | 16    | write data                                      |
| dout      | out    | 16    | read data, held until the next read             |
| vdd       | supply | 1     | periphery, always on, and its headed rails      |
| vdda      | supply | 1     | array                                           |
| vddc      | supply | 1     | controller, through its header                  |
| vss       | supply | 1     | ground                                          |

vdd, vdda and vddc are one supply, brought out apart so that the benches can
measure the array, periphery and controller currents.

## 2. Results

Every figure below is from the schematic with estimated wire loads; the
drawn core of section 3 is not in these benches yet. "CI run" is a clean-clone run of `.ci/run` on
8 cores, started at 06:16 on 2026-12-23, which ended with `SIGNOFF OPEN` in
31.7 minutes; a second such run at 06:52, after the benches were listed in
another order, took 31.9 minutes and gave the same figures. "sim" is a
`signoff sim` run of one bench at one corner, made after the standby state
was added and not yet repeated in CI. The read margins are mean less three
sigma of 40 mismatch samples at each corner.

| Row                      | Limit          | Corner   | Figure                              | Run     |
|--------------------------|----------------|----------|-------------------------------------|---------|
| function_typical         | 0 errors       | tt       | 0 of 62 bits                        | CI run  |
| checkerboard             | 0 errors       | all five | 0 of 62 bits at each                | CI run  |
| read_access              | at most 5 ns   | ss_cold  | no operating point (open)           | sim     |
| read_access              | at most 5 ns   | ss_hot   | 3.03 ns                             | sim     |
| read_access_stretch      | at most 3.5 ns | ss_hot   | 3.03 ns (ss_cold as above)          | sim     |
| read_margin (read 0)     | at least 60 mV | tt       | 119.5 mV                            | sim     |
| read_margin (read 0)     | at least 60 mV | ss_cold  | 131.3 mV                            | sim     |
| read_margin (read 0)     | at least 60 mV | ss_hot   | 113.7 mV                            | sim     |
| read_margin (read 0)     | at least 60 mV | ff_hot   | 91.1 mV                             | sim     |
| read_margin (read 0)     | at least 60 mV | sf_cold  | 106.1 mV                            | sim     |
| read_margin_one (read 1) | at least 60 mV | tt       | 137.7 mV                            | sim     |
| read_margin_one (read 1) | at least 60 mV | ss_cold  | 138.2 mV                            | sim     |
| read_margin_one (read 1) | at least 60 mV | ss_hot   | 97.7 mV                             | sim     |
| read_margin_one (read 1) | at least 60 mV | ff_hot   | 117.7 mV                            | sim     |
| read_margin_one (read 1) | at least 60 mV | sf_cold  | 138.4 mV                            | sim     |
| strike (200 fC)          | 0 wrong reads  | tt, ss_hot, ff_hot | 2 of 9 at each (unmet)    | CI run  |
| strike (200 fC)          | 0 wrong reads  | ss_cold, sf_cold   | 3 of 9 at each (unmet)    | CI run  |
| strike_stretch (500 fC)  | 0 wrong reads  | tt, ss_hot, ff_hot | 2 of 9 at each            | CI run  |
| strike_stretch (500 fC)  | 0 wrong reads  | ss_cold, sf_cold   | 3 of 9 at each            | CI run  |
| standby_leakage          | at most 10 nA  | ff_hot   | 74.1 nA (all 0), 11.4 nA (all 1), unmet | sim     |
| read_energy              | at most 3 pJ   | tt       | 2.49 pJ                             | sim     |
| model_access, logic and flow rows | see the specification | | not built yet         |         |

The read margin is the bitline less the reference at sense enable, less the
amplifier's signed offset found in the same mismatch sample. Each read starts
from a settled precharge, with rbl and ref checked within 10 mV of the
supply. The offset has a sigma of 8.5 to 11.0 mV over the corners, with a
mean within 13 mV of zero (doc/notes/read_margin_one.rst). Unmet rows and
unbuilt parts stand in signoff/pending.

The CI-run figures above predate the standby state and have not been
repeated since it was added. In sim runs the macro bench gave 0 errors of
126 bits at tt (62 read bits and 64 bits checking dout through each
standby), and the access bench gave 3.89 ns at ss_cold, which meets
read_access but no longer the 3.5 ns stretch (doc/notes/standby_wake.rst).

The run time of each bench in the CI run above, one ngspice thread a run
with eight runs at once, is given below.

| Bench    | Runs in CI | Minutes a run             | CPU minutes |
|----------|------------|---------------------------|-------------|
| macro    | 5          | 14.7 to 15.7              | 76          |
| leakage  | 1          | 5.3                       | 5           |
| access   | 2          | 2.8 to 3.0                | 6           |
| strike   | 10         | 1.4 to 1.7                | 16          |
| energy   | 1          | 1.7                       | 2           |
| readpath | 200        | 0.47 to 0.69 by corner    | 115         |

The whole run took about 220 CPU minutes. A readpath sample took 0.57
minutes on average, least at ss_hot and most at ff_hot. The macro deck
integrates with the trapezoidal rule and the readpath deck gives its 15
reference columns no output latch. Before that, run alone at tt, a macro run
took 20.5 minutes and a readpath sample 0.83 minutes (doc/notes/ci_time.rst).
The readpath deck has since been lengthened to 11 reads 10 ns apart. A
sample took 0.45 minutes alone at ss_hot, and 0.43 to 0.54 minutes on
average by corner with two samples at once beside other work.

## 3. Drawn core

The drawn core is one data column and the replica column, each 16 cells
high, with the data column's precharge, write driver and sense amplifier,
the replica column's 17 precharge devices and the reference pad. It is the
leaf cell kearam_core (ip/kearam_core.sp). layout/core.py draws it from the
kit's PCells into build/gds/kearam_core.gds (`make core-gds`, part of
`make build`), reading every device size from the subcircuit files, and
`make core-png` redraws the picture below. The GDS is never committed.

![kearam core](doc/kearam_core.png)

Every block is a single row of devices. Sources and drains rise on Metal2
to one Metal3 track a net above the row, gates drop to tracks below it,
and the column nets run down on Metal4. The two columns' shared nets meet
on Metal5 under the core, and the reference pad is a kit MIM under the
replica precharge. The storage cell is drawn once and tiled in both
columns. A replica cell is the same tile with Via3 ties that put q, wwl and,
for a load cell, rwl on vss. Row 15 is at the top, farthest from the
periphery. In the cell row, qb1's junctions (n1, p1) and qb2's (n2, p2)
sit at opposite ends, with the vdd and q diffusions of p3 and p4 and the
long p5 between the two PMOS, as in section V of "A Low-Voltage
Radiation-Hardened 13T SRAM Bitcell for Ultralow Power Space Applications".
The amplifier's input pair is one shared diffusion, in1, in0, in0, in1,
closed by a dummy at each end. A pair device of more than two fingers is
drawn as units of two, and an amplifier with no dummies of its own gets
shorted ones on its tail, which LVS drops (checked once on an amplifier
with one four-finger device a side).

The sizes and the extracted wire loads are given below (signoff extract,
Magic, capacitance only).

| Item                         | Value                       |
|------------------------------|-----------------------------|
| core                         | 99.1 um x 230.1 um, 22803 um2 |
| storage cell                 | 43.2 um x 12.1 um           |
| rbl wire                     | 44 fF                       |
| wbl wire                     | 68 fF                       |
| ref wire, besides the pad    | 110 fF                      |
| rblt wire                    | 24 fF                       |
| qb1, qb2, a, b wire (row 15) | 6.2, 8.8, 8.6, 15.6 fF      |
| reference pad                | cap_cmim, 20 um x 20 um     |

The cell is wide because p5 and n5 are 5 um long and every device has its
own diffusion. The wire on the inner nets is several times their junction
and gate load, which slows a write of 1 at ss_cold. The drawn read bitline
is about twice the schematic's estimate, so the reference pad was raised
from 11 um to 20 um square to keep ref near 16 bitlines
(doc/notes/core_layout.rst).

The ports of kearam_core are listed below. Every port is labelled on metal
in the top cell, and so are the inner nets q, qb1, qb2, a and b of cell row
15, which the extraction names xr15_q and so on.

| Port              | Function                                           |
|-------------------|----------------------------------------------------|
| rwl0 to rwl15     | read wordlines of the data column                  |
| wwl0 to wwl15     | write wordlines of the data column                 |
| din, wde          | write data and write-driver enable                 |
| pre_n             | precharge of rbl, rblt and ref, active low         |
| sae               | sense enable                                       |
| out1_n, out0_n    | amplifier outputs                                  |
| rbl, wbl          | data column bitlines                               |
| rwlr              | replica wordline                                   |
| rblt              | timing bitline, to the replica inverter            |
| ref               | reference track, to the other 15 amplifiers        |
| vdda              | array cells                                        |
| vdd               | precharge devices and write driver                 |
| vddp              | sense amplifier                                    |
| vss               | ground                                             |

signoff/kearam_core.toml holds the core to its one row, core_function:
the core bench (benches/core.sp) writes the row-parity pattern and its
inverse into all 16 cells and reads them back at 100 MHz through the
extracted netlist. Its wordlines come from the macro's decoder, header and
write rail, its other controls from kit buffers, and ref carries 15 more
amplifiers. The results are given below.

| Row           | Limit    | Corner   | Figure          | Run                 |
|---------------|----------|----------|-----------------|---------------------|
| DRC           | 0 errors | (layout) | 0               | core sign-off run   |
| LVS           | match    | (layout) | unique match    | core sign-off run   |
| core_function | 0 errors | tt       | 0 of 32 reads   | core sign-off run   |
| core_function | 0 errors | ss_cold  | 0 of 32 reads   | core sign-off run   |
| core_function | 0 errors | ss_hot   | 0 of 32 reads   | core sign-off run   |
| core_function | 0 errors | ff_hot   | 0 of 32 reads   | core sign-off run   |
| core_function | 0 errors | sf_cold  | 0 of 32 reads   | core sign-off run   |
| core_function | 0 errors | ff_hot at 1.08 V | 0 of 32 reads | signoff sim, crossing |
| core_function | 0 errors | ss_hot at 1.32 V | 0 of 32 reads | signoff sim, crossing |

"Core sign-off run" is `signoff run signoff/kearam_core.toml -j 2`, started
at 08:48 on 2026-12-23, which ended with `SIGNOFF PASS` in 19.4 minutes. The
figures are from the extracted core without mismatch. The two crossings
were run once each with `signoff sim signoff/kearam_core.toml core --corner
CORNER --at vdd=V` at 09:12 the same day. Cold at 1.32 V was not run. The bench fires sae
at a fixed 2.5 ns after rd_en, so the replica's sense timing is not tested
here, and the core is not yet in the macro benches of section 2.

## 4. Build and test

`make` synthesises the controller to sg13g2 cells with Yosys, writes its
transistor-level netlist and runs the macro bench at the typical corner.
`make test` is what CI runs (`bash .ci/run`): the build from source, the
project's own tests, `signoff run` on each configuration in signoff/, and the
pending list.

The project needs `signoff`, the sign-off command installed on the build
machines, with Yosys, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` is signed off. Until every part of the
specification is built, the run ends in `SIGNOFF OPEN`, and every open item
stands in signoff/pending with its reason.

Three design benches outside the rows are make targets: `make write-bench`
(write 1 over 0 and 0 over 1 through the real driver and write rail, at tt,
ff_hot, sf_cold and ss_cold), `make decoder-bench` (one wordline per access
over all 16 addresses) and `make standby-strike-bench` (200 fC on the write
bitline of the critical column from settled standby, then a wake, at tt,
ff_hot, ss_cold and sf_cold). Their results are in doc/design_review.rst.

## 5. Layout of the repository

| Folder        | Contents                                                     |
|---------------|--------------------------------------------------------------|
| ip/           | leaf blocks, one hand-written subcircuit a file              |
| ip/levels/    | levels above the leaves, written by scripts/gen_levels.py    |
| layout/       | the script that draws the core                               |
| rtl/          | the controller in SystemVerilog                              |
| flow/         | the controller's Yosys script                                |
| benches/      | ngspice benches and their stimulus, from scripts/gen_stimulus.py |
| signoff/      | the sign-off configuration, the locked limits and the pending list |
| scripts/      | netlist and stimulus writers, design bench runner            |
| tests/        | tests of the project's scripts                               |
| doc/          | design review and notes on design failures                   |
| runs/         | recorded output of the design benches, failures too          |

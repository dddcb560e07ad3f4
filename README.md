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

Every figure below is from the schematic with estimated wire loads; no part
is drawn or extracted yet. "CI run" is a clean-clone run of `.ci/run` on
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
| read_access              | at most 5 ns   | ss_cold  | 2.91 ns                             | CI run  |
| read_access              | at most 5 ns   | ss_hot   | 3.03 ns                             | CI run  |
| read_access_stretch      | at most 3.5 ns | ss_cold, ss_hot | 2.91 ns, 3.03 ns             | CI run  |
| read_margin (read 0)     | at least 60 mV | tt       | 101.4 mV                            | CI run  |
| read_margin (read 0)     | at least 60 mV | ss_cold  | 82.2 mV                             | CI run  |
| read_margin (read 0)     | at least 60 mV | ss_hot   | 84.8 mV                             | CI run  |
| read_margin (read 0)     | at least 60 mV | ff_hot   | 85.4 mV                             | CI run  |
| read_margin (read 0)     | at least 60 mV | sf_cold  | 83.0 mV                             | CI run  |
| read_margin_one (read 1) | at least 60 mV | tt       | 127.1 mV                            | CI run  |
| read_margin_one (read 1) | at least 60 mV | ss_cold  | 124.2 mV                            | CI run  |
| read_margin_one (read 1) | at least 60 mV | ss_hot   | 43.4 mV (unmet)                     | CI run  |
| read_margin_one (read 1) | at least 60 mV | ff_hot   | 103.5 mV                            | CI run  |
| read_margin_one (read 1) | at least 60 mV | sf_cold  | 121.4 mV                            | CI run  |
| strike (200 fC)          | 0 wrong reads  | tt, ss_hot, ff_hot | 2 of 9 at each (unmet)    | CI run  |
| strike (200 fC)          | 0 wrong reads  | ss_cold, sf_cold   | 3 of 9 at each (unmet)    | CI run  |
| strike_stretch (500 fC)  | 0 wrong reads  | tt, ss_hot, ff_hot | 2 of 9 at each            | CI run  |
| strike_stretch (500 fC)  | 0 wrong reads  | ss_cold, sf_cold   | 3 of 9 at each            | CI run  |
| standby_leakage          | at most 10 nA  | ff_hot   | 74.1 nA (all 0), 11.4 nA (all 1), unmet | sim     |
| read_energy              | at most 3 pJ   | tt       | 3.45 pJ (unmet)                     | CI run  |
| model_access, logic and flow rows | see the specification | | not built yet         |         |

The read margin is the bitline less the reference at sense enable, less the
amplifier's signed offset found in the same mismatch sample. At ss_hot the
offset has a mean of +26.2 mV and a sigma of 21.8 mV over the 40 samples of
the CI run, against -8.5 mV and 10.5 mV at tt, which is what leaves the read
of 1 short there. Unmet rows and unbuilt parts stand in signoff/pending.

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

## 3. Build and test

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

## 4. Layout of the repository

| Folder        | Contents                                                     |
|---------------|--------------------------------------------------------------|
| ip/           | leaf blocks, one hand-written subcircuit a file              |
| ip/levels/    | levels above the leaves, written by scripts/gen_levels.py    |
| rtl/          | the controller in SystemVerilog                              |
| flow/         | the controller's Yosys script                                |
| benches/      | ngspice benches and their stimulus, from scripts/gen_stimulus.py |
| signoff/      | the sign-off configuration, the locked limits and the pending list |
| scripts/      | netlist and stimulus writers, design bench runner            |
| tests/        | tests of the project's scripts                               |
| doc/          | design review and notes on design failures                   |
| runs/         | recorded output of the design benches, failures too          |

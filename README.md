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
buffer before its flops. ce must rise at least 1 ns before the first edge of
an access, so that the wordline drivers' supply header is on; the header then
stays on while ce, the registered ce or either wordline enable is high.

| Port      | Dir    | Width | Function                                        |
|-----------|--------|-------|-------------------------------------------------|
| clk       | in     | 1     | 100 MHz clock                                   |
| rst_n     | in     | 1     | asynchronous reset, active low, clears dout     |
| ce        | in     | 1     | chip enable, low holds every cell               |
| we        | in     | 1     | 1 writes din, 0 reads                           |
| addr      | in     | 4     | word address                                    |
| din       | in     | 16    | write data                                      |
| dout      | out    | 16    | read data, held until the next read             |
| vdd       | supply | 1     | periphery                                       |
| vdda      | supply | 1     | array                                           |
| vddc      | supply | 1     | controller                                      |
| vss       | supply | 1     | ground                                          |

vdd, vdda and vddc are one supply, brought out apart so that the benches can
measure the array, periphery and controller currents.

## 2. Results

Every figure below is from the schematic with estimated wire loads; no part
is drawn or extracted yet. The runs that made them are named in the last
column: "CI run" is the clean-clone run of .ci/run started at 00:27 on
2026-12-23, stopped by hand at 01:01 after its access runs, its 40 read-path
samples at tt and 11 at ss_cold, when its macro runs were about to reach
their 35-minute limit; "sim" is `signoff sim signoff/kearam.toml BENCH` on
the committed circuit.

| Row                      | Limit          | Corner                 | Figure                  | Run                      |
|--------------------------|----------------|------------------------|-------------------------|--------------------------|
| function_typical         | 0 errors       | tt                     | 0 of 62 bits            | sim                      |
| checkerboard             | 0 errors       | all five corners       | 0 of 62 bits each       | sim                      |
| read_access              | at most 5 ns   | ss_cold, ss_hot        | 2.91 ns, 3.03 ns        | CI run                   |
| read_access_stretch      | at most 3.5 ns | ss_cold, ss_hot        | 2.91 ns, 3.03 ns        | CI run                   |
| read_margin (read 0)     | at least 60 mV | tt, 40 samples         | 105.0 mV                | CI run                   |
| read_margin_one (read 1) | at least 60 mV | tt, 40 samples         | 128.9 mV                | CI run                   |
| read_margin (read 0)     | at least 60 mV | ss_hot, 40 samples     | 73.6 mV                 | sim                      |
| read_margin_one (read 1) | at least 60 mV | ss_hot, 40 samples     | 37.9 mV (unmet)         | sim                      |
| read_margin (read 0)     | at least 60 mV | ss_cold, ff_hot, sf_cold, 12 samples | 102.3, 100.0, 95.2 mV | CI run (ss_cold, 11 samples), sim |
| read_margin_one (read 1) | at least 60 mV | ss_cold, ff_hot, sf_cold, 12 samples | 123.3, 100.8, 105.2 mV | CI run (ss_cold, 11 samples), sim |
| strike                   | 0 wrong reads  | tt, ss_cold            | 2, 3 of 9 (200 fC)      | sim (tt), deck by hand (ss_cold) |
| strike_stretch           | 0 wrong reads  | tt                     | 2 of 9 (500 fC)         | sim                      |
| standby_leakage          | at most 10 nA  | ff_hot                 | 96.0 nA (all 0), 33.9 nA (all 1) | sim             |
| read_energy              | at most 3 pJ   | tt                     | 3.45 pJ                 | sim                      |
| model_access, logic and flow rows | see the specification | | not built yet       |                          |

The read margin is the bitline less the reference at sense enable, less the
amplifier's signed offset found in the same mismatch sample, as mean minus
three sigma. The strike and leakage figures were run on the present cell and
periphery but with the first, smaller sense amplifier; neither depends on
the amplifier beyond its own few nanoamps. Unmet rows and unbuilt parts
stand in signoff/pending.

The run time of each bench, one ngspice thread a run, measured in the CI run
above with all eight cores busy, is given below.

| Bench    | Runs in CI | Minutes a run      |
|----------|------------|--------------------|
| macro    | 5          | 28 to 31 (sim, five at once), over 35 in the CI run |
| access   | 2          | 5.4                |
| readpath | 200        | 1.6                |
| strike   | 10         | about 5 (by hand)  |
| leakage  | 1          | not timed in CI    |
| energy   | 1          | 2.5 (sim)          |

A whole CI run has not finished in this session. From these times it needs
about 500 CPU minutes, over an hour on eight cores, and a macro run takes
28 to 31 minutes alone but over 35 minutes when every core is busy; its time
limit is therefore 60 minutes. The macro figures above come from
`signoff sim signoff/kearam.toml macro -j 5`, which ran all five corners.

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

Two design benches outside the rows are make targets: `make write-bench`
(write 1 over 0 and 0 over 1 through the real driver and write rail, at tt,
ff_hot, sf_cold and ss_cold) and `make decoder-bench` (one wordline per access
over all 16 addresses). Their results are in doc/design_review.rst.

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

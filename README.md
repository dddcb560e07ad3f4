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

RESULTS_TABLE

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

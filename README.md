# kearam

kearam is a 16-word by 16-bit radiation-hardened SRAM macro on IHP SG13G2, the
scratchpad of a small satellite's housekeeping processor. It runs from one
supply of 1.08 to 1.32 V on sg13_lv devices, over -40 to 125 C, with a 100 MHz
clock. Each bit is stored in the dual-driven separated-feedback 13T cell, read
single-ended on a read bitline, and sensed by a StrongARM amplifier against a
reference track. A replica column times sense enable and ends the read
wordline, so the sense point follows the cell's own current over process,
voltage and temperature; sense enable also ends the replica wordline, so
the reference cells stop drawing once the amplifiers have fired.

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
buffer before its flops (a tree of two in the routed controller of section
4, which is timed against the same hold). din is taken in write cycles only, so that a read
does not toggle the columns' write data inverters.

A rising edge that finds ce low puts the macro in standby. Headers then cut
the supply of the controller, the decoder, the wordline drivers and the
column periphery, while the bitlines stay at vdd, the wordlines are clamped
low and dout keeps the last word read. Standby ends as soon as ce rises,
with no clock edge needed. ce must rise at least 5 ns before the first edge
of an access (ce setup), so that the headed rails are back and the
controller, which is cleared on wake apart from rst_n, has left its reset.
An idle cycle with ce low costs one standby entry and one wake, and the
macro bench runs every idle cycle that way, with ce rising 5 ns after the
edge that starts standby. ce may also rise sooner after that edge: with ce
rising 0.3, 0.6, 1.0 and 2.0 ns after it, every read and write after the
standby and dout through it were right at tt, ss_cold, ff_hot and sf_cold
(early-ce bench, schematic with the extracted core, `make early-ce-bench`
of 2026-12-24 23:37, runs/early_ce_bench.txt). A rise 0.3 ns after the edge clears the standby flop before
sleep rises, and a short sleep pulse reaches iso about 0.4 ns wider.
After power-up and after a 10 us standby, the first write in the first
cycle is right at every corner (wake bench, section 2). Power-up:
supplies ramped over at least 1 us with rst_n low, first access at least
60 ns after the ramp ends (wake bench). After a much faster ramp the
first writes of 1 were seen to fail at ss_cold.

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

The figures below come from the macro with the drawn core (section 3) in
place: column 15, its periphery and the replica column are simulated from
the core's extraction, and the rest of the macro from the schematic with
estimated wire loads ("extracted core" below; signoff's table calls such a
mixed deck "schematic"). "CI run" is a clean-clone run of `.ci/run` on 8
cores started at 12:07 on 2026-12-25, which ended in 58.3 minutes with
`SIGNOFF OPEN` for kearam and `SIGNOFF PASS` for kearam_core, and passed
its datasheet check; the run of 2026-12-25 01:06 gave the same figures. The read margins are mean less three sigma
of 40 mismatch samples at a corner. The model's figures are from the
real-number model fed by the block testbenches (section 4), the flow's
from OpenSTA on the routed controller. The datasheet (doc/datasheet.rst)
gives them per corner.

| Row                      | Limit          | Corner   | Figure                                   | Run    |
|--------------------------|----------------|----------|------------------------------------------|--------|
| function_typical         | 0 errors       | tt       | 0 of 126 bits                            | CI run |
| checkerboard             | 0 errors       | all five | 0 of 126 bits at each                    | CI run |
| read_access              | at most 5 ns   | ss_cold  | 2.92 ns                                  | CI run |
| read_access              | at most 5 ns   | ss_hot   | 2.96 ns                                  | CI run |
| read_access_stretch      | at most 3.5 ns | ss_cold, ss_hot | 2.92 ns, 2.96 ns                  | CI run |
| read_margin (read 0)     | at least 60 mV | tt, ss_cold, ss_hot, ff_hot, sf_cold | 178.4, 136.7, 145.7, 192.6, 113.5 mV | CI run |
| read_margin_one (read 1) | at least 60 mV | tt, ss_cold, ss_hot, ff_hot, sf_cold | 195.0, 171.9, 154.4, 195.4, 177.1 mV | CI run |
| read_energy              | at most 3 pJ   | tt       | 2.93 pJ on the dearest read (every address and dout bit falling) | CI run |
| strike (200 fC)          | 0 wrong reads  | tt, ss_cold, ss_hot, sf_cold | 3 of 9 at each (unmet) | CI run |
| strike (200 fC)          | 0 wrong reads  | ff_hot   | 6 of 27, with reads 1 us and 10 us later (unmet) | CI run |
| strike_stretch (500 fC)  | 0 wrong reads  | as strike | 3 of 9; 6 of 27 at ff_hot                | CI run |
| strike_recovery          | at most 2 ns   | all five | 15 ns, never recovered (unmet)            | CI run |
| standby_leakage          | at most 10 nA  | ff_hot   | 21.37 nA (all 0), 10.84 nA (all 1) (unmet) | CI run |
| model_access             | at most 10%    | all five | 2.1, 0.1, 0.9, 0.8, 1.5% (tt, ss_cold, ss_hot, ff_hot, sf_cold) | CI run |
| model_read_access        | at most 5 ns   | ss_cold, ss_hot | 3.01 ns, 3.05 ns (model)          | CI run |
| model_pattern            | 0 wrong reads  | all five | 0 of 10,000 accesses at each (model)     | CI run |
| model_default_access     | at most 10%    | tt       | 2.25%, built-in parameters (model)       | CI run |
| logic_bench              | 0 failures     | (RTL)    | 0                                        | CI run |
| logic_reset              | 0 unknowns     | (RTL, gates) | 0                                    | CI run |
| flow_setup_slow, flow_hold_slow | at least 0 ns | slow Liberty | 0.037 ns, 0.205 ns            | CI run |
| flow_setup_fast, flow_hold_fast | at least 0 ns | fast Liberty | 0.366 ns, 0.177 ns            | CI run |
| flow_violations          | 0              | (layout) | 0                                        | CI run |
| core_function            | 0 errors       | all five | 0 of 32 reads at each                    | CI run |
| wake_errors              | 0 errors       | all five | 0 of 53 bits at each, after power-up and a 10 us standby | CI run |

The read margin is the bitline less the reference at sense enable, less the
amplifier's signed offset found in the same mismatch sample. Each read starts
from a settled precharge, with rbl and ref checked within 10 mV of the
supply. The offset search aims its first draw on rbl15 at 0 mV of input,
which also calibrates the line from draw to input, and then halves a
bracket of plus and minus 96 mV of input five times more
(doc/notes/offset_search.rst). In the CI run the offset's sigma was 7.4 to
9.2 mV over the corners, its mean -6.4 mV (ff_hot) to -30.5 mV (sf_cold),
its samples between -48.7 and +11.8 mV, and each search's last interval
was 2.9 to 7.5 mV wide. The readpath deck reads the row beside the core
from read stubs, which moved every later device's mismatch draw, so the
samples differ from those of runs before 2026-12-24 05:47 (read 0 at
sf_cold was 121.0 mV on the old draws, 112.5 mV on the new with seven
search reads, 113.2 mV with six). Without mismatch the margins
were 199 mV or more (read 0) and 180 mV or more (read 1) at the seven
crossings (doc/crossings.rst).

The read energy is taken on the dearest read, word 0 read as 0x0000
right after word 15 read as 0xffff. It was 3.20 pJ there until the output
latch's PMOS were shortened to 0.25 um; the bench prints 2.74 pJ for every
bit rising, 2.60 pJ with no change and 2.64 pJ right after a write, and
the controller, which the row leaves out, takes a further 0.74 pJ (energy
bench, sim at tt; doc/notes/read_energy.rst). Unmet rows and unbuilt parts
stand in signoff/pending.

The run time of each bench in the CI run above, one ngspice thread a run,
is given below, from the run folders' first and last files, so a run's
minutes are wall time under the shared load. kearam ran its benches seven
at a time, and kearam_core beside it two runs at a time at the lowest
priority (nice 19), on the core that kearam left.

| Bench    | Runs in CI | Minutes a run      | CPU minutes |
|----------|------------|--------------------|-------------|
| macro    | 5          | 26.1 to 28.7       | 139         |
| readpath | 200        | 0.43 to 1.13       | 141         |
| strike   | 10         | 2.1 to 6.0         | 30          |
| wake     | 5          | 5.6 to 6.1         | 29          |
| model    | 5          | 2.6 to 3.5         | 15          |
| leakage  | 1          | 8.4                | 8           |
| access   | 2          | 3.6 to 4.4         | 8           |
| energy   | 1          | 2.8                | 3           |
| flow     | 1          | 1.1                | 1           |
| logic    | 1          | 0.1                | 0.1         |
| core     | 5          | 9.0 to 17.3 (two at a time, nice 19) | 69 |
| faults   | 2 access runs, 2 model runs, logic, LVS of the core | about 2.7 for all | about 9 |

The run took 58.3 minutes of wall time, over the 45-minute limit, with
about 450 minutes of runs in all, so eight cores cannot finish it under
about 56 minutes. The wake runs, which start after every other row's,
ended at 55.5 minutes. The macro runs took 26.1 to 28.7 minutes, so
every one passed the 20-minute limit; in the run of 2026-12-25 01:06
they took 19.3 to 21.5 minutes, in the run of 2026-12-24 22:04 22.3 to
24.8, and in a run of 2026-12-25 00:01 four passed the bench's
time-out, then 25 minutes, now 35. Both misses
stand in signoff/pending as ci_time, with the attempts in
doc/notes/ci_time.rst. The run of 2026-12-24 19:02 took 54.9
minutes and failed its datasheet check, since the leakage deck then ran
gear steps, which stopped its all-0 run at the standby entry
(doc/notes/standby_wake.rst).

## 3. Drawn core

The drawn core is one data column and the replica column, each 16 cells
high, with the data column's precharge, write driver and sense amplifier,
the replica column's 17 precharge devices and the reference pad. It is the
leaf cell kearam_core (ip/kearam_core.sp). layout/core.py draws it from the
kit's PCells into build/gds/kearam_core.gds (`make core-gds`, part of
`make build`), reading every device size from the subcircuit files, and
`make core-png` redraws the picture below. The GDS is never committed.

![kearam core](doc/kearam_core.png)

Every periphery block is a single row of devices. Sources and drains rise on Metal2
to one Metal3 track a net above the row, gates drop to tracks below it,
and the column nets run down on Metal4. The two columns' shared nets meet
on Metal5 under the core, and the reference pad is a kit MIM under the
replica precharge. The storage cell is drawn once and tiled in both
columns. A replica cell is the same tile with Via3 ties that put q, wwl and,
for a load cell, rwl on vss. Row 15 is at the top, farthest from the
periphery. In each of the cell's two rows, qb1's junctions (n1, p1) and
qb2's (n2, p2) sit at opposite ends, with the vdd and q diffusions of p3 and p4 and the
long p5 between the two PMOS, as in section V of "A Low-Voltage
Radiation-Hardened 13T SRAM Bitcell for Ultralow Power Space Applications".
The amplifier's input pair is one shared diffusion, in1, in0, in0, in1,
closed by a dummy at each end. A pair device of more than two fingers is
drawn as units of two, and an amplifier with no dummies of its own gets
shorted ones on its tail, which LVS drops (checked once on an amplifier
with one four-finger device a side).

The sizes and the extracted wire loads are given below (the core's
extraction by signoff, Magic, capacitance only; wire capacitance of each
net summed from the extracted netlist of the core sign-off run of
2026-12-23).

| Item                         | Value                         |
|------------------------------|-------------------------------|
| core                         | 76.97 um x 112.08 um, 8626 um2 |
| storage cell                 | 11.51 um x 4.75 um            |
| rbl wire                     | 26.5 fF                       |
| wbl wire                     | 21.8 fF                       |
| ref wire, besides the pad    | 54.0 fF                       |
| rblt wire                    | 14.6 fF                       |
| rwlr wire                    | 48.5 fF                       |
| q, qb1, qb2, a, b wire (row 15) | 1.6, 0.8, 2.3, 1.9, 1.8 fF |
| reference pad                | cap_cmim, 20 um x 20 um       |

The storage cell is drawn by hand in two rows with shared diffusions
(p1, p3, p4, p2 and n1, n3, n4, n2 each one diffusion with qb1 and qb2 at
its ends; n8, n5, n7, n6 one diffusion with p5 above n5 on the same gate).
The periphery blocks keep one row of PCells each, and the sense
amplifier's row is mirrored about its input pair, so that each output's
track lies beside its own side's drain (doc/notes/core_layout.rst).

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
| DRC           | 0 errors | (layout) | 0               | CI run              |
| LVS           | match    | (layout) | unique match    | CI run              |
| core_function | 0 errors | all five | 0 of 32 reads at each | CI run        |
| core_function | 0 errors | seven crossings | 0 of 32 reads at each | crossing run |
| planted fault | LVS fails | (layout) | caught         | CI run              |

The figures are from the extracted core without mismatch. The CI run is
that of section 2; the crossing run is `make crossings` of 2026-12-23
(doc/crossings.rst). sae comes from the macro's replica timing inverter on
rblt, so the replica's sense timing is part of the test. The macro, access,
energy, leakage, readpath and strike benches put the same extraction in
place of column 15, its periphery and the replica column
(signoff/kearam.toml gives kearam_core its layout key).

## 4. Model and controller

model/kearam_model.sv is a real-number SystemVerilog model of the macro
around the controller's RTL. Its read access is the sum of the block
delays, each measured at the corner by a block testbench under
benches/model/ (the full definitions are in section 8 of the datasheet):

```
t_access = max(t_address, t_decode) + t_wordline + t_bitline + t_replica
           + max(t_sense0, t_sense1)
```

It also takes the write time and the standby current of a cell holding 0
and 1. A write shorter than t_write leaves the bits it was changing
unknown, and an access less than the ce setup after a wake leaves its
word unknown, so a timing fault shows as wrong reads. The model bench
(`model`, scripts/model_bench.py) runs the block testbenches and a
transistor access run of the whole macro with the extracted core at the
same corner, one after the other, then the model's own pattern
(model/kearam_pattern.sv: 10,000 random reads and writes with a fixed
seed, reads of a word just written, idle cycles and standby stretches,
dout checked before every edge) with the measured parameters. With no
plusargs the model takes its built-in parameters, the typical corner's of
the datasheet's section 8, and the project's row model_default_access
holds that read access within 10% of the same bench's typical transistor
access. The results of the clean-clone CI run of 2026-12-25 12:07 (the
CI run of section 2, from which the datasheet's section 8 is written) are
given below, model figures from the block testbenches and transistor
figures from the extracted core with the rest schematic.

| Corner  | Model access | Transistor access | Error | t_write | leak0, leak1 (a cell) | Wrong reads |
|---------|--------------|-------------------|-------|---------|-----------------------|-------------|
| tt      | 1.92 ns      | 1.88 ns           | 2.1%  | 1.70 ns | 0.46, 0.073 nA        | 0 of 10,000 |
| ss_cold | 3.01 ns      | 3.01 ns           | 0.1%  | 3.05 ns | 0.033, 0.0085 nA      | 0 of 10,000 |
| ss_hot  | 3.05 ns      | 3.03 ns           | 0.9%  | 2.81 ns | 0.74, 0.17 nA         | 0 of 10,000 |
| ff_hot  | 1.41 ns      | 1.40 ns           | 0.8%  | 1.04 ns | 17.1, 6.6 nA          | 0 of 10,000 |
| sf_cold | 2.39 ns      | 2.35 ns           | 1.5%  | 2.71 ns | 0.049, 0.025 nA       | 0 of 10,000 |

The controller's logic bench (`logic`, benches/logic/) drives the model
with 50,000 random cycles of reads, writes, idle cycles, standby spans and
resets, checks every read against a reference and the controller's
outputs against their protocol (rd_en and wr_en never together, wr_en
within the high phase of a write cycle, addr_q steady while a wordline may
fire, din_q changing only at a write's edge, nothing enabled in standby),
and prints the failed checks. Its reset test runs the RTL and the
gate-level netlist of flow/synth_ctrl.tcl with the kit's Verilog cell
models in Icarus and counts the unknown output bits after reset.
flow/run.sh takes the controller through the stock OpenROAD flow for
ihp-sg13g2 (flow/config.mk, flow/kearam_ctrl.sdc), checks the routed GDS
with the platform's KLayout rules and times the routed netlist with its
parasitics in OpenSTA, one corner a session, with a 5% derate. Its
constraints and what they leave out are in section 9 of the datasheet.

The controller's figures in the CI run are given below.

| Row             | Figure                                           |
|-----------------|--------------------------------------------------|
| logic_bench     | 0 failed checks in 50,000 cycles                 |
| logic_reset     | 0 unknown output bits after reset, RTL and gates |
| flow setup      | +0.037 ns slow, +0.366 ns fast                   |
| flow hold       | +0.205 ns slow, +0.177 ns fast                   |
| flow_violations | 0 (router, antenna and KLayout rules)            |

Three faults are planted by signoff in copies of the project (section 5):
a write rail clamp gate tied wrongly (caught on read_access), the output
latch's set pull-up drawn ten times too long, which the model's block
testbenches carry into its sense delay for a read of 1 (caught on
model_read_access, the model's read access at 5.70 ns at ss_cold and
6.05 ns at ss_hot in the model bench runs of 2026-12-24 on a patched
copy), and the write toggle's second flop on the rising edge (caught by
the logic bench). In the CI run each was caught.

The datasheet, doc/datasheet.rst, gives the macro's operation, its
characteristics per corner, the hardening, the layout, the model and the
controller. Its tables and plots are written by scripts/datasheet.py from
a sign-off run (`make datasheet RUN_LABEL="..."`), and `make test` runs the
same script on its own run into build/datasheet/.

## 5. Build and test

`make` synthesises the controller to sg13g2 cells with Yosys, writes its
transistor-level netlist and runs the macro bench at the typical corner.
`make test` is what CI runs (`bash .ci/run`): the build from source, the
project's own tests, `signoff run` on each configuration in signoff/, the
datasheet's generator on that run, and the pending list.

The project needs `signoff`, the sign-off command installed on the build
machines, with Yosys, ngspice 45, Icarus Verilog, OpenROAD with OpenSTA,
KLayout, the stock OpenROAD flow under `$FLOW_HOME` and the IHP SG13G2 kit
under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` is signed off. Until every part of the
specification is built, the run ends in `SIGNOFF OPEN`, and every open item
stands in signoff/pending with its reason.

Design benches and sweeps outside the rows are make targets, each
recording its output in runs/, failures too: `make write-bench` (write 1
over 0 and 0 over 1 through the real driver and write rail, at tt, ff_hot,
sf_cold and ss_cold), `make write-mismatch` (the write bench with 40
mismatch samples at ss_cold and sf_cold), `make decoder-bench` (one
wordline per access over all 16 addresses), `make hardened-bench` (a
struck down 10 us and 1 ms after the cell's last write, at tt and ff_hot),
`make standby-strike-bench` (200 fC on the write bitline of the critical
column from settled standby, then a wake, at tt, ff_hot, ss_cold and
sf_cold), `make rail-wake-bench` (the first write after a 10 us and a
20 ns standby), `make wake-bench` (the wake row's bench with every probed
level), `make early-ce-bench` (ce rising 0.3 to 2 ns after the standby
edge, at tt, ss_cold, ff_hot and sf_cold), `make march-bench` and `make
march-plain-bench` (March C- on the macro deck, 166 cycles with standby
between elements and 161 without, at every corner) and `make crossings`
(each block's shortest bench at seven corners that cross process,
supply, temperature and MIM capacitance).
Their results are in doc/design_review.rst and doc/crossings.rst.

## 6. Layout of the repository

| Folder        | Contents                                                     |
|---------------|--------------------------------------------------------------|
| ip/           | leaf blocks, one hand-written subcircuit a file              |
| ip/levels/    | levels above the leaves, written by scripts/gen_levels.py    |
| layout/       | the script that draws the core                               |
| rtl/          | the controller in SystemVerilog                              |
| model/        | the real-number model and its random pattern                 |
| flow/         | the controller's Yosys script and its stock OpenROAD flow    |
| benches/      | ngspice benches and their stimulus, from scripts/gen_stimulus.py; the model's block benches (model/) and the logic bench (logic/) |
| signoff/      | the sign-off configuration, the locked limits and the pending list |
| scripts/      | netlist, stimulus and datasheet writers, the model bench     |
| tests/        | tests of the project's scripts                               |
| doc/          | datasheet, design review and notes on design failures        |
| runs/         | recorded output of the design benches, failures too          |

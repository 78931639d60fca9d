# ANCTRI transmit channel

ANCTRI is a transmit-channel hard macro for a wearable 3D ultrasound patch. Each channel is a 3-level CMUT pulser in IHP SG13G2 that sits under one 250 um element of a 2D array. It steps the element through 0, VMID, VDDH, VMID and 0 in twelve 10 ns phases per 8.33 MHz cycle, and the charge it takes from the mid rail on the way up is returned on the way down, so in 3-level mode VDDH supplies about half of the 2-level energy. A 4-bit trim bank beside the pull-up and another beside the pull-down move the rise and fall edges against the switch edges, and the channel's main figure is the second harmonic (HD2) of the transmitted burst after production trim.

Every leaf cell is an xschem schematic on the kit's sg13_hv and sg13_lv devices, the channel is SPICE above them, and a SystemVerilog sequencer runs it through co-simulation in the channel benches. The whole channel is drawn in Magic from short Tcl scripts, and every channel bench simulates its extracted netlist. The real-number model, production trim and the sequencer's flow are not built yet (section 7).

## 1. Block diagram

Each command passes a VDDL delay cell, a level shifter and a gate driver to its device of the output stage.

```
             TRIM_UP[3:0]
                  |
 +-----------+    v
 |anctri_seq | PU_CMD    +------------+   +--------+   +-----------+  PU gate
 | (VDDD)    |---------->| trim_delay |-->| ls_dyn |-->| drv_pgate |-------+
 |           | SWN_CMD   +------------+   +--------+   +-----------+  SWN  |
 |           |---------->| trim_delay |-->| ls_dyn |-->| drv_ngate |-----+ |
 |           |           |  code 8    |   +--------+   +-----------+  SWP| |
 |           | SWP_CMD   +------------+   +--------+   +-----------+     | |
 |           |---------->| trim_delay |-->| ls_dyn |-->| drv_pgate |---+ | |
 |           |           |  code 10   |   +--------+   +-----------+ PD| | |
 |           | PD_CMD_N  +-----+------+   +--------+   +-----------+   | | |
 |           |--[inv]--->| trim_delay |-->| ls_dyn |-->| drv_ngate |-+ | | |
 +-----------+           +------------+   +--------+   +-----------+ | | | |
                               ^         VDDL to VDDH        ^ hold  v v v v
                               |              ^ hold         |     +-----------+
                         TRIM_DN[3:0]         |              |     | out_stage |--> OUT
                                        +-----+--------------+-+   |           |    2 pF + 0.5 pF
                                        | por_clamp            |   |           |<-- VMID
                                        | VDDH, senses VDDL    |   +-----------+    20 ohm, 10 nF
                                        +----------------------+
```

The leaf cells are listed in the table below.

| Cell | Domain | Function |
|---|---|---|
| `trim_delay` | VDDL | Delays the turn-on edge through a starved node loaded by a base and a 1, 2, 4, 8 bank of cap_cmim units, and passes the turn-off edge fast. A PMOS takes each bit's bottom plates to VDDL, so an off unit's plate rests at VDDL and an idle gap does not move the first edge |
| `ls_dyn` | VDDH | Latching level shifter with LV inputs under a cascode at VMID. HOLD forces it and cuts its stacks, so it draws no current while held |
| `drv_pgate` | VDDH | Two-stage driver of the pull-up and SWP gates, forced off by HOLD |
| `drv_ngate` | VDDH | Three-stage driver of the SWN and pull-down gates, forced off (SWN) or on (pull-down) by the hold pair |
| `out_stage` | VDDH | sg13_hv PMOS pull-up, NMOS pull-down, and the switch to VMID as an NMOS half (0 to VMID) and a PMOS half (VDDH to VMID) with separate gates |
| `por_clamp` | VDDH | Senses VDDL with hysteresis through starved stages and holds the output low until VDDL is valid |

The drawn channel is shown below (`make layout-png`, from the layout that `make layout` builds). It is 119.5 um x 95.0 um, 11,352 um2, or 18% of the 250 um x 250 um element, and sits within the plan's 120 um x 120 um. The four command paths are tiles of 24 um side by side, PU, SWN, SWP and PD from the left, each a delay cell (bottom), a level shifter and a gate driver. The output stage lies across their top with OUT and VMID on wide Metal3 between its PMOS and NMOS rows, and the clamp stands at the right. Each trim bank is an array of identical 1.5 um cap_cmim units in which each bit's units are spread about the centre, within a ring of dummy units, and the four delay cells are one drawn cell in one orientation. The switch halves are placed as mirror images about the centre line of the output stage. Their drivers are not mirror images: the SWN driver drives an NMOS and the SWP driver a PMOS, so they are two different cells.

![drawn channel](doc/layout.png)

## 2. Pins

The macro `anctri_channel` (spice/anctri_channel.spice) has the pins below. The sequencer's pins are those of `anctri_seq` (rtl/anctri_seq.sv).

| Pin | Dir | Domain | Function |
|---|---|---|---|
| VDDH | supply | 3.0 to 3.6 V | Output stage, drivers, level shifters, clamp |
| VMID | supply | VDDH/2 | Mid rail, from the board through 20 ohm with 10 nF |
| VDDL | supply | 1.08 to 1.32 V | Trim delay cells and level-shifter inputs |
| VSS | ground | | Ground and substrate |
| OUT | out | 0 to VDDH | To the element and its interconnect |
| PU_CMD, SWN_CMD, SWP_CMD | in | VDDD | One-hot commands from the sequencer, active high |
| PD_CMD_N | in | VDDD | Pull-down command, active low, so that an unpowered sequencer commands the pull-down on |
| TRIM_UP[3:0] | in | VDDL | Pull-up edge code, static, mid code 8 |
| TRIM_DN[3:0] | in | VDDL | Pull-down edge code, static, mid code 8 |

The sequencer adds CLK (100 MHz, both edges used), RST_N, START, EN, BURST[3:0], DWELL[1:0] and BUSY on VDDD. DWELL codes 0, 1, 2 and 3 give a mid-level dwell of 0, 2, 3 and 4 phases, BURST gives 1 to 15 cycles, and BURST 0 pulses while START is high.

## 3. Results

Every figure in this section comes from the extracted channel (capacitance only), at the corner given, from the bench named in the last column, in one run of `.ci/run` on a clean clone of commit 3edc227 (the CI run of 3edc227), unless a row or paragraph names another run. Rows marked "schematic" come from the leaf schematics. The corners are tt (27 C, VDDL 1.2 V, VDDH 3.3 V), ss_cold (-20 C, 1.08 V, 3.0 V), ss_hot (85 C, 1.08 V, 3.0 V) and ff_hot (85 C, 1.32 V, 3.6 V). Every row of the specification that is built is met; the -46 dBc stretch of HD2 is missed at ss_cold by 0.16 dB.

The results of the run against the specification's rows are listed in the table below.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| HD2 before trim, mid codes (dBc) | -46.6 | -44.4 | -44.0 | -43.1 | | trim |
| HD2 after trim (dBc) | -59.3 | -45.8 | -58.2 | -48.4 | at most -40 (stretch -46) | trim |
| HD2 after trim, 3 fixed-seed mismatch samples at tt (dBc) | -49.2, -74.4, -52.9 | | | | at most -40 | trim |
| Chosen codes TRIM_UP, TRIM_DN | 10, 8 | 8, 7 | 9, 7 | 10, 8 | | trim |
| HD3 at the chosen codes (dBc) | -55.8 | -40.6 | -42.3 | -55.0 | at most -30 | trim |
| Worst 10-90% time (ns) | 2.53 | 3.05 | 3.86 | 2.48 | at most 8 | trim |
| Dsw, area-equivalent switch skew and Dpn at the chosen codes (ns) | 0.022, -0.005, 0.102 | 0.097, 0.189, 0.192 | 0.064, -0.002, 0.137 | -0.049, -0.171, 0.171 | | trim |
| HD2 with codes chosen at 27 C (dBc) | | -45.3 | -58.2 | -48.4 | at most -40 (stretch) | held |
| Channel runs in the search | 8 | 8 | 8 | 8 | at most 8 | trim |
| Good cycles of 8 at VDDH 3.0 and 3.6 V (and 3.3 V at tt) | 8/8/8 | 8/8 | 8/8 | 8/8 | exactly 8 | burst |
| Clamp release from the start of the run (ns), VDDH 3.0 and 3.6 V; VDDL is up at 220 ns | 578/567 | 719/970 | 777/810 | 571/538 | before START at 1150 ns | burst |
| Largest VGS of the switching HV devices (V), VDDH 3.6 V | 3.81 | 3.80 | 3.80 | 3.81 | | burst |
| Net energy per cycle, 3-level over 2-level | 0.646 | | | | at most 0.65 | energy |
| 3-level and 2-level energy per cycle (pJ) | 20.21, 31.27 | | | | | energy |
| Analog power, continuous 3-level (uW) | 176 | | | | at most 350 | energy |
| Largest step, TRIM_UP and TRIM_DN (ns) | 0.217, 0.230 | | | | at most 0.3 | trim_step |
| Smallest signed step, TRIM_UP and TRIM_DN (ns) | 0.065, 0.067 | | | | at least 0.01 (own row) | trim_step |
| Range about mid code, TRIM_UP and TRIM_DN (ns) | 0.703, 0.703 | | | | at least 0.6 | trim_step |
| Highest OUT while VDDL ramps (V) | 3.9e-9 | 2.8e-9 | 1.9e-8 | 1.4e-7 | at most 0.1 | por |
| Largest 1 us supply current while VDDL ramps (uA) | 2.41 | 2.17 | 1.73 | 2.98 | at most 10 | por |
| Longest time two devices on different rails conduct together (ns) | 0 | 0 | 0 | 0 | 0 (own row) | overlap |
| Sequencer bench failures, unknown outputs | 0, 0 | | | | 0, 0 | seq |
| Channel area (um2), against the 62,500 um2 element | 11,352 | | | | at most 62,500 | layout |

The search stops at its limit of 8 runs at tt, ss_hot and ff_hot, before it has proved its centre best, because mid codes lie two steps from the best pair on the drawn channel. The start from the model's predicted pair is not built yet. An HD2 figure below about -55 dBc marks a null that the search found. HD2 is read to about 0.5 dB near -50 dBc.

The project's own configurations gave the figures below in the same run.

| Figure | Result | Limit | Configuration, bench |
|---|---|---|---|
| DRC errors in the kit's deck, LVS | 0, match (channel and six leaves) | 0, match | anctri_channel |
| Planted layout fault (SWP delay cell tied at code 8) | caught by LVS | caught | anctri_channel |
| Idle current of the released channel, tt / ss_cold / ff_hot (uA) | 0.51 / 0.44 / 0.69 | at most 10 | anctri_channel, idle |
| Clamp release sigma, ss_cold, VDDH 3.0 / 3.6 V (mV, schematic) | 1.30 / 1.35 | at most 3 | anctri_blocks, clamp |
| Clamp release and trip margins, worst of 10 samples (mV, schematic) | 34.0, 28.0 | at least 18 | anctri_blocks, clamp |
| Clamp release delay at VDDL 1.08 V, worst sample (us, schematic) | 0.63 | at most 0.8 | anctri_blocks, clamp |
| Level-shifter delay at VDDL 0.94 V, sf_hot / fs_hot (ns, schematic) | 0.70 / 0.47 | at most 2 | anctri_crossed, shifter |
| Smallest signed trim step, VDDD 0.24 V under / over VDDL (ns, schematic) | 0.133 / 0.167 | at least 0.01 | anctri_crossed, delay |

The whole CI run took 2,147 s of wall time and 209 CPU-minutes (.ci/run's own count), against the plan's budget of 150 CPU-minutes, which stands in signoff/pending.

The trim search at the skewed corners, which sign-off does not run, gave the figures below (`make skewed`, doc/records/skewed.txt, extracted channel, made on commit 4857c9b, whose circuit and benches are those of 3edc227; sf and fs transistors with typical passives, -20 C with VDDL 1.08 V and VDDH 3.6 V, 85 C with VDDL 1.08 V and VDDH 3.0 V). HD2 after trim meets the -40 dBc row at each, and the -46 dBc stretch too.

| Figure | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|
| HD2 before and after trim (dBc) | -46.1, -60.9 | -40.3, -46.8 | -48.9, -49.8 | -45.9, -53.1 |
| HD3 at the chosen codes (dBc) | -58.3 | -49.4 | -63.0 | -45.8 |
| Chosen codes TRIM_UP, TRIM_DN | 10, 8 | 10, 8 | 9, 8 | 9, 7 |
| Dsw, area-equivalent switch skew, Dpn (ns) | 0.045, -0.013, 0.076 | -0.016, -0.198, 0.207 | 0.085, 0.155, 0.130 | 0.063, 0.061, 0.095 |
| Worst 10-90% time (ns) | 2.02 | 3.72 | 2.18 | 3.32 |

Over 20 fixed-seed mismatch samples at tt, the 8-cycle burst at mid codes, before any trim, gave the spread below (`make mismatch`, doc/records/mismatch.txt, extracted channel, made on the same commit 4857c9b). Every sample had 8 good cycles.

| Figure, mid codes, before trim | Mean | Sigma | Range |
|---|---|---|---|
| HD2 (dBc) | -45.9 | 2.3 | -50.7 to -42.6 |
| HD3 (dBc) | -52.2 | 5.7 | -59.6 to -43.4 |
| Dsw (ns) | 0.000 | 0.076 | -0.123 to 0.145 |
| Area-equivalent switch skew (ns) | -0.025 | 0.077 | -0.149 to 0.119 |
| Dpn (ns) | 0.384 | 0.096 | 0.233 to 0.575 |

The burst at tt is shown below (burst bench of the CI run of 3edc227, extracted channel, drawn by scripts/plot_burst.py). `make burst` draws it again.

![8-cycle burst at tt](doc/burst_tt.png)

The trimmed steps move with the bank code as below (trim_step bench of the CI run of 3edc227, extracted channel, tt). `make trim-step` draws it again.

![trim step at tt](doc/trim_step_tt.png)

## 4. Operation

A rising edge of START starts a burst when EN is high. In each 120 ns cycle the output dwells d phases at VMID on the way up, 6 - d at VDDH, d at VMID on the way down and 6 - d at 0. DWELL 1 gives the 4-2-4-2 pattern, whose third harmonic is nominally zero, and DWELL 0 gives a 2-level square wave. Break-before-make is made from both clock edges, so a command is withdrawn on the rising edge and the next one is asserted on the falling edge, 5 ns later. Each device turns on after its trim delay (about 2.8 ns at mid code, tt) and turns off without it, so the dead time at the output stays positive. The SWN delay cell is wired at mid code 8 and the SWP cell at code 10, which takes out the later SWN turn-on that the drawn channel's wiring gives.

The channel keeps break-before-make by itself, whatever the timing of its commands. Each gate driver turns its device on only while the active flags of the devices it would short are low: the pull-up and the pull-down wait for the three others, and each switch half waits for the pull-up and the pull-down. A PMOS driver makes its device's flag from the gate through one skewed inverter, and an NMOS gate net is its own flag. A reset asserts the pull-down command at once, with or without a clock, and the interlock turns the pull-down on only once the withdrawn device is off.

The clamp holds the pull-down on and the other three devices off while VDDL is below its release voltage, which lies between 0.79 and 1.05 V over the locked and crossed corners with 84 to 100 mV of hysteresis (benches/blocks/por_clamp_ramp.sp at the locked corners and `make crossed`, schematic). At ss_cold its release lies at least 34 mV under the 1.08 V minimum of VDDL and its trip at least 28 mV above the lowest VDDL at which the sample's own level shifter still switches, on each of ten mismatch samples at VDDH 3.0 and 3.6 V, with a release sigma of about 1.3 mV. Its starved stages release the channel up to 0.75 us after VDDL has reached its value (burst bench at ss_cold, VDDH 3.6 V, extracted), so a burst must not be started earlier than 1 us after VDDL is up. A release or a trip at any moment is safe through the interlock.

VMID must follow VDDH/2 when the supplies go down, and must never stand more than a diode drop above VDDH. In the recorded power-down run (`make power-down`, extracted channel, tt), VDDH fell to 0 in 1 us while VMID stayed on its 10 nF: VMID stood up to 1.54 V above VDDH, and the VMID pin delivered up to 8.7 mA into the channel through the switch PMOS half and the pull-up.

At VDDH of 3.6 V every HV gate sees up to 3.6 V, 0.3 V above the kit's 3.3 V rating. The specification's range is kept, every device that sees VDDH is drawn at the rated length, and the largest |VGS| seen in the burst bench is in section 3.

## 5. Verification

`signoff` is the sign-off command that this project needs. It is installed on the machine and is not part of the project. It runs the benches of each configuration in signoff/ at every corner and mismatch sample that the rows name, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet stand in signoff/pending with their best figure and reason, and CI prints that list.

The configurations are listed in the table below.

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/anctri.toml | models | Every locked row of the specification (signoff/anctri.limits.toml, copied from the lock), on the extracted channel, plus the project's rows on the overlap bench and on the trim banks' signed steps |
| signoff/anctri_channel.toml | analog | The drawn channel and its leaves: DRC in the kit's deck, LVS, the area and the idle current, and the planted layout fault |
| signoff/anctri_blocks.toml | models | The clamp's margins over ten fixed-seed mismatch samples at ss_cold, VDDH 3.0 and 3.6 V |
| signoff/anctri_crossed.toml | models | Block benches at the crossings that the locked corners leave out, with the rows kept from them |

The commands are given below.

| Command | What it runs |
|---|---|
| `make burst` | The main job: the 8-cycle 4-2-4-2 burst at tt, printing HD2, HD3, the edge time and the device stress, then the energy bench at tt, and doc/burst_tt.png |
| `make layout` | Every leaf cell and the channel from the Magic scripts in layout/, into build/layout/ |
| `make test` | What CI runs: xschem netlists, the layout, the Icarus image of the sequencer, a Yosys synthesis of the sequencer that must map to flip-flops with no latch, the measurement tests (pytest), then `signoff run` on every configuration, and signoff/pending |

The benches are listed in the table below. The channel benches start with every supply at 0, ramp VDDH and VMID and then VDDL, and only then pulse, so every channel run also shows that the clamp releases.

| Bench | File | What it runs |
|---|---|---|
| burst | benches/burst.sp | 8-cycle 4-2-4-2 burst at mid codes, with the sequencer in co-simulation and its kit buffers |
| trim | scripts/trim_bench.py | Trim search on the whole channel from mid codes, at most 8 channel runs over the four neighbours, preferring the code sum nearest 16 |
| held | scripts/trim_bench.py --held | Codes chosen at 27 C, then HD2 at the corner's temperature |
| energy | benches/energy.sp | Continuous 3-level then 2-level pulsing |
| trim_step | benches/trim_step.sp | Sixteen 2-cycle bursts, one per code of both banks |
| por | benches/por.sp | Four 100 us VDDL ramps: VDDD following with RST_N low and VDDD at 0, each at codes 0 and 15; the clock starts only once VDDD is up |
| overlap | benches/overlap.sp | Command pins driven directly: zero and negative dead time between every pair of devices on different rails, three releases and two trips of the clamp with a command active; prints the longest time that two such devices conduct together |
| idle | benches/idle.sp | The released channel with every command pin at 0, its supply current |
| seq | scripts/seq_bench.sh | Self-checking Icarus bench of the sequencer with its reset tests, one with the clock stopped |

A device conducts in the overlap bench when its gate drive exceeds the constant-current threshold (100 nA x W/L) of a replica of its own kind in the bench. HD2 and HD3 are single-bin DFTs over the four middle cycles of the 8-cycle burst (anctri/measure.py), which also prints the area-equivalent switch skew beside Dsw and counts pulses after the burst apart, with tests of known answer in tests/. The block benches in benches/blocks/ run one leaf cell, loaded by its next stage, at one corner with `scripts/block_run.sh DECK CORNER [VDDH]` (with `EXTRACTED=1`, on the leaves' extraction instead of their schematics), or under sign-off in the block and crossed configurations.

Longer runs are make targets whose results are committed in doc/records/, failures too.

| Command | Record |
|---|---|
| `make crossed` | crossed.txt: every leaf's block bench at the ten crossed corners |
| `make skewed` | skewed.txt: the trim search on the extracted channel at sf and fs, cold with VDDH 3.6 V and hot with 3.0 V |
| `make mismatch` | mismatch.txt: the 8-cycle burst at mid codes on 20 fixed-seed mismatch samples at tt, extracted |
| `make trim-idle` | trim_delay_idle.txt: the first turn-on edge after 10 us of idle against the middle ones, delay cell schematic and extraction, ss_hot and ff_hot |
| `make power-down` | power_down.txt: VDDH falling in 1 us with VMID on its 10 nF, extracted |
| `make trim-drift` | trim_drift_tt.txt: a trim search at tt started two codes away from the chosen pair |
| `make trim-step` | doc/trim_step_tt.png |
| `make layout-png` | doc/layout.png |

The faults found in the plan and in the first cut, and the test or run that covers each, are in doc/design_review.rst. Each design failure met is noted in doc/failures.rst.

## 6. Tools

The project uses the tools below, as installed on the machine. .ci/run checks that each is there and installs make and the Python packages (numpy, pytest, matplotlib) where missing.

| Tool | Use |
|---|---|
| signoff | Sign-off of every row, with the kit's DRC deck, Magic's extraction and Netgen's LVS |
| ngspice 45 | Every bench, with d_cosim and Icarus for the sequencer |
| xschem | Netlists of the leaf cells |
| Magic | The layout, from the scripts in layout/ and the kit's device generators |
| Icarus Verilog | Sequencer bench and co-simulation image |
| Yosys | Synthesis check of the sequencer |
| Python 3 with numpy | Measurement, trim search, plots; the klayout module of $PYTHON_EXE for doc/layout.png |
| IHP SG13G2 kit | Devices, models and standard cells, under $PDK_ROOT |

## 7. Not built yet

The real-number model and its agreement row, production trim as a make target, the sequencer's OpenROAD flow, and the planted circuit and logic faults are not built yet. Each stands in signoff/pending, with the plan's budgets that are missed.

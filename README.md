# ANCTRI transmit channel

ANCTRI is a transmit-channel hard macro for a wearable 3D ultrasound patch. Each channel is a 3-level CMUT pulser in IHP SG13G2 that sits under one 250 um element of a 2D array. It steps the element through 0, VMID, VDDH, VMID and 0 in twelve 10 ns phases per 8.33 MHz cycle, and the charge it takes from the mid rail on the way up is returned on the way down, so in 3-level mode VDDH supplies about half of the 2-level energy. A 4-bit trim bank beside the pull-up and another beside the pull-down move the rise and fall edges against the switch edges, and the channel's main figure is the second harmonic (HD2) of the transmitted burst after production trim.

This version is the first cut of the whole channel on schematics. Every leaf cell is drawn in xschem on the kit's sg13_hv and sg13_lv devices, the channel is SPICE above them, and a SystemVerilog sequencer runs it through co-simulation in every channel bench. The layout, the real-number model and production trim are not built yet (section 7).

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
 |           |           |  code 8    |   +--------+   +-----------+ PD| | |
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
| `trim_delay` | VDDL | Delays the turn-on edge through a starved node loaded by a base and a 1, 2, 4, 8 bank of cap_cmim units, and passes the turn-off edge fast |
| `ls_dyn` | VDDH | Latching level shifter with LV inputs under a cascode at VMID. HOLD forces it and cuts its stacks, so it draws no current while held |
| `drv_pgate` | VDDH | Two-stage driver of the pull-up and SWP gates, forced off by HOLD |
| `drv_ngate` | VDDH | Three-stage driver of the SWN and pull-down gates, forced off (SWN) or on (pull-down) by the hold pair |
| `out_stage` | VDDH | sg13_hv PMOS pull-up, NMOS pull-down, and the switch to VMID as an NMOS half (0 to VMID) and a PMOS half (VDDH to VMID) with separate gates |
| `por_clamp` | VDDH | Senses VDDL with hysteresis through starved stages and holds the output low until VDDL is valid |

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

Every figure in this section comes from the schematic, at the corner given, from the bench named in the last column, in one run of `signoff run signoff/anctri.toml` by .ci/run on a clean clone of this version. Three such runs gave the same figures and took 25 to 29 minutes on 8 cores (147 to 175 CPU-minutes). The corners are tt (27 C, VDDL 1.2 V, VDDH 3.3 V), ss_cold (-20 C, 1.08 V, 3.0 V), ss_hot (85 C, 1.08 V, 3.0 V) and ff_hot (85 C, 1.32 V, 3.6 V).

The results of one sign-off run are listed in the table below.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| HD2 before trim, mid codes (dBc) | -53.2 | -49.3 | -52.4 | -45.7 | | trim |
| HD2 after trim (dBc) | -86.8 | -49.3 | -54.7 | -52.6 | at most -40 (stretch -46) | trim |
| HD2 after trim, 3 fixed-seed mismatch samples at tt (dBc) | -69.0, -60.0, -61.2 | | | | at most -40 | trim |
| Chosen codes TRIM_UP, TRIM_DN | 9, 8 | 8, 8 | 9, 8 | 9, 7 | | trim |
| HD3 at the chosen codes (dBc) | -48.1 | -49.5 | -43.4 | -50.1 | at most -30 | trim |
| Worst 10-90% time (ns) | 2.49 | 2.97 | 3.86 | 2.45 | at most 8 | trim |
| Dsw and Dpn at the chosen codes (ns) | -0.079, -0.021 | -0.052, -0.002 | -0.140, -0.122 | -0.121, -0.030 | | trim |
| HD2 with codes chosen at 27 C (dBc) | | -49.3 | -52.4 | -52.6 | at most -40 (stretch) | held |
| Channel runs in the search | 8 | 5 | 8 | 8 | at most 8 | trim |
| Good cycles of 8 at VDDH 3.0 and 3.6 V (and 3.3 V at tt) | 8/8/8 | 8/8 | 8/8 | 8/8 | exactly 8 | burst |
| Clamp release from the start of the run (ns), VDDH 3.0 and 3.6 V; VDDL is up at 220 ns | 580/579 | 699/869 | 834/918 | 564/541 | before START at 1150 ns | burst |
| Largest VGS of the switching HV devices (V), VDDH 3.6 V | 3.74 | 3.73 | 3.73 | 3.75 | | burst |
| Net energy per cycle, 3-level over 2-level | 0.610 | | | | at most 0.65 | energy |
| 3-level and 2-level energy per cycle (pJ) | 18.49, 30.32 | | | | | energy |
| X and Y, VDDH energy of the PU and PD paths and of the SWN and SWP paths (pJ per cycle) | 2.17, 2.16 | | | | budget 1.5, 2.5 | energy |
| Analog power, continuous 3-level (uW) | 160 | | | | at most 350 | energy |
| Largest step, TRIM_UP and TRIM_DN (ns) | 0.159, 0.143 | | | | at most 0.3 | trim_step |
| Range about mid code, TRIM_UP and TRIM_DN (ns) | 0.924, 0.913 | | | | at least 0.6 | trim_step |
| Highest OUT while VDDL ramps (V) | 3.7e-9 | 3.6e-11 | 1.5e-8 | 2.9e-7 | at most 0.1 | por |
| Largest 1 us supply current while VDDL ramps (uA) | 2.48 | 2.15 | 1.60 | 2.97 | at most 10 | por |
| Sequencer bench failures, unknown outputs | 0, 0 | | | | 0, 0 | seq |

An HD2 figure below about -60 dBc marks a null that the search found. Runs of one burst with different integration settings read HD2 about 0.5 dB apart near -50 dBc, so such a figure means only that HD2 is below -60 dBc. The budgets of the plan that are missed are in doc/design_review.rst (section 3).

The burst at tt is shown below (burst bench of the same sign-off run, schematic). `make burst` draws it again.

![8-cycle burst at tt](doc/burst_tt.png)

The trimmed steps move with the bank code as below (trim_step bench of the same sign-off run, schematic, tt). `make trim-step` draws it again.

![trim step at tt](doc/trim_step_tt.png)

## 4. Operation

A rising edge of START starts a burst when EN is high. In each 120 ns cycle the output dwells d phases at VMID on the way up, 6 - d at VDDH, d at VMID on the way down and 6 - d at 0. DWELL 1 gives the 4-2-4-2 pattern, whose third harmonic is nominally zero, and DWELL 0 gives a 2-level square wave. Break-before-make is made from both clock edges, so a command is withdrawn on the rising edge and the next one is asserted on the falling edge, 5 ns later. Each device turns on after its trim delay (about 2.5 ns at mid code, tt) and turns off without it, so the dead time at the output stays positive.

The clamp holds the pull-down on and the other three devices off while VDDL is below its release voltage, which lies between 0.83 and 1.04 V over the corners with about 80 mV of hysteresis. Its starved stages release the channel 0.35 to 0.7 us after VDDL has reached its value, so a burst must not be started earlier than 1 us after VDDL is up.

VMID must follow VDDH/2 when the supplies go down. If VDDH falls faster than VMID on its 10 nF, the switch PMOS's drain junction is forward biased.

At VDDH of 3.6 V every HV gate sees up to 3.6 V, 0.3 V above the kit's 3.3 V rating. The specification's range is kept, every device that sees VDDH is drawn at the rated length, and the largest |VGS| seen in the burst bench is in the table above.

## 5. Verification

`signoff` is the sign-off command that this project needs. It is installed on the machine and is not part of the project. It runs the benches of signoff/anctri.toml at every corner and mismatch sample the locked limits name, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet stand in signoff/pending with their best figure and reason, and CI prints that list.

The two commands are given below.

| Command | What it runs |
|---|---|
| `make burst` | The main job: the 8-cycle 4-2-4-2 burst at tt, printing HD2, HD3, the edge time and the device stress, then the energy bench at tt, and doc/burst_tt.png |
| `make test` | What CI runs: xschem netlists and the Icarus image of the sequencer from source, a Yosys synthesis of the sequencer that must map to flip-flops with no latch, the measurement tests (pytest), then `signoff run` on the whole configuration, and signoff/pending |

The benches are listed in the table below. All of them start with VDDH and VMID up and VDDL at 0, ramp VDDL, and only then pulse, so every channel run also shows that the clamp releases.

| Bench | File | What it runs |
|---|---|---|
| burst | benches/burst.sp | 8-cycle 4-2-4-2 burst at mid codes, with the sequencer in co-simulation and its kit buffers at transistor level |
| trim | scripts/trim_bench.py | Trim search on the whole channel from mid codes, at most 8 channel runs over the four neighbours, preferring the code sum nearest 16 |
| held | scripts/trim_bench.py --held | Codes chosen at 27 C, then HD2 at the corner's temperature |
| energy | benches/energy.sp | Continuous 3-level then 2-level pulsing, with the PU and PD paths (X) and the SWN and SWP paths (Y) on their own VDDH sources |
| trim_step | benches/trim_step.sp | Sixteen 2-cycle bursts, one per code of both banks |
| por | benches/por.sp | Four 100 us VDDL ramps: VDDD following with RST_N low and VDDD at 0, each at codes 0 and 15 |
| seq | scripts/seq_bench.sh | Self-checking Icarus bench of the sequencer with its reset test |

HD2 and HD3 are single-bin DFTs over the four middle cycles of the 8-cycle burst (anctri/measure.py), with tests of known answer in tests/. The block benches in benches/blocks/ run one leaf cell at one corner with `scripts/block_run.sh DECK CORNER [VDDH]`.

Longer runs are make targets whose results are committed: `make trim-step` draws doc/trim_step_tt.png, and `make trim-drift` records in doc/records/ a trim search at tt started two codes away from the pair chosen from mid codes.

The faults found in the plan, and the test or run that covers each, are in doc/design_review.rst. Each design failure met is noted in doc/failures.rst.

## 6. Tools

The project uses the tools below, as installed on the machine. .ci/run checks that each is there and installs make and the Python packages (numpy, pytest, matplotlib) where missing.

| Tool | Use |
|---|---|
| signoff | Sign-off of every row of the specification |
| ngspice 45 | Every bench, with d_cosim and Icarus for the sequencer |
| xschem | Netlists of the leaf cells |
| Icarus Verilog | Sequencer bench and co-simulation image |
| Python 3 with numpy | Measurement, trim search, plots |
| IHP SG13G2 kit | Devices, models and standard cells, under $PDK_ROOT |

## 7. Not built yet

The layout of the channel in Magic Tcl with its extraction and extracted benches, the real-number model and its agreement row, production trim as a make target, the sequencer's OpenROAD flow, the recorded runs at the skewed corners and at power-down, and the four planted faults are not built yet. Each stands in signoff/pending.

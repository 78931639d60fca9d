# ANCTRI transmit channel

ANCTRI is a transmit-channel hard macro for a wearable 3D ultrasound patch. Each channel is a 3-level CMUT pulser in IHP SG13G2 that sits under one 250 um element of a 2D array. It steps the element through 0, VMID, VDDH, VMID and 0 in twelve 10 ns phases per 8.33 MHz cycle, and the charge it takes from the mid rail on the way up is returned on the way down, so in 3-level mode VDDH supplies about half of the 2-level energy. A 4-bit trim bank beside the pull-up and another beside the pull-down move the rise and fall edges against the switch edges, and the channel's main figure is the second harmonic (HD2) of the transmitted burst after production trim.

Every leaf cell is an xschem schematic on the kit's sg13_hv and sg13_lv devices, the channel is SPICE above them, and a SystemVerilog sequencer runs it through co-simulation in the channel benches. The whole channel is drawn in Magic from short Tcl scripts, and every channel bench simulates its extracted netlist. A real-number SystemVerilog model of the channel, whose parameters come from a short run of the extracted channel at the same corner, predicts the trim codes, and production trim starts from its prediction. This document is the channel's datasheet. Each figure names the run that made it and whether it comes from the model, the schematic or the extracted layout.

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
| `ls_dyn` | VDDH | Cross-coupled level shifter with LV inputs under a cascode at VMID. Each node is pulled down through a tap, and each node's charger is gated by the partner's tap and passes a switch that holds the node's last high level, so the latch does not fight its stack. HOLD forces it and cuts its stacks, so it draws no current while held |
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

## 3. Operating conditions

The channel is specified over the conditions below.

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDH | 3.0 | 3.3 | 3.6 | V |
| VMID | | VDDH/2 | | V, from the board through 20 ohm with 10 nF at the pin |
| VDDL, VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | | 85 | C |
| Load | | 2 + 0.5 | | pF, element and interconnect |
| CLK | | 100 | | MHz |

The sign-off corners are tt (27 C, VDDL 1.2 V, VDDH 3.3 V), ss_cold (-20 C, 1.08 V, 3.0 V), ss_hot (85 C, 1.08 V, 3.0 V) and ff_hot (85 C, 1.32 V, 3.6 V), with the kit's worst-case passives at the slow corners and best-case at the fast one. The 8-cycle burst also runs at VDDH 3.0 and 3.6 V at every corner.

The kit rates its HV gates at 3.3 V. At VDDH 3.6 V every HV gate sees up to 3.6 V, 0.3 V over the rating. The burst bench saves the terminal nets of every HV device of the netlist it simulates and prints the largest gate-to-source and gate-to-drain voltage, with the device and its nets. From the clamp's release to the end of the burst the largest is 3.78 to 3.82 V over the locked corners with VDDH 3.6 V (extracted, the CI run of 08d262e), 0.5 V over the rating, on a gate driver's interlock stack: the node between the PD driver's flag devices and its always-on device, whose gate is at VSS, is cut off at both ends while the flags and the driver's input are high, and the flag devices' turn-off pumps it about 0.2 V over VDDH (signoff/pending). The level shifters' nodes stay above -0.08 V, and the PU and SWP flags fall to -0.09 to -0.11 V below VSS. Before the release, while the bench ramps VDDH in 20 ns, the clamp's starving devices drive its floating inner nodes up to 6.9 V at ff_hot in the kit's quasi-static models; that figure is printed apart and held by no row. The specification's range is kept, and every device that sees VDDH is drawn at the rated length (0.6 um NMOS, 0.5 um PMOS).

## 4. Operation

A rising edge of START starts a burst when EN is high. In each 120 ns cycle the output dwells d phases at VMID on the way up, 6 - d at VDDH, d at VMID on the way down and 6 - d at 0. DWELL 1 gives the 4-2-4-2 pattern, whose third harmonic is nominally zero, and DWELL 0 gives a 2-level square wave. Break-before-make is made from both clock edges, so a command is withdrawn on the rising edge and the next one is asserted on the falling edge, 5 ns later. Each device turns on after its trim delay (about 2.8 ns at mid code, tt) and turns off without it, so the dead time at the output stays positive. The SWN delay cell is wired at mid code 8 and the SWP cell at code 10, which takes out the later SWN turn-on that the drawn channel's wiring gives.

The channel keeps break-before-make by itself, whatever the timing of its commands. Each gate driver turns its device on only while the active flags of the devices it would short are low: the pull-up and the pull-down wait for the three others, and each switch half waits for the pull-up and the pull-down. A PMOS driver makes its device's flag from the gate through one skewed inverter, whose weak pull-down makes the flag fall late, and an NMOS gate net is its own flag. The flags run on Metal5 with VSS shields between the PD gate, the PU flag and the SWP flag, and each driver takes its flag inputs in an order that keeps the swinging gate nets away from the PU and SWP flags, because only the weak pull-down holds those flags low. A reset asserts the pull-down command at once, with or without a clock, and the interlock turns the pull-down on only once the withdrawn device is off.

## 5. Power-up and power-down

The clamp holds the pull-down on and the other three devices off while VDDL is below its release voltage, which lies between 0.79 and 1.05 V over the locked and crossed corners with 84 to 100 mV of hysteresis (benches/blocks/por_clamp_ramp.sp at the locked corners and `make crossed`, schematic). At ss_cold its release lies at least 34 mV under the 1.08 V minimum of VDDL and its trip at least 136 mV above the lowest VDDL at which the sample's own level shifter still switches (a lower bound, section 6), on each of ten mismatch samples at VDDH 3.0 and 3.6 V, with a release sigma of about 1.3 mV. Its starved stages release the channel up to 0.82 us after VDDL has reached its value (burst bench at ss_cold, VDDH 3.6 V, extracted, the CI run of 08d262e), 0.07 us later than with the earlier level shifter, whose cells put less gate and strap capacitance on HOLD_N. A burst must not be started earlier than 1 us after VDDL is up; the benches start theirs 0.93 us after it, 0.11 us after the latest release. A release or a trip at any moment is safe through the interlock.

VMID must follow VDDH/2 when the supplies go down, and must never stand more than a diode drop above VDDH. In the recorded power-down run (`make power-down`, extracted channel, tt), VDDH fell to 0 in 1 us while VMID stayed on its 10 nF: VMID stood up to 1.54 V above VDDH, and the VMID pin delivered up to 8.7 mA into the channel through the switch PMOS half and the pull-up.

## 6. Electrical characteristics

Every figure in this section comes from one run of `.ci/run` on a clean clone of commit 08d262e (called the CI run of 08d262e), on the extracted channel (capacitance only), at the corner given and from the bench named in the last column, unless a row names the schematic or another run. Every row of the specification is met, and so are both stretch rows. The project's row that holds the energy ratio under 0.65 is met at every locked corner. The project's row that holds every HV gate within 3.7 V after the clamp's release is missed at each corner with VDDH 3.6 V (section 3).

The specification's rows and the figures around them are listed in the table below.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|
| HD2 before trim, mid codes (dBc) | -41.9 | -42.5 | -38.8 | -39.6 |  | extracted | trim |
| HD2 after trim (dBc) | -69.1 | -47.9 | -62.8 | -51.6 | at most -40 (stretch -46) | extracted | trim |
| HD2 after trim, 3 fixed-seed mismatch samples at tt (dBc) | -55.0, -61.4, -56.7 |  |  |  | at most -40 | extracted | trim |
| Model HD2 at mid codes (dBc) | -41.8 | -42.8 | -38.3 | -39.6 |  | model | trim |
| Model against extracted HD2 at mid codes (dB) | 0.13 | 0.30 | 0.50 | 0.04 | at most 2 | model, extracted | trim |
| Model's pair, TRIM_UP and TRIM_DN | 11, 6 | 9, 6 | 9, 5 | 12, 4 |  | model | trim |
| Chosen codes TRIM_UP, TRIM_DN | 11, 6 | 9, 6 | 9, 5 | 12, 4 |  | extracted | trim |
| HD3 at the chosen codes (dBc) | -57.2 | -42.5 | -40.0 | -64.2 | at most -30 | extracted | trim |
| Worst 10-90% time (ns) | 2.53 | 3.07 | 3.84 | 2.47 | at most 8 | extracted | trim |
| Dsw, area-equivalent switch skew and Dpn at the chosen codes (ns) | -0.070, -0.098, -0.017 | 0.020, 0.111, 0.088 | -0.053, -0.116, 0.051 | -0.136, -0.257, -0.132 |  | extracted | trim |
| Search runs, channel runs | 5, 8 | 5, 8 | 5, 8 | 5, 8 | at most 8 search runs | extracted | trim |
| HD2 with codes chosen at 27 C (dBc) | | -47.9 | -59.4 | -51.4 | at most -40 (stretch) | extracted | held |
| Good cycles of 8 at VDDH 3.0 and 3.6 V (and 3.3 V at tt) | 8/8/8 | 8/8 | 8/8 | 8/8 | exactly 8 | extracted | burst |
| Clamp release from the start of the run (ns), VDDH 3.0 and 3.6 V; VDDL is up at 220 ns | 666/639 | 800/1036 | 892/904 | 670/620 | before START at 1150 ns | extracted | burst |
| Largest gate-to-source or gate-to-drain voltage of any HV device after the release (V), VDDH 3.6 V | 3.81 | 3.82 | 3.79 | 3.78 | at most 3.7 (own row, open) | extracted | burst |
| Lowest voltage of a level-shifter node (V), VDDH 3.6 V | -0.077 | -0.079 | -0.069 | -0.076 | | extracted | burst |
| Lowest voltage of the PU and SWP flags (V), VDDH 3.6 V | -0.108, -0.096 | -0.103, -0.093 | -0.109, -0.099 | -0.111, -0.098 | | extracted | burst |
| Net energy per cycle, 3-level over 2-level | 0.635 | 0.629 | 0.636 | 0.647 | at most 0.65 at tt; under 0.65 (own row) | extracted | energy |
| 3-level and 2-level energy per cycle (pJ) | 19.78, 31.15 | 16.08, 25.55 | 16.29, 25.59 | 24.14, 37.32 | | extracted | energy |
| Analog power, continuous 3-level (uW) | 173 | 140 | 142 | 213 | at most 350 at tt | extracted | energy |
| Largest step, TRIM_UP and TRIM_DN (ns) | 0.225, 0.236 | | | | at most 0.3 | extracted | trim_step |
| Smallest signed step, TRIM_UP and TRIM_DN (ns) | 0.062, 0.055 | | | | at least 0.01 (own row) | extracted | trim_step |
| Range about mid code, TRIM_UP and TRIM_DN (ns) | 0.734, 0.705 | | | | at least 0.6 | extracted | trim_step |
| Highest OUT while VDDL ramps (V) | 3.5e-9 | 2.1e-9 | 1.9e-8 | 1.4e-7 | at most 0.1 | extracted | por |
| Largest 1 us supply current while VDDL ramps (uA) | 2.51 | 2.11 | 1.66 | 2.94 | at most 10 | extracted | por |
| Longest time two devices on different rails conduct together (ns) | 0 | 0 | 0 | 0 | 0 (own row) | extracted | overlap |
| Idle current of the released channel (uA) | 0.51 | 0.44 | | 0.69 | at most 10 (own row) | extracted | idle |
| Sequencer bench failures, unknown outputs | 0, 0 | | | | 0, 0 | RTL | seq |
| Sequencer setup and hold slack, slow and fast corners, 5% derate (ns) | 1.67, 0.136 | | | | at least 0, 0 | routed sequencer | flow |
| Routing violations of the sequencer | 0 | | | | 0 | routed sequencer | flow |
| Channel area (um2), against the 62,500 um2 element | 11,352 | | | | at most 62,500 | drawn layout | layout |

An HD2 figure below about -55 dBc marks a null that the search found, and HD2 is read to about 0.5 dB near -50 dBc. Sign-off's report calls these rows met "on the schematic", because the six leaf cells are listed as schematics in its library. The channel that holds them is the flat extraction of the drawn layout, whose netlist in every run begins "anctri_channel, extracted by Magic", so the leaves' schematics are not simulated. The area-equivalent switch skew at the chosen codes, which the two banks cannot take out (design review R21), is largest at ff_hot (-0.26 ns), where it holds HD2 after trim near -52 dBc, and 0.11 ns at ss_cold, the weakest corner at -47.9 dBc. The level shifter turns the PD path on through the other node than the three others, and its two transitions differ by 0.22 ns at tt (0.70 against 0.48 ns in benches/blocks/ls_dyn_release.sp, schematic), which the trim takes out (codes 11, 6 at tt).

A clean-clone run of `.ci/run` on commit f19e6bc, whose circuit and channel benches are those of 08d262e, passed with every configuration PASS or OPEN on listed items only. It took 2,779 s of wall time and 246 CPU-minutes (.ci/run's own count), against the plan's budget of 150 CPU-minutes, which stands in signoff/pending. One 8-cycle channel run took 110 to 153 s of analysis time in the burst bench, with its microsecond of power-up, and at most 154 s in the trim bench, whose runs start powered.

That run completed the anctri and anctri_channel configurations and was stopped in anctri_blocks, whose clamp bench had failed its operating point on three samples; commit f19e6bc gave the block benches the shunt of doc/failures.rst 1.6. The project's own configurations gave the figures below, anctri_channel in the CI run of 08d262e and anctri_blocks and anctri_crossed in `signoff run` of each on commit f19e6bc. The clamp and crossed figures come from the leaf schematics.

| Figure | Result | Limit | Configuration, bench |
|---|---|---|---|
| DRC errors in the kit's deck, LVS | 0, match (channel and six leaves) | 0, match | anctri_channel |
| Clamp release sigma, ss_cold, VDDH 3.0 / 3.6 V (mV, schematic) | 1.30 / 1.35 | at most 3 | anctri_blocks, clamp |
| Clamp release and trip margins, worst of 10 samples (mV, schematic) | 34.0, 136.1 | at least 18 | anctri_blocks, clamp |
| Clamp release delay at VDDL 1.08 V, worst sample (us, schematic) | 0.63 | at most 0.8 | anctri_blocks, clamp |
| Level-shifter delay at VDDL 0.94 V, sf_hot / fs_hot (ns, schematic) | 1.16 / 0.95 | at most 2 | anctri_crossed, shifter |
| Smallest signed trim step, VDDD 0.24 V under / over VDDL (ns, schematic) | 0.133 / 0.167 | at least 0.01 | anctri_crossed, delay |

The level shifter of this version switches on every sample down to 0.76 V of VDDL, the lowest that the clamp bench's sweep reaches, so the trip margin above is a lower bound.

The burst at tt is shown below (`make burst` on commit 08d262e, extracted channel, drawn by scripts/plot_burst.py). `make burst` draws it again.

![8-cycle burst at tt](doc/burst_tt.png)

The power and energy figures are those of the energy bench in the table above: 173 uW of analog power while pulsing continuously in 3-level mode at tt, against 350 uW, and 19.78 pJ per cycle in 3-level mode against 31.15 pJ in 2-level mode, a ratio of 0.635 against 0.65. The plan keeps the ratio at 0.63 as margin, which the drawn channel misses by 0.005 (signoff/pending), and holds it under 0.65 at every locked corner, which it is (0.629 to 0.647).

### 6.1 Energy by path

Each path's VDDH energy per cycle at tt is listed below (`make energy-split`, doc/records/energy_split.txt, extracted channel, made on commit 08d262e). The bench runs the energy bench on a copy of the extraction in which every device that feeds from VDDH takes its current through a sensed rail of its group: the output device's gate is the driver's last stage, the driver its inner stages, the shifter every device of the level shifter and the flags the on-sense inverter of a PMOS gate. The SWN and PD gate nets are also flags. Their flag tracks are cut off from the driver's output in a copy of the layout, which is extracted and checked to be the same circuit, and what VDDH gives the tracks and the interlock gates on them while the driver pulls up counts as flags. The pull-up's own current into the load is 14.09 pJ in 3-level mode and 28.11 pJ in 2-level mode, and the clamp draws 0.20 pJ in either mode. The energy bench in the same run read 19.78 pJ, 31.15 pJ and a ratio of 0.6351.

| Path, 3-level mode (pJ) | Output device gate | Driver | Level shifter | Interlock flags | Total |
|---|---|---|---|---|---|
| PU | 0.570 | 0.200 | 0.409 | 0.307 | 1.487 |
| SWN | 0.237 | 0.363 | 0.435 | 0.189 | 1.224 |
| SWP | 0.592 | 0.202 | 0.410 | 0.248 | 1.452 |
| PD | 0.279 | 0.368 | 0.430 | 0.265 | 1.342 |
| All four | 1.678 | 1.133 | 1.684 | 1.009 | 5.506 |

In 2-level mode the switch paths are idle and the PU and PD paths take 1.496 and 1.351 pJ, 2.848 pJ in all. A level-shifter transition costs 0.205 to 0.218 pJ, against 0.27 to 0.29 pJ for the latch that fought its stack (record of commit 5796b0f), and the four shifters take 1.68 pJ of the paths' 5.51 pJ a cycle in 3-level mode. The wiring on the gate nets is 8.0 fF on the PU gate, 7.7 fF on the SWN gate, 11.9 fF on the SWP gate and 6.3 fF on the PD gate, and on the flags 16.6 fF on the PU flag, 14.4 fF on the SWP flag, and 11.1 fF and 15.0 fF on the flag tracks of the SWN and PD gates. The plan's X (PU and PD paths with their shifters) is 2.83 pJ against 1.5 pJ and its Y (SWN and SWP paths) 2.68 pJ against 2.5 pJ.

## 7. Trim

Each trimmed edge moves with its bank code as below (trim_step bench of the CI run of 08d262e, drawn by `make trim-step` on the same circuit, extracted channel, tt). The steps are uneven because the timing node's delay grows less than in proportion to its load, and every step is positive. `make trim-step` draws it again.

![trim step at tt](doc/trim_step_tt.png)

The trim bench is production trim on one channel. It first makes one power-up run, from whose state every later run starts (section 12), then the model's stepped-code run of the extracted channel and sweeps the model over all 256 code pairs (section 8). The model's pair is the one with the lowest HD2 or, within 1 dB of it, the pair whose code sum is nearest 16, which keeps the dwell error and HD3 low along the valley of equal code difference where the model's HD2 is nearly flat. Pairs whose model HD3 lies within 10 dB of the -30 dBc row are left out of the choice while any other remains. The bench then measures HD2 at mid codes, which is the figure before trim, and searches from the model's pair on the extracted channel: it measures the pair and its four neighbours, moves to the best, preferring within 0.2 dB the code sum nearest 16, and repeats until the centre is best, with at most 8 channel runs. In the CI run the search took 5 runs at every corner and on each of the three mismatch samples, and proved its centre best every time. Each bench also makes one power-up run of its own, so the trim bench makes 8 channel runs in all.

Production trim of fixed-seed mismatch samples is `make trim` (doc/records/production_trim.txt, extracted channel, made on commit 6375768, on the circuit before the drivers' input devices were halved). Each sample is named by its mismatch seed, and seeds 1 to 20 at tt are the samples of `make mismatch`, whose HD2 before trim it repeated to the last digit on that circuit. The spread before and after trim is given below, failures included. The search runs are given as the number of runs with the count of samples in parentheses.

| Corner | Samples (seeds) | HD2 before trim, mid codes: mean, sigma, range (dBc) | HD2 after trim: mean, sigma, range (dBc) | Worst HD3 after trim (dBc) | Worst model error (dB) | Failed | Search runs |
|---|---|---|---|---|---|---|---|
| tt | 20 (1 to 20) | -45.9, 2.3, -50.7 to -42.6 | -62.4, 7.9, -83.6 to -52.5 | -39.0 | 1.03 | 0 | 5 (18), 8 (2) |
| ss_cold | 5 (1 to 5) | -43.6, 1.8, -45.6 to -41.4 | -45.5, 2.7, -49.3 to -42.2 | -38.1 | 2.13 | 0 | 5 (2), 8 (3) |
| ff_hot | 5 (1 to 5) | -43.6, 2.3, -47.2 to -41.5 | -61.0, 7.8, -74.2 to -54.7 | -53.0 | 0.45 | 0 | 5 (5) |

![HD2 before and after production trim](doc/trim_histogram.png)

Every sample meets the -40 dBc row after trim, and every one of the 25 samples at tt and ff_hot reaches -52.5 dBc or better. On that circuit the area-equivalent switch skew kept HD2 after trim at ss_cold between -49.3 and -42.2 dBc, as on its nominal corner (-45.8 dBc); the nominal corner now reads -48.3 dBc, and the samples were not trimmed again. The model's error at mid codes stayed within 2 dB on 29 of the 30 samples and reached 2.13 dB on seed 4 at ss_cold. A first run on commit 1d26661, before the model's pick left out pairs near the HD3 row, trimmed seed 19 at tt to codes 3, 1 with HD3 -31.7 dBc (doc/failures.rst 7.7); this run takes it to codes 10, 7 with HD2 -78.8 dBc and HD3 -55.2 dBc.

## 8. Channel model

The model `anctri_model` (rtl/anctri_model.sv) is real-number SystemVerilog driven by the sequencer's four commands and the two trim codes. Each command's turn-on starts a step of the output after its path's delay from the clock edge that asserted it, and the step settles exponentially towards its rail:

    v(t) = V_rail(t) + (v(t0) - V_rail(t0)) exp(-(t - t0) / tau)

The switch paths have one delay each, and the pull-up and pull-down paths a delay for each of their 16 codes. When a device turns off, the output is held at its rail plus an offset, which holds the kick of the device's gate and, for a switch half, the tail that it had no time to settle in its 20 ns dwell. Each mid step draws C_L (VMID - v(t0)) from the 10 nF at VMID, with C_L the 2.5 pF load, or returns it, and VMID recovers through its 20 ohm with a time constant of 200 ns. The model builds the 8-cycle burst and takes the same single-bin DFT over the four middle cycles as anctri/measure.py (12,000 samples a period).

The parameters come from one run of the extracted channel that the trim bench makes at the same corner (benches/model_steps.sp). It is the 8-cycle burst with the codes stepped from cycle to cycle, so that each bank is measured at codes 0, 2, 4, 6, 8, 10, 12 and 15. The parameters are listed below, with how each is read from that run.

| Parameter | Read from the stepped-code run |
|---|---|
| Delay of each step, each code measured | Area time of the step less its tau, from the falling clock edge that asserted the command |
| Delay at odd codes | Straight between the neighbouring even codes |
| tau of each step | Spread of the step's slope taken as a density (exact for an exponential), mean over the cycles |
| Turn-off delay | Steepest moment of the output within 4 ns after the command's withdrawal, from the rising clock edge |
| Held offset | Level over the last 2 ns of the plateau less its rail |
| VDDH, VMID | Mean over the four middle cycles |

The model agrees with the extracted channel on HD2 at mid codes before trim, the specification's row, as below (trim bench, the CI run of 08d262e). The model's HD2 runs in Verilator for the sweep over 256 pairs, about 300 times faster than Icarus, and in Icarus for mid codes and the predicted pair. The two must agree within 0.01 dB, or the bench fails.

| Corner | Extracted HD2, mid codes (dBc) | Model HD2, mid codes (dBc) | Difference (dB) | Model's pair | Model HD2 there (dBc) |
|---|---|---|---|---|---|
| tt | -41.9 | -41.8 | 0.13 | 11, 6 | -64.8 |
| ss_cold | -42.5 | -42.8 | 0.30 | 9, 6 | -50.5 |
| ss_hot | -38.8 | -38.3 | 0.50 | 9, 5 | -60.9 |
| ff_hot | -39.6 | -39.6 | 0.04 | 12, 4 | -52.0 |

The sweep over all 256 pairs at the four locked corners and at sf and fs is `make sweep` (doc/records/model_sweep.txt, model with parameters from the extracted channel, made on commit 992c045, whose circuit is that of 5796b0f). It is shown below, each corner's predicted pair marked. It was made on the channel before the level shifter of doc/failures.rst 1.5, where it repeated that circuit's CI figures (CI run of 5796b0f) to the last digit, and the model's error at mid codes was at most 0.67 dB over all eight corners; it has not been made again on this circuit.

| Corner | Extracted HD2, mid codes (dBc) | Model HD2, mid codes (dBc) | Difference (dB) | Model's pair | Model HD2 there (dBc) |
|---|---|---|---|---|---|
| tt | -43.9 | -44.2 | 0.31 | 10, 6 | -74.7 |
| ss_cold | -43.4 | -44.1 | 0.67 | 9, 7 | -50.4 |
| ss_hot | -40.3 | -40.3 | 0.05 | 9, 6 | -67.3 |
| ff_hot | -41.1 | -41.6 | 0.51 | 11, 5 | -53.1 |
| sf_cold | -43.0 | -42.8 | 0.14 | 11, 7 | -69.9 |
| sf_hot | -37.3 | -37.1 | 0.21 | 11, 5 | -46.0 |
| fs_cold | -48.6 | -48.6 | 0.09 | 9, 7 | -51.3 |
| fs_hot | -42.6 | -42.6 | 0.02 | 9, 6 | -63.5 |

![model HD2 over the code pairs](doc/model_sweep.png)

## 9. Sequencer

The sequencer `anctri_seq` (rtl/anctri_seq.sv) holds the burst count and the dwell and decodes its level into the four one-hot commands with break-before-make from both clock edges. Its testbench (tb/anctri_seq_tb.sv, in Icarus) drives the model with it and checks the commands and the model's output level at the end of every phase for every DWELL code, bursts of 1, 2, 8 and 15 cycles, continuous mode, EN low in every level, START during a burst, and reset in every level with the clock running and with it stopped. It makes 1,966 checks of the commands and 1,995 of the output, and a reset test counts unknown outputs from the reset edge.

The sequencer goes through the kit's stock OpenROAD flow by one script (scripts/flow_bench.sh, flow/), at 100 MHz with the slow and fast Liberty corners and a 5% derate. The routed design is timed once at each corner with its extracted parasitics. Its figures are listed below (flow bench, the CI run of 5796b0f, whose sequencer RTL is unchanged; the run of 08d262e read the same worst slacks, 1.670 and 0.136 ns).

| Figure | Slow corner | Fast corner | Limit |
|---|---|---|---|
| Worst setup slack (ns) | 1.670 | 2.328 | at least 0 |
| Worst hold slack (ns) | 0.392 | 0.136 | at least 0 |
| Routing, antenna and unrouted violations | 0 | | 0 |

The worst setup path runs from the falling-edge level register to PD_CMD_N, because a command asserted on the falling edge has half a period less the 2 ns output budget. The design holds 173 cells (22 flip-flops) in a core of about 80 um x 80 um, and the flow takes about 110 CPU-seconds. The routed sequencer is shown below (`make flow-png`).

![routed sequencer](doc/seq_layout.png)

## 10. Layout

The channel is drawn in Magic from one Tcl script a leaf and one for the channel (layout/), built by `make layout`. It is 119.5 um x 95.0 um, 11,352 um2 (anctri_channel configuration, the CI run of 08d262e), or 18% of the 62,500 um2 of the 250 um x 250 um element, and sits within the plan's 120 um x 120 um. The picture below comes from `make layout-png`. The four command paths are tiles of 24 um side by side, PU, SWN, SWP and PD from the left, each a delay cell (bottom), a level shifter and a gate driver. The level shifter's two halves are mirror images, each charger placed beside the partner's tap that gates it, and its hold straps run both under its devices, where the clamp joins them, and at its top, where the drivers' hold pins land. The interlock flags run across the tiles on Metal5, with VSS shields between the PD gate, the PU flag and the SWP flag. The output stage lies across their top with OUT and VMID on wide Metal3 between its PMOS and NMOS rows, and the clamp stands at the right. Each trim bank is an array of identical 1.5 um cap_cmim units in which each bit's units are spread about the centre, within a ring of dummy units, and the four delay cells are one drawn cell in one orientation. The switch halves are placed as mirror images about the centre line of the output stage. Their drivers are not mirror images: the SWN driver drives an NMOS and the SWP driver a PMOS, so they are two different cells.

![drawn channel](doc/layout.png)

## 11. Records

Runs too long for CI are make targets whose results are committed in doc/records/, failures too. The records of make sweep, make trim, make fault-model and make energy-split name the commit they were made on, and this datasheet names it for every record that it quotes. The record of make energy-split comes from the channel as it stands (commit 08d262e, with the level shifter of doc/failures.rst 1.5 and the flags' shields). Those of make mismatch, make skewed and make sweep come from the channel before that level shifter (commits 5796b0f and 992c045), and those of make trim, make fault-model, make crossed, make trim-drift and make power-down from earlier circuits still; they are kept as made and were not run again on this circuit. make trim-idle runs the delay cell alone, which is unchanged.

| Command | Record | Source |
|---|---|---|
| `make sweep` | model_sweep.txt and doc/model_sweep.png: the model's HD2 over all 256 code pairs at the four locked corners and at sf and fs, with its error at mid codes | model, parameters from the extracted channel |
| `make trim` | production_trim.txt and doc/trim_histogram.png: production trim of 20 fixed-seed mismatch samples at tt and 5 each at ss_cold and ff_hot | extracted |
| `make skewed` | skewed.txt: the trim search at sf and fs, cold with VDDH 3.6 V and hot with 3.0 V, from the model's pair | extracted |
| `make mismatch` | mismatch.txt: the 8-cycle burst at mid codes on 20 fixed-seed mismatch samples at tt | extracted |
| `make crossed` | crossed.txt: every leaf's block bench at the ten crossed corners | schematic |
| `make power-down` | power_down.txt: VDDH falling in 1 us with VMID on its 10 nF | extracted |
| `make energy-split` | energy_split.txt: the VDDH energy of each path in 3-level and 2-level mode at tt (section 6.1) | extracted |
| `make trim-idle` | trim_delay_idle.txt: the first turn-on edge after 10 us of idle against the middle ones, ss_hot and ff_hot | schematic and extracted delay cell |
| `make trim-drift` | trim_drift_tt.txt: a trim search at tt started two codes away from its pair (made on the schematic, before the layout) | schematic |
| `make fault-model` | fault_bank_bits_model.txt: the model's figures at tt with and without the planted bank fault | extracted |

The trim search at the skewed corners gave the figures below (`make skewed`, doc/records/skewed.txt, extracted channel, made on commit 5796b0f; sf and fs transistors with typical passives). The search started from the model's pair and took 5 runs at each corner. HD2 after trim meets the -40 dBc row at each. The specification's -46 dBc stretch, which holds at the locked corners only, is missed at sf_hot by 0.24 dB, where the area-equivalent switch skew at the chosen codes is -0.35 ns; on the circuit before the drivers' input devices were halved it was -0.20 ns there and HD2 after trim -46.8 dBc (commit 4857c9b).

| Figure | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|
| HD2 before and after trim (dBc) | -43.0, -63.4 | -37.3, -45.8 | -48.6, -51.9 | -42.6, -56.1 |
| HD3 at the chosen codes (dBc) | -55.4 | -44.0 | -60.8 | -43.2 |
| Chosen codes TRIM_UP, TRIM_DN | 11, 7 | 11, 5 | 9, 7 | 9, 6 |
| Dsw, area-equivalent switch skew, Dpn (ns) | -0.063, -0.122, 0.014 | -0.168, -0.347, -0.153 | 0.022, 0.092, 0.096 | -0.008, -0.015, 0.088 |
| Worst 10-90% time (ns) | 2.02 | 3.71 | 2.18 | 3.32 |

Over 20 fixed-seed mismatch samples at tt, the 8-cycle burst at mid codes, before any trim, gave the spread below (`make mismatch`, doc/records/mismatch.txt, extracted channel, made on commit 5796b0f). Every sample had 8 good cycles.

| Figure, mid codes, before trim | Mean | Sigma | Range |
|---|---|---|---|
| HD2 (dBc) | -44.6 | 1.7 | -47.4 to -41.2 |
| HD3 (dBc) | -50.6 | 5.1 | -60.5 to -42.7 |
| Dsw (ns) | -0.035 | 0.067 | -0.148 to 0.139 |
| Area-equivalent switch skew (ns) | -0.060 | 0.069 | -0.179 to 0.112 |
| Dpn (ns) | 0.418 | 0.079 | 0.312 to 0.576 |

## 12. Verification

`signoff` is the sign-off command that this project needs. It is installed on the machine and is not part of the project. It runs the benches of each configuration in signoff/ at every corner and mismatch sample that the rows name, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet stand in signoff/pending with their best figure and reason, and CI prints that list.

The configurations are listed in the table below.

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/anctri.toml | models | Every locked row of the specification (signoff/anctri.limits.toml, copied from the lock), on the extracted channel, the project's rows on the overlap bench, on the trim banks' signed steps and on the energy ratio at every locked corner, and two planted faults |
| signoff/anctri_channel.toml | analog | The drawn channel and its leaves: DRC in the kit's deck, LVS, the area and the idle current, and the planted layout fault |
| signoff/anctri_blocks.toml | models | The clamp's margins over ten fixed-seed mismatch samples at ss_cold, VDDH 3.0 and 3.6 V, and a planted circuit fault |
| signoff/anctri_crossed.toml | models | Block benches at the crossings that the locked corners leave out, with the rows kept from them |

The benches are listed in the table below. The burst, energy, trim_step, por and overlap benches start with every supply at 0, ramp VDDH and VMID and then VDDL, and only then pulse, so each of their runs also shows that the clamp releases. The trim and held benches make that power-up once, in a run whose clock starts 1 us later than the burst bench's and which stops just before it, and start each later run from the state it reached: every supply at its value and the operating point solved with every node held at its power-up voltage by .ic lines (benches/include/powered.spice), which are let go when the transient starts. The power-up run fails unless the clamp's HOLD_N ends within 5 mV of VDDH and moves less than 0.5 mV in its last 20 ns, and every later run fails if its operating point has the clamp's nets, a level-shifter node or a flag more than 0.3 V from the power-up state; the bench prints the largest shift as `op_shift_max_mv`. In the CI run of 5796b0f, with the powered start of the earlier level shifter, the search's mid-code run read HD2 within 0.07 dB of the burst bench's run after the full power-up at tt, ss_cold and ff_hot, and 0.43 dB apart at ss_hot, where the burst bench's VMID is still about 5 mV low at the first step and the powered start has it settled. Every channel bench carries a 1 Tohm shunt from each node to ground (benches/include/fixture.spice), which draws 4 pA at VDDH and keeps the runs clear of a 'timestep too small' at the PU turn-off (doc/failures.rst 5.24).

| Bench | File | What it runs |
|---|---|---|
| burst | benches/burst.sp | 8-cycle 4-2-4-2 burst at mid codes, with the sequencer in co-simulation and its kit buffers; saves the terminal nets of every HV device of the simulated netlist and prints the largest gate-to-source and gate-to-drain voltage, with the device and its nets (scripts/stress_post.py) |
| trim | scripts/trim_bench.py | The power-up run, the model's stepped-code run (benches/model_steps.sp) and sweep, HD2 at mid codes, then the trim search from the model's pair |
| held | scripts/trim_bench.py --held | The same at 27 C, then a power-up run and HD2 at the corner's temperature with the codes chosen at 27 C |
| energy | benches/energy.sp | Continuous 3-level then 2-level pulsing, at every locked corner |
| trim_step | benches/trim_step.sp | Sixteen 2-cycle bursts, one per code of both banks |
| por | benches/por.sp | Four 100 us VDDL ramps: VDDD following with RST_N low and VDDD at 0, each at codes 0 and 15; the clock starts only once VDDD is up |
| overlap | benches/overlap.sp | Command pins driven directly: zero and negative dead time between every pair of devices on different rails, three releases and two trips of the clamp with a command active; prints the longest time that two such devices conduct together |
| idle | benches/idle.sp | The released channel with every command pin at 0, its supply current |
| seq | scripts/seq_bench.sh | The sequencer driving the model in Icarus, self-checking, with its reset tests |
| flow | scripts/flow_bench.sh | The sequencer through the kit's OpenROAD flow, timed at the slow and fast corners |

A device conducts in the overlap bench when its gate drive exceeds the constant-current threshold (100 nA x W/L) of a replica of its own kind in the bench. HD2 and HD3 are single-bin DFTs over the four middle cycles of the 8-cycle burst (anctri/measure.py), which also prints the area-equivalent switch skew beside Dsw and counts pulses after the burst apart. The measurement, the step moments, the model's fit and the model itself have tests of known answer in tests/ (a step of known delay and time constant, a known skew against the phasor formula, held mid levels against their Fourier series, garbled input that must fail). The block benches in benches/blocks/ run one leaf cell, loaded by its next stage, at one corner with `scripts/block_run.sh DECK CORNER [VDDH]` (with `EXTRACTED=1`, on the leaves' extraction instead of their schematics), or under sign-off in the block and crossed configurations.

Each planted fault is a patch that sign-off applies to a copy of the project, whose first lines say that it is a deliberate test bug. They are listed below, with what caught each in the clean-clone run of f19e6bc.

| Fault | Slip | Caught by | Configuration |
|---|---|---|---|
| tests/faults/bank_bits.patch | The bank switches of bits 2 and 3 take each other's select line, in the schematic and the layout alike, so the bank steps 1, 2, 8, 4 units. The model's delays move with it (doc/records/fault_bank_bits_model.txt) | step_up: largest step 0.761 ns against 0.3 ns, where the step from code 7 to 8 runs back | anctri |
| tests/faults/seq_bbm_edge.patch | The falling-edge copy of the level register is clocked on the rising edge, so every command comes half a phase late | logic_bench: 1,207 failures | anctri |
| tests/faults/clamp_length.patch | The clamp's detector is entered 0.95 um long instead of 9.5 um | clamp_trip_margin: -93 to -49 mV on all 20 samples, against at least 18 mV | anctri_blocks |
| tests/faults/swp_code_tie.patch | The drawn SWP delay cell's bit 1 is tied to VSS | LVS | anctri_channel |

The commands are given below.

| Command | What it runs |
|---|---|
| `make burst` | The main job: the 8-cycle 4-2-4-2 burst at tt, printing HD2, HD3, the edge time and the device stress, then the energy bench at tt, and doc/burst_tt.png |
| `make layout` | Every leaf cell and the channel from the Magic scripts in layout/, into build/layout/ |
| `make model` | The model's sweep testbench in Icarus and in Verilator, into build/model/ |
| `make flow` | The sequencer's OpenROAD flow, into build/flow/ |
| `make test` | What CI runs: xschem netlists, the layout, the Icarus image of the sequencer, the model, a Yosys synthesis of the sequencer that must map to flip-flops with no latch, the tests (pytest), then `signoff run` on every configuration, and signoff/pending |

The kit's rules M1.e, M1.f, Mn.e and Mn.f ask for more space beside a wide metal line over a long parallel run. The kit's KLayout deck, which signoff runs, checks them as a shielded separation between a metal and its own wide part, which marks no pair of lines that are both wide: on a pattern of two 0.4 um Metal1 lines 0.2 um apart that separation found nothing. tests/test_layout_spacing.py, run by `make test` before sign-off, runs the same separation unshielded, with the values of the kit's rule table, on Metal1 to Metal5 of every leaf cell and of the channel, and fails on any marker, on a missing cell or on a missing rule table; it is the project's own check and no part of signoff.

The faults found in the plan and in the first cut, and the test or run that covers each, are in doc/design_review.rst. Each design failure met is noted in doc/failures.rst.

## 13. Tools

The project uses the tools below, as installed on the machine. .ci/run checks that each is there and installs make, GNU time and the Python packages (numpy, pytest, matplotlib, klayout) where missing. It prints its wall time and its CPU-minutes at the end.

| Tool | Use |
|---|---|
| signoff | Sign-off of every row, with the kit's DRC deck, Magic's extraction and Netgen's LVS |
| ngspice 45 | Every bench, with d_cosim and Icarus for the sequencer |
| xschem | Netlists of the leaf cells |
| Magic | The layout, from the scripts in layout/ and the kit's device generators |
| Icarus Verilog | Sequencer bench, co-simulation image, the model at a few code pairs |
| Verilator | The model's sweep over all code pairs |
| Yosys | Synthesis check of the sequencer |
| OpenROAD and its flow scripts ($FLOW_HOME) | The sequencer's place and route and its timing |
| Python 3 with numpy and klayout | Measurement, model fit, trim search, plots, the energy split's layout cut and the wide-line spacing test; the klayout module of $PYTHON_EXE for the layout pictures |
| IHP SG13G2 kit | Devices, models and standard cells, under $PDK_ROOT |

## 14. Open items

signoff/pending holds what is not met. Every part of the specification is built and every row of the specification is met. The open items are the project's row that holds every HV gate within 3.7 V after the clamp's release, missed on the gate drivers' interlock stacks (section 3), the clamp's gate stress during the bench's fast power-up, which no row holds, and the plan's budgets that are missed: the 0.1 V limit on nodes kicked past their rails (the PU and SWP flags and the drivers' flag stacks), the energy margin at tt, X and Y, the level shifter's energy per transition, the wiring on the timing node, the trim step, the mid level at the end of the dwell, HD2 after trim at ss_cold, and the run time of one channel run and of the whole CI run.

=====================================
ANCTRI design failures and their fixes
=====================================

Each note gives what failed, its cause and its fix, in the order met.

1. Level shifter
================

1.1 No switching at low VDDL
    A level shifter whose inputs were sg13_hv_nmos devices driven from VDDL
    did not switch at ss_cold with VDDH 3.6 V and VDDL of 1.0 or 1.08 V, and
    took 3.7 ns at ss_hot. The HV threshold (about 0.75 V at tt, higher
    cold) left almost no overdrive. Fixed with sg13_lv_nmos inputs under an
    sg13_hv_nmos cascode whose gate sits at VMID, which keeps the LV drain
    below about 1.3 V. The shifter now switches at 0.94 V at ss_cold with
    VDDH 3.6 V.

1.2 Energy per transition
    The first sizing took 0.23 pJ of VDDH per transition at tt against the
    0.15 pJ budget. Most of it charges the latch nodes, so the cascode, hold
    and dummy devices and the first driver stage were narrowed and the latch
    PMOS lengthened, which gave 0.17 pJ at tt in the block bench. The
    budget is still missed and stands in signoff/pending. Three further
    sizings were tried on the schematic in benches/blocks/ls_dyn_release.sp
    and none was kept: the cascode and hold devices at 0.6 um instead of
    0.8 um gave 0.163 pJ at tt (0.165 before) and slowed the 0.94 V
    transition at ss_cold from 0.66 to 1.02 ns; with the LV inputs also
    narrowed to 0.4 um, 0.166 pJ and 1.56 ns; the latch PMOS at 1.5 um
    instead of 1 um long, 0.169 pJ. Where the rest of the energy goes
    was not read apart.

1.3 Latch nodes kicked below VSS
    In every channel run both latch nodes of each level shifter fall to
    -0.15 to -0.21 V (burst bench, extracted), which sets the largest |VGS|
    of the switching HV devices at 3.81 V with VDDH 3.6 V: the latch PMOS
    whose gate is the kicked node. A block run of ls_dyn_release.sp with
    the extraction's wiring added to the two nodes (5 fF and 2.6 fF to
    ground, 1.1 fF between them) shows the same -0.20 V. When a stack
    pulls its node down, the other node's stack has already let go, and
    until that node's PMOS turns on nothing holds it, so the falling
    partner drags it below VSS through the on PMOS's channel and the
    wiring between the two. Two cross-coupled 0.3 um NMOS keepers, each
    holding one node low while the other is high, took the kick to -0.06
    to -0.10 V in the block run and on the extracted channel (commit
    7cbcb5a, |VGS| 3.70 V at ff_hot with VDDH 3.6 V). They were taken out
    again: on the extracted channel they cost about 0.04 pJ a cycle per
    shifter at tt, most of it their wiring, which put the energy ratio at
    0.6508 at ss_hot and 0.6558 at ff_hot, and they raised the lowest VDDL
    at which the shifter switches by one 10 mV step of the clamp margin
    bench, which took the worst trip margin at ss_cold from 28.0 mV to
    18.0 mV, the row's limit (anctri_blocks, sample 9, VDDH 3.0 V). A
    keeper 1.5 or 3 um long, tried in the block runs, damped less, cost
    more and kept the same step. The kick stays, and the datasheet states
    the measured exceedance.

1.4 Energy of the level shifter on the drawn channel
    scripts/energy_split.py, the bench of make energy-split, read 0.56 to
    0.58 pJ of VDDH a cycle per shifter at tt on the extraction of commit
    2f6b90a, before the changes of 1.3 and 6.4, which is
    0.28 pJ a transition against the 0.165 pJ of the block bench without
    wiring. The block bench with the extraction's wiring on the two nodes
    gives 0.29 pJ. Each transition charges one node, and the latch PMOS on
    the falling node conducts until the other node has risen, so the
    crowbar follows the rising node's capacitance and the shifter's energy
    follows the two nodes' capacitance, about half of it wiring. The four
    shifters are the largest share of the paths' energy (2.3 of 6.0 pJ a
    cycle in 3-level mode).

1.5 Level shifters that limit the latch's contention
    Four shifters were built on the schematic before the one kept, each
    in benches/blocks/ls_dyn_release.sp with the drawn channel's wiring on
    its two nodes (5 fF and 2.6 fF to ground, 1.1 fF between them), where
    the cross-coupled latch of 1.2 took 0.271 pJ a transition at tt and
    kicked its released node to -0.224 V. A latch helped by a Wilson
    current mirror took 0.343 pJ and kicked to -0.265 V, and turned on in
    1.7 ns at sf_hot: the released node's diode branch starts charging as
    soon as the partner falls, and its mirror then drives the falling node
    up against its stack. A charger through a diode beside a weak holder
    took 0.34 to 0.39 pJ, because the diode stops one threshold below
    VDDH and the partner's PMOS conducts into the other stack while the
    holder finishes the rise. A switch in series with each charger, its
    gate fed through an NMOS pass at VDDH, took 0.27 to 0.29 pJ: the pass
    follows a falling node within about 0.1 ns, against the 1 to 1.5 ns
    that the partner needs to rise. A switch whose gate holds the node's
    last high level less one threshold, raised only by a diode and cleared
    only by the partner's held level, took 0.153 pJ, but the released node
    still fell to -0.17 to -0.20 V at every corner: its charger starts
    only after the partner has fallen by a PMOS threshold, and the 1.1 fF
    between the nodes drags it down until then. The cell kept gates each
    charger from the partner's tap, behind a transmission-gate pair from
    its node, so the released node starts to rise as soon as the stack
    pulls the tap. It took 0.168 pJ and its nodes stayed above -0.083 V
    at the locked corners with VDDH 3.6 V. The published principles
    followed are those of "A Low-Power Level Shifter With Logic Error
    Correction for Extremely Low-Voltage Digital CMOS LSIs" (IEEE JSSC,
    abstract) and "A Wide-Range Level Shifter Using a Modified Wilson
    Current Mirror Hybrid Buffer" (IEEE TCAS-I, abstract and section I);
    the circuits are this project's own.

1.6 Operating point of the held levels
    The held levels and a node held high for long are set by currents in
    weak inversion, which gmin and source stepping do not resolve. With
    the devices in the order of the first drawing, the clamp margin
    bench's operating point failed on samples 3 and 8 at ss_cold with
    VDDH 3.0 V. With the stack and tap devices listed first in the
    schematic, all 20 samples converge, most of them through ngspice's
    transient start. This was a workaround with a thin margin: with the
    feet of 1.7, three samples at VDDH 3.0 V failed their operating point
    again in the clean-clone run of commit 08d262e. The block benches that
    hold the shifter now carry a 1 Tohm shunt from every node to ground
    (rshunt), with which the failing sample converged at once, and all
    20 samples passed on commit f19e6bc.

1.7 Hold cut under the tap
    The first cell had one hold cut, 1 um wide, under both inputs. To let
    the drawn cell keep the old stack, the cut was first moved between
    each tap and its cascode, which took the energy from 0.168 to
    0.200 pJ a transition at tt (0.183 pJ at 0.4 um): the cut's junction
    and resistance sit on the tap, which swings every transition. Each
    input now has its own 1 um foot under it (0.168 pJ), and the tap
    NMOS takes its gate from HOLD_N, which is VDDH once released, so that
    it shares the foot's riser to the strap.

2. Trim delay cell
==================

2.1 Slow OUTB edge
    With an input inverter, the starved stage and one restoring inverter
    making OUTB, OUTB fell in 0.3 to 0.86 ns whatever its size, because a
    large inverter on a 0.25 V/ns ramp cannot sharpen it and its Miller
    charge stalls the node. Fixed with a small restoring inverter and
    keeper on the timing node followed by a separate OUTB driver; a Schmitt
    stage or a keeper on the large inverter did not help.

2.2 First edge after an idle gap
    The bottom plates of switched-off bank units floated, leaked towards
    VSS during an idle gap and were clamped below VSS on the next fall of
    the timing node, so they loaded it like switched-on units for one edge.
    After 10 us of idle at mid code the first turn-on came 0.42 ns late at
    ss_hot and 0.37 ns late at ff_hot (benches/blocks/trim_delay_idle.sp).
    Each bit was given a PMOS from its bottom plates to the timing node, on
    while the bit is clear, so that an off unit was shorted and never
    floated out of range, and the first edge came within 1 ps of the
    middle ones on the schematic. 2.4 took the ties out again.

2.3 Uneven steps with the bottom-plate ties
    Minimum-size ties made the steps uneven (0.110 to 0.171 ns at tt),
    because one small PMOS lagged its eight off units of bit 3 near the
    switching point while it kept up with the one unit of bit 0. Ties sized
    with their units (0.3 to 2.4 um) gave steps of 0.110 to 0.116 ns, and
    the starving device was lengthened from 2.6 to 3 um to bring the step
    back to 0.124 to 0.131 ns at tt. The longer device stayed when the ties
    went (2.4); without them the schematic's steps are 0.145 to 0.156 ns at
    tt, with a range of at least 1.02 ns.

2.4 Bottom-plate ties on the drawn bank
    On the extracted channel the ties of 2.2 put each clear bit's bottom
    plate, with its buses, on the timing node: 5 to 21 fF to VSS and up to
    5.8 fF between the bit-2 and bit-3 buses. A bit then added its units
    and took away its own wiring, and the steps ran from -0.04 to 0.37 ns
    with a range of 0.23 ns at tt (CI run of the drawn channel), against
    the 0.3 ns and 0.6 ns rows. The same extraction with the ties taken
    out gave steps of 0.068 to 0.27 ns and a range of 0.705 ns, so the
    ties are gone again and the first edge after a long idle comes late as
    in 2.2 (doc/records/trim_delay_idle.txt). 2.5 fixed it at the cause.

2.5 Bottom-plate switches to VDDL
    The bank's bottom-plate switches were NMOS to VSS, so an off unit's
    plate sat on an n+ junction to the substrate that leaks it to VSS in
    an idle gap, below the level it keeps in a burst. The switches are now
    PMOS to VDDL, each gated by a small inverter of its bit. An off unit's
    plate then sits on a p+ junction in the VDDL well: with the timing
    node at VDDL at rest it rests at VDDL, where the junction leaves it,
    and as the node falls it stays above VSS and the junction stays
    reverse biased, so the idle gap changes nothing. The first edge after
    10 us of idle comes within 1.1 ps of the middle ones at ss_hot and
    ff_hot, on the schematic and on the extracted cell (make trim-idle).
    A top-plate switch, the other fix, would have put every switch's
    junction on the timing node. At equal widths the steps are those of
    the NMOS bank (0.146 to 0.155 ns at tt, schematic); on the extracted
    channel they run from 0.054 to 0.252 ns with a range of 0.704 ns at tt
    (signoff sim trim_step).

2.6 Wide-line spacing between abutted delay cells
    Each delay cell had a 0.4 um VSS strap on Metal1 0.1 um inside each
    side, so where two cells abut in the channel the straps ran 0.2 um
    apart over 19 um, at x = 24, 48 and 72 um. The kit's rule M1.e asks
    for 0.22 um beside a line wider than 0.3 um over a run of more than
    1.0 um. The kit's KLayout deck did not mark it (run_drc.py on the
    channel, main rules, deep and flat modes): it checks M1.e as a
    shielded separation between Metal1 and its own wide part, which
    finds no pair in which both lines are wide. The straps now lie on
    the cell's sides, as its rails do, so abutted cells share one 0.8 um
    strap, and tests/test_layout_spacing.py runs the kit's wide-line
    spacing rules of Metal1 to Metal5 unshielded on every drawn cell.

3. Output stage
===============

3.1 Slow SWP tail
    With the SWP half at 3.3 times the SWN width, HD2 before trim was -42 dBc
    at ss_cold although Dsw and Dpn at the 50% crossings were both under
    0.06 ns. The SWP step's tail into VMID was far slower than the SWN
    step's, because the PMOS ends at a small overdrive with a threshold
    raised by body effect and by the cold, and the area under the slow tail
    acts as a timing error that trim cannot reach. Runs at mid codes with
    SWP at 33, 40, 43 and 46 um gave the widths' best balance over the
    corners at 43 um (HD2 -55.4 dBc at tt, -49.2 at ss_cold, -51.5 at ss_hot
    and -45.6 at ff_hot before trim).

4. Power-on clamp
=================

4.1 Crowbar in the output inverters
    Unstarved inverters after the detector drew 36 uA as a 1 us average on
    the slow edge of the detector node. Fixed by starving every inverter.

4.2 Power-up level
    Starving on the side of the power-up level made HOLD lag VDDH and let
    HOLD_N rise to 0.7 V during the VDDH ramp. Fixed by starving on the
    opposite side and adding capacitors from VDDH to HOLD and from HOLD_N to
    VSS.

4.3 Shared starving device
    One starving device shared by two inverters let the crowbar of one pull
    the high level of the next off its rail, and the clamp stuck with HOLD
    at 1.5 V drawing 4.3 uA. Fixed with one starving device per inverter.

4.4 Chatter at release
    A long parallel hysteresis PMOS coupled HOLD_N steps into the detector
    node through its gate capacitance, and the slow loop chattered at
    release with a 17 uA spike. Fixed with a load split in series and a
    short bypass device gated from the first inverter.

4.5 Release against mismatch
    The 0.3 x 2.9 um detector had a release sigma of about 7.5 mV. Scaled
    to 0.9 x 8.7 um at the same W/L, the release rose by 90 mV (the narrow
    device's threshold had been lower), to 1.05 V at ss_cold with VDDH
    3.0 V, and the clamp never released at 3.6 V within the margin bench.
    At 2 x 8.7 um the trip at 3.0 V fell to 13 mV above the lowest VDDL at
    which the level shifter switches. At 1.5 x 8.7 um the release lies at
    1.024 and 0.957 V (VDDH 3.6 and 3.0 V) with a sigma of about 1.4 mV
    over ten samples, so both margins exceed 6 sigma of the 3 mV budget.

4.6 Trip margin on redrawn samples
    Adding the bit inverters of 2.5 changed the order of the mismatch
    draws, and in the clean-clone CI run of that change the clamp margin
    bench read a trip margin of 16.4 mV at ss_cold with VDDH 3.0 V on
    sample 9, under the 18 mV row, where the same bench had read at least
    34 mV before. The level shifter's lowest working VDDL spreads widely
    over the samples (trip margins of 16 to 67 mV at 3.0 V) and the
    release margin at 3.0 V was 117 mV, so the release stood too low at
    3.0 V. The detector was lengthened to 9.5 um, which raises release and
    trip alike: in the margin bench over the same samples, 8.7, 9.2, 9.5
    and 10.5 um gave worst release margins of 50, 40, 34 and 15 mV, worst
    trip margins of 16, 24, 28 and 42 mV and worst release delays of
    0.50, 0.57, 0.63 and 0.94 us. 9.5 um centres the two margins within
    the 0.8 us delay row.

5. Benches and measurement
==========================

5.1 Run time of the burst bench
    The first burst bench took 86 to 120 s of CPU. Its 1.5 us of idle
    power-up with the 100 MHz clock alone cost 28 s. VDDL ramps over 0.2 us
    and the time step is 0.5 ns with gear integration. VDDH and VMID then
    stood at their values at the operating point, which 5.11 changed.

5.2 Trapezoidal integration
    Trapezoidal integration read HD2 1.6 dB away from gear integration at
    0.2 and 0.5 ns steps, which agreed within 0.02 dB. Every channel bench
    uses gear.

5.3 A netlist .meas with d_cosim
    A .meas line in the netlist made ngspice set the co-simulation up a
    second time; Icarus refused ("already run") and the sequencer stood
    still. Measures now run in .control.

5.4 $ROOT inside included files
    The trim bench builds its own decks, in which ngspice reads includes
    itself, so $ROOT inside an included file was not replaced and the
    co-simulation image was not found. ngspice still exited with 0. The
    script now inlines the project's includes and fails a run whose log
    shows a co-simulation error.

5.5 Burst started before the clamp released
    With START 0.1 us after VDDL reached its value, the clamp still held the
    channel: its starved stages release 0.35 to 0.7 us after the ramp. The
    burst began inside a cycle and lost cycles, and the energy windows read
    a 3-level ratio of 0.74. START now comes at 1.15 us, the clock starts at
    0.5 us, and the burst bench prints the release time.

5.6 Timestep too small in the sequencer buffers
    At ff_hot, once at tt with VDDH 3.6 V and once in a mismatch sample,
    ngspice stopped with 'timestep too small' at the input of a kit buffer
    driven from a dac_bridge, first straight and then through 200 ohm. The
    bridge now drives through 1 kohm into 10 fF of wire, which stand for
    the sequencer's last stage and its route. The trim bench, whose
    searches make many runs, also makes a run that stops this way once more
    at a tenth of the relative tolerance and prints how often it did.

5.7 Timestep too small at a trim pin
    The held search at ff_hot stopped at codes 9 and 8 with 'timestep too
    small' at TRIM_UP1, a static pin that reached only a switch gate
    through the bench's 1 kohm. The trim pins now carry the estimated wire
    load of their route to the banks (10 fF each), and the run completes.
    The drawn channel's extraction has since replaced the estimated loads.

5.8 Timestep too small in the power-on bench
    The por bench at ss_cold stopped with 'timestep too small' at SWP_CMD
    as the clamp released, 89 us into a VDDL ramp, with 100 ns steps at the
    default relative tolerance. The bench now runs at a relative tolerance
    of 1e-4, which completes at every corner (35 s a run), where 20 ns
    steps at the default tolerance also completed but took 98 s.

5.9 Repeated timepoints
    ngspice printed two timepoints closer than its digits resolve as one
    time, and the waveform reader rejected the file. The reader keeps the
    first of equal times and still fails on time that goes back.

5.10 Measure lines taken for figures
    ngspice prints every meas result as name = value, which the runners
    read as figures. Block benches send meas output to /dev/null.

5.11 Operating point with the driver interlock
    With the interlocked drivers, the operating point with VDDH up and
    VDDL at 0 failed or came out as NaN in some decks, and only gmin
    stepping rescued it in others. A net name that the interlock reused
    (pd_on, already the inverted pull-down command) caused the NaN in the
    first case. Every channel bench now starts with all supplies at 0 and
    ramps VDDH and VMID in 20 ns, so the operating point is trivial. VMID
    settles through its 20 ohm and 10 nF to under 2 mV by the middle
    cycles of the burst.

5.12 Vectors lost between runs
    In the clamp's margin bench, vectors made after the first tran vanished
    with the next run, so the figures printed empty. Every result vector is
    now made before the first tran and written by index.

5.13 Run time of the level-shifter sweep
    The sweep for the lowest switching VDDL took 10 s a step with 10 ps
    steps over 60 ns. It now runs 22 ns at 50 ps steps, and the whole
    margin bench takes about 27 s.

5.14 Timestep too small in the power-on bench, drawn channel
    On the extracted channel the por bench at ss_cold stopped with
    'timestep too small' at OUT, 228 us into the run, as VDDL fell in
    the third segment (CI run of e596c6c). The same deck with a 200 ns
    ceiling on the time step completes at all four corners with the same
    figures (1.95 uA at ss_cold), so the bench now has that ceiling.

5.15 Run time of a channel run, drawn channel
    An 8-cycle burst of the extracted channel at tt took 116 s of CPU in
    CI (CI run of e596c6c): 97.5 s in loading devices, 7.2 s factoring and
    2.6 s solving, over 14,627 timepoints of which 12,295 were accepted,
    at 3.2 iterations each. The device load is the kit's PSP and HV models
    through OSDI, about 220 transistors. Two tries on a copy of that run,
    with the machine shared, and neither kept: bypass=1 gave the same
    12,295 timepoints and the same load time (78 s against 84 s for the
    unchanged deck, run beside it), so the OSDI devices are not bypassed;
    a time-step ceiling of 2 or 5 ns instead of the 0.5 ns that the print
    step sets gave 9,847 and 9,591 timepoints but 94 and 90 s, and moved
    HD2 by 0.12 and 0.26 dB. The budget stays missed (signoff/pending).

5.16 Timestep too small at turn-on edges, drawn channel
    With the bit inverters of 2.5 the trim pins drive only a 0.3 um and a
    0.6 um gate in each delay cell, where they drove the bank switches
    before. In the clean-clone CI run of the R15 change the trim search at
    ss_hot stopped at codes 8 and 9 with 'timestep too small' at TRIM_UP0,
    and its retry at the tighter tolerance on a time reversal in the
    sequencer's co-simulation; the burst at ff_hot with VDDH 3.0 V stopped
    with 'timestep too small' at VMID, 3.3 ns after a falling clock edge,
    at a turn-on. Each trim pin now carries 10 fF, the route from the
    patch's trim register that the channel's extraction does not hold
    (benches/include/trim_route.spice, in the burst, trim_step and por
    benches). That alone completed copies of both runs, but with the
    clamp of 4.6 the burst at ff_hot and at tt, both with VDDH 3.0 V,
    stopped again at turn-on edges. A 0.25 ns ceiling on the time step,
    half the print step that set it before, completes them. It costs
    about 12% more CPU at tt (121 s against 108 s with three runs
    sharing the machine) and moved HD2 at tt from -46.13 to -46.64 dBc
    and Dsw from -0.002 to 0.034 ns: the runs at the 0.5 ns ceiling were
    that far from converged in time step.

5.17 Mismatch record with no figures
    The first `make mismatch` record listed every sample's figures as
    missing: scripts/record_samples.py read only run.log, where the burst
    deck prints the release time, while HD2, HD3, Dsw, Dpn and the good
    cycles come from the bench's post script, in post.log. It now reads
    both logs.

5.18 Record runs beside CI
    A `make mismatch` started beside a clean-clone CI run, at low
    priority with the machine loaded about 2.5 times over, lost 8 of its
    20 samples to sign-off's 15-minute time-out of the burst bench. The
    record was made again once CI had finished. Two extracted block runs
    started together also stopped, because both asked sign-off to extract
    into the same folder; block runs with EXTRACTED=1 are made one at a
    time.

5.19 A record written into the picture
    The make trim started on commit 1d26661 had read its Makefile before
    the record script took the commit as its first argument, so the
    script's call shifted by one: the text record went into
    doc/trim_histogram.png and the picture's save failed. The record was
    written again from the same run folders with the arguments in order.
    Make reads its recipes when it starts, so a target must not be edited
    while it runs.

5.20 Operating point of a powered start
    To spare the trim search's runs the microsecond of power-up, the
    supplies were set to their values from the start, so that the
    operating point would find the released channel. The operating point
    failed: gmin and source stepping both failed, the transient fallback
    stopped on 'timestep too small', and VMID, OUT and the trim pins came
    out as NaN. Each search now runs the burst deck's power-up once, up to
    just before its clock starts, and leads every later operating point
    with .nodeset lines of the voltages that the power-up reached
    (benches/include/powered.spice, scripts/trim_bench.py; .ic lines
    since 5.23). Such operating points converge at once, and the bench
    fails a run whose log shows the transient fallback. At tt the burst at mid codes read -43.49 dBc from
    the powered start against -43.46 dBc after the full power-up (circuit
    of commit 7cbcb5a). In the CI run of 5796b0f the two were within
    0.07 dB at tt, ss_cold and ff_hot but 0.43 dB apart at ss_hot, where
    the burst bench's VMID is still 5 mV low at the first step and moves
    Dpn by 0.02 ns; the powered start has VMID settled.

5.21 Initial conditions from a saved state
    The first try at a powered start set every node with .ic from the
    power-up's last point and skipped the operating point with uic. The
    kit's OSDI devices keep internal nodes (names with #) that .ic cannot
    set, so they started at 0 V and a test device's gate node started
    0.46 V off its value. Not kept; 5.20 took its place.

5.22 Energy bench stopped at a sequencer buffer
    With the level-shifter keepers of 1.3 the energy bench at tt stopped
    with 'timestep too small' at the sequencer's SWP buffer input, 1.47 us
    into the run. The energy bench had no time-step ceiling. It now has the
    burst bench's 0.25 ns ceiling (5.16), which moved the ratio of the
    unchanged channel from 0.6461 to 0.6469.

5.23 Powered start with held levels
    With the level shifter of 1.5, the trim bench's stepped-code run at
    ss_cold failed its operating point although .nodeset lines led it to
    the power-up state: gmin stepping, source stepping and the transient
    fallback all failed. The shifter's held levels and a node held high
    for long are set by currents in weak inversion, which Newton does not
    find from a nearby guess. The power-up state is now written as .ic
    lines without uic, which hold every node at its value while the
    operating point is solved (the OSDI devices' internal nodes are solved
    with them, unlike 5.21) and let go when the transient starts. The same
    run then converged without a stepping message.

5.24 Timestep too small at the PU turn-off
    With the flag keeper of 6.8 and the level shifter of 1.5, about one
    run in four of the burst and overlap benches on the schematic, and one
    in ten on the extracted channel, stopped with 'timestep too small',
    trouble with node vmid, 2 to 3 ns after the PU path turns off, where
    pu_active falls through mid-rail and its keeper flips. A maximum
    integration order of 2 or trtol=1 stopped at the same point, and
    reltol=1e-4 in the burst deck broke the co-simulation ('time
    reversal' in the Icarus shim). A 1 Tohm shunt from every node to
    ground (rshunt, in benches/include/fixture.spice) let the three runs
    that had stopped run to the end; it draws 4 pA from a node at VDDH.

5.25 Runs in a project path with capitals
    ngspice lowers the case of a deck's lines, a set line with its
    backquoted command and the file name in a .model string included. In
    a checkout whose path has capitals, the burst bench's stress save
    list called a script that was not found and the bench stopped with
    'no HV device nets'. The trim bench, which writes $ROOT into its own
    decks, gave the co-simulation a path to no image: Icarus could not
    open it and ngspice waited on it without end. The burst bench now
    holds the script's path with setcs, which keeps its case. Each run
    folder of the trim bench holds a link to the project, and its decks
    name the image through that link. A stress test runs the deck's
    lines through a path with capitals, and the trim tests check that
    the decks name the image only through the link.

6. Gate drivers
===============

6.1 Ratioed interlock
    A first interlock pulled the drivers' first-stage node low through
    NMOS devices gated by the other devices' active flags, against the
    PMOS stack. The stack still raised the node far enough to bring a gate
    past its threshold, and the overlap bench read 1.06 ns of pull-up and
    pull-down overlap at the clamp's release with PU commanded, and 0.7 to
    1.1 ns with a command asserted 5 ns early. The flags now also head the
    PMOS stack, so the node is held low with no fight.

6.2 Energy of the interlock
    With a three-stage sense of each gate and a NOR of the flags with an
    inverter ahead of the stack, the energy ratio rose from 0.61 to 0.663,
    over the 0.65 row: slow inner sense nodes set a crowbar in the next
    stage, and the NOR's output toggled several times a cycle in every
    driver. A one-stage sense for the PMOS gates (an NMOS gate is its own
    flag) gave 0.645, and the flags driving the stack directly, with no
    inner node that toggles, 0.621 at tt on the schematic.

6.3 Energy ratio of the drawn channel
    The extracted channel read an energy ratio of 0.660 at tt, over the
    0.65 row, where the schematic without estimated wire loads read 0.612.
    The drawing added 2.4 pJ a cycle in 3-level mode and 1.4 pJ in 2-level
    mode, mostly as wiring on nets that VDDH charges every cycle: 17 to
    21 fF on each interlock flag, which crossed the channel on Metal3 at
    0.9 um pitch, and 5 to 7 fF on each level-shifter output and driver
    node. The flag tracks now run on Metal5 at 2.5 um pitch (68 fF on the
    four flags instead of 93 fF), and the drivers' last stages are a third
    smaller, which saved 0.3 pJ a cycle on the schematic.

6.4 Smaller driver input devices
    To lighten the level shifter's output node, the series PMOS of each
    driver's first stage were halved to 0.6 um and the drv_pgate NMOS to
    0.3 um, which took the block bench with the extraction's wiring from
    0.291 to 0.270 pJ a transition. On the extracted channel at tt
    (scripts/energy_split.py on the extraction of commit 2f6b90a, and make
    energy-split on commit 5796b0f, both with the 0.25 ns ceiling of 5.22)
    the shifters fell from
    0.562 to 0.584 pJ a cycle to 0.535 to 0.570 pJ, the PU and SWP drivers
    from 0.227 to 0.186 pJ and the SWN and PD drivers from 0.353 to
    0.335 pJ, while the PU and SWP gates rose by 0.025 pJ, because the
    slower first-stage node sets a longer crowbar in the last stage. The
    energy ratio went from 0.6469 to 0.6434. The switch skew at mid codes
    moved from +0.034 to -0.064 ns at tt, since the SWN and SWP
    drivers are different cells and changed unequally. Kept, but the
    0.63 margin stays missed (signoff/pending).

6.5 Flags kicked below VSS
    The PU and SWP flags (pu_active, sp_active) fell to -0.33 V and
    -0.24 V once a cycle at ff_hot and ss_cold with VDDH 3.6 V (burst
    bench, extracted, commit 62dcf4b), which put 3.92 to 3.94 V across the
    HV gates that read them. Their low level is held only by the on-sense
    inverter's weak NMOS, and the falling PD gate coupled 3.5 fF into
    pu_active and 2.0 fF into sp_active. The PD gate's Metal5 track ran
    between the two flags' tracks, and inside the SWN and SWP drivers the
    PD gate took the flag input beside the PU flag (0.9 fF in each). The
    tracks now run in the order SWN gate, PD gate, VSS shield, PU flag,
    VSS shield, SWP flag at 2 um pitch, the SWN and SWP drivers take VSS
    on the flag input between the PU flag and the PD gate, and the PU and
    PD drivers take their flags in a new order. That took the PD gate's
    coupling into pu_active to 0.5 fF, and the flags to -0.114 V and
    -0.098 V at ff_hot, kicked now by the PD driver's inner nodes (0.8 and
    0.4 fF) and the PD gate.

6.6 Wider on-sense inverter
    Both devices of the on-sense inverter at twice their width (PMOS
    1 um, NMOS 0.6 um by 3 um), which keeps its threshold, held the flags
    against the other nets, but kicked them further at their own gate's
    edges, to -0.10 V and up to 0.095 V over VDDH at ff_hot: the 3 um
    NMOS's channel charge reaches the flag when its gate switches. Taken
    back.

6.7 Keeper switched by a NOR of the flag and n1
    A keeper NMOS on the flag, gated by the NOR of the flag and the
    driver's n1, held the flag against every other net, but its gate fell
    with n1 at each turn-on and kicked the flag to -0.136 V at ff_hot, and
    the NOR's load on n1 delayed the PU and SWP turn-on, which moved the
    switch skew at mid codes by +0.27 ns and HD2 at mid codes at ss_cold
    with VDDH 3.6 V from -47.0 to -43.0 dBc. Replaced by 6.8.

6.8 Keeper fed from the gate
    The weak pull-down of each on-sense inverter is now a 0.6 um input
    device in series with a 2.4 um device whose gate is at VDDH, so little
    of the gate's edge reaches the flag, and a keeper NMOS (0.3 um by
    0.6 um, five times the pull-down) holds the flag low. Its gate is fed
    from the output device's gate through a PMOS that conducts only while
    the flag is low, and is reset by an NMOS while the flag is high, so
    the keeper lets go as the gate falls and takes the flag the rest of
    the way down once the weak pull-down has brought it past mid-rail. n1
    carries no new load. The flags then stayed between -0.064 V and
    0.085 V over VDDH at ff_hot and ss_cold with VDDH 3.6 V, and the
    switch skew and HD2 at mid codes came back to within 0.04 ns and
    0.5 dB of the channel before the keeper (burst bench, extracted).

6.9 Energy of the keeper
    The keeper of 6.8 at first had its reset NMOS gated by the flag, as
    now, with a 0.5 um by 0.5 um pass device, and the energy bench read
    0.6510 at tt (extracted, old level shifter) against 0.6434 before the
    flag work, about 0.0033 of it the shields. Three other settings were
    run. The pass device at 0.3 um by 1 um, to cut the crowbar between the
    pass and the reset while the flag falls, read 0.6519: the flag then
    falls more slowly, and the interlock stages of the three drivers that
    read it crowbar for longer. The reset gated by n1, which is off before
    the flag falls, read 0.6487, but pulled the keeper's gate down so fast
    at each turn-on that the flags fell to -0.107 V and -0.114 V at ff_hot
    and ss_cold; at 1.2 um long it read 0.6501 with -0.089 V and -0.096 V.
    The reset on the flag was kept for its 35 to 45 mV of margin to the
    0.1 V limit. The energy is taken back in the level shifters.

6.10 Keeper taken out
    With the shunt of 5.24 in place, the trim_step bench at tt still
    stopped with 'timestep too small' at 3.24 us, every time, where the
    PU flag's keeper flips. The same deck ran to the end with the two
    keeper NMOS taken out of its netlist, or with 5 fF added on each
    keeper's gate node. The keeper of 6.8 and the split pull-down were
    taken out again, so the on-sense inverter is that of 6.5, with its
    0.3 um by 3 um pull-down. The flags then fall to -0.114 V and
    -0.098 V at ff_hot with VDDH 3.6 V (6.5), past the plan's 0.1 V, and
    the energy of 6.9 is taken back. A keeper with a slower gate node,
    which held the flags, is left for a later step.

7. Channel model
================

7.1 Bank delays that do not add
    The first model gave each trimmed path a delay at code 0 and one
    weight for each bit, fitted by least squares to codes 0, 1, 2, 4, 8
    and 15 of one stepped-code run. On the extracted channel at tt the
    pull-up edge at code 15 came 0.47 ns earlier than its four bits'
    weights added up to, and bit 1 moved the edge by 0.23 to 0.34 ns
    depending on the bits beside it, so the worst fit residual was
    0.11 ns and the predicted pair (12, 11) lay far from the pair of the
    search (10, 8). The timing node's delay grows less than in proportion
    to its load. The model now holds a delay for each code, measured at
    codes 0, 2, 4, 6, 8, 10, 12 and 15 in one run and taken straight
    between them.

7.2 Code changed too close to the edge
    In the first stepped-code run both banks changed code 8 ns before the
    pull-down's turn-on edge. The pull-down delay at code 8 read 6.307,
    6.335 and 6.355 ns in three cycles, against three equal readings of
    the pull-up, whose code changed 55 ns ahead. Each bank now changes
    code at least 10 ns after its own command turned off and 60 ns before
    it turns on again (benches/include/stepped_codes.spice), and the codes
    are interleaved along the burst.

7.3 Parameter file order
    The first parameter file listed the delays in the order of the paths'
    list in anctri/model.py, not in the order anctri_model.sv reads them.
    The model checks each name as it reads it, so the sweep stopped with
    the name it expected. The writer now has its own order, and a test
    runs a written file through the model.

7.4 Mid levels left where the switch let go
    With steps that settled fully to their rails, the model read HD2 at
    mid codes 2.9 dB under the extracted channel at ss_cold (-47.3 against
    -44.4 dBc), although its delays and time constants matched the mid-code
    burst within 15 ps. Each switch half conducts for only about 7 ns of
    its 20 ns dwell at ss_cold, since its turn-on waits out the path
    delay, so the PMOS half left the output 18 mV above VMID and the NMOS
    half 7 mV below it, and the gates' turn-off kicks added a few mV more.
    These plateau errors sit at twice the burst frequency. The model now
    holds the output at each path's own level when its device turns off,
    both read from the stepped-code run, and the error fell to 1.0 dB
    (0.6 dB at tt).

7.5 Turn-on delay over one phase
    At ss_hot the SWN step's 50% point came 10.6 ns after its command, and
    the fit, which looked for the command within one phase ahead of the
    step, stopped. It now looks within half a period, which holds only the
    one command edge of that path.

7.6 Two steps out of order
    The model stopped when a step was scheduled ahead of one already
    waiting, which a sequencer with two commands asserted on one edge
    gives, because the two paths have different delays. A stopped run is
    no catch for a planted fault. Steps now go in time order, and those
    after a new one are laid again from it.

7.7 HD3 given away by the model's pair
    In the first production trim (make trim on commit 1d26661) the model
    picked its pair by HD2 alone. On seed 19 at tt its deepest pair lay at
    codes 3 and 1, far along the valley of equal code difference, and the
    search kept it: HD2 -58.5 dBc, but HD3 -31.7 dBc, 1.7 dB inside the
    -30 dBc row; seed 6 went to codes 5 and 2 with HD3 -36.3 dBc. The
    model's own HD3 at those pairs was -31.9 and -36.1 dBc. The model's
    pick now leaves out pairs whose model HD3 lies within 10 dB of the
    row. Run again on the model's sweeps of that production trim, this
    moves the start of seeds 19, 6 and 10 at tt to codes 10, 7 and 13, 8
    and 10, 8, and of seed 3 at ss_cold from 8, 8 to 8, 9, and leaves the
    other 26 samples and the eight corners of make sweep as they were.
    make trim on commit 6375768 then gave seed 19 HD3 -55.2 dBc at codes
    10, 7 and seed 6 -42.0 dBc at codes 13, 8, and the worst HD3 of the 30
    samples was -38.1 dBc.

8. Sequencer flow
=================

8.1 Routing time on the platform's tracks
    With the platform's own routing tracks, which miss the cells' grid,
    pin access took 47 s and detailed routing 67 s, with 38 DRC
    violations after the first iteration. Tracks on a 0.48 um by 0.42 um
    grid on Metal1 to Metal5 (flow/make_tracks.tcl) and a layer adjustment
    of 0.3 brought the two steps to 15 s and 29 s, and the whole flow from
    176 to 105 CPU-seconds, with no violation at the end in either case.

8.2 Files written outside build/
    The flow's Yosys wrote its command history under the home folder, and
    the final report writes a scratch file into the working folder. The
    bench now runs make inside build/flow with XDG_STATE_HOME there.

8.3 A summary read as figures
    The bench first echoed a per-corner summary on stderr, and a line
    such as 'die_um = 116.33 x 116.33' was read as a figure of 116.33. The
    summary now goes only to build/flow/summary.txt.

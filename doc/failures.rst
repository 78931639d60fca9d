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
    budget is still missed and stands in signoff/pending.

2. Trim delay cell
==================

2.1 Slow OUTB edge
    With an input inverter, the starved stage and one restoring inverter
    making OUTB, OUTB fell in 0.3 to 0.86 ns whatever its size, because a
    large inverter on a 0.25 V/ns ramp cannot sharpen it and its Miller
    charge stalls the node. Fixed with a small restoring inverter and
    keeper on the timing node followed by a separate OUTB driver; a Schmitt
    stage or a keeper on the large inverter did not help.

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

5. Benches and measurement
==========================

5.1 Run time of the burst bench
    The first burst bench took 86 to 120 s of CPU. Its 1.5 us of idle
    power-up with the 100 MHz clock alone cost 28 s. VDDH and VMID now stand
    at their values at the operating point and VDDL ramps over 0.2 us, and
    the time step is 0.5 ns with gear integration.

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

Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was worked through on a concrete case, and the plan was changed. No limit was eased. A second reading of the plan added R11 to R13. After the first landing, a review of the first-cut circuits with short block benches at the corners found L1 to L16, and a reading of the revised plan added P1 to P5. The last column names the bench or run that covers the finding. Every bench runs with ``signoff sim signoff/zamtofstamp.toml BENCH --corner CORNER`` and, for the whole set, ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - The feedback reaches the detector through the ``sel`` gate and the reference does not, so in lock fb leads ri at element 0 by one gate delay (75 to 260 ps).
     - ``rp`` passes copies of the reference flip-flop, the replica element, a tap buffer and the ``sel`` gate (a nand3 on both inputs), each with the load of its twin in the injection path (``inject``, ``pfd``).
     - loop (``phase_error_ps``), taps
   * - R2
     - major
     - A flip-flop edge injected into element 0 is faster than a line edge, so lap 0 differs by 20 to 50 ps.
     - ``ri`` and its copy pass a replica ``delay_element`` on the line's bias before the mux.
     - taps (all 16 laps)
   * - R3
     - critical
     - The detector pairs a reference edge with the wrong window after enable or when the line is slow, and clearing ``sel`` at ph4 adds a pulse to the ring.
     - ``rp`` and ``fbg`` are gated by ``sel``, the detector is held in reset while ``sel`` is low, a reference edge that finds the window closed sets ``late``, which gives a fixed up pulse from the window opening to the feedback edge and blocks dn, and ``sel`` clears only once ri and fb are both high.
     - loop (one start from power-up at the six pairs), testmode, ``make enable-phases`` (a second enable after a disable at four phases of the reference, tt only). The sign-off's loop bench ran a second enable in the same run until its two starts took 33 to 45 CPU-minutes a pair (clean-clone run of 2026-12-21 16:08) and pushed the sign-off past CI's two hours, so the second enable at ss and ff is not run.
   * - R4
     - critical
     - A MIM unit over MOS node capacitance moves +31 % and -25 % over the cap corners, so the fine step leaves its limits.
     - The fine unit load is a copy of a line node's gate load, on the line's kind of starving devices and bias.
     - fine at every corner and both temperature ends
   * - R5
     - critical
     - One sync element driving ten arbiter clocks is late by 0.5 to 1 ns, and a leftover sync and async offset misreads hits near a phase edge.
     - Each arbiter has its own async and sync element with the same dummy load, and the fine range is widened by one step at each end, carried into the phase by the logic.
     - fine (code sweep), convert, logic bench (fine codes -1 and 8)
   * - R6
     - critical
     - A resistor-biased pump spreads the loop gain 5 to 10 times over corners, and a full-speed preset leaves 1.4 V to slew at ff.
     - The pump current is mirrored from the line's bias with a poly floor, and the preset sets vctrl from a replica of the bias control leg.
     - loop (``lock_time_us``, ``cycle_gain``) at every corner and both temperature ends, line_speed
   * - R7
     - major
     - Capturing the lap counter on ph4, 781 ps after ph0 clocked it, fails setup at ss, and last_lap from a full decode is late for ph8.
     - Hits are flagged on both ph4 edges, the counters are captured only on falling ph4, and last_lap is registered from a decode of lap 14.
     - logic bench (hits swept across a lap); flow (``setup_slack_ns``), which still shows last_lap 1.27 ns late for ph8 at the slow corner (listed in ``signoff/pending``)
   * - R8
     - major
     - A pump dumping into a fixed node shares charge with vctrl on every pulse (30 to 80 ps of static phase error).
     - The dump node is held at vctrl by a unity-gain buffer with at least 60 degrees of phase margin.
     - pump, loop
   * - R9
     - major
     - A plain transmission gate barely conducts mid-rail at ss, and a pad at a rail pulls vctrl on entry.
     - T-switch of LVT gates, inner node held at vbuf while off, pad precharged from vbuf before vctrl is connected (``tm_pre`` then ``tm_con``).
     - testmode, leak
   * - R10
     - major
     - The rows need more CPU time than a 30-minute CI allows, and a convert run can pass the 30-minute run limit.
     - Circuit faults sit on short benches, benches other than loop and convert start near lock, convert and loop get their own ``minutes``, and the co-simulated decks integrate at xtrtol 3 instead of ngspice's 1 for decks with code models.
     - CI wall time in the README's results table
   * - R11
     - major
     - With ri waiting for fb, a 20 mV supply drop at an injection makes the next cycle start late instead of on the reference, and the error grows over two or three cycles.
     - ``ri`` rises on the first reference edge inside the window whatever fb does, and ``sel`` stays high until the late fb front has arrived.
     - supply_step, loop
   * - R12
     - major
     - A line slower than the window gets an up pulse, then a dn pulse from fb to the next reference edge, about 48 ns, so it settles near half speed.
     - While ``late`` is set, dn is blocked until the next injection; the ``hold`` flip-flop that carries the block is clocked four inverters after the window opens, once its reset has let go (with two it never set at ss -40 C).
     - loop; ``make slow-start`` (tt, from vctrl at 0.7 V)
   * - R13
     - major
     - If ri is high while enable is low, fb settles low, ``sel`` never clears and the line never starts.
     - The ri flip-flop and its copy are held in reset while enable is low or ``sel`` is low.
     - loop (power-up with enable low); ``make ri-high-start`` (tt: ri forced high at power-up, and the first disable while ri is high after an injection)
   * - L1
     - critical
     - The element is not starved at lock (the starving pfet in triode at ss), so its delay follows the supply: S = -0.90 at tt, -2.15 at ss.
     - LVT inputs and select switches, starving pairs of 36 and 18 um at about 0.15 V of overdrive. The starving devices are saturated at the output crossing at five of the six pairs (ss 125 C: pfet 51 mV into triode). S is 0.18 to 0.26 at tt but -0.92 and -0.81 at ss and +1.24 and +1.02 at ff, which the element's own stack sets (an ideal-current bias gives the same spread). Open after three recorded attempts, see ``doc/failures.rst``.
     - ring (``make ring``, six pairs), supply_step
   * - L2
     - critical
     - The ss line locks at 1.237 V with 9.9 % of speed left at the rail, and K_T spreads from 24 to 134 ns/V.
     - Unstarved lap at ss, -40 C 1.92 ns; every pair locks between 0.68 and 0.81 V, at least 150 mV inside the pump's range of 0.25 V to VDD - 0.30 V; 30 % fast is reachable at five pairs (not at ss 125 C). K_T still spreads by 5.5 (59 to 329 ns/V). Open after three recorded attempts.
     - ring (``make ring``), ``signoff sim signoff/zamtofstamp.toml line_speed --corner CORNER --at temp=-40,125``
   * - L3
     - major
     - Element 0 rests with ri low and rib high, which hangs a pfet stack node on y0 alone and moves the taps by up to 14 ps.
     - Element 0's b inputs rest high like those of elements 1 to 7 and take the injection's starting state only in lap 15, from a window from ph0 to ph4 between element 0's two edges of that lap, about 0.9 ns ahead of ``sel``. The detector takes its reference from ri's own tap buffer, the same cell that gives it fb through ph15.
     - window (``make window-table``), taps
   * - L4
     - minor
     - The dummy tap loads that balance the logic's clock inverters sit in the top level, so the loop and testmode benches run a differently loaded line.
     - Every tap output of ``recycling_line`` carries one unit inverter, and the line gives the inverted ph0 and ph4 to the logic's clock drivers, so every bench that holds the line has the same loads.
     - loop, taps, testmode
   * - L5
     - critical
     - The loop gain per cycle G = Icp K_T / C runs from 0.26 (ss) to 1.88 (ff), and the loop rings at tt and ff.
     - Degenerated control leg. The pump's current is 0.8/9 of the line's bias current plus a corner sense, a copy of the line current less what a short LVT device biased from a long regular diode draws, which flows at tt and ss and is cut off at ff. That makes up for K_T's spread of 5.2 (L2): G runs from 0.51 (ss 125 C) to 0.65 (ss -40 C) at the six pairs (``make gain-table`` of 2026-12-21 09:28). In the loop, the ss loop acquires in five cycles but rings at ss -40 C with a period of five to six cycles, which is open (``doc/failures.rst``).
     - gain (``make gain-table``), loop (cycle_gain)
   * - L6
     - critical
     - The ri flip-flop leaves reset through the ``sel`` chain, so the capture window is 250 ps at tt and negative at ss, and a reference edge can be neither injected nor flagged late.
     - The ri flip-flop is armed through a replica stage after ri has taken its starting state, from a latch set from ph0 to ph4 of lap 15 (or by the start window after enable) and cleared once ri, fb and ``sel`` are all high or enable falls. The arming path has one replica element where ri's has two, so it comes about when ri has its starting state; with two the arming came only 0.26 ns before the reference edge at tt -40 C and a 275 ps lag was flagged late at ss -40 C. A reference edge before the arming is flagged late; the late flag samples the same arming signal two gates before the flip-flop's clock. Arming a lap early from last_lap, as first built, let a reference edge flip the flip-flop while ri still rested high, so the cycle was lost unflagged (``doc/failures.rst``).
     - window (``make window-table``, line at lock and 1 ns slow and fast, six pairs), loop, supply_step
   * - L7
     - major
     - A line slower than the window skips every other cycle, so its up pulse comes once per 100 ns.
     - A reference edge before the arming sets ``late``, blocks dn until the next injection and gives an up pulse from that edge to fb's next edge, so the pulse follows the line's lag. The fixed pulse from ``sel`` to ph15 that was built first gave 0.8 ns whatever the lag, and a pulse gated by ph15 low alone stayed on while the line waited at element 0 with its taps low, a whole cycle of up at ss -40 C.
     - window (1 ns slow), ``make slow-start``
   * - L8
     - critical
     - Down current 1.21 to 1.32 times up at lock, buffer offset 36 to 83 mV, so the loop settles 30 to 45 ps off.
     - A replica leg (copies of the up and down sources and their closed switches) whose middle node an amplifier holds at vctrl sets the down source's gate, and the dump node has its own unity-gain buffer. Driving the down gate from the dump node's buffer, as first built, let the gate wind up during long dn pulses and emptied vctrl after enable. Each steering pair is driven make-before-break, so neither switch's source floats at a pulse edge and no channel charge is left on vctrl. The gain table gives up and down within 0.08 % at lock at the six pairs and buffer offsets of at most 2.4 mV.
     - gain (``make gain-table``), pump (offset printed), loop (phase_error_ps), testmode
   * - L9
     - major
     - The loop bench cannot show lock within 2 us, and a ringing loop reads as locked.
     - Each start has its own window that can show a lock up to 0.7 us after enable; lock is ten injections in the 20 ps band; the phase error is taken after lock; the cycle gain pairs injections 50 ns apart.
     - loop, ``tests/test_loop_metrics.py`` (a ringing loop that must not read as locked)
   * - L10
     - major
     - taps, testmode, supply_step and convert read the acquisition, and start voltages are chosen by VDD.
     - testmode, convert (at ss and ff) and supply_step start from a table of lock voltages chosen by process corner (``benches/lock_voltage.sp``); testmode pauses after each injection, enters test mode only after ten injections in the band and ends once its figures are read. taps still finds its lock voltage with a free-ring search in the deck, which predates the detector's start gate, so no sample shows a locked cycle; a deck that starts at the lock voltage and scores the first locked cycle was built and run but costs too much CPU for the sign-off yet (``doc/failures.rst``). Every bench reads only cycles or starts whose injections lie within 20 ps.
     - taps, testmode, supply_step, convert
   * - L11
     - major
     - Each hit lifts its channel's vbn by 37 mV, so the fine race sees a bias that depends on where the hit falls.
     - Not yet done. The channels' separate bias copies come with the conversion over corners.
     - fine (listed in ``signoff/pending``)
   * - L12
     - major
     - The fine unit load is pure gate capacitance, so the step falls to 18.4 ps at ss.
     - Not yet done beyond scaling the fine element's starving devices with the new line element.
     - fine (listed in ``signoff/pending``)
   * - L13
     - major
     - last_lap launches from the ph4 tree and misses ph8 by 2.33 ns at the slow corner; a stop 1.6 to 1.78 ns into a lap is flagged a lap early.
     - Not yet done. It comes with the logic's move to a Johnson lap counter.
     - flow (setup_slack, listed in ``signoff/pending``)
   * - L14
     - major
     - The logic draws 2.94 mW, 2.31 mW of it in its clock tree.
     - Not yet done. It comes with the logic's clock gating.
     - flow (power_mw), goal total_power_mw (listed in ``signoff/pending``)
   * - L15
     - major
     - A whole sign-off costs about 500 CPU-minutes.
     - Runs at one thread, one run a core (``-j`` equal to the cores); benches other than the loop's starts and the typical conversion start at their corner's lock voltage. The sign-off still needs more than 400 CPU-minutes (README).
     - CI wall time and CPU in the README
   * - L16
     - minor
     - The leak bench measures the mux alone, and the clock-tree load model's power is counted twice.
     - The leak bench holds every device on vctrl with the mux off (0.62 nA at tt, 125 C); the convert bench leaves the clock-tree model's current out of power_mw.
     - leak, convert (power_mw)
   * - P1
     - critical
     - Arming from last_lap itself drops the arm 0.7 ns after ph8 of lap 15, so a fast line waiting at element 0 is never armed.
     - The arm comes from the ri window (ph0 to ph4 of lap 15) through a replica stage and holds until that window clears, after ri, fb and ``sel`` are all high, so a fast line waiting at element 0 stays armed. The start window arms the first cycle after enable, and the detector's gate stays shut until that first injection.
     - window (line 1 ns fast, and the first cycle after enable)
   * - P2
     - major
     - With ri resting high, the clear of ``sel`` is true for half of every lap, and a starting state taken after ph8 races ``sel``.
     - ri takes its starting state from its own window (ph0 to ph4 of lap 15), between element 0's two edges of the lap, and ``sel`` comes from a second latch set from ph8 to ph11 only once armed; the clear is gated with ``sel`` and with rib low. The effect on element 0's lap-15 edges has not been measured since this change (``make window-table`` not rerun, listed in ``signoff/pending``).
     - taps (all 16 laps), window
   * - P3
     - major
     - Three bias copies per channel at the line copy's size add about 1.15 mW.
     - Not yet done. It comes with the channels' separate bias copies (L11).
     - convert (power_mw)
   * - P4
     - major
     - The revised benches need at least 347 CPU-minutes.
     - The sign-off runs one run a core; the measured CPU of each bench is in the README.
     - CI wall time and CPU in the README
   * - P5
     - major
     - A 330 ps reset pulse with 3 % pump mismatch settles at about 10 ps.
     - Not met. Up and down match within 0.08 % at lock (gain table), so the mismatch itself costs well under 1 ps. The reset is six stages long, because a two-stage reset gave runt pulses whose balance point moved with the switch threshold, and the reset pulse is 393 ps at tt -40 C (window run of 2026-12-21 08:43), against 100 ps at ss; it is listed in ``signoff/pending`` (``doc/failures.rst``).
     - pump, window (reset_pulse_ps), balance (``make balance-table``), loop (phase_error_ps)
   * - D1
     - major
     - Documents gave enable no least low time, ff -40 C a lock, and taps and typical conversion no failing figure.
     - Rows fail with figures from runs with channel loads; enable low 0.75 us (ss preset run).
     - README, ``signoff/pending``
   * - D2
     - major
     - Three rows read as unmeasured or met fail: taps and typical conversion with the loop settled, ss 125 C phase error with channels on the taps.
     - Written as failing; runs in ``doc/failures.rst``.
     - README, ``signoff/pending``

Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was worked through on a concrete case, and the plan was changed. No limit was eased. A second reading of the plan added R11 to R13. The last column names the bench or run that covers the finding. Every bench runs with ``signoff sim signoff/zamtofstamp.toml BENCH --corner CORNER`` and, for the whole set, ``make test``.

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
     - loop (second enable at another reference phase), testmode, ``make enable-phases`` (three more phases at tt)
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

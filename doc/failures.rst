Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs at the corner named.

Ring latched by its keepers
---------------------------
The first twisted ring of eight ``delay_element`` stages sat still at every vctrl. The cross-coupled keepers ran at full gate drive while the switching path was starved, so each stage held its state against its own input. The keepers now sit on their own starving pair at a quarter of the main current, so the drive always wins by four to one.

Line too slow at ss
-------------------
With regular-Vt starving devices and a 2:1 sized switch stack, the ring at ss (1.62 V, -40 C) could not get below a 3.3 ns lap even with the starving devices fully on. The series pfet stack left too little headroom. The starving devices are now LVT, the switches are wider (input 2/1 um, select 4/2 um), and the fastest ss lap is 2.37 ns.

Injection window never opened after enable
------------------------------------------
The window flip-flop has only a reset, so after enable rose ``sel`` took whatever state the flip-flop held and the first reference edge was missed. A start flip-flop, reset by enable low and clocked by the first completed injection, now keeps the window open until the line has been started by the reference.

Per-node dummies slowed the line by half
----------------------------------------
Matching the detector's gate loads on fb by a dummy gate on all sixteen line nodes added so much capacitance that the lap grew from 3.1 to 4.8 ns. The detector and the clear gate now take fb from its tap buffer (ph15), and the reference path passes an exact copy of that tap buffer, so the line nodes carry only the next element and one tap buffer.

Supply sensitivity of the wrong sign
------------------------------------
The bias's resistor leg was sized so that the current rises with vdd, but the line came out over-compensated: at tt the lap shrinks 2.4 % for a 2.2 % rise of vdd (S of about -1.1, target within 0.2). Halving the resistor leg changed S little, so most of the slope comes from the starving mirrors and the element itself. This stays open (see ``signoff/pending``).

Simulation step set by the print step
-------------------------------------
A 5 ps transient print step capped ngspice's internal step at 5 ps and made the loop benches about five times slower than needed. Benches use a 20 ps print step and KLU, which moved the lap period by 0.1 %.

Poly resistor sized from its sheet figure
-----------------------------------------
The preset's res_high_po_0p35 was sized from the model's sheet resistance and came out 2.3 times too low in simulation, so the preset sat near 1.5 V. Resistors are now sized from an operating-point run.

Preset flat over corners
------------------------
A threshold over a resistor gave the preset replica almost the same current at every corner, so ff came out 45 % fast and ss 15 % slow. A short LVT device biased from a long regular diode now draws part of the replica current, following the short-channel spread of the line. The ss line still lands about 9 % slow because it cannot reach 10 % fast at all.

Hold and mux switches
---------------------
A regular-Vt transmission gate barely conducted mid-rail at ss, -40 C, so the preset settled far too slowly. The nfet half of a gate leaked at zero gate-source voltage once its node sat at ground, and an LVT pfet of L = 0.35 leaked 1.4 nA at the top of vctrl at 125 C. The preset hold is now a lone LVT pfet, and the mux's vctrl switch uses a pfet of L = 1 and an nfet of L = 0.5 (0.05 nA).

Pump up and down mismatch
-------------------------
In a current-steering pump the dump node carries the up and down difference all the time, and the class-A buffer can only supply it through an input error. L = 0.5 mirrors gave 20 % mismatch and pinned vbuf at a rail. L = 1 mirrors bring it to about 7 % at ss, which still costs 26 mV of buffer offset.

Cosimulation input width
------------------------
ngspice's d_cosim sets input bits with a shift that is only correct up to bit 30, so a 42-bit input bus scrambled its upper bits. The wrapper takes two 21-bit input buses, and the build checks the port headers that Verilator writes.

Reset without a clock edge
--------------------------
With enable starting low and no clock edge before it rose, Verilator saw no reset and ``arm_start`` stayed low. The library is built with ``--x-initial-edge``.

Uneven taps from the unused mux inputs
--------------------------------------
Elements 1 to 7 first had their unused mux inputs tied b = vss and bb = vdd. With b low, the pfet of the unused branch connects its stack node to y, and with bb high the nfet connects its node to yb, so y carried more capacitance than yb. In a free ring ph0 to ph7 came about 177 ps apart and ph8 to ph15 about 213 ps apart. Both unused inputs are now tied high, and the half lap lands within 3 ps of half the period at tt. Element 0 still rests with ri low and rib high, which leaves about 20 ps of skew (listed in ``signoff/pending``).

Detector left set through enable low
------------------------------------
The first loop run at tt drove vctrl to ground. The detector's flip-flops powered up with dn set, and the detector was reset only by ``sel`` low, which enable low holds high, so the pump sank its full current against the preset until enable rose. The detector is now also held in reset while enable is low.

False lock of a slow line
-------------------------
A line slower than the window settled at about a third of its speed (a 8.2 ns lap). The late flag was cleared by the in-window reference edge, so dn ran from fb to the delayed reference copy and cancelled the fixed up pulse. dn is now blocked from a late reference edge until the next injection is done. A first version of the block flip-flop raced its own reset on the same edge and never set; it is now clocked by the window edge after two inverters, once its reset has let go.

Cycle slip on a supply drop
---------------------------
In the supply_step run at tt a -20 mV step during a 143 ns conversion slowed the line enough that the reference edge fell outside the injection window, so the stop lost a whole reference cycle (2050 LSB). The +20 mV step moved the result by 6 LSB (146 ps). The cause is the line's supply sensitivity (S of about -1.1, see above) on top of a settled static phase error of 38 to 86 ps. It stays open in ``signoff/pending``.

Interval list lost in the deck
------------------------------
The convert and supply_step decks echoed each code with its interval taken from an indexed vector, and ngspice printed the code alone, so the measurement script refused the file. The decks now write the interval list as a literal line to ``intervals.txt``, and the script pairs the codes with it in order. The leftover vector line itself, ``let intervals = ( ... )``, is refused by this ngspice ("RHS invalid"), and the sign-off counted the supply_step run as an error for it; both decks now echo the code alone.

Idle time stepped at the print step
-----------------------------------
The sign-off run did not finish within CI's two hours. Without a maximum step, ngspice caps its step at the print step (20 ps), so the 0.6 us that the loop bench spends presetting vctrl with the line stopped cost as much as 0.6 us of a running line (about 0.77 s of CPU per ns). Every long bench now gives a 100 ps maximum step, which leaves a running line at the same 45 to 60 points per ns (its own edges set the step there) and cuts idle time to about 0.19 s per ns. The whole converter costs about 3.5 s of CPU per simulated ns against 0.75 for the loop alone, in proportion to its device count (ngspice's matrix load time per iteration was 12 ms against 3.8 ms), so the channels' mostly idle devices cost nearly as much as switching ones. The convert bench therefore starts from vctrl at the preset's own settled voltage instead of 0 V. A first cut of 1.04 us was still stopped by its 80-minute limit at tt after 69 CPU-minutes, with eight other runs on the machine, so it now enables after 20 ns, starts converting at 300 ns and runs six intervals of 5 to 160 ns (281 ns together), each start 55 ns after the previous stop, 0.9 us in all. The logic needs about 15 laps (47 ns) after a stop before both channels are armed again, so the gap cannot shrink much further. Per-process speed also drops by about a third when every core is busy, which the bench time limits allow for. For the same reason the taps bench runs its first whole reference cycle only (110 ns instead of 210 ns) and the testmode bench reads the pad 1.0 to 1.5 us after test mode on instead of 2.5 to 3 us, which can only make both figures worse. The loop bench took about 45 minutes at tt and ff with every core busy, so its first start now has 250 ns to lock and its second 1.05 us, which holds the twenty cycles of the phase error only if the loop relocks within about 50 ns. The loop rows stay open until the loop locks faster or the runs get cheaper.

Preset slow at ss
-----------------
The loop at ss starts from a line that is slower than the window, and the fixed up pulse then pulls it in only slowly. The line_speed bench (free ring on the preset's voltage) gives the preset line 17 % fast at tt, 18 % at ff and 9 % slow at ss, with little change between -40 C and 125 C. Raising the preset current and the corner sense together (mirror ratio 9 to 25, sense width 2.2 to 7 um) moved ss only from -9 % to -6 %, while tt and ff moved by tens of percent, because vpre at ss stays below about 1.14 V whatever the current. That points at the headroom of the mirror output (a header and an LVT mirror device between vpre and the 1.62 V supply) rather than at the current, though the devices' operating points were not inspected. The line at ss needs about 1.2 V to lock. The preset is left as it was, and this stays open with the loop rows in ``signoff/pending``.

Static phase error from the pump and the copy path
--------------------------------------------------
Near lock at tt (a 500 ns loop run from 0.89 V) fb settled about 75 ps ahead of ri. Two causes showed in the detector's waveforms. The up pulse was 332 ps wide and dn 442 ps, so the up source gave about 1.33 times the down source's current at the lock voltage, and the copy of the reference path was slower than the feedback path by about 27 ps (ri_copy to rp_tap 189 ps, fb to ph15 159 ps, with ri and ri_copy within 4 ps). A down-source diode of 12.8 um instead of 17 um overshot (up now the wider pulse), so the diode is now 14 um, between the two. In the 07:15 sign-off run the loop then settled at tt 125 C with fb about 24 ps late, so about 14.7 um would centre it at tt. That trim waits for the next convert run, because the convert offset was taken with 14 um. A second replica element in the reference path and its copy, which gives the copy's tap buffer a line-like input edge, cut the path difference to about 8 ps, but the later ri left too little time between the window opening and the reference edge, and at tt every few cycles a reference edge found the ri flip-flop still in reset. That change was withdrawn, and the path difference stays open with the loop rows.

Pump buffer saturated at ss
---------------------------
After the down-source diode went from 17 to 14 um, the pump bench at ss found no unity-gain crossing: the buffer's loop gain was 1.008 at every frequency (pump ss run of 2026-12-20 12:10). At idle the dump node takes the up current and gives the down current, and the buffer makes up the difference. At ss with vctrl at 1.25 V the up source runs short of headroom, the down source had grown to 4.6 times the diode, and the difference exceeded the buffer's tail (16 um, 1.14 times the diode current), so its output stage sat at the rail. The tail is now 32 um; the phase margin is 94.8 deg at ss, 92.3 at tt and 95.2 at ff (pump runs at 12:12 on the working copy).

Co-simulated decks stepping at a tighter tolerance
--------------------------------------------------
The convert and loop runs stopped at their time limits even on a machine with free cores (convert at tt after 65 minutes, the three enable-phase runs and the slow start after 40, all on 2026-12-20 from 12:10). A 60 ns slice of the converter deck with the channels removed showed why: any XSPICE instance in a deck (a bridge, d_cosim, even one gain block on a quiet node) makes ngspice integrate with ``xtrtol`` (default 1) in place of ``trtol`` (default 7), and the deck then took 1985 time points instead of 849 and 10136 Newton iterations instead of 4390. Against a run at reltol = 1e-4, the ring period came out 0.05 % long at xtrtol = 1, 0.3 % at 3 and 0.9 % at 7, the same trtol that every analog-only deck here already uses. A ring period that is uniformly long only moves vctrl at lock, but 7 also left numerical noise on the phase error: in 450 ns loop runs at tt from near lock, the last four injections gave fb - ri of -12, -8, 3 and 2 ps at xtrtol = 1, -10, -14, 5 and -3 ps at 3, and -10, 22, -14 and 17 ps at 7, which would hide the 20 ps lock band. The sign-off configuration therefore sets ``xtrtol=3`` for every deck, about 1.6 times fewer time points than 1. A whole-converter run at 7 (tt, 2026-12-20 13:18, 33 minutes on a busy machine) was used only to look for errors larger than that noise. The same slices showed two other costs: the netlist set-up of the whole converter takes about five minutes before the transient starts (about 2900 kit devices, each a parameterised subcircuit), and the channels make each iteration about three times as costly as the loop alone.

Block flip-flop racing its reset at ss
--------------------------------------
With the pump buffer mended, the loop at ss -40 C still locked only slowly from the preset: the line ran slower than the window, so each reference edge before the window set ``late``, and yet dn pulsed 0.8 ns at every injection against 0.5 ns of up (loop runs of the working copy, 2026-12-20 13:40, 450 ns from vctrl = 1.098 V). The ``hold`` flip-flop, which carries the block of dn until the injection is done, never set: its clock came two inverters after ``sel`` and its reset let go through a nand2 and an inverter, so inside the flip-flop both arrived three gates after ``sel``, and at ss the reset won. The clock now passes two more inverters. In the same run with the change, hold set at every window, dn stayed blocked, and vctrl rose 12 mV per 100 ns instead of 3; at that rate the line at ss -40 C still needs about 1 us to reach the window.

Taps loaded unevenly by the logic's clocks
------------------------------------------
In a convert run at tt with the channels' results saved (2026-12-20 13:51, xtrtol 7), the six codes erred by -5 to +108 ps, and each hit's decoded place less its position in the lap varied by 3.7 LSB from hit to hit. The taps were not evenly spaced: ph4 came 0.22 tap (43 ps) late against an even spacing from ph0, and ph8 0.19 tap early. The logic's clock-tree loads hung on the tap buffers of ph0 (20 fF) and ph4 (44 fF), which also clock the channels' first level. The clocks now enter the logic through a unit inverter and a second stage that drives the tree, and the top level puts the same unit inverter on the other fourteen taps. In the clean-clone run of 2026-12-20 14:31 with this change (xtrtol 3), the codes at tt erred by -39.1 to +62.1 ps, so the worst error from their mean is 60.2 ps against 60. The remaining spread (ph8 early, and an injection lap up to 70 ps short in the run at xtrtol 7) is not yet understood, and the tap positions were not saved in the later run.

Line delay following the supply
--------------------------------
The first-cut element ran on its switch stack at tt and ss, so its delay followed the supply (S of -0.9 at tt and -2.15 at ss) and the ss line had only 9.9 % of speed left at the 1.62 V rail. The element now has LVT inputs and select switches and wide starving pairs (pfet 36 um, nfet 18 um, L = 0.5) at about 0.15 V of overdrive, and the bias has a degenerated control leg. In the ring bench (``make ring``, 2026-12-20 20:32) the unstarved lap at ss, -40 C is 1.92 ns and every pair locks between 0.68 and 0.81 V. S is still -0.92 and -0.81 at ss and +1.24 and +1.02 at ff. Driving the ring's bias diodes from an ideal current gave the element's own S at lock as -1.05 (ss -40 C) to +1.37 (ff -40 C), so the spread comes from the stack and not from the bias. At ss a self-loaded LVT stack only conducts once its input is near mid-rail, and at ff the charge held on the starving devices' drains pushes S above 1. A resistor supply leg raises the current at every corner alike and cannot give the opposite signs that ss and ff need, so it was left out. Doubling every width moved S at ss only to -0.85, and a buffered two-stage element (-1.08 at ss) and a cross-coupled pfet-load element (-1.29 at ss, -0.64 at ff) were worse.

Slope of the line over corners
------------------------------
K_T at lock still spreads by 5.5 over the six pairs (59 ns/V at ss 125 C to 329 ns/V at ff -40 C), against a factor of 2. The slope follows the lap's distance from the full-speed lap divided by the lock current, which runs from about 36 ps/uA at ss 125 C to 148 ps/uA at ff 125 C, so a control leg with a near-constant dI/dvctrl cannot flatten it. A stack strong enough to give ss 125 C its 30 %-fast point pushed the line to 0.818 mW at tt against 0.8 mW.

Ring latched in common mode
---------------------------
With the keepers at an eighth of the main current, the free ring at ff, -40 C, vctrl = 0.62 V settled with y equal to yb in every element, alternately low and high along the ring. In common mode the ring is eight inverters with no twist, so it can latch. The keepers are back at a quarter of the main current, and the same run oscillates. The state still exists, so a line that started in it would never raise ``sel``.

Preset current falling with temperature
---------------------------------------
The preset's replica of the new control leg holds the line 21.8 % fast at tt 125 C, 27.5 % at ss -40 C and 13.4 % at ff -40 C, but 48 % fast at tt -40 C, 7.4 % at ss 125 C, and near lock at ff 125 C (line_speed, 2026-12-20 20:42). The 10 to 30 % windows are only 30 to 60 mV of vctrl wide and stay put over temperature, while the preset's current falls with temperature and takes its output down about 80 mV from -40 C to 125 C. A preset that tracks would need a reference current that rises with temperature. The preset is left as it is, because a start 7 % fast or 48 % fast still lies inside the pump's range.

Loop gain set by the pump's floor
---------------------------------
With the new bias, the pump's resistor floor (res_high_po, l = 100) carried about 16 uA, most of the pump's reference, so the pump current followed the floor resistor and the supply and not the line. The gain table gave G = Icp K_T / C from 0.24 (ss 125 C) to 2.14 (ff -40 C), and above 1 the loop rings. The floor is now l = 600 (2 to 3 uA) and the mirror from vbn sets the rest. With the mirror at 1.35/9 of the vbn diode, G runs from 0.13 (ss 125 C) to 0.91 (ff -40 C) (``make gain-table``, 2026-12-20 22:02). The spread of 7 follows K_T's spread of 5.5, so no pump setting puts every pair between 0.4 and 0.8. We keep G under 1 everywhere and let the slow corner lock slowly.

Lock search stuck above the new line's lock voltage
---------------------------------------------------
The taps and testmode decks searched the free ring's lock voltage by secant steps from 1.1 V and 0.9 V. The redesigned line locks near 0.72 V at tt, and a step to 0.5 V stopped the ring, so at tt the search used all seven tries before its slope run and the taps deck ran no main run at all (``build/h3/taps_tt_base``). The search now starts from 0.8 V and 0.7 V, times one lap a try, and takes the lap's slope from the secant steps when one of the last two lies at least 5 mV away. It converges in four ring runs at tt and seven at ss.

Start voltage off by the curve of the lap
-----------------------------------------
The loop's own first cycle from the ring's lock voltage came out 1.2 to 1.6 ns late at tt, mostly because the loop pulls vctrl down before its first injection (see below). One linear correction with the ring's slope left 60 to 180 ps, since the lap's slope against vctrl changes by about 20 % between 0.70 and 0.74 V. Both decks now run a second first cycle from the corrected voltage and take a secant step on the loop's own two errors. In ``build/h3/taps_tt_c`` the errors were +1482 ps and +167 ps, and the main run's second injection then landed at +2.2 ps.

Co-simulated logic kept from the previous transient
---------------------------------------------------
The Verilated logic is not reset by ngspice's ``reset``, and an enable that starts low gives its asynchronous reset no falling edge. A main run that followed two first-cycle runs therefore started with the logic's state from the end of the last one: a 0.8 ns up pulse at the first injection and a first cycle 2.2 ns shorter than the first-cycle run had shown from almost the same vctrl (``build/h3/taps_tt_diag``, a working copy of the taps deck that also saved vctrl, vbuf, up and dn). Both decks now raise enable for 100 ps at 0.25 ns and drop it again before the start, which resets the logic at the start of every run.

Down pulse before the first injection
-------------------------------------
Started at its lock voltage, the loop at tt pulls vctrl down by about 70 mV before the reference is first injected, so the taps bench shows no locked cycle. In ``build/h3/taps_tt_diag2`` (the taps deck at f9b9dc1 with vctrl, vbuf, up, dn and last_lap also saved) the detector raises dn 1.1 ns after enable and holds it until the first injection at 7.1 ns, which takes vctrl from 0.729 V to 0.660 V. The line's bias follows over about 40 ns, so the lap grows from 2.0 ns to 4.1 ns within the first cycle and the third reference edge comes before the window and is not injected. The dump buffer also starts 120 mV above vctrl and swings between 0.54 V and 1.51 V over the first 100 ns. The run without the reset pulse of the logic (``build/h3/taps_tt_a``) showed the same growing lap, so the pulse is not the cause. The first-cycle runs contain the same drop, so the start-voltage search lands the second injection in band (+2.2 ps in ``build/h3/taps_tt_c``) and only the third shows the fault. The cause lies in the loop core's start after enable and is not yet found, so the taps and testmode rows stay open.

Testmode runs without a shown lock
----------------------------------
No testmode run has yet shown the lock that test mode must wait for. At tt (``build/h3/testmode_tt_c``) the loop's start differed from its first-cycle runs and the second injection lay at -2341 ps. The loop pulled in within five cycles, but then settled with fb about 60 to 80 ps after ri, outside the 20 ps band. Entering test mode with the pad at vdd moved the error by about 400 ps while the pad was precharged from vbuf, and the connection of vctrl moved it by about 210 ps. At ss (``build/h3/testmode_ss_c``) the third reference edge was not injected, and the loop then closed the error by only 8 to 15 % a cycle, from -5.5 ns to -10 ps in 1.05 us. At ff (``build/h3/testmode_ff_c``) the first-cycle run from the ring's lock voltage reached no second injection within 60 ns, so no main run was made. All three point at the loop core's start after enable and at its static phase error, and the test rows stay open.

Fine steps read from one hit
----------------------------
The fine bench used to give its steps as the differences between the arrival times of neighbouring async fine elements for a single hit. Read from the code transitions of a sweep, the steps come out wider, most of all at -40 C. In the fine run at tt 27 C of 2026-12-21 02:11 the element arrivals differed by 19.1 to 20.6 ps, while the transitions lay 20.5 to 26.9 ps apart, and at tt -40 C (02:18) the transitions reached 30.0 ps against the 29.30 ps limit. Within one tap the async elements get faster as the hit moves later (arbiter 5's by about 17 ps over the tap at tt 27 C) while the sync edge stays put, so each LSB of hit moves an arbiter's margin by only about 0.8 LSB. The sync and async fine elements share the channel's bias copy, and the sync elements' edge kicks vbn while the async edges are still on their way (L11). The fine element's starving nfet is now 17.1 um, 0.95 of the line's instead of 0.875, which brought the widest step at -40 C to 26.9 ps at tt and 27.5 ps at ss (runs of 02:33), and to 28.2 and 26.6 ps in the runs at commit 2dd8cd3 (03:20 and 03:25). It also lowers the narrowest steps, and the separate bias copies for the sync and async fine elements remain the fix.

Fine hits remembering the hit before
------------------------------------
In the fine run at ss 125 C of 2026-12-21 02:26 the first hit of the sweep read its arbiters' margins about 18 ps off the trend of the hits after it, which gave one step of 29.5 ps among steps of 17 to 19 ps. The first hit finds the channel's bias at rest, while every later hit, 6.3 ns after the one before, finds it still recovering. The sweep now leads in with one hit that is not scored, so every scored hit follows another by 6.3 ns. In use a channel's hits come far apart, so the bias at rest is the case that counts, and the steps with a rested bias have not been measured.

Fine lock search over its CPU budget
------------------------------------
A fine run took about 15 CPU-minutes. Its lock search ran the whole deck, channel included, for up to 16 transients of 50 ns, each from the initial condition, and a reset then rebuilt the netlist for the sweep at about 40 s of CPU. Two cheaper forms failed. A ``.if`` around the channel, to search on the line alone, makes ngspice evaluate every ``.param`` in file order, and the kit's model files use parameters that later files define, so the run stops with "Undefined parameter" and "Cannot compute substitute". A shorter transient reads a wrong lap, because after a start or a step of vctrl the lap settles with the line's bias by a factor of only about 0.55 a lap (a line alone at tt 27 C and 0.75 V ran its first laps 176, 112, 69 and 41 ps longer than the settled 2.800 ns). The bench now runs one transient with stops and no reset. At each stop it reads the last three laps, steps vctrl on the speed's slope, and waits two to eight laps by the size of the step. The slope is taken only from readings at least 5 mV apart. False position with a halving after two steps on one side took eight stops at ff 125 C (2026-12-21 03:02), where one halving threw the speed from -0.11 % to +0.9 %. A secant on the last two readings took seven stops at tt 125 C (03:09), because a reading taken while the lap still settles bends the slope of two close points (-0.34 % at 0.6979 V and -0.24 % at 0.6991 V gave 0.84 per volt against about 4). The sweep starts once a lap reads within 0.07 %, and the post script checks the lap over the sweep against 0.1 %. In the six fine runs at commit 2dd8cd3 (2026-12-21 03:14 to 03:31) the search took four or five stops and a run took 4.6 to 5.9 CPU-minutes. Going straight from a secant step into the sweep saved one stop, but at tt -40 C (2026-12-21 02:40) a step taken from 0.68 % left the sweep's lap 0.16 % slow, so the post script gave no steps. An ``.ic`` on a node that is a port of the line block (``xline.y7``) is ignored with a warning that voids the run, so the deck names it by its net (``fb``).

First level ahead of the sync select
------------------------------------
In the fine run at ss -40 C of 2026-12-21 02:40 one hit read phase 6 from the first level while the sync select still took phase 5's tap, so its fine count said the end of a tap and the code read 56 between 47 and 50. The spare steps absorb one step each way, and here the first-level boundary led the sync select's by more. The post script now groups the arbiter flips by the sync edge they were compared with, so the steps are still read, and it prints ``sweep_monotonic = 0`` for such a sweep. The sync elements' three unit loads were chosen on the first-cut element, and their offset against the first level has not been set again for the present fine element, so this stays open with the tap-boundary DNL.

Pump down source winding up during a pulse
------------------------------------------
The first loop runs of the redesigned core (tt 125 C, 2026-12-20 22:52) emptied vctrl from 0.79 V to 0.54 V within 70 ns of enable, then skipped reference cycles, and after the second enable took vctrl to the rail. The buffer held the dump node at vctrl by driving the down source's gate, so during a dn pulse, when the down source sinks from vctrl and not from the dump node, the up current alone charged the dump node and the buffer raised the down gate further. A long dn pulse from a fast line at enable therefore grew into a large down current into vctrl. The down gate is now set by a replica leg (a copy of the up and down sources and their closed switches) whose middle node an amplifier holds at vctrl, and the dump node has a unity-gain buffer of its own. Nothing in the replica leg switches, so its gate cannot wind up. The pump bench at tt (2026-12-21 01:46) gives up and down within 0.26 % from 0.25 V to 1.5 V.

Reference edge taken while ri still rested high
-----------------------------------------------
With ri resting high between injections, a loop run at tt from a line 4 % slow (2026-12-21 02:05, debug deck) lost two cycles in three. The ri flip-flop was armed by a latch set from last_lap a lap before the window, so a reference edge that came in that lap flipped the flip-flop while ri still rested high. No edge reached element 0, and because the flip-flop was armed the late flag stayed low. The flip-flops are now armed only after ri has taken its starting state.

Detector gate glitching at the window opening
---------------------------------------------
In the first run with the replica pump (tt 27 C, 2026-12-21 01:48) the loop settled with fb 1.3 to 1.9 ns ahead of ri. The reference copy rests high with ri, and it fell only after the window gate had opened, so the detector's up flip-flop was set at every opening and the loop balanced fb against sel. The gate now opens two gates after sel, and ri takes its starting state well before sel (next entry).

Window opened after the reference edge of a locked loop
-------------------------------------------------------
With ri, the arming and sel all launched from ph8 of lap 15, the ri flip-flops were armed 0.3 ns before fb at tt (debug run of 2026-12-21 02:25), while at lock the reference edge must come 0.45 ns before fb to put ri on fb. A loop that had pulled in from 3.8 ns fast then flagged every other reference edge late and never locked. ri now takes its starting state and arms the flip-flops from a window from ph0 to ph4 of lap 15, between element 0's two edges of the lap, and sel keeps its window from ph8 to ph11, set only once armed. The flip-flops are armed about 1.3 ns before fb at tt.

Late pulse too short to pull a slow line in
-------------------------------------------
A reference edge before the window gave a fixed up pulse from sel to ph15, about 0.8 ns at tt whatever the lag, so a line 5 ns slow gained about 2 mV of vctrl every other cycle (debug run of 2026-12-21 02:15). The up pulse now starts at the late reference edge and ends at ph15, so it follows the lag.

Pump bench reading a loop gain from another operating point
-----------------------------------------------------------
At ff the pump bench gave no phase margin (2026-12-21 02:55): after its DC sweep the operating point for the AC analyses was found by source stepping and landed on another solution, where the replica loop's phase ran to -540 degrees. The AC analyses now run first, from the operating point that the nodesets start, with nodesets on both amplifiers' outputs. In the clean-clone run of 2026-12-21 04:38 the pad-precharge loop at ss then crossed unity at 5 MHz with an unwrapped phase of -373 degrees, a turn off after a sharp dip in the gain below the crossing, so no margin was printed. Each margin now takes the phase at the crossing into -180 to 180 degrees (167 degrees for that loop, pump run at ss of 05:05).

Corner-dependent start and ``.if``
----------------------------------
The convert bench must start at tt from the preset and at ss and ff from the corner's lock voltage. A ``.if`` block around ``.ic`` made ngspice 45 stop with a fatal error once the kit's models were included, after a list of undefined resistor and capacitor parameters of the kit (first attempt of ``build/h4/convert_ss1``). The same ``.ic`` without ``.if`` runs. The deck now holds vctrl through a bench switch that is closed while enable is low and opens just after enable rises. At tt the start voltage is zero, which leaves the switch open and the preset in charge. The start voltages are chosen by process corner from the kit's oxide thickness (``benches/lock_voltage.sp``), since VDD or temperature would mistake a sweep for a corner.

Start with enable at once
-------------------------
With enable raised 0.2 ns into the run, the convert run at ss (``build/h4/convert_ss1``) lost its first cycles. The operating point, reached by gmin stepping, left the line's feedback and the ri flip-flop near mid-rail, so the line ran from 1.45 ns, before the first injection at 6.2 ns. The detector then pumped down for about 5 ns and vctrl fell by 15 mV, from 0.8086 to 0.7938 V. The line came about a lap slow, and the reference edge at 105 ns found the window closed, so that cycle was not injected and the loop spent the rest of the run acquiring. In the same run the logic's ``ready`` rose 0.2 ps into the run, before any start, which put a false result ahead of the six. Enable now stays low for 10 ns with vctrl held, and results are counted only from the first start.

Line bias settling once the line runs
-------------------------------------
A start at the lock voltage did not spare the convert bench its acquisition. At ff (``build/h4/convert_ff1``, vctrl held at 0.6778 V until enable, where the loop later settled at 0.6754 V) the first lap after the first injection took 2.43 ns, and the laps slowed to 3.02 ns by the end of that cycle, so the first cycle came 5.1 ns fast. While enable is low the line stands still and its bias rests at its idle level, and once the line runs the bias takes most of a cycle to settle. The detector then pumped down for 5 ns, vctrl fell by 8 mV, and the loop rang (+0.6, +1.4, +1.6, +1.2, +0.3, -0.5 and -0.3 ns at successive injections). It first came within 20 ps at 666 ns and left the band again at the next injection (36 ps), so none of the six starts was in lock and no error_ps was printed. At ss (``build/h4/convert_ss1``) the error fell by only 13 to 16 % a cycle near lock, so any start error costs many cycles there. The fix belongs to the line's bias and to the loop's damping, and the bench does not work round it.

Preset and static phase error at tt
-----------------------------------
In the convert run at tt (``build/h4/convert_tt2``, 2026-12-21 03:19) the preset held vctrl at 1.125 V, where the line runs about 43 % fast, so the first error was -21.7 ns and the loop took fourteen cycles to come within 20 ps (at 766 ns). From then on fb came 7 to 42 ps after ri, about 24 ps on average over nine injections, so the loop did not stay in the 20 ps band and only one of the six starts was scored. The six codes (205, 324, 561, 1118, 2709 and 6555) erred by -5.1 to +37.7 ps, with a mean of 13.02 ps, which the bench now subtracts, and a worst of 24.7 ps from that mean. The fixes belong to the preset (10 to 30 % fast) and to the loop's static phase error. The bench keeps its 20 ps rule.

Static phase error in the supply_step run
-----------------------------------------
In the supply_step run at tt (``build/h4/supply_tt1``, 2026-12-21 03:55, vctrl held at 0.7146 V until enable) the first cycle came 2.1 ns fast, as at ff, and the loop was within 20 ps at 266 ns. It then drifted to fb 30 to 56 ps after ri before the first step, so none of the three starts was scored and no shift_ps was printed. The codes were 3966 (twin), 3965 (+20 mV step) and 3966 (-20 mV step). The fix belongs to the loop's static phase error, as in the convert run at tt.

Settled phase error from the steering switches
----------------------------------------------
With the detector's two inputs through equal stages, the loop still settled with fb 50 to 65 ps after ri at tt 27 C (debug run of 2026-12-21 03:58). The detector's flip-flops saw fb 34 to 48 ps after the reference, and at mid-swing the up pulse at the vctrl switch was 127 to 154 ps wide against 93 to 97 ps for dn. The pfet steering switches have their sources near vctrl, so they conduct only while their gate is below about 0.3 V, the bottom sixth of its swing, while the nfet switches conduct above about 1.15 V, so up needs the wider pulse. Two more inverters on the detector's fb input overshot to about -26 ps at tt 27 C and -36 ps at tt 125 C. Three unit loads on fbi gave -9 to +6 ps at tt 27 C over the last six injections (loop run at tt 27 C from 0.76 V, 2026-12-21 04:26); the run at tt 125 C was still settling after 900 ns. The start-up dn pulse of the entry "Down pulse before the first injection" is now kept out by holding the detector's gate shut until the first injection after enable, and the effect of that on the taps bench has not been run.

Gain bench on a transient operating point
-----------------------------------------
With the free line still running, the gain bench's operating point for the pump failed at tt 27 C and ngspice fell back on a transient solution in which the replica loop had not settled, so it printed up 44.2 uA against down 51.5 uA (15 % apart). The bench now stops the free line before it takes the pump's operating points, and every operating point converges directly (``make gain-table`` of 2026-12-21 09:28).

Pump current that tracks the process corner
-------------------------------------------
With Icp mirrored from the line's bias alone, G ran from 0.13 (ss 125 C) to 0.91 (ff -40 C), because the element's unstarved delay takes most of the lap at ss and K_T falls there. Relative to that Icp, G near 0.6 needs about 4 times the current at ss, 1.5 times at tt and 0.7 times at ff. Four circuits were tried on the gain bench at the six pairs:

1. A short regular nfet gated by vctrl less a short LVT nfet gated by vbn. A fit on DC currents gave G 0.53 to 0.61, but both currents depended on drain voltage and supply, so it was dropped before it was built.
2. A copy of the line current less a sense current, the difference into an nfet diode. The short sense device's drain sat near 0.6 V, which cut its current and its corner spread. G 0.81, 0.72, 0.48, 0.33, 0.84, 0.92 (tt -40, tt 125, ss -40, ss 125, ff -40, ff 125 C).
3. The same with a rectifier of LVT pfets. At ff 125 C the pfets leaked below threshold and the line copy grew with its drain voltage, so the cut-off was soft. G 0.78, 0.62, 0.63, 0.37, 0.61, 0.82.
4. Regular-threshold pfets in the rectifier and a cascode on the line copy, now in ``pump_core``. G 0.61, 0.61, 0.65, 0.51, 0.58, 0.56 (``make gain-table`` of 2026-12-21 09:28).

The sense adds about 90 uW at tt, and its difference is only about 16 % of the line copy there, so mismatch in the sense devices moves G at tt. No mismatch run has been made.

Runt pump pulses and the switch order at the pulse edges
--------------------------------------------------------
At a held lock voltage with equal ideal edges on ri and fb (scratch decks of 2026-12-21 08:10 to 08:25), the pump balanced with fb 39 to 59 ps late once the three trim loads on the detector's fb input were removed. Two causes were found. With a two-stage reset, the up switch's gate reached only 0.09 to 0.28 V at balance, so the balance point moved with the pfet switch's threshold. And the vctrl switch turned off before the dump switch turned on, so its source floated and its channel charge went to vctrl, about 1 fC of net down charge a cycle, which alone held fb 35 to 51 ps late. The reset is now six stages long, which gives full-swing pulses, and each pair is driven make-before-break from equal two-stage copies of its pulse. Four- and six-stage copy chains swallowed the 100 ps pulse, and a six-stage union left a gap mid-pulse that glitched both switches. The balance bench (the deck of ``make balance-table``) then gives balance with fb 24.9 ps (tt -40 C) and 24.2 ps (ff 125 C) ahead of ri (runs of 2026-12-21 10:02), the same at both corners but not zero. ri's tap switches about 30 ps after fb's at tt -40 C, because ri crawls against its keeper after mid-rail, and the two nearly cancel in the loop. The longer reset gives a reset pulse of 393 ps at tt -40 C (window run of 2026-12-21 08:43), against the 100 ps at ss that the plan allows; with up and down matched within 0.08 % at lock the residual costs well under 1 ps, but the row stays open.

Line bias kicked when the line starts
-------------------------------------
On the line alone at a held 0.675 V at ff 125 C (scratch deck of 2026-12-21), vbn steps by +18.7 mV and vbp by -15 mV within 1 ns of the line starting, then settle over about 20 ns, so the first 14 laps come out 852 ps short. The error is the kick's charge divided by the bias's transconductance, so more decoupling only spreads it over more laps. Two MIM capacitors from the start window's complementary signals onto vbn and vbp (2.1 by 2.1 um and 3.2 by 3.2 um) cancelled it to 46 ps in that deck, and a larger pair overshot by +781 ps and lost the next injection. They are not built in, because they load stq and have not been run at the other corners or in the loop. The loop bench's cycle gain at ff 125 C is read from those first cycles and stays above 1.

Ringing at ss -40 C
-------------------
With the corner-tracking pump, the ss loop acquires from -8.4 ns in five cycles and then rings by 50 to 180 ps with a period of five to six cycles (loop run at ss -40 C of 2026-12-21 08:51), while at ss 125 C it sits at -18 to -20 ps. A variant at G 0.42 rang with the same period, decaying from 75 to 25 ps. Near lock the vctrl steps against the errors give 1.5 to 2.5 times the gain table's G, and a period of about six cycles is what a loop with G near 1 and one cycle of delay gives. A vbn shift of 5 mV moves Icp by only 2 to 3 %, so the bias feed of the pump is not the cause. The cause has not been found.

Loop runs from vctrl held at the ring's lock voltage until enable (the held start of ``make loop-held``, runs of 2026-12-22 14:22, 14 reference cycles at each pair) show where the delay comes from. The first lap after an injection is longer than the other fifteen, and longer the later fb came at that injection. ``scripts/loop_memory.py`` fits the first lap as LAP + excess + memory times the error, and gives a memory of 0.75 at ss -40 C, 0.47 at ss 125 C, 0.16 and 0.22 at tt -40 C and 125 C, and 0.06 at both ff pairs, with an excess of 165, 101, 54, 57, 11 and 34 ps in the same order. With a memory m the error follows e(k+1) = (1 + m - G) e(k) - m e(k-1). Its poles have a magnitude of sqrt(m) whatever G is, 0.87 a cycle at ss -40 C, and with G near 0.65 they turn by about 50 degrees a cycle, a period of seven cycles, as the runs show. A lower G therefore cannot damp the ringing, and the memory itself must go. The cause is sel. It is set from element 0's mid-lap edge, so it follows the line, and its path (a nor2, a replica element and two inverters) took so long that at ss -40 C it rose only 6 to 180 ps before ri, later the later fb was (a scratch copy of the loop bench saving the detector's and the injection's nodes, 2026-12-22 14:40). Element 0's switches were still turning on as ri arrived. The replica element and its nor2 are now gone from sel's path, so sel rises 320 to 540 ps before ri there (the same saved nodes, 2026-12-22 14:54). The set waits for element 0's mid-lap edge, after which both of element 0's inputs are low, so sel and selb, now one gate apart, can change in either order. With this change and the tie of the next entry, the held-start runs at the six pairs (2026-12-22 15:06) gave a memory of 0.14 at ss -40 C, 0.11 at ss 125 C, 0.12 and 0.18 at tt and 0.03 and 0.07 at ff, with a first lap 47, 63, 43, 60, 23 and 48 ps long, and the ss -40 C loop stayed within 27 ps from its fifth cycle.

Detector balance in the loop
----------------------------
The held-start runs above also give the error at which the pump's vctrl step is zero, the balance that the loop settles on: -34 (ff -40 C), -24 (ff 125 C), +43 (ss -40 C), +30 (ss 125 C), +9 (tt -40 C) and +4 ps (tt 125 C). The balance bench, with ideal 120 ps edges on ri and fb at the same lock voltages (runs of 2026-12-22 14:21), gives -38.6, -32.9, -10.4, -15.2, -21.0 and -20.2 ps, and a copy of it with 50 ns windows, the loop's period, gave the same at ff, ss and tt -40 C. In the loop the detector therefore takes ri 4 to 8 ps later at ff, 24 to 30 ps later at tt and 45 to 52 ps later at ss than with ideal edges, and that is the larger part of the 77 ps spread between corners. Scratch copies of the balance bench at ff and ss -40 C tried three changes to the detector's own balance. The pump's pfet dummy at 6.5 and 8 um in place of 5 um moved it by less than 0.5 ps, and a reset two stages longer by 1.1 ps, so neither the dummies' channel charge nor the overlap of up and down sets it. The up switch's driver moved it by +9.7 (ff) and +5.8 ps (ss) with a pfet twice as wide, and by +14.8 and +14.3 ps with an nfet half as wide. That shifts every corner alike and leaves the spread, so none of the three closes it alone.

The later ri is its edge, not the detector. A scratch copy of the loop bench at ss -40 C with the held start, saving the detector's inputs (run of 2026-12-22 14:40, four injections), gives rp_tap 305 to 310 ps after ri's mid-rail crossing and ph15 243 to 254 ps after fb's, while from the taps to the flip-flops' clocks both paths take 421 to 431 ps. ri climbs from 50 to 70 % of the supply in 124 to 129 ps where fb takes 66 to 77 ps, and rib falls 58 ps before ri rises. yb7 leads fb by about as much in the line (54 to 68 ps), so that skew is not the difference. The cause was the tie of the replica elements' unused inputs. The line's elements tie both b and bb high, and the replica elements tied b low, which turns on the unused branch's input pfet and hangs its switch node on the output. The ring bench had already shown that tie 3 % slow. With both tied high, ri climbs from 50 to 70 % in 93 to 96 ps and rp_tap follows ri by 273 to 276 ps, against 248 to 255 ps for ph15 after fb (same saved nodes, 2026-12-22 15:01). The 20 to 25 ps left is not explained yet.

With both changes the held-start runs (2026-12-22 15:06) put the loop's balance at -43 (ff -40 C), -34 (ff 125 C), +9 (ss -40 C), -3 (ss 125 C), -9 (tt -40 C) and -15 ps (tt 125 C). The ff pairs now set the spread, and there the detector's own balance is what lies outside the band. Its offset times the pump current is about 1 fC at every pair but ss 125 C, so it behaves as a fixed charge a cycle, which weighs most at ff, where the pump current is least. A pump with twice the line-tracking current (pump_core's ratio at 1.6) took the balance bench at ff -40 C from -38.6 to -27.2 ps (runs of 2026-12-22 15:15), and the held-start loop runs at four pairs (15:17) to -27 (ff -40 C), -29 (ff 125 C), +13 (ss -40 C) and -11 ps (tt 125 C). Adding the up driver's wider pfet gave -25, -19, +17 and -6 ps. Neither closes the spread, and both raise G at ff to about 0.95, so the ratio stays at 0.8. On the balance bench at ff -40 C, halving the pump's pfet switches and their dummy gave -32.2 ps and halving the nfet switches and theirs -27.0 ps (runs of 2026-12-22 15:34), so the switches carry part of the charge. At ss the narrower nfets moved it the other way, to -18.6 (ss -40 C) and -27.8 ps (ss 125 C), while tt moved by +2 to +5 and ff 125 C to -23.2 ps (runs of 2026-12-22 15:45), so they narrow the spread, and the narrower pfets shifted every corner up alike. The 2 um nfet switches, with a 1 um dummy and the replica leg's switch copy at 2 um as well, are now built in, together with the up driver's wider pfet, which moves every pair later by 6 to 10 ps. Held-start runs of the present tree (2026-12-22 15:48 and 15:58) settle at -0.4 (tt -40 C), +0.3 (tt 125 C), +10.6 (ss -40 C), -2.1 (ss 125 C), +20.3 (ff -40 C) and -47.2 ps (ff 125 C), the mean of each run's last six injections. The same changes with the up driver's nfet at half width in place of the wider pfet settled ss -40 C at about +25 ps. ff 125 C stays 30 to 47 ps early, and the cause of the difference between the ff pairs, which the balance bench does not show (-38.6 and -32.9 ps, and -33.0 ps at ff 125 C with 50 ns windows, run of 15:58), has not been found.

Tap edges drifting through the reference cycle
----------------------------------------------
A taps deck that starts at the corner's lock voltage and scores the first cycle whose two injections lie within 20 ps (run of 2026-12-21 08:04 at tt, no mismatch, injections at +2.2 and -12.4 ps) gave 79.8 ps against the 40 ps row. The tap edges drift steadily through the cycle, from +17 ps in lap 1 to -53 to -80 ps in lap 15, so each lap is about 5 ps shorter than the one before. A disturbance of the line's bias by the pump pulse at injection, recovering over the cycle, would do this, but vbn and vbp were not saved in that run. Four mismatch samples of the same deck that locked gave 82.6 to 157.5 ps, and in others the line started 1 to 1.4 ns late and the reference edge was not injected (as in L6). That deck stands outside the sign-off for now because of its cost.

Taps start-voltage search counting a rise at the operating point
----------------------------------------------------------------
In the sign-off's taps deck the loop's first cycle, which steers the main run's start voltage, read 30 to 41 ns late in every sample (clean-clone runs of 2026-12-21 10:29 and 16:08), so the secant took the start voltage to 1.4 to 1.7 V and no cycle came near lock. ri crosses mid-rail at 30 fs, as the operating point leaves it there, and that crossing was counted as the first injection. Counted from 0.5 ns, the first cycle at the ring's lock voltage (0.7157 V) read -5.6 ns and the secant's second step -1.56 ns, and the main run from 0.680 V injected at +376 ps and measured one injection only (taps run at tt without mismatch, 2026-12-21 16:52), so the row still has no figure. The loop's line runs about 11 % faster than the search ring at the same control voltage in its first cycle after enable, which the start kick on the line's bias (above) would explain and which has not been checked.

The testmode deck counts the same false rise
--------------------------------------------
The testmode deck reads each injection during the run and counts ri's rises from time zero. At tt and ss the operating point leaves ri just below mid-rail, so its first crossing, at a few femtoseconds, is counted as the first injection and every later error is read against the wrong fb edge. In the clean-clone runs of 2026-12-21 10:29 and 16:59 the first stage therefore read no injection at tt and ss and never entered test mode, while at ff it read -1.8 ns, +0.72 ns and so on. Both decks now count from enable. At tt the testmode deck then read every injection (run of 2026-12-22 15:27), but the loop showed no ten in a row within 20 ps in the first stage's 1 us, so test mode was still not entered. After the pump's nfet switches were narrowed, the run at tt of 16:10 showed its lock and entered test mode.

Loop inside the whole converter
-------------------------------
In whole-converter runs at tt (convert run of 2026-12-21 08:08 and supply_step run of 08:11, both before the pump and detector changes) the loop settled with fb 20 to 70 ps ahead of ri and wandered between -52 and +18 ps during conversions, while the loop core alone stayed within about 20 ps. The hit channels' load on vctrl or on the taps was suspected; at ss 125 C the taps' load moves the loop's settled error by about 35 ps (Rows read from circuits without the channels' loads, below), and at tt it has not been checked on its own.

Test mode at ss
---------------
In the testmode run at ss of 2026-12-21 09:57 (before the pump change), connecting vctrl to the precharged pad moved the loop's error to -1.27 ns, and it was still -264 ps at 2.77 us, so the loop did not relock within the 2 us of test_relock. At tt the precharge moved the error by -432 ps and the connection by -241 ps, and the loop relocked in 1.23 us. The precharge comes from vbuf, the pump's dump node, and a separate precharge buffer is the fix.

Line bias disturbed at every injection
--------------------------------------
The laps of a locked line are not equal. In the loop run at tt 125 C of 2026-12-21 09:17 the first lap after an injection took 3128 ps and the laps then shortened steadily to 3118 ps by lap 14, and lap 15 took about 20 ps less again, with vctrl constant to 15 uV through the cycle. In the loop run at ss -40 C of 08:51 the laps drifted by 8 to 10 ps across each cycle in the same way. A window run at tt 27 C (vctrl held at 0.7146 V, vbn and vbp added to the saved nodes, 2026-12-21 10:31) shows why. At each injection vbn steps by +2.5 mV and then -2.5 mV and vbp by -3 mV and +2.4 mV, and about 0.5 mV is left, which decays over 15 to 20 ns. Half a millivolt on the starving gates moves the element current by about 0.7 %, about 20 ps a lap. This one mechanism accounts for three faults. The taps drift through the cycle (79.8 ps tap error on the nominal line in the taps run of 08:04). The wait at element 0, and so the kick, depends on the phase error, which adds a gain path with a delay and makes the ss -40 C loop ring. And the first start at ff 125 C comes out 852 ps short. The kick comes from the injection path's elements in ``inject``, which starve from the same vbn and vbp, and from element 0's select switches. The fixes to try are decoupling on vbn and vbp large enough that the time constant is many cycles, so each kick is small and the loop takes up the rest as a static shift, and a bias copy of its own for the injection path. Neither has been built. A first try on the same window run, with vbn's and vbp's decoupling raised from 10 by 10 um to 40 by 40 um of MIM (about 3.2 pF each, 2026-12-21 10:38), cut the drift after an injection from about 20 ps (3183.8 ps falling to 3164 ps over eight laps) to about 5 ps (3168.8 to 3164 ps). It has not been run at the other corners or in the loop.

Larger decoupling on the line's bias
------------------------------------
Raising vbn's and vbp's decoupling from 10 by 10 um to 40 by 40 um (about 3.2 pF each) cut the drift after an injection in a window run, but it also delays vbn and vbp behind vctrl by several nanoseconds, inside the reference cycle. In loop runs at tt with that bias (2026-12-21 14:39, both temperatures) the loop stepped from -9.2 ns to +0.9 ns in four cycles at 125 C (the earlier bias: to +0.15 ns), the lag was flagged late, and the next injection was lost, so neither start locked within its window. The total timing error of a kick is its charge over the bias's transconductance, so decoupling only spreads it. The decoupling is back at 10 by 10 um.

Kick from the injection path's own elements
-------------------------------------------
Window runs at tt 27 C with vctrl held at 0.7146 V (2026-12-21 15:07) tried each suspected source of the kick on its own. With the pump's mirror on a bias copy of its own nothing changed. With the injection path's five elements (two in the arming, ri's two and sel's) on a bias copy of their own, the laps after an injection were 3172, 3165, 3164 ps and so on, against 3181, 3175, 3171, 3171, 3167 ps on the shared bias, so the drift summed over a cycle fell from about 64 ps to about 20 ps. The loop core now gives the injection path a half-size copy of delay_bias (inject_bias). Cycles that follow a late flag still start 4 mV high on vbn and drift by about 100 ps; that kick does not come from either source.

Late flag on a small lag at ss -40 C
------------------------------------
In the clean-clone run of 2026-12-21 10:29 the loop at ss -40 C acquired from -8.5 ns to +275 ps in eight cycles, and then the next reference edge was flagged late although the line lagged by only 275 ps. The late up pulse, which should end at ph15 of lap 15 and so follow the lag, ran for a whole cycle (vctrl rose from 805 to 964 mV), the line came 6 to 12.6 ns fast, and the same happened three times in each window. In the loop run with the new pump and the earlier detector (ss -40 C, 08:51) lags of up to 183 ps were injected normally. The detector change drives ri's element through a replica element, which arms the window about 0.2 ns later, and a window run at tt -40 C (08:43) already gave an arming margin of only 0.26 ns. Two faults are seen here. The arming margin at ss -40 C is below 275 ps, and when the late flag sets after fb of the same lap, the late pulse waits for the next lap 15. The arming must come earlier again, and the late pulse must end at the first ph15 after the flag. ``make window-table`` would show both and has not been run.

The arming now passes one replica element instead of two, which brings it about 0.2 ns earlier, and the late pulse ends at fb's first edge after the flag, in either direction, through two flip-flops that are held reset while the detector is not blocked. In loop runs at the six pairs with these changes and the injection path's own bias copy (2026-12-21 15:15, first starts to 1.79 us) no injection was flagged late or lost. Each pair came within 250 ps of ri within 0.36 us of enable. tt 125 C then held ten injections in a row within 20 ps, ff -40 C stayed within 18 ps from 1.04 us, and tt -40 C stayed within 30 ps. Three faults remain. ss -40 C rings by up to 250 ps with a period of five to six cycles, ss 125 C settles 17 to 31 ps late and ff 125 C 39 to 71 ps early, so the detector's balance point moves with the corner.

Pump bench operating point and the order of the netlist
-------------------------------------------------------
In the clean-clone run of 2026-12-21 10:29 the pump bench printed no phase margin at ss. With the pad's precharge path on, gmin and source stepping both failed, ngspice fell back on a transient operating point, and the loop gain from there never crossed unity. The pump core's netlist differed from the one the pump runs of 08:44 to 08:54 had passed on only in the place of one device line (the up mirror's diode), so the operating-point search depends on the order in which the devices are read. More iterations with finer gmin and source steps lost the tt margin as well, and a shunt resistance on every node or the KLU solver did not help at ss. With the earlier order restored the bench gives 78.6 (tt), 81.1 (ss) and 72.0 degrees (ff) again (runs of 2026-12-21 12:22). It happened again in the clean-clone run of 2026-12-21 16:59, where delay_bias had been written with a size parameter (its widths as expressions such as {60*s}, the same devices at s = 1): the pad-precharge operating point at ss fell back on a transient solution and no margin was printed, while with delay_bias's earlier text the bench gave 81.1 degrees at ss (run of 2026-12-21 18:05). The half-size copy for the injection path is therefore a cell of its own (inject_bias) and delay_bias keeps its text. The bench still needs nodesets for the corner sense's nodes, or a start from a settled transient, so that its result does not hang on the netlist's text.

Loop stalled by a reference edge injected before sel
----------------------------------------------------
In the clean-clone run of 2026-12-22 16:30 the testmode deck at ff (1.98 V, 125 C), started from vctrl held at the corner's lock voltage, lost its loop in the second cycle. The first cycle came 3.07 ns fast and the pump's answer left the line about 0.9 ns slow in the next. A copy of the deck saving the injection's nodes (run of 2026-12-22 17:14) shows the order. The ri flip-flop was armed 0.92 ns before the reference edge, ri rose at 115.763 ns, and sel rose only at 115.784 ns, from lap 15's mid-lap edge of the slow line. Element 0 then took ri's state while the line's own edge was still in flight, the ring stopped with fb low, and the up pulse, which ends at fb's next edge, ran on and took vctrl to the supply. The same deck on the tree before the injection path changed (sel through a replica element, b tied low) kept injecting every cycle (that deck still counted ri from time zero, so its errors are not quoted), and with the injection path's change alone it stalled as well (runs of 2026-12-22 17:12). A reference edge is flagged late only when it comes before the arming, so a line that lags by more than sel's lead on ri, but less than the arming's lead on the reference, can inject ri before sel. The loop bench from the preset and the convert deck at ff did not meet it. The fix must keep ri's flip-flop from firing before sel is up without flagging a locked loop late, and has not been made.

Rows read from circuits without the channels' loads
---------------------------------------------------
Three rows were read as unmeasured or met from benches that leave out the channels' loads or from earlier circuits. Runs of the present circuits (sel set through gates alone, replica elements tied as the line's, 2 um pump nfet switches) on 2026-12-22, whose decks and logs are not in the repository, show all three failing.

Tap positions. The schematic line at nominal, with both hit channels' inputs on every tap, was started from a 100 ns supply ramp and the preset, with enable 0.9 us after the ramp (at ss a 1 us ramp and 0.5 us), and settled. Each tap edge of the last four reference cycles was measured against its ideal place, k + 1 taps after the injected reference's tap, with the common delay removed. The worst edge lay 39.0 ps off at tt (1.8 V, 27 C), 46.0 ps at ss (1.62 V, -40 C), 46.8 ps at ff (1.98 V, 125 C) and 52.9 ps at ss (1.62 V, 125 C), against 40 ps. The first lap after each injection is still long and the other fifteen are short. The 45 to 118 ps quoted before came from loop runs of the earlier circuits, whose first lap after an injection was 77 to 137 ps too long. The fix is a first lap as long as the others; it has not been made.

Conversion at tt. The whole converter at tt, 1.8 V, 27 C, every block as transistors and the logic through d_cosim, start and stop from 50 ohm with 100 ps edges, ref through 50 ohm, 20 fF on each code pin, ready and overflow and 10 pF on atest, started from vctrl at 0.734 V with enable rising at 2 ns. From 0.5 us on, the loop's injections were 6.6 to 14.3 ps early at the taps. The codes were 207, 821, 1638, 2707, 4096 and 6550 for 5, 20, 40, 66.1, 100 and 160 ns. After the run's mean offset the 160 ns interval erred by -86 ps against 60 ps; it started in a cycle whose injection was 12.3 ps early. The cause is the tap sawtooth above, with the second level's place spread (fine_lsb_min) on top. The convert deck scores only starts whose cycle lies in its band, and in the clean-clone run of 2026-12-22 16:30 its loop from the preset reached that band at no corner, so it printed no figure; the codes from starts out of lock there erred by -91 to +49 ps (tt), -41 to +119 ps (ss) and -130 to +220 ps (ff) against the intervals, which measures acquisition rather than the converter. An earlier whole-converter run at tt gave 98 ps after the offset on a 160 ns interval whose start fell in the last lap of a reference cycle.

Phase error at ss 125 C. The loop bench holds only the loop core and the logic, so no channel loads the taps, and there the loop locked in 0.406 us with 3.65 ps (clean-clone run of 2026-12-22 16:30). Two runs at ss, 1.62 V, 125 C, res and cap high, from vctrl 0.787 V with enable rising at 2 ns, used the top level with each channel replaced by its tap load: per channel and tap, the StrongARM input nfet (1 um) and the select gate's 0.84 um pfet and 1.5 um nfet, as in the channel. With those loads the loop settled with fb 32.3 ps ahead of ri; with the tap devices removed it settled with fb 2.9 ps behind ri, in line with the loop bench. From the preset with the loads it settles at the same point. Both rows bind on the loop as the top level loads it, so the loop bench can't show them met until it carries the channels' tap loads. How the loads move the balance has not been looked into, and no fix has been made.

Pump bench timed out at ff
--------------------------
In the clean-clone run of 2026-12-22 21:48 the pump bench at ff had not finished after the sign-off's 30 minutes, so pump_stability had no value and the run failed. The same bench at ff alone took 21 minutes (2026-12-22 23:49), against 6 at tt, and from 4.4 minutes on it was in the closed-loop start-up transient at the end of the deck. Copies of the deck under the sign-off's ngspice settings took 1209 time points for the first 60 ns of that transient when it followed an operating point, against 179 when an ac run came between (2026-12-23 00:55); the dense steps lay in the supply ramp of the closed-loop copy, and why the earlier analysis changes them has not been found. The transient now runs first in the deck. At the three corners (2026-12-23 00:59, three runs side by side) the bench printed the same phase margins (78.5, 81.0 and 71.9 degrees) and currents as before, the buffer offsets within 0.02 mV and the start-up figures within 0.01 ns and 1 uV, and took 10, 14 and 12 minutes. The whole run of 21:48 took 113 minutes and 743 CPU-minutes, about twice the run of 16:30 on the same circuits; on that machine a fine run alone took 4.6 minutes, against 3 to 4 minutes for eight side by side in the run of 16:30.


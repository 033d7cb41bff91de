# zamtofstamp

zamtofstamp is a single-channel time-to-digital converter IP for an automotive lidar receiver, in SKY130 at 1.8 V. It measures the interval between a start edge and a stop edge with a 24.414 ps LSB over 1.6 us, against a 20 MHz crystal clock, and gives a 16-bit code. It follows the Nutt method: a counter of reference cycles spans the range, a reference-recycling delay line locked to the crystal gives the first interpolation level (16 phases of 195.3 ps), and load-capacitance-stepped elements give the second (8 steps of 24.4 ps). The structure follows "A stabilized multi-channel CMOS time-to-digital converter based on a low frequency reference" (J.-P. Jansson, University of Oulu, 2012), sections 5.2.2, 5.3, 5.4 and 6.4.

```
            +-----------+    ri     +------------------------------------+
 ref ------>| ref_buffer|--> inject |  recycling_line: 8 delay_elements  |--> ph0..ph15
            +-----------+   (sel) ->|  in a twisted ring, tap buffers    |      |
                 |                  +------------------------------------+      |
                 v   ri (tap)           ^ vbn/vbp          | fb (ph15)          |
            +---------+   up/dn   +-------------+  vctrl  +-----------+         |
            |   pfd   |---------->| charge_pump |-------->| delay_bias|         |
            +---------+           | + replica   |         +-----------+         |
                                  | + buffer    |                               |
                                  | + preset    |--vbuf--> test_mux --> atest   |
                                  +-------------+ loop_filter (15 pF MIM)       |
 start ---> hit_channel (hit_input, 8 saff, sync_select, 10 arbiters) <---------+
 stop  ---> hit_channel                                  |  q[7:0], f[9:0], hit
                                                         v
                         conversion logic (rtl/, lap and cycle counters,
                         dual-edge synchronizers, result assembly) --> code[15:0], ready, overflow
```

## Using it

Two commands do all the set-up on a fresh machine of this kind (`chip`), whose image carries ngspice 45, Verilator, Icarus Verilog and the SKY130 PDK:

| Command | What it does |
| --- | --- |
| `make sim` | builds the logic library and runs the whole converter at typical, then prints the six codes against their intervals |
| `make test` | builds everything from source, runs the logic's Icarus benches, the pytest suite and `signoff run signoff/zamtofstamp.toml` whole, and fails on SIGNOFF FAIL or ERROR |

`.ci/run` calls `make test`.

More targets run single benches outside the sign-off. Their results are recorded below when they have been run.

| Command | What it does |
| --- | --- |
| `make ring` | the line's free ring at the six corner and temperature pairs: lap against vctrl, lock voltage, K_T, supply sensitivity S, tap spacing, saturation of the starving devices and power |
| `make gain-table` | lock voltage and K_T from a free ring, then the pump's up and down currents at that voltage, the buffer's offset and the loop gain per cycle G = Icp K_T / C, at the six pairs |
| `make window-table` | line, injection, detector and reference buffer at a fixed vctrl (at lock, 1 ns slow and 1 ns fast over 16 laps), every reference edge injected or flagged late, at the six pairs |
| `make balance-table` | fb's delay after ri at which the detector and pump pump no net charge, with the line's control held at the lock voltage of the gain runs, at the six pairs |
| `make crossed` | the block benches at crossed corners (slow and cold at 1.98 V, fast and hot at 1.62 V, passives against transistors, sf and fs) |
| `make preset` | the preset alone at tt, ss and ff, charging vctrl from 0 V with enable low |
| `make loop-held` | the loop bench at the six pairs from vctrl held at the ring's lock voltage until enable, 14 reference cycles, then `scripts/loop_memory.py` on each: the first lap's excess and its memory of the last error, and the error at which the pump's vctrl step is zero |
| `make slow-start` | the loop bench at tt from a line slowed to vctrl = 0.7 V and enabled at once, without the preset |
| `make enable-phases` | the loop bench at tt with a second start after a disable, at four phases of the reference (the sign-off's loop bench runs one start) |
| `make ri-high-start` | the loop bench at tt with the ri flip-flop powered up high, and again with the first disable while ri is high after an injection, each with a second start |
| `make testmode-pad-low` | the testmode bench at tt, ss and ff with the pad starting at vss, the rail the sign-off run does not enter from |
| `make taps-samples` | the taps row's 20 mismatch samples at tt, two runs at a time |

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows of the specification stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| ref | input | 20 MHz crystal clock, CMOS level |
| start, stop | input | a rising edge starts and stops a conversion |
| enable_pin | input | low resets the logic and presets vctrl; must stay low for at least 0.75 us once vdd is within its range, because the preset charges the filter only while enable is low and takes 0.72 us at ss, 1.62 V, -40 C to bring vctrl from 0 V to within 1 % of its settled 0.940 V (preset bench run to 3 us with crossing measures, 2026-12-22 05:19; 0.61 us at ss 125 C, 0.56 us or less at tt and ff). A shorter time can leave the line stopped and the loop never starting (at tt, 1.8 V, 27 C with enable raised 100 ns after a 100 ns supply ramp, vctrl stood at 0.38 V, the line ran one lap and stopped, and no second injection came in the next 2 us) |
| test_mode | input | high routes vctrl to atest |
| atest | analog | test pad |
| code[15:0] | output | result in LSB of 24.414 ps |
| ready, overflow | output | result valid, no stop within 32 reference cycles |

## Loop core at the six pairs

The block benches below show the loop core before any loop run. The ring figures (lock voltage, K_T and S) are ``make ring`` of 2026-12-20 20:32, since the element has not changed, and the pump figures are ``make gain-table`` of 2026-12-21 09:28 on the pump with its corner sense, before its nfet switches were narrowed. ``make window-table`` has not been run since the injection window and the detector were rebuilt.

| Pair | Lock vctrl (V) | K_T (ns/V) | S | Icp at lock (uA) | up against dn (%) | buffer offset (mV) | G |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt -40 C | 0.737 | 238 | 0.18 | 38.5 | 0.03 | -0.55 | 0.61 |
| tt 125 C | 0.696 | 149 | 0.18 | 62.0 | 0.03 | -0.74 | 0.61 |
| ss -40 C | 0.805 | 130 | -0.92 | 84.2 | 0.00 | -1.75 | 0.65 |
| ss 125 C | 0.785 | 62 | -0.81 | 137.4 | 0.00 | -2.44 | 0.51 |
| ff -40 C | 0.728 | 327 | 1.24 | 23.8 | 0.06 | -0.25 | 0.58 |
| ff 125 C | 0.675 | 225 | 1.02 | 33.5 | 0.08 | -0.05 | 0.56 |

G = Icp K_T / C with the 15 pF filter (16.9 pF at ss, 13.4 pF at ff). K_T spreads by 5.2 over the pairs, because the element's unstarved delay takes most of the lap at ss. The pump's current is a fixed fraction of the line's bias current plus a corner sense, which adds a current where the transistors are slow and nothing at ff, so G stays between 0.51 and 0.65. The pump's supply current at tt, 27 C and lock rose from 214 uA to 308 uA with the sense (gain runs of 08:03 and 09:24). The pump bench (``signoff sim signoff/zamtofstamp.toml pump --corner CORNER``, runs of 2026-12-22 15:58 with the 2 um nfet switches of the present tree) gives phase margins of 78.5 (tt), 81.0 (ss) and 71.9 degrees (ff), the replica loop the worst at each.

The injection path's three elements (the arming replica and ri's two) starve from a half-size copy of the line's bias. They switch once a cycle, and on the line's own bias their kick made the laps after each injection up to 18 ps long, decaying over the cycle. On the copy the drift summed over a cycle fell from about 64 ps to about 20 ps in the same window runs (2026-12-21 15:07, `doc/failures.rst`), but the first lap after each injection is still much longer than the other fifteen, and the taps miss their row (tap_position under Results). The arming passes one replica element where ri's path has two, and a late flag's up pulse ends at fb's first edge after the flag. sel is set from element 0's mid-lap edge through gates alone, so that in lock it has settled well before ri arrives, and the replica elements tie their unused inputs high, as the line's elements do (`doc/failures.rst`). A line that lags by more than sel's lead can still have ri injected before sel, which stops the ring (injection_order in `signoff/pending`).

With the line held at its lock voltage and equal ideal edges on ri and fb (the balance bench, the deck that `make balance-table` runs), the detector and pump pumped no net charge with fb 10 to 39 ps before ri, most at ff (runs of 2026-12-22 14:21, before the pump's nfet switches were narrowed, column below). The offset times the pump current is about 1 fC at five of the six pairs, so it acts as a fixed charge a cycle, which weighs most where the pump current is least.

In the loop the balance moves with the corner. These runs, like the loop bench's rows under Results, come from a loop with no channel on the taps; the top level hangs both channels' inputs on every tap, and at ss 125 C those loads move the settled error by about 35 ps (`doc/failures.rst`). Runs from vctrl held at the ring's lock voltage until enable (``make loop-held``'s deck on the present tree, runs of 2026-12-22 15:48 and 15:58) give the mean error of the last six injections, the error at which a straight line through the pump's vctrl steps crosses zero, and the first lap after each injection fitted against the last error:

| Pair | Settled error (ps) | Fitted balance (ps) | Balance bench (ps) | First lap excess (ps) | Memory of the error |
| --- | --- | --- | --- | --- | --- |
| tt -40 C | -0.4 | +8 | -21.0 | 46 | 0.17 |
| tt 125 C | +0.3 | -1 | -20.2 | 60 | 0.18 |
| ss -40 C | +10.6 | +16 | -10.4 | 47 | 0.17 |
| ss 125 C | -2.1 | +2 | -15.2 | 63 | 0.11 |
| ff -40 C | +20.3 | -14 | -38.6 | 25 | 0.06 |
| ff 125 C | -47.2 | -17 | -32.9 | 48 | 0.06 |

The balance bench column is the bench with ideal edges at the same lock voltages, before the pump's nfet switches were narrowed and the up switch's driver widened (runs of 2026-12-22 14:21). With ideal edges the detector balanced 10 to 39 ps early, most at ff, where the pump current is least, and in the loop it sees ri later than with ideal edges by 5 to 20 ps at tt and ss. The two changes to the pump and its driver moved the ff pairs later and the ss pairs earlier. At ff the pump's steps are not straight in the error, so the fitted balance and the settled error part, and ff 125 C still settles about 30 to 47 ps early. The memory makes the error follow e(k+1) = (1 + m - G) e(k) - m e(k-1), whose poles have a magnitude of sqrt(m) for any G. Before sel's path was shortened it was 0.75 at ss -40 C, where the loop rang with a period of about seven cycles, and with m at most 0.18 the loop settles in a few cycles (``doc/failures.rst``). Note that with xtrtol at 3 the settled errors still scatter by about 10 ps from cycle to cycle.

## Results

All figures are schematic, since no block is drawn yet. Unless a row says otherwise they come from one run of `.ci/run` on a clean clone of commit 9a25dbf with an empty HOME, started 2026-12-22 16:30 (8 cores, `signoff run -j 8`). Its verdict was SIGNOFF OPEN, and every row that failed stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Met |
| --- | --- | --- | --- |
| lock_time (loop, one start from the preset, three corners at -40 C and 125 C) | 2.0 us | fails at ss 125 C with the channels on the taps, where fb settles 32.3 ps ahead of ri (`doc/failures.rst`); no lock at the other five pairs, whose last eight injections lay within -24 to +32 ps (tt -40 C), -18 to +16 ps (tt 125 C), -4 to +40 ps (ss -40 C), -7 to +48 ps (ff -40 C) and -54 to -13 ps (ff 125 C) | no |
| static_phase_error (loop) | 20 ps | fails at ss 125 C with the channels on the taps; none at the other pairs (lock_time) | no |
| loop_stability (loop) | 1.0 | 0.553 (ss 125 C), 0.874 (tt 125 C); not printed at the other four pairs, where acquisition leaves fewer than two pairs of errors between 100 ps and 2 ns | no |
| pump_stability (pump) | 60 deg | 78.5 (tt), 81.0 (ss), 71.9 (ff), the replica loop the worst at each | yes |
| tap_position (taps, 20 mismatch samples, tt) | 40 ps | fails on the schematic line at nominal at ss, ff and ss 125 C with the channels' loads on the taps, before layout and mismatch (`doc/failures.rst`) | no |
| fine_lsb_min (fine) | 19.53 ps | 20.37 (tt -40 C), 16.02 (tt 125 C), 24.01 (ss -40 C), 15.77 (ss 125 C), 16.34 (ff -40 C), 16.97 (ff 125 C) | no |
| fine_lsb_max (fine) | 29.30 ps | 28.20, 19.17, 26.63, 17.40, 22.72, 19.21 (same order) | yes |
| convert_typical (convert, tt) | 60 ps | fails at tt: with the loop settled, an interval errs by more than 60 ps after the offset (`doc/failures.rst`) | no |
| conversion_error (convert) | 60 ps | fails at tt: with the loop settled, an interval errs by more than 60 ps after the offset (`doc/failures.rst`) | no |
| power (convert, tt) | 3.0 mW | 2.29 mW | yes |
| supply_step (tt) | 150 ps | none: no conversion started in lock; the twin gave 3967, the +20 mV step 3966 and the -20 mV step 3969 | no |
| test_pad, test_relock (testmode) | 5 mV, 2 us | 0.35 mV and 1.18 us at tt; none at ss, where the loop showed no ten injections in a row within 20 ps in 1 us (errors of -2 to +39 ps), and none at ff, where the loop stalled in its second cycle (injection_order in `signoff/pending`) | no |
| mux_leakage (leak, 125 C) | 1 nA | 0.558 (tt), 0.120 (ss), 0.122 (ff) | yes |
| logic_bench, logic_reset (Icarus) | 0 | 0 failures, 0 unknown outputs | yes |
| flow_violations, setup_slack, hold_slack, logic_power (flow) | | 0 violations, setup slack -2.33 ns (slow), hold slack 0.11 ns, logic power 2.94 mW | setup_slack no |
| model_agreement, model_dnl, model_precision | | no model yet | no |

The run took 57 minutes and 350 CPU-minutes (`time`), within the sign-off's budget of 60 minutes and 400 CPU-minutes on 8 cores, though not the 30 minutes that CI aims at. The clean-clone runs of the earlier circuits, started 2026-12-22 05:21 and 07:40, took 124 and 116 minutes. The loop run at ss 125 C, which showed its lock, and the testmode run at ff, whose line stalled, ended early, but why the other loop runs took 8 to 14 minutes against 22 to 28 before has not been looked into. The wall time of each run, with up to eight single-threaded runs sharing the eight cores (ngspice's elapsed time):

| Bench | Runs | Minutes a run | Minutes in all |
| --- | --- | --- | --- |
| taps | 20 | 4 to 6 | 97 |
| convert | 3 | 22 (ss), 25 (ff), 32 (tt) | 79 |
| loop | 6 | 8 to 14 | 62 |
| testmode | 3 | 2 (ff), 8 (ss), 24 (tt) | 34 |
| supply_step | 1 | 30 | 30 |
| fine | 6 | 3 to 4 | 21 |
| pump | 3 | up to 13 | 21 |
| leak, flow, logic | 8 | under 1 | 1 |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice/ | one block a file, hand-written subcircuits on the PDK's devices |
| rtl/ | the conversion logic in SystemVerilog and its d_cosim wrapper |
| benches/ | plain ngspice testbenches, one for each bench of the sign-off configuration |
| scripts/ | measurement scripts that the benches run after ngspice |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| tests/ | pytest tests of the measurement scripts, the logic's Icarus benches, planted faults |
| doc/ | design review table and design failure notes |

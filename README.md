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

The block benches below show the loop core before any loop run. The ring figures (lock voltage, K_T and S) are ``make ring`` of 2026-12-20 20:32, since the element has not changed, and the pump figures are ``make gain-table`` of 2026-12-21 09:28 on the pump with its corner sense. ``make window-table`` has not been run since the injection window and the detector were rebuilt.

| Pair | Lock vctrl (V) | K_T (ns/V) | S | Icp at lock (uA) | up against dn (%) | buffer offset (mV) | G |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt -40 C | 0.737 | 238 | 0.18 | 38.5 | 0.03 | -0.55 | 0.61 |
| tt 125 C | 0.696 | 149 | 0.18 | 62.0 | 0.03 | -0.74 | 0.61 |
| ss -40 C | 0.805 | 130 | -0.92 | 84.2 | 0.00 | -1.75 | 0.65 |
| ss 125 C | 0.785 | 62 | -0.81 | 137.4 | 0.00 | -2.44 | 0.51 |
| ff -40 C | 0.728 | 327 | 1.24 | 23.8 | 0.06 | -0.25 | 0.58 |
| ff 125 C | 0.675 | 225 | 1.02 | 33.5 | 0.08 | -0.05 | 0.56 |

G = Icp K_T / C with the 15 pF filter (16.9 pF at ss, 13.4 pF at ff). K_T spreads by 5.2 over the pairs, because the element's unstarved delay takes most of the lap at ss. The pump's current is a fixed fraction of the line's bias current plus a corner sense, which adds a current where the transistors are slow and nothing at ff, so G stays between 0.51 and 0.65. The pump's supply current at tt, 27 C and lock rose from 214 uA to 308 uA with the sense (gain runs of 08:03 and 09:24). The pump bench (``signoff sim signoff/zamtofstamp.toml pump --corner CORNER``, runs of 2026-12-22 15:58 with the 2 um nfet switches of the present tree) gives phase margins of 78.5 (tt), 81.0 (ss) and 71.9 degrees (ff), the replica loop the worst at each.

The injection path's three elements (the arming replica and ri's two) starve from a half-size copy of the line's bias. They switch once a cycle, and on the line's own bias their kick made the laps after each injection up to 18 ps long, decaying over the cycle. On the copy the drift summed over a cycle fell from about 64 ps to about 20 ps in the same window runs (2026-12-21 15:07, `doc/failures.rst`), but the first lap after each injection is still much longer than the other fifteen, and the taps miss their row (tap_position under Results). The arming passes one replica element where ri's path has two, and a late flag's up pulse ends at fb's first edge after the flag. sel is set from element 0's mid-lap edge through gates alone, so that it has settled well before ri arrives, and the replica elements tie their unused inputs high, as the line's elements do (`doc/failures.rst`).

With the line held at its lock voltage and equal edges on ri and fb, the detector and pump pump no net charge with fb 24.9 ps (tt -40 C) and 24.2 ps (ff 125 C) before ri (balance bench runs of 2026-12-21 10:02, the deck that `make balance-table` runs at the six pairs; the other pairs were not run), so the balance no longer moves with the corner. That offset alone lies outside the 20 ps band of static_phase_error, and a loop that settles on it misses the row.

In the loop the balance moves with the corner. Runs from vctrl held at the ring's lock voltage until enable (``make loop-held``'s deck on the present tree, runs of 2026-12-22 15:48 and 15:58) give the mean error of the last six injections, the error at which a straight line through the pump's vctrl steps crosses zero, and the first lap after each injection fitted against the last error:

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

All figures are schematic, since no block is drawn yet. Unless a row says otherwise they come from one run of `.ci/run` on a clean clone of commit 7a869e4 with an empty HOME, started 2026-12-21 16:59 (8 cores, `signoff run -j 8`). Its verdict was SIGNOFF FAIL for two faults that are mended in the tree as it stands. The pump bench printed no phase margin at ss, because its operating point with the pad precharging depends on the netlist's text and delay_bias had been written with a size parameter; delay_bias has its earlier text again and the injection path's half-size copy is its own cell (pump runs of 2026-12-21 18:10 below). And the loop and convert runs read each injection during the run, and the last search for the next one ends without a find, which voids a run's figures unless the bench lists it as may_fail; the two benches now list it. The loop and convert figures below are the scripts' output on that run's waveforms. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Met |
| --- | --- | --- | --- |
| lock_time (loop, one start from the preset, three corners at -40 C and 125 C) | 2.0 us | fails at every pair. In the clean-clone run no other pair than ff -40 C showed ten injections in a row within 20 ps by 0.505 us after enable: tt 125 C ends within -11.5 to +25.3 ps, tt -40 C within -28.5 to +17.3 ps, ss 125 C settles 17 to 31 ps late, ff 125 C 39 to 71 ps early and ss -40 C rings by up to 180 ps. At ff -40 C the loop bench's script gave 0.356 us, but the bench ends a start once ten injections lie in the band and hangs no channel on the taps, so it never showed that this lock holds, and in the clean-clone run of 2026-12-22 05:21 it showed no ten in a row there (of its last twelve injections one erred by -25.0 ps and the others by at most 14.1 ps). Runs at ff, 1.98 V, -40 C from vctrl = 0.7463 V, enabled at once, settle with fb 30 to 37 ps ahead of ri for the loop core alone, wired as the loop bench wires it, and 52 to 58 ps ahead for the top level with both channels on the taps, with vctrl unmoving over the last eight reference cycles | no |
| static_phase_error (loop) | 20 ps | fails at every pair: fb settles 30 to 37 ps ahead of ri at ff -40 C (52 to 58 ps with both channels on the taps, runs under lock_time), 39 to 71 ps ahead at ff 125 C and 17 to 31 ps behind at ss 125 C, and tt and ss -40 C show no hold within 20 ps (lock_time); the balance bench balances the pump with fb about 25 ps ahead of ri (above) | no |
| loop_stability (loop) | 1.0 | 0.86 (tt 125 C), 0.37 (ss -40 C), 0.55 (ss 125 C); not printed at tt -40 C, ff -40 C and ff 125 C, where acquisition leaves only one pair of errors between 100 ps and 2 ns. On the present tree, whose bias copy is the same devices as its own cell, the loop runs at tt of 2026-12-21 18:40 gave 0.85 at 125 C and none at -40 C, and were judged with their figures | no |
| pump_stability (pump) | 60 deg | 78.5 (tt), 81.0 (ss), 71.9 (ff), the replica loop the worst at each (pump runs of 2026-12-22 15:58 on the present tree; in the clean-clone run none at ss) | yes |
| tap_position (taps, 20 mismatch samples, tt) | 40 ps | fails on the schematic line at nominal, before layout and mismatch. In loop runs from power-up with both channels' loads on the taps, every tap edge of the last four reference cycles lay up to 50 ps (tt), 118 ps (ss), 45 ps (ff) and 62 ps (ss, 1.62 V, 125 C) from its ideal place. The first lap after each injection is 77 to 137 ps too long and the other fifteen are short, a sawtooth over the cycle. The sign-off's taps bench printed no figure, because its main run's injections lay 183 ps to 47 ns off | no |
| fine_lsb_min (fine) | 19.53 ps | 20.37 (tt -40 C), 16.02 (tt 125 C), 24.01 (ss -40 C), 15.77 (ss 125 C), 16.34 (ff -40 C), 16.97 (ff 125 C) (fine runs of 2026-12-21 18:40 on a clean clone of c76ee55; in the clean-clone run, with delay_bias written with a size parameter, 23.00, 15.47, 18.37 and 14.74 at the last four) | no |
| fine_lsb_max (fine) | 29.30 ps | 28.20, 19.17, 26.63, 17.40, 22.72, 19.21 (same order and runs; 28.20 the largest in the clean-clone run too) | yes |
| convert_typical (convert, tt) | 60 ps | fails: in a whole-converter run at tt (every block as transistors, the logic through d_cosim, start and stop from 50 ohm with 100 ps edges, the loop settled), a 160 ns interval whose start fell in the last lap of a reference cycle erred by 98 ps after the run's mean offset was subtracted. The clean-clone run scored one start of six (66.1 ns, code 2709, 24.7 ps from the 13.02 ps offset; codes 203, 322, 563, 1117, 2709, 6555) and gave no figure | no |
| conversion_error (convert) | 60 ps | fails at tt (98 ps, under convert_typical); none at ss and ff, where the errors of the codes from starts out of lock were -125 to +122 ps (ss) and -91 to +46 ps (ff) | no |
| power (convert, tt) | 3.0 mW | 2.30 mW | yes |
| supply_step (tt) | 150 ps | none: one of three conversions started in lock (the +20 mV step, code 3966); the twin gave 3966 and the -20 mV step 3969 | no |
| test_pad, test_relock (testmode) | 5 mV, 2 us | none: the deck counts a rise of ri at the operating point as the first injection, so its first stage read no injection at tt and ss and no lock at ff within 1 us | no |
| mux_leakage (leak, 125 C) | 1 nA | 0.601 (tt), 0.073 (ss), 0.079 (ff) | yes |
| logic_bench, logic_reset (Icarus) | 0 | 0 failures, 0 unknown outputs | yes |
| flow_violations, setup_slack, hold_slack, logic_power (flow) | | 0 violations, setup slack -2.33 ns (slow), hold slack 0.11 ns, logic power 2.94 mW | setup_slack no |
| model_agreement, model_dnl, model_precision | | no model yet | no |

The clean-clone run took 98 minutes and 599 CPU-minutes (`time`), against the 60 minutes and 400 CPU-minutes that CI aims at. A second clean-clone run, of commit 0986fb3 with the same circuits and benches, started 2026-12-22 05:21, ended SIGNOFF OPEN and took 124 minutes and 769 CPU-minutes, over CI's 120-minute limit; its taps runs took about 11 minutes each and the convert run at tt 67. The wall time of each run, with eight single-threaded runs sharing the eight cores:

| Bench | Runs | Minutes a run | Minutes in all |
| --- | --- | --- | --- |
| taps | 20 | 4 to 12 | 188 |
| loop | 6 | 22 to 28 | 150 |
| convert | 3 | 36 (ss), 40 (ff), 50 (tt) | 128 |
| testmode | 3 | 17 to 21 | 57 |
| supply_step | 1 | 47 | 47 |
| fine | 6 | 6 to 8 | 41 |
| pump | 3 | 3 to 6 | 15 |
| leak, flow, logic | 8 | under 1 | 1 |

The runs are dispatched in the order of the specification's rows, so the whole-converter runs start only after the loop, taps and fine runs, 46 minutes into the sign-off, and the convert run at tt, from the preset, ends it.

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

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
| `make crossed` | the block benches at crossed corners (slow and cold at 1.98 V, fast and hot at 1.62 V, passives against transistors, sf and fs) |
| `make preset` | the preset alone at tt, ss and ff, charging vctrl from 0 V with enable low |
| `make slow-start` | the loop bench at tt from a line slowed to vctrl = 0.7 V and enabled at once, without the preset |
| `make enable-phases` | the loop bench at tt with its second start at three more phases of the reference |
| `make ri-high-start` | the loop bench at tt with the ri flip-flop powered up high, and again with the first disable while ri is high after an injection |
| `make testmode-pad-low` | the testmode bench at tt, ss and ff with the pad starting at vss, the rail the sign-off run does not enter from |
| `make taps-samples` | the taps row's 20 mismatch samples at tt, two runs at a time |

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows of the specification stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| ref | input | 20 MHz crystal clock, CMOS level |
| start, stop | input | a rising edge starts and stops a conversion |
| enable_pin | input | low resets the logic and presets vctrl |
| test_mode | input | high routes vctrl to atest |
| atest | analog | test pad |
| code[15:0] | output | result in LSB of 24.414 ps |
| ready, overflow | output | result valid, no stop within 32 reference cycles |

## Loop core at the six pairs

The block benches below show the loop core before any loop run. The ring table is ``make ring`` of 2026-12-20 20:32 (the element has not changed since), and the gain table is ``make gain-table`` of 2026-12-21 02:31 on the replica-leg pump. ``make window-table`` has not been run since the injection window was rebuilt.

| Pair | Lock vctrl (V) | K_T (ns/V) | S | Icp at lock (uA) | up against dn (%) | G |
| --- | --- | --- | --- | --- | --- | --- |
| tt -40 C | 0.737 | 238 | 0.18 | 25.2 | 0.04 | 0.40 |
| tt 125 C | 0.696 | 149 | 0.18 | 38.2 | 0.05 | 0.38 |
| ss -40 C | 0.805 | 130 | -0.92 | 21.1 | 0.02 | 0.16 |
| ss 125 C | 0.785 | 62 | -0.81 | 35.5 | 0.03 | 0.13 |
| ff -40 C | 0.728 | 327 | 1.24 | 37.4 | 0.04 | 0.91 |
| ff 125 C | 0.675 | 225 | 1.02 | 50.2 | 0.06 | 0.84 |

G = Icp K_T / C with the 15 pF filter (16.9 pF at ss, 13.4 pF at ff). The spread of K_T sets the spread of G, so we hold G under 1 at ff and the ss loop closes only 13 to 16 % of its error a cycle. The pump bench (``signoff sim signoff/zamtofstamp.toml pump --corner CORNER``, 2026-12-21 03:16 to 03:27) gives phase margins of 73 (tt), 66.5 (ss) and 76 degrees (ff) for the worst of the dump buffer alone, with the pad being precharged, and the replica loop.

## Results

All figures are schematic, since no block is drawn yet. Unless a row says otherwise they come from one run of `.ci/run` on a clean clone with an empty HOME, started 2026-12-20 14:31 on commit 073e1a1 (8 cores, `signoff run -j 10`); it ended with SIGNOFF OPEN and exit 0 after 93 minutes. Two more whole-converter runs shared the machine with it for its first hour. The only changes since that run to what is simulated are the offset constant of the convert bench, set to the mean error of its six codes at tt, which moves no code, and one node voltage that the convert deck saved but no measure read. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Met |
| --- | --- | --- | --- |
| lock_time (loop, three corners at -40 C and 125 C) | 2.0 us | none: the first start (250 ns from power-up) settles at no corner; at tt the second start settled within about 15 ps 320 to 370 ns after enable; ss does not reach the window | no |
| static_phase_error (loop) | 20 ps | 217 ps (tt -40 C), 409 ps (tt 125 C): the last 20 injections still hold the acquisition; the settled ones at tt read -11 to +15 ps | no |
| loop_stability (loop) | 1.0 | 1.19 (tt -40 C), 1.55 (tt 125 C), 2.07 (ff -40 C), 2.44 (ff 125 C), none at ss | no |
| pump_stability (pump) | 60 deg | 92.3 (tt), 94.8 (ss), 95.2 (ff) | yes |
| tap_position (taps, tt without mismatch, `build/h3/taps_tt_c` on f9b9dc1; the 20 mismatch samples were not run) | 40 ps | none: the second injection lay at +2.2 ps, but the third reference edge was not injected (doc/failures.rst, "Down pulse before the first injection") | no |
| fine_lsb_min (fine, code transitions of the sweep) | 19.53 ps | 20.37 (tt -40 C), 16.02 (tt 125 C), 24.01 (ss -40 C), 15.77 (ss 125 C), 16.34 (ff -40 C), 16.97 (ff 125 C), from `signoff sim` runs of the fine bench at commit 2dd8cd3 (build/h2/fine_*, started 2026-12-21 03:14 to 03:25) | no |
| fine_lsb_max (fine, same runs) | 29.30 ps | 28.20, 19.17, 26.63, 17.40, 22.72, 19.21 (same order) | yes |
| convert_typical (convert, tt) | 60 ps | none printed: in `build/h4/convert_tt2` (`signoff sim`, 2026-12-21 03:19, commit 7299b70) only the 27.3 ns start was within 20 ps, because the loop settled with fb 7 to 42 ps after ri. Its codes 205, 324, 561, 1118, 2709, 6555 for 5.0, 7.9, 13.7, 27.3, 66.1 and 160.0 ns err by -5.1 to +37.7 ps, mean 13.02 ps (now the bench's offset), worst 24.7 ps from the mean | no |
| conversion_error (convert) | 60 ps | none printed. tt as above. ff (`build/h4/convert_ff1`, 03:19, commit 7299b70): no start in lock, the loop rang after a first cycle 5.1 ns fast; its codes 200, 321, 563, 1106, 2704, 6559 err by -311 to +119 ps from the tt offset. ss (`build/h4/convert_ss1`, 02:42, an earlier deck that raised enable 0.2 ns into the run, circuits of 4b8df9e): no start in lock, a skipped injection at 106 ns and a loop that closes 13 to 16 % of its error a cycle | no |
| power (convert, tt) | 3.0 mW | 2.07 mW (`build/h4/convert_tt2`, from the first start to the end of the run) | yes |
| supply_step (tt) | 150 ps | none printed: in `build/h4/supply_tt1` (`signoff sim`, 2026-12-21 03:55, commit 008e287) no start was within 20 ps, because the loop settled with fb 30 to 56 ps after ri before the steps. The twin, the +20 mV and the -20 mV conversions of 96.8 ns gave 3966, 3965 and 3966, shifts of -24.4 and 0 ps | no |
| test_pad (testmode, last reference cycle of 1.5 us in test mode; `build/h3/testmode_tt_c`, `testmode_ss_c`, `testmode_ff_c` on f9b9dc1) | 5 mV | none at any corner: no lock before test mode at tt and ss, and no main run at ff (doc/failures.rst) | no |
| test_relock (testmode, windows of 1.5 us on and 0.6 us off, same runs) | 2 us | none at any corner, as for test_pad | no |
| mux_leakage (leak, 125 C) | 1 nA | 0.0104 (tt), 0.0507 (ss), 0.0083 (ff) | yes |
| logic_bench (Icarus, register level) | 0 | 0 failures | yes |
| logic_reset (Icarus) | 0 | 0 unknown outputs | yes |
| flow_violations (OpenROAD, sky130hd) | 0 | 0 | yes |
| setup_slack (slow and fast corners, 5 % derate) | 0 ns | -2.33 ns (slow) | no |
| hold_slack | 0 ns | 0.11 ns | yes |
| logic_power (flow, default activity, 320 MHz) | 3.0 mW | 2.94 mW | yes |
| total_power_mw (goal) | 3.0 mW | 5.27 mW (2.33 analog, 2.94 logic) | no |
| model_agreement, model_dnl, model_precision | | no model yet | no |

Runs of the single-bench targets, all at tt 27 C, made from 16:06 on 2026-12-20 on the committed configuration (xtrtol 3): `make enable-phases` acquired at all three phases, the second start staying inside the 20 ps band 359 to 396 ns after enable, then at a mean of -1.0 to +2.7 ps over its last 10 or 11 injections (cycle gain 0.60 to 0.61); `make slow-start` kept the first start (vctrl from 0.7 V, enable at 60 ns) skipping every other reference cycle while 16 laps went from 74 ns to 66 ns, not yet in the window by 550 ns, and its second start stayed in the band 371 ns after enable, mean +3.1 ps; `make ri-high-start` started the line normally with ri forced high at power-up, since ri fell while enable was low, and after a disable at 538.6 ns, while ri was high after an injection, the second start stayed in the band 371 ns after enable (means +1.9 and +1.1 ps). In all five the figures the sign-off reads (phase_error_ps 370 to 9749 ps) take the last 20 injections, which with 21 cycles still hold the acquisition. The line_speed bench (free ring on the preset's voltage, `signoff sim` on a working copy of the configuration) gave the preset line 17.4 % fast at tt, 17.9 % at ff and 8.9 % slow at ss; the preset bench (`make preset`) gives the settled preset voltages used by the convert bench (1.017 V tt, 1.098 V ss, 0.881 V ff).

CPU of the whole-converter benches, one thread each, two runs at a time on a machine with a load of about 9 (wall time from ngspice's rusage, CPU about 0.99 of it by `ps`): convert at tt from the preset, 1.25 us, 49.6 minutes (`build/h4/convert_tt2`); convert at ff from its lock voltage, 0.75 us, 32.9 minutes (`build/h4/convert_ff1`); convert at ss, 0.74 us, 31.4 minutes (`build/h4/convert_ss1`); supply_step at tt from its lock voltage, 0.96 us, 39.7 minutes (`build/h4/supply_tt1`), against an aim of 22. That is about 2.4 s of CPU per simulated ns with the set-up included. The aims of 35 minutes at tt and 28 at ss and ff are missed: six conversions need 540 ns from the first start, since the logic re-arms about 47 ns after each stop, a start at lock waits three injections, and the tt run waits for the loop to acquire from the preset.

CPU time: decks with the logic in d_cosim cost much more than their device count suggests, because ngspice integrates any deck with a code model at a tighter tolerance (see doc/failures.rst); the sign-off configuration sets xtrtol = 3. The whole converter takes about five minutes to set up its netlist before the transient starts; the 1 us convert bench then took 33 minutes at xtrtol 7 on a machine with five other runs (2026-12-20 13:18), and a loop bench of 1.7 us about 17 CPU-minutes at xtrtol 7. In the clean-clone run above, the convert run at tt ran from 14:58 to 16:01 (63 minutes, about 54 CPU-minutes), the last of the runs to end; `make test` took 93 minutes in all, against the 30-minute aim. The six fine runs above took 4.6 to 5.9 CPU-minutes each (`/usr/bin/time`, two at a time on a machine with a load of about 8), against about 15 before the lock search ran in one transient. Which taps a sweep crosses depends on where the lock leaves the hits, and the step figures move with it: at ff 125 C the narrowest step was 13.94 ps in a run of the previous commit (cc11087, 03:02) against 16.97 ps here, and at tt -40 C the widest was 27.30 ps against 28.20 ps. The taps and testmode rows above come from single-corner runs (`signoff sim`) of the branch on a machine shared with six other runs. A taps run at tt without mismatch (`build/h3/taps_tt_c`) took 6.2 CPU-minutes: about 2 minutes for the netlist and the four free-ring runs of the lock search, about 2 for the two first-cycle runs of 60 ns and 2.3 for the 107.5 ns main run (1.3 s of CPU per simulated ns). Every loop run also evaluates the unpowered search ring, and every ring run the unpowered loop, because a deck that chose between them with `.if` on a deck parameter stopped with the kit's own parameters undefined. The testmode bench simulates 2.63 us after its start: 40.2 CPU-minutes at tt and 37.6 at ss. At ff the first-cycle run found no second injection, so the run stopped after 1.9 CPU-minutes.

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

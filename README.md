# topaz-match

topaz-match is a 16-word by 16-digit ternary CAM macro on IHP SG13G2
(sg13_lv MOS, 1.2 V, 1.08 to 1.32 V, 0 to 85 C) for the packet-classification
block of a network switch chip. Each match line is split into a 4-digit first
segment (ML1) and a 12-digit second segment (ML2). Both are sensed by current
race. A word that matches in ML1 passes the ML1 charge to ML2 through a
charge-share pair and only then enables its ML2 source, so a word that misses
in its first segment never charges its long segment. A replica word that
always matches ends each sense window. In sleep the periphery is switched
off and the array keeps its data. A SystemVerilog sequencer runs write,
search, sleep and wake at 200 MHz.

The datasheet, doc/datasheet.rst, gives the pins, operating conditions,
sequences and results of the macro, with the model's predictions beside the
transistors' figures.

## 1. Block diagram

```
          KEY[31:0] ADDR[3:0] WDATA[31:0] OP[1:0] CLK RST_N
               |        |          |         |
         +-----v--------v----------v---------v-----+
         | topaz_seq (rtl/topaz_seq.sv)             |---> READY
         +--+---------+-----------+---------+-------+
            | k, sl_en| a, wl_en  | d, we   | search, hold, clamp,
            |         |           |         | sleep, wake_boost
      +-----v----+ +--v--------+ +v--------+|              IBIAS
      | sl_driver| | wl_decoder| |bl_driver||                |
      |   x16    | |  4 to 16  | |   x32   || dummy      +----v----+
      +----+-----+ +--+--------+ +-+-------+| sl_driver  | ml_bias | vbp, vbpc
           | SL,SLB   | WL0..15    | BL,BLB  |---+        +----+----+
   +-------v----------v------------v------+   | sld           |
   | word w: ML1 digits 0..3 | ML2 4..15  |<--+---------------+
   |   sense slice: ml_sense, cs_pair,    |   |
   |   ml_sense2                          |   |
   | replica word (tcam_cell_replica x16) |---+--> done1, done2
   +--------------------+-----------------+   |
                        |               +-----v--------+
        MATCH[15:0] <---+               | sense_timing |--> en1_n, lat1, share,
                                        +--------------+    en2, lat2, dis
        VDDP (gated periphery) <--- sleep_switch <--- VDD
```

## 2. Results

Every figure below comes from one continuous-integration run (`bash
.ci/run` in a clean clone of commit 3f49b59 with an empty HOME) on
2026-12-24, the run named D in the datasheet. signoff/sense_core.toml ended
SIGNOFF PASS (DRC clean, LVS matched, core_function met at every corner).
signoff/topaz.toml ended SIGNOFF OPEN: its 23 rows, the model's goal and
its 3 planted faults passed, and the two goals that add the sequencer to
the macro's energy and sleep current are open (below). The whole run took
3748 s on 8 cores shared with other work, and 415 CPU minutes. Every macro
bench simulates the extracted sensing core (doc/sense_core.png), and the
other words carry its extracted loads. The limits are the specification's.
A row is judged at the corners that the specification names for it, and
only those figures were read from the run.

The commits after 3f49b59 change the benches' solver settings and the CI's
CPU accounting, not the circuits (design notes, section 36). Run E, the CI
run of commit da4b7db limited to two cores on 2026-12-25, ran them.
It passed (rc 0) in 104.6 minutes of wall time (6276 s) and 203.9 CPU minutes, over the budget of 180, which signoff/pending then listed; signoff/sense_core.toml ended SIGNOFF PASS and signoff/topaz.toml SIGNOFF OPEN with the same two goals open. The project's CI then ran commit ef25a9c and counted 172.3 CPU minutes, within the budget, so the row is gone; run F, the same run of commit e70fbe6 on this machine's two cores, counted 213.0 in 110.8 minutes and failed on the budget alone, with every row, fault and figure as in run E (design notes, section 37). Run G, the same run of commit d39618e, whose array and sleep benches were cut again (design notes, section 38), passed every step on two cores in 82.1 minutes (4928 s) and 159.1 CPU minutes, with the same rows, faults and flags; against run D its search delays lie within 3.5 ps, its energy, ML supply ratio and sleep current within 0.16 %, its word-line peaks (corrected measure) within 0.6 mV and its wake within 8.1 ps. The project's CI had counted 249.4 minutes for commit 6b948ba; a CI machine as slow as that one may count this run over 180. Its flags are those of run D at every corner, and its figures lie
within the tolerances of that section. Run H, the same run of commit 98f9f0f, added the power-up bench (datasheet, section 4.4): it passed (rc 0) on two cores in 88.6 minutes (5313 s) and 169.8 CPU minutes, with 25 rows and 3 faults passed, the same two goals open and run G's figures to the digits printed. The power-up rows below are run H's. Run I, the same run of commit 17d571f on this machine's eight cores with signoff two benches at a time, failed (rc 1) on the CPU budget alone: 207.6 CPU minutes in 102.7 minutes of wall time (6159 s), with run H's rows, faults and figures; the host was slower that day, and the budget row is listed in signoff/pending again (design notes, section 40). Run J, the same run of commit 438ab9e with the row listed, passed (rc 0) in 106.0 minutes (6359 s) and 215.4 CPU minutes. The word-line row below is run E's,
read with the corrected measure, because run D's figures were a point on
each line's own falling edge.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| Wrong match flags, 16 writes and 14 searches (errors) | 0 | 0 | 0 | 0 | 0 | 0 |
| Search delay, worst of every search (ns) | at most 3.0 | 1.900 | 2.694 | 2.629 | 1.585 | 2.239 |
| Energy per search, mean of 8 (pJ) | at most 4.0, at tt | 2.229 | | | | |
| ML supply energy, all missing in ML1 over all matching | at most 0.5, at tt | 0.435 | | | | |
| Word-line peak outside its own writes, run E (mV) | at most 100 | 10.4 | 8.0 | 8.2 | 15.7 | 10.2 |
| Wrong flags of word 15 in the slice bench | 0 | 0 | 0 | 0 | 0 | 0 |
| False matches and misses, 40 mismatch samples | 0, at ss_hot and ff_hot | | | 0 | 0 | |
| Worst window margin of word 15, 40 samples (ps) | reported | | | 111.6 | 122.4 | |
| Wrong flags after wake, sleep bench | 0 | 0 | 0 | 0 | 0 | 0 |
| Wake, wake edge to first correct match vector (ns) | at most 20, at ss_cold and ss_hot | | 13.23 | 13.27 | | |
| Sleep current, data held (uA) | at most 3, at ff_hot | | | | 1.140 | |
| Sleep current change between two windows (%) | at most 5, at ff_hot | | | | 0.052 | |
| First search after power-up, RST_N 1 us after a 1 ns ramp, wrong flags, run H | 0 | 0 | 0 | 0 | 0 | 0 |
| First search after power-up, delay, run H (ns) | at most 3.0 | 1.717 | 2.492 | 2.446 | 1.340 | 2.024 |
| Model's ML supply ratio (model) | at most 0.5, at tt | 0.399 | | | | |
| Model's energy against the transistors' (%) | at most 15, at tt | 0.31 | | | | |
| Model's ML1 and ML2 rise against its own deck (%) | at most 10, at tt, ss_hot and ff_hot | 0.33, 7.25 | | 1.87, 3.12 | 3.50, 7.35 | |

The stretch rows (2 ns and 2 pJ) are missed. The rows above give the array
and its periphery, whose benches run the sequencer as RTL; the
specification's sleep and energy limits hold for the macro with its
sequencer, whose totals are given below. The model's energy at 64 random
keys is 2.317 pJ at tt. The window margin's sigma over the 40 samples is
18.1 and 34.3 ps (ML1 and ML2) at ss_hot and 11.6 and 30.5 ps at ff_hot;
each commit draws its 40 samples anew, and over 200 fresh seeds run
outside sign-off the spread equals that of the design before the compare
stacks' order changed (design notes, section 34). One design point stays
open in signoff/pending besides the two totals: the bias block's recovery
after wake misses its criterion at two corner crossings.

The sequencer's rows come from its own benches. The table below lists them.

| Row | Limit | Value |
|---|---|---|
| Failed checks of the sequencer's bench | 0 | 0 |
| Outputs unknown after reset in Icarus | 0 | 0 |
| Routing DRC violations after the OpenROAD flow | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.370 |
| Worst hold slack (ns) | at least 0 | 0.114 |
| Search after every KEY bit at the routed sequencer's outputs (ns) | at least 0 | 0.038 |
| Sleep current with CLK stopped, routed gates at transistor level, ff_hot (uA) | reported | 4.002 |
| Its change between two windows, ff_hot (%) | at most 5 | 0.063 |
| Energy per search, routed gates at transistor level, tt (pJ) | reported | 3.519 |

With the sequencer the macro draws 5.143 uA in sleep at ff_hot (10 uA more
while IBIAS flows) and takes 5.747 pJ a search at tt, over the
specification's 3 uA and 4 pJ. Both totals are goals of
signoff/topaz.toml bounded at those limits, and both stand in
signoff/pending until the sequencer is brought inside them; the datasheet
gives the parts. The model's
predictions at tt, ss_hot and ff_hot stand beside the transistors' figures
in the datasheet, section 7.

## 3. Running

On a fresh clone, these two commands set everything up and run the main
job and the tests:

    make array
    make test

`make array` runs the array bench at the typical corner through the
sign-off command (`make array CORNER=ss_cold` at another corner). `make
test` runs the tests (measurement code, model, tools and the sequencer's
Icarus benches), and is the command that CI (`bash .ci/run`) runs before
`signoff run` on every configuration in signoff/. Each target that runs
Python first builds the project's environment in build/venv from
requirements.txt, whose packages are pinned to the versions tested, so
neither command needs a package installed by hand or anything in HOME.
`make test` draws the sensing core (`make layout`, which writes
build/gds/sense_core.gds and doc/sense_core.png), extracts it, and checks
that benches/lib/wire_loads.sp holds its extracted loads; after a change to
the layout, `make wire-loads` writes them again. The corner
crossings (doc/crossings.rst) run outside CI:

    make crossings JOBS=2

The model bench, the sequencer's transistor-level bench and the power-up
bench run the same way (`make model CORNER=ss_hot`, `make sequencer
CORNER=ff_hot` and `make powerup CORNER=ss_cold`). The power-up bench ramps
every supply and the IBIAS current from zero in 1 ns, holds RST_N low for
the datasheet's 1 us and judges the first search (datasheet, section 4.4).

The datasheet's plots are made from the output folder of a sign-off run:

    make plots RUN=build/signoff/topaz

Each bench run ends by printing the CPU time that the kernel counted for
it (kernel_cpu_s, from tools/kernel_cpu.py), and CI prints them summed a
bench at a time, with the whole run's, at its end. A whole run over its
budget of 180 CPU minutes fails CI unless signoff/pending lists
ci_cpu_minutes, and a run that lists the row and meets the budget fails
too, since the row must then go. CI lets signoff run at most two benches
at a time, as on a machine of this project's kind, because the kernel
counts more CPU for the same deck the more of them share a machine (design
notes, section 40). signoff/pending lists ci_cpu_minutes now, with run
I's figure.

The project needs `signoff`, the sign-off command installed on this
machine, with ngspice 45 (with d_cosim and Icarus), Icarus Verilog, Yosys,
OpenROAD with its flow scripts in `$FLOW_HOME`, KLayout and the IHP SG13G2
kit in `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed
off. Until then the open rows are listed in signoff/pending, which CI
prints.

## 4. Layout of the project

The table below lists the folders.

| Folder | Contents |
|---|---|
| cells/ | one transistor-level subcircuit a file, the sizes' reasons beside the devices |
| benches/ | ngspice decks of the sign-off benches, their measurement scripts, and the composite levels in benches/lib/ |
| benches/unit/ | short benches of single blocks, run by tools/handrun.py |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the OpenROAD flow script of the sequencer, and the writer of its routed gates as SPICE |
| model/ | the Python model of search energy, time and error rates, its block decks and its bench |
| layout/ | the klayout.db script that draws the sensing core, and the script that plots it |
| tools/ | generators of the composite netlists, the bench cases and the extracted wire loads, a runner for decks not yet listed, and the corner crossings |
| tests/ | pytest tests, the sequencer's Icarus benches, and the generated cases in tests/cases/ |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review, the corner crossings, and the plots with the script that makes them from a sign-off run |

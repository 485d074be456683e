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

Every figure below comes from one CI run (`.ci/run` on a clean clone of
commit 8918547, which ran `signoff run signoff/topaz.toml`) on 2026-12-23.
A second CI run, of commit 9077bc2 with the same circuits, printed the same
figures and ended SIGNOFF OPEN.
All are from the schematic with estimated wire loads, since the sensing core
is not drawn yet. The limits are the specification's. A row is judged at the
corners that the specification names for it.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| Wrong match flags, 16 writes and 10 searches (errors) | 0 | 0 | 0 | 0 | 0 | 0 |
| Search delay (ns) | at most 3.0 | 2.139 | 2.930 | 2.856 | 1.919 | 2.487 |
| Energy per search, mean of 8 (pJ) | at most 4.0, at tt | 2.419 | 2.011 | 2.016 | 3.148 | 2.009 |
| ML supply energy, all missing in ML1 over all matching | at most 0.5, at tt | 0.461 | 0.536 | 0.524 | 0.434 | 0.513 |
| Word-line peak outside its own write (mV) | at most 100 | 22.8 | 20.6 | 20.5 | 26.1 | 19.5 |
| False matches, 40 mismatch samples | 0, at ss_hot and ff_hot | | | 0 | 0 | |
| False misses, 40 mismatch samples | 0, at ss_hot and ff_hot | | | 0 | 0 | |
| Worst window margin, 40 samples (ps) | reported | | | 245.2 | 171.1 | |
| Wake, wake edge to first correct match vector (ns) | at most 20, at ss_cold and ss_hot | 12.41 | 13.31 | 13.33 | 12.05 | 12.78 |
| Wrong flags in the searches after wake | 0 | 0 | 0 | 0 | 0 | 0 |
| Sleep current, data held (uA) | at most 3, at ff_hot | 0.022 | 0.009 | 0.029 | 1.125 | 0.012 |
| Sleep current change between two windows (%) | at most 5, at ff_hot | 8.7 | 19.3 | 8.2 | 0.07 | 12.7 |

Figures outside a row's corners are printed for reference; at the slow
corners the sleep current is a few nanoamperes and still falling, so its
window change is large. The stretch rows (2 ns and 2 pJ) are missed: the
worst search delay is 2.930 ns at ss_cold and the energy 2.419 pJ at tt.

The sequencer's rows come from its own benches, which run once with no
analog corner. The table below lists them.

| Row | Limit | Value |
|---|---|---|
| Failed checks of the sequencer's bench | 0 | 0 |
| Outputs unknown after reset in Icarus | 0 | 0 |
| Routing DRC violations after the OpenROAD flow | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.370 |
| Worst hold slack (ns) | at least 0 | 0.114 |
| Search after every KEY bit at the routed sequencer's outputs (ns) | at least 0 | 0.038 |

The model's energy per search is not measured yet, so its agreement with
the transistors is open in signoff/pending. The two CI runs took 3649 s and 3454 s on
8 cores, longer than the 30 minutes that CI aims at, because each array run
takes about 39 CPU minutes and each sleep run about 25.

## 3. Running

The main job is the array bench at the typical corner, through the sign-off
command:

    make array CORNER=tt

The tests (measurement code and the sequencer's Icarus benches) are run by

    make test

which is the command that CI runs before `signoff run` on every
configuration in signoff/. It draws the sensing core (`make layout`, which
writes build/gds/sense_core.gds and doc/sense_core.png), extracts it, and
checks that benches/lib/wire_loads.sp holds its extracted loads; after a
change to the layout, `make wire-loads` writes them again. The corner
crossings (doc/crossings.rst) run outside CI:

    make crossings JOBS=2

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
| flow/ | the OpenROAD flow script of the sequencer |
| layout/ | the klayout.db script that draws the sensing core, and the script that plots it |
| tools/ | generators of the composite netlists, the bench cases and the extracted wire loads, a runner for decks not yet listed, and the corner crossings |
| tests/ | pytest tests, the sequencer's Icarus benches, and the generated cases in tests/cases/ |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| doc/ | design notes, the design review, the corner crossings and a plot of the drawn core |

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

RESULTS_TABLE

## 3. Running

The main job is the array bench at the typical corner, through the sign-off
command:

    make array CORNER=tt

The tests (measurement code and the sequencer's Icarus benches) are run by

    make test

which is the command that CI runs before `signoff run` on every
configuration in signoff/.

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
| benches/unit/ | the short bench of each block |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the OpenROAD flow script of the sequencer |
| tools/ | generators of the composite netlists and the bench cases, and a runner for decks not yet listed |
| tests/ | pytest tests, the sequencer's Icarus benches, and the generated cases in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |

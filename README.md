# Trimmed buffer macro

A 3.3 V precision buffer amplifier for IHP SG13G2, built from sg13_hv devices, whose input offset is trimmed by charge stored on two analog floating gates (FG). A constant-gm reference biases a two-stage Miller amplifier with a PMOS input pair. Each FG cell shunts current from one drain of the input pair, and a replica of the shunted current is mirrored back into the tail, so the tail current holds as the trim moves. The trim is differential: one cell is raised and the other lowered about a common baseline V0. In test mode the tester reads each FG voltage on a test pin through a readback buffer, and a window comparator lets a small sequencer check both cells and flag pass or fail.

```
            VDD 3.0-3.6 V                                      VDDD 1.08-1.32 V
  +----------+    vbp       +------------------------------+      +---------------+
  | bias_gen |------------->| trim_core       amp_output   |      | fg_check_seq  |
  | beta mult|              | P pair, N load  N CS stage   |      | (RTL)         |
  | +startup |              | FG shunt a/b    Miller Cc,Rz |-OUT  |               |
  +----------+              | replica -> tail              |      +---------------+
        |                   +-----fg_a----fg_b-------------+        ^   |  ^
        |                          |       |  fg_store a/b          |   |  | cmp_hi/lo
        |                   +------v-------v------+  RB_OUT   +-----+---v--+--+
        +------------------>| readback_buf        |---------->| window_cmp x2 |<- VTH_HI, VTH_LO
                            | FG-gated inputs,    |  test pin | level_up x3   |
                            | TG mux in drains    |           +---------------+
                            +---------------------+
```

## Results

Figures at tt (3.3 V, 27 C) unless a corner is named, from the schematics with estimated wire loads, as printed by `signoff run signoff/trimbuf.toml` and `signoff sim signoff/trimbuf.toml BENCH --corner C`. Rows not met yet, and parts not built yet, are listed in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
RESULTS_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| spice/ | hand-written parents: trimbuf_amp (amplifier with both FG cells), trimbuf (analog macro) |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches and the residual trim search |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | tests of the project's own measurement code |

## Running

The project needs the `signoff` command, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice 45, xschem, Icarus Verilog and Python 3 with pytest. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

Build the netlists and the sequencer, and run the tests:

    make test

Sign off every configuration in `signoff/`:

    make signoff

While designing, run one bench at one corner, for example `signoff sim signoff/trimbuf.toml loop --corner slow`. Continuous integration runs `.ci/run`, which installs what it uses, builds everything, runs `make test` and signs off every configuration.

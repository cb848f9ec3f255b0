# towrel

towrel is a supply-regulated three-stage ring PLL on SKY130 (sky130A) that
makes the 800 to 1000 MHz clock of a DRAM interface PHY from a 50 MHz
reference. Its feedback divider is built around a balanced double-data-rate
(B-DDR) divide-by-1.5/2 prescaler, so N = 1.5 P + 0.5 S steps in halves from
16.0 to 20.0 and the output moves in 25 MHz steps. Every analog and divider
block is a hand-written SPICE subcircuit on the kit's devices, and the whole
loop is closed in ngspice.

```
        +-----+  UP, DN  +----+ VCTRL +-----+ VREG +------------+ CKP, CKN +-------+  CK, CKB
REF --->| pfd |--------->| cp |---+-->| ldo |----->| ring+bands |--------->| ckgen |----+----> (obuf)
        +-----+          +----+   |   +-----+      +------------+          +-------+    |
           ^ FB                +----+                                                   |
           |                   | lf |     bias: IBCP, IBLDO, VPRESET, VWH, VWL          |
        +--------+   TC   +---------+   PCK   +------+                                  |
        | retime |<-------| program |<---+----| bddr |<---------------------------------+
        +--------+        +---------+    |    +------+
            ^ CK, CKB     +---------+    |       ^ MC
            +-------------| swallow |<---+-------+
                          +---------+
```

## 1. Results

The table gives the figures of the specification that have been run so far.
Every figure is from the schematic (kit models, junction areas and estimated
wire loads), except where it says model; nothing is extracted yet. The runs
are those of the session that built the loop, with the commands given in
section 2.

RESULTS_TABLE

Block figures against the plan's budgets are in doc/datasheet.rst, the
faults of the design review and the runs that cover them in
doc/design_review.rst, and each design failure met on the way in
doc/failures/. Everything not yet met or built is listed in signoff/pending,
which `signoff run` prints.

## 2. Use

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges the figures against the specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is in signoff/pending |
| ngspice 45 | every bench |
| sky130A under `$PDK_ROOT` | device models (libs.tech/combined) |
| Python 3.11 | benches and tests, with the pinned packages of requirements.txt |

On a fresh machine, from the project's root:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && export PATH=$PWD/.venv/bin:$PATH
make loop      # main job: the whole transistor loop at tt, about an hour of CPU on one thread
make test      # pytest, then signoff run on signoff/towrel.toml
```

`make bench BENCH=ring CORNER=slow` runs one block bench at one corner, and
`make plots` redraws doc/lock_tt.png from the last `make loop`.
`bash .ci/run` does what CI does: it installs what it uses and runs
`make test`.

RUN_TIMES

## 3. Layout

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a block, circuits/towrel.spice (top level) and circuits/behavioural/ (bench-only models) |
| benches/ | one ngspice deck a block, benches/divider.spice for the whole divider |
| model/ | measurement code, loop equations, and the loop and vco command benches |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest of the measurement code, with its inputs in tests/cases/ |
| doc/ | datasheet, design review, design failure notes and plots |

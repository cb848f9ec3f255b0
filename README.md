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
are those of `bash .ci/run` on a clean clone at the end of the session that
built the loop.

| Row | Limit | Figure | Run | From |
|---|---|---|---|---|
| lock_tt | at most 100 ps | 6.1 ps | loop bench at tt, whole transistor loop, 3.1 us from REF 2 ns early | schematic |
| power | at most 15 mW | 3.41 mW | loop bench at tt, supply power over the last 20 reference cycles | schematic |
| lock at slow | at most 100 ps | 5.7 ps | loop bench at slow, settling run with the behavioural oscillator and divider | schematic with stand-ins |
| lock at fast | at most 100 ps | 1.2 ps | loop bench at fast, settling run with the behavioural oscillator and divider | schematic with stand-ins |
| vco_low | at most 800 MHz | 210 to 555 MHz | vco bench at tt, slow and fast, -40 and 105 C; no figure at slow and -40 C | schematic |
| vco_high | at least 1000 MHz | 1667 to 3056 MHz | vco bench, as above | schematic |
| band_overlap | at least 20 % | 98.2 % or more | vco bench, as above | schematic |
| divider_count (own row) | 0 wrong FB intervals | 0 | divider bench at tt, slow and fast, S = 2 to 10 | schematic |
| retime_margin (own row) | at least 100 ps | 131 ps (slow) | divider bench, as above | schematic |

At slow and fast the ten-cycle check on transistors alone, started in lock
with REF 300 ps early, counted right (every FB interval within 18 and 19 ps
of 20 ns) and corrected with the right sign (the error fell from 257 to
147 ps at slow and from 392 to 303 ps at fast while VCTRL rose by 0.6 and
1.1 mV). Its supply power was 2.71 mW at slow and 3.69 mW at fast.

The model rows (bandwidth, phase margin, temperature ramp, hops, jitter),
the spur, prescaler, ripple and buffer benches, the logic and its flow,
and the layout are not built yet and stand in signoff/pending. The linear
loop equations of model/pll.py give 1.87 MHz and 58 degrees at tt with the
measured KVCO (model, section 3 of doc/datasheet.rst).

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
make loop      # main job: the whole transistor loop at tt, about 45 minutes of CPU on one thread
make test      # pytest, then signoff run on signoff/towrel.toml
```

`make bench BENCH=ring CORNER=slow` runs one block bench at one corner, and
`make plots` redraws doc/lock_tt.png from the last `make loop`.
`bash .ci/run` does what CI does: it installs what it uses and runs
`make test`.

The whole CI run (`bash .ci/run` on a clean clone, eight cores) took
2848 s, about 47 minutes, set by the whole transistor loop at tt. The
loop bench's CPU time on one thread was:

| Corner | Loop bench CPU | Runs |
|---|---|---|
| tt | 45.5 min | preset run, then the whole transistor loop for 3.2 us |
| slow | 14.7 min | settling run with stand-ins, then a ten-cycle run on transistors |
| fast | 15.2 min | settling run with stand-ins, then a ten-cycle run on transistors |

The vco bench takes 8 to 10 minutes of CPU a corner and temperature, and
the divider bench about 5 minutes a corner.

## 3. Layout

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a block, circuits/towrel.spice (top level) and circuits/behavioural/ (bench-only models) |
| benches/ | one ngspice deck a block, benches/divider.spice for the whole divider |
| model/ | measurement code, loop equations, and the loop and vco command benches |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest of the measurement code, with its inputs in tests/cases/ |
| doc/ | datasheet, design review, design failure notes and plots |

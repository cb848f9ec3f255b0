# The model's static phase offset had the wrong sign

The model took the pump's offset charge from a run of the PFD and pump with
REF and FB from matched kit drivers, whose edges take about 22 ps from 20 to
80 percent. It then predicted FB about 40 ps behind REF in lock, while the
whole transistor loop settled toward an offset some 30 ps (tt) to 50 ps
(slow) more negative. The difference set most of model_agreement (5.7 % at
tt and 11.8 % at slow of a 0.73 ns step), and the transistor loop's slow
tail from that large step set the lock run's length.

Cause: in the loop FB leaves the retimer's output stage, whose edge takes
about 83 ps (probe run of the loop bench, tt). The PFD's input stages act
before VDD/2, so a slower FB edge is seen earlier and the loop settles with
FB's VDD/2 crossing later or earlier by tens of picoseconds. A run of the
pump deck at tt with 0, 20, 40 and 80 fF more on FB moved the zero of the
charge, taken between the VDD/2 crossings, from +39 to +12, -7 and -36 ps.

Fix: the pump deck (model/blocks.py) now takes FB from the retimer with the
top level's 10 fF route on it, clocked by kit drivers as in the loop, and
times the FB delay between the VDD/2 crossings of REF and FB at the PFD's
inputs: a first run times FB against REF and REF is then moved so that FB
follows it by -1, 0 and +1 ns. At tt the offset charge fell from -0.83 fC to
-0.13 fC, a static offset of +6 ps. The loop bench then starts the loop
from the model's static offset plus a step of STEP (model/loop_bench.py)
rather than from a fixed 0.8 ns, so the settling that the lock row waits
for scales with that step alone.

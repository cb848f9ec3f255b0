# prescaler: a second clock chain tripled the bench's time

Once the prescaler bench clocked its modulation runs from the ring, it held two clock chains, each with its own ckgen, bddr, counters and retimer: the ring's for the mismatch runs and the stand-in's for the speed sweep and the MC timing of the nominal runs.
The chain not in use has no supply, but ngspice still evaluates its devices at every step.
In scratch runs at slow, a 41 ns modulation run at 1 GHz took 47 s with the ring's chain alone and 106 s beside the unpowered stand-in chain (116 s with the stand-in powered and unclocked), and one speed-sweep transient took 6.3 s with the stand-in chain alone and 21.6 s beside the unpowered ring chain.
Each reset expanded both chains again in about 9 s.
KLU changed a run by under 5 percent and bypass by a sixth, and both were left out.
Building only the chain in use with a netlist .if on MC_MM_SWITCH failed, because an .if makes ngspice evaluate every parameter of the kit's model files in order, and unused resistor and capacitor models in the kit (models_resistors.spice and models_capacitors.spice) name 45 parameters, cp1f among them, that the kit never defines.
The nominal runs now change the stand-in's sources with alter instead of alterparam and reset, and the ring's search times each code once for both targets in 10 ns trials.
A mismatch sample at slow took 281 s of CPU alone (about 25 s before), of which the two modulation runs are a little over half and the ten or eleven search and trim trials most of the rest.
The nominal runs took 380 s at slow and -40 C alone (about 120 s before) and about 11 minutes each at tt, two at a time (about 3 before).
The ten samples and two nominal runs of signoff sim at slow took 87 CPU minutes, eight runs at a time, so the bench now adds roughly an hour and a half of CPU to CI.

The fix splits the deck in two. benches/prescaler.spice holds the stand-in chain for the top speed and the MC timing, and benches/prescaler_ring.spice holds the ring's chain for the period modulation and the skews. The bench is now the command model/prescaler_bench.py, which runs the stand-in deck on a nominal run and the ring's deck on a mismatch run, with the corner's header and netlist in front. In `signoff sim signoff/towrel.toml prescaler --corner slow --samples 2` with the extracted bddr, a nominal run took 2.5 CPU minutes and a mismatch sample 4.1 to 4.3.

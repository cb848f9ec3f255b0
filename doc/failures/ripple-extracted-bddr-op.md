# ripple: no operating point at fast with the extracted bddr

Once bddr was simulated from its extraction, the ripple bench's sensitivity run at fast found no operating point. Dynamic and true gmin stepping and source stepping all failed, and ngspice's transient operating point then ran for the whole 10 minutes of the bench's time-out without an answer (clean-clone CI run of commit 41100f3, build/signoff/towrel/spec/ripple/fast). tt and slow were unaffected, and the same deck with the schematic bddr had converged at every corner.

The deck holds the regulated ring, ckgen and the whole divider, whose dynamic registers have several states with nearly equal standing. The extracted netlist lists the same devices in another order with other junction areas, which was enough to send Newton's iterations astray.

A .nodeset of bddr's two state nets, A low and B high, one of the four states that the bddr bench starts from, lets the operating point converge. A scratch run of that sensitivity deck at fast then finished in 26 s. The nodeset only seeds the first iteration of the operating point, and the point found is still a solution of the whole circuit.

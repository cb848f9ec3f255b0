# Edge noise: kicks that measured more than the kick

The first kicked runs of ckgen, the retimer and the PFD for the jitter
estimate (model/edge_noise.py, each block run alone at tt on the models
and circuits of commit 917e538, with ckgen on the ring at a 1.254 ns
period) failed their own checks or gave sensitivities that could not be
right.

## Causes and fixes

- A kick on CK at its own crossing, at 1.5 percent of the node's C VDD,
  moved the edge 0.35 ps one way and 0.52 ps the other, because a kick
  just after the crossing pulls the node back under half VDD and the edge
  is found again later; the doubled kicks then read 3.45 times the single
  one. The kicks are now half a percent, and the doubled pair that checks
  linearity sits one and two steps before the edge, not at it (2.005 and
  2.009 after).
- Every kicked run moved every event by a few femtoseconds against the
  free run, whatever the kick's sign, because the kicks' breakpoints
  change the time steps on the edges. On nodes of a few femtofarads this
  read as sensitivities of plus and minus 60 to 200 s/C alternating from
  point to point where nothing switches (the PFD's reset path). Each node
  and point is now kicked with +q and then -q, and the sensitivity is
  their difference over 2q.
- ckgen's delay from the ring's CKP rise drifted by about 0.3 ps over the
  250 cycles of one run, as the ring's waveform still settled, so a
  baseline from the free run left the late kicks 0.28 ps off. The baseline
  of each kick is now the median of the events after the kicks about it.
- A kick on ckgen's bias node moved the next CK edge as far as its own
  (0.3 to 0.67 ps against 0.2 to 1.5 ps), so its effect outlasted the
  event. The bias node is now taken by a steady current of plus and minus
  0.5 uA (1.34 ps per uA at tt) and its cycle-mean noise current.
- The PFD's frozen deck took 7.5 minutes, as every operating point of the
  pump and bias block needed gmin stepping; with UP, UPB, DN and DNB held,
  the pump is left out of the frozen copy. An echoed capacitance line was
  broken by a stepping notice on stderr, so ngspice now runs line-buffered
  (stdbuf -oL), as signoff runs it.
- The ring's phase wandered up to 6 ps from the planned kick times over a
  run, so each kick's offset is taken from the edge before it and the
  sensitivities are interpolated onto the grid.

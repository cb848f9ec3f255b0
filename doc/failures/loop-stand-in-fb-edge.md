# Static phase offset from a slow behavioural FB edge

The first loop with the transistor PFD, pump, bias and filter around the
behavioural oscillator and divider (bench loop_pump, tt) locked with a
steady REF to FB offset of -100.6 ps, so its lock error read 100.7 ps. The
behavioural FB was tanh(8 sin) of the divided phase, whose rising edge at
50 MHz takes about 400 ps, and the PFD's flop switches well above VDD/2 on
so slow an edge while the bench measures at VDD/2. The offset was the
measurement point moving along that edge, not the pump. FB in
circuits/behavioural/vco.spice now uses tanh(40 sin), an edge of about
80 ps, close to the retimer's.

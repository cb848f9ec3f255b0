# Filter preset too slow for the 30 us start-up wait

The lf bench charged the filter from 0 V through a 40 kOhm stand-in for the
bias ladder and found VCTRL still 60 mV short of VPRESET after 30 us at tt
(77 mV at slow). The preset gate (NMOS 2/0.5, PMOS 4/0.5) added several
kilohms in series with the ladder, and at the low end of the ramp the NMOS
alone conducts. The gate was widened to 8/0.5 and 16/0.5, which leaves
34 mV at tt after 30 us (lf bench, tt). The rest is the ladder's time
constant on 189 pF, so the start-up wait or the ladder's source resistance
must still be revisited with towrel_ctrl, because the band search wants
VCTRL within 15 mV of VPRESET.

# A header rewritten under a reading ngspice

The first rehearsal of CI with block runs side by side stopped the model bench at slow at its first simulation with "too few nodes: xpr bias bias". Every run of a bench includes the corner's header with its temperature set, which model/blocks.py wrote afresh for each run. At slow the corner's temperature is also a tuning temperature, so the end-band tuning, the pump, the filter, the settling and the modulation runs started together and rewrote the same header file while ngspice was reading it, and one run found the kit's models missing.

The header is now written only when it is missing or differs, to a file of its own and then renamed into place, so a reader always sees it whole.

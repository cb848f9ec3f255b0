# bddr layout: an open PCKB and three rule errors in the first drawing

The first extraction of layout/bddr.py (`signoff extract signoff/prescaler.toml bddr`) left PCKB open at both PMOS drains of the merge paths.
The li that runs OUT up column 10 stopped at 6.45 um, while the licon column of the 3 um PMOS contact is centred in its diffusion, so its li begins only at 6.50 um.
OUT's li now runs 0.5 um into that contact.

The first DRC run (`signoff run signoff/prescaler.toml --only drc,lvs,pex`) then found three faults of the drawing.
The clock pad between the gates of P1 and P2 sat on a 0.15 um poly bar and left 0.14 um slots between the pad and the two gate lines (poly.1a and poly.2, in both decks).
That bar is now one 0.33 um rectangle from line to line.
A horizontal li wire that began at the centre of a vertical one left a 0.085 um step at the joint (li.1), so every horizontal wire now runs half its height past its end columns.
The met2 tracks ended a fraction of the contact pitch past their last via, which put their corners off the 5 nm grid, and they now end 0.16 um past it.
The next run had no DRC error in either deck and matched in LVS.

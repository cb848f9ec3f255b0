# retime: bench loop ended on a failed measure

The first tt run of the retime bench printed every figure, but the sign-off tool flagged the run because the measures tq and tr found nothing.
The bench walked the crossings of the sampled node and of FB until a measure failed, so every run ended on a failed measure by design.
A failed measure cannot be told apart from a broken circuit in the log, and it keeps its old value.
The loops now ask for a fixed number of crossings (14 of the sampled node and 7 of FB), reset each result before the measure, and print a figure only when every crossing was found.
The next tt run measured all crossings and raised no flag.

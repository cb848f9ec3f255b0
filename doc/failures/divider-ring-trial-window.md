# divider: ring trials lost their edges at the window's start

The first scratch runs of benches/divider_ring.spice at slow failed in two ways.
At 105 C the first trial counted five rising edges of CKP in its window from the samples, but the measure of the fifth edge found nothing, and the run stopped on the failed measure with no code for any target.
A rising edge whose sample lay just after the window's start had its interpolated crossing just before it, so the measures, which start at the window, saw one edge fewer than the count.
At -40 C the first trial at code 32 gave no frequency, because its window of 5.5 periods took its length from a guessed period of 1.25 ns and the ring at that code ran at about 600 MHz.
The code was still judged too slow, as it was, but a window sized from the previous trial could have called a code too slow that was faster than the target.

Every count of edges from the samples now starts 25 ps after the measures' start, so each counted edge lies wholly inside the measured range, as in the prescaler decks.
Each trial window is six periods of the target after a 3 ns wait, so a ring faster than about 0.85 of the target always gives five edges, and the targets run in rising order, so a code judged too slow for one is never needed for a later one.
The next scratch runs at slow found codes and trimmed VREG for all three targets at both temperature ends.

# vwin: comparator offset with mismatch

The first StrongARM had an input pair of w=2 l=1 (lvt), latch devices of w=1 l=0.3 and a tail of w=1 l=0.15.
Four fixed-seed mismatch samples of a scratch deck at tt, with sources of the ladder's impedance as references, gave trip offsets of 3, -14, 23 and 6 mV at VWH and -3, -4, 7 and -2 mV at VWL, against the specification's 15 mV.
With a strong tail the pair evaluates far above threshold near VWH, where it has little gain over the latch, whose devices then carry much of the offset.
Eight comparators on ideal inputs in one run, each with its own draw, showed the parts at tt.
The first sizes gave 7.7 mV rms at VWH and 6.6 mV rms at VWL.
A pair of w=8 alone brought VWL to 3.8 mV rms but left VWH at 8.4 mV rms, and larger latch devices (w=2 l=0.5) with it brought VWH to 5.0 mV rms.
A tail of w=0.42 l=1 limits the evaluation current, so the pair integrates at low overdrive, and with both changes the spread fell to 2.2 mV rms at VWH and 2.9 mV rms at VWL.
The vwin bench with ten samples at every corner and both temperature ends now gives at most 5.6 mV.

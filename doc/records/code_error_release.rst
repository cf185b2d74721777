Code error at fast: later release of the preamp reset
======================================================

The row ``code_error`` holds the largest distance of a held sample from a threshold that its code crosses wrongly at 12.5 mV. This record is the first of three attempts at it at fast.

Change
   The prst_b chain in ``cells/clkgen.sp`` got two minimum inverters ahead of its fan-out stage, so that prst_b rises 127 to 165 ps after trk falls at the sign-off corners and fs, instead of 60 to 88 ps. The preamps then start from balance later, when the follower has recovered more of its lag.

Runs
   ``signoff sim signoff/squall.toml tha converter --corner typical,slow,fast,fs -j 8`` with the extracted track-and-hold, before (the cells of commit 675baa5 with the two inverters taken out) and after (commit 675baa5).

   ==========  ===============  ==============
   Corner      60 to 88 ps      127 to 165 ps
   ==========  ===============  ==============
   typical     11.35 mV         11.28 mV
   slow        9.53 mV          5.91 mV
   fast        15.33 mV         15.05 mV
   ==========  ===============  ==============

Result
   The later release helps at slow but not at fast, where the follower's approach lasts past the latch edge. The release cannot move later than 0.2 ns after trk's fall, the limit of the row ``preamp_reset_release``. The change is kept.
